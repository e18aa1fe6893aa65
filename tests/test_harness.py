import math
import re
from pathlib import Path

import pytest

from ustro import harness

ROOT = Path(__file__).resolve().parent.parent

SCORES = [130.0, 141.0, 150.0, 158.0, 163.0, 166.5, 164.0, 160.0]


def output(**changes):
    figures = {key: 0 for key in harness.RESULTS}
    figures.update(changes)
    return "".join(f"{key} = {value}\n" for key, value in figures.items())


def fake_binary(folder, script, printed=""):
    (folder / "printed.txt").write_text(printed)
    path = folder / "fake_harness"
    path.write_text(f"#!/bin/sh\ncat {folder / 'printed.txt'}\n{script}")
    path.chmod(0o755)
    return path


# parsing

def test_parse_reads_integers_reals_and_nan():
    figures = harness.parse(output(state=4, residual_mv=-0.37, trip_low="nan"))
    assert figures["state"] == 4 and isinstance(figures["state"], int)
    assert figures["residual_mv"] == pytest.approx(-0.37)
    assert math.isnan(figures["trip_low"])


@pytest.mark.parametrize("line", ["state 4", "state = ", "state = mission", "State = 4", "state = 4 extra"])
def test_garbled_line_fails(line):
    text = output().replace("state = 0\n", line + "\n")
    with pytest.raises(harness.HarnessError):
        harness.parse(text)


def test_missing_line_fails():
    text = output().replace("trim_code = 0\n", "")
    with pytest.raises(harness.HarnessError, match="trim_code"):
        harness.parse(text)


def test_repeated_line_fails():
    with pytest.raises(harness.HarnessError, match="twice"):
        harness.parse(output() + "state = 4\n")


def test_capture_figures_are_required_when_asked_for():
    with pytest.raises(harness.HarnessError, match="prbs_match"):
        harness.parse(output(), capture="prbs")
    text = output() + "prbs_bits = 4064\nprbs_errors = 0\nprbs_phase = 3\nprbs_match = 1\n"
    assert harness.parse(text, capture="prbs")["prbs_match"] == 1


def test_case_text_joins_lists():
    text = harness.case_text({"lsb_mv": 1.27, "scores_mv": [1, 2.5]})
    assert text == "lsb_mv = 1.27\nscores_mv = 1 2.5\n"


@pytest.mark.parametrize("params", [{"lsb mv": 1}, {"lsb_mv": ""}, {"lsb_mv": "1 # x"}, {"lsb_mv": "1\n2"}])
def test_bad_case_entry_fails(params):
    with pytest.raises(harness.HarnessError):
        harness.case_text(params)


def test_names_agree_with_firmware_headers():
    defines = {}
    for header in ("fw/ustro_fw.h", "fw/ustro_regs.h"):
        for name, value in re.findall(r"#define (USTRO_\w+)\s+(\d+)u?\b", (ROOT / header).read_text()):
            defines[name] = int(value)
    for name, value in harness.FW_RESULTS.items():
        key = "USTRO_FW_" + ("OK" if name == "ok" else name.upper())
        assert defines[key] == value
    for name, value in harness.STATES.items():
        assert defines["USTRO_STATE_" + name.upper()] == value
    for name, value in harness.CAUSES.items():
        assert defines["USTRO_CAUSE_" + name.upper()] == value


# the binary

def test_missing_binary_fails(tmp_path):
    with pytest.raises(harness.HarnessError, match="no harness binary"):
        harness.run({"lsb_mv": 1}, tmp_path, binary=tmp_path / "nokit_harness")


def test_crash_fails(tmp_path):
    binary = fake_binary(tmp_path, "exit 3\n", output(state=4))
    with pytest.raises(harness.HarnessError, match="exited 3"):
        harness.run({"lsb_mv": 1}, tmp_path, binary=binary)


def test_garbled_output_from_binary_fails(tmp_path):
    binary = fake_binary(tmp_path, "", "state = 4\nSegmentation fault\n")
    with pytest.raises(harness.HarnessError, match="garbled"):
        harness.run({"lsb_mv": 1}, tmp_path, binary=binary)


def test_case_file_is_written_for_the_binary(tmp_path):
    binary = fake_binary(tmp_path, "", output())
    harness.run({"lsb_mv": 1.27, "seed": 3}, tmp_path, name="probe", binary=binary)
    assert (tmp_path / "probe.case").read_text() == "lsb_mv = 1.27\nseed = 3\n"


# Known answers, worked by hand from the search rules. The comparator keeps
# code 0 (0.5 mV left), so the swap-low search trips at floor(37.9) = 37, the
# swap-high search at floor(36.9) = 36, and the mean 36.5 rounds away from zero.
@pytest.mark.parametrize("sign, scores, boost", [(1, SCORES, 5), (-1, SCORES[::-1], 2)])
def test_known_trim_and_boost(tmp_path, sign, scores, boost):
    params = {
        "lsb_mv": 1.0,
        "offset_mv": 37.4 * sign,
        "cmp_offset_mv": 0.5 * sign,
        "cmp_step_mv": 2.2,
        "scores_mv": scores,
    }
    figures = harness.run(params, tmp_path)
    assert figures["fw_result"] == harness.FW_RESULTS["ok"]
    assert figures["state"] == harness.STATES["mission"]
    assert figures["cmp_code"] == 0
    assert (figures["trip_low"], figures["trip_high"]) == (37 * sign, 36 * sign)
    assert figures["trim_code"] == 37 * sign
    assert figures["residual_mv"] == pytest.approx(0.4 * sign)
    assert figures["boost_code"] == boost
    assert 30000 < figures["word_clocks_to_mission"] < 50000


def plant(scores):
    return {"lsb_mv": 1.0, "offset_mv": 37.4, "cmp_offset_mv": 0.5, "cmp_step_mv": 2.2, "scores_mv": scores}


# A shut eye at every code, rising or falling, and zero counted as shut
@pytest.mark.parametrize("scores, boost, best", [
    ([-212.6, -205.1, -197.4, -190.2, -182.8, -176.0, -169.5, -163.6], 7, -163.6),
    ([-163.6, -169.5, -176.0, -182.8, -190.2, -197.4, -205.1, -212.6], 0, -163.6),
    ([0.0] * 8, 0, 0.0),
])
def test_shut_eye_fails_training(tmp_path, scores, boost, best):
    figures = harness.run(plant(scores), tmp_path)
    assert figures["fw_result"] == harness.FW_RESULTS["no_eye"]
    assert figures["state"] == harness.STATES["fail"]
    assert figures["cause"] == harness.CAUSES["train_no_eye"]
    assert figures["train_done"] == 0
    assert figures["fw_codes_scored"] == 8
    assert figures["fw_boost"] == boost
    assert figures["fw_best_score_mv"] == pytest.approx(best)
    assert figures["word_clocks_to_mission"] == -1


# One open code among shut ones, in both orders. The shut codes sit just below
# zero, where an unsigned reading of the score would rank them highest.
@pytest.mark.parametrize("scores, boost", [
    ([-41.3, -22.8, -9.6, -0.1, 0.1, -1.2, -18.5, -40.0], 4),
    ([-40.0, -18.5, -1.2, 0.1, -0.1, -9.6, -22.8, -41.3], 3),
])
def test_one_open_code_is_trained(tmp_path, scores, boost):
    figures = harness.run(plant(scores), tmp_path)
    assert figures["fw_result"] == harness.FW_RESULTS["ok"]
    assert figures["state"] == harness.STATES["mission"]
    assert figures["cause"] == harness.CAUSES["none"]
    assert figures["boost_code"] == boost
    assert figures["fw_best_score_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("score", [-3276.9, 3276.8, "nan"])
def test_score_beyond_the_register_fails(tmp_path, score):
    scores = [100.0] * 7 + [score]
    with pytest.raises(harness.HarnessError, match="exited 2"):
        harness.run(plant(scores), tmp_path)


def test_stream_checks_and_dac():
    figures = harness.self_check()
    assert figures["prbs_good_errors"] == 0 and figures["prbs_good_phase"] == 40
    assert figures["prbs_reversed_errors"] > 1000
    assert figures["prbs_flipped_errors"] == 1
    assert figures["order_right_ok"] == 1 and figures["order_shifted_ok"] == 1
    assert figures["order_swapped_ok"] == 0 and figures["order_skipped_ok"] == 0
    # MSB at 0.8 of its weight with a 1 mV LSB
    assert figures["dac_64_mv"] == pytest.approx(51.2)
    assert figures["dac_minus_65_mv"] == pytest.approx(-52.2)
    assert figures["pad_code_3_boost_7_mv"] == pytest.approx(12.0)


def test_unknown_case_key_fails(tmp_path):
    params = {"lsb_mv": 1.0, "offset_mv": 0, "cmp_offset_mv": 0, "cmp_step_mv": 2.2, "scores_mv": SCORES,
              "nokit_gain": 2}
    with pytest.raises(harness.HarnessError, match="exited 2"):
        harness.run(params, tmp_path)
