import math

import numpy as np
import pytest

from ustro import capture, pushout, waveform
from ustro.capture import Point

PS = 1e-12
BASE = {1: 40 * PS, 0: 50 * PS}
TAU = 6 * PS


def delay(base, tenth, position):
    """Clock-to-q that grows exponentially as the position closes in, 10% over base at tenth."""
    return base * (1 + 0.1 * math.exp((tenth - position) / TAU))


def points(side, value, tenth, positions, fail_below=None, base=None):
    base = base or BASE[value]
    rows = [Point("settled", None, each, 100 * PS, 200 * PS, base if each == value else BASE[each], "captured")
            for each in (value, 1 - value)]
    for position in positions:
        lost = fail_below is not None and position < fail_below
        rows.append(Point("measure", side, value,
                          position if side == "setup" else 120 * PS,
                          position if side == "hold" else 200 * PS,
                          math.nan if lost else delay(base, tenth, position), "failed" if lost else "captured"))
    return rows


def grid(far, near, step):
    return list(np.arange(far, near, -step))


@pytest.mark.parametrize("side", ["setup", "hold"])
def test_known_tenth_point_found_within_a_fifth_of_a_picosecond(side):
    tenth = 34.3 * PS if side == "setup" else 6.7 * PS
    rows = points(side, 1, tenth, grid(110 * PS, tenth - 20 * PS, 8 * PS) + grid(tenth + 3 * PS, tenth - 3 * PS, PS))
    settled = pushout.settled(rows)
    assert pushout.find(rows, side, 1, settled[1]) == pytest.approx(tenth, abs=0.2 * PS)


def test_rising_and_falling_are_found_apart():
    rows = points("setup", 1, 41.2 * PS, grid(110 * PS, 0, 0.5 * PS)) + points("setup", 0, 23.6 * PS, grid(110 * PS, 0, 0.5 * PS))
    settled = pushout.settled(rows)
    assert settled == pytest.approx(BASE)
    assert pushout.find(rows, "setup", 1, settled[1]) == pytest.approx(41.2 * PS, abs=0.2 * PS)
    assert pushout.find(rows, "setup", 0, settled[0]) == pytest.approx(23.6 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("order", [0, 1])
def test_margin_takes_the_worse_direction(order):
    raw = {("setup", 1): 60 * PS, ("setup", 0): 50 * PS, ("hold", 1): 30 * PS, ("hold", 0): 40 * PS}
    found = {("setup", 1): 30 * PS, ("setup", 0): 28 * PS, ("hold", 1): 2 * PS, ("hold", 0): 20 * PS}
    if order:
        raw = {(side, 1 - value): time for (side, value), time in raw.items()}
        found = {(side, 1 - value): time for (side, value), time in found.items()}
    margins = pushout.margins(raw, found)
    assert margins["setup"] == pytest.approx(22 * PS)
    assert margins["hold"] == pytest.approx(20 * PS)


def test_lost_capture_before_the_tenth_point_takes_the_last_good_one():
    rows = points("setup", 0, 23.6 * PS, grid(110 * PS, 0, PS), fail_below=28.5 * PS)
    settled = pushout.settled(rows)
    assert pushout.find(rows, "setup", 0, settled[0]) == pytest.approx(29 * PS, abs=1e-3 * PS)


def test_curve_that_never_settles_fails():
    rows = points("setup", 1, 98 * PS, grid(100 * PS, 0, 2 * PS))
    settled = pushout.settled(rows)
    with pytest.raises(pushout.PushoutError, match="never settles"):
        pushout.find(rows, "setup", 1, settled[1])


def test_curve_that_never_pushes_out_fails():
    rows = points("hold", 1, -60 * PS, grid(40 * PS, -20 * PS, 2 * PS))
    settled = pushout.settled(rows)
    with pytest.raises(pushout.PushoutError, match="never pushes out"):
        pushout.find(rows, "hold", 1, settled[1])
    with pytest.raises(pushout.PushoutError, match="never pushes out"):
        pushout.bracket(rows, "hold", 1, settled[1], -20 * PS)


def test_lost_settled_slot_fails():
    rows = points("setup", 1, 34.3 * PS, grid(110 * PS, 0, PS))
    rows[0].state, rows[0].delay = "failed", math.nan
    with pytest.raises(pushout.PushoutError, match="settled"):
        pushout.settled(rows)


def test_bracket_encloses_the_tenth_point():
    rows = points("setup", 1, 34.3 * PS, grid(110 * PS, -20 * PS, 8 * PS))
    far, near = pushout.bracket(rows, "setup", 1, pushout.settled(rows)[1], -30 * PS)
    assert far > 34.3 * PS > near
    assert far - near == pytest.approx(8 * PS)


# ngspice output

FIGURES = ["tree_rank1_setup_rise_raw_ps", "tree_rank1_hold_fall_raw_ps"]


def test_figures_are_read_by_name():
    log = "noise line\ntree_rank1_setup_rise_raw_ps = 101.5\n tree_rank1_hold_fall_raw_ps = 3e1 \n"
    assert pushout.figures(log, FIGURES) == {FIGURES[0]: 101.5, FIGURES[1]: 30}


@pytest.mark.parametrize("log, message", [
    ("tree_rank1_setup_rise_raw_ps = 101.5\n", "printed no"),
    ("tree_rank1_setup_rise_raw_ps = 1o1.5\ntree_rank1_hold_fall_raw_ps = 3\n", "garbled"),
    ("tree_rank1_setup_rise_raw_ps = nan\ntree_rank1_hold_fall_raw_ps = 3\n", "not finite"),
    ("tree_rank1_setup_rise_raw_ps = 1\ntree_rank1_setup_rise_raw_ps = 2\ntree_rank1_hold_fall_raw_ps = 3\n", "twice"),
    ("", "printed no"),
])
def test_missing_or_garbled_figures_fail(log, message):
    with pytest.raises(pushout.PushoutError, match=message):
        pushout.figures(log, FIGURES)


def test_waveform_without_a_vector_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(data) v(cpin)\n 0 0 0\n 1e-12 0.1 0.2\n")
    wave = waveform.read_wrdata(path)
    one = capture.pair("rank2")
    plan = capture.calibration_plan(one, {(value, parity): 0.0 for value in (0, 1) for parity in (0, 1)})
    timing = capture.timing(one, plan, {(value, parity): 40 * PS for value in (0, 1) for parity in (0, 1)})
    with pytest.raises(capture.CaptureError, match=r"no v\(q\)"):
        capture.measure(one, plan, timing, wave, 0.7)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(data) v(cpin) v(q)\n 0 0 0 0\n 1e-12 0.1 x 0.2\n")
    with pytest.raises(waveform.WaveformError, match="not a number"):
        waveform.read_wrdata(path)


# sweep plans

OFFSETS = {(value, parity): 40 * PS for value in (0, 1) for parity in (0, 1)}


@pytest.mark.parametrize("name", [one.name for one in capture.PAIRS])
def test_every_measured_transition_follows_an_idle_edge(name):
    one = capture.pair(name)
    targets = {key: list(np.linspace(*capture.spans(one)[key[0]], 5))
               for key in [(side, value) for side in pushout.SIDES for value in pushout.VALUES]}
    plan = capture.sweep_plan(one, targets, OFFSETS)
    for index, slot in enumerate(plan):
        if slot.kind in ("measure", "settled"):
            assert plan[index - 1].kind == "idle"
        if slot.kind != "idle" and index:
            assert slot.value != plan.last_before(index).value
    measured = [(slot.side, slot.value) for slot in plan if slot.kind == "measure"]
    assert sorted(measured) == sorted(key for key, positions in targets.items() for _ in positions)
    timing = capture.timing(one, plan, OFFSETS)
    assert min(np.diff(timing.launches)) >= capture.pulse(one) - 1e-15


def test_every_pair_names_cells_with_ports():
    for one in capture.PAIRS:
        for cell in (one.cell, *one.driver, *[cell for cell, _ in one.load + one.fanout]):
            assert cell in capture.CELLS, cell
        assert one.group in capture.GROUPS
    assert len({one.name for one in capture.PAIRS}) == len(capture.PAIRS)


def test_pairs_share_a_fixture_only_when_everything_but_the_name_matches():
    from dataclasses import replace
    from ustro import capture
    rank2 = capture.pair("rank2")
    assert capture.fixture(rank2) == capture.fixture(capture.pair("rank3_flop"))
    assert capture.fixture(rank2) == capture.fixture(replace(rank2, name="other", group="other"))
    assert capture.fixture(rank2) != capture.fixture(capture.pair("rank3_buffered"))
    assert capture.fixture(rank2) != capture.fixture(replace(rank2, parameters="fins=24"))
