import pytest

from ustro import wire_loads


def write_runs(folder, skip=None, value=1.0):
    for bench in {margin[0] for margin in wire_loads.MARGINS}:
        for corner in wire_loads.CORNERS:
            for wire in (1, 2):
                lines = [f"{name} = {value * wire}" for b, name, *_ in wire_loads.MARGINS
                         if b == bench and (bench, corner, wire, name) != skip]
                run = folder / f"{bench}-{corner}-{wire}"
                run.mkdir(parents=True, exist_ok=True)
                (run / "figures.log").write_text("ick                 =  -2.9e-03 from=1p\n" + "\n".join(lines) + "\n")


def test_each_corner_reads_wire_one_then_two(tmp_path):
    write_runs(tmp_path, value=0.25)
    text, misses = wire_loads.table(tmp_path)
    assert misses == []
    rows = text.splitlines()
    swing = next(row for row in rows if row.startswith("| 4:1 mux output swing"))
    assert swing.count("0.250 → 0.500") == 3


def test_a_missing_figure_is_listed_and_fails(tmp_path, capsys):
    write_runs(tmp_path, skip=("driver", "ss", 2, "boost_code3_schematic_db"))
    text, misses = wire_loads.table(tmp_path)
    boost = next(row for row in text.splitlines() if row.startswith("| boost at code 3"))
    assert "1.00 → no figure" in boost
    assert misses == ["driver at ss, wire 2: boost_code3_schematic_db was not printed"]
    with pytest.raises(SystemExit) as stop:
        wire_loads.main(["wire_loads", str(tmp_path)])
    assert stop.value.code == 1
    assert "| boost at code 3" in capsys.readouterr().out


def test_a_missing_run_is_listed_and_fails(tmp_path):
    text, misses = wire_loads.table(tmp_path)
    assert "no figure" in text
    assert any("No such file" in miss for miss in misses)
    with pytest.raises(SystemExit) as stop:
        wire_loads.main(["wire_loads", str(tmp_path)])
    assert stop.value.code == 1


def test_a_figure_printed_twice_must_agree(tmp_path):
    path = tmp_path / "figures.log"
    path.write_text("x = 1\nx = 1\n")
    assert wire_loads.read_figures(path) == {"x": 1.0}
    path.write_text("x = 1\nx = 2\n")
    with pytest.raises(wire_loads.TableError):
        wire_loads.read_figures(path)


def write_point(spec, folder, value):
    point = spec / "driver" / folder
    point.mkdir(parents=True)
    (point / "command.log").write_text(f"pad_node_cap_schematic_ff = {value}\n")
    (point / "run.log").write_text("signoff sim done\n")


def test_a_bench_with_several_points_gives_only_its_own_run(tmp_path):
    # the driver's crossing rows and wire = 2 rows run beside the corner's own point
    write_point(tmp_path, "ss_wire_2.0", 401.5)
    write_point(tmp_path, "ss_wire_1.0", 325.0)
    write_point(tmp_path, "ss_cscale_0.85_rscale_0.85_wire_2.0", 282.3)
    write_point(tmp_path, "ss_cscale_0.85_rscale_0.85_vdd_0.735_wire_2.0", 280.2)
    text = wire_loads.gather(tmp_path, "driver", "ss", 2)
    assert "= 401.5" in text and "282.3" not in text and "280.2" not in text
    assert "= 325.0" in wire_loads.gather(tmp_path, "driver", "ss", "1")
    log = tmp_path / "figures.log"
    log.write_text(text)
    assert wire_loads.read_figures(log) == {"pad_node_cap_schematic_ff": 401.5}


def test_a_point_without_its_own_folder_fails(tmp_path):
    write_point(tmp_path, "ss_cscale_0.85_rscale_0.85_wire_2.0", 282.3)
    with pytest.raises(wire_loads.TableError):
        wire_loads.gather(tmp_path, "driver", "ss", 2)
    with pytest.raises(SystemExit) as stop:
        wire_loads.main(["wire_loads", "--gather", str(tmp_path), "driver", "ss", "2"])
    assert "no command.log or run.log" in str(stop.value.code)


def test_several_points_read_as_one_run_fail(tmp_path):
    # the figure that two points print differently can't be read as one run's
    write_point(tmp_path, "ss_wire_2.0", 282.3)
    write_point(tmp_path, "ss_cscale_0.85_rscale_0.85_wire_2.0", 280.2)
    log = tmp_path / "figures.log"
    other = tmp_path / "driver" / "ss_cscale_0.85_rscale_0.85_wire_2.0" / "command.log"
    log.write_text(wire_loads.gather(tmp_path, "driver", "ss", 2) + other.read_text())
    with pytest.raises(wire_loads.TableError):
        wire_loads.read_figures(log)


def test_a_script_bench_has_no_run_log_and_a_deck_bench_no_command_log(tmp_path):
    script = tmp_path / "lane" / "ss_wire_2.0"
    script.mkdir(parents=True)
    (script / "command.log").write_text("eye_height_schematic_mv = -56.76\n")
    deck = tmp_path / "clock" / "ss_wire_2.0"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("mux_out_swing_v = 0.41\n")
    assert wire_loads.gather(tmp_path, "lane", "ss", 2) == "eye_height_schematic_mv = -56.76\n"
    assert wire_loads.gather(tmp_path, "clock", "ss", 2) == "mux_out_swing_v = 0.41\n"
