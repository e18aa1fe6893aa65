"""Table of how the margins move when every wire load doubles, from the runs of `make wire`."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ss_cold")
LINE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = (\S+)$")
ASSIGNMENT = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)\s*=(.*)$")

# bench, figure, label, unit, digits
MARGINS = [
    ("clock", "mux_out_swing_v", "4:1 mux output swing, each side", "V", 3),
    ("clock", "mux_tail_min_v", "4:1 mux tail node, lowest", "V", 3),
    ("clock", "mux_handover_spacing_error_ps", "4:1 handover spacing error, matched", "ps", 2),
    ("clock", "mismatch_mux_handover_spacing_error_max_ps", "4:1 handover spacing error, with offsets", "ps", 2),
    ("clock", "overlap_min_ps", "select overlap, least", "ps", 1),
    ("clock", "overlap_max_ps", "select overlap, most", "ps", 1),
    *[("driver", f"boost_code{code}_schematic_db", f"boost at code {code}", "dB", 2) for code in range(8)],
    ("driver", "pad_low_code7_schematic_v", "lowest pad at code 7", "V", 3),
    ("driver", "pad_low_trim_code7_schematic_v", "lowest pad at code 7, full trim", "V", 3),
    ("driver", "tail_margin_code7_schematic_mv", "driver tail margin at code 7", "mV", 1),
    ("driver", "gate_1010_code7_schematic_mv", "driver gate 1010 swing at code 7", "mV", 0),
    ("driver", "pad_node_cap_schematic_ff", "pad node capacitance", "fF", 0),
    ("driver", "predriver_first_pole_schematic_ps", "pre-driver first stage, time constant", "ps", 1),
    ("driver", "share_1010_gates_code7_schematic_pct", "1010 share of the long-run swing at the driver gates", "%", 1),
    ("driver", "slice_low_pad_margin_min_schematic_mv", "boost slice Vds less vdssat at the low pad, least", "mV", 1),
    ("tree", "tree_before_window_ps", "tree lane ahead of its 4:1 window", "ps", 1),
    ("tree", "tree_after_window_ps", "tree lane after its 4:1 window", "ps", 1),
    ("lane", "eye_height_schematic_mv", "lane eye height", "mVppd", 0),
    ("lane", "eye_width_schematic_ui", "lane eye width", "UI", 3),
    ("lane", "energy_schematic_pj_per_bit", "lane energy", "pJ/bit", 3),
    ("offset", "offset_after_schematic_mv", "offset after trim, worst draw", "mV", 2),
    ("offset", "trim_tail_margin_schematic_mv", "driver tail margin after trim, worst draw", "mV", 1),
]


class TableError(ValueError):
    pass


def is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def read_figures(path, wanted=()):
    """Every "name = number" line of a bench's log; a name printed twice must agree.

    Logs hold other "name = ..." lines too, so a value that is no number fails only for the
    names in wanted.
    """
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    for line in text.splitlines():
        named = ASSIGNMENT.match(line.strip())
        if named and named.group(1) in wanted and not is_number(named.group(2)):
            raise TableError(f"{path}: {named.group(1)} = {named.group(2).strip()} is not a number")
        found = LINE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            continue
        name = found.group(1)
        if name in figures and figures[name] != value:
            raise TableError(f"{path}: {name} printed as {figures[name]} and {value}")
        figures[name] = value
    return figures


def own_folder(spec, bench, corner, wire):
    """The folder of the run at the corner with the wire load, among the bench's other points.

    signoff sim also runs the at variants of the bench's rows (the driver's crossings, its
    wire = 2 rows) in folders beside it, each named by the corner and its overrides in the order
    of their names, so only the folder of the corner with wire alone is the run's own.
    """
    return Path(spec) / bench / f"{corner}_wire_{float(wire)}"


def gather(spec, bench, corner, wire):
    """The command log and the deck's run log of the run's own folder.

    A script bench writes its figures to command.log and a deck bench to run.log, so either may be
    missing, but not both.
    """
    folder = own_folder(spec, bench, corner, wire)
    logs = [folder / log for log in ("command.log", "run.log") if (folder / log).is_file()]
    if not logs:
        raise TableError(f"{bench} at {corner}, wire {wire}: no command.log or run.log in {folder}")
    return "".join(log.read_text() for log in logs)


def table(folder):
    """Markdown rows, one a margin, each corner as wire 1 then wire 2, and the misses.

    A run whose log is missing or garbled, or a figure it did not print, leaves "no figure" in
    its cell and a line in the misses, so the table is still printed and the caller fails.
    """
    folder = Path(folder)
    runs, misses = {}, []
    for bench in sorted({margin[0] for margin in MARGINS}):
        for corner in CORNERS:
            for wire in (1, 2):
                try:
                    runs[bench, corner, wire] = read_figures(folder / f"{bench}-{corner}-{wire}" / "figures.log")
                except TableError as error:
                    runs[bench, corner, wire] = {}
                    misses.append(f"{bench} at {corner}, wire {wire}: {error}")

    lines = ["| Margin | Unit | " + " | ".join(f"{corner}, wire 1 → 2" for corner in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for bench, name, label, unit, digits in MARGINS:
        cells = []
        for corner in CORNERS:
            pair = []
            for wire in (1, 2):
                figures = runs[bench, corner, wire]
                if name in figures:
                    pair.append(f"{figures[name]:.{digits}f}")
                else:
                    pair.append("no figure")
                    misses.append(f"{bench} at {corner}, wire {wire}: {name} was not printed")
            cells.append(" → ".join(pair))
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", misses


def main(argv):
    if len(argv) == 6 and argv[1] == "--gather":
        try:
            sys.stdout.write(gather(*argv[2:]))
        except TableError as error:
            sys.exit(str(error))
        return
    if len(argv) != 2:
        sys.exit("usage: python3 -m ustro.wire_loads FOLDER | --gather SPEC BENCH CORNER WIRE")
    text, misses = table(argv[1])
    sys.stdout.write(text)
    if misses:
        sys.stdout.write("\nMissing figures, so this table fails:\n" + "".join(f"- {miss}\n" for miss in misses))
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
