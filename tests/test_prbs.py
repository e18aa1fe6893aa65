import numpy as np
import pytest

from ustro.prbs import prbs7, words


def test_first_bits_from_all_ones():
    # worked by hand from the recurrence
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert prbs7(14).tolist() == expected


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64


def test_every_nonzero_state_is_visited():
    bits = prbs7(127 + 6)
    states = {int("".join(map(str, bits[index:index + 7])), 2) for index in range(127)}
    assert states == set(range(1, 128))


def test_seed_continues_the_sequence():
    bits = prbs7(20)
    state = 0
    for bit in bits[:7]:
        state = ((state << 1) | int(bit)) & 0x7F
    assert np.array_equal(prbs7(13, state=state), bits[7:])


@pytest.mark.parametrize("state", [0, 0x80, -1])
def test_bad_state_raises(state):
    with pytest.raises(ValueError):
        prbs7(10, state=state)


def test_words_put_the_first_bit_in_bit_zero():
    bits = np.zeros(32, dtype=np.uint8)
    bits[0] = 1
    bits[16 + 15] = 1
    assert words(bits).tolist() == [0x0001, 0x8000]
    assert words(prbs7(32)).tolist() == [0x3040, 0x4F14]


def test_words_round_trip():
    bits = prbs7(16 * 127)
    packed = words(bits)
    unpacked = (packed[:, None] >> np.arange(16)) & 1
    assert np.array_equal(unpacked.ravel(), bits)
    assert words(bits[:8], width=4).tolist() == [0, 4]


def test_words_refuse_a_partial_word():
    with pytest.raises(ValueError):
        words(prbs7(20))
