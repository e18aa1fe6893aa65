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
