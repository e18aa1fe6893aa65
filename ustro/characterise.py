"""ngspice characterisation of the output path and the clock handovers for the lane model."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import csr_matrix
from scipy.sparse.linalg import lsqr

from ustro import spice, stage, waveform

ROOT = Path(__file__).resolve().parents[1]
CLOCK_TEMPLATE = ROOT / "benches" / "clock.sp"
OUTPUT_PATH = ROOT / "lane" / "tx_output.sp"
PARASITICS = ROOT / "cells" / "parasitics.inc"
# The clock bench runs the matched case, the worst-sign case and eight seeded draws. The model
# takes the first two, because the worst-sign case bounded every draw at every corner (2.68 to
# 3.94 ps against 2.53 to 3.48 ps in the clock bench of the CI run of 87a13f5, schematic), and the
# seeds cost four fifths of the deck.
CLOCK_BENCH_CASES = 10
MODEL_CLOCK_CASES = 2
# the offset sense as in mission: chopper straight, comparator clock low
IDLE_SENSE = ("swap", "cmp_short", "cmp_clk", "cmp_trim_sign", "c0", "c1", "c2", "c3", "c4")

UI = 40e-12
PERIOD = 4 * UI
CODES = range(8)
# the step decks, by the boost codes each one runs
STEP_DECKS = {"model_steps_low": range(0, 4), "model_steps_high": range(4, 8)}
LANES = 4

# A data step enters the mux on the handover into lane 0 (handover 3, from lane 3). The
# reference instant of an edge is that handover on the phases' ideal grid, where ck0 is
# half way up (40 ps times k plus half of the 20 ps edge).
EDGE_HANDOVER = 3
PHASE_HALF_RISE = 10e-12
# Six clock periods before the first step: with doubled wire loads three left the supply current
# still moving by 1.2% a period at ss.
RISE_PERIOD = 6
# 48 UI runs. At code 7 with slow passives the boost slices' own tail still moves the pads by
# about 1% of the swing 20 UI after an edge (ss_cold).
RUN_PERIODS = 12
RISE = RISE_PERIOD * PERIOD + PHASE_HALF_RISE
FALL = RISE + RUN_PERIODS * PERIOD
RECORD = RUN_PERIODS * PERIOD - 3 * UI
LEAD = 10e-12

# Edges after short runs. The boost slices and the pre-driver still carry the previous edges when
# an edge follows within a few UI, so such an edge is not the plain step. Lone pulses from a
# settled level, the first way of measuring it, overstate what is left of the earlier edges in a
# dense pattern, where nothing settles between edges: at ss, code 7, a model built on them read the
# pad eye of a PRBS7 run 23% low, and one fitted as below 3% high (4% high at code 4, 3% high at
# code 0; driver-stage runs of a PRBS7 and a seeded random record, schematic, design runs). So the
# deck sends a seeded random record after the plain fall, and each of its edges is taken as the
# plain transition plus a correction that depends on the run the edge ends (1, 2 or 3 UI, or 4 to
# 7 UI alike), fitted by least squares over the whole record. Runs of 8 UI or more take the plain
# transition, as in the model. The two polarities mirror each other within 0.5 mV in the deck,
# which holds no mismatch, so a falling edge takes the rising edge's correction upside down.
SHORT_RUNS = (1, 2, 3, 4, 5, 6, 7)
FITTED_RUNS = ((1,), (2,), (3,), (4, 5, 6, 7))
RANDOM_SEED = 7
RANDOM_BITS = 128
# each fitted class holds at least this many edges of the record
CLASS_EDGES_MIN = 4
FIRST_RANDOM_SLOT = (RISE_PERIOD + 2 * RUN_PERIODS) * LANES
# every correction spans 8 UI from its edge, and the record ends 8 UI after its last bit
AFTER_RECORD = 8 * UI - LEAD
FIT_STEP = 1e-12
STOP = (FIRST_RANDOM_SLOT + RANDOM_BITS + 8) * UI + PHASE_HALF_RISE


def random_record():
    """The seeded random bits that follow the plain fall."""
    return np.random.default_rng(RANDOM_SEED).integers(0, 2, RANDOM_BITS)


def step_bits():
    """Bit per UI slot of the step deck, slot n nominally handed to the mux at n UI."""
    bits = np.zeros(int(round((STOP - PHASE_HALF_RISE) / UI)), dtype=int)
    bits[RISE_PERIOD * LANES:(RISE_PERIOD + RUN_PERIODS) * LANES] = 1
    end = FIRST_RANDOM_SLOT + RANDOM_BITS
    bits[FIRST_RANDOM_SLOT:end] = random_record()
    bits[end:] = bits[end - 1]
    return bits


def edge_runs(bits):
    """Slot of every edge and the run of bits that it ends (the first edge's run from slot 0)."""
    edges = np.flatnonzero(np.diff(bits)) + 1
    return edges, np.diff(np.concatenate([[0], edges]))


# supply averages over two whole clock periods ahead of the first lane change
SUPPLY_WINDOWS = (UI / 2 + PERIOD * (RISE_PERIOD - 3), UI / 2 + PERIOD * (RISE_PERIOD - 2),
                  UI / 2 + PERIOD * (RISE_PERIOD - 1))
SUPPLY_SETTLED = 0.01

# lanes change 80 ps ahead of the middle of their own select window, well clear of it
LANE_CHANGE = -50e-12
LANE_EDGE = 15e-12

ADMITTANCE_FREQ = 5e9
BENCH_LINE_OHMS = 50.0
TRIM_MID = 64

CORNER_PARAMS = ("vdd", "rscale", "cscale", "wire")
HANDOVER_LINE = re.compile(r"^\s*((?:worst_|seed\d+_)?)mux_handover([0-3])_ps\s*=\s*(\S+)\s*$", re.M)


class CharacteriseError(ValueError):
    pass


@dataclass
class Steps:
    """Differential pad transitions into the bench's 50 ohm lines, one row per boost code."""
    tau: np.ndarray
    rising: np.ndarray
    falling: np.ndarray
    low: np.ndarray
    high: np.ndarray
    conductance: np.ndarray
    capacitance: np.ndarray
    supply_ma: np.ndarray
    # rising_after[code, k] is the rising transition of an edge that follows a falling edge by
    # runs[k] UI, on tau_after, and falling_after likewise. No runs leaves the plain steps alone.
    runs: tuple = ()
    tau_after: np.ndarray = None
    rising_after: np.ndarray = None
    falling_after: np.ndarray = None
    # relative move of the low and the high level over the last 2 UI before their edges, per code
    level_moves: np.ndarray = None


@dataclass
class Handovers:
    """mux_handover0..3 in ps within the period, per clock case (tag '' is matched)."""
    cases: dict = field(default_factory=dict)

    def matched(self):
        return self.cases[""]

    def worst(self):
        mismatch = {tag: values for tag, values in self.cases.items() if tag}
        if not mismatch:
            raise CharacteriseError("clock deck gave no mismatch case")
        tag = max(mismatch, key=lambda name: spacing_error(mismatch[name]))
        return tag, mismatch[tag]


def handover_errors(handovers):
    """Each handover's offset from an even 40 ps grid, in seconds, with the mean taken out.

    The clock deck gives each handover within its own 160 ps period, so the third can read
    20 ps where 180 ps is meant. Each is therefore taken modulo the period nearest its slot.
    """
    values = np.asarray(handovers, dtype=float) * 1e-12
    if values.shape != (LANES,) or not np.all(np.isfinite(values)):
        raise CharacteriseError(f"need four finite handovers, got {handovers}")
    error = values - values[0] - np.arange(LANES) * UI
    error = (error + PERIOD / 2) % PERIOD - PERIOD / 2
    if np.abs(error).max() > UI / 2:
        raise CharacteriseError(f"handovers {handovers} ps are not in lane order")
    return error - error.mean()


def spacing_error(handovers):
    """Largest departure of the four handover spacings from one UI, in ps."""
    error = handover_errors(handovers)
    spacing = np.diff(np.append(error, error[0]))
    return float(np.abs(spacing).max() * 1e12)


# output path

def _lane_drive():
    lines = ["* lanes from CMOS inverters sized like the output flop's 12 + 10 fin output stage"]
    bits = step_bits()
    for k in range(LANES):
        changes = [slot for slot in range(k + LANES, len(bits), LANES) if bits[slot] != bits[slot - LANES]]
        for name, inverted in ((f"d{k}", False), (f"db{k}", True)):
            # the inverter turns d high into a low lane
            level = [("{vdd}", "0")[int(bits[k]) ^ inverted]]
            points = [f"0 {level[0]}"]
            for slot in changes:
                start = slot * UI + LANE_CHANGE
                new = ("{vdd}", "0")[int(bits[slot]) ^ inverted]
                points += [f"{start * 1e12:.1f}p {level[-1]}", f"{(start + LANE_EDGE) * 1e12:.1f}p {new}"]
                level.append(new)
            lines.append(f"V{name} {name} 0 PWL({' '.join(points)})")
        lines.append(f"Xinv{k} d{k} l{k} vdd 0 lane_inverter")
        lines.append(f"Xinvb{k} db{k} l{k}b vdd 0 lane_inverter")
    return lines


def output_path(title, header, netlist):
    """Bias, select buffers, mux, pre-driver, driver, boost, DAC and pads into 50 ohm lines to vdd."""
    boost_bits = " ".join(f"b{k}" for k in range(7))
    trim_bits = " ".join(f"m{k}" for k in range(7))
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {stage.STAGE_PATH}",
        f".include {OUTPUT_PATH}",
        "",
        ".param boost_code=0 balance=0 trim_sign=0",
        ".param " + " ".join(f"trim_bit{k}=0" for k in range(7)),
        "",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "",
        *spice.BENCH_PHASES,
        "",
        ".subckt lane_inverter a y vdd vss",
        f".include {PARASITICS}",
        "Xp y a vdd vdd pfet nfin=10",
        "Xn y a vss vss nfet nfin=12",
        "Cw_y y vss {0.15f*wire}",
        ".ends lane_inverter",
        *_lane_drive(),
        "",
        "* controls",
        *[f"Vb{k} b{k} 0 {{boost_code > {k} ? vdd : 0}}" for k in range(7)],
        *[f"Vm{k} m{k} 0 {{trim_bit{k} * vdd}}" for k in range(7)],
        "Vtrim_sign trim_sign 0 {trim_sign * vdd}",
        "Vbal bal 0 {balance * vdd}",
        *[f"V{net} {net} 0 0" for net in IDLE_SENSE],
        "",
        "* the lane's own output path",
        f"Xout vdd 0 iref ck0 ck90 ck180 ck270 l0 l0b l1 l1b l2 l2b l3 l3b {boost_bits} trim_sign {trim_bits} "
        f"bal {' '.join(IDLE_SENSE)} cmp_out padp padn tx_output",
        "",
        *spice.BENCH_LOAD,
        "",
        "* differential probe for the pad admittance",
        "Iprobep 0 padp DC 0 AC 1",
        "Iproben padn 0 DC 0 AC 1",
    ]
    return lines


def step_deck(header, netlist, codes=CODES):
    """Each boost code in turn: pad admittance, then a rising and a falling data step after long runs."""
    early, middle, late = (f"{t * 1e12:.0f}p" for t in SUPPLY_WINDOWS)
    lines = [
        *output_path(f"* lane model: output path steps into 50 ohm lines, boost codes {codes[0]} to {codes[-1]}",
                     header, netlist),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "* KLU takes a quarter off the run, since the step pattern is long",
        "option klu",
        "save v(padp) v(padn) i(vdd)",
        f"let code = {codes[0]}",
        f"while code < {codes[-1] + 1}",
        "  alterparam boost_code = $&code",
        "  reset",
        "",
        "  * pad admittance per side, differential",
        f"  ac lin 1 {ADMITTANCE_FREQ:g} {ADMITTANCE_FREQ:g}",
        "  let yside = 2/(v(padp) - v(padn))",
        "  * the bench line's own 50 ohm is taken out, leaving the pad node",
        f"  let gside = real(yside) - {1 / BENCH_LINE_OHMS:g}",
        "  let cside = imag(yside)/(2*pi*frequency)",
        "  echo \"step_code = $&code\"",
        "  echo \"pad_conductance_s = $&gside\"",
        "  echo \"pad_capacitance_f = $&cside\"",
        "",
        "  * steps from the operating point",
        "  * A 2 ps ceiling moves the pad edges by 0.25 ps and the rest by under 0.4 mV against 1 ps,",
        "  * at 60% of the CPU. A 3 ps ceiling then lowered the model's eye by 0.2 to 1.3 mV against",
        "  * 2 ps at the four corners and at ss and ss_cold with wire = 2, changed no trained code or",
        "  * training time, and takes 22% fewer time points.",
        f"  tran 1p {STOP * 1e12:.0f}p 0 3p",
        "  let supply_early = 0",
        "  let supply_late = 0",
        f"  meas tran supply_early avg i(vdd) from={early} to={middle}",
        f"  meas tran supply_late avg i(vdd) from={middle} to={late}",
        "  let early_ma = -supply_early*1e3",
        "  let late_ma = -supply_late*1e3",
        "  echo \"supply_before_step_ma = $&early_ma $&late_ma\"",
        "  set file = step{$&code}.txt",
        "  wrdata $file v(padp) v(padn)",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point_deck(header, netlist):
    """Pad offsets with bal high at every boost code, and the DAC at plus and minus a mid code."""
    lines = [
        *output_path("* lane model: pad operating points with bal high", header, netlist),
        "",
        ".control",
        "alterparam balance = 1",
        "let code = 0",
        f"while code < {len(CODES)}",
        "  alterparam boost_code = $&code",
        "  reset",
        "  op",
        "  let offset_mv = (v(padp) - v(padn))*1e3",
        "  echo \"offset_code = $&code $&offset_mv\"",
        "  let code = code + 1",
        "end",
        "alterparam boost_code = 0",
        f"alterparam trim_bit{TRIM_MID.bit_length() - 1} = 1",
        "foreach sign 1 0",
        "  alterparam trim_sign = $sign",
        "  reset",
        "  op",
        "  let offset_mv = (v(padp) - v(padn))*1e3",
        f"  echo \"trim_sign_mid = $sign {TRIM_MID} $&offset_mv\"",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# readers

def _numbers(log, key, count):
    pattern = re.compile(rf"^\s*{re.escape(key)}\s*=\s*(.*)$", re.M)
    rows = []
    for found in pattern.finditer(log):
        fields = found.group(1).split()
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise CharacteriseError(f"garbled line for {key}: {found.group(0).strip()}") from None
        if len(values) != count or not all(np.isfinite(values)):
            raise CharacteriseError(f"garbled line for {key}: {found.group(0).strip()}")
        rows.append(values)
    return rows


def read_operating_points(log):
    """Pad offsets in mV per boost code (bal high) and the DAC's LSB at the pads in mV."""
    rows = _numbers(log, "offset_code", 2)
    codes = [int(row[0]) for row in rows]
    if codes != list(CODES):
        raise CharacteriseError(f"operating points for codes {codes}, need 0 to 7")
    offsets = np.array([row[1] for row in rows])
    trims = {int(row[0]): row for row in _numbers(log, "trim_sign_mid", 3)}
    if sorted(trims) != [0, 1]:
        raise CharacteriseError("DAC operating points missing from the log")
    for sign, row in trims.items():
        if int(row[1]) != TRIM_MID:
            raise CharacteriseError(f"DAC operating point at code {row[1]:g}, expected {TRIM_MID}")

    # trim_sign = 1 sinks from padp, so the pad difference must fall with it and rise without it
    down = (offsets[0] - trims[1][2]) / TRIM_MID
    up = (trims[0][2] - offsets[0]) / TRIM_MID
    if down <= 0 or up <= 0:
        raise CharacteriseError(f"DAC moves the pads the wrong way ({down:.3f} and {up:.3f} mV per LSB)")
    return offsets, float((down + up) / 2), float(down), float(up)


def read_steps(log, folder):
    """Rising and falling transitions per boost code from the step deck's log and wrdata files."""
    folder = Path(folder)
    codes = [int(row[0]) for row in _numbers(log, "step_code", 1)]
    if codes != list(CODES):
        raise CharacteriseError(f"step runs for codes {codes}, need 0 to 7")
    conductance = np.array([row[0] for row in _numbers(log, "pad_conductance_s", 1)])
    capacitance = np.array([row[0] for row in _numbers(log, "pad_capacitance_f", 1)])
    supply = np.array(_numbers(log, "supply_before_step_ma", 2))
    for name, values in (("pad conductance", conductance), ("pad capacitance", capacitance),
                         ("supply", supply)):
        if len(values) != len(CODES):
            raise CharacteriseError(f"{name} printed for {len(values)} codes, need {len(CODES)}")
    if np.any(supply <= 0):
        raise CharacteriseError("supply current before the step was not measured")
    drift = np.abs(supply[:, 1] - supply[:, 0]) / supply[:, 1]
    if np.any(drift > SUPPLY_SETTLED):
        raise CharacteriseError(f"supply current not settled before the step (drift {drift.max():.2%})")
    if np.any(capacitance <= 0) or np.any(conductance <= 0):
        raise CharacteriseError("pad admittance is not a positive conductance and capacitance")

    tau = np.arange(-LEAD, RECORD, 0.25e-12)
    tau_after = np.arange(-LEAD, AFTER_RECORD, 0.25e-12)
    rising, falling, low, high, rising_after, falling_after, moves = [], [], [], [], [], [], []
    for code in CODES:
        wave = waveform.read_wrdata(folder / f"step{code}.txt")
        for name in ("v(padp)", "v(padn)"):
            if name not in wave:
                raise waveform.WaveformError(f"step{code}.txt: no column {name}")
        if wave["time"][-1] < STOP * 0.999:
            raise CharacteriseError(f"step{code}.txt stops at {wave['time'][-1] * 1e12:.1f} ps")
        diff = wave["v(padp)"] - wave["v(padn)"]
        moves.append(level_moves(wave["time"], diff))
        r, f, v0, v1 = transitions(wave["time"], diff, tau)
        up, down = after_short_runs(wave["time"], diff, tau, r, f, tau_after)
        rising.append(r)
        falling.append(f)
        low.append(v0)
        high.append(v1)
        rising_after.append(up)
        falling_after.append(down)
    return Steps(tau, np.array(rising), np.array(falling), np.array(low), np.array(high),
                 conductance, capacitance, supply, SHORT_RUNS, tau_after, np.array(rising_after),
                 np.array(falling_after), np.array(moves))


def level_moves(time, diff):
    """Relative move of the low level before the rise and of the high level before the fall, over
    2 UI against the 2 UI before. The lanes change ahead of an edge's reference instant and the
    pads already feel it in the last 2 UI, so the spans stop there."""
    moves = []
    for edge in (RISE, FALL):
        last = _level(time, diff, edge - 4 * UI, edge - 2 * UI)
        before = _level(time, diff, edge - 6 * UI, edge - 4 * UI)
        if last == 0:
            raise CharacteriseError("a pad level of zero before an edge")
        moves.append(abs(last - before) / abs(last))
    return moves


def transitions(time, diff, tau):
    """Rising and falling transitions, each from its own settled level, on the grid tau after the edge."""
    before = 2 * UI
    low = _level(time, diff, RISE - before, RISE - LEAD)
    high = _level(time, diff, FALL - before, FALL - LEAD)
    if not high > low:
        raise CharacteriseError(f"the step does not rise ({low * 1e3:.1f} to {high * 1e3:.1f} mV)")
    rising = np.interp(RISE + tau, time, diff) - low
    falling = np.interp(FALL + tau, time, diff) - high
    return rising, falling, low, high


def after_short_runs(time, diff, tau, rising, falling, tau_after):
    """Transitions of edges that end a short run, rows following SHORT_RUNS, fitted over the record.

    The pads are taken as the settled high level, the plain fall and every later edge's plain
    transition, plus one correction per class of FITTED_RUNS for each edge that ends such a run
    (upside down for a falling edge) and a constant for what the plain fall left. The corrections
    are solved by least squares on a 1 ps grid over the record.
    """
    bits = step_bits()
    edges, runs = edge_runs(bits)
    swing = (rising[-1] - falling[-1]) / 2
    high = _level(time, diff, FALL - 2 * UI, FALL - LEAD)
    start = FIRST_RANDOM_SLOT * UI + PHASE_HALF_RISE - 2 * UI
    grid = np.arange(start, min(STOP, time[-1]), FIT_STEP)
    span = int(round((AFTER_RECORD + LEAD) / FIT_STEP))
    lead = int(round(LEAD / FIT_STEP))
    base = high + np.interp(grid - FALL, tau, falling, left=0.0, right=falling[-1])
    classes = {run: index for index, group in enumerate(FITTED_RUNS) for run in group}
    counts = np.zeros(len(FITTED_RUNS), dtype=int)
    rows, columns, signs = [], [], []
    for slot, run in zip(edges, runs):
        edge = slot * UI + PHASE_HALF_RISE
        if edge <= FALL + UI / 2:
            continue
        plain = rising if bits[slot] else falling
        base += np.interp(grid - edge, tau, plain, left=0.0, right=plain[-1])
        if run not in classes:
            continue
        counts[classes[run]] += 1
        first = int(round((edge - start) / FIT_STEP)) - lead
        index = np.arange(max(first, 0), min(first + span, len(grid)))
        rows.append(index)
        columns.append(classes[run] * span + index - first)
        signs.append(np.full(len(index), 1.0 if bits[slot] else -1.0))
    if np.any(counts < CLASS_EDGES_MIN):
        raise CharacteriseError(f"the random record holds {counts.tolist()} edges for runs {FITTED_RUNS},"
                                f" need {CLASS_EDGES_MIN} of each")
    # one more column for the level that the plain fall left
    rows.append(np.arange(len(grid)))
    columns.append(np.full(len(grid), len(FITTED_RUNS) * span))
    signs.append(np.ones(len(grid)))
    design = csr_matrix((np.concatenate(signs), (np.concatenate(rows), np.concatenate(columns))),
                        shape=(len(grid), len(FITTED_RUNS) * span + 1))
    measured = np.interp(grid, time, diff)
    solution = lsqr(design, measured - base, atol=1e-10, btol=1e-10, iter_lim=20000)[0]
    misfit = np.sqrt(np.mean((design @ solution + base - measured) ** 2))
    if not np.isfinite(misfit) or misfit > swing / 10:
        raise CharacteriseError(f"the record's edges do not fit their runs ({misfit * 1e3:.1f} mV rms"
                                f" against a swing of {2 * swing * 1e3:.1f} mV)")
    offsets = -LEAD + np.arange(span) * FIT_STEP
    corrections = [np.interp(tau_after, offsets, solution[index * span:(index + 1) * span])
                   for index in range(len(FITTED_RUNS))]
    rising_after = np.array([np.interp(tau_after, tau, rising) + corrections[classes[run]] for run in SHORT_RUNS])
    for run, row in zip(SHORT_RUNS, rising_after):
        # half the swing, since a short run's edge need not settle within its record
        if not row[-1] > swing / 2:
            raise CharacteriseError(f"the edge after a {run} UI run does not rise"
                                    f" ({row[-1] * 1e3:.1f} mV at the end of its record)")
    falling_after = np.array([np.interp(tau_after, tau, falling) - corrections[classes[run]] for run in SHORT_RUNS])
    return rising_after, falling_after


def extend_difference(tau_after, difference, tau):
    """A short-run edge less the plain one, carried from its own record onto the grid tau.

    Past the record the difference decays as the boost gates do, at the rate of the record's
    last third and no slower than the third itself, then bends to zero over the last fifth of tau.
    """
    difference = np.asarray(difference, dtype=float)
    third = len(tau_after) // 3
    early, late = np.mean(difference[-2 * third:-third]), np.mean(difference[-third:])
    span = tau_after[-third // 2] - tau_after[-third - third // 2]
    rate = 1.0 / span
    if early * late > 0 and abs(early) > abs(late):
        rate = max(np.log(early / late) / span, rate / 4)
    extended = np.interp(tau, tau_after, difference)
    beyond = tau > tau_after[-1]
    extended[beyond] = difference[-1] * np.exp(-(tau[beyond] - tau_after[-1]) * rate)
    start = tau[0] + 0.8 * (tau[-1] - tau[0])
    return extended * (1.0 - np.clip((tau - start) / (tau[-1] - start), 0.0, 1.0))


def _level(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise CharacteriseError(f"no samples between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# clock handovers

def clock_deck(template, header, netlist, cases=MODEL_CLOCK_CASES):
    """The clock bench's deck with the corner's header and netlist in place of its own includes,
    running its first `cases` offset cases."""
    lines = template.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CharacteriseError("clock deck has no title line")
    loops = [index for index, line in enumerate(lines) if line.strip() == f"while case < {CLOCK_BENCH_CASES}"]
    if len(loops) != 1:
        raise CharacteriseError(f"clock deck has no single loop over its {CLOCK_BENCH_CASES} offset cases")
    lines[loops[0]] = f"while case < {cases}"
    kept = [lines[0], f".include {header}", f".include {netlist}", f".include {PARASITICS}"]
    for line in lines[1:]:
        if line.strip().lower().startswith(".include"):
            continue
        if line.strip().lower().startswith(".param"):
            # the header sets the corner, and a later .param would win over it
            words = [word for word in line.split()[1:]
                     if word.split("=")[0].strip().lower() not in CORNER_PARAMS]
            if not words:
                continue
            line = ".param " + " ".join(words)
        kept.append(line)
    return "\n".join(kept) + "\n"


def read_handovers(log, seeds=8):
    """mux_handover0..3 per case: matched (no tag), worst_ and seed1_ to seedN_."""
    cases = {}
    for found in HANDOVER_LINE.finditer(log):
        tag, index, text = found.group(1), int(found.group(2)), found.group(3)
        try:
            value = float(text)
        except ValueError:
            raise CharacteriseError(f"garbled handover line: {found.group(0).strip()}") from None
        if not np.isfinite(value):
            raise CharacteriseError(f"handover is not finite: {found.group(0).strip()}")
        cases.setdefault(tag, {})[index] = value
    expected = ["", "worst_"] + [f"seed{n}_" for n in range(1, seeds + 1)]
    for tag in expected:
        if sorted(cases.get(tag, {})) != list(range(LANES)):
            raise CharacteriseError(f"clock deck is missing {tag or 'matched '}mux_handover lines")
    return Handovers({tag: [cases[tag][k] for k in range(LANES)] for tag in expected})


# whole characterisation

@dataclass
class Characterisation:
    steps: Steps
    offsets_mv: np.ndarray
    lsb_mv: float
    lsb_down_mv: float
    lsb_up_mv: float
    handovers: Handovers
    cpu_seconds: float


def characterise(folder, header, netlist, clock_template=CLOCK_TEMPLATE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = {"model_op": operating_point_deck(header, netlist),
             **{name: step_deck(header, netlist, codes) for name, codes in STEP_DECKS.items()},
             "model_clock": clock_deck(Path(clock_template).read_text(), header, netlist)}
    return _run(folder, decks)


def _run(folder, decks):
    # The decks are independent, so they run side by side, one ngspice thread and one folder
    # each, which takes the model stage from about 11 to about 4 minutes on free cores.
    folders = {name: folder / name for name in decks}
    for place in folders.values():
        place.mkdir(exist_ok=True)
        spice.init_file(place)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(spice.run, deck, folders[name], name) for name, deck in decks.items()}
        results = {name: run.result() for name, run in runs.items()}
    cpu = sum(seconds for _, seconds in results.values())

    offsets, lsb, down, up = read_operating_points(results["model_op"][0])
    for name, codes in STEP_DECKS.items():
        for code in codes:
            os.replace(folders[name] / f"step{code}.txt", folder / f"step{code}.txt")
    steps = read_steps("".join(results[name][0] for name in STEP_DECKS), folder)
    handovers = read_handovers(results["model_clock"][0], seeds=MODEL_CLOCK_CASES - 2)
    return Characterisation(steps, offsets, lsb, down, up, handovers, cpu)


