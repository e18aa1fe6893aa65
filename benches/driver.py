#!/usr/bin/env python3
"""Output stage bench: boost per code, pad levels and tail margin at the bit centres."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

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

# every message of ngspice that voids a run
LOG_ERRORS = ("error", "fatal", "aborted", "timestep too small")


class MeasureError(Exception):
    pass


# measurement

def crossings(t, v, level=0.0):
    """Times where v crosses level, linearly interpolated, in either direction."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    index = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    index = index[v[index] != v[index + 1]]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_delay(t, v, edges, ui=UI):
    """Mean delay from the source edges to the nearest following crossings of v."""
    found = crossings(t, v)
    delays = []
    for edge in edges:
        later = found[(found > edge) & (found < edge + ui)]
        if later.size == 0:
            raise MeasureError(f"no crossing within one UI of the edge at {edge * 1e12:.1f} ps")
        delays.append(later[0] - edge)
    return float(np.mean(delays))


def sample(t, v, instants):
    """v at the given instants, which must lie inside the record."""
    t = np.asarray(t, float)
    instants = np.asarray(instants, float)
    if instants.size == 0 or instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasureError("sampling instant outside the simulated time")
    return np.interp(instants, t, np.asarray(v, float))


def amplitude(values, bits):
    """Peak-to-peak amplitude: mean of the ones less mean of the zeros."""
    values = np.asarray(values, float)
    bits = np.asarray(bits)
    if not (bits == 1).any() or not (bits == 0).any():
        raise MeasureError("amplitude needs both ones and zeros")
    return float(values[bits == 1].mean() - values[bits == 0].mean())


def boost_db(toggle_amplitude, long_amplitude):
    if toggle_amplitude <= 0 or long_amplitude <= 0:
        raise MeasureError("boost needs two positive amplitudes")
    return float(20 * np.log10(toggle_amplitude / long_amplitude))


def steps(boosts):
    """Differences between adjacent codes, in code order."""
    return np.diff(np.asarray(boosts, float))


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
    saved = "v(padp) v(padn) v(gatep) v(gaten) v(xdrv.tail) @n.xdrv.ntail[vdssat]"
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
        "* bench load: 50 ohm lines terminated to vdd",
        "Tp padp 0 farp 0 Z0=50 TD=50p rel=10",
        "Tn padn 0 farn 0 Z0=50 TD=50p rel=10",
        "Rfarp farp vdd 50",
        "Rfarn farn vdd 50",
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


def log_errors(text):
    return [line for line in text.splitlines() if any(word in line.lower() for word in LOG_ERRORS)]


def run(name, text, folder):
    deck_file = folder / f"{name}.sp"
    log_file = folder / f"{name}.log"
    deck_file.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_file.write_text(log)
    errors = log_errors(log)
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {errors[:3]}")
    return log


def load(data_file, stop):
    table = np.loadtxt(data_file, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 7 or table[-1, 0] < stop * 0.999:
        raise MeasureError(f"{data_file.name}: incomplete transient")
    time, padp, padn, gatep, gaten, tail, vdssat = table.T
    return dict(time=time, padp=padp, padn=padn, gatep=gatep, gaten=gaten, tail=tail, vdssat=vdssat)


def read_cap(log):
    for line in log.splitlines():
        if line.strip().startswith("cpad"):
            return float(line.split("=")[1].split(",")[0])
    raise MeasureError("pad capacitance missing from the log")


# one run

def measure(wave, start):
    time = wave["time"]
    pads = wave["padp"] - wave["padn"]
    gates = wave["gatep"] - wave["gaten"]
    delay = edge_delay(time, pads, toggle_edges(start))
    centres, bits = toggle_centres(start, delay)
    long_centres, long_bits = long_run_centres(start, delay)

    toggle_amplitude = amplitude(sample(time, pads, centres), bits)
    long_amplitude = amplitude(sample(time, pads, long_centres), long_bits)
    pad_low = min(sample(time, wave["padp"], centres).min(), sample(time, wave["padn"], centres).min())
    margin = sample(time, wave["tail"] - wave["vdssat"], centres).min()

    gate_delay = edge_delay(time, gates, toggle_edges(start))
    gate_centres, gate_bits = toggle_centres(start, gate_delay)
    gate_amplitude = amplitude(sample(time, gates, gate_centres), gate_bits)
    return dict(boost=boost_db(toggle_amplitude, long_amplitude), pad_low=pad_low,
                margin=margin, gate=gate_amplitude, long=long_amplitude)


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
        log = run(f"code{code}", deck(header, netlist, vdd, code, (1, 0), data_file.name, start, stop, code == 0), folder)
        results[code] = measure(load(data_file, stop), start)
        if code == 0:
            figures["pad_node_cap_schematic_ff"] = read_cap(log) * 1e15

    # worst trim: full scale, sinking from padp
    data_file = folder / "trim.txt"
    run("trim", deck(header, netlist, vdd, 7, (1, 127), data_file.name, start, stop, False), folder)
    trimmed = measure(load(data_file, stop), start)

    boosts = [results[code]["boost"] for code in CODES]
    code_steps = steps(boosts)
    figures["boost_low_schematic_db"] = boosts[0]
    figures["boost_high_schematic_db"] = boosts[-1]
    figures["boost_step_max_schematic_db"] = code_steps.max()
    figures["boost_step_min_schematic_db"] = code_steps.min()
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
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
