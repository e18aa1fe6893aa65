import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def wave_of(bench, skip=None):
    time = np.linspace(0.0, 1e-9, 11)
    wave = {"time": time}
    for index, vector in enumerate(bench.MUX_INPUTS):
        if vector != skip:
            wave[vector] = np.full_like(time, 0.1 * index)
    return wave


def test_mux_inputs_are_the_tree_outputs_inside_the_lane():
    bench = lane_bench()
    text = (ROOT / "lane" / "tx_lane.sp").read_text().replace("\n+", " ")
    tree = re.search(r"(?m)^Xtree .*tree16to4$", text).group(0).split()
    output = re.search(r"(?m)^Xout .*tx_output$", text).group(0).split()
    nets = [re.fullmatch(r"v\(xlane\.(\w+)\)", vector).group(1) for vector in bench.MUX_INPUTS]
    assert nets == ["l0", "l0b", "l1", "l1b", "l2", "l2b", "l3", "l3b"]
    lanes = tree.index("ck270") + 1
    assert tree[lanes:lanes + 8] == nets
    assert output[8:16] == nets


def test_mux_input_lanes_are_true_minus_complement_in_lane_order():
    bench = lane_bench()
    lanes = bench.mux_input_lanes(wave_of(bench))
    assert [lane[0] for lane in lanes] == pytest.approx([-0.1, -0.1, -0.1, -0.1])
    wave = wave_of(bench)
    wave["v(xlane.l2b)"] = wave["v(xlane.l2b)"] - 1.0
    assert bench.mux_input_lanes(wave)[2][0] == pytest.approx(0.9)


@pytest.mark.parametrize("vector", ["v(xlane.l0)", "v(xlane.l3b)"])
def test_a_run_without_a_lane_fails(vector):
    bench = lane_bench()
    with pytest.raises(SystemExit, match=re.escape(vector)):
        bench.mux_input_lanes(wave_of(bench, skip=vector))
