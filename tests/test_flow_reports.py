import json

import pytest

from ustro import flow_reports

SLACK_TABLE = """Group                                  Slack
--------------------------------------------
{rows}
"""

POWER_TABLE = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.54e-04   2.89e-05   7.65e-06   3.91e-04  41.9%
----------------------------------------------------------------
Total                  6.37e-04   2.62e-04   3.51e-05   {total}  100.0%
                          68.2%      28.0%       3.8%
"""


def slack_rows(slacks):
    return "\n".join(f"{group:<38}{slack:>8.2f}" for group, slack in slacks)


def corner_report(setup_slow, hold_slow=(("clkword", 34.69),), setup_fast=(("clkword", 12.0),),
                  hold_fast=(("clkword", 5.0),), total="9.33e-04"):
    parts = []
    for title, slacks in (("setup slow", setup_slow), ("hold slow", hold_slow),
                          ("setup fast", setup_fast), ("hold fast", hold_fast)):
        parts += [f"== {title}", SLACK_TABLE.format(rows=slack_rows(slacks))]
    parts += ["== power slow", POWER_TABLE.format(total=total)]
    return "\n".join(parts)


GROUPS = [("asynchronous", 430.72), ("path delay", 1209.33), ("clk1g56", 60.77), ("clkword", -637.34)]


@pytest.mark.parametrize("groups", [GROUPS, GROUPS[::-1]])
def test_worst_slack_is_the_smallest_group_in_either_order(groups):
    slacks = flow_reports.worst_slacks_ps(corner_report(groups), ("slow", "fast"))
    assert slacks[("setup", "slow")] == pytest.approx(-637.34)
    assert slacks[("hold", "slow")] == pytest.approx(34.69)
    assert slacks[("setup", "fast")] == pytest.approx(12.0)
    assert slacks[("hold", "fast")] == pytest.approx(5.0)


def test_setup_and_hold_are_not_swapped():
    report = corner_report([("clkword", 100.0)], hold_slow=[("clkword", 7.0)])
    slacks = flow_reports.worst_slacks_ps(report, ("slow",))
    assert slacks[("setup", "slow")] == pytest.approx(100.0)
    assert slacks[("hold", "slow")] == pytest.approx(7.0)


def test_missing_corner_fails():
    with pytest.raises(flow_reports.ReportError, match="setup typical"):
        flow_reports.worst_slacks_ps(corner_report(GROUPS), ("slow", "typical"))


def test_garbled_slack_line_fails():
    report = corner_report(GROUPS).replace("-637.34", "VIOLATED")
    with pytest.raises(flow_reports.ReportError, match="unparsed slack line"):
        flow_reports.worst_slacks_ps(report, ("slow",))


def test_empty_slack_table_fails():
    report = "== setup slow\nGroup  Slack\n------\n== hold slow\n" + SLACK_TABLE.format(rows="a 1.0")
    with pytest.raises(flow_reports.ReportError, match="without any path group"):
        flow_reports.worst_slacks_ps(report, ("slow",))


def test_text_before_the_first_section_fails():
    with pytest.raises(flow_reports.ReportError, match="before the first section"):
        flow_reports.sections("Error: no scene\n" + corner_report(GROUPS))


def test_total_power_is_the_last_column_of_the_total_line():
    assert flow_reports.total_power_w(corner_report(GROUPS, total="9.33e-04"), "slow") == pytest.approx(9.33e-4)


def test_power_without_total_line_fails():
    report = corner_report(GROUPS).replace("Total   ", "Summed  ")
    with pytest.raises(flow_reports.ReportError, match="no Total line"):
        flow_reports.total_power_w(report, "slow")


def test_garbled_power_line_fails():
    with pytest.raises(flow_reports.ReportError, match="unparsed power line"):
        flow_reports.total_power_w(corner_report(GROUPS, total="n/a"), "slow")


@pytest.mark.parametrize("lines, expected", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -late 1.1000", "set_timing_derate -early 0.9500"], 5.0),
    (["set_timing_derate -early 0.9700", "set_timing_derate -late 1.1000"], 3.0),
    (["set_timing_derate -early -cell_delay 0.95", "set_timing_derate -late -cell_delay 1.05",
      "set_timing_derate -early -net_delay 0.90", "set_timing_derate -late -net_delay 1.10"], 5.0),
])
def test_derate_is_the_smallest_of_early_and_late(lines, expected):
    assert flow_reports.derate_pct("\n".join(["create_clock -period 1280 clk"] + lines)) == pytest.approx(expected)


@pytest.mark.parametrize("lines", [
    [],
    ["set_timing_derate -late 1.05"],
    ["set_timing_derate -early 1.05", "set_timing_derate -late 0.95"],
    ["set_timing_derate -early -cell_delay 0.95", "set_timing_derate -late -cell_delay 1.05"],
])
def test_missing_swapped_or_partial_derate_reads_zero(lines):
    assert flow_reports.derate_pct("\n".join(lines)) == 0.0


@pytest.mark.parametrize("line", ["set_timing_derate -early", "set_timing_derate 1.05",
                                  "set_timing_derate -early -late 1.05", "set_timing_derate -late x1.05"])
def test_garbled_derate_fails(line):
    with pytest.raises(flow_reports.ReportError, match="unparsed derate line"):
        flow_reports.derate_pct(line)


def test_metric_reads_a_number(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow_reports.metric(path, "detailedroute__route__drc_errors") == 3.0


@pytest.mark.parametrize("content, message", [
    (json.dumps({"other": 1}), "no detailedroute__route__drc_errors"),
    (json.dumps({"detailedroute__route__drc_errors": "N/A"}), "not a number"),
    ("{", "Expecting"),
])
def test_metric_missing_or_garbled_fails(tmp_path, content, message):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(flow_reports.ReportError, match=message):
        flow_reports.metric(path, "detailedroute__route__drc_errors")


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.metric(tmp_path / "absent.json", "detailedroute__route__drc_errors")
