#!/usr/bin/env python3
"""Offset bench: the trim_loop RTL trims the transistor output stage through the chopper and the
StrongARM, draw by draw, and the mission offset is read at the code that it chose."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import spice, stage, trim  # noqa: E402
from ustro.boost import MeasureError  # noqa: E402

STEPPER = ROOT / "build" / "stepper" / "trim_stepper"

# trim settings as the bench runs them (DR5, DR11)
BOOST_CODE = 7
VOTES = 1
DIVIDER = 2
WORD_CLOCK = 1.28e-9
CMP_PERIOD = DIVIDER * WORD_CLOCK
CLOCK_RISE = 20e-12
CLOCK_EDGE = 20e-12
RESET_SHOWN = 150e-12

# ASAP7's BSIM-CMG can fail to converge at the first step or at the comparator's clock edge, and
# which solver settings get through depends on the draw and the corner (at ss_cold one decision
# stalled under KLU). A decision that stops on a too-small time step is run again with the next
# settings, finer steps first, and so is one whose operating point fell back to a transient op.
SETTINGS = (("klu", 4e-12), ("klu", 2e-12), ("sparse", 2e-12))

# With the comparator idle or in reset, its tail and the bank's drain nodes sit between leakages,
# and at ss_cold most operating points failed Newton, gmin and source stepping with 1e12 ohm shunts
# and fell back to a transient op that left the pads tens of mV off. 1 Gohm on every node settles
# them, and with a few fF on a node it acts over microseconds, far beyond a decision.
SHUNT = 1e9

# The mission run at the trimmed code gives only the headroom, the tail margin and the lowest pad.
# At 3 ps steps they moved by 0.7 mV and 0.1 mV at most against the stage deck's 2 ps at the four
# corners (signoff sim of the offset bench on the cells of 3f9361f), with fewer time points.
HEADROOM_STEP = 3e-12

# seeded draws
SEEDS = (7101, 7102, 7103, 7104, 7105, 7106, 7107, 7108)
# four of the twelve draws at a time, one ngspice thread each
DRAW_WORKERS = 4

# A decision transient first gives the comparator 500 ps to evaluate, less than the logic's half
# period, and ends once the reset half has precharged it. Only a decision still unresolved there
# is run again with the whole half period.
SHORT_EVALUATION = 500e-12
FULL_EVALUATION = CMP_PERIOD / 2

class Runner:
    """ngspice runs of one corner in one folder, with their CPU time."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cpu = 0.0
        self.runs = 0

    def run(self, text, name):
        log, seconds = spice.run(text, self.folder, name)
        self.cpu += seconds
        self.runs += 1
        return log

    def title(self, text):
        return [text, *stage.includes(self.header, self.netlist), ""]


# decks

def operating_points_deck(runner, mismatch, points, name):
    """One .control block of operating points; each point is (label, bit, trim code, bal)."""
    lines = runner.title(f"* offset bench operating points, {name}")
    lines += stage.netlist(mismatch, SHUNT) + stage.controls(BOOST_CODE) + stage.comparator_idle()
    lines += stage.static_sources(1)
    # At trimmed codes at ff some points needed more than the default 100 Newton iterations.
    lines += [".options itl1=1000", "", ".control"]
    high, low = runner.vdd, runner.vdd - stage.SOURCE_SWING
    for label, bit, trim_code, bal in points:
        sign, magnitude = stage.code_bits(trim_code, 7)
        lines += [f"alter vsrcp dc={high if bit else low:.4f}", f"alter vsrcn dc={low if bit else high:.4f}",
                  f"alter vtrim_sign dc={runner.vdd * sign:.4f}", f"alter vbal dc={runner.vdd * bal:.4f}"]
        lines += [f"alter vm{k} dc={runner.vdd * (magnitude >> k & 1):.4f}" for k in range(7)]
        # a failed op would leave the last one's vectors, so they go first
        lines += ["destroy all", "op", f"echo \"point {label} $&v(padp) $&v(padn)\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_points(runner, mismatch, points, name):
    log = runner.run(operating_points_deck(runner, mismatch, points, name), name)
    return trim.read_points(log, [point[0] for point in points])


def decision_deck(runner, mismatch, state, name, evaluation, settings=SETTINGS[0]):
    swap, cmp_short, cmp_code, trim_code = state
    fall = CLOCK_RISE + evaluation
    sample = fall + RESET_SHOWN
    width = evaluation - CLOCK_EDGE
    lines = runner.title(f"* offset bench decision, {name}")
    lines += stage.netlist(mismatch, SHUNT)
    lines += stage.controls(BOOST_CODE, trim_code, bal=1, swap=swap, cmp_short=cmp_short, cmp_code=cmp_code)
    lines += stage.static_sources(1)
    lines += [
        "* cmp_clk from the logic, one evaluation and the start of the reset half",
        f"Vsrc_cmp_clk src_cmp_clk 0 PULSE(0 {{vdd}} {CLOCK_RISE * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p "
        f"{CLOCK_EDGE * 1e12:.0f}p {width * 1e12:.0f}p {2 * (sample + CLOCK_RISE) * 1e12:.0f}p)",
        "Rsrc_cmp_clk src_cmp_clk cmp_clk {100*rscale}",
        "",
        f".tran 2p {(sample + 10e-12) * 1e12:.0f}p 0 {settings[1] * 1e12:.0f}p",
        f".options {settings[0]}",
        ".control",
        "run",
        "let out_fall = 1e30",
        "let out_sample = 1e30",
        f"meas tran out_fall find v(cmp_out) at={(fall - 10e-12) * 1e12:.0f}p",
        f"meas tran out_sample find v(cmp_out) at={sample * 1e12:.0f}p",
        "echo \"decision out_fall $&out_fall out_sample $&out_sample\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def evaluate(runner, mismatch, state, name, evaluation):
    for attempt, settings in enumerate(SETTINGS):
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            log = runner.run(decision_deck(runner, mismatch, state, label, evaluation, settings), label)
        except spice.SimulationError as error:
            if "too small" not in str(error).lower() or attempt == len(SETTINGS) - 1:
                raise
            continue
        try:
            trim.require_operating_point(log)
        except trim.TrimError:
            if attempt == len(SETTINGS) - 1:
                raise
            continue
        return trim.read_decision(log, runner.vdd)


def decide(runner, mismatch, state, name):
    """One comparator decision, with the whole half period only where 500 ps was not enough."""
    try:
        return evaluate(runner, mismatch, state, name, SHORT_EVALUATION), False
    except trim.Unresolved:
        return evaluate(runner, mismatch, state, f"{name}_full", FULL_EVALUATION), True


# the trim, stepped

def stepped_trim(runner, mismatch, name):
    """trim_loop makes every decision; each evaluation is one comparator transient from the pads
    settled at the controls that the RTL drives at that cmp_clk rise. The evaluation that the
    vote drops after a code change sees the same controls as the one it keeps, so it reuses
    that transient."""
    if not STEPPER.exists():
        raise trim.TrimError(f"{STEPPER} is missing: run make stepper")
    decisions = {}
    slow_decisions = 0
    stepper = subprocess.Popen([str(STEPPER), str(VOTES), str(DIVIDER)], stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        while True:
            line = stepper.stdout.readline()
            if not line:
                raise trim.TrimError(f"stepper ended early: {stepper.stderr.read().strip()}")
            if line.startswith("result"):
                result = trim.parse_result(line)
                break
            state = trim.parse_request(line)
            if state not in decisions:
                decisions[state], slow = decide(runner, mismatch, state, f"{name}_d{len(decisions)}")
                slow_decisions += slow
            stepper.stdin.write(f"{decisions[state]}\n")
            stepper.stdin.flush()
    except BaseException:
        stepper.kill()
        stepper.wait()
        raise
    stepper.stdin.close()
    if stepper.wait() != 0:
        raise trim.TrimError(f"stepper exited with {stepper.returncode}: {stepper.stderr.read().strip()}")
    result["transients"] = len(decisions)
    result["slow"] = slow_decisions
    return result


# comparator device signs at the corner

def comparator_signs(runner):
    """+1 for a hook whose +20 mV makes the comparator answer 1 with both inputs on one pad."""
    signs = {}
    for hook in stage.MISMATCH_HOOKS["strongarm"]:
        mismatch = {"strongarm": {hook: trim.SPREAD}}
        decision, _ = decide(runner, mismatch, (0, 1, 0, 0), f"sign_{hook}")
        signs[hook] = 1 if decision else -1
    return signs


def driver_term(runner):
    """Mission offset moved by the driver pair alone at +-20 mV (DR13), half the difference."""
    offsets = {}
    for sign in (1, -1):
        mismatch = {"driver_cml": {"dv_swp": sign * trim.SPREAD, "dv_swn": -sign * trim.SPREAD}}
        values = operating_points(runner, mismatch, [("one", 1, 0, 0), ("zero", 0, 0, 0)], f"driver_{'pos' if sign > 0 else 'neg'}")
        offsets[sign] = trim.mission_offset(values, "one", "zero")
    signs = {1: {"dv_swp": trim.SPREAD, "dv_swn": -trim.SPREAD}, -1: {"dv_swp": -trim.SPREAD, "dv_swn": trim.SPREAD}}
    # the pair's sign that moves padp up goes with a positive pad offset
    up = 1 if offsets[1] > offsets[-1] else -1
    return (offsets[1] - offsets[-1]) / 2, {1: signs[up], -1: signs[-up]}


# one draw

def run_draw(runner, name, mismatch, both_driver_signs=False):
    started = runner.cpu
    result = stepped_trim(runner, mismatch, name)
    final = trim.signed(result["final"])
    points = [("before_one", 1, 0, 0), ("before_zero", 0, 0, 0), ("after_one", 1, final, 0),
              ("after_zero", 0, final, 0), ("balanced", 1, final, 1)]
    values = operating_points(runner, mismatch, points, f"{name}_op")
    after = trim.mission_offset(values, "after_one", "after_zero")
    if both_driver_signs:
        # the driver's tail is off during trim, so the code holds for either sign of its pair
        reversed_values = operating_points(runner, trim.reversed_driver(mismatch), points[2:4], f"{name}_op_reversed")
        after = trim.worst_by_magnitude([after, trim.mission_offset(reversed_values, "after_one", "after_zero")])

    data_file = f"{name}_pattern.txt"
    text = stage.pattern_deck(runner.header, runner.netlist, runner.vdd, BOOST_CODE, final, data_file, mismatch,
                              f", {name}", max_step=HEADROOM_STEP, shunt=SHUNT)
    trim.require_operating_point(runner.run(text, f"{name}_pattern"))
    headroom = stage.measure(stage.load(runner.folder / data_file))

    return {
        "name": name,
        "before": trim.mission_offset(values, "before_one", "before_zero"),
        "after": after,
        "balanced": values["balanced"],
        "final": final,
        "trip_low": trim.signed(result["trip_low"]),
        "trip_high": trim.signed(result["trip_high"]),
        "cmp_code": trim.signed(result["cmp_code"], 5),
        "fail": result["fail"],
        "clocks": result["clocks"],
        "transients": result["transients"],
        "slow": result["slow"],
        "margin": headroom["margin"],
        "pad_low": headroom["pad_low"],
        "cpu": runner.cpu - started,
    }


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    spice.init_file(folder)
    runner = Runner(folder, header, netlist, vdd)
    started = time.time()

    term, driver_signs = driver_term(runner)
    signs = comparator_signs(runner)
    draws = []
    for pad_sign, search, source_sign in ((1, "low", 1), (1, "high", -1), (-1, "low", -1), (-1, "high", 1)):
        comparator_sign = pad_sign if search == "low" else -pad_sign
        name = f"worst_pad{'p' if pad_sign > 0 else 'n'}_cmp_adds_{search}_msb_{'weak' if source_sign > 0 else 'strong'}"
        draws.append((name, trim.worst_draw(pad_sign, signs, comparator_sign, driver_signs, source_sign), True))
    draws += [(f"seed{seed}", trim.seeded_draw(seed), False) for seed in SEEDS]

    # Draws are independent, so they run side by side, each with its own runner and file names.
    def one_draw(draw):
        name, mismatch, both_driver_signs = draw
        return run_draw(Runner(folder, header, netlist, vdd), name, mismatch, both_driver_signs)

    with ThreadPoolExecutor(max_workers=DRAW_WORKERS) as pool:
        results = list(pool.map(one_draw, draws))
    for result in results:
        print(f"note: {result['name']}: before {result['before'] * 1e3:+.2f} mV, comparator code {result['cmp_code']:+d}, "
              f"trips {result['trip_low']:+d} and {result['trip_high']:+d}, code {result['final']:+d}, "
              f"fail {result['fail']}, after {result['after'] * 1e3:+.3f} mV, balanced {result['balanced'] * 1e3:+.2f} mV, "
              f"tail margin {result['margin'] * 1e3:.1f} mV, lowest pad {result['pad_low']:.3f} V, "
              f"{result['clocks']} word clocks, {result['transients']} decision transients "
              f"({result['slow']} needing the whole half period), {result['cpu']:.1f} CPU s")

    for result in results:
        key = result["name"]
        print(f"{key}_offset_before_schematic_mv = {result['before'] * 1e3:.3f}")
        print(f"{key}_offset_after_schematic_mv = {result['after'] * 1e3:.3f}")
        print(f"{key}_offset_balanced_schematic_mv = {result['balanced'] * 1e3:.3f}")
        print(f"{key}_cmp_code = {result['cmp_code']}")
        print(f"{key}_trip_low_code = {result['trip_low']}")
        print(f"{key}_trip_high_code = {result['trip_high']}")
        print(f"{key}_trim_code = {result['final']}")

    print(f"offset_after_schematic_mv = {abs(trim.worst_by_magnitude(r['after'] for r in results)) * 1e3:.3f}")
    print(f"offset_before_schematic_mv = {abs(trim.worst_by_magnitude(r['before'] for r in results)) * 1e3:.3f}")
    print(f"offset_balanced_max_schematic_mv = {abs(trim.worst_by_magnitude(r['balanced'] for r in results)) * 1e3:.3f}")
    print(f"trim_fail_count = {sum(r['fail'] for r in results)}")
    print(f"trim_code_max = {max(abs(r['final']) for r in results)}")
    print(f"trip_code_max = {max(max(abs(r['trip_low']), abs(r['trip_high'])) for r in results)}")
    print(f"cmp_code_max = {max(abs(r['cmp_code']) for r in results)}")
    print(f"driver_term_schematic_mv = {abs(term) * 1e3:.3f}")
    print(f"trim_tail_margin_schematic_mv = {min(r['margin'] for r in results) * 1e3:.2f}")
    print(f"trim_pad_low_schematic_v = {min(r['pad_low'] for r in results):.4f}")
    print(f"trim_word_clocks = {max(r['clocks'] for r in results)}")
    print(f"draws = {len(results)}")
    print(f"offset_cpu_seconds = {runner.cpu + sum(r['cpu'] for r in results):.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, MeasureError, stage.StageError, spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
