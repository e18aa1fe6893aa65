import numpy as np
import pytest

from ustro import measure
from ustro.measure import Alignment, align, align_lanes, drift, energy_per_bit, eye, mean_over, sample
from ustro.prbs import prbs7

UI = 40e-12
LEVEL = 0.1
SKIP = 80
LATENCY = 57
OFFSET = 13e-12
SENT = prbs7(SKIP + 127)

# 1 ps plus rounding
PICOSECOND = 1.001e-12


# synthetic lane waveforms

def stream(latency=LATENCY, sent=SENT):
    """Bits on the line: start-up junk, then sent[k] in slot k + latency."""
    junk = np.random.default_rng(7).integers(0, 2, latency)
    return np.concatenate((junk, sent))


def trapezoid(levels, first_edge, slots, edge=10e-12, step=0.5e-12):
    """Linear-edge NRZ, level m held between edges centred at first_edge + m*UI."""
    centres = first_edge + np.arange(len(levels) + 1) * UI
    knots = np.empty(2 * len(levels))
    knots[0::2] = centres[:-1] + edge / 2
    knots[1::2] = centres[1:] - edge / 2
    stop = slots * UI
    time = np.linspace(0.0, stop, round(stop / step) + 1)
    return time, np.interp(time, knots, np.repeat(levels, 2))


def first_order(levels, first_edge, slots, tau, causal, step=0.25e-12):
    """NRZ through a one-pole filter, run forwards (causal) or backwards in time."""
    stop = slots * UI
    time = np.linspace(0.0, stop, round(stop / step) + 1)
    value = np.full_like(time, levels[0])
    for index in range(1, len(levels)):
        change = levels[index] - levels[index - 1]
        if change == 0:
            continue
        delay = time - (first_edge + index * UI)
        if causal:
            value += change * np.where(delay >= 0, -np.expm1(-np.maximum(delay, 0) / tau), 0.0)
        else:
            value += change * np.where(delay >= 0, 1.0, np.exp(np.minimum(delay, 0) / tau))
    return time, value


def lane(cut=0, latency=LATENCY, offset=OFFSET, edge=10e-12):
    levels = LEVEL * (2.0 * stream(latency) - 1)
    return trapezoid(levels, offset, SKIP + 127 - cut, edge=edge)


def centre_of_eye(latency, offset):
    return latency * UI + offset + UI / 2


def total_delay(alignment):
    return alignment.latency_ui * UI + alignment.phase_s


# sample

def test_sample_interpolates_linearly():
    time = np.array([0.0, 1e-12, 3e-12])
    value = np.array([0.0, 0.2, -0.2])
    got = sample(time, value, [0.0, 0.5e-12, 2e-12, 3e-12])
    assert np.allclose(got, [0.0, 0.1, 0.0, -0.2], rtol=0, atol=1e-15)


@pytest.mark.parametrize("instant", [-1e-15, 3e-12 + 1e-15, np.nan])
def test_sample_outside_the_waveform_raises(instant):
    time = np.array([0.0, 1e-12, 3e-12])
    with pytest.raises(ValueError):
        sample(time, time, [1e-12, instant])


# align

def test_align_finds_latency_and_eye_centre():
    time, diff = lane()
    found = align(time, diff, SENT, UI, 0.0, SKIP, 79)
    assert found.latency_ui == LATENCY
    assert abs(found.phase_s - (OFFSET + UI / 2)) <= PICOSECOND
    assert found.errors == 0
    assert found.compared == 127
    assert found.first_slot == SKIP
    assert np.array_equal(found.bits, SENT[SKIP - LATENCY:SKIP - LATENCY + 127])


@pytest.mark.parametrize("latency, offset", [(5, 3e-12), (57, 13e-12), (70, 31e-12)])
def test_align_over_the_latency_range(latency, offset):
    time, diff = lane(latency=latency, offset=offset)
    found = align(time, diff, SENT, UI, 0.0, SKIP, 79)
    assert abs(total_delay(found) - centre_of_eye(latency, offset)) <= PICOSECOND
    assert found.errors == 0


def test_negated_waveform_gives_all_errors():
    time, diff = lane()
    found = align(time, -diff, SENT, UI, 0.0, SKIP, 79)
    assert found.latency_ui == LATENCY
    assert found.compared == 127
    assert found.errors == found.compared


def test_clock_pattern_prefers_the_upright_sense():
    # every other latency correlates fully but inverted
    sent = np.arange(len(SENT), dtype=np.uint8) % 2
    levels = LEVEL * (2.0 * stream(sent=sent) - 1)
    time, diff = trapezoid(levels, OFFSET, SKIP + 127)
    found = align(time, diff, sent, UI, 0.0, SKIP, 79)
    assert found.errors == 0
    assert (found.latency_ui - LATENCY) % 2 == 0
    assert abs(found.phase_s - (OFFSET + UI / 2)) <= PICOSECOND


def test_latency_outside_the_search_shows_errors():
    time, diff = lane()
    found = align(time, diff, SENT, UI, 0.0, SKIP, 40)
    assert found.latency_ui <= 40
    assert found.errors > found.compared // 4


def test_run_cut_short_compares_fewer_bits():
    time, diff = lane(cut=0)
    assert align(time, diff, SENT, UI, 0.0, SKIP, 79).compared >= 127
    time, diff = lane(cut=20)
    found = align(time, diff, SENT, UI, 0.0, SKIP, 79)
    assert found.compared == 107
    assert found.errors == 0


def test_only_sent_bits_are_compared():
    time, diff = lane()
    found = align(time, diff, SENT[:100], UI, 0.0, SKIP, 79)
    assert found.latency_ui == LATENCY
    assert found.compared == LATENCY + 100 - SKIP
    assert found.errors == 0


def test_latency_beyond_skip_keeps_the_eye_centre():
    time, diff = lane()
    found = align(time, diff, SENT, UI, 0.0, 30, 79)
    assert abs(total_delay(found) - centre_of_eye(LATENCY, OFFSET)) <= PICOSECOND
    assert found.first_slot == LATENCY
    assert found.compared == SKIP + 127 - LATENCY


def test_slots_start_inside_the_waveform():
    time, diff = lane()
    found = align(time, diff, SENT, UI, 0.5 * UI, SKIP, 79)
    assert found.compared == 126
    assert abs(total_delay(found) + 0.5 * UI - centre_of_eye(LATENCY, OFFSET)) <= PICOSECOND


@pytest.mark.parametrize("causal", [True, False])
def test_best_phase_at_either_end_of_the_clean_window(causal):
    # A forward pole settles best just before the next edge, a backward one just after its own.
    levels = LEVEL * (2.0 * stream() - 1)
    time, diff = first_order(levels, OFFSET, SKIP + 127, tau=8e-12, causal=causal)
    found = align(time, diff, SENT, UI, 0.0, SKIP, 79)
    expected = LATENCY * UI + OFFSET + (UI if causal else 0.0)
    assert abs(total_delay(found) - expected) <= PICOSECOND
    assert found.errors == 0


def test_align_without_settled_slots_raises():
    time, diff = lane()
    with pytest.raises(ValueError):
        align(time, diff, SENT, UI, 0.0, SKIP + 127, 79)


# eye

ALIGNED = Alignment(latency_ui=LATENCY, phase_s=OFFSET + UI / 2, bits=np.empty(0, np.uint8),
                    errors=0, compared=127, first_slot=SKIP)


def isolated(pattern, late):
    """Index of the first (or last) compared sent bit surrounded by the given pattern."""
    first = SKIP - LATENCY
    hits = [index for index in range(first + 1, first + 126)
            if SENT[index - 1:index + 2].tolist() == pattern]
    return hits[-1] if late else hits[0]


def lane_with_steps(steps, edge=10e-12):
    levels = LEVEL * (2.0 * stream() - 1)
    for index, shift in steps.items():
        levels[index + LATENCY] += shift
    return trapezoid(levels, OFFSET, SKIP + 127, edge=edge)


def crossing_width(edge, short):
    # the weak one's falling edge meets the highest rising zero
    half = UI / 2 - edge / 2 + edge * (2 * LEVEL - short) / (4 * LEVEL - short)
    return 2 * half


def test_clean_eye():
    time, diff = lane()
    opened = eye(time, diff, SENT, UI, 0.0, ALIGNED)
    assert opened.height_v == pytest.approx(0.2, abs=1e-12)
    assert abs(opened.width_ui * UI - UI) <= PICOSECOND
    assert abs(opened.phase_s - ALIGNED.phase_s) <= PICOSECOND
    assert len(opened.openings) == 40


@pytest.mark.parametrize("edge", [10e-12, 20e-12])
@pytest.mark.parametrize("shifts", [(-0.05, -0.02), (-0.02, -0.05)])
def test_eye_with_a_short_one(edge, shifts):
    steps = {isolated([0, 1, 0], late=False): shifts[0], isolated([0, 1, 0], late=True): shifts[1]}
    time, diff = lane_with_steps(steps, edge=edge)
    opened = eye(time, diff, SENT, UI, 0.0, ALIGNED)
    assert opened.height_v == pytest.approx(0.15, abs=1e-12)
    assert abs(opened.width_ui * UI - crossing_width(edge, 0.05)) <= PICOSECOND
    assert opened.width_ui < 1.0


@pytest.mark.parametrize("shifts", [(0.05, 0.02), (0.02, 0.05)])
def test_eye_with_a_high_zero(shifts):
    steps = {isolated([1, 0, 1], late=False): shifts[0], isolated([1, 0, 1], late=True): shifts[1]}
    time, diff = lane_with_steps(steps, edge=20e-12)
    opened = eye(time, diff, SENT, UI, 0.0, ALIGNED)
    assert opened.height_v == pytest.approx(0.15, abs=1e-12)
    assert abs(opened.width_ui * UI - crossing_width(20e-12, 0.05)) <= PICOSECOND


def test_eye_on_swapped_bits_is_closed():
    time, diff = lane()
    opened = eye(time, diff, 1 - SENT, UI, 0.0, ALIGNED)
    assert opened.height_v == pytest.approx(-0.2, abs=1e-12)
    assert opened.width_ui == 0.0


@pytest.mark.parametrize("short, height", [(0.25, -0.05), (0.2, 0.0)])
def test_closed_eye_reports_no_positive_height(short, height):
    time, diff = lane_with_steps({isolated([0, 1, 0], late=False): -short})
    found = align(time, diff, SENT, UI, 0.0, SKIP, 79)
    assert found.errors == 1
    opened = eye(time, diff, SENT, UI, 0.0, found)
    assert opened.height_v == pytest.approx(height, abs=1e-12)
    assert opened.width_ui == 0.0


def test_short_overlap_cannot_outscore_the_real_latency():
    # the real alignment carries one error, a latency at the end of the run two bits
    time, diff = lane_with_steps({isolated([0, 1, 0], late=False): -0.25})
    found = align(time, diff, SENT, UI, 0.0, SKIP, SKIP + 125)
    assert found.latency_ui == LATENCY
    assert found.errors == 1


def test_eye_after_align_on_a_run_cut_short():
    time, diff = lane(cut=20)
    found = align(time, diff, SENT, UI, 0.0, SKIP, 79)
    opened = eye(time, diff, SENT, UI, 0.0, found)
    assert opened.height_v == pytest.approx(0.2, abs=1e-12)
    assert abs(opened.phase_s - (OFFSET + UI / 2)) <= PICOSECOND


# energy

def test_energy_of_a_constant_current():
    time = np.linspace(0.0, 1e-9, 101)
    current = np.full_like(time, 10e-3)
    energy = energy_per_bit(time, current, 0.7, 100e-12, 900e-12, UI)
    assert energy == pytest.approx(0.28e-12, rel=1e-9, abs=0)


def test_energy_window_between_samples():
    # 0 to 20 mA ramp on a coarse grid, window centred on 10 mA
    time = np.linspace(0.0, 1e-9, 11)
    current = 20e-3 * time / 1e-9
    energy = energy_per_bit(time, current, 0.7, 253.7e-12, 746.3e-12, UI)
    assert energy == pytest.approx(0.28e-12, rel=1e-9, abs=0)
    early = energy_per_bit(time, current, 0.7, 0.0, 500e-12, UI)
    assert early == pytest.approx(0.14e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("window", [(-1e-12, 500e-12), (500e-12, 1.001e-9),
                                    (500e-12, 500e-12), (600e-12, 500e-12)])
def test_energy_window_must_lie_inside(window):
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy_per_bit(time, np.full_like(time, 10e-3), 0.7, *window, UI)


def test_energy_refuses_a_negated_current():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy_per_bit(time, np.full_like(time, -10e-3), 0.7, 0.0, 1e-9, UI)


# settling

def test_mean_over_a_ramp_is_its_midpoint():
    time = np.linspace(0.0, 1e-9, 101)
    ramp = 0.3 + 0.1 * time / 1e-9
    assert mean_over(time, ramp, 0.2e-9, 0.6e-9) == pytest.approx(0.34, rel=1e-9)
    assert mean_over(time, ramp, 0.4e-9, 0.8e-9) == pytest.approx(0.36, rel=1e-9)


def test_mean_over_an_empty_or_outside_window_raises():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        mean_over(time, time, 0.6e-9, 0.2e-9)
    with pytest.raises(ValueError):
        mean_over(time, time, 0.5e-9, 1.2e-9)


def test_drift_keeps_its_sign_in_both_orders():
    assert drift(20e-3, 20.4e-3) == pytest.approx(0.02)
    assert drift(20.4e-3, 20e-3) == pytest.approx(-0.4 / 20.4)
    assert drift(-0.5, -0.49) == pytest.approx(0.02)


@pytest.mark.parametrize("first, last", [(0.0, 1.0), (np.nan, 1.0), (1.0, np.inf)])
def test_drift_of_a_bad_mean_raises(first, last):
    with pytest.raises(ValueError):
        drift(first, last)


# mux inputs

RAIL = 0.7
SLOTS = 226
WINDOW_START = 10e-12
# whole groups of four, past the end of the waveform
LANE_SENT = prbs7(228)
LANE_LATENCY = 53
# slots 80 to 224: the last whole slot ends 10 ps before the waveform does
LANE_COMPARED = 145


def lane_stream(latency=LANE_LATENCY):
    """Bits at the mux inputs: start-up junk, then LANE_SENT[k] in slot k + latency."""
    junk = np.random.default_rng(11).integers(0, 2, latency)
    return np.concatenate((junk, LANE_SENT))[:len(LANE_SENT)]


def quarter_rate(levels, hold=4, edge=15e-12, step=1e-12, late=(0.0, 0.0, 0.0, 0.0)):
    """Four differential lanes, lane k carrying levels[k], levels[k + 4], ... Each bit changes
    80 ps ahead of its own 4:1 window, or late[k] after that, and is held for hold slots."""
    time = np.arange(0.0, SLOTS * UI + step / 2, step)
    lanes = []
    for k in range(4):
        own = np.asarray(levels[k::4], dtype=float)
        changes = WINDOW_START + (k - 2) * UI + late[k] + np.arange(len(own) + 1) * hold * UI
        knots = np.empty(2 * len(own))
        knots[0::2] = changes[:-1] + edge / 2
        knots[1::2] = changes[1:] - edge / 2
        lanes.append(np.interp(time, knots, np.repeat(own, 2)))
    return time, lanes


def levels_of(stream):
    return RAIL * (2.0 * stream - 1)


def lanes_align(time, lanes, sent=LANE_SENT, ui=UI):
    return align_lanes(time, lanes, sent, ui, WINDOW_START, SKIP, 110)


def errors_by_lane(received, latency=LANE_LATENCY):
    """What a received stream gets wrong in the compared slots, by lane."""
    slots = np.arange(SKIP, SKIP + LANE_COMPARED)
    wrong = received[slots] != LANE_SENT[slots - latency]
    return tuple(int(np.count_nonzero(wrong[slots % 4 == k])) for k in range(4))


def test_lanes_known_answer():
    time, lanes = quarter_rate(levels_of(lane_stream()))
    got = lanes_align(time, lanes)
    assert got.latency_ui == LANE_LATENCY
    assert got.errors == 0
    assert got.compared == LANE_COMPARED
    assert got.first_slot == SKIP
    assert got.lane_errors == (0, 0, 0, 0)
    assert np.array_equal(got.bits, LANE_SENT[SKIP - LANE_LATENCY:SKIP - LANE_LATENCY + LANE_COMPARED])
    assert got.opening_v == pytest.approx(2 * RAIL, abs=1e-9)


@pytest.mark.parametrize("latency", [0, 1, 4, 38, 79])
def test_lanes_over_the_latency_range(latency):
    time, lanes = quarter_rate(levels_of(lane_stream(latency)))
    got = lanes_align(time, lanes)
    assert (got.latency_ui, got.errors, got.compared) == (latency, 0, LANE_COMPARED)


def test_a_whole_stream_one_slot_late_moves_the_latency_not_the_errors():
    stream = lane_stream()
    late = np.concatenate(([1], stream[:-1]))
    time, lanes = quarter_rate(levels_of(late))
    got = lanes_align(time, lanes)
    assert (got.latency_ui, got.errors) == (LANE_LATENCY + 1, 0)


@pytest.mark.parametrize("first, second", [(1, 2), (0, 3)])
def test_swapped_lanes_show_as_errors_in_those_lanes(first, second):
    stream = lane_stream()
    received = stream.copy()
    received[first::4], received[second::4] = stream[second::4], stream[first::4]
    time, lanes = quarter_rate(levels_of(received))
    got = lanes_align(time, lanes)
    expected = errors_by_lane(received)
    assert got.latency_ui == LANE_LATENCY
    assert got.lane_errors == expected
    assert got.errors == sum(expected) > 20
    assert [count > 0 for count in got.lane_errors] == [k in (first, second) for k in range(4)]


def test_one_lane_a_bit_late_shows_as_errors_in_that_lane():
    stream = lane_stream()
    received = stream.copy()
    received[6::4] = stream[2:-4:4]
    time, lanes = quarter_rate(levels_of(received))
    got = lanes_align(time, lanes)
    assert got.latency_ui == LANE_LATENCY
    assert got.lane_errors == errors_by_lane(received)
    assert got.lane_errors[0] == got.lane_errors[1] == got.lane_errors[3] == 0
    assert got.lane_errors[2] > 10


@pytest.mark.parametrize("late, wrong", [(85e-12, False), (115e-12, True), (-45e-12, False), (-65e-12, True)])
def test_a_lane_changing_inside_its_window_shows_as_errors(late, wrong):
    stream = lane_stream()
    time, lanes = quarter_rate(levels_of(stream), late=(0.0, late, 0.0, 0.0))
    got = lanes_align(time, lanes)
    assert got.latency_ui == LANE_LATENCY
    assert (got.lane_errors[1] > 10) == wrong
    assert got.lane_errors[0] == got.lane_errors[2] == got.lane_errors[3] == 0


def test_a_slip_partway_shows_as_errors_after_it():
    stream = lane_stream()
    received = stream.copy()
    received[150:] = stream[149:-1]
    time, lanes = quarter_rate(levels_of(received))
    got = lanes_align(time, lanes)
    assert got.latency_ui == LANE_LATENCY
    assert got.errors == sum(errors_by_lane(received)) > 20
    wrong = np.flatnonzero(got.bits != LANE_SENT[SKIP - LANE_LATENCY:SKIP - LANE_LATENCY + LANE_COMPARED])
    assert wrong.min() + SKIP >= 150


def test_lanes_at_half_rate_show_as_errors():
    stream = lane_stream()
    received = stream.copy()
    for k in range(4):
        received[k + 4::8] = stream[k:-4:8][:len(received[k + 4::8])]
    time, lanes = quarter_rate(levels_of(received))
    got = lanes_align(time, lanes)
    assert got.errors > 20
    assert min(got.lane_errors) > 0


def test_twice_the_unit_interval_shows_as_errors():
    time, lanes = quarter_rate(levels_of(lane_stream()))
    got = align_lanes(time, lanes, LANE_SENT, 2 * UI, WINDOW_START, SKIP // 2, 110)
    assert got.errors > 20


def test_a_negated_lane_gets_every_bit_of_it_wrong():
    time, lanes = quarter_rate(levels_of(lane_stream()))
    lanes[1] = -lanes[1]
    got = lanes_align(time, lanes)
    assert got.latency_ui == LANE_LATENCY
    assert got.lane_errors[1] == np.count_nonzero(np.arange(SKIP, SKIP + LANE_COMPARED) % 4 == 1)
    assert got.lane_errors[0] == got.lane_errors[2] == got.lane_errors[3] == 0


def test_negated_lanes_give_all_errors():
    time, lanes = quarter_rate(levels_of(lane_stream()))
    got = lanes_align(time, [-lane for lane in lanes])
    assert got.latency_ui == LANE_LATENCY
    assert got.errors == got.compared == LANE_COMPARED


def weakened(stream, slot_levels):
    levels = levels_of(stream)
    for slot, level in slot_levels.items():
        assert (level > 0) == bool(stream[slot])
        levels[slot] = level
    return levels


@pytest.mark.parametrize("order", [0, 1])
def test_opening_takes_the_weakest_one_in_either_lane_order(order):
    stream = lane_stream()
    ones = [slot for slot in range(100, 140) if stream[slot]]
    first = next(slot for slot in ones if slot % 4 == 1)
    second = next(slot for slot in ones if slot % 4 == 2)
    weak = {first: 0.2, second: 0.45} if order == 0 else {first: 0.45, second: 0.2}
    time, lanes = quarter_rate(weakened(stream, weak))
    got = lanes_align(time, lanes)
    assert got.errors == 0
    assert got.opening_v == pytest.approx(0.2 + RAIL, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_opening_takes_the_highest_zero_in_either_lane_order(order):
    stream = lane_stream()
    zeros = [slot for slot in range(100, 140) if not stream[slot]]
    first = next(slot for slot in zeros if slot % 4 == 0)
    second = next(slot for slot in zeros if slot % 4 == 3)
    high = {first: -0.1, second: -0.5} if order == 0 else {first: -0.5, second: -0.1}
    time, lanes = quarter_rate(weakened(stream, high))
    got = lanes_align(time, lanes)
    assert got.errors == 0
    assert got.opening_v == pytest.approx(RAIL + 0.1, abs=1e-9)


def test_lanes_cut_short_compare_fewer_bits():
    time, lanes = quarter_rate(levels_of(lane_stream()))
    keep = time <= 200 * UI
    got = lanes_align(time[keep], [lane[keep] for lane in lanes])
    assert (got.errors, got.compared) == (0, 119)


@pytest.mark.parametrize("damage", ["three lanes", "five lanes", "short lane", "nan", "no settled slot", "bad bits"])
def test_missing_or_garbled_lanes_raise(damage):
    time, lanes = quarter_rate(levels_of(lane_stream()))
    sent, skip = LANE_SENT, SKIP
    if damage == "three lanes":
        lanes = lanes[:3]
    elif damage == "five lanes":
        lanes = lanes + [lanes[0]]
    elif damage == "short lane":
        lanes[2] = lanes[2][:-1]
    elif damage == "nan":
        lanes[3] = lanes[3].copy()
        lanes[3][5000] = np.nan
    elif damage == "no settled slot":
        skip = SLOTS
    else:
        sent = LANE_SENT * 2
    with pytest.raises(ValueError):
        align_lanes(time, lanes, sent, UI, WINDOW_START, skip, 110)


# 4:1 handovers

def _selects(delays, period=160e-12, step=0.25e-12, span=8, swing=0.2, ring=0.0):
    """Four selects, each high for a quarter period from ck_k's nominal 50 % point (10 + 40 k ps),
    its rise late by the previous handover's delay and its fall by its own, with 10 ps edges.
    While low, each rings at 37 GHz with amplitude ring, adjacent selects in opposite phase."""
    time = np.arange(0, span * period, step)
    selects = []
    for k in range(4):
        rise = 10e-12 + 40e-12 * k + delays[(k - 1) % 4]
        fall = 10e-12 + 40e-12 * (k + 1) + delays[k]
        level = np.zeros_like(time)
        for n in range(-1, span + 1):
            level += np.clip((time - rise - n * period) / 10e-12 + 0.5, 0, 1)
            level -= np.clip((time - fall - n * period) / 10e-12 + 0.5, 0, 1)
        ringing = (-1) ** k * ring * np.sin(2 * np.pi * 37e9 * time) * (level == 0)
        selects.append(0.4 + swing * level + ringing)
    return time, selects


NOMINAL = [10e-12 + 40e-12 * ((k + 1) % 4) for k in range(4)]


def test_handover_delays_known_answer():
    time, selects = _selects([18e-12, 19e-12, 20e-12, 17e-12])
    delays = measure.handover_delays(time, selects, NOMINAL, 160e-12, 160e-12, 1120e-12)
    assert delays == pytest.approx([18e-12, 19e-12, 20e-12, 17e-12], abs=0.3e-12)


def test_handover_delays_keep_each_pair_apart():
    time, selects = _selects([12e-12, 3e-12, 3e-12, 3e-12])
    delays = measure.handover_delays(time, selects, NOMINAL, 160e-12, 160e-12, 1120e-12)
    assert delays[0] == pytest.approx(12e-12, abs=0.3e-12)
    assert max(delays[1:]) == pytest.approx(3e-12, abs=0.3e-12)


def test_swapped_selects_fail():
    time, selects = _selects([18e-12] * 4)
    selects[0], selects[1] = selects[1], selects[0]
    with pytest.raises(ValueError):
        measure.handover_delays(time, selects, NOMINAL, 160e-12, 160e-12, 1120e-12)


def test_handovers_without_a_whole_period_or_a_select_fail():
    time, selects = _selects([18e-12] * 4)
    with pytest.raises(ValueError):
        measure.handover_delays(time, selects, NOMINAL, 160e-12, 160e-12, 250e-12)
    with pytest.raises(ValueError):
        measure.handover_delays(time, selects[:3], NOMINAL, 160e-12, 160e-12, 1120e-12)
    flat = [np.full_like(time, 0.5) for _ in range(4)]
    with pytest.raises(ValueError):
        measure.handover_delays(time, flat, NOMINAL, 160e-12, 160e-12, 1120e-12)


# Adjacent selects ringing 15 mV apiece (30 mV about each other) on a 0.2 V swing, and 30 mV
# apiece on the select buffers' 0.45 V swing.
@pytest.mark.parametrize("swing, ring", [(0.2, 0.015), (0.45, 0.03)])
def test_handovers_ignore_ringing_while_both_selects_are_low(swing, ring):
    delays = [14e-12, 17e-12, 12e-12, 16e-12]
    time, clean = _selects(delays, swing=swing)
    _, ringing = _selects(delays, swing=swing, ring=ring)
    expected = measure.handover_delays(time, clean, NOMINAL, 160e-12, 160e-12, 1120e-12)
    measured = measure.handover_delays(time, ringing, NOMINAL, 160e-12, 160e-12, 1120e-12)
    assert measured == pytest.approx(expected, abs=0.1e-12)
    assert measured == pytest.approx(delays, abs=0.3e-12)


def test_handovers_on_uneven_steps():
    # Steps as ngspice takes them, 2 ps apart and 0.01 ps within 4 ps of every handover. Counted
    # by sample, the edges would pull each select's levels together and narrow the band.
    delays = [14e-12, 17e-12, 12e-12, 16e-12]
    time, selects = _selects(delays, step=0.01e-12, ring=0.022)
    keep = np.arange(len(time)) % 200 == 0
    for k, delay in enumerate(delays):
        phase = (time - NOMINAL[k] - delay) % 160e-12
        keep |= np.minimum(phase, 160e-12 - phase) < 4e-12
    measured = measure.handover_delays(time[keep], [select[keep] for select in selects], NOMINAL,
                                       160e-12, 160e-12, 1120e-12)
    assert measured == pytest.approx(delays, abs=0.1e-12)


def test_ringing_beyond_the_band_fails():
    time, selects = _selects([14e-12, 17e-12, 12e-12, 16e-12], ring=0.045)
    with pytest.raises(ValueError):
        measure.handover_delays(time, selects, NOMINAL, 160e-12, 160e-12, 1120e-12)


def test_handover_at_the_span_start_is_counted():
    time, selects = _selects([18e-12] * 4)
    start = NOMINAL[0] + 17e-12 + 160e-12
    delays = measure.handover_delays(time, selects, NOMINAL, 160e-12, start, start + 6 * 160e-12)
    assert delays == pytest.approx([18e-12] * 4, abs=0.3e-12)


@pytest.mark.parametrize("stuck", [0.4, 0.5, 0.6])
def test_stuck_select_fails(stuck):
    time, selects = _selects([18e-12] * 4)
    selects[2] = np.full_like(time, stuck)
    with pytest.raises(ValueError):
        measure.handover_delays(time, selects, NOMINAL, 160e-12, 160e-12, 1120e-12)


def test_non_finite_select_fails():
    time, selects = _selects([18e-12] * 4)
    selects[1][np.searchsorted(time, 600e-12)] = np.nan
    with pytest.raises(ValueError):
        measure.handover_delays(time, selects, NOMINAL, 160e-12, 160e-12, 1120e-12)
