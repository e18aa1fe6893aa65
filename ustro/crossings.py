"""Each block's shortest bench at the eight crossed corners, and the whole lane at one, from the runs of `make crossings`."""

import math
import sys
import tomllib
from pathlib import Path

from ustro.wire_loads import TableError, read_figures

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ustro.limits.toml"

# The locked corner of the same process is the base of each run, and only what differs from it is
# overridden, so the run's folder under build/signoff names the crossing.
# number: base corner, supply (V), temperature (°C), scale of every resistor and capacitor
CROSSINGS = {
    1: ("ff", 0.665, 80, 0.85),
    2: ("ff", 0.665, 80, 1.15),
    3: ("ss_cold", 0.735, -20, 1.15),
    4: ("ss_cold", 0.665, -20, 0.85),
    5: ("ff", 0.735, -20, 1.15),
    6: ("ss", 0.665, 80, 0.85),
    7: ("tt", 0.665, 80, 1.15),
    # the highest supply with slow transistors, hot, and fast passives: the least boost at code 7
    8: ("ss", 0.735, 80, 0.85),
}
BENCHES = ("clock", "tree", "driver", "offset", "lane")
# The whole lane runs only where its operating point is most at risk: slow transistors at the
# lowest supply, cold, with fast passives.
ONLY_AT = {"lane": (4,)}
NOT_RUN = "not run"
# Overrides that a bench's runs leave at the base corner's value, with the reason. signoff sim
# refuses --at cscale for the clock deck, whose own text names no capacitor although the cells it
# includes scale theirs with cscale (crossings_clock_passives in signoff/pending), so the clock
# runs at the crossings with varied passives scale only the resistors.
KEPT_AT_BASE = {"clock": (("cscale",), "crossings_clock_passives")}

# bench, figure, heading, digits
COLUMNS = [
    ("clock", "mux_handover_spacing_error_ps", "Clock: spacing error, matched (ps)", 3),
    ("clock", "mismatch_mux_handover_spacing_error_max_ps", "Clock: spacing error, with offsets (ps)", 2),
    ("tree", "tree_before_window_ps", "Tree: margin before (ps)", 1),
    ("tree", "tree_after_window_ps", "Tree: margin after (ps)", 1),
    ("driver", "boost_low_schematic_db", "Driver: boost at code 0 (dB)", 3),
    ("driver", "boost_high_schematic_db", "Driver: boost at code 7 (dB)", 2),
    ("driver", "boost_step_max_schematic_db", "Driver: largest step (dB)", 3),
    ("driver", "boost_step_min_schematic_db", "Driver: smallest step (dB)", 3),
    ("driver", "tail_margin_code7_schematic_mv", "Driver: tail margin at code 7 (mV)", 1),
    ("driver", "pad_low_code7_schematic_v", "Driver: lowest pad at code 7 (V)", 3),
    ("driver", "predriver_first_pole_schematic_ps", "Driver: pre-driver first pole (ps)", 1),
    ("driver", "slice_low_pad_margin_min_schematic_mv", "Driver: slice Vds less vdssat at the low pad (mV)", 1),
    ("offset", "offset_after_schematic_mv", "Offset: after trim, worst draw (mV)", 2),
    ("offset", "offset_before_schematic_mv", "Offset: before trim (mV)", 1),
    ("offset", "cmp_code_max", "Offset: largest comparator code", 0),
    ("offset", "trim_tail_margin_schematic_mv", "Offset: trim tail margin (mV)", 1),
    ("offset", "trim_pad_low_schematic_v", "Offset: lowest trimmed pad (V)", 3),
    ("lane", "prbs_errors_schematic", "Lane: errors at the pads", 0),
    ("lane", "prbs_bits_schematic", "Lane: bits at the pads", 0),
    ("lane", "mux_input_errors_schematic", "Lane: errors at the mux inputs", 0),
    ("lane", "mux_input_bits_schematic", "Lane: bits at the mux inputs", 0),
    ("lane", "eye_height_schematic_mv", "Lane: eye height (mV)", 1),
]


def crossings_of(bench):
    return ONLY_AT.get(bench, tuple(CROSSINGS))


def runs():
    """Every run of make crossings, by crossing, as bench-number."""
    return [run_name(bench, number) for number in CROSSINGS for bench in BENCHES if number in crossings_of(bench)]


def locked_corners(path=LIMITS):
    with open(path, "rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}


def conditions(number, corners=None, bench=None):
    """Process, supply, temperature and passives of a crossing, with its signoff sim options
    (for bench, without the overrides that it keeps at the base corner's value)."""
    base, vdd, temp, passives = CROSSINGS[number]
    locked = (corners or locked_corners())[base]
    wanted = {"vdd": vdd, "temp": temp, "rscale": passives, "cscale": passives}
    given = {"vdd": locked["vdd"], "temp": locked["temp"], **locked["params"]}
    options = ["--corner", base]
    for name, value in wanted.items():
        if name in KEPT_AT_BASE.get(bench, ((), ""))[0]:
            continue
        if not math.isclose(value, given[name]):
            options += ["--at", f"{name}={value:g}"]
    return (locked["process"], vdd, temp, passives), options


def folder_name(number, corners=None, bench=None):
    """The folder that signoff sim gives the crossing's own run: the base corner, then each
    override in the order of its name. Rows with their own overrides add folders beside it."""
    options = conditions(number, corners, bench)[1]
    overrides = sorted(tuple(option.split("=")) for option in options[3::2])
    # signoff writes each override as the number it read, so --at temp=80 names temp_80.0
    return "_".join([options[1], *(f"{name}_{float(value)}" for name, value in overrides)])


def run_name(bench, number):
    return f"{bench}-{number}"


def exit_status(run):
    path = run / "status"
    try:
        return int(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{run.name}: no exit status of signoff sim in {path} ({error})") from error


def table(folder):
    """An rst list-table, one row a crossing, and the runs whose signoff sim exited non-zero."""
    folder = Path(folder)
    corners = locked_corners()
    figures, failed = {}, []
    for number in CROSSINGS:
        for bench in BENCHES:
            if number not in crossings_of(bench):
                continue
            run = folder / run_name(bench, number)
            if not run.is_dir():
                raise TableError(f"{run.name}: no run folder at {run}")
            status = exit_status(run)
            if status:
                failed.append(f"{run.name} (exit {status})")
            wanted = [name for source, name, *_ in COLUMNS if source == bench]
            found = read_figures(run / "figures.log", wanted)
            for name in wanted:
                if name not in found:
                    why = f", and signoff sim exited {status} (see {run / 'sim.txt'})" if status else ""
                    raise TableError(f"{run.name}: {name} was not printed{why}")
            figures[bench, number] = found

    headings = ["Crossing", "Process", "Supply (V)", "Temperature (°C)", "Passives (scale)"]
    headings += [heading for _, _, heading, _ in COLUMNS]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    rows = [headings]
    for number in CROSSINGS:
        (process, vdd, temp, passives), _ = conditions(number, corners)
        cells = [str(number), process, f"{vdd:.3f}", f"{temp:g}", f"{passives:.2f}"]
        cells += [f"{figures[bench, number][name]:.{digits}f}" if (bench, number) in figures else NOT_RUN
                  for bench, name, _, digits in COLUMNS]
        rows.append(cells)
    for cells in rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    for bench, (kept, item) in KEPT_AT_BASE.items():
        numbers = [str(number) for number in CROSSINGS if number in crossings_of(bench)
                   and any(option.split("=")[0] in kept for option in conditions(number, corners)[1][3::2])]
        if numbers:
            lines += ["", f"The {bench} runs at crossings {', '.join(numbers)} leave {', '.join(kept)} at the base "
                      f"corner's value, because signoff sim refuses it for that deck ({item} in signoff/pending)."]
    if failed:
        lines += ["", "signoff sim exited non-zero in " + ", ".join(failed) + ". It exits 1 for a missed row "
                  "of the specification as well as for a failed run, and each run's sim.txt says which. "
                  "Every figure above was printed, so none of these runs stopped short."]
    return "\n".join(lines) + "\n", failed


def main(argv):
    if argv[1:] == ["--runs"]:
        print(" ".join(runs()))
        return
    if len(argv) in (3, 4) and argv[1] in ("--options", "--folder"):
        bench = argv[3] if len(argv) == 4 else None
        if bench is not None and bench not in BENCHES:
            sys.exit(f"crossings: no bench {bench}; there are {', '.join(BENCHES)}")
        try:
            number = int(argv[2])
            print(" ".join(conditions(number, bench=bench)[1]) if argv[1] == "--options" else folder_name(number, bench=bench))
        except (KeyError, ValueError):
            sys.exit(f"crossings: no crossing {argv[2]}; there are {', '.join(map(str, CROSSINGS))}")
        return
    if len(argv) != 2:
        sys.exit("usage: python3 -m ustro.crossings FOLDER | --runs | --options NUMBER [BENCH] | --folder NUMBER [BENCH]")
    try:
        text, failed = table(argv[1])
    except TableError as error:
        sys.exit(f"crossings table: {error}")
    # A missed row also makes signoff sim exit 1, so only a figure that is missing fails the table.
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
