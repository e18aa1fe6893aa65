#!/usr/bin/env python3
"""Model and lane benches: train on the lane model, then PRBS7 through the transistor lane at the trained codes."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import channel, characterise, harness, measure, plots, prbs, spice, supply_split, training, waveform  # noqa: E402
from ustro.supply_split import Block  # noqa: E402

UI = 40e-12
WORD = 16
WORD_PERIOD = WORD * UI
# At ss_cold with wire = 2 the boost slices' current still rose by 1.06% over one PRBS7 period
# from bit 80 (their gate common mode settles slowly), and by 0.70% from bit 112.
STARTUP_BITS = 112
PRBS_PERIOD = 127
SETTLED_DRIFT = 0.01
RESET_RELEASE = 410e-12
SUPPLY_RAMP = 100e-12
STEP = 2e-12

# Power by block. A CML block is booked by the current that its tails sink, on its vss pin,
# because the boost slices and the DAC sink theirs from the pads, whose pull-ups are the
# driver's back-termination and the modulator. The termination's current is thus inside the
# driver's, the boost's and the DAC's, and the bias reference inside the select block's. The
# CMOS tree and dividers are booked on their vddd pins. The pads are bare capacitors on vss and
# go with the driver, because every instance on a split rail must be in a block.
RAILS = ("vdd", "vddd", "vss")
LANE_BLOCKS = [
    Block("div2", "vddd", ("Xdiv1", "Xdiv2", "Xdiv3")),
    Block("tree", "vddd", ("Xtree",)),
]
OUTPUT_BLOCKS = [
    Block("select", "vss", ("Xbias", "Xsel0", "Xsel1", "Xsel2", "Xsel3"), sink=True),
    Block("mux", "vss", ("Xmux",), sink=True),
]
STAGE_BLOCKS = [
    Block("predriver", "vss", ("Xpre",), sink=True),
    Block("driver", "vss", ("Xdrv", "Xpadp", "Xpadn"), sink=True),
    Block("boost", "vss", ("Xboost",), sink=True),
    Block("trim", "vss", ("Xtrim",), sink=True),
    Block("offset_sense", "vss", ("Xchop", "Xcmp"), sink=True),
]
# each netlist, its blocks, the instance split further down, and that instance's path in the deck
SPLITS = (("tx_lane", LANE_BLOCKS, ("Xout",), "xlane"),
          ("tx_output", OUTPUT_BLOCKS, ("Xstage",), "xlane.xout"),
          ("tx_stage", STAGE_BLOCKS, (), "xlane.xout.xstage"))
# the tree's lanes where the 4:1 takes them, true then complement
MUX_INPUTS = [f"v(xlane.l{k}{side})" for k in range(measure.LANES) for side in ("", "b")]
SELECTS = [f"v(xlane.xout.s{k})" for k in range(measure.LANES)]
SENSES = [(block.name, supply_split.sense_vector(path, block)) for _, blocks, _, path in SPLITS for block in blocks]


def corner():
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "0.7")),
        "header": os.environ.get("SIGNOFF_HEADER"),
        "netlist": os.environ.get("SIGNOFF_NETLIST"),
        "folder": Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane")),
        "trace": ROOT / "channel" / "trace.sp",
        "trace_length": channel.LENGTH,
    }


def supplies():
    """The CML supply is steady from the start, so the bias begins at its operating point. The CMOS
    supplies ramp up from zero, because the latch loops of the tree have no DC operating point at
    ss_cold and ff."""
    ramp = SUPPLY_RAMP * 1e12
    return ["* supplies: CML and bias, CMOS tree and dividers, logic's output flops",
            "Vvdd vdd 0 {vdd}",
            f"Vvddd vddd 0 PWL(0 0 {ramp:.0f}p {{vdd}})",
            f"Vvdl vdl 0 PWL(0 0 {ramp:.0f}p {{vdd}})"]


def reset():
    # release 70 ps ahead of a ck0 rising edge, after the supplies are up
    t = RESET_RELEASE
    return ["* module reset",
            f"Vsrc_rstb src_rstb 0 PWL(0 0 {t * 1e12:.1f}p 0 {t * 1e12 + 20:.1f}p {{vdd}})",
            "Rsrc_rstb src_rstb rstb {100*rscale}"]


def static_controls(boost_code, trim_code):
    sign, magnitude = int(trim_code > 0), abs(trim_code)
    lines = [f"* trained boost code {boost_code} and trim code {trim_code:+d}, mission mode"]
    for k in range(7):
        lines.append(f"Vb{k} b{k} 0 {'{vdd}' if k < boost_code else '0'}")
        lines.append(f"Vm{k} m{k} 0 {'{vdd}' if magnitude >> k & 1 else '0'}")
    lines += [f"Vtrim_sign trim_sign 0 {'{vdd}' if sign else '0'}", "Vbal bal 0 0"]
    lines += ["* offset sense idle: chopper straight, comparator clock low, its trim at zero"]
    lines += [f"V{net} {net} 0 0" for net in characterise.IDLE_SENSE]
    return lines


def data_flops(bits, first_edge, vdd):
    """Kit flops on clk1g56 launch d[15:0]. Each D changes half a word period away from the flop's edge."""
    words = prbs.words(bits, WORD)
    lines = ["* logic output register, kit flops on their own supply"]
    for k in range(WORD):
        # DFFHQNx1 gives QN, so the D pattern is inverted
        levels = [0.0 if word >> k & 1 else vdd for word in words]
        points = [f"0 {levels[0]}"]
        for w in range(1, len(words)):
            if levels[w] != levels[w - 1]:
                change = (first_edge + (w - 0.5) * WORD_PERIOD) * 1e12
                points += [f"{change:.1f}p {levels[w - 1]}", f"{change + 15:.1f}p {levels[w]}"]
        lines.append(f"Vdin{k} din{k} 0 PWL({' '.join(points)})")
        lines.append(f"Xflop{k} clk1g56 din{k} d{k} vdl 0 DFFHQNx1_ASAP7_75t_L")
    return lines


# Newton, gmin and source stepping all fail at the lane's start at some corners, and then the
# transient op too. At ff the converted cells' operating point failed so under KLU and converged in
# dynamic gmin stepping on ngspice's own sparse solver, at about the same transient speed, so a lane
# whose operating point fails runs once more on that solver.
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated")


def transient(stop, data_file, vectors, solver="klu"):
    # The 2 ps print step is also the ceiling on ngspice's own step. ngspice has no maxstep option,
    # and the 1 ps one that stood here changed no figure at ss, so the ceiling is given in .tran.
    return [f".tran {STEP * 1e12:g}p {stop * 1e12:.1f}p 0 {STEP * 1e12:g}p",
            f".options {'klu ' if solver == 'klu' else ''}rshunt=1e12",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data_file} {vectors}",
            ".endc", ".end"]


def split_netlists(folder):
    """Copies of the lane, its output path and its output stage with each block's supply pin behind
    its own sense source."""
    copies = []
    for name, blocks, elsewhere, _ in SPLITS:
        source = ROOT / "lane" / f"{name}.sp"
        text = supply_split.split(source.read_text(), blocks, RAILS, elsewhere)
        copy = folder / f"{name}_split.sp"
        copy.write_text(f"* {name} from lane/{name}.sp, supply pins split by block for the lane bench\n" + text)
        copies.append(copy.name)
    return copies


def lane_deck(c, bits, edges, stop, boost_code, trim_code, solver="klu"):
    ports_d = " ".join(f"d{k}" for k in range(WORD))
    ports_b = " ".join(f"b{k}" for k in range(7))
    ports_m = " ".join(f"m{k}" for k in range(7))
    lines = [
        "* USTRO lane, PRBS7 through pads, trace and modulator",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f".include {ROOT}/lane/tree16to4.sp",
        *[f".include {copy}" for copy in split_netlists(c["folder"])],
        f".include {c['trace']}",
        ".include kitflops.sp",
        "",
        *supplies(),
        "Iref vdd iref 50u",
        *spice.BENCH_PHASES,
        *reset(),
        *static_controls(boost_code, trim_code),
        *data_flops(bits, edges[0], c["vdd"]),
        "",
        "* lane",
        f"Xlane vdd vddd 0 iref ck0 ck90 ck180 ck270 rstb {ports_d} clk1g56 clkword {ports_b} trim_sign {ports_m} bal {' '.join(characterise.IDLE_SENSE)} cmp_out padp padn tx_lane",
        "",
        "* trace and modulator, 50 ohm to vdd with 100 fF a side",
        "Xtrace_p padp modp 0 trace",
        "Xtrace_n padn modn 0 trace",
        "Vsense_termination vdd vdd_termination 0",
        "Rmod_p vdd_termination modp 50",
        "Cmod_p vdd_termination modp 100f",
        "Rmod_n vdd_termination modn 50",
        "Cmod_n vdd_termination modn 100f",
        "",
        *transient(stop, "wave.txt", " ".join(["v(modp) v(modn) i(vvdd) i(vvddd) i(vsense_termination)",
                                               "v(xlane.xout.vbn) v(clk1g56)",
                                               *MUX_INPUTS, *SELECTS,
                                               *[vector for _, vector in SENSES],
                                                *[f"i(vsrc_{phase})" for phase in spice.PHASES]]), solver),
    ]
    return "\n".join(lines) + "\n"


def divider_deck(c, stop):
    """The divider chain alone, to find when clk1g56 rises before the data are laid out."""
    lines = [
        "* USTRO lane divider timing",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f"Vvddd vddd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {{vdd}})",
        *spice.BENCH_PHASES,
        *reset(),
        "Xbuf0 ck0 lck0 vddd 0 ckbuf_cmos",
        "Xdiv1 lck0 rstb clk3g125 clk3g125b rst1 vddd 0 div2",
        "Xdiv2 clk3g125 rst1 clk1g56 clk1g56b rst2 vddd 0 div2",
        "Xdiv3 clk1g56 rst2 clkword clkwordb rst3 vddd 0 div2",
        "Cl1 clk1g56 0 8f",
        *transient(stop, "divider.txt", "v(clk1g56)"),
    ]
    return "\n".join(lines) + "\n"


def rising_edges(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def mux_input_lanes(wave):
    """Each lane's differential at the 4:1 inputs, lane 0 first."""
    missing = [vector for vector in MUX_INPUTS if vector not in wave]
    if missing:
        raise SystemExit(f"lane: the run wrote no {', '.join(missing)}, so the mux inputs can't be compared")
    return [wave[f"v(xlane.l{k})"] - wave[f"v(xlane.l{k}b)"] for k in range(measure.LANES)]


def model_stage(c):
    stage = training.model_stage(c["folder"] / "model", c["header"], c["netlist"], c["name"], c["vdd"],
                                 trace_length=c["trace_length"])
    for note in stage.notes:
        print(f"note: {note}")
    for name, value in stage.figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return stage


def transistor_lane(c, stage, simulated_bits, boost_code=None):
    """The whole lane at the trained codes, or at boost_code, compared with the bits sent and with the model."""
    folder = c["folder"]
    if boost_code is None:
        boost_code = stage.figures["boost_code_trained"]
    trim_code = stage.figures["trim_code_trained"]
    (folder / "kitflops.sp").write_text(spice.kit_cell("DFFHQNx1_ASAP7_75t_L"))
    cpu = 0.0

    # clk1g56 edges
    log, seconds = spice.run(divider_deck(c, 3e-9), folder, "divider")
    cpu += seconds
    divider = waveform.read_wrdata(folder / "divider.txt")
    edges = rising_edges(divider["time"], divider["v(clk1g56)"], c["vdd"] / 2)
    if len(edges) < 2:
        raise SystemExit("lane: clk1g56 never toggled in the divider run")
    period = np.diff(edges).mean()
    if abs(period - WORD_PERIOD) > 5e-12:
        raise SystemExit(f"lane: clk1g56 period is {period * 1e12:.1f} ps, not {WORD_PERIOD * 1e12:.0f} ps")

    # whole lane
    stop = simulated_bits * UI
    words_needed = int(np.ceil(stop / WORD_PERIOD)) + 2
    bits = prbs.prbs7(words_needed * WORD)
    try:
        log, seconds = spice.run(lane_deck(c, bits, edges, stop, boost_code, trim_code), folder, "lane")
    except spice.SimulationError as error:
        if not OPERATING_POINT_FAILED.search(str(error)):
            raise
        print("note: the lane's operating point failed under KLU, so the lane runs again on ngspice's own"
              " sparse solver; the CPU time of the failed operating point is not counted")
        log, seconds = spice.run(lane_deck(c, bits, edges, stop, boost_code, trim_code, "sparse"), folder, "lane")
    cpu += seconds
    wave = waveform.read_wrdata(folder / "wave.txt")
    t = wave["time"]
    if t[-1] < stop - STEP:
        raise SystemExit(f"lane: the transient stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    diff = wave["v(modp)"] - wave["v(modn)"]
    lanes = mux_input_lanes(wave)

    # compare and eye
    alignment = measure.align(t, diff, bits, UI, 0.0, STARTUP_BITS, 110)
    opening = measure.eye(t, diff, bits, UI, 0.0, alignment)

    settled = (alignment.first_slot * UI, (alignment.first_slot + alignment.compared) * UI)

    # Slot 0 of the mux inputs is sel_0's window, from the ck0 to the ck90 rising edge, each one
    # late by the select buffers' delay, so each lane is taken at the centre of its own window.
    nominal = [spice.phase_delay((k + 1) % measure.LANES) + spice.PHASE_EDGE / 2 for k in range(measure.LANES)]
    missing = [name for name in SELECTS if name not in wave]
    if missing:
        raise SystemExit(f"lane: the run wrote no {', '.join(missing)}, so the 4:1 windows can't be placed")
    delays = measure.handover_delays(t, [wave[name] for name in SELECTS], nominal, spice.PHASE_PERIOD, *settled)
    window_start = spice.phase_delay(0) + spice.PHASE_EDGE / 2 + float(np.mean(delays))
    mux_inputs = measure.align_lanes(t, lanes, bits, UI, window_start, STARTUP_BITS, 110)
    supply = -(wave["i(vvdd)"] + wave["i(vvddd)"])
    energy = measure.energy_per_bit(t, supply, c["vdd"], *settled, UI)

    # steady state: the first compared word against the word one PRBS7 period later
    first_word = (settled[0], settled[0] + WORD * UI)
    last_word = (first_word[0] + PRBS_PERIOD * UI, first_word[1] + PRBS_PERIOD * UI)
    if last_word[1] > settled[1] + 1e-15:
        raise SystemExit(f"lane: {alignment.compared} compared bits hold no word one PRBS7 period after the first")
    vbn = [measure.mean_over(t, wave["v(xlane.xout.vbn)"], *window) for window in (first_word, last_word)]
    current = [measure.mean_over(t, supply, *window) for window in (first_word, last_word)]
    cml = [measure.mean_over(t, -wave["i(vvdd)"], *window) for window in (first_word, last_word)]
    vbn_drift = measure.drift(*vbn)
    current_drift = measure.drift(*current)

    # power by block over the compared bits
    powers = supply_split.block_powers(t, {name: wave[vector] for name, vector in SENSES}, c["vdd"], *settled)
    total_power = c["vdd"] * measure.mean_over(t, supply, *settled)
    termination = c["vdd"] * measure.mean_over(t, wave["i(vsense_termination)"], *settled)

    # phase inputs over whole clock cycles
    # The ramped sources take back the energy stored on the inputs when they fall, so their v*i
    # is far below what a CMOS driver spends. That is vdd times the charge that enters a pin from
    # the start of its rising edge to the start of its falling edge, at 6.25 GHz.
    phase_period = spice.PHASE_PERIOD
    cycles = int(np.floor((settled[1] - settled[0]) / phase_period + 1e-9))
    clocked = (settled[0], settled[0] + cycles * phase_period)
    charge = {}
    for index, phase in enumerate(spice.PHASES):
        delivered = -wave[f"i(vsrc_{phase})"]
        high = (t - spice.phase_delay(index)) % phase_period < phase_period / 2
        charge[phase] = measure.mean_over(t, np.where(high, delivered, 0.0), *clocked) * phase_period
    cmos_drive = c["vdd"] * sum(charge.values()) / phase_period

    # the model over the same sent bits, codes and matched handovers
    first_bit = alignment.first_slot - alignment.latency_ui
    model_eye, model_alignment = stage.eye_over(bits, boost_code, first_bit, alignment.compared)
    model_error = abs(model_eye.height_v - opening.height_v) / opening.height_v

    plots.eye_diagram(t, diff, UI, 0.0, opening.phase_s, folder / "eye.png",
                      f"Transistor lane at {c['name']}, boost code {boost_code}, {alignment.compared} settled bits "
                      f"(schematic, lane bench)", settled_from=settled[0])

    print(f"vbn_first_word_schematic_v = {vbn[0]:.5f}")
    print(f"vbn_last_word_schematic_v = {vbn[1]:.5f}")
    print(f"supply_first_word_schematic_ma = {current[0] * 1e3:.4f}")
    print(f"supply_last_word_schematic_ma = {current[1] * 1e3:.4f}")
    print(f"cml_supply_first_word_schematic_ma = {cml[0] * 1e3:.4f}")
    print(f"cml_supply_last_word_schematic_ma = {cml[1] * 1e3:.4f}")
    print(f"vbn_drift_schematic_pct = {vbn_drift * 100:.3f}")
    print(f"supply_drift_schematic_pct = {current_drift * 100:.3f}")
    print(f"prbs_errors_schematic = {alignment.errors}")
    print(f"prbs_bits_schematic = {alignment.compared}")
    print(f"mux_input_errors_schematic = {mux_inputs.errors}")
    print(f"mux_input_bits_schematic = {mux_inputs.compared}")
    for k, errors in enumerate(mux_inputs.lane_errors):
        print(f"mux_input_lane{k}_errors_schematic = {errors}")
    print(f"mux_input_latency_schematic_ui = {mux_inputs.latency_ui}")
    for k, delay in enumerate(delays):
        print(f"handover{k}_delay_schematic_ps = {delay * 1e12:.2f}")
    print(f"mux_input_opening_schematic_mv = {mux_inputs.opening_v * 1e3:.1f}")
    print(f"eye_height_schematic_mv = {opening.height_v * 1e3:.2f}")
    print(f"eye_width_schematic_ui = {opening.width_ui:.3f}")
    print(f"energy_schematic_pj_per_bit = {energy * 1e12:.4f}")
    print(f"latency_schematic_ui = {alignment.latency_ui}")
    print(f"lane_boost_code = {boost_code}")
    print(f"lane_trim_code = {trim_code}")
    print(f"eye_height_model_matched_mv = {model_eye.height_v * 1e3:.2f}")
    print(f"model_prbs_errors = {model_alignment.errors}")
    print(f"model_eye_error_pct = {model_error * 100:.2f}")
    for name, power in powers.items():
        print(f"power_{name}_schematic_uw = {power * 1e6:.2f}")
    print(f"note: the modulator's termination carries {termination * 1e6:.2f} uW, which the driver, boost and trim "
          "lines already hold")
    print(f"power_blocks_sum_schematic_uw = {sum(powers.values()) * 1e6:.2f}")
    print(f"power_supply_schematic_uw = {total_power * 1e6:.2f}")
    print(f"phase_input_cmos_drive_schematic_uw = {cmos_drive * 1e6:.2f}")
    for phase in spice.PHASES:
        print(f"phase_input_charge_{phase}_fc = {charge[phase] * 1e15:.2f}")
    print(f"lane_cpu_seconds = {cpu:.1f}")
    supply_split.check_total(powers, total_power)
    if max(abs(vbn_drift), abs(current_drift)) > SETTLED_DRIFT:
        raise SystemExit(f"lane: not in steady state, vbn moved {vbn_drift:+.2%} and the supply current "
                         f"{current_drift:+.2%} between the first and the last compared words")


def stretch_trace(c, loaded_db):
    """Stretch the line until pads, line and modulator lose loaded_db at 12.5 GHz, ladder in the run folder."""
    length = channel.length_for_loaded_loss(loaded_db)
    c["trace_length"] = length
    c["trace"] = channel.write_netlist(c["folder"] / "trace.sp", length,
                                       f"python3 benches/lane.py --line-loss-db {loaded_db:g}")
    print(f"line_length_model_mm = {length * 1e3:.3f}")
    print(f"line_loss_model_db = {channel.line_loss_db(length):.3f}")
    print(f"loaded_loss_model_db = {channel.loaded_loss_db(length):.3f}")
    print(f"ladder_loss_model_db = {channel.ladder_loss_db(length):.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="stop after training on the model (the model bench)")
    # one word past the PRBS7 period, so the first and the last compared words carry the same bits
    parser.add_argument("--bits", type=int, default=STARTUP_BITS + PRBS_PERIOD + WORD + 3, help="simulated unit intervals")
    parser.add_argument("--line-loss-db", type=float,
                        help="stretch the trace until pads, line and modulator lose this much at 12.5 GHz")
    parser.add_argument("--boost-code", type=int, choices=range(8),
                        help="run the transistor lane at this boost code instead of the trained one")
    args = parser.parse_args()

    c = corner()
    if not c["header"] or not c["netlist"]:
        sys.exit("lane: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    c["folder"].mkdir(parents=True, exist_ok=True)
    spice.init_file(c["folder"])
    started = time.time()
    if args.line_loss_db is not None:
        stretch_trace(c, args.line_loss_db)

    stage = model_stage(c)
    if not args.model:
        transistor_lane(c, stage, args.bits, args.boost_code)
    print(f"wall_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (training.TrainingError, harness.HarnessError, spice.SimulationError, ValueError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
