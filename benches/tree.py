#!/usr/bin/env python3
"""Tree bench: the 16:4 tree deck, and beside it the push-out point of every capture cell."""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import capture, pushout, spice, waveform  # noqa: E402

DECK = ROOT / "benches" / "tree.sp"
KINDS = [(side, value) for side in pushout.SIDES for value in pushout.VALUES]


class BenchError(RuntimeError):
    pass


PUSHOUT_WORKERS = 3


def tree_deck(header, netlist):
    """benches/tree.sp with the corner's header and the bench's cells, and its own includes from
    the project's root."""
    given = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist}
    lines = []
    for line in DECK.read_text().splitlines():
        found = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if found:
            name = found.group(1)
            line = f".include {given[name] if name in given else ROOT / name}"
        lines.append(line)
    if not all(f".include {path}" in lines for path in given.values()):
        raise BenchError("benches/tree.sp does not include $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    return "\n".join(lines) + "\n"


def raw_name(pair, side, value):
    return f"tree_{pair}_{side}_{pushout.VALUES[value]}_raw_ps"


def margins(raw, results):
    """Margin of each pair and each group beyond the push-out points, in ps, with the pair and
    direction that set each group's figure."""
    figures, notes = {}, []
    for one in capture.PAIRS:
        result = results[one.name]
        for (side, value), position in result.pushouts.items():
            figures[f"tree_{one.name}_{side}_{pushout.VALUES[value]}_pushout_ps"] = position * 1e12
        for value, delay in result.settled.items():
            figures[f"tree_{one.name}_{pushout.VALUES[value]}_clock_to_q_ps"] = delay * 1e12
        pair_raw = {kind: raw[raw_name(one.name, *kind)] * 1e-12 for kind in KINDS}
        for side, margin in pushout.margins(pair_raw, result.pushouts).items():
            figures[f"tree_{one.name}_{side}_margin_ps"] = margin * 1e12

    for group in capture.GROUPS:
        members = [one.name for one in capture.PAIRS if one.group == group]
        for side in pushout.SIDES:
            cases = [(raw[raw_name(name, side, value)] - figures[f"tree_{name}_{side}_{pushout.VALUES[value]}_pushout_ps"],
                      name, value) for name in members for value in pushout.VALUES]
            margin, name, value = min(cases)
            figures[f"tree_{group}_{side}_ps"] = margin
            figures[f"tree_{group}_{side}_raw_ps"] = min(raw[raw_name(name, side, value)]
                                                         for name in members for value in pushout.VALUES)
            notes.append(f"{group} {side} margin {margin:.2f} ps is set by {name}, {pushout.DIRECTIONS[value]} data")
    return figures, notes


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the tree deck and the characterisation, each in its own folder, side by side
    deck_folder, pushout_folder = folder / "tree", folder / "pushout"
    for place in (deck_folder, pushout_folder):
        place.mkdir(parents=True, exist_ok=True)
        spice.init_file(place)
    started = spice.start(tree_deck(header, netlist), deck_folder, "tree")
    try:
        results, pushout_cpu = {}, 0.0
        # Pairs whose fixtures are the same cell, driver, clock and load share one characterisation,
        # and the fixtures run PUSHOUT_WORKERS at a time, so the bench does not end the sign-off run
        # alone on one core.
        fixtures = {}
        for one in capture.PAIRS:
            fixtures.setdefault(capture.fixture(one), []).append(one)
        with concurrent.futures.ThreadPoolExecutor(PUSHOUT_WORKERS) as pool:
            futures = {key: pool.submit(capture.characterise, ones[0], pushout_folder, header, netlist, vdd)
                       for key, ones in fixtures.items()}
            for key, ones in fixtures.items():
                result = futures[key].result()
                pushout_cpu += result.cpu
                for one in ones:
                    results[one.name] = result
    except BaseException:
        started[0].kill()
        started[0].wait()
        raise
    log, deck_cpu = spice.finish(started)

    raw = pushout.figures(log, [raw_name(one.name, *kind) for one in capture.PAIRS for kind in KINDS])
    figures, notes = margins(raw, results)

    print("note: each hand-off margin is its raw separation at half the supply less its capture cell's push-out"
          " point, the separation or hold at which that cell's clock-to-q grows by 10%, the worse of rising and"
          " falling data")
    print("note: the push-out points come from the cell driven by its own driver, clocked through its local buffer"
          " and loaded by the cells it drives in the tree, at this corner and wire load")
    print("note: the release rows (tree_release1_setup_ps and the others) are raw separations at half the supply"
          " with no push-out point taken off, because the reset capture of div2 is not characterised")
    for ones in fixtures.values():
        if len(ones) > 1:
            print(f"note: {', '.join(one.name for one in ones[1:])} shares the characterisation of {ones[0].name},"
                  " the same cell, driver, clock and load")
    for line in notes:
        print(f"note: {line}")
    for name, value in raw.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"tree_deck_cpu_s = {deck_cpu:.1f}")
    print(f"tree_pushout_cpu_s = {pushout_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, capture.CaptureError, pushout.PushoutError, spice.SimulationError,
            waveform.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"tree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
