"""Lane model: pad transitions carried to the modulator, the PRBS7 data eye and the statistical eye."""

from dataclasses import dataclass

import numpy as np
import scipy.fft
import skrf

from ustro import channel, measure
from ustro.characterise import EDGE_HANDOVER, extend_difference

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
    """Differential transitions at the modulator per boost code, on tau after each edge's reference.

    rising_after[code, k] replaces the plain rising transition for an edge that ends a run of
    exactly runs[k] zeros, and falling_after likewise after a run of ones. Longer runs, and the
    first edge of a pattern, take the plain transition.
    """
    tau: np.ndarray
    rising: np.ndarray
    falling: np.ndarray
    low: np.ndarray
    swing: np.ndarray
    transfer_dc: np.ndarray
    runs: tuple = ()
    rising_after: np.ndarray = None
    falling_after: np.ndarray = None

    def transition(self, code, rising, run=None):
        """The transition of an edge into a one (rising) or a zero after a run of run bits."""
        if run in self.runs:
            table = self.rising_after if rising else self.falling_after
            return table[code, self.runs.index(run)]
        return self.rising[code] if rising else self.falling[code]

    def pulse(self, code):
        """A lone one: a rising edge at 0 and a falling edge one UI later."""
        falling = self.transition(code, False, 1)
        return self.tau, self.rising[code] + _at(self.tau, falling, self.tau - UI, -self.swing[code])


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


def trace_abcd(f, length=channel.LENGTH):
    return channel.line(skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz"), length=length).a


def carry(response, transfer, points):
    """Apply a transfer function, sampled on rfftfreq(points), to a step-like response."""
    impulse = np.diff(response, prepend=0.0)
    return np.cumsum(np.fft.irfft(np.fft.rfft(impulse, points) * transfer, points))


def build(steps, length=channel.LENGTH):
    """Modulator transitions for every code from the characterised pad transitions."""
    tau = np.asarray(steps.tau, dtype=float)
    if tau.ndim != 1 or len(tau) < 8 or not np.allclose(np.diff(tau), tau[1] - tau[0], rtol=1e-6, atol=0.0):
        raise ModelError("pad transitions need a uniform time grid")
    step = tau[1] - tau[0]
    points = 1 << int(np.ceil(np.log2(len(tau) + SPAN / step)))
    frequency = np.fft.rfftfreq(points, step)
    trace = trace_abcd(frequency, length)
    out_tau = tau[0] + np.arange(points) * step
    keep = out_tau <= tau[0] + SPAN

    runs = tuple(int(run) for run in steps.runs)
    if runs:
        tau_after = np.asarray(steps.tau_after, dtype=float)
        shape = (len(steps.rising), len(runs), len(tau_after))
        if (np.shape(steps.rising_after) != shape or np.shape(steps.falling_after) != shape
                or not np.allclose(np.diff(tau_after), step, rtol=1e-6, atol=0.0)
                or abs(tau_after[0] - tau[0]) > step / 2 or tau_after[-1] > tau[-1]):
            raise ModelError("edges after short runs need one row per code and run on the steps' own grid")
        if len(set(runs)) != len(runs) or min(runs) < 1:
            raise ModelError(f"short runs {runs} must be distinct and at least one UI")

    rising, falling, low, swing, dc, rising_after, falling_after = [], [], [], [], [], [], []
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
        if runs:
            rising_after.append([r_mod + carry(_difference(tau, r, tau_after, row), transfer, points)[keep]
                                 for row in steps.rising_after[code]])
            falling_after.append([f_mod + carry(_difference(tau, f, tau_after, row), transfer, points)[keep]
                                  for row in steps.falling_after[code]])
    return LaneModel(out_tau[keep], np.array(rising), np.array(falling), np.array(low), np.array(swing),
                     np.array(dc), runs, np.array(rising_after) if runs else None,
                     np.array(falling_after) if runs else None)


def _difference(tau, plain, tau_after, after):
    """The short-run edge less the plain one at the pads, on the plain steps' grid."""
    difference = np.asarray(after, dtype=float) - np.interp(tau_after, tau, plain)
    if not np.all(np.isfinite(difference)):
        raise ModelError("an edge after a short run is not finite")
    return extend_difference(tau_after, difference, tau)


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
    lane's handover error, and the transition is the one measured after the run that the edge
    ends. Bits before the first are taken as equal to it.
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
    previous = None
    for n in edges:
        start = n * UI + shifts[(first_lane + n) % LANES]
        run = None if previous is None else n - previous
        final = model.swing[code] if bits[n] else -model.swing[code]
        value += _at(model.tau, model.transition(code, bool(bits[n]), run), time - start, final)
        previous = n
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

    # transition values and slopes at every cursor, lane and phase, plain and after each short run
    past = int(np.floor((tau[-1] - phases.min()) / UI)) + 1
    future = int(np.ceil((phases.max() - tau[0]) / UI)) + 1
    cursors = np.arange(-past, future + 1)
    lanes = np.arange(LANES)[:, None, None]
    instants = phases[None, None, :] - cursors[None, :, None] * UI - shifts[(lanes + cursors[None, :, None]) % LANES]
    longest = max(model.runs) if model.runs else 0
    # row j is the edge after a run of j + 1 bits, and the last row every longer run
    kinds = [None if run > longest or run not in model.runs else run for run in range(1, longest + 2)]
    edges = {}
    for bit, final in ((1, swing), (0, -swing)):
        rows = [model.transition(code, bool(bit), run) for run in kinds]
        edges[bit] = (np.array([_at(tau, row, instants, final) for row in rows]),
                      np.array([_at(tau, np.gradient(row, tau), instants, 0.0) * jitter_s for row in rows]))
    main = int(np.flatnonzero(cursors == 0)[0])

    # voltage grid from the reachable range, so the periodic transform never wraps
    lowest, highest = _reach(edges[1][0], edges[0][0], low, swing)
    spread = np.maximum(np.abs(edges[1][1]), np.abs(edges[0][1])).max(axis=0)
    sigma = np.sqrt(noise_v ** 2 + (spread ** 2).sum(axis=1).max())
    # the grid must resolve the noise, or the truncated transform rings into the tails
    step = min(VOLTAGE_STEP, noise_v / 4)
    bottom = lowest - 12 * sigma
    # A length with small prime factors transforms as fast as a power of two. The power of two
    # above the range held up to 1.9 times the points, and every exponential costs a point; the
    # training scores moved by under 0.001 mV.
    points = scipy.fft.next_fast_len(int(np.ceil((highest - bottom + 12 * sigma) / step)), real=True)
    levels = bottom + np.arange(points) * step
    omega = 2 * np.pi * np.fft.rfftfreq(points, step)

    def factors(bit, index):
        """Characteristic factor of the edge into bit at a cursor, one row per run before it."""
        value, slope = edges[bit][0][:, :, index], edges[bit][1][:, :, index]
        out = [np.exp(-1j * omega * value[0][..., None] - 0.5 * (omega * slope[0][..., None]) ** 2)]
        for row in range(1, len(kinds)):
            # most cursors lie where the short-run edge has become the plain one
            if np.abs(value[row] - value[0]).max() < 1e-4 and np.abs(slope[row] - slope[0]).max() < 1e-5:
                out.append(out[0])
            else:
                out.append(np.exp(-1j * omega * value[row][..., None] - 0.5 * (omega * slope[row][..., None]) ** 2))
        return out

    def advance(state, index, weight=0.5, only=None):
        """One more bit: the same bit lengthens the run, the other adds the edge after that run."""
        rise, fall = factors(1, index), factors(0, index)
        new = {}
        for bit, edge in ((0, fall), (1, rise)):
            if only is not None and bit != only:
                new[bit] = [0.0] * len(kinds)
                continue
            other, same = state[1 - bit], state[bit]
            if all(factor is edge[0] for factor in edge):
                runs = [weight * sum(other) * edge[0]]
            else:
                runs = [weight * sum(other[j] * edge[j] for j in range(len(kinds)))]
            runs += [weight * same[j - 1] for j in range(1, len(kinds))]
            runs[-1] = runs[-1] + weight * same[-1] if len(kinds) > 1 else runs[-1] + weight * same[0]
            new[bit] = runs
        return new

    # bits ahead of the oldest cursor in their settled states, with the odds of each run
    base = np.exp(-1j * omega * (low - bottom)) * np.ones((LANES, len(phases), 1))
    odds = [0.5 ** (j + 1) for j in range(len(kinds) - 1)] + [0.5 ** (len(kinds) - 1)]
    state = {0: [0.5 * p * base for p in odds], 1: [0.5 * p * base * np.exp(-1j * omega * swing) for p in odds]}
    for index in range(main):
        state = advance(state, index)
    branches = {bit: advance(state, main, weight=1.0, only=bit) for bit in (0, 1)}
    for index in range(main + 1, len(cursors)):
        for bit in (0, 1):
            branches[bit] = advance(branches[bit], index)

    noise = np.exp(-0.5 * (omega * noise_v) ** 2)
    tails_one, tails_zero = [], []
    for bit, tails in ((1, tails_one), (0, tails_zero)):
        total = sum(sum(runs) for runs in branches[bit].values())
        mass = np.clip(np.fft.irfft(total * noise, points, axis=-1), 0.0, None)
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
    """Lowest and highest noiseless sample over every bit pattern, lane and phase.

    up and down hold one row per run before the edge, as the statistical eye uses them.
    """
    rows = up.shape[0]
    start = np.zeros(up.shape[1:2] + up.shape[3:])
    lowest = {0: [start + low] * rows, 1: [start + low + swing] * rows}
    highest = {0: list(lowest[0]), 1: list(lowest[1])}
    for index in range(up.shape[2]):
        for table, pick in ((lowest, np.minimum), (highest, np.maximum)):
            new = {}
            for bit, edge in ((0, down[:, :, index]), (1, up[:, :, index])):
                other, same = table[1 - bit], table[bit]
                entered = other[0] + edge[0]
                for j in range(1, rows):
                    entered = pick(entered, other[j] + edge[j])
                runs = [entered] + [same[j - 1] for j in range(1, rows)]
                runs[-1] = pick(runs[-1], same[-1]) if rows > 1 else pick(runs[0], same[0])
                new[bit] = runs
            table.update(new)
    every = [value for table in (lowest, highest) for runs in table.values() for value in runs]
    return float(min(value.min() for value in every)), float(max(value.max() for value in every))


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
