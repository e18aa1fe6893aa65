#!/usr/bin/env python3
"""Reach bench: train on the lane model at the corner, then stretch the package trace at the trained code."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import channel, harness, plots, reach, spice, training  # noqa: E402

STATED_LOADED_DB = 7.0
# the first point is the stated line, so it must give the model bench's own eye
OWN_EYE_TOLERANCE_V = 1e-4


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime


def main():
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("reach: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reach"))
    folder.mkdir(parents=True, exist_ok=True)
    spice.init_file(folder)

    # train at the stated channel
    stage = training.model_stage(folder / "model", header, netlist, name, vdd)
    for note in stage.notes:
        print(f"note: {note}")
    for key, value in stage.figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.5g}")
    code = stage.figures["boost_code_trained"]

    # stretch the line at the trained code
    started = cpu_seconds()
    points = reach.sweep(stage.characterisation.steps, code, stage.worst_errors)
    own = stage.figures["eye_height_model_mv"] * 1e-3
    if points[0].line_loss_db != channel.LINE_LOSS_DB or abs(points[0].eye_height_v - own) > OWN_EYE_TOLERANCE_V:
        raise SystemExit(f"reach: the stated line gives {points[0].eye_height_v * 1e3:.2f} mV in the sweep "
                         f"and {own * 1e3:.2f} mV in the model stage")
    for point in points:
        part = reach.key(point.line_loss_db)
        print(f"eye_height_{part}_model_mv = {point.eye_height_v * 1e3:.2f}")
        print(f"eye_width_{part}_model_ui = {point.eye_width_ui:.3f}")
        print(f"prbs_errors_{part}_model = {point.errors}")
        print(f"loaded_loss_{part}_model_db = {point.loaded_loss_db:.3f}")
        print(f"line_length_{part}_model_mm = {point.length_m * 1e3:.3f}")

    losses = [point.line_loss_db for point in points]
    heights = [point.eye_height_v for point in points]
    reach_db = reach.crossing(losses, heights)
    stated_line_db = channel.line_loss_db(channel.length_for_loaded_loss(STATED_LOADED_DB))
    print(f"loaded_loss_7db_line_db = {stated_line_db:.3f}")
    limit_mv = reach.EYE_LIMIT_V * 1e3
    if reach_db is None and heights[0] > reach.EYE_LIMIT_V:
        print(f"note: reach > {losses[-1]:g} dB of line loss, the eye stays above {limit_mv:g} mVppd "
              f"over the whole sweep, so reach_loss_db_model has no value")
    elif reach_db is None:
        print(f"note: reach < {losses[0]:g} dB of line loss, the eye is below {limit_mv:g} mVppd "
              f"at the stated line already, so reach_loss_db_model has no value")
    else:
        print(f"reach_loss_db_model = {reach_db:.3f}")
        print(f"reach_loaded_loss_db_model = {channel.loaded_loss_db(channel.length_for_line_loss(reach_db)):.3f}")
    print(f"note: line loss is the line alone between 50 ohm ports, loaded loss runs from the driver's "
          f"50 ohm through pads, line and modulator, and every eye is the PRBS7 eye at code {code} with the "
          f"worst handovers")

    plots.reach(losses, [height * 1e3 for height in heights], limit_mv, reach_db, folder / "reach.png",
                f"Eye at code {code} against line loss, worst handovers (model, reach bench at {name})",
                [point.loaded_loss_db for point in points],
                (stated_line_db, f"{STATED_LOADED_DB:g} dB loaded (line {stated_line_db:.2f} dB)"))
    print(f"reach_sweep_cpu_seconds = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (training.TrainingError, harness.HarnessError, spice.SimulationError, ValueError, OSError) as error:
        print(f"reach bench failed: {error}", file=sys.stderr)
        sys.exit(1)
