import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cosim"

spec = importlib.util.spec_from_file_location("offset_cosim", ROOT / "benches" / "offset_cosim.py")
cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cosim)

VDD = 0.7
PERIOD = cosim.WORD_CLOCK


def ramp(time, edges, edge=20e-12, start=0.0):
    """A rail-to-rail level toggling at each edge (the start of a linear 20 ps ramp)."""
    value = np.full_like(time, start * VDD)
    level = start
    for instant in edges:
        level = 1 - level
        inside = np.clip((time - instant) / edge, 0, 1)
        value = np.where(time >= instant, (1 - level) * VDD + (2 * level - 1) * VDD * inside, value)
    return value


@pytest.fixture
def time():
    return np.arange(0, 12e-9, 1e-12)


# edges and levels

def test_rising_and_falling_find_their_own_edges(time):
    value = ramp(time, [1e-9, 2e-9, 3e-9])
    assert cosim.rising(time, value, VDD / 2) == pytest.approx([1.01e-9, 3.01e-9], abs=1e-14)
    assert cosim.falling(time, value, VDD / 2) == pytest.approx([2.01e-9], abs=1e-14)


def test_logic_levels_read_both_rails_and_refuse_the_middle(time):
    value = ramp(time, [1e-9])
    assert list(cosim.logic_levels(time, value, [0.5e-9, 1.5e-9], VDD, "x")) == [0, 1]
    with pytest.raises(cosim.CosimError):
        cosim.logic_levels(time, value, [1.01e-9], VDD, "x")


def test_a_level_outside_the_waveform_fails(time):
    with pytest.raises(ValueError):
        cosim.logic_levels(time, ramp(time, [1e-9]), [13e-9], VDD, "x")


def test_decision_edges_mark_the_rise_that_ends_a_high_decide(time):
    clock = ramp(time, [0.2e-9 + k * PERIOD / 2 for k in range(18)])
    # decide high through the cycle before the sixth rise (index 5, first rise dropped)
    decide = ramp(time, [0.2e-9 + 5 * PERIOD + 40e-12, 0.2e-9 + 6 * PERIOD + 40e-12])
    decisions, rises = cosim.decision_edges(time, clock, decide, VDD)
    assert rises[0] == pytest.approx(0.2e-9 + PERIOD + 10e-12, abs=1e-14)
    assert list(decisions) == [5]
    assert rises[decisions[0]] == pytest.approx(0.2e-9 + 6 * PERIOD + 10e-12, abs=1e-14)


def test_rise_after_wants_exactly_one():
    rises = np.array([1e-9, 1.03e-9, 3e-9])
    assert cosim.rise_after(rises, 2.98e-9, 0.1e-9) == 3e-9
    with pytest.raises(cosim.CosimError):
        cosim.rise_after(rises, 0.99e-9, 0.1e-9)
    with pytest.raises(cosim.CosimError):
        cosim.rise_after(rises, 2e-9, 0.1e-9)


# figures

def test_settling_is_the_change_over_the_window_with_its_sign(time):
    tau = 100e-12
    pads = 2e-3 * np.exp(-time / tau)
    instant = 500e-12
    expected = 2e-3 * (np.exp(-instant / tau) - np.exp(-(instant - 200e-12) / tau))
    assert cosim.settling(time, pads, [instant])[0] == pytest.approx(expected, rel=1e-3)
    assert expected < 0
    assert cosim.settling(time, -pads, [instant])[0] == pytest.approx(-expected, rel=1e-3)


def test_resolution_runs_from_the_rise_to_half_vdd_apart(time):
    rise, fall = 1e-9, 2.28e-9
    # one node leaves vdd 50 ps after the rise and reaches 0 in 100 ps
    first = np.clip(VDD * (1 - (time - rise - 50e-12) / 100e-12), 0, VDD)
    first[time >= fall] = VDD
    second = np.full_like(time, VDD)
    falls = np.array([fall])
    assert cosim.resolution(time, first, second, [rise], falls, VDD / 2)[0] == pytest.approx(100e-12, abs=1e-14)
    assert cosim.resolution(time, second, first, [rise], falls, VDD / 2)[0] == pytest.approx(100e-12, abs=1e-14)


def test_an_unresolved_or_unreset_comparator_fails(time):
    still = np.full_like(time, VDD)
    with pytest.raises(cosim.CosimError):
        cosim.resolution(time, still, still, [1e-9], np.array([2.28e-9]), VDD / 2)
    with pytest.raises(cosim.CosimError):
        cosim.resolution(time, still, 0 * still, [1e-9], np.array([2.28e-9]), VDD / 2)
    with pytest.raises(cosim.CosimError):
        cosim.resolution(time, still, still, [1e-9], np.array([0.5e-9]), VDD / 2)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert cosim.worst([0.1, -0.3, 0.2]) == -0.3
    assert cosim.worst([0.2, -0.3, 0.1][::-1]) == -0.3
    assert cosim.worst([0.4, -0.3]) == 0.4
    assert cosim.worst([-0.3, 0.4]) == 0.4
    with pytest.raises(cosim.CosimError):
        cosim.worst([])


def test_word_clocks_count_the_start_and_the_done_rise(time):
    rises = 0.2e-9 + np.arange(9) * PERIOD + 10e-12
    wave = {"time": time,
            "v(rst_n)": ramp(time, [0.2e-9 + 1.75 * PERIOD]),
            "v(done)": ramp(time, [rises[7] + 30e-12, rises[8] + 30e-12])}
    assert cosim.word_clocks_to_done(wave, rises, VDD) == 6
    wave["v(done)"] = np.zeros_like(time)
    with pytest.raises(cosim.CosimError):
        cosim.word_clocks_to_done(wave, rises, VDD)


def trim_waves(time, late_change=False):
    """Two decisions on the 6th and 10th counted word clock rise, with cmp_clk at half the word
    clock and c4 set by the first decision. late_change moves c0 between applying and judging."""
    clock_edges = [0.2e-9 + k * PERIOD / 2 for k in range(26)]
    rise = [0.2e-9 + (i + 1) * PERIOD for i in range(12)]
    cmp_edges = [rise[i] + 20e-12 for i in range(1, 12)]
    wave = {name: np.zeros_like(time) for name in cosim.CONTROLS}
    wave = {f"v({name})": value for name, value in wave.items()}
    wave.update({"time": time, "v(clkword)": ramp(time, clock_edges), "v(cmp_clk)": ramp(time, cmp_edges),
                 "v(decide)": ramp(time, [rise[4] + 20e-12, rise[5] + 20e-12, rise[8] + 20e-12, rise[9] + 20e-12]),
                 "v(cmp_short)": np.full_like(time, VDD), "v(c4)": ramp(time, [rise[5] + 20e-12]),
                 "v(cmp_out)": np.full_like(time, VDD), "v(padp)": np.full_like(time, 0.65),
                 "v(padn)": np.full_like(time, 0.64)})
    if late_change:
        wave["v(c0)"] = ramp(time, [rise[6] + 20e-12])
    first = np.full_like(time, VDD)
    for start, stop in zip(cmp_edges[::2], cmp_edges[1::2]):
        inside = (time >= start) & (time < stop)
        first[inside] = np.clip(VDD * (1 - (time[inside] - start - 50e-12) / 100e-12), 0, VDD)
    wave["v(xstage.xcmp.latn)"] = first
    wave["v(xstage.xcmp.latp)"] = np.full_like(time, VDD)
    return wave, rise


def test_samples_find_each_counted_vote_and_its_held_code():
    time = np.arange(0, 16e-9, 1e-12)
    wave, rise = trim_waves(time)
    measured = cosim.samples(wave, VDD, ("latn", "latp"))
    assert measured["states"] == [(0, 1, 0, 0), (0, 1, -16, 0)]
    assert measured["held"] == [True, True]
    assert measured["changes"] == pytest.approx([rise[1] + 30e-12, rise[5] + 30e-12], abs=1e-14)
    assert measured["judged"] - measured["changes"] == pytest.approx([2 * PERIOD] * 2, abs=1e-14)
    assert measured["decided"] == pytest.approx([rise[5] + 10e-12, rise[9] + 10e-12], abs=1e-14)
    assert list(measured["outputs"]) == [1, 1]
    assert measured["resolution"] == pytest.approx([90e-12] * 2, abs=1e-14)
    assert measured["settling"] == pytest.approx([0, 0], abs=1e-12)


def test_a_code_that_moves_before_its_vote_is_not_held():
    time = np.arange(0, 16e-9, 1e-12)
    wave, _ = trim_waves(time, late_change=True)
    assert cosim.samples(wave, VDD, ("latn", "latp"))["held"] == [True, False]


def test_samples_without_a_decision_fail():
    time = np.arange(0, 16e-9, 1e-12)
    wave, _ = trim_waves(time)
    wave["v(decide)"] = np.zeros_like(time)
    with pytest.raises(cosim.CosimError):
        cosim.samples(wave, VDD, ("latn", "latp"))


# the RTL's result line and the controls

RESULT = "trim_cosim result fail=0 final=134 trip_low=133 trip_high=7 cmp_code=36 clocks=90"


def test_result_line_is_read_once():
    result = cosim.read_result(f"ngspice\n{RESULT}\nmore\n")
    assert result == {"fail": 0, "final": 134, "trip_low": 133, "trip_high": 7, "cmp_code": 36, "clocks": 90}


@pytest.mark.parametrize("log", ["", f"{RESULT}\n{RESULT}\n", "trim_cosim result fail=0 final=134",
                                 RESULT.replace("final=134", "final=x"), RESULT + " extra=1",
                                 RESULT.replace("trip_low", "trip_high")])
def test_missing_or_garbled_result_fails(log):
    with pytest.raises(cosim.CosimError):
        cosim.read_result(log)


def test_trial_state_gives_signed_codes():
    bits = {name: 0 for name in cosim.CONTROLS}
    bits.update(swap=1, trim_sign=0, m1=1, m3=1, cmp_trim_sign=1, c0=1, c4=1)
    assert cosim.trial_state(bits) == (1, 0, 17, -10)
    bits.update(swap=0, cmp_short=1, trim_sign=1, cmp_trim_sign=0)
    assert cosim.trial_state(bits) == (0, 1, -17, 10)


# the comparator's regenerating pair

def test_latch_nodes_of_the_comparator_cell():
    text = (ROOT / "cells" / "strongarm.sp").read_text()
    assert cosim.latch_nodes(text) == ("latn", "latp")


def test_latch_nodes_skip_the_sr_latch_and_the_integrating_nodes():
    assert cosim.latch_nodes((CASES / "strongarm_sr.sp").read_text()) == ("latn", "latp")


def test_no_reset_pair_or_no_cell_fails():
    with pytest.raises(cosim.CosimError):
        cosim.latch_nodes((CASES / "strongarm_no_reset.sp").read_text())
    with pytest.raises(cosim.CosimError):
        cosim.latch_nodes("* nothing here\n.subckt chopper a b\n.ends\n")
