import numpy as np
import pytest
import skrf
from scipy.stats import norm

from ustro import channel, model
from ustro.characterise import Steps
from ustro.prbs import prbs7

UI = 40e-12
TAU = np.arange(-10e-12, 1e-9, 0.25e-12)
BITS = prbs7(80 + 2 * 127)
MATCHED = np.zeros(4)


def ramp(start, width, height):
    return height * np.clip((TAU - start) / width, 0.0, 1.0)


def lane_model(rising, falling, low, swing):
    return model.LaneModel(TAU, np.array([rising]), np.array([falling]), np.array([low]), np.array([swing]),
                           np.array([1.0]))


def two_cursor(h0, h1, edge=2e-12):
    """Pulse response h0 in its own bit and h1 in the next, for bits sent as -1 and +1."""
    step = ramp(0.0, edge, h0) + ramp(UI, edge, h1)
    return lane_model(2 * step, -2 * step, -(h0 + h1), 2 * (h0 + h1))


# data eye

@pytest.mark.parametrize("h1", [0.03, -0.03])
def test_data_eye_of_main_and_post_cursor(h1):
    eye, alignment, _ = model.data_eye(two_cursor(0.1, h1), 0, BITS, MATCHED, 80)
    assert alignment.errors == 0
    assert eye.height_v == pytest.approx(2 * (0.1 - abs(h1)), abs=1e-4)


def test_rising_and_falling_transitions_are_not_swapped():
    fast, slow = ramp(0.0, 2e-12, 0.3), -ramp(0.0, 20e-12, 0.3)
    lanes = lane_model(fast, slow, -0.15, 0.3)
    time, value = model.synthesise(lanes, 0, [0, 1, 1, 0, 0, 0], MATCHED)
    # 5 ps after each edge: the rising one is done, the falling one a quarter of the way
    assert np.interp(UI + 5e-12, time, value) == pytest.approx(0.15)
    assert np.interp(3 * UI + 5e-12, time, value) == pytest.approx(0.15 - 0.075)


def test_handover_error_moves_its_own_edge_later():
    sharp = ramp(0.0, 0.5e-12, 0.3)
    lanes = lane_model(sharp, -sharp, -0.15, 0.3)
    # handover 1 late by 2 ps starts lane 2 late, so the edge of bit 2 moves by 2 ps
    errors = np.array([0.0, 2e-12, 0.0, 0.0])
    errors -= errors.mean()
    time, value = model.synthesise(lanes, 0, [0, 0, 1, 1, 1], errors)
    assert np.interp(2 * UI + 1.5e-12, time, value) == pytest.approx(-0.15)
    assert np.interp(2 * UI + 2.75e-12, time, value) == pytest.approx(0.15)
    shifts = model.edge_shifts(errors)
    assert shifts * 1e12 == pytest.approx([0.0, 0.0, 2.0, 0.0])


# statistical eye

@pytest.mark.parametrize("noise", [2e-3, 4e-3])
def test_statistical_eye_with_noise_alone(noise):
    step = ramp(0.0, 0.5e-12, 0.3)
    eye = model.statistical_eye(lane_model(step, -step, -0.15, 0.3), 0, MATCHED, noise_v=noise, jitter_s=0.0,
                                phases=[20e-12])
    # every one sits at +0.15 and every zero at -0.15
    expected = 0.3 - 2 * noise * norm.isf(2 * model.BER)
    assert eye.height_v == pytest.approx(expected, abs=3e-4)


@pytest.mark.parametrize("jitter", [0.3e-12, 0.6e-12])
def test_statistical_eye_with_jitter_on_a_ramp(jitter):
    # Sampled 20 ps into a 30 ps ramp, a one after a zero sits at 2/3 of the swing with slope
    # 10 mV/ps, and a zero after a one at 1/3. Each is half of its class.
    step = ramp(0.0, 30e-12, 0.3)
    eye = model.statistical_eye(lane_model(step, -step, -0.15, 0.3), 0, MATCHED, noise_v=2e-3,
                                jitter_s=jitter, phases=[20e-12])
    sigma = np.hypot(2e-3, 0.3 / 30e-12 * jitter)
    expected = 0.1 - 2 * sigma * norm.isf(4 * model.BER)
    assert eye.height_v == pytest.approx(expected, abs=5e-4)


def test_statistical_eye_matches_the_data_eye_without_noise_to_speak_of():
    lanes = two_cursor(0.1, 0.03)
    eye = model.statistical_eye(lanes, 0, MATCHED, noise_v=1e-4, jitter_s=0.0, phases=[20e-12])
    assert eye.height_v == pytest.approx(0.14 - 2 * 1e-4 * norm.isf(4 * model.BER), abs=3e-4)


def test_handover_errors_close_the_statistical_eye():
    step = ramp(0.0, 30e-12, 0.3)
    lanes = lane_model(step, -step, -0.15, 0.3)
    # handovers 0 and 2 late, so lanes 1 and 3 start 6 ps late and are sampled 6 ps up their ramp
    errors = np.array([3e-12, -3e-12, 3e-12, -3e-12])
    matched = model.statistical_eye(lanes, 0, MATCHED, jitter_s=0.0, phases=[30e-12]).height_v
    skewed = model.statistical_eye(lanes, 0, errors, jitter_s=0.0, phases=[30e-12]).height_v
    assert skewed < matched - 0.02


# channel

def test_pad_to_modulator_matches_the_loaded_trace():
    f = np.array([1e9, 5e9, 12.5e9, 25e9])
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    s21 = channel.loaded(frequency, source_ohms=50.0, pad_farads=150e-15).s[:, 1, 0]
    expected = s21 * (1 + 2j * np.pi * f * 25.0 * 150e-15)
    assert model.pad_to_modulator(f, 1 / 50.0, 150e-15) == pytest.approx(expected, rel=1e-6)


def test_build_keeps_the_dc_level_through_the_trace():
    step = ramp(0.0, 10e-12, 0.3)
    steps = Steps(TAU, np.array([step]), np.array([-step]), np.array([-0.15]), np.array([0.15]),
                  np.array([0.02]), np.array([1.8e-13]), np.array([[20.0, 20.0]]))
    lanes = model.build(steps)
    trace = 2 * channel.R_DC * channel.LENGTH / 2
    dc = (0.02 + 0.02) / (0.02 + 1 / (50 + trace)) * 50 / (50 + trace)
    assert lanes.swing[0] == pytest.approx(0.3 * dc, rel=1e-3)
    assert lanes.rising[0][-1] == pytest.approx(0.3 * dc, rel=1e-6)
    assert lanes.falling[0][-1] == pytest.approx(-0.3 * dc, rel=1e-6)
    assert np.abs(lanes.rising[0][lanes.tau < 50e-12]).max() < 1e-3


# bad input

def test_bad_inputs_fail():
    step = ramp(0.0, 2e-12, 0.3)
    lanes = lane_model(step, -step, -0.15, 0.3)
    with pytest.raises(model.ModelError):
        model.synthesise(lanes, 0, [0, 2, 1], MATCHED)
    with pytest.raises(model.ModelError):
        model.statistical_eye(lanes, 0, MATCHED, noise_v=0.0)
    with pytest.raises(model.ModelError):
        model.edge_shifts([0.0, 0.0, 0.0])
    bent = TAU.copy()
    bent[5] += 0.1e-12
    steps = Steps(bent, np.array([step]), np.array([-step]), np.array([-0.15]), np.array([0.15]),
                  np.array([0.02]), np.array([1.8e-13]), np.array([[20.0, 20.0]]))
    with pytest.raises(model.ModelError):
        model.build(steps)


# edges after short runs

def run_model(extra=0.05):
    """Sharp plain steps, and edges after a one-UI run that overshoot by extra volts for 15 ps."""
    sharp = ramp(0.0, 0.5e-12, 0.3)
    bump = extra * ((TAU >= 1e-12) & (TAU < 16e-12))
    return model.LaneModel(TAU, np.array([sharp]), np.array([-sharp]), np.array([-0.15]), np.array([0.3]),
                           np.array([1.0]), (1,), np.array([[sharp + bump]]), np.array([[-sharp - 2 * bump]]))


def test_edge_after_a_one_ui_run_takes_its_own_transition():
    time, value = model.synthesise(run_model(), 0, [0, 0, 1, 0, 0, 0, 1, 1, 0, 0], MATCHED)
    # rise at 2 UI after a long run, fall at 3 UI after one UI, rise at 6 UI after a long run
    assert np.interp(2 * UI + 5e-12, time, value) == pytest.approx(0.15)
    assert np.interp(3 * UI + 5e-12, time, value) == pytest.approx(-0.15 - 0.1)
    assert np.interp(3 * UI + 30e-12, time, value) == pytest.approx(-0.15)
    assert np.interp(6 * UI + 5e-12, time, value) == pytest.approx(0.15)
    # a fall after a two-UI run of ones is the plain one
    assert np.interp(8 * UI + 5e-12, time, value) == pytest.approx(-0.15)


def test_short_run_transitions_are_not_swapped():
    time, value = model.synthesise(run_model(), 0, [1, 1, 0, 1, 1, 1], MATCHED)
    # a rise after one zero overshoots by the rising table's 50 mV, not the falling table's 100 mV
    assert np.interp(3 * UI + 5e-12, time, value) == pytest.approx(0.15 + 0.05)


def test_statistical_eye_uses_the_short_run_edges():
    # sampled 5 ps after the edge, the lone one and the lone zero carry the overshoot
    lanes = run_model(extra=0.05)
    eye = model.statistical_eye(lanes, 0, MATCHED, noise_v=1e-4, jitter_s=0.0, phases=[5e-12])
    assert eye.height_v == pytest.approx(0.3 - 2 * 1e-4 * norm.isf(4 * model.BER), abs=3e-4)
    # a short-run edge that falls short of the plain one closes the eye by its shortfall
    short = run_model(extra=-0.05)
    eye = model.statistical_eye(short, 0, MATCHED, noise_v=1e-4, jitter_s=0.0, phases=[5e-12])
    assert eye.height_v == pytest.approx(0.3 - 0.05 - 0.1 - 2 * 1e-4 * norm.isf(2 * model.BER), abs=1e-3)


def test_build_carries_the_short_run_difference():
    step = ramp(0.0, 10e-12, 0.3)
    tau_after = TAU[TAU < 300e-12]
    bump = 0.05 * np.exp(-np.clip(tau_after, 0.0, None) / 90e-12) * (tau_after > 0)
    steps = Steps(TAU, np.array([step]), np.array([-step]), np.array([-0.15]), np.array([0.15]),
                  np.array([0.02]), np.array([1.8e-13]), np.array([[20.0, 20.0]]), (1, 2), tau_after,
                  np.array([[step[:len(tau_after)] + bump, step[:len(tau_after)]]]),
                  np.array([[-step[:len(tau_after)] - bump, -step[:len(tau_after)]]]))
    lanes = model.build(steps)
    gain = lanes.rising_after[0, 0] - lanes.rising[0]
    assert gain.max() > 0.02
    assert lanes.falling_after[0, 0] - lanes.falling[0] == pytest.approx(-gain, abs=1e-9)
    assert lanes.rising_after[0, 1] == pytest.approx(lanes.rising[0], abs=1e-9)
    assert lanes.rising_after[0, 0][-1] == pytest.approx(lanes.rising[0][-1], abs=1e-4)


def test_short_run_rows_that_do_not_fit_fail():
    step = ramp(0.0, 10e-12, 0.3)
    tau_after = TAU[TAU < 300e-12]
    row = step[:len(tau_after)]
    steps = Steps(TAU, np.array([step]), np.array([-step]), np.array([-0.15]), np.array([0.15]),
                  np.array([0.02]), np.array([1.8e-13]), np.array([[20.0, 20.0]]), (1, 2), tau_after,
                  np.array([[row]]), np.array([[-row]]))
    with pytest.raises(model.ModelError):
        model.build(steps)
    garbled = row.copy()
    garbled[40] = np.nan
    steps.rising_after, steps.falling_after = np.array([[garbled, row]]), np.array([[-row, -row]])
    with pytest.raises(model.ModelError):
        model.build(steps)
