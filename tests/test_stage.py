import numpy as np
import pytest

from ustro import boost, stage
from ustro.boost import MeasureError


def test_code_bits_sign_and_magnitude():
    assert stage.code_bits(5, 7) == (1, 5)
    assert stage.code_bits(-5, 7) == (0, 5)
    assert stage.code_bits(0, 7) == (0, 0)
    with pytest.raises(stage.StageError):
        stage.code_bits(128, 7)
    with pytest.raises(stage.StageError):
        stage.code_bits(-32, 5)


def test_controls_set_each_bit():
    lines = stage.controls(boost_code=3, trim_code=-6, bal=1, swap=1, cmp_short=0, cmp_code=17)
    source = {line.split()[0]: line.split()[3] for line in lines if line.startswith("V")}
    assert [source[f"Vb{k}"] for k in range(7)] == ["{vdd}"] * 3 + ["0"] * 4
    assert source["Vtrim_sign"] == "0"
    assert [source[f"Vm{k}"] for k in range(7)] == ["0", "{vdd}", "{vdd}", "0", "0", "0", "0"]
    assert source["Vbal"] == "{vdd}" and source["Vswap"] == "{vdd}" and source["Vcmp_short"] == "0"
    assert source["Vcmp_trim_sign"] == "{vdd}"
    assert [source[f"Vc{k}"] for k in range(5)] == ["{vdd}", "0", "0", "0", "{vdd}"]


def test_controls_reject_a_boost_code_out_of_range():
    with pytest.raises(stage.StageError):
        stage.controls(boost_code=8)


def stage_lines(mismatch):
    """The tx_stage instance of the bench netlist, continuation lines joined."""
    lines = stage.netlist(mismatch)
    first = next(k for k, line in enumerate(lines) if line.startswith("Xstage"))
    last = first + 1
    while lines[last].startswith("+"):
        last += 1
    return " ".join(line.lstrip("+ ") for line in lines[first:last])


def test_mismatch_goes_on_the_stage_instance():
    instance = stage_lines({"driver_cml": {"dv_swp": 0.02, "dv_swn": -0.0125}, "strongarm": {"dv_inp": 0.001}})
    assert instance.split()[-4:] == ["tx_stage", "dv_cmp_inp=1.0000m", "dv_drv_swn=-12.5000m", "dv_drv_swp=20.0000m"]
    assert stage_lines(None).split()[-1] == "tx_stage"


def test_unknown_hook_or_cell_raises():
    with pytest.raises(stage.StageError, match="dv_tail"):
        stage.netlist({"driver_cml": {"dv_tail": 0.02}})
    with pytest.raises(stage.StageError, match="mux4_cml"):
        stage.netlist({"mux4_cml": {"dv_s0": 0.02}})


def subcircuit(text, name):
    """Header words and body statements of one subcircuit, continuation lines joined."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    start = next(k for k, line in enumerate(statements) if line.split()[:2] == [".subckt", name])
    end = next(k for k in range(start, len(statements)) if statements[k].split()[0] == ".ends")
    return statements[start].split()[2:], statements[start + 1:end]


def test_stage_netlist_passes_every_hook_to_its_cell():
    header, body = subcircuit(stage.STAGE_PATH.read_text(), "tx_stage")
    declared = {word.split("=")[0]: word.split("=")[1] for word in header if "=" in word}
    expected = {stage.stage_parameter(cell, hook) for cell, hooks in stage.MISMATCH_HOOKS.items() for hook in hooks}
    assert set(declared) == expected
    assert set(declared.values()) == {"0"}

    instances = {line.split()[0]: line.split() for line in body if line.startswith("X")}
    for cell, hooks in stage.MISMATCH_HOOKS.items():
        words = next(words for words in instances.values() if cell in words)
        passed = dict(word.split("=") for word in words if "=" in word)
        assert passed == {hook: "{" + stage.stage_parameter(cell, hook) + "}" for hook in hooks}


def test_saved_vectors_reach_into_the_stage_instance():
    header, body = subcircuit(stage.STAGE_PATH.read_text(), "tx_stage")
    instances = {line.split()[0].lower() for line in body if line.startswith("X")}
    assert stage.DRIVER.split(".")[1] in instances
    assert stage.COMPARATOR.split(".")[1] in instances
    nets = {word for line in body for word in line.split()}
    assert {"prep", "pren"} <= nets


def _toggle_wave(offset, amplitude=0.1, delay=15e-12):
    """Pads' difference for the driver pattern: each bit a level, moved by delay, plus an offset."""
    time = np.arange(0, stage.STOP, 0.5e-12)
    index = np.clip(((time - stage.START - delay) // stage.UI).astype(int), 0, len(stage.PATTERN) - 1)
    levels = np.where(np.array(stage.PATTERN)[index] == 1, amplitude, -amplitude)
    return time, levels + offset


def test_toggle_mean_reads_the_offset_of_the_1010():
    time, value = _toggle_wave(0.03)
    assert stage.toggle_mean(time, value) == pytest.approx(0.03, abs=0.002)
    time, value = _toggle_wave(-0.2)
    assert stage.toggle_mean(time, value) == pytest.approx(-0.2, abs=0.002)


def test_edges_are_found_when_an_offset_keeps_the_difference_off_zero():
    time, value = _toggle_wave(-0.2, delay=15e-12)
    centred = value - stage.toggle_mean(time, value)
    delay = boost.edge_delay(time, centred, stage.toggle_edges(), stage.UI)
    assert delay == pytest.approx(15e-12, abs=0.6e-12)
    with pytest.raises(MeasureError):
        boost.edge_delay(time, value, stage.toggle_edges(), stage.UI)


def test_toggle_mean_needs_the_whole_toggle_part():
    time, value = _toggle_wave(0.0)
    short = time < stage.bit_start(len(stage.PATTERN) - 2)
    with pytest.raises(MeasureError):
        stage.toggle_mean(time[short], value[short])
