#!/usr/bin/env python3
"""Output stage bench: boost per code, pad levels and tail margin at the bit centres, with the
output stage driven through the lane's own select buffers and 4:1 mux."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import boost, plots, spice, stage, waveform  # noqa: E402
from ustro.boost import MeasureError  # noqa: E402

CODES = range(8)
FULL_SCALE_TRIM = 127
PROBES = stage.THROUGH_MUX
DECK_WORKERS = 3


def read_cap(log):
    for line in log.splitlines():
        if line.strip().startswith("cpad"):
            return float(line.split("=")[1].split(",")[0])
    raise MeasureError("pad capacitance missing from the log")


def report_settling(label, moves):
    """Print how far the pads, the supply current and the 1010 moved near the end of each part."""
    print(f"settling, {label}: " + ", ".join(f"{name} {move:.3%}" for name, move in moves.items()))
    stage.require_settled(moves, label)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    spice.init_file(folder)

    figures = {}

    # Every code, the full-scale trim (sinking from padp), the pre-driver's poles at the top code's
    # load and the pad node's capacitance. The pole deck drives the pre-driver from the mux-like source, because the mux's
    # own crossing point needs its clocks running; the poles are ratios of pre-driver nodes, so
    # the source impedance drops out.
    decks = {f"code{code}": stage.pattern_deck(header, netlist, vdd, code, 0, "data.txt", through_mux=True)
             for code in CODES}
    decks["trim"] = stage.pattern_deck(header, netlist, vdd, 7, FULL_SCALE_TRIM, "data.txt", through_mux=True)
    decks["poles"] = stage.pole_deck(header, netlist, "poles.txt")
    decks["cap"] = stage.cap_deck(header, netlist)

    # The decks are independent, so they run three at a time, one ngspice thread and one folder
    # each. All eleven at once left make crossings' other benches past their time-outs.
    folders = {name: folder / name for name in decks}
    for place in folders.values():
        place.mkdir(exist_ok=True)
        spice.init_file(place)
    with ThreadPoolExecutor(max_workers=DECK_WORKERS) as pool:
        runs = {name: pool.submit(spice.run, deck, folders[name], name) for name, deck in decks.items()}
        logs = {name: run.result()[0] for name, run in runs.items()}

    results = {}
    for code in CODES:
        results[code] = stage.measure(stage.load(folders[f"code{code}"] / "data.txt", PROBES), PROBES)
        report_settling(f"code {code}", results[code]["settling"])
    figures["pad_node_cap_schematic_ff"] = read_cap(logs["cap"]) * 1e15
    trimmed = stage.measure(stage.load(folders["trim"] / "data.txt", PROBES), PROBES)
    report_settling("full-scale trim", trimmed["settling"])

    pole_file = folders["poles"] / "poles.txt"
    poles = waveform.read_wrdata(pole_file)
    for name in ("first_mag", "second_mag"):
        if name not in poles:
            raise MeasureError(f"{pole_file.name}: no column {name}")
    figures["predriver_first_pole_schematic_ps"] = stage.pole_time_constant(poles["time"], poles["first_mag"]) * 1e12
    figures["predriver_second_pole_schematic_ps"] = stage.pole_time_constant(poles["time"], poles["second_mag"]) * 1e12

    boosts = [results[code]["boost"] for code in CODES]
    step_min, step_max = boost.step_range(boosts)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    plots.boost_curve(list(CODES), boosts, folder / "boost.png",
                      f"Boost at {corner}, driver bench (schematic)")
    figures["boost_low_schematic_db"] = boosts[0]
    figures["boost_high_schematic_db"] = boosts[-1]
    figures["boost_step_max_schematic_db"] = step_max
    figures["boost_step_min_schematic_db"] = step_min
    for code in CODES:
        figures[f"boost_code{code}_schematic_db"] = results[code]["boost"]
        figures[f"pad_low_code{code}_schematic_v"] = results[code]["pad_low"]
        figures[f"tail_margin_code{code}_schematic_mv"] = results[code]["margin"] * 1e3
    figures["gate_1010_code0_schematic_mv"] = results[0]["gate"] * 1e3
    figures["gate_1010_code7_schematic_mv"] = results[7]["gate"] * 1e3
    for node, share in results[7]["shares"].items():
        figures[f"share_1010_{node}_code7_schematic_pct"] = 100 * share
    for k, margin in enumerate(results[7]["slice_margins"]):
        figures[f"slice{k}_low_pad_margin_code7_schematic_mv"] = margin * 1e3
    figures["slice_low_pad_margin_min_schematic_mv"] = 1e3 * min(results[7]["slice_margins"])
    figures["long_run_schematic_mv"] = results[0]["long"] * 1e3
    figures["pad_low_trim_code7_schematic_v"] = trimmed["pad_low"]
    figures["settling_move_max_pct"] = 100 * max(max(result["settling"].values())
                                                 for result in [*results.values(), trimmed])
    runs = {f"code {code}": results[code] for code in CODES}
    runs["full-scale trim"] = trimmed
    worst_run, worst_move = stage.worst_burst_move(runs)
    figures["burst_level_move_schematic_pct"] = 100 * worst_move

    print("note: tail margin is Vds less the model's vdssat of the driver tail at the 1010 bit centres")
    print(f"note: settling moves are the last {stage.LONG_RUN_CENTRES} bits of each run ({stage.LEAD_RUN} ones from the"
          f" operating point, {stage.LONG_RUN} zeros after an edge) against the {stage.LONG_RUN_CENTRES} before them,"
          f" and the second half of the counted 1010 against the first; the bench fails over {stage.SETTLED:.2%}")
    print(f"note: burst level move is the zero level {stage.AFTER_SKIP} bits after the 1010 against the zero level"
          f" {stage.AFTER_SKIP} bits after a single falling edge, as a share of the long-run amplitude;"
          f" largest in the {worst_run} run")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
