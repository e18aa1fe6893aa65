import shutil
from pathlib import Path

import pytest

from ustro import crossings

CASES = Path(__file__).parent / "cases" / "crossings"


def value(number, column):
    return 100 * number + column


def write_runs(folder, skip=None, garble=None, status=0):
    for number in crossings.CROSSINGS:
        for bench in crossings.BENCHES:
            if number not in crossings.crossings_of(bench):
                continue
            run = folder / crossings.run_name(bench, number)
            lines = ["ick                 =  -2.9e-03 from=1p", "trim_state = settled"]
            for column, (source, name, *_) in enumerate(crossings.COLUMNS):
                if source != bench or (bench, number, name) == skip:
                    continue
                text = "4.7.1" if (bench, number, name) == garble else f"{value(number, column)}"
                lines.append(f"{name} = {text}")
            run.mkdir(parents=True, exist_ok=True)
            (run / "figures.log").write_text("\n".join(lines) + "\n")
            (run / "status").write_text(f"{status if (bench, number) == ('clock', 6) else 0}\n")


def rows_of(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_each_figure_lands_in_its_own_row_and_column(tmp_path):
    write_runs(tmp_path)
    text, failed = crossings.table(tmp_path)
    assert failed == []
    heading, *rows = rows_of(text)
    assert len(heading) == 5 + len(crossings.COLUMNS)
    assert [row[0] for row in rows] == ["1", "2", "3", "4", "5", "6", "7", "8"]
    for number, row in zip(crossings.CROSSINGS, rows):
        assert len(row) == len(heading)
        for column, (bench, _, _, digits) in enumerate(crossings.COLUMNS):
            if number in crossings.crossings_of(bench):
                assert row[5 + column] == f"{value(number, column):.{digits}f}"
            else:
                assert row[5 + column] == crossings.NOT_RUN
    assert rows[5][:8] == ["6", "ss", "0.665", "80", "0.85", "600.000", "601.00", "602.0"]
    assert rows[3][:5] == ["4", "ss", "0.665", "-20", "0.85"]
    first = dict(zip(heading, rows[0]))
    assert first["Driver: boost at code 0 (dB)"] == "104.000"
    assert first["Offset: after trim, worst draw (mV)"] == "112.00"
    assert first["Offset: largest comparator code"] == "114"


def test_a_missing_figure_fails(tmp_path):
    write_runs(tmp_path, skip=("driver", 3, "boost_step_min_schematic_db"))
    with pytest.raises(crossings.TableError, match="driver-3: boost_step_min_schematic_db was not printed"):
        crossings.table(tmp_path)


def test_a_garbled_value_fails(tmp_path):
    write_runs(tmp_path, garble=("offset", 5, "trim_pad_low_schematic_v"))
    with pytest.raises(crossings.TableError, match="offset-5.*trim_pad_low_schematic_v = 4.7.1 is not a number"):
        crossings.table(tmp_path)


def test_a_value_that_is_not_finite_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "tree-2" / "figures.log"
    log.write_text(log.read_text().replace("tree_after_window_ps = 203", "tree_after_window_ps = nan"))
    with pytest.raises(crossings.TableError, match="tree-2.*tree_after_window_ps"):
        crossings.table(tmp_path)


def test_a_missing_run_folder_fails(tmp_path):
    write_runs(tmp_path)
    for path in (tmp_path / "tree-7").iterdir():
        path.unlink()
    (tmp_path / "tree-7").rmdir()
    with pytest.raises(crossings.TableError, match="tree-7"):
        crossings.table(tmp_path)


def test_a_run_without_exit_status_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "driver-1" / "status").unlink()
    with pytest.raises(crossings.TableError, match="driver-1"):
        crossings.table(tmp_path)


def test_a_failed_run_is_named_below_the_table(tmp_path):
    write_runs(tmp_path, status=1)
    text, failed = crossings.table(tmp_path)
    assert failed == ["clock-6 (exit 1)"]
    assert len(rows_of(text)) == 1 + len(crossings.CROSSINGS)
    assert text.rstrip().splitlines()[-1].startswith("signoff sim exited non-zero in clock-6 (exit 1).")


def test_a_missed_row_alone_names_the_run_and_does_not_fail(tmp_path, capsys):
    write_runs(tmp_path, status=1)
    crossings.main(["crossings", str(tmp_path)])
    out = capsys.readouterr().out
    assert len(rows_of(out)) == 1 + len(crossings.CROSSINGS)
    assert "clock-6 (exit 1)" in out


def test_a_failed_run_without_its_figure_says_so(tmp_path):
    write_runs(tmp_path, skip=("clock", 6, "mux_handover_spacing_error_ps"), status=2)
    with pytest.raises(crossings.TableError, match="clock-6: mux_handover_spacing_error_ps was not printed, and signoff sim exited 2"):
        crossings.table(tmp_path)


def test_each_crossing_overrides_only_what_differs_from_its_base():
    stated = {
        1: ("ff", 0.665, 80, 0.85),
        2: ("ff", 0.665, 80, 1.15),
        3: ("ss", 0.735, -20, 1.15),
        4: ("ss", 0.665, -20, 0.85),
        5: ("ff", 0.735, -20, 1.15),
        6: ("ss", 0.665, 80, 0.85),
        7: ("tt", 0.665, 80, 1.15),
    }
    for number, conditions in stated.items():
        assert crossings.conditions(number)[0] == conditions
    assert crossings.conditions(1)[1] == ["--corner", "ff", "--at", "vdd=0.665", "--at", "temp=80"]
    assert crossings.conditions(3)[1] == ["--corner", "ss_cold", "--at", "vdd=0.735"]
    assert crossings.conditions(4)[1] == ["--corner", "ss_cold", "--at", "rscale=0.85", "--at", "cscale=0.85"]
    assert crossings.conditions(5)[1] == ["--corner", "ff", "--at", "rscale=1.15", "--at", "cscale=1.15"]
    assert crossings.conditions(6)[1] == ["--corner", "ss", "--at", "rscale=0.85", "--at", "cscale=0.85"]
    assert crossings.conditions(7)[1] == ["--corner", "tt", "--at", "vdd=0.665", "--at", "temp=80",
                                          "--at", "rscale=1.15", "--at", "cscale=1.15"]


def test_the_own_folder_names_the_overrides_in_order():
    corners = crossings.locked_corners()
    assert crossings.folder_name(6, corners) == "ss_cscale_0.85_rscale_0.85"
    assert crossings.folder_name(1, corners) == "ff_temp_80.0_vdd_0.665"
    assert crossings.folder_name(3, corners) == "ss_cold_vdd_0.735"


def test_the_lane_runs_at_crossing_4_alone():
    runs = crossings.runs()
    assert len(runs) == 4 * len(crossings.CROSSINGS) + 1
    assert [run for run in runs if run.startswith("lane")] == ["lane-4"]
    assert runs.index("lane-4") == runs.index("offset-4") + 1
    assert crossings.conditions(4)[0] == ("ss", 0.665, -20, 0.85)
    assert crossings.conditions(4)[1] == ["--corner", "ss_cold", "--at", "rscale=0.85", "--at", "cscale=0.85"]
    assert crossings.folder_name(4) == "ss_cold_cscale_0.85_rscale_0.85"


def test_runs_are_listed_for_make(capsys):
    crossings.main(["crossings", "--runs"])
    assert capsys.readouterr().out.split() == crossings.runs()


def test_a_settled_lane_fills_its_columns_at_crossing_4_alone(tmp_path):
    write_runs(tmp_path)
    text, failed = crossings.table(tmp_path)
    assert failed == []
    heading, *rows = rows_of(text)
    lane = [5 + column for column, (source, *_) in enumerate(crossings.COLUMNS) if source == "lane"]
    assert [heading[column] for column in lane] == [
        "Lane: errors at the pads", "Lane: bits at the pads", "Lane: errors at the mux inputs",
        "Lane: bits at the mux inputs", "Lane: eye height (mV)"]
    for number, row in zip(crossings.CROSSINGS, rows):
        got = [row[column] for column in lane]
        if number == 4:
            assert got == [f"{value(4, column - 5):.{crossings.COLUMNS[column - 5][3]}f}" for column in lane]
        else:
            assert got == [crossings.NOT_RUN] * len(lane)
    assert rows[3][lane[0]] == "417"
    assert rows[3][lane[-1]] == "421.0"


def test_a_whole_lane_log_fills_the_lane_columns(tmp_path):
    write_runs(tmp_path)
    shutil.rmtree(tmp_path / "lane-4")
    shutil.copytree(CASES / "lane_ran", tmp_path / "lane-4")
    text, failed = crossings.table(tmp_path)
    assert failed == []
    heading, *rows = rows_of(text)
    row = dict(zip(heading, rows[3]))
    assert [row[name] for name in heading if name.startswith("Lane:")] == ["0", "146", "0", "145", "197.5"]


def test_a_lane_without_an_operating_point_fails_the_table(tmp_path):
    write_runs(tmp_path)
    shutil.rmtree(tmp_path / "lane-4")
    shutil.copytree(CASES / "lane_no_operating_point", tmp_path / "lane-4")
    with pytest.raises(crossings.TableError,
                       match="lane-4: prbs_errors_schematic was not printed, and signoff sim exited 1"):
        crossings.table(tmp_path)
    with pytest.raises(SystemExit, match="crossings table: lane-4"):
        crossings.main(["crossings", str(tmp_path)])


def test_a_lane_run_that_did_not_end_fails_the_table(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "lane-4" / "status").unlink()
    (tmp_path / "lane-4" / "figures.log").write_text("")
    with pytest.raises(crossings.TableError, match="lane-4: no exit status"):
        crossings.table(tmp_path)


def test_a_lane_that_printed_a_garbled_count_fails_the_table(tmp_path):
    write_runs(tmp_path, garble=("lane", 4, "mux_input_errors_schematic"))
    with pytest.raises(crossings.TableError, match="lane-4.*mux_input_errors_schematic = 4.7.1 is not a number"):
        crossings.table(tmp_path)


def test_a_lane_with_errors_prints_them_and_names_the_run(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "lane-4" / "figures.log"
    log.write_text(log.read_text().replace("prbs_errors_schematic = 417", "prbs_errors_schematic = 53"))
    (tmp_path / "lane-4" / "status").write_text("1\n")
    text, failed = crossings.table(tmp_path)
    assert failed == ["lane-4 (exit 1)"]
    heading, *rows = rows_of(text)
    assert dict(zip(heading, rows[3]))["Lane: errors at the pads"] == "53"


def test_the_clock_keeps_its_capacitors_at_the_base_value():
    corners = crossings.locked_corners()
    assert crossings.conditions(6, corners, "clock")[1] == ["--corner", "ss", "--at", "rscale=0.85"]
    assert crossings.conditions(6, corners, "tree")[1] == ["--corner", "ss", "--at", "rscale=0.85",
                                                           "--at", "cscale=0.85"]
    assert crossings.conditions(1, corners, "clock")[1] == crossings.conditions(1, corners)[1]
    assert crossings.folder_name(6, corners, "clock") == "ss_rscale_0.85"


def test_the_table_names_the_clock_runs_without_scaled_capacitors(tmp_path):
    write_runs(tmp_path)
    text, _ = crossings.table(tmp_path)
    assert "The clock runs at crossings 2, 4, 5, 6, 7, 8 leave cscale at the base corner's value" in text


def test_options_for_a_bench_on_the_command_line(capsys):
    crossings.main(["crossings", "--options", "6", "clock"])
    assert capsys.readouterr().out.split() == ["--corner", "ss", "--at", "rscale=0.85"]
    with pytest.raises(SystemExit, match="no bench nokit"):
        crossings.main(["crossings", "--options", "6", "nokit"])
