"""PRBS7 source and word packing for the lane benches."""

import numpy as np


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1, Fibonacci form) as uint8 bits, period 127."""
    if state & 0x7F == 0 or state != state & 0x7F:
        raise ValueError(f"PRBS7 state must be 1..127, got {state}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def words(bits, width=16):
    """Pack bits into words, the first bit in time going to word bit 0."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a 1-D sequence")
    if width < 1 or width > 62:
        raise ValueError(f"word width must be 1..62, got {width}")
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits do not fill whole {width}-bit words")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")

    weights = np.left_shift(np.int64(1), np.arange(width, dtype=np.int64))
    return bits.astype(np.int64).reshape(-1, width) @ weights
