import math

import pytest

from deck_stand_ins import Chopper, Clock, Tree, errors, figures

PS = 0.5

# each pair's first net: a low-high-low pulse in its first window, a rise in its second and a
# high-low-high pulse in its third, as (hold, setup) of each pulse
PULSES = {1: ((13, 21), (9, 17)), 2: ((17, 9), (12, 14)), 3: ((11, 23), (19, 8)), 4: ((7, 19), (15, 10)),
          5: ((25, 6), (8, 27)), 6: ((14, 12), (22, 5)), 7: ((6, 24), (11, 13)), 8: ((20, 7), (5, 16)),
          9: ((10, 22), (16, 4))}


def pulse_pair(tree, handoff, low, high):
    tree.place(handoff, 0, *low)
    start, end = tree.window(handoff, 1)
    tree.cross(handoff, (start + end) / 2)
    tree.place(handoff, 2, *high)


def placed_tree(skip=(), pulses=PULSES, clocks=None):
    tree = Tree()
    tree.clock_times.update(clocks or {})
    for pair, (low, high) in pulses.items():
        if pair not in skip:
            pulse_pair(tree, tree.members(pair)[0], low, high)
    return tree


def run_figures(tree, folder):
    log = tree.run(folder)
    assert errors(log) == []
    return figures(log)


def assert_expected(found, tree):
    expected, windows = tree.expected()
    assert len(expected) == 4 * len(tree.pair_names)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=PS), name
    assert found["tree_handoff_crossings"] == windows


def raw(tree, pair, kind):
    return f"tree_{tree.pair_names[pair - 1]}_{kind}_raw_ps"


# tree hand-offs

def test_handoff_lists_have_one_entry_a_handoff():
    tree = Tree()
    assert len(tree.data) == len(tree.clocks) == len(tree.edges) == len(tree.pairs)
    assert set(tree.edges) <= {"rise", "fall"}
    assert len(set(tree.data)) == len(tree.data)
    assert set(tree.pairs) == set(range(1, len(tree.pair_names) + 1))
    assert f"let npairs = {len(tree.pair_names)}\n" in tree.block


def test_every_pair_is_placed_or_toggles():
    tree = Tree()
    toggling = {tree.pairs[n] for n, net in enumerate(tree.data) if net in tree.clock_nets()}
    assert set(tree.pairs) == set(PULSES) | toggling


@pytest.mark.parametrize("scale", [1, 2])
def test_raw_separations_are_the_placed_distances_by_direction(tmp_path, scale):
    pulses = {pair: tuple(tuple(scale * value for value in pulse) for pulse in both) for pair, both in PULSES.items()}
    tree = placed_tree(pulses=pulses)
    found = run_figures(tree, tmp_path)
    assert_expected(found, tree)
    for pair, ((hold_low, setup_low), (hold_high, setup_high)) in pulses.items():
        # the low pulse is held low and taken low, the high pulse the other way round
        assert found[raw(tree, pair, "hold_fall")] == pytest.approx(hold_low, abs=PS)
        assert found[raw(tree, pair, "setup_fall")] == pytest.approx(setup_low, abs=PS)
        assert found[raw(tree, pair, "hold_rise")] == pytest.approx(hold_high, abs=PS)
        assert found[raw(tree, pair, "setup_rise")] == pytest.approx(setup_high, abs=PS)


@pytest.mark.parametrize("side", [1, -1])
def test_crossing_moved_across_an_edge_swaps_setup_and_hold(tmp_path, side):
    tree = placed_tree(skip=[5])
    handoff = tree.members(5)[0]
    pulse_pair(tree, handoff, (30, 30), (30, 30))
    start, _ = tree.window(handoff, 4)
    tree.cross(handoff, start + 10 * side)
    found = run_figures(tree, tmp_path)
    assert_expected(found, tree)
    assert found[raw(tree, 5, "hold_rise" if side > 0 else "setup_fall")] == pytest.approx(10, abs=PS)


@pytest.mark.parametrize("order", [0, 1])
def test_pair_reports_its_smallest_setup_and_hold(tmp_path, order):
    tree = placed_tree(skip=[7])
    first, second = tree.members(7)[:2]
    pulses = [((5, 20), (12, 9)), ((15, 8), (6, 18))]
    if order:
        pulses.reverse()
    pulse_pair(tree, first, *pulses[0])
    pulse_pair(tree, second, *pulses[1])
    found = run_figures(tree, tmp_path)
    assert_expected(found, tree)
    assert [found[raw(tree, 7, kind)] for kind in ("hold_fall", "setup_fall", "hold_rise", "setup_rise")] \
        == pytest.approx([5, 8, 6, 9], abs=PS)


@pytest.mark.parametrize("pair", [1, 5])
def test_pair_without_crossing_stops_the_deck(tmp_path, pair):
    tree = placed_tree(skip=[pair])
    log = tree.run(tmp_path)
    assert errors(log) == ["Error: a capture pair has no setup_rise crossing"]
    assert not [name for name in figures(log) if name.endswith("_raw_ps")]


def test_pair_with_one_direction_stops_the_deck(tmp_path):
    tree = placed_tree(skip=[3])
    tree.place(tree.members(3)[0], 0, 10, 10)
    log = tree.run(tmp_path)
    assert errors(log) == ["Error: a capture pair has no setup_rise crossing"]


def test_missing_handoff_net_stops_the_deck(tmp_path):
    tree = placed_tree()
    handoff = tree.members(5)[1]
    tree.absent = {tree.data[handoff]}
    log = tree.run(tmp_path)
    assert errors(log) == [f"Error: {tree.data[handoff]} has no level between {tree.clocks[handoff]} edges"]
    assert raw(tree, 5, "setup_rise") not in figures(log)


def test_stopped_sampling_clock_stops_the_deck(tmp_path):
    tree = placed_tree()
    handoff = tree.members(5)[0]
    clock = tree.clocks[handoff]
    tree.held = {clock}
    log = tree.run(tmp_path)
    assert errors(log) == [f"Error: {clock} has no {tree.edges[handoff]} edge after 1300 ps"]
    assert raw(tree, 5, "setup_rise") not in figures(log)


# tree releases and dividers

@pytest.mark.parametrize("releases, margins", [
    ({"rstb": 410, "reset1": 560, "reset2": 800}, (100, 60, 130, 190, 235, 405)),
    ({"rstb": 440, "reset1": 600, "reset2": 900}, (70, 90, 90, 230, 135, 505)),
])
def test_release_margins_from_placed_edges(tmp_path, releases, margins):
    tree = placed_tree()
    tree.releases = releases
    found = run_figures(tree, tmp_path)
    names = [f"tree_release{stage}_{kind}_ps" for stage in (1, 2, 3) for kind in ("setup", "hold")]
    assert [found[name] for name in names] == pytest.approx(margins, abs=PS)
    assert [found[f"tree_div{stage}_delay_ps"] for stage in (1, 2, 3)] == pytest.approx([20, 25, 30], abs=PS)
    assert found["tree_release_slips"] == 0


def test_late_divider_counts_a_slip(tmp_path):
    tree = placed_tree(clocks={"clk3g125": (320, 840), "clk1g56": (640, 1185), "clkword": (1280, 1855)})
    found = run_figures(tree, tmp_path)
    assert [found[f"tree_div{stage}_delay_ps"] for stage in (1, 2, 3)] == pytest.approx([170, 25, 30], abs=PS)
    assert found["tree_release_slips"] == 1
    assert_expected(found, tree)


@pytest.mark.parametrize("net", ["rstb", "reset1", "reset2"])
def test_missing_release_edge_stops_the_deck(tmp_path, net):
    tree = placed_tree()
    tree.releases[net] = None
    log = tree.run(tmp_path)
    assert errors(log) == [f"Error: release_{net} found nothing"]
    assert "tree_release1_setup_ps" not in figures(log)


# tree lanes into the 4:1 windows

def test_lane_windows_and_levels(tmp_path):
    tree = placed_tree()
    found = run_figures(tree, tmp_path)
    assert found["tree_bits_checked"] == len(tree.bits)
    assert found["tree_bit_errors"] == 0
    assert found["tree_window_level_min_v"] == pytest.approx(0.7, abs=1e-3)
    assert found["tree_select_delay_min_ps"] == pytest.approx(9, abs=PS)
    assert found["tree_select_delay_max_ps"] == pytest.approx(15, abs=PS)
    delays = tree.select_delays
    for lane in range(4):
        assert found[f"tree_l{lane}_before_window_ps"] == pytest.approx(40, abs=PS)
        after = 160 - 40 - (tree.window_end - tree.window_start) + delays[lane - 1] - delays[lane]
        assert found[f"tree_l{lane}_after_window_ps"] == pytest.approx(after, abs=PS)
    assert found["tree_q_qb_skew_ps"] == pytest.approx(0, abs=PS)


@pytest.mark.parametrize("lane, delays, befores", [(1, (14, 9, 15, 12), (25, 30)), (3, (12, 15, 9, 14), (30, 25))])
def test_lane_windows_report_the_worst_transition(tmp_path, lane, delays, befores):
    tree = placed_tree()
    tree.select_delays = list(delays)
    edges = sorted(tree.lane_edges(lane))
    tree.lane_before[edges[0]], tree.lane_before[edges[-1]] = befores
    tree.lane_skew[(lane + 2) % 4] = 3
    found = run_figures(tree, tmp_path)
    gap = 160 - (tree.window_end - tree.window_start) + delays[lane - 1] - delays[lane]
    assert found[f"tree_l{lane}_before_window_ps"] == pytest.approx(25, abs=PS)
    assert found[f"tree_l{lane}_after_window_ps"] == pytest.approx(gap - 40, abs=PS)
    assert found["tree_before_window_ps"] == pytest.approx(25, abs=PS)
    assert found["tree_q_qb_skew_ps"] == pytest.approx(3, abs=PS)
    assert found["tree_select_delay_min_ps"] == pytest.approx(9, abs=PS)
    assert found["tree_select_delay_max_ps"] == pytest.approx(15, abs=PS)


@pytest.mark.parametrize("before", [-5, 5])
def test_lane_transition_inside_its_window_reads_negative(tmp_path, before):
    tree = placed_tree()
    edges = sorted(tree.lane_edges(0))
    tree.lane_before[edges[1]] = before
    found = run_figures(tree, tmp_path)
    assert found["tree_l0_before_window_ps"] == pytest.approx(before, abs=PS)
    assert found["tree_before_window_ps"] == pytest.approx(before, abs=PS)
    assert found["tree_window_level_min_v"] == pytest.approx(-0.7, abs=1e-3)
    assert found["tree_bit_errors"] == 0


def test_swapped_lane_counts_every_bit_wrong(tmp_path):
    tree = placed_tree()
    tree.swapped_lanes = {2}
    found = run_figures(tree, tmp_path)
    assert found["tree_bit_errors"] == len(tree.bits[2::4])


@pytest.mark.parametrize("net, line", [("s2", "Error: handover from s1 found nothing"),
                                       ("l1b", "Error: sample found nothing for lane 1 bit 1")])
def test_missing_select_or_lane_stops_the_deck(tmp_path, net, line):
    tree = placed_tree()
    tree.absent = {net}
    log = tree.run(tmp_path)
    assert errors(log) == [line]
    assert "tree_bit_errors" not in figures(log)


def test_bias_still_moving_stops_the_deck(tmp_path):
    tree = placed_tree()
    tree.vbn_end = 0.47
    log = tree.run(tmp_path)
    assert errors(log) == ["Error: the bias line is still moving over the checked words"]
    assert "tree_power_mw" not in figures(log)


def test_supply_power_has_its_sign(tmp_path):
    found = run_figures(placed_tree(), tmp_path)
    assert found["tree_power_mw"] == pytest.approx(0.35, rel=1e-3)
    assert found["tree_div_power_mw"] == pytest.approx(0.175, rel=1e-3)
    assert found["tree_vbn_drift_pct"] == pytest.approx(0, abs=1e-6)


# chopper

def test_chopper_gains_of_the_three_positions(tmp_path):
    found = figures(Chopper().run(tmp_path))
    assert found["chopper_pad_difference_schematic_mv"] == pytest.approx(10, rel=1e-3)
    assert found["chopper_straight_gain_schematic"] == pytest.approx(1, abs=0.01)
    assert found["chopper_crossed_gain_schematic"] == pytest.approx(-1, abs=0.01)
    assert found["chopper_shorted_gain_schematic"] == pytest.approx(0, abs=0.01)


def test_chopper_swapped_stand_ins_flip_the_gains(tmp_path):
    chopper = Chopper()
    chopper.positions = {1: "crossed", 2: "straight", 3: "shorted"}
    found = figures(chopper.run(tmp_path))
    assert found["chopper_straight_gain_schematic"] == pytest.approx(-1, abs=0.01)
    assert found["chopper_crossed_gain_schematic"] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("tau, before, after", [(20, 0.01, -0.01), (40, 0.01, -0.01), (20, -0.01, 0.01), (30, 0.01, -0.03)])
def test_chopper_settle_time_of_an_exponential(tmp_path, tau, before, after):
    chopper = Chopper()
    chopper.tau, chopper.before, chopper.after = tau, before, after
    found = figures(chopper.run(tmp_path))
    settle = tau * math.log(abs(before - after) / (0.01 * abs(after)))
    assert found["chopper_swap_settle_schematic_ps"] == pytest.approx(settle, abs=2)


def test_chopper_swap_without_edge_stops_the_deck(tmp_path):
    chopper = Chopper()
    chopper.swap_moves = False
    log = chopper.run(tmp_path)
    assert errors(log) == ["Error: edge found nothing"]
    assert "chopper_swap_settle_schematic_ps" not in figures(log)


def test_chopper_missing_position_net_stops_the_deck(tmp_path):
    chopper = Chopper()
    chopper.absent = {"inp1"}
    log = chopper.run(tmp_path)
    assert errors(log)
    assert "chopper_straight_gain_schematic" not in log


def test_chopper_missing_swap_difference_stops_the_deck(tmp_path):
    chopper = Chopper()
    chopper.absent = {"inp4"}
    log = chopper.run(tmp_path)
    assert errors(log) == ["Error: final found nothing"]
    assert "chopper_swap_settle_schematic_ps" not in figures(log)


def test_chopper_difference_that_never_moves_stops_the_deck(tmp_path):
    chopper = Chopper()
    chopper.after = chopper.before
    log = chopper.run(tmp_path)
    assert errors(log) == ["Error: the crossed difference never left its settling band"]
    assert "chopper_swap_settle_schematic_ps" not in figures(log)


# clock

def assert_handovers(found, handovers, tag=""):
    placed = [handovers[0], handovers[1], handovers[2], handovers[3] - 160]
    assert [found[f"{tag}handover{k}_ps"] for k in range(4)] == pytest.approx(placed, abs=0.01)
    assert [found[f"{tag}mux_handover{k}_ps"] for k in range(4)] == pytest.approx([t + 3 for t in placed], abs=0.01)


def test_clock_handovers_phases_and_settling(tmp_path):
    clock = Clock()
    found = figures(clock.run(tmp_path))
    assert_handovers(found, clock.handovers)
    assert found["handover_spacing_error_ps"] == pytest.approx(0, abs=0.01)
    assert [found[f"phase{90 * k}_delay_ps"] for k in range(4)] == pytest.approx([3, 5, 4, 6], abs=0.01)
    assert found["phase_skew_ps"] == pytest.approx(3, abs=0.01)
    assert found["select_swing_min_v"] == pytest.approx(0.7, abs=1e-3)
    assert found["mux_out_swing_v"] == pytest.approx(0.35, abs=1e-3)
    assert found["ckbuf_current_ma"] == pytest.approx(1, rel=1e-3)
    assert found["mux_current_ma"] == pytest.approx(2, rel=1e-3)
    assert found["predrv_current_ma"] == pytest.approx(1, rel=1e-3)
    assert found["mux_tail_min_v"] == pytest.approx(0.2, abs=1e-3)
    assert found["settle_move_max_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("shifts, worst", [((0, 7, 0, -3), 7), ((0, 3, 0, -7), 7), ((0, 14, 0, -3), 14)])
def test_clock_spacing_error_is_the_worst_pair(tmp_path, shifts, worst):
    clock = Clock()
    clock.handovers = [t + shift for t, shift in zip(clock.handovers, shifts)]
    found = figures(clock.run(tmp_path))
    assert_handovers(found, clock.handovers)
    assert found["handover_spacing_error_ps"] == pytest.approx(worst, abs=0.01)
    assert found["mux_handover_spacing_error_ps"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("overlaps", [(1, 2, -0.5, 3), (3, -0.5, 2, 1)])
def test_clock_overlaps_of_the_selects(tmp_path, overlaps):
    clock = Clock()
    clock.overlaps = list(overlaps)
    found = figures(clock.run(tmp_path))
    assert_handovers(found, clock.handovers)
    assert found["overlap_max_ps"] == pytest.approx(6, abs=0.01)
    assert found["overlap_min_ps"] == pytest.approx(-1, abs=0.01)


def test_clock_worst_over_the_offset_cases(tmp_path):
    clock = Clock()
    clock.couple(clock.handover_terms, 0, "s0", 5e-10)
    clock.couple(clock.mux_terms, 0, "ck1_ref", 5e-10)
    found = figures(clock.run(tmp_path))
    select = {case: 500 * abs(values[clock.offset_names.index("s0")]) for case, values in clock.cases.items()}
    mux = {case: 500 * abs(values[clock.offset_names.index("ck1_ref")]) for case, values in clock.cases.items()}
    for case in range(2, 10):
        assert found[f"seed{case - 1}_handover_spacing_error_ps"] == pytest.approx(select[case], abs=0.01)
    assert found["seed_handover_spacing_error_max_ps"] == pytest.approx(max(select[c] for c in range(2, 10)), abs=0.01)
    assert found["seed_mux_handover_spacing_error_max_ps"] == pytest.approx(max(mux[c] for c in range(2, 10)), abs=0.01)
    assert found["mismatch_mux_handover_spacing_error_max_ps"] == pytest.approx(max(mux[c] for c in range(1, 10)), abs=0.01)
    assert max(mux[c] for c in range(2, 10)) != max(mux[c] for c in range(1, 10))


@pytest.mark.parametrize("field, value, error", [
    ("held_select", 2, "Error: x2 found nothing in case 0"),
    ("absent", {"tail"}, "Error: tailmin found nothing in case 0"),
    ("vbn_end", 0.6, "Error: bias or supply still moving by more than 1% a period in case 0"),
], ids=["select_never_hands_over", "missing_tail", "bias_still_moving"])
def test_clock_fault_stops_the_deck(tmp_path, field, value, error):
    clock = Clock()
    setattr(clock, field, value)
    log = clock.run(tmp_path)
    assert errors(log) == [error]
    assert not [name for name in figures(log) if "handover" in name]
