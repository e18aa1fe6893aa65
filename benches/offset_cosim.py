#!/usr/bin/env python3
"""Offset trim as one continuous transient, with the trim_loop RTL inside ngspice through d_cosim."""

import argparse
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import spice, stage, trim, waveform  # noqa: E402
from ustro.boost import MeasureError  # noqa: E402
from ustro.measure import sample  # noqa: E402


def load_offset_bench():
    spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset = load_offset_bench()

WRAPPER = ROOT / "benches" / "offset" / "trim_cosim.sv"
RTL = [ROOT / "rtl" / "trim_vote.sv", ROOT / "rtl" / "trim_loop.sv"]

# the stepped bench's settings and step
BOOST_CODE = offset.BOOST_CODE
WORD_CLOCK = offset.WORD_CLOCK
MAX_STEP = 2e-12
EDGE = 20e-12

# The logic's flops are given 20 ps from clock to output. The bridges' own delays default to 1 ns,
# which would put every control a whole word clock late.
LOGIC_DELAY = 20e-12
SENSE_DELAY = 1e-12

# reset over the first two word clocks, start taken on the third rise
FIRST_RISE = 200e-12
START_CLOCK = 2
RELEASE = FIRST_RISE + (START_CLOCK - 0.25) * WORD_CLOCK

# three searches of 6, 8 and 8 decisions, 4 word clocks each, done on the 90th clock from start
TRIM_CLOCKS = 90
STOP = FIRST_RISE + (START_CLOCK + TRIM_CLOCKS + 0.5) * WORD_CLOCK

SETTLE_WINDOW = 200e-12

# order of the d_cosim vectors, as benches/offset/trim_cosim.sv packs them
LOGIC_INPUTS = ("clkword", "rst_n", "cmp_out")
CONTROLS = ("trim_sign", *(f"m{k}" for k in range(7)), "swap", "cmp_short", "cmp_clk", "cmp_trim_sign",
            *(f"c{k}" for k in range(5)))
MONITORS = ("decide", "done", "fail")
STATIC = {*(f"Vb{k}" for k in range(7)), "Vbal"}

RESULT = re.compile(r"^trim_cosim result (.*)$", re.M)
RESULT_FIELDS = ("fail", "final", "trip_low", "trip_high", "cmp_code", "clocks")


class CosimError(RuntimeError):
    pass


# library

def build_library(folder):
    """The wrapper and trim_loop compiled by vlnggen into a library for d_cosim, and its CPU seconds."""
    build = folder / "cosim_library"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)

    # vlnggen names the library after the first source ending in .v, so the wrapper goes in under that name
    (build / "trim_cosim.v").symlink_to(WRAPPER)
    arguments = ["--", "-Wno-fatal", "--top-module", "trim_cosim", *(str(path) for path in RTL), "trim_cosim.v"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "vlnggen", *arguments], cwd=build, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (build / "vlnggen.log").write_text(log)

    # vlnggen quits with exit 0 on a failed build, so the library itself decides
    library = build / "trim_cosim.so"
    if done.returncode != 0 or "%Error" in log or not library.exists():
        raise CosimError(f"vlnggen did not build {library} (exit {done.returncode}), see {build / 'vlnggen.log'}")
    return library, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# deck

def latch_nodes(netlist_text, cell="strongarm"):
    """The comparator's regenerating pair: two nodes cross-coupled through drain and gate whose
    reset devices are gated by the cell's clk port. The SR latch after it is coupled the same way
    but is not reset by the clock."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if not found:
        raise CosimError(f"no subcircuit {cell} in the netlist")
    body = found.group(1).replace("\n+", " ")
    header = body.splitlines()[0].split()
    if "clk" not in header:
        raise CosimError(f"{cell} has no clk port")

    devices = []
    for line in body.splitlines()[1:]:
        fields = line.split()
        if len(fields) < 5:
            continue
        bare = fields[0][0] in "Nn"
        primitive = fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in ("nfet", "pfet")
        if bare or primitive:
            devices.append((fields[1], fields[2], fields[3]))
    reset = {node for drain, gate, source in devices if gate == "clk" for node in (drain, source)}
    coupled = {(drain, gate) for drain, gate, _ in devices if drain != gate}
    pairs = {frozenset(pair) for pair in coupled if pair[::-1] in coupled}
    pairs = [pair for pair in pairs if pair <= reset]
    if len(pairs) != 1:
        raise CosimError(f"{cell}: {len(pairs)} clock-reset cross-coupled pairs, expected one")
    return tuple(sorted(pairs[0]))


def deck(header, netlist_path, library, mismatch, latch, data_file, name):
    nodes = ["clkword", "rst_n", *CONTROLS, "cmp_out", "padp", "padn", *MONITORS]
    saved = " ".join([f"v({node})" for node in nodes] + [f"v({stage.COMPARATOR}.{node})" for node in latch])
    width = WORD_CLOCK / 2 - EDGE
    lines = [f"* continuous offset trim, {name}", *stage.includes(header, netlist_path), ""]
    lines += stage.netlist(mismatch)
    lines += ["", "* boost code and bal"]
    lines += [line for line in stage.controls(BOOST_CODE, bal=1) if line.split()[0] in STATIC]
    lines += stage.static_sources(1)
    lines += [
        "",
        "* word clock and reset",
        f"Vsrc_clkword src_clkword 0 PULSE(0 {{vdd}} {FIRST_RISE * 1e12:.0f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{width * 1e12:.0f}p {WORD_CLOCK * 1e12:.0f}p)",
        "Rsrc_clkword src_clkword clkword {100*rscale}",
        f"Vrst_n rst_n 0 PWL(0 0 {RELEASE * 1e12:.0f}p 0 {(RELEASE + EDGE) * 1e12:.0f}p {{vdd}})",
        "",
        "* trim_loop RTL",
        f"Asense [{' '.join(LOGIC_INPUTS)}] [{' '.join('d_' + node for node in LOGIC_INPUTS)}] cosim_sense",
        f".model cosim_sense adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={SENSE_DELAY * 1e12:.0f}p fall_delay={SENSE_DELAY * 1e12:.0f}p",
        f"Alogic [{' '.join('d_' + node for node in LOGIC_INPUTS)}] "
        f"[{' '.join('d_' + node for node in CONTROLS + MONITORS)}] cosim_logic",
        f".model cosim_logic d_cosim simulation=\"{library}\" delay={LOGIC_DELAY * 1e12:.0f}p",
        f"Adrive [{' '.join('d_' + node for node in CONTROLS)}] [{' '.join('src_' + node for node in CONTROLS)}] cosim_drive",
        f"Amonitor [{' '.join('d_' + node for node in MONITORS)}] [{' '.join(MONITORS)}] cosim_drive",
        f".model cosim_drive dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"t_rise={EDGE * 1e12:.0f}p t_fall={EDGE * 1e12:.0f}p",
        *(f"Rsrc_{node} src_{node} {node} {{100*rscale}}" for node in CONTROLS),
        "",
        ".options klu",
        ".control",
        f"save {saved}",
        f"tran 2p {STOP * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {data_file} {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# measurements

def rising(time, value, level):
    """Instants where value rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling(time, value, level):
    return rising(time, -np.asarray(value, dtype=float), -level)


def logic_levels(time, value, instants, vdd, name):
    """0 or 1 at each instant, failing on a level between 20% and 80% of vdd."""
    values = sample(time, value, instants)
    middle = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(middle):
        first = int(np.argmax(middle))
        raise CosimError(f"{name} is {values[first]:.3f} V at {instants[first] * 1e9:.3f} ns, no logic level")
    return (values > vdd / 2).astype(int)


def decision_edges(time, clock, decide, vdd):
    """Indices of the word clock rises at which trim_loop takes a decision, with every rise. decide is
    read half a word clock before each rise, where it has long settled."""
    rises = rising(time, clock, vdd / 2)
    rises = rises[rises > time[0] + WORD_CLOCK / 2]
    if rises.size < 2:
        raise CosimError("fewer than two word clock rises")
    high = logic_levels(time, decide, rises - WORD_CLOCK / 2, vdd, "decide")
    return np.nonzero(high)[0], rises


def rise_after(rises, instant, window):
    """The one rise within window after instant."""
    found = rises[(rises > instant) & (rises < instant + window)]
    if found.size != 1:
        raise CosimError(f"{found.size} cmp_clk rises within {window * 1e12:.0f} ps after {instant * 1e9:.3f} ns, expected one")
    return float(found[0])


def settling(time, pads, instants, window=SETTLE_WINDOW):
    """Change of the pad difference over the window before each instant, volts, its sign kept."""
    instants = np.asarray(instants, dtype=float)
    return sample(time, pads, instants) - sample(time, pads, instants - window)


def resolution(time, first, second, rises, falls, threshold):
    """Time from each rise to the two latch nodes lying threshold apart, within the high half."""
    time = np.asarray(time, dtype=float)
    apart = np.abs(np.asarray(first, dtype=float) - np.asarray(second, dtype=float))
    results = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise CosimError(f"cmp_clk never falls after its rise at {rise * 1e9:.3f} ns")
        if sample(time, apart, [rise])[0] >= threshold:
            raise CosimError(f"the latch nodes are still apart at the cmp_clk rise at {rise * 1e9:.3f} ns")
        found = rising(time, apart, threshold)
        found = found[(found > rise) & (found < later[0])]
        if found.size == 0:
            raise CosimError(f"the comparator is unresolved at the cmp_clk fall after {rise * 1e9:.3f} ns")
        results.append(found[0] - rise)
    return np.array(results)


def worst(values):
    """The value of largest magnitude, its sign kept."""
    values = list(values)
    if not values:
        raise CosimError("no samples to take a worst from")
    return max(values, key=abs)


def read_result(log):
    """Codes and clocks from the wrapper's one result line, as trim_loop holds them."""
    lines = RESULT.findall(log)
    if len(lines) != 1:
        raise CosimError(f"{len(lines)} result lines from the RTL in the log, expected one")
    result = {}
    for field in lines[0].split():
        key, _, value = field.partition("=")
        if key not in RESULT_FIELDS or key in result or not value.isdigit():
            raise CosimError(f"garbled result line {lines[0]!r}")
        result[key] = int(value)
    if set(result) != set(RESULT_FIELDS):
        raise CosimError(f"result line lacks {', '.join(sorted(set(RESULT_FIELDS) - set(result)))}")
    return result


def trial_state(bits):
    """(swap, cmp_short, comparator code, trim code) from the control levels, as trim.parse_request gives it."""
    trim_magnitude = sum(bits[f"m{k}"] << k for k in range(7))
    cmp_magnitude = sum(bits[f"c{k}"] << k for k in range(5))
    return (bits["swap"], bits["cmp_short"], cmp_magnitude if bits["cmp_trim_sign"] else -cmp_magnitude,
            trim_magnitude if bits["trim_sign"] else -trim_magnitude)


# the continuous trim

def samples(wave, vdd, latch):
    """Every counted comparator sample: its trial state, when it was applied and judged, the
    decision the RTL took, settling and resolution."""
    time = wave["time"]
    decisions, rises = decision_edges(time, wave["v(clkword)"], wave["v(decide)"], vdd)
    cmp_rises = rising(time, wave["v(cmp_clk)"], vdd / 2)
    cmp_falls = falling(time, wave["v(cmp_clk)"], vdd / 2)
    if decisions.size == 0:
        raise CosimError("trim_loop took no decision")
    if decisions[0] < 4:
        raise CosimError(f"a decision on word clock {decisions[0]}, before any trial code could be held")

    # the code goes out with a cmp_clk rise, is judged on the next and decided on the one after
    changes = np.array([rise_after(cmp_rises, rises[k - 4], WORD_CLOCK / 2) for k in decisions])
    judged = np.array([rise_after(cmp_rises, rises[k - 2], WORD_CLOCK / 2) for k in decisions])
    decided = rises[decisions]

    controls = [node for node in CONTROLS if node != "cmp_clk"]
    levels = {}
    for label, instants in (("applied", changes + WORD_CLOCK / 2), ("judged", judged), ("decided", decided - 10e-12)):
        levels[label] = {node: logic_levels(time, wave[f"v({node})"], instants, vdd, node) for node in controls}
    states = {label: [trial_state({node: int(levels[label][node][k]) for node in controls})
                      for k in range(decisions.size)] for label in levels}
    held = [states["applied"][k] == states["judged"][k] == states["decided"][k] for k in range(decisions.size)]

    pads = wave["v(padp)"] - wave["v(padn)"]
    first, second = (wave[f"v({stage.COMPARATOR}.{node})"] for node in latch)
    return {
        "states": states["judged"],
        "held": held,
        "changes": changes,
        "judged": judged,
        "decided": decided,
        "outputs": logic_levels(time, wave["v(cmp_out)"], decided, vdd, "cmp_out"),
        "settling": settling(time, pads, judged),
        "resolution": resolution(time, first, second, judged, cmp_falls, vdd / 2),
        "rises": rises,
    }


def word_clocks_to_done(wave, rises, vdd):
    """Word clocks from the rise that takes start to the one that raises done, both counted."""
    time = wave["time"]
    released = rising(time, wave["v(rst_n)"], vdd / 2)
    if released.size != 1:
        raise CosimError(f"rst_n rises {released.size} times")
    start = int(np.argmax(rises > released[0]))
    if rises[start] <= released[0]:
        raise CosimError("no word clock after reset")
    done = logic_levels(time, wave["v(done)"], rises[:-1] + WORD_CLOCK / 2, vdd, "done")
    if not done.any():
        raise CosimError(f"done never rose within {STOP * 1e9:.1f} ns")
    return int(np.argmax(done)) - start + 1


def continuous_trim(folder, header, netlist_path, library, mismatch, latch, vdd, name):
    data_file = f"{name}_cosim.txt"
    log, cpu = spice.run(deck(header, netlist_path, library, mismatch, latch, data_file, name), folder, f"{name}_cosim")
    wave = waveform.read_wrdata(folder / data_file)
    if wave["time"][-1] < STOP * 0.999:
        raise CosimError(f"the transient stopped at {wave['time'][-1] * 1e9:.2f} ns")
    result = read_result(log)
    measured = samples(wave, vdd, latch)
    measured["clocks"] = word_clocks_to_done(wave, measured["rises"], vdd)
    measured["cpu"] = cpu
    measured["simulated"] = wave["time"][-1]
    return result, measured


# the stepped trim of the same draw

def stepped_trim(runner, mismatch, name):
    """The offset bench's own trim, with each decision it simulated kept by its trial state."""
    decisions = {}
    decide = offset.decide

    def recorded(runner, mismatch, state, label):
        decision = decide(runner, mismatch, state, label)
        decisions[state] = decision[0]
        return decision

    offset.decide = recorded
    try:
        result = offset.stepped_trim(runner, mismatch, f"{name}_stepped")
    finally:
        offset.decide = decide
    return result, decisions


# as the offset bench lists them: pad sign, the search the comparator adds to, the DAC MSB's sign
WORST = ((1, "low", 1), (1, "high", -1), (-1, "low", -1), (-1, "high", 1))


def draw_names():
    worst = [f"worst_pad{'p' if pad > 0 else 'n'}_cmp_adds_{search}_msb_{'weak' if source > 0 else 'strong'}"
             for pad, search, source in WORST]
    return worst + [f"seed{seed}" for seed in offset.SEEDS]


def draw(runner, name):
    """The mismatch of one of the offset bench's draws, built as that bench builds it."""
    if name.startswith("seed"):
        return trim.seeded_draw(int(name[4:]))
    pad_sign, search, source_sign = WORST[draw_names().index(name)]
    _, driver_signs = offset.driver_term(runner)
    signs = offset.comparator_signs(runner)
    comparator_sign = pad_sign if search == "low" else -pad_sign
    return trim.worst_draw(pad_sign, signs, comparator_sign, driver_signs, source_sign)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draw", default=draw_names()[0], choices=draw_names(),
                        help="one of the offset bench's draws (default: its first worst-sign draw)")
    arguments = parser.parse_args()

    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    spice.init_file(folder)
    started = time.time()

    library, library_cpu = build_library(folder)
    latch = latch_nodes(netlist_path.read_text())

    runner = offset.Runner(folder, header, netlist_path, vdd)
    mismatch = draw(runner, arguments.draw)
    stepped, stepped_decisions = stepped_trim(runner, mismatch, arguments.draw)

    result, measured = continuous_trim(folder, header, netlist_path, library, mismatch, latch, vdd, arguments.draw)

    if result["clocks"] != measured["clocks"]:
        raise CosimError(f"the RTL counted {result['clocks']} word clocks to done, the waveforms {measured['clocks']}")

    # every counted sample against the stepped decision for the same controls
    unlike = 0
    for k, state in enumerate(measured["states"]):
        swap, cmp_short, cmp_code, trim_code = state
        output = int(measured["outputs"][k])
        reference = stepped_decisions.get(state)
        unlike += reference != output
        print(f"note: sample {k}: code applied {measured['changes'][k] * 1e9:.3f} ns, judged {measured['judged'][k] * 1e9:.3f} ns, "
              f"decided {measured['decided'][k] * 1e9:.3f} ns, swap {swap}, cmp_short {cmp_short}, "
              f"comparator code {cmp_code:+d}, trim code {trim_code:+d}, held {int(measured['held'][k])}, "
              f"cmp_out {output} (stepped {'none' if reference is None else reference}), "
              f"settling {measured['settling'][k] * 1e3:+.4f} mV, resolution {measured['resolution'][k] * 1e12:.1f} ps")
    print(f"note: draw {arguments.draw}, comparator latch nodes {' and '.join(latch)}, library {library}")

    codes = (("final", "trim_code", 7), ("trip_low", "trip_low_code", 7), ("trip_high", "trip_high_code", 7),
             ("cmp_code", "cmp_code", 5))
    for key, label, width in codes:
        print(f"cosim_{label} = {trim.signed(result[key], width)}")
        print(f"stepped_{label} = {trim.signed(stepped[key], width)}")
    print(f"cosim_trim_fail = {result['fail']}")
    print(f"stepped_trim_fail = {stepped['fail']}")
    agree = all(result[key] == stepped[key] for key in ("final", "trip_low", "trip_high", "cmp_code", "fail"))
    print(f"cosim_codes_agree = {int(agree)}")
    print(f"cosim_word_clocks = {measured['clocks']}")
    print(f"stepped_word_clocks = {stepped['clocks']}")
    print(f"cosim_settling_max_schematic_mv = {abs(worst(measured['settling'])) * 1e3:.4f}")
    print(f"cosim_resolution_max_schematic_ps = {worst(measured['resolution']) * 1e12:.1f}")
    print(f"cosim_code_age_min_schematic_ns = {min(measured['judged'] - measured['changes']) * 1e9:.3f}")
    print(f"cosim_decisions = {len(measured['states'])}")
    print(f"cosim_decisions_unlike_stepped = {unlike}")
    print(f"cosim_codes_not_held = {measured['held'].count(False)}")
    print(f"cosim_simulated_ns = {measured['simulated'] * 1e9:.1f}")
    print(f"cosim_cpu_seconds = {measured['cpu']:.1f}")
    print(f"stepped_cpu_seconds = {runner.cpu:.1f}")
    print(f"library_cpu_seconds = {library_cpu:.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    for k in range(len(measured["states"])):
        print(f"cosim_sample{k:02d}_settling_schematic_mv = {measured['settling'][k] * 1e3:.4f}")
        print(f"cosim_sample{k:02d}_resolution_schematic_ps = {measured['resolution'][k] * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (CosimError, trim.TrimError, MeasureError, stage.StageError, spice.SimulationError,
            waveform.WaveformError, OSError, ValueError, KeyError) as error:
        print(f"offset cosim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
