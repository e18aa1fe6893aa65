"""Bit alignment, eye and energy figures from simulated lane waveforms."""

import math
from dataclasses import dataclass

import numpy as np

PHASE_STEP = 1e-12

# Slot edges computed as start + j*ui land a few ulps off the waveform's own end
# points, so a slot may poke out of the waveform by this share of a UI.
SLACK_UI = 1e-6

LANES = 4


@dataclass
class Alignment:
    latency_ui: int
    phase_s: float
    bits: np.ndarray
    errors: int
    compared: int
    first_slot: int


@dataclass
class Eye:
    height_v: float
    width_ui: float
    phase_s: float
    openings: np.ndarray
    phases: np.ndarray | None = None


def sample(time, value, instants):
    """Linear interpolation of value at instants, all inside the waveform."""
    time, value = _waveform(time, value)
    instants = np.asarray(instants, dtype=float)
    if np.any(np.isnan(instants)):
        raise ValueError("sampling instant is NaN")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError(
            f"sampling instants {instants.min():.6g}..{instants.max():.6g} s leave "
            f"the waveform {time[0]:.6g}..{time[-1]:.6g} s")
    return np.interp(instants, time, value)


def align(time, diff, sent, ui, start, skip, max_latency):
    """Find the latency and phase that best match the received bits to sent.

    Slot j spans [start + j*ui, start + (j+1)*ui) and is taken to carry
    sent[j - latency]. Only settled slots (j >= skip) fully inside the
    waveform are compared.
    """
    time, diff = _waveform(time, diff)

    # settled slots inside the waveform
    sent, slots = _settled_slots(time, sent, ui, start, skip, max_latency)
    first, count = int(slots[0]), int(slots[-1]) + 1
    slack = SLACK_UI * ui
    phases = _phase_grid(ui, PHASE_STEP)
    values = _sample_near(time, diff, start + slots[:, None] * ui + phases, slack)
    decisions = values > 0

    # score every latency and phase
    latencies = max_latency + 1
    overlap = np.zeros(latencies, dtype=int)
    magnitude = np.full((latencies, len(phases)), -1.0)
    positive = np.zeros((latencies, len(phases)), dtype=bool)
    opening = np.full((latencies, len(phases)), -np.inf)
    for latency in range(latencies):
        low, high = _compared_range(first, count, latency, len(sent))
        if low >= high:
            continue
        rows = slice(low - first, high - first)
        expected = sent[low - latency:high - latency].astype(bool)
        agree = np.count_nonzero(decisions[rows] == expected[:, None], axis=0)
        score = 2 * agree - (high - low)
        overlap[latency] = high - low
        magnitude[latency] = np.abs(score) / (high - low)
        positive[latency] = score >= 0
        upright = _openings(values[rows], expected)
        inverted = _openings(-values[rows], expected)
        opening[latency] = np.where(score >= 0, upright, inverted)
    if overlap.max() == 0:
        raise ValueError(f"no latency up to {max_latency} overlaps the sent bits")

    # Correlation is taken per bit compared, so a latency that loses bits at the
    # end of the run is not penalised. One that keeps only a few bits could match
    # by chance, so latencies under half the largest overlap are left out.
    magnitude[overlap < overlap.max() / 2] = -1.0

    # best agreement, then the upright sense, then the widest vertical opening
    # A swapped sign correlates as strongly as the right one, so it keeps its
    # latency and shows up as errors instead of moving the alignment.
    best = magnitude == magnitude.max()
    best &= positive == positive[best].max()
    best &= opening == opening[best].max()
    latency, phase_index = divmod(_centre_of_longest_run(np.flatnonzero(best)), len(phases))

    # errors at the chosen point
    low, high = _compared_range(first, count, latency, len(sent))
    bits = decisions[low - first:high - first, phase_index].astype(np.uint8)
    errors = int(np.count_nonzero(bits != sent[low - latency:high - latency]))
    return Alignment(
        latency_ui=int(latency),
        phase_s=float(phases[phase_index]),
        bits=bits,
        errors=errors,
        compared=int(high - low),
        first_slot=int(low),
    )


@dataclass
class LaneAlignment:
    latency_ui: int
    bits: np.ndarray
    errors: int
    compared: int
    first_slot: int
    lane_errors: tuple
    opening_v: float


def align_lanes(time, lanes, sent, ui, start, skip, max_latency):
    """Interleave the quarter-rate lanes in 4:1 order and find the latency that best matches sent.

    Slot j spans [start + j*ui, start + (j+1)*ui), the window in which the 4:1
    passes lane j mod 4, and takes that lane's differential at the window centre.
    Slot j is taken to carry sent[j - latency]. Only settled slots (j >= skip)
    fully inside the waveform are compared. The opening is the lowest one minus
    the highest zero at the centres compared.
    """
    if len(lanes) != LANES:
        raise ValueError(f"the 4:1 takes {LANES} lanes, got {len(lanes)}")
    waveforms = [_waveform(time, lane) for lane in lanes]
    time = waveforms[0][0]
    if not all(np.isfinite(value).all() for _, value in waveforms):
        raise ValueError("a lane waveform holds a non-finite value")

    # window centres of the settled slots, each on its own lane
    sent, slots = _settled_slots(time, sent, ui, start, skip, max_latency)
    first, count = int(slots[0]), int(slots[-1]) + 1
    slack = SLACK_UI * ui
    centres = start + (slots + 0.5) * ui
    values = np.empty(len(slots))
    for index, (_, value) in enumerate(waveforms):
        mine = slots % LANES == index
        values[mine] = _sample_near(time, value, centres[mine], slack)
    decisions = values > 0

    # score every latency
    latencies = max_latency + 1
    overlap = np.zeros(latencies, dtype=int)
    magnitude = np.full(latencies, -1.0)
    positive = np.zeros(latencies, dtype=bool)
    for latency in range(latencies):
        low, high = _compared_range(first, count, latency, len(sent))
        if low >= high:
            continue
        expected = sent[low - latency:high - latency].astype(bool)
        score = 2 * np.count_nonzero(decisions[low - first:high - first] == expected) - (high - low)
        overlap[latency] = high - low
        magnitude[latency] = abs(score) / (high - low)
        positive[latency] = score >= 0
    if overlap.max() == 0:
        raise ValueError(f"no latency up to {max_latency} overlaps the sent bits")

    # as in align: latencies keeping under half the largest overlap are left out, then the
    # best agreement wins, upright ahead of inverted, the shortest latency on a tie
    magnitude[overlap < overlap.max() / 2] = -1.0
    best = magnitude == magnitude.max()
    best &= positive == positive[best].max()
    latency = int(np.flatnonzero(best)[0])

    # errors at the chosen latency, in all and by lane
    low, high = _compared_range(first, count, latency, len(sent))
    rows = slice(low - first, high - first)
    bits = decisions[rows].astype(np.uint8)
    expected = sent[low - latency:high - latency]
    wrong = bits != expected
    lane_of = slots[rows] % LANES
    ones = expected.astype(bool)
    if ones.all() or not ones.any():
        raise ValueError("the compared bits need both ones and zeros")
    opening = values[rows][ones].min() - values[rows][~ones].max()
    return LaneAlignment(
        latency_ui=latency,
        bits=bits,
        errors=int(np.count_nonzero(wrong)),
        compared=int(high - low),
        first_slot=int(low),
        lane_errors=tuple(int(np.count_nonzero(wrong & (lane_of == index))) for index in range(LANES)),
        opening_v=float(opening),
    )


def handover_delays(time, selects, nominal, period, t_start, t_stop):
    """Delay of each 4:1 handover, from lane k to lane k+1, after its nominal instant.

    A handover is select k passing below select k+1 on its way from its high level to its low
    level. It is counted only where their difference falls from above a quarter of the select
    swing to below minus a quarter, and timed at the zero crossing inside that fall. Each delay
    is the median over the handovers in [t_start, t_stop], wrapped into one period. A span with
    fewer handovers than whole periods or more than one beyond them, a select that never leaves
    one level, or a delay beyond an eighth of a period (a select out of its place) fails.
    """
    if len(selects) != LANES or len(nominal) != LANES:
        raise ValueError(f"the 4:1 has {LANES} selects and handovers")
    time = np.asarray(time, dtype=float)
    inside = (time >= t_start) & (time <= t_stop)
    periods = int((t_stop - t_start) // period)
    if periods < 1 or inside.sum() < 2:
        raise ValueError("the span holds no whole select period")

    # The selects are read a quarter period beyond each end of the span, so that a handover
    # near an end keeps the whole of its fall and is still counted.
    reach = period / 4
    window = (time >= t_start - reach) & (time <= t_stop + reach)
    t = time[window]

    # levels of each select
    # A select is high for a quarter of the period, so its 10th and 90th percentiles sit on its
    # low and high levels, and ringing on the low level moves them by its amplitude at most.
    # The percentiles are weighted by time, because ngspice crowds its steps at the edges.
    waves = []
    for k, select in enumerate(selects):
        wave = np.asarray(select, dtype=float)[window]
        if not np.isfinite(wave).all():
            raise ValueError(f"select {k} holds a non-finite value")
        waves.append(wave)
    swings = np.array([np.subtract(*_time_percentiles(t, wave, (90, 10))) for wave in waves])
    for k, swing in enumerate(swings):
        if not swing > swings.max() / 2:
            raise ValueError(f"select {k} swings {swing * 1e3:.1f} mV, so it never leaves one level")

    delays = []
    for k in range(LANES):
        following = (k + 1) % LANES
        difference = waves[k] - waves[following]
        band = (swings[k] + swings[following]) / 8
        crossings = _handovers(t, difference, band)
        crossings = crossings[(crossings >= t_start) & (crossings <= t_stop)]
        if not periods <= len(crossings) <= periods + 1:
            raise ValueError(f"{len(crossings)} handovers from lane {k} in {periods} select periods")
        offsets = (crossings - nominal[k] + period / 2) % period - period / 2
        delay = float(np.median(offsets))
        if abs(delay) > period / 8:
            raise ValueError(f"handover from lane {k} lies {delay * 1e12:.1f} ps from its nominal instant")
        delays.append(delay)
    return delays


def _time_percentiles(time, value, percents):
    """Percentiles of value over time, each sample weighted by half the steps on either side."""
    steps = np.diff(time)
    weights = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    order = np.argsort(value, kind="stable")
    share = np.cumsum(weights[order]) - weights[order] / 2
    return np.interp(np.asarray(percents) / 100 * weights.sum(), share, value[order])


def _handovers(t, difference, band):
    """Instants where difference falls from above +band to below -band, one for each such fall,
    at its last falling zero crossing in between."""
    state = np.where(difference > band, 1, np.where(difference < -band, -1, 0))
    outside = np.flatnonzero(state)
    falls = np.flatnonzero((state[outside[:-1]] == 1) & (state[outside[1:]] == -1))
    instants = []
    for above, below in zip(outside[falls], outside[falls + 1]):
        segment = difference[above:below + 1]
        last = above + np.flatnonzero((segment[:-1] > 0) & (segment[1:] <= 0))[-1]
        fraction = difference[last] / (difference[last] - difference[last + 1])
        instants.append(t[last] + fraction * (t[last + 1] - t[last]))
    return np.array(instants, dtype=float)


def eye(time, diff, sent, ui, start, alignment, step=PHASE_STEP):
    """Eye opening of the compared bits over one UI around alignment.phase_s.

    Sent bit k is sampled at start + (k + latency)*ui + psi. The opening at psi
    is the lowest one minus the highest zero, so a closed eye is negative.
    """
    time, diff = _waveform(time, diff)
    sent = _bits(sent)
    if ui <= 0 or step <= 0:
        raise ValueError("unit interval and step must be positive")
    if alignment.compared < 1:
        raise ValueError("alignment compared no bits")

    # phases centred on the aligned phase
    count = len(_phase_grid(ui, step))
    psi = alignment.phase_s + (np.arange(count) - count // 2) * step
    latency = alignment.latency_ui
    indices = alignment.first_slot - latency + np.arange(alignment.compared)
    if indices[0] < 0 or indices[-1] >= len(sent):
        raise ValueError("alignment does not fit the sent bits")

    # The window reaches half a UI past the last compared slot, which can run off
    # the end of the waveform. Such bits are dropped, not sampled short.
    slack = SLACK_UI * ui
    instants = start + (indices[:, None] + latency) * ui + psi
    inside = (instants.min(axis=1) >= time[0] - slack) & (instants.max(axis=1) <= time[-1] + slack)
    values = _sample_near(time, diff, instants[inside], slack)
    expected = sent[indices[inside]].astype(bool)
    if expected.all() or not expected.any():
        raise ValueError("eye needs both ones and zeros among the compared bits")

    openings = _openings(values, expected)
    height = openings.max()
    best = _centre_of_longest_run(np.flatnonzero(openings == height))
    return Eye(
        height_v=float(height),
        width_ui=float(np.count_nonzero(openings > 0) / count),
        phase_s=float(psi[best]),
        openings=openings,
        phases=psi,
    )


def mean_over(time, value, t_start, t_stop):
    """Time average of value over [t_start, t_stop], trapezoid with interpolated end points."""
    time, value = _waveform(time, value)
    if not t_start < t_stop:
        raise ValueError(f"empty window {t_start}..{t_stop} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"window {t_start:.6g}..{t_stop:.6g} s leaves the waveform "
            f"{time[0]:.6g}..{time[-1]:.6g} s")
    inner = (time > t_start) & (time < t_stop)
    window_time = np.concatenate(([t_start], time[inner], [t_stop]))
    window_value = np.concatenate(
        ([np.interp(t_start, time, value)], value[inner], [np.interp(t_stop, time, value)]))
    area = np.sum(0.5 * (window_value[1:] + window_value[:-1]) * np.diff(window_time))
    return float(area / (t_stop - t_start))


def energy_per_bit(time, current, vdd, t_start, t_stop, ui):
    """Supply energy per bit in J from the current drawn (positive) from vdd."""
    if vdd <= 0 or ui <= 0:
        raise ValueError("vdd and unit interval must be positive")
    mean_current = mean_over(time, current, t_start, t_stop)

    # ngspice gives a voltage source's current as flowing into its positive terminal, which is
    # negative for a supply. The caller must flip it, so a negative mean is refused.
    if mean_current < 0:
        raise ValueError(
            f"mean supply current {mean_current:.6g} A is negative; pass the current drawn")
    return float(vdd * mean_current * ui)


def drift(first, last):
    """Change from the first to the last window as a share of the first, signed."""
    if not (np.isfinite(first) and np.isfinite(last)):
        raise ValueError("drift of a non-finite mean")
    if first == 0:
        raise ValueError("drift from a zero mean")
    return float((last - first) / abs(first))


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if len(time) < 2:
        raise ValueError("waveform needs at least 2 points")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must be strictly increasing")
    return time, value


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError("sent bits must be a non-empty 1-D sequence")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("sent bits must be 0 or 1")
    return bits.astype(np.uint8)


def _settled_slots(time, sent, ui, start, skip, max_latency):
    sent = _bits(sent)
    if ui <= 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    if skip < 0 or max_latency < 0:
        raise ValueError("skip and max_latency must not be negative")
    lowest, count = _slot_range(time, start, ui)
    first = max(skip, lowest)
    if first >= count:
        raise ValueError(
            f"no settled slot to compare: slots {lowest}..{count - 1}, skip {skip}")
    return sent, np.arange(first, count)


def _slot_range(time, start, ui):
    slack = SLACK_UI * ui
    lowest = max(0, math.ceil((time[0] - start - slack) / ui))
    count = math.floor((time[-1] - start + slack) / ui)
    return lowest, count


def _compared_range(first, count, latency, length):
    return max(first, latency), min(count, latency + length)


def _phase_grid(ui, step):
    count = math.floor(ui / step + SLACK_UI)
    if count < 1:
        raise ValueError(f"phase step {step} s exceeds the unit interval {ui} s")
    return np.arange(count) * step


def _sample_near(time, value, instants, slack):
    instants = np.where(
        (instants < time[0]) & (instants >= time[0] - slack), time[0], instants)
    instants = np.where(
        (instants > time[-1]) & (instants <= time[-1] + slack), time[-1], instants)
    return sample(time, value, instants)


def _openings(values, ones):
    if ones.all() or not ones.any():
        return np.full(values.shape[1], -np.inf)
    return values[ones].min(axis=0) - values[~ones].max(axis=0)


def _centre_of_longest_run(indices):
    runs = np.split(indices, np.flatnonzero(np.diff(indices) != 1) + 1)
    longest = max(runs, key=len)
    return int(longest[(len(longest) - 1) // 2])
