#!/usr/bin/env python3
"""Output stage bench: boost per code, pad levels and tail margin at the bit centres."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import boost, plots, spice, waveform  # noqa: E402
from ustro.boost import MeasureError  # noqa: E402

UI = 40e-12
EDGE = 12e-12
SOURCE_SWING = 0.25
LONG_RUN = 12
TOGGLE_BITS = 20
SETTLE_BITS = 6
LONG_RUN_CENTRES = 3
PATTERN = [1] * LONG_RUN + [0] * LONG_RUN + [1, 0] * (TOGGLE_BITS // 2)
TOGGLE_START = 2 * LONG_RUN
CODES = range(8)
CAP_FREQ = 1e9
SAVED = ["v(padp)", "v(padn)", "v(gatep)", "v(gaten)", "v(xdrv.tail)", "@n.xdrv.ntail[vdssat]"]


# pattern and instants

def bit_start(index, start):
    return start + index * UI


def toggle_edges(start):
    return [bit_start(n, start) for n in range(TOGGLE_START + SETTLE_BITS, len(PATTERN))]


def toggle_centres(start, delay):
    indices = np.arange(TOGGLE_START + SETTLE_BITS, len(PATTERN))
    return bit_start(indices, start) + delay + UI / 2, np.array(PATTERN)[indices]


def long_run_centres(start, delay):
    ends = [LONG_RUN, 2 * LONG_RUN]
    indices = np.concatenate([np.arange(end - LONG_RUN_CENTRES, end) for end in ends])
    return bit_start(indices, start) + delay + UI / 2, np.array(PATTERN)[indices]


# deck

def pwl(levels, start):
    """Differential PWL pair for the pattern with real edges."""
    points = [(0.0, levels[PATTERN[0]])]
    for n in range(1, len(PATTERN)):
        if PATTERN[n] != PATTERN[n - 1]:
            edge = bit_start(n, start) - EDGE / 2
            points.append((edge, levels[PATTERN[n - 1]]))
            points.append((edge + EDGE, levels[PATTERN[n]]))
    return " ".join(f"{time * 1e12:.2f}p {value:.4f}" for time, value in points)


def deck(header, netlist, vdd, code, trim, data_file, start, stop, with_ac):
    high = {1: vdd, 0: vdd - SOURCE_SWING}
    low = {1: vdd - SOURCE_SWING, 0: vdd}
    boost_bits = " ".join("vdd" if k < code else "0" for k in range(7))
    sign, magnitude = trim
    trim_bits = " ".join("vdd" if magnitude >> k & 1 else "0" for k in range(7))
    saved = " ".join(SAVED)
    lines = [
        f"* driver bench, boost code {code}, trim sign {sign} magnitude {magnitude}",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "Xbias iref vbn vdd 0 bias",
        "",
        "* mux-like source, 125 ohm like a CML load",
        f"Vsp srcp 0 PWL({pwl(high, start)})",
        f"Vsn srcn 0 PWL({pwl(low, start)})",
        "Rsp srcp datap {125*rscale}",
        "Rsn srcn datan {125*rscale}",
        "",
        "Xpre datap datan 0 gatep gaten vbn vdd 0 predrv_cml",
        "Xdrv gatep gaten 0 padp padn vbn vdd 0 driver_cml",
        f"Xboost gatep gaten {boost_bits} padp padn vbn vdd 0 boost_cc",
        f"Xtrim {'vdd' if sign else '0'} {trim_bits} padp padn vbn vdd 0 trim_dac",
        "Xpadp padp 0 pad",
        "Xpadn padn 0 pad",
        "",
        *spice.BENCH_LOAD,
        "Iprobe 0 padp DC 0 AC 1",
        "",
        ".control",
        f"save {saved}",
        f"tran 1p {stop * 1e12:.0f}p 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {data_file} {saved}",
    ]
    if with_ac:
        lines += [
            f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
            "let cpad = imag(1/v(padp))/(2*pi*frequency)",
            "print cpad",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def load(data_file, stop):
    wave = waveform.read_wrdata(data_file)
    missing = [name for name in SAVED if name not in wave]
    if missing:
        raise MeasureError(f"{data_file.name}: no column {', '.join(missing)}")
    if wave["time"][-1] < stop * 0.999:
        raise MeasureError(f"{data_file.name}: transient stopped at {wave['time'][-1] * 1e12:.1f} ps")
    return wave


def read_cap(log):
    for line in log.splitlines():
        if line.strip().startswith("cpad"):
            return float(line.split("=")[1].split(",")[0])
    raise MeasureError("pad capacitance missing from the log")


# one run

def measure(wave, start):
    time = wave["time"]
    padp = wave["v(padp)"]
    padn = wave["v(padn)"]
    pads = padp - padn
    gates = wave["v(gatep)"] - wave["v(gaten)"]
    edges = toggle_edges(start)

    delay = boost.edge_delay(time, pads, edges, UI)
    centres, bits = toggle_centres(start, delay)
    long_centres, long_bits = long_run_centres(start, delay)
    toggle_amplitude = boost.amplitude_at(time, pads, centres, bits)
    long_amplitude = boost.amplitude_at(time, pads, long_centres, long_bits)

    gate_centres, gate_bits = toggle_centres(start, boost.edge_delay(time, gates, edges, UI))
    return dict(
        boost=boost.boost_db(toggle_amplitude, long_amplitude),
        pad_low=boost.pad_low(time, padp, padn, centres),
        margin=boost.tail_margin(time, wave["v(xdrv.tail)"], wave["@n.xdrv.ntail[vdssat]"], centres),
        gate=boost.amplitude_at(time, gates, gate_centres, gate_bits),
        long=long_amplitude,
    )


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)

    start = 2 * UI
    stop = bit_start(len(PATTERN), start) + 4 * UI
    figures = {}
    results = {}

    for code in CODES:
        data_file = folder / f"code{code}.txt"
        text = deck(header, netlist, vdd, code, (1, 0), data_file.name, start, stop, code == 0)
        log, _ = spice.run(text, folder, f"code{code}")
        results[code] = measure(load(data_file, stop), start)
        if code == 0:
            figures["pad_node_cap_schematic_ff"] = read_cap(log) * 1e15

    # worst trim: full scale, sinking from padp
    data_file = folder / "trim.txt"
    spice.run(deck(header, netlist, vdd, 7, (1, 127), data_file.name, start, stop, False), folder, "trim")
    trimmed = measure(load(data_file, stop), start)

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
    figures["long_run_schematic_mv"] = results[0]["long"] * 1e3
    figures["pad_low_trim_code7_schematic_v"] = trimmed["pad_low"]

    print("note: tail margin is Vds less the model's vdssat of the driver tail at the 1010 bit centres")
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
