"""Lane model: pad transitions carried to the modulator, the PRBS7 data eye and the statistical eye."""

from dataclasses import dataclass

import numpy as np
import skrf

from ustro import channel, measure
from ustro.characterise import EDGE_HANDOVER

UI = 40e-12
LANES = 4
GRID = 0.25e-12
BENCH_LINE_OHMS = 50.0

# the modulator response is kept this long after an edge, then held at its settled value
SPAN = 2.4e-9
# Neither record has settled fully when it ends (the pads by a few tenths of a mV, the
# modulator by a few mV of skin-effect tail), so both transitions are bent onto their
# settled swing over the second half of the record. Without it a small mismatch would add up
# over every rising and falling pair of a long pattern.
BLEND_FROM = 0.5

NOISE_V = 2e-3
JITTER_S = 300e-15
BER = 1e-12
PHASE_STEP = 0.5e-12
VOLTAGE_STEP = 0.5e-3


class ModelError(ValueError):
    pass


@dataclass
class LaneModel:
    """Differential transitions at the modulator per boost code, on tau after each edge's reference."""
    tau: np.ndarray
    rising: np.ndarray
    falling: np.ndarray
    low: np.ndarray
    swing: np.ndarray
    transfer_dc: np.ndarray

    def pulse(self, code):
        """A lone one: a rising edge at 0 and a falling edge one UI later."""
        return self.tau, self.rising[code] + _at(self.tau, self.falling[code], self.tau - UI, -self.swing[code])


# channel from the bench's pads to the modulator

def pad_to_modulator(f, conductance, capacitance, trace=None):
    """Modulator voltage over the pad voltage that the bench measured into its 50 ohm line.

    The output stage is a Norton source behind the pad admittance (its back-termination,
    drains, wire and pad cells, all in the measured conductance and capacitance). Into the
    bench line it sees 50 ohm. In the lane it sees the trace loaded by the modulator
    (50 ohm in parallel with 100 fF), and the trace carries the pad voltage to the modulator.
    """
    f = np.asarray(f, dtype=float)
    abcd = trace_abcd(f) if trace is None else trace
    omega = 2 * np.pi * np.maximum(f, channel.DC_STANDIN)
    load = 1 / channel.MODULATOR_OHMS + 1j * omega * channel.MODULATOR_FARADS
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    trace_in = (c + d * load) / (a + b * load)
    source = conductance + 1j * omega * capacitance
    at_pad = (source + 1 / BENCH_LINE_OHMS) / (source + trace_in)
    return at_pad / (a + b * load)


def trace_abcd(f):
    return channel.line(skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")).a


def carry(response, transfer, points):
    """Apply a transfer function, sampled on rfftfreq(points), to a step-like response."""
    impulse = np.diff(response, prepend=0.0)
    return np.cumsum(np.fft.irfft(np.fft.rfft(impulse, points) * transfer, points))


def build(steps):
    """Modulator transitions for every code from the characterised pad transitions."""
    tau = np.asarray(steps.tau, dtype=float)
    if tau.ndim != 1 or len(tau) < 8 or not np.allclose(np.diff(tau), tau[1] - tau[0], rtol=1e-6, atol=0.0):
        raise ModelError("pad transitions need a uniform time grid")
    step = tau[1] - tau[0]
    points = 1 << int(np.ceil(np.log2(len(tau) + SPAN / step)))
    frequency = np.fft.rfftfreq(points, step)
    trace = trace_abcd(frequency)
    out_tau = tau[0] + np.arange(points) * step
    keep = out_tau <= tau[0] + SPAN

    rising, falling, low, swing, dc = [], [], [], [], []
    for code in range(len(steps.rising)):
        r, f = _common_swing(tau, steps.rising[code], steps.falling[code])
        transfer = pad_to_modulator(frequency, steps.conductance[code], steps.capacitance[code], trace)
        h0 = transfer[0].real
        r_mod, f_mod = _settle(out_tau[keep], carry(r, transfer, points)[keep],
                               carry(f, transfer, points)[keep], r[-1] * h0)
        rising.append(r_mod)
        falling.append(f_mod)
        low.append(steps.low[code] * h0)
        swing.append(r[-1] * h0)
        dc.append(h0)
    return LaneModel(out_tau[keep], np.array(rising), np.array(falling), np.array(low), np.array(swing),
                     np.array(dc))


def _common_swing(tau, rising, falling):
    swing = (rising[-1] - falling[-1]) / 2
    if not swing > 0:
        raise ModelError("the transitions do not form a rising and a falling step")
    return _settle(tau, rising, falling, swing)


def _settle(tau, rising, falling, swing):
    start = tau[0] + BLEND_FROM * (tau[-1] - tau[0])
    weight = np.clip((tau - start) / (tau[-1] - start), 0.0, 1.0)
    return rising + (swing - rising[-1]) * weight, falling + (-swing - falling[-1]) * weight


def _at(tau, response, instants, final):
    return np.interp(instants, tau, response, left=0.0, right=final)


# waveform and data eye

def edge_shifts(errors, reference=EDGE_HANDOVER):
    """Shift of the edge into each lane, against the handover that the characterisation used.

    Lane k starts on handover k - 1 (handover k hands from lane k to lane k + 1).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (LANES,):
        raise ModelError(f"need four handover errors, got {errors.shape}")
    return np.roll(errors, 1) - errors[reference]


def synthesise(model, code, bits, errors, slots=None, step=GRID, first_lane=0):
    """Differential modulator waveform for bits, bit n nominally starting at n UI.

    Every edge adds the rising or falling transition at its reference instant, moved by its
    lane's handover error. Bits before the first are taken as equal to it.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or np.any((bits != 0) & (bits != 1)):
        raise ModelError("bits must be a sequence of 0 and 1")
    slots = len(bits) if slots is None else int(slots)
    if not 0 < slots <= len(bits):
        raise ModelError(f"slots must be 1 to {len(bits)}, got {slots}")
    shifts = edge_shifts(errors)
    time = np.arange(0.0, slots * UI + step / 2, step)
    value = np.full_like(time, model.low[code] + model.swing[code] * bits[0])
    edges = np.flatnonzero(np.diff(bits[:slots].astype(int))) + 1
    for n in edges:
        start = n * UI + shifts[(first_lane + n) % LANES]
        if bits[n]:
            value += _at(model.tau, model.rising[code], time - start, model.swing[code])
        else:
            value += _at(model.tau, model.falling[code], time - start, -model.swing[code])
    return time, value


def data_eye(model, code, bits, errors, skip, slots=None, max_latency=110):
    """Eye of the synthesised waveform, aligned and measured as the lane bench measures the lane."""
    time, value = synthesise(model, code, bits, errors, slots)
    alignment = measure.align(time, value, bits, UI, 0.0, skip, max_latency)
    return measure.eye(time, value, bits, UI, 0.0, alignment), alignment, (time, value)


# statistical eye

@dataclass
class StatisticalEye:
    height_v: float
    phase_s: float
    threshold_v: float
    phases: np.ndarray
    heights: np.ndarray
    bathtub: np.ndarray
    ber: float
    noise_v: float
    jitter_s: float


def statistical_eye(model, code, errors, noise_v=NOISE_V, jitter_s=JITTER_S, ber=BER,
                    phase_step=PHASE_STEP, phases=None):
    """Eye height at a bit error ratio for random data, with noise, edge jitter and handover errors.

    The distribution of the sampled voltage is built from its characteristic function, one
    cursor at a time. A cursor adds the rising transition only after a zero and the falling one
    only after a one, so the state carried from cursor to cursor is the previous bit. Random
    jitter moves every edge independently and enters linearised on the transition's slope.
    Noise is Gaussian and must be above zero, since it also smooths the distribution that the
    inverse transform samples.
    """
    if not noise_v > 0 or jitter_s < 0 or not 0 < ber < 0.5:
        raise ModelError("noise must be positive, jitter not negative and the ratio in (0, 0.5)")
    tau, low, swing = model.tau, model.low[code], model.swing[code]
    shifts = edge_shifts(errors)
    if phases is None:
        phases = _phase_window(model, code, phase_step)
    phases = np.atleast_1d(np.asarray(phases, dtype=float))

    # transition values and slopes at every cursor, lane and phase
    past = int(np.floor((tau[-1] - phases.min()) / UI)) + 1
    future = int(np.ceil((phases.max() - tau[0]) / UI)) + 1
    cursors = np.arange(-past, future + 1)
    lanes = np.arange(LANES)[:, None, None]
    instants = phases[None, None, :] - cursors[None, :, None] * UI - shifts[(lanes + cursors[None, :, None]) % LANES]
    up = _at(tau, model.rising[code], instants, swing)
    down = _at(tau, model.falling[code], instants, -swing)
    up_spread = _at(tau, np.gradient(model.rising[code], tau), instants, 0.0) * jitter_s
    down_spread = _at(tau, np.gradient(model.falling[code], tau), instants, 0.0) * jitter_s
    main = int(np.flatnonzero(cursors == 0)[0])

    # voltage grid from the reachable range, so the periodic transform never wraps
    lowest, highest = _reach(up, down, low, swing)
    sigma = np.sqrt(noise_v ** 2 + (np.maximum(np.abs(up_spread), np.abs(down_spread)) ** 2).sum(axis=1).max())
    # the grid must resolve the noise, or the truncated transform rings into the tails
    step = min(VOLTAGE_STEP, noise_v / 4)
    bottom = lowest - 12 * sigma
    points = 1 << int(np.ceil(np.log2((highest - bottom + 12 * sigma) / step)))
    levels = bottom + np.arange(points) * step
    omega = 2 * np.pi * np.fft.rfftfreq(points, step)

    def factor(value, spread):
        return np.exp(-1j * omega * value[..., None] - 0.5 * (omega * spread[..., None]) ** 2)

    first = 0.5 * np.exp(-1j * omega * (low - bottom)) * np.ones((LANES, len(phases), 1))
    state = [first, first * np.exp(-1j * omega * swing)]
    for index in range(main):
        rise, fall = factor(up[:, index], up_spread[:, index]), factor(down[:, index], down_spread[:, index])
        state = [0.5 * (state[0] + state[1] * fall), 0.5 * (state[0] * rise + state[1])]
    rise, fall = factor(up[:, main], up_spread[:, main]), factor(down[:, main], down_spread[:, main])
    branches = {0: [state[0] + state[1] * fall, 0.0], 1: [0.0, state[0] * rise + state[1]]}
    for index in range(main + 1, len(cursors)):
        rise, fall = factor(up[:, index], up_spread[:, index]), factor(down[:, index], down_spread[:, index])
        for bit, (zero, one) in branches.items():
            branches[bit] = [0.5 * (zero + one * fall), 0.5 * (zero * rise + one)]

    noise = np.exp(-0.5 * (omega * noise_v) ** 2)
    tails_one, tails_zero = [], []
    for bit, tails in ((1, tails_one), (0, tails_zero)):
        mass = np.clip(np.fft.irfft((branches[bit][0] + branches[bit][1]) * noise, points, axis=-1), 0.0, None)
        if bit:
            tails.extend(np.cumsum(mass, axis=-1) - mass / 2)
        else:
            tails.extend(np.cumsum(mass[..., ::-1], axis=-1)[..., ::-1] - mass / 2)

    # the sampled bit sits in each lane a quarter of the time
    below_one = 0.5 * np.mean(tails_one, axis=0)
    above_zero = 0.5 * np.mean(tails_zero, axis=0)
    one_edge = np.array([_crossing(levels, row, ber) for row in below_one])
    zero_edge = np.array([_crossing(levels, row[::-1], ber, levels[::-1]) for row in above_zero])
    heights = one_edge - zero_edge
    best = int(np.argmax(heights))
    threshold = 0.5 * (one_edge[best] + zero_edge[best])
    column = int(np.argmin(np.abs(levels - threshold)))
    bathtub = below_one[:, column] + above_zero[:, column]
    return StatisticalEye(float(heights[best]), float(phases[best]), float(threshold), phases, heights,
                          bathtub, ber, noise_v, jitter_s)


def _phase_window(model, code, step):
    """One UI of sampling phases centred on the peak of the code's lone pulse."""
    tau, pulse = model.pulse(code)
    count = int(round(UI / step))
    return tau[np.argmax(pulse)] + (np.arange(count) - count // 2) * step


def _reach(up, down, low, swing):
    """Lowest and highest noiseless sample over every bit pattern, lane and phase."""
    lowest = [np.full(up.shape[::2], low), np.full(up.shape[::2], low + swing)]
    highest = [value.copy() for value in lowest]
    for index in range(up.shape[1]):
        rise, fall = up[:, index], down[:, index]
        lowest = [np.minimum(lowest[0], lowest[1] + fall), np.minimum(lowest[0] + rise, lowest[1])]
        highest = [np.maximum(highest[0], highest[1] + fall), np.maximum(highest[0] + rise, highest[1])]
    return float(min(lowest[0].min(), lowest[1].min())), float(max(highest[0].max(), highest[1].max()))


def _crossing(levels, ratio, ber, order=None):
    """First level, walking from the start, where a rising error ratio reaches ber (log interpolated)."""
    order = levels if order is None else order
    above = np.flatnonzero(ratio > ber)
    if above.size == 0:
        return float(order[-1])
    index = above[0]
    if index == 0:
        return float(order[0])
    inner, outer = np.log(max(ratio[index - 1], 1e-300)), np.log(ratio[index])
    fraction = (np.log(ber) - inner) / (outer - inner)
    return float(order[index - 1] + fraction * (order[index] - order[index - 1]))


def best_height(model, code, errors, **options):
    """Statistical eye at its best phase, found on a 2 ps grid over the UI and refined around it."""
    coarse = statistical_eye(model, code, errors, phases=_phase_window(model, code, 2e-12), **options)
    fine = coarse.phase_s + np.arange(-3, 4) * PHASE_STEP
    return statistical_eye(model, code, errors, phases=fine, **options)


def scores_mv(model, errors, **options):
    """Training scores: the statistical eye height at 1e-12 per code, in mV."""
    return np.array([best_height(model, code, errors, **options).height_v * 1e3
                     for code in range(len(model.rising))])
