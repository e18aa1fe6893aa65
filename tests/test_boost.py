import numpy as np
import pytest

from ustro import boost
from ustro.boost import (MeasureError, amplitude, amplitude_at, boost_db, crossings, edge_delay,
                         pad_low, step_range, steps, tail_margin)

UI = 40e-12
EDGE = 12e-12
START = 80e-12
DELAY = 17e-12
LONG = 0.35
TOGGLE = 0.35 * 10 ** (3 / 20)

# 12 ones, 12 zeros, then 1010
PATTERN = np.array([1] * 12 + [0] * 12 + [1, 0] * 10)
TOGGLE_BITS = np.arange(30, len(PATTERN))
LONG_BITS = np.array([9, 10, 11, 21, 22, 23])


def pads(long_swing, toggle_swing, delay=DELAY):
    """Differential pad voltage with linear edges centred on each bit start plus delay."""
    swing = np.where(np.arange(len(PATTERN)) < 24, long_swing, toggle_swing)
    level = (2 * PATTERN - 1) * swing / 2
    starts = START + np.arange(len(PATTERN) + 1) * UI + delay
    knots = np.column_stack((starts[:-1] + EDGE / 2, starts[1:] - EDGE / 2)).ravel()
    time = np.arange(0.0, starts[-1] + UI, 0.5e-12)
    return time, np.interp(time, knots, np.repeat(level, 2))


def centres(bits, delay):
    return START + bits * UI + delay + UI / 2


# crossings and delay

def test_crossings_both_directions():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    value = np.array([-1.0, 1.0, 1.0, -1.0])
    assert np.allclose(crossings(time, value), [0.5e-12, 2.5e-12], rtol=0, atol=1e-18)
    assert np.allclose(crossings(time, value, 0.5), [0.75e-12, 2.25e-12], rtol=0, atol=1e-18)


def test_edge_delay_of_a_delayed_waveform():
    time, value = pads(TOGGLE, TOGGLE)
    edges = START + TOGGLE_BITS * UI
    assert edge_delay(time, value, edges, UI) == pytest.approx(DELAY, abs=0.01e-12)
    assert edge_delay(time, -value, edges, UI) == pytest.approx(DELAY, abs=0.01e-12)


# amplitude and boost

def test_amplitude_is_peak_to_peak_and_signed():
    values = [0.175, -0.175, 0.175, -0.175]
    assert amplitude(values, [1, 0, 1, 0]) == pytest.approx(0.35)
    assert amplitude(values, [0, 1, 0, 1]) == pytest.approx(-0.35)


@pytest.mark.parametrize("long_swing, toggle_swing, expected", [
    (LONG, TOGGLE, 3.0),
    (TOGGLE, LONG, -3.0),
])
def test_boost_of_a_synthetic_pad_waveform(long_swing, toggle_swing, expected):
    time, value = pads(long_swing, toggle_swing)
    delay = edge_delay(time, value, START + TOGGLE_BITS * UI, UI)
    toggle = amplitude_at(time, value, centres(TOGGLE_BITS, delay), PATTERN[TOGGLE_BITS])
    long = amplitude_at(time, value, centres(LONG_BITS, delay), PATTERN[LONG_BITS])
    assert toggle == pytest.approx(toggle_swing, abs=1e-9)
    assert long == pytest.approx(long_swing, abs=1e-9)
    assert boost_db(toggle, long) == pytest.approx(expected, abs=1e-6)


def test_boost_of_twice_the_amplitude():
    assert boost_db(0.7, 0.35) == pytest.approx(6.0206, abs=1e-4)
    assert boost_db(0.35, 0.7) == pytest.approx(-6.0206, abs=1e-4)


# steps

def test_steps_in_code_order():
    rising = [0.0, 0.5, 1.2, 1.8]
    assert np.allclose(steps(rising), [0.5, 0.7, 0.6])
    assert np.allclose(steps(rising[::-1]), [-0.6, -0.7, -0.5])
    assert step_range(rising) == pytest.approx((0.5, 0.7))
    assert step_range(rising[::-1]) == pytest.approx((-0.7, -0.5))


@pytest.mark.parametrize("boosts", [[0.0, 0.7, 1.2], [0.0, 0.5, 1.2]])
def test_step_range_either_order(boosts):
    assert step_range(boosts) == pytest.approx((0.5, 0.7))


# worst pad and tail

TIME = np.array([0.0, 10e-12, 20e-12, 30e-12])
INSTANTS = [10e-12, 20e-12]


@pytest.mark.parametrize("padp, padn, expected", [
    ([0.10, 0.40, 0.50, 0.60], [0.60, 0.50, 0.45, 0.10], 0.40),
    ([0.10, 0.47, 0.50, 0.60], [0.60, 0.50, 0.38, 0.10], 0.38),
])
def test_pad_low_at_the_instants(padp, padn, expected):
    # the dips at the ends lie outside the instants
    assert pad_low(TIME, padp, padn, INSTANTS) == pytest.approx(expected)


@pytest.mark.parametrize("tail, expected", [
    ([0.0, 0.25, 0.23, 0.0], 0.03),
    ([0.0, 0.23, 0.26, 0.0], 0.03),
])
def test_tail_margin_is_the_smallest(tail, expected):
    vdssat = [0.2, 0.2, 0.2, 0.2]
    assert tail_margin(TIME, tail, vdssat, INSTANTS) == pytest.approx(expected)


# bad input

FLAT = np.full(4, 0.3)
HOLE = np.array([0.1, np.nan, 0.3, 0.4])


@pytest.mark.parametrize("call", [
    lambda: crossings([], []),
    lambda: crossings(TIME, HOLE),
    lambda: edge_delay(TIME, FLAT, [5e-12], UI),
    lambda: edge_delay(TIME, HOLE, [5e-12], UI),
    lambda: edge_delay(TIME, TIME - 15e-12, [], UI),
    lambda: amplitude([], []),
    lambda: amplitude([0.2, 0.2], [1, 1]),
    lambda: amplitude([0.2, np.nan], [1, 0]),
    lambda: amplitude_at(TIME, HOLE, INSTANTS, [1, 0]),
    lambda: boost_db(np.nan, 0.35),
    lambda: boost_db(0.35, 0.0),
    lambda: boost_db(-0.5, 0.35),
    lambda: steps([1.0]),
    lambda: steps([0.0, np.nan, 1.0]),
    lambda: pad_low(TIME, FLAT, FLAT, []),
    lambda: pad_low(TIME, FLAT, HOLE, INSTANTS),
    lambda: tail_margin(TIME, FLAT, HOLE, INSTANTS),
    lambda: tail_margin([], [], [], INSTANTS),
])
def test_bad_input_raises(call):
    with pytest.raises(MeasureError):
        call()


def test_instant_outside_the_record_raises():
    with pytest.raises(ValueError):
        pad_low(TIME, FLAT, FLAT, [40e-12])


# a boost slice's device on the low pad

def _slice_record():
    time = np.linspace(0, 100e-12, 101)
    padp = np.where(time < 50e-12, 0.40, 0.60)
    padn = np.where(time < 50e-12, 0.60, 0.38)
    source = np.full_like(time, 0.20)
    return time, padp, padn, source


def test_low_pad_margin_takes_the_device_on_the_lower_pad():
    time, padp, padn, source = _slice_record()
    sat_p = np.full_like(time, 0.10)
    sat_n = np.full_like(time, 0.15)
    # padp low first: 0.40 - 0.20 - 0.10 = 0.10; padn low later: 0.38 - 0.20 - 0.15 = 0.03
    assert boost.low_pad_margin(time, padp, padn, source, sat_p, sat_n, [20e-12, 80e-12]) == pytest.approx(0.03)
    assert boost.low_pad_margin(time, padp, padn, source, sat_p, sat_n, [20e-12]) == pytest.approx(0.10)


def test_low_pad_margin_pairs_each_pad_with_its_own_device():
    time, padp, padn, source = _slice_record()
    # swapping the two saturation voltages moves the answer, so a crossed pairing shows
    sat_a = np.full_like(time, 0.10)
    sat_b = np.full_like(time, 0.15)
    one = boost.low_pad_margin(time, padp, padn, source, sat_a, sat_b, [20e-12])
    other = boost.low_pad_margin(time, padp, padn, source, sat_b, sat_a, [20e-12])
    assert one == pytest.approx(0.10)
    assert other == pytest.approx(0.05)


def test_low_pad_margin_reads_triode_as_negative():
    time, padp, padn, source = _slice_record()
    sat = np.full_like(time, 0.25)
    assert boost.low_pad_margin(time, padp, padn, source, sat, sat, [20e-12]) == pytest.approx(-0.05)


def test_low_pad_margin_rejects_garbled_input():
    time, padp, padn, source = _slice_record()
    sat = np.full_like(time, 0.1)
    with pytest.raises(MeasureError):
        boost.low_pad_margin(time, padp, padn, source[:-1], sat, sat, [20e-12])
    broken = sat.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        boost.low_pad_margin(time, padp, padn, source, broken, sat, [20e-12])
    with pytest.raises(MeasureError):
        boost.low_pad_margin(time, padp, padn, source, sat, sat, [])
