import pytest

from deck_stand_ins import Tree, errors, figures

PS = 0.5

# hold and setup placed in each group's third window, on its first net
MARGINS = {1: (13, 21), 2: (17, 9), 3: (11, 23), 4: (7, 19), 5: (25, 6)}


def placed_tree(skip=(), margins=MARGINS):
    tree = Tree()
    for group, (hold, setup) in margins.items():
        if group not in skip:
            tree.place(tree.members(group)[0], 2, hold, setup)
    return tree


def run_figures(tree, folder):
    log = tree.run(folder)
    assert errors(log) == []
    return figures(log)


def assert_group(found, tree, group, setup, hold):
    names = tree.group_names()[group]
    assert found[names["setup"]] == pytest.approx(setup, abs=PS)
    assert found[names["hold"]] == pytest.approx(hold, abs=PS)


# tree hand-offs

def test_every_group_is_placed_or_toggles():
    tree = Tree()
    toggling = {tree.groups[n] for n, net in enumerate(tree.data) if net in tree.clock_nets()}
    assert set(tree.groups) == set(MARGINS) | toggling


@pytest.mark.parametrize("scale", [1, 2])
def test_handoff_margins_are_the_placed_distances(tmp_path, scale):
    margins = {group: (scale * hold, scale * setup) for group, (hold, setup) in MARGINS.items()}
    tree = placed_tree(margins=margins)
    found = run_figures(tree, tmp_path)
    for group, (hold, setup) in margins.items():
        assert_group(found, tree, group, setup, hold)
    for group in set(tree.groups) - set(margins):
        assert_group(found, tree, group, *tree.toggling_margins(group))


@pytest.mark.parametrize("side", [1, -1])
def test_crossing_moved_across_an_edge_swaps_setup_and_hold(tmp_path, side):
    tree = placed_tree(skip=[3])
    handoff = tree.members(3)[0]
    start, end = tree.window(handoff, 2)
    tree.cross(handoff, start + 10 * side)
    found = run_figures(tree, tmp_path)
    period = end - start
    if side > 0:
        assert_group(found, tree, 3, period - 10, 10)
    else:
        assert_group(found, tree, 3, 10, period - 10)


@pytest.mark.parametrize("order", [0, 1])
def test_group_reports_its_smallest_setup_and_hold(tmp_path, order):
    tree = placed_tree(skip=[4])
    first, second = tree.members(4)[:2]
    pulses = [(5, 20), (15, 8)]
    if order:
        pulses.reverse()
    tree.place(first, 2, *pulses[0])
    tree.place(second, 4, *pulses[1])
    tree.place(first, 6, 12, 12)
    found = run_figures(tree, tmp_path)
    assert_group(found, tree, 4, 8, 5)


@pytest.mark.parametrize("group", [1, 3])
def test_group_without_crossing_stops_the_deck(tmp_path, group):
    tree = placed_tree(skip=[group])
    log = tree.run(tmp_path)
    assert errors(log) == ["Error: a group of hand-offs has no crossing"]
    assert not [name for name in figures(log) if name.endswith("_setup_ps") or name.endswith("_hold_ps")]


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


def test_swapped_lane_counts_every_bit_wrong(tmp_path):
    tree = placed_tree()
    tree.swapped_lanes = {2}
    found = run_figures(tree, tmp_path)
    assert found["tree_bit_errors"] == len(tree.bits[2::4])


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
