import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ustro.supply_split import Block, SupplySplitError, block_powers, check_total, sense_vector, split

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "supply_split"
SMALL = (CASES / "lane_small.sp").read_text()
BLOCKS = [Block("clock", "vddd", ("Xdiv1", "Xdiv2")), Block("select", "vdd", ("Xbuf0", "Xbuf1"))]
RAILS = ("vdd", "vddd")


def split_small(text=SMALL, blocks=BLOCKS, elsewhere=("Xout",)):
    return split(text, blocks, RAILS, elsewhere)


# the netlist transformation

def test_small_netlist_matches_its_known_split():
    assert split_small() == (CASES / "lane_small_split.sp").read_text()


def test_each_instance_moves_to_its_block_net():
    lines = split_small().splitlines()
    assert "Vsense_clock vddd vddd_clock 0" in lines
    assert "Vsense_select vdd vdd_select 0" in lines
    assert sum("vddd_clock" in line.split() for line in lines if line.startswith("Xdiv")) == 2
    assert "+ s1 vdd_select vss buf" in lines
    assert "Xout s0 s1 padp padn vdd vss stage" in lines


def test_missing_instance_raises():
    blocks = [BLOCKS[0], Block("select", "vdd", ("Xbuf0", "Xbuf1", "Xbuf2"))]
    with pytest.raises(SupplySplitError, match="Xbuf2 is not in the netlist"):
        split_small(blocks=blocks)


def test_garbled_supply_pin_raises():
    garbled = SMALL.replace("Xbuf0 a b s0 vdd vss buf", "Xbuf0 a b s0 vddvss buf")
    with pytest.raises(SupplySplitError, match="Xbuf0 has no vdd pin"):
        split_small(garbled)


def test_x_line_without_nodes_raises():
    with pytest.raises(SupplySplitError, match="names no nodes"):
        split_small(SMALL.replace("Xdiv2 c1 c2 vddd vss div", "Xdiv2"))


def test_instance_on_a_rail_outside_every_block_raises():
    with pytest.raises(SupplySplitError, match="Xout is on vdd but in no block"):
        split_small(elsewhere=())


def test_other_element_on_a_rail_raises():
    with pytest.raises(SupplySplitError, match="Cw_s0 sits on a rail"):
        split_small(SMALL.replace("Cw_s0 s0 vss 1f", "Cw_s0 s0 vdd 1f"))


def test_sense_vector_uses_ngspice_subcircuit_names():
    assert sense_vector("xlane.xout", Block("mux", "vdd", ("Xmux",))) == "i(v.xlane.xout.vsense_mux)"


def test_bench_blocks_cover_the_lane_netlists():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    for name, blocks, elsewhere, _ in bench.SPLITS:
        text = split((ROOT / "lane" / f"{name}.sp").read_text(), blocks, bench.RAILS, elsewhere)
        assert text.count("Vsense_") == len(blocks)


def test_continued_subcircuit_header_is_no_element():
    text = SMALL.replace(".subckt lane_small vdd vddd vss a b c out padp padn",
                         ".subckt lane_small a b c out padp padn\n+ vdd vddd vss")
    assert "+ vdd vddd vss" in split_small(text).splitlines()


def test_continuation_of_nothing_raises():
    with pytest.raises(SupplySplitError, match="continues no statement"):
        split_small("+ vdd vss\n" + SMALL)


# the power arithmetic

def test_block_powers_of_known_currents():
    time = np.linspace(0.0, 1e-9, 1001)
    clocked = 1e-3 * (1 + np.sin(2 * np.pi * time / 160e-12))
    powers = block_powers(time, {"steady": np.full_like(time, 1e-3), "clocked": clocked}, 0.7, 0.0, 800e-12)
    assert powers["steady"] == pytest.approx(700e-6, rel=1e-9)
    assert powers["clocked"] == pytest.approx(700e-6, rel=1e-6)
    assert check_total(powers, 1400e-6) == pytest.approx(1400e-6, rel=1e-6)


def test_sum_off_the_total_raises_with_both_numbers():
    powers = {"driver": 700e-6, "mux": 300e-6}
    assert check_total(powers, 1003e-6) == pytest.approx(1000e-6)
    with pytest.raises(SupplySplitError, match="1000.00 uW.*2000.00 uW"):
        check_total(powers, 2000e-6)
    with pytest.raises(SupplySplitError):
        check_total({"driver": -700e-6, "mux": 300e-6}, 1000e-6)
