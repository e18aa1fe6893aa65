import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ustro import spice, supply_split, waveform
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
    with pytest.raises(SupplySplitError, match="Rw_s0 sits on a rail"):
        split_small(SMALL.replace("Cw_s0 s0 vss 1f", "Rw_s0 s0 vdd 1k"))


def test_capacitor_on_a_rail_stays_there():
    text = split_small(SMALL.replace("Cw_s0 s0 vss 1f", "Cw_s0 s0 vdd 1f"))
    assert "Cw_s0 s0 vdd 1f" in text.splitlines()


# blocks booked on vss

STAGE = (CASES / "stage_small.sp").read_text()
STAGE_BLOCKS = [Block("driver", "vss", ("Xdrv", "Xpadp", "Xpadn"), sink=True), Block("tail", "vss", ("Xtail",), sink=True)]


def test_sink_block_moves_its_vss_pin_and_senses_into_the_rail():
    lines = split(STAGE, STAGE_BLOCKS, ("vdd", "vss")).splitlines()
    assert "Xdrv padp padn vdd vss_driver termination" in lines
    assert "Xpadn padn vss_driver pad" in lines
    assert "Xtail inp inn padp padn vdd vss_tail tail" in lines
    assert lines[lines.index("Xpadn padn vss_driver pad") + 1] == "Vsense_driver vss_driver vss 0"
    assert lines[lines.index("Xtail inp inn padp padn vdd vss_tail tail") + 1] == "Vsense_tail vss_tail vss 0"
    # route capacitors on vss carry no DC current and stay on the rail
    assert "Cw_padp padp vss 1f" in lines
    # a .subckt header continued onto a line naming the rails is no element
    assert "+ vdd vss" in lines


def test_instance_on_vss_outside_every_block_raises():
    blocks = [Block("driver", "vss", ("Xdrv",), sink=True), STAGE_BLOCKS[1]]
    with pytest.raises(SupplySplitError, match="Xpadp is on vss but in no block"):
        split(STAGE, blocks, ("vdd", "vss"))


def test_missing_sink_instance_raises():
    blocks = [STAGE_BLOCKS[0], Block("tail", "vss", ("Xtail", "Xboost"), sink=True)]
    with pytest.raises(SupplySplitError, match="Xboost is not in the netlist"):
        split(STAGE, blocks, ("vdd", "vss"))


def test_sink_blocks_add_up_to_the_supply(tmp_path):
    """A 1 mA tail steered between pads that a back-termination and an outer 100 ohm pull up,
    with 10 uA of bias. The tail's vss pin carries all 1.01 mA, the termination's none."""
    (tmp_path / "stage_small_split.sp").write_text(split(STAGE, STAGE_BLOCKS, ("vdd", "vss")))
    vectors = ["i(vdd)", *(sense_vector("x1", block) for block in STAGE_BLOCKS)]
    deck = "\n".join([
        "* supply split of stage_small",
        f".include {CASES / 'stage_cells.sp'}",
        ".include stage_small_split.sp",
        "Vdd vdd 0 0.7",
        "Vinp inp 0 PULSE(0 0.2 0 10p 10p 90p 200p)",
        "Vinn inn 0 0.1",
        "Rterm_p vdd padp 100",
        "Rterm_n vdd padn 100",
        "X1 inp inn padp padn vdd 0 stage_small",
        ".tran 0.5p 2n",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata powers.txt {' '.join(vectors)}", ".endc", ".end", ""])
    spice.init_file(tmp_path)
    spice.run(deck, tmp_path, "powers")
    wave = waveform.read_wrdata(tmp_path / "powers.txt")
    assert wave["time"][-1] >= 2e-9 * 0.999

    # seven whole periods of the steering
    currents = {block.name: wave[sense_vector("x1", block)] for block in STAGE_BLOCKS}
    powers = block_powers(wave["time"], currents, 0.7, 0.4e-9, 1.8e-9)
    total = block_powers(wave["time"], {"supply": -wave["i(vdd)"]}, 0.7, 0.4e-9, 1.8e-9)["supply"]
    assert powers["tail"] == pytest.approx(0.7 * 1.01e-3, rel=2e-3)
    assert abs(powers["driver"]) < 1e-6
    assert total == pytest.approx(0.7 * 1.01e-3, rel=2e-3)
    assert check_total(powers, total) == pytest.approx(total, rel=2e-3)


def test_sense_vector_uses_ngspice_subcircuit_names():
    assert sense_vector("xlane.xout", Block("mux", "vss", ("Xmux",), sink=True)) == "i(v.xlane.xout.vsense_mux)"


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_blocks_cover_the_lane_netlists():
    bench = lane_bench()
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


def test_bench_books_every_cml_block_on_vss():
    bench = lane_bench()
    for block in bench.OUTPUT_BLOCKS + bench.STAGE_BLOCKS:
        assert block.rail == "vss" and block.sink, block.name
    for block in bench.LANE_BLOCKS:
        assert block.rail == "vddd" and not block.sink, block.name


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
    assert check_total(powers, 991e-6) == pytest.approx(1000e-6)
    with pytest.raises(SupplySplitError):
        check_total(powers, 1011e-6)
    with pytest.raises(SupplySplitError):
        check_total(powers, 989e-6)
    with pytest.raises(SupplySplitError, match="1000.00 uW.*2000.00 uW"):
        check_total(powers, 2000e-6)
    with pytest.raises(SupplySplitError):
        check_total({"driver": -700e-6, "mux": 300e-6}, 1000e-6)


def test_statements_join_continuations_and_name_their_subcircuit():
    text = "* title\n.subckt cell a b\n+ w=1\nR1 a\n* note\n+ b 10 $ trailing\n.ends cell\nV1 a 0 1\n"
    assert supply_split.statements(text) == [("cell", ["R1", "a", "b", "10"]), (None, ["V1", "a", "0", "1"])]
