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
    rows = wire_loads.table(tmp_path).splitlines()
    swing = next(row for row in rows if row.startswith("| 4:1 mux output swing"))
    assert swing.count("0.250 → 0.500") == 3


def test_a_missing_figure_fails(tmp_path):
    write_runs(tmp_path, skip=("driver", "ss", 2, "boost_code3_schematic_db"))
    with pytest.raises(wire_loads.TableError, match="boost_code3"):
        wire_loads.table(tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(wire_loads.TableError):
        wire_loads.table(tmp_path)


def test_a_figure_printed_twice_must_agree(tmp_path):
    path = tmp_path / "figures.log"
    path.write_text("x = 1\nx = 1\n")
    assert wire_loads.read_figures(path) == {"x": 1.0}
    path.write_text("x = 1\nx = 2\n")
    with pytest.raises(wire_loads.TableError):
        wire_loads.read_figures(path)
