"""The output stage as the driver and offset benches load it: the lane's own tx_stage (pre-driver,
driver, boost slices, trim DAC, pads, chopper and comparator), into the bench's 50 ohm lines. The
driver bench drives it through the lane's own tx_output (bias, select buffers and 4:1 mux) from
output flops on the local phases, and the offset bench from a mux-like source."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ustro import boost, spice, waveform
from ustro.boost import MeasureError

# data source as a mux output, 125 ohm like a CML load
SOURCE_SWING = 0.25

# long runs, then 1010 at the bit centres
UI = 40e-12
EDGE = 12e-12
# The pattern opens on ones from the operating point, which needs a few bits to shed what the
# simulator's tolerance left in it (up to 0.2% of the swing with a full-scale trim). With slow
# passives the pads still move by a fifth of their level nine bits after an edge (ss_cold, code 7).
# Through the mux the operating point has every select high, because the phases start low, and the
# pads at code 7 settle from it with a time constant near 2.3 bits (ss), so the lead run is 32 bits.
# Once the 1010 starts, the tail kicks pull the driver's tail gate and the bias line down. With the
# 4 kohm tail-gate diode and the 50 uA line they recovered with a time constant near 1.9 ns (47 bits
# at ss_cold with doubled wire loads) and the 1010 amplitude rose by a fifth before it was counted,
# so 208 bits were let pass. Both now recover within a few bits (the second half of the counted 1010
# moved by under 0.001% against the first at ss and ss_cold in the CI run of 87a13f5), so 48 bits
# are let pass and 32 counted. The last two bits are not counted either, because no edge follows
# them and the pads miss the next edge's feedthrough.
LEAD_RUN = 32
# the zeros reach AFTER_SKIP bits and a span past the edge before the lanes move for the next one
LONG_RUN = 44
TOGGLE_BITS = 82
SETTLE_BITS = 48
TAIL_BITS = 2
# levels and the supply are averaged over one clock period, which holds one bit of each lane
LONG_RUN_CENTRES = 4
# zeros after the 1010, whose level AFTER_SKIP bits after the burst's last edge is held against
# the level as far after the single edge that ends the lead run
AFTER_RUN = 36
AFTER_SKIP = 32
PATTERN = [1] * LEAD_RUN + [0] * LONG_RUN + [1, 0] * (TOGGLE_BITS // 2) + [0] * AFTER_RUN
TOGGLE_START = LEAD_RUN + LONG_RUN
BURST_END = TOGGLE_START + TOGGLE_BITS
COUNTED_END = BURST_END - TAIL_BITS
# the first bit enters on a handover into lane 0, where ck0 is half way up
START = 4 * UI + spice.PHASE_EDGE / 2
STOP = START + len(PATTERN) * UI + 4 * UI
# Through the mux, bit n of the pattern enters on the handover into lane n mod 4, at bit_start(n)
# on the phases' ideal grid. Lane k leaves its flop on the rising local phase one after its own
# (l0 on ck90 to l3 on ck0), 120 ps ahead of its window, as in tree16to4, and its D changes half a
# flop period before the phase edge that takes it.
LANES = 4
LANE_PHASES = ("ck90", "ck180", "ck270", "ck0")
LANE_CHANGE = -220e-12
LANE_EDGE = 20e-12
CAP_FREQ = 1e9
# Levels are read at bit centres. At ss a 2 ps ceiling moved every boost by 0.001 dB or less and
# the burst move by 0.0001% against 1 ps, at 60% of the CPU.
MAX_STEP = 2e-12
# resistance on every node of the output stage's decks (ohm); with the drain junctions in, some
# operating points at ff and ss_cold stall on the bias diode without it
SHUNT = 1e12

STAGE_PATH = Path(__file__).resolve().parents[1] / "lane" / "tx_stage.sp"
OUTPUT_PATH = STAGE_PATH.with_name("tx_output.sp")
SUPPLY = "i(vdd)"
SLICES = 7


@dataclass(frozen=True)
class Probes:
    """Saved vectors of a deck, by the path of its tx_stage instance and the nodes that feed it.
    lead_bits is how many bits ahead of a bit's start the deck's sources begin to move for it."""
    stage: str
    data: tuple
    lead_bits: int = 0

    @property
    def driver(self):
        return f"{self.stage}.xdrv"

    @property
    def tail(self):
        return f"v({self.driver}.tail)"

    @property
    def tail_vdssat(self):
        # signoff's netlist holds the primitives at its top level, so the tail device is xtail's ndevice
        return f"@n.{self.driver}.xtail.ndevice[vdssat]"

    @property
    def slices(self):
        """Each boost slice's shared source and the saturation voltage of its device on padp (xan)
        and padn (xap)."""
        boost_cc = f"{self.stage}.xboost"
        return [[f"v({boost_cc}.xslice{k}.s)", f"@n.{boost_cc}.xslice{k}.xan.ndevice[vdssat]",
                 f"@n.{boost_cc}.xslice{k}.xap.ndevice[vdssat]"] for k in range(SLICES)]

    @property
    def first_stage(self):
        """The pre-driver's first-stage output, between the mux-side input and the driver gates."""
        return (f"v({self.stage}.xpre.mp)", f"v({self.stage}.xpre.mn)")

    @property
    def gates(self):
        return (f"v({self.stage}.prep)", f"v({self.stage}.pren)")

    @property
    def saved(self):
        return ["v(padp)", "v(padn)", *self.gates, self.tail, self.tail_vdssat, SUPPLY, *self.data,
                *self.first_stage, *(vector for vectors in self.slices for vector in vectors)]


# instance paths inside a bench deck: tx_stage alone behind the mux-like source, or inside tx_output
STAGE = "xstage"
STAND_IN = Probes(STAGE, ("v(datap)", "v(datan)"))
# A lane changes up to 220 ps ahead of its window, and the off branch's gate kicks the mux output
# then, so levels and the supply are read before that.
THROUGH_MUX = Probes(f"xout.{STAGE}", ("v(xout.muxp)", "v(xout.muxn)"), lead_bits=6)
DRIVER = STAND_IN.driver
COMPARATOR = f"{STAGE}.xcmp"
FIRST_STAGE = list(STAND_IN.first_stage)
# largest relative move between the last bits of a run (or the two halves of the counted 1010)
# and the bits before them, 0.02 dB; at reltol 1e-3 the levels themselves are good to about 0.1%
SETTLED = 0.0025

# delvtrand hooks of each cell, and the prefix that makes them parameters of tx_stage
# (dv_swp of driver_cml is dv_drv_swp)
MISMATCH_HOOKS = {
    "predrv_cml": ["dv_in1p", "dv_in1n", "dv_in2p", "dv_in2n"],
    "driver_cml": ["dv_swp", "dv_swn"],
    "boost_cc": [f"dv_{side}{k}" for k in range(7) for side in "pn"],
    "trim_dac": ["dv_signp", "dv_signn"] + [f"dv_src{k}" for k in range(7)],
    "strongarm": ["dv_inp", "dv_inn", "dv_nlatp", "dv_nlatn", "dv_platp", "dv_platn", "dv_steerp", "dv_steern"],
}
STAGE_PREFIXES = {"predrv_cml": "pre", "driver_cml": "drv", "boost_cc": "boost", "trim_dac": "dac", "strongarm": "cmp"}


class StageError(ValueError):
    pass


def stage_parameter(cell, hook):
    """tx_stage's parameter for one cell's delvtrand hook."""
    return f"dv_{STAGE_PREFIXES[cell]}_{hook.removeprefix('dv_')}"


def stage_parameters(mismatch):
    """Every delvtrand value of a draw as tx_stage parameters, volts, by parameter name."""
    mismatch = mismatch or {}
    unknown = sorted(set(mismatch) - set(MISMATCH_HOOKS))
    if unknown:
        raise StageError(f"tx_stage holds no cell {', '.join(unknown)} with mismatch hooks")
    parameters = {}
    for cell, values in mismatch.items():
        wrong = sorted(set(values) - set(MISMATCH_HOOKS[cell]))
        if wrong:
            raise StageError(f"{cell} has no mismatch hook {', '.join(wrong)}")
        parameters.update({stage_parameter(cell, hook): value for hook, value in values.items()})
    return parameters


def includes(header, netlist_path, through_mux=False):
    """The corner's header, the cells, tx_stage and, through_mux, tx_output."""
    return [f".include {header}", f".include {netlist_path}", f".include {STAGE_PATH}",
            *([f".include {OUTPUT_PATH}"] if through_mux else [])]


def netlist(mismatch=None, shunt=SHUNT):
    """Every block between the data source and the bench load. Control nets (b0..b6, trim_sign,
    m0..m6, bal, swap, cmp_short, cmp_clk, cmp_trim_sign, c0..c4) and the data source nodes
    srcp and srcn are the caller's. shunt is the resistance on every node (ohm), said once here."""
    parameters = [f"{name}={value * 1e3:.4f}m" for name, value in sorted(stage_parameters(mismatch).items())]
    return [
        "* supply and bias",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "Xbias iref vbn vdd 0 bias",
        "",
        "* mux-like source impedance",
        "Rsp srcp datap {125*rscale}",
        "Rsn srcn datan {125*rscale}",
        "",
        "* output stage and offset sense, a logic input on cmp_out",
        f"{STAGE.capitalize()} datap datan bal b0 b1 b2 b3 b4 b5 b6 trim_sign m0 m1 m2 m3 m4 m5 m6",
        "+ swap cmp_short cmp_clk cmp_trim_sign c0 c1 c2 c3 c4 cmp_out padp padn vbn vdd 0 tx_stage",
        *(f"+ {' '.join(parameters[k:k + 6])}" for k in range(0, len(parameters), 6)),
        "Ccmp_out cmp_out 0 1f",
        "",
        *spice.BENCH_LOAD,
        "",
        "* a shunt on every node (see SHUNT)",
        f".options rshunt={shunt:g}",
    ]


def mux_netlist(shunt=SHUNT):
    """tx_output as tx_lane wires it, with its lanes from output flops clocked through the tree's
    local phase buffers, into the bench load. The CMOS cells run on vddd, so i(vdd) is the CML
    supply alone. Control nets are the caller's, the lane data sources too (lane_sources)."""
    lines = [
        "* supplies and bias reference",
        "Vdd vdd 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Iref vdd iref 50u",
        "",
        *spice.BENCH_PHASES,
        "",
        "* local phase buffers and output flops as in tree16to4",
    ]
    for phase in spice.PHASES:
        lines.append(f"Xbuf{phase[2:]} {phase} l{phase} vddd 0 ckbuf_cmos")
    for lane, phase in enumerate(LANE_PHASES):
        lines += [f"Xsharp{lane} lane{lane} buffered{lane} vddd 0 databuf",
                  f"Xflop{lane} buffered{lane} l{phase} l{lane} l{lane}b vddd 0 outflop"]
    lanes = " ".join(f"l{lane} l{lane}b" for lane in range(LANES))
    return [
        *lines,
        "",
        "* select buffers, 4:1 mux, output stage and offset sense, a logic input on cmp_out",
        f"Xout vdd 0 iref {' '.join(spice.PHASES)} {lanes}",
        "+ b0 b1 b2 b3 b4 b5 b6 trim_sign m0 m1 m2 m3 m4 m5 m6 bal swap cmp_short cmp_clk",
        "+ cmp_trim_sign c0 c1 c2 c3 c4 cmp_out padp padn tx_output",
        "Ccmp_out cmp_out 0 1f",
        "",
        *spice.BENCH_LOAD,
        "",
        "* a shunt on every node (see SHUNT)",
        f".options rshunt={shunt:g}",
    ]


def code_bits(code, width):
    """Sign and magnitude of a signed code; sign 1 for a positive code."""
    if abs(code) >= 1 << width:
        raise StageError(f"code {code} is outside {width} magnitude bits")
    return int(code > 0), abs(code)


def controls(boost_code=0, trim_code=0, bal=0, swap=0, cmp_short=0, cmp_code=0):
    """DC sources for every control net, each named V<net> so a .control block can alter it."""
    if not 0 <= boost_code <= 7:
        raise StageError(f"boost code {boost_code} is outside 0..7")
    trim_sign, trim_magnitude = code_bits(trim_code, 7)
    cmp_sign, cmp_magnitude = code_bits(cmp_code, 5)
    level = {0: "0", 1: "{vdd}"}
    lines = ["* controls"]
    lines += [f"Vb{k} b{k} 0 {level[int(k < boost_code)]}" for k in range(7)]
    lines += [f"Vtrim_sign trim_sign 0 {level[trim_sign]}"]
    lines += [f"Vm{k} m{k} 0 {level[trim_magnitude >> k & 1]}" for k in range(7)]
    lines += [f"Vbal bal 0 {level[bal]}", f"Vswap swap 0 {level[swap]}", f"Vcmp_short cmp_short 0 {level[cmp_short]}"]
    lines += [f"Vcmp_trim_sign cmp_trim_sign 0 {level[cmp_sign]}"]
    lines += [f"Vc{k} c{k} 0 {level[cmp_magnitude >> k & 1]}" for k in range(5)]
    return lines


# pattern and instants

def bit_start(index, start=START):
    return start + index * UI


def toggle_edges(start=START):
    return [bit_start(n, start) for n in range(TOGGLE_START + SETTLE_BITS, COUNTED_END)]


def toggle_centres(delay, start=START):
    indices = np.arange(TOGGLE_START + SETTLE_BITS, COUNTED_END)
    return bit_start(indices, start) + delay + UI / 2, np.array(PATTERN)[indices]


def long_run_centres(delay, start=START, lead_bits=0):
    ends = [LEAD_RUN - lead_bits, LEAD_RUN + LONG_RUN - lead_bits]
    indices = np.concatenate([np.arange(end - LONG_RUN_CENTRES, end) for end in ends])
    return bit_start(indices, start) + delay + UI / 2, np.array(PATTERN)[indices]


def run_windows(start=START, lead_bits=0):
    """For each run, spans of LONG_RUN_CENTRES bits that end where the source starts its next
    edge (lead_bits ahead of it), and the span before that. The supply and the pads (through the
    driver's overlap) move as soon as the source does, so the spans stop there rather than at a
    pad crossing."""
    windows = {}
    span = LONG_RUN_CENTRES * UI
    for name, end in (("one", LEAD_RUN), ("zero", LEAD_RUN + LONG_RUN)):
        last = bit_start(end - lead_bits, start) - EDGE / 2
        windows[name] = ((last - 2 * span, last - span), (last - span, last))
    return windows


def pattern_sources(vdd, start=START):
    """Differential PWL pair for the pattern with real edges, at srcp and srcn."""
    levels = {"srcp": {1: vdd, 0: vdd - SOURCE_SWING}, "srcn": {1: vdd - SOURCE_SWING, 0: vdd}}
    lines = []
    for node, level in levels.items():
        points = [(0.0, level[PATTERN[0]])]
        for n in range(1, len(PATTERN)):
            if PATTERN[n] != PATTERN[n - 1]:
                edge = bit_start(n, start) - EDGE / 2
                points.append((edge, level[PATTERN[n - 1]]))
                points.append((edge + EDGE, level[PATTERN[n]]))
        text = " ".join(f"{time * 1e12:.2f}p {value:.4f}" for time, value in points)
        lines.append(f"V{node} {node} 0 PWL({text})")
    return lines


def lane_sources(vdd, start=START):
    """Each lane's pattern bits at its data buffer, with real edges through 100 ohm. The lead bit
    stands before the pattern and the last bit after it."""
    lines = ["* lane data, 20 ps edges through 100 ohm"]
    for lane in range(LANES):
        bits = PATTERN[lane::LANES]
        points = [(0.0, bits[0])]
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                change = bit_start(lane + k * LANES, start) + LANE_CHANGE
                points += [(change, bits[k - 1]), (change + LANE_EDGE, bits[k])]
        text = " ".join(f"{time * 1e12:.2f}p {bit * vdd:.4f}" for time, bit in points)
        lines += [f"Vsrc_lane{lane} src_lane{lane} 0 PWL({text})",
                  f"Rsrc_lane{lane} src_lane{lane} lane{lane} {{100*rscale}}"]
    return lines


def static_sources(bit):
    """The data source held at one level, as a long run."""
    high, low = "{vdd}", "{vdd-%g}" % SOURCE_SWING
    return [f"Vsrcp srcp 0 {high if bit else low}", f"Vsrcn srcn 0 {low if bit else high}"]


def comparator_idle():
    return ["* comparator clock held low, as in mission", "Vcmp_clk cmp_clk 0 0"]


def pattern_deck(header, netlist_path, vdd, boost_code, trim_code, data_file, mismatch=None, title="",
                 max_step=MAX_STEP, shunt=SHUNT, through_mux=False):
    """The 1010-after-long-runs transient of the driver bench. through_mux drives tx_stage through tx_output
    from the lane flops, which hold no mismatch hooks; otherwise the mux-like source drives it."""
    if through_mux and mismatch:
        raise StageError("the deck through the mux takes no mismatch draw")
    probes = THROUGH_MUX if through_mux else STAND_IN
    saved = " ".join(probes.saved)
    path = mux_netlist(shunt) + lane_sources(vdd) if through_mux else netlist(mismatch, shunt) + pattern_sources(vdd)
    lines = [
        f"* output stage pattern{title}, boost code {boost_code}, trim code {trim_code:+d}",
        *includes(header, netlist_path, through_mux),
        "",
        *path,
        *controls(boost_code, trim_code),
        *comparator_idle(),
        "* with a full-scale trim at ss_cold the default 100 Newton iterations fell back to a",
        "* transient op, which leaves the bias to settle during the first run",
        ".options itl1=1000",
        "",
        ".control",
        f"save {saved}",
        f"tran 1p {STOP * 1e12:.0f}p 0 {max_step * 1e12:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {data_file} {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cap_deck(header, netlist_path, boost_code=0):
    """The pad node's capacitance at CAP_FREQ from a current probe, with the data source held at a
    one. The mux-like source stands in, because an operating point with the lane flops' floating
    slave nodes failed at ss_cold at 0.735 V, and the pad node does not see the source."""
    return "\n".join([
        f"* pad node capacitance, boost code {boost_code}",
        *includes(header, netlist_path),
        "",
        *netlist(),
        *controls(boost_code, 0),
        *comparator_idle(),
        *static_sources(1),
        "Iprobe 0 padp DC 0 AC 1",
        ".options itl1=1000",
        "",
        ".control",
        f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
        "let cpad = imag(1/v(padp))/(2*pi*frequency)",
        "print cpad",
        ".endc",
        ".end",
        "",
    ])


# The pre-driver's stages around their crossing point, where the second stage's gain and so the
# Miller load on the first stage's output are largest
POLE_FREQUENCIES = (1e8, 2e11)
POLE_POINTS = 200


def pole_deck(header, netlist_path, data_file, boost_code=7):
    """Both data sources at the middle of their swing with a differential AC drive, for the
    transfer from the mux-side input to the first stage's output and on to the driver gates."""
    mid = "{vdd-%g}" % (SOURCE_SWING / 2)
    lines = [
        f"* pre-driver poles at the crossing point, boost code {boost_code}",
        *includes(header, netlist_path),
        "",
        *netlist(),
        *controls(boost_code, 0),
        *comparator_idle(),
        f"Vsrcp srcp 0 {mid} AC 0.5",
        f"Vsrcn srcn 0 {mid} AC -0.5",
        ".options itl1=1000",
        "",
        ".control",
        f"ac dec {POLE_POINTS // 3} {POLE_FREQUENCIES[0]:g} {POLE_FREQUENCIES[1]:g}",
        f"let first = ({FIRST_STAGE[0]} - {FIRST_STAGE[1]}) / (v(datap) - v(datan))",
        f"let second = (v({STAGE}.prep) - v({STAGE}.pren)) / ({FIRST_STAGE[0]} - {FIRST_STAGE[1]})",
        "let first_mag = mag(first)",
        "let second_mag = mag(second)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {data_file} first_mag second_mag",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pole_time_constant(frequency, magnitude):
    """1/(2 pi f) at the frequency where the magnitude first falls 3 dB under its value at the
    lowest frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasureError("a pole needs a magnitude at each of at least two frequencies")
    if not (np.all(np.isfinite(magnitude)) and np.all(np.diff(frequency) > 0) and magnitude[0] > 0):
        raise MeasureError("a pole needs finite magnitudes over rising frequencies")
    target = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise MeasureError("the magnitude never falls 3 dB within the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("the magnitude is already 3 dB down at the lowest frequency")
    fraction = (magnitude[k - 1] - target) / (magnitude[k - 1] - magnitude[k])
    log_f = np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    return float(1 / (2 * np.pi * np.exp(log_f)))


def load(data_file, probes=STAND_IN):
    wave = waveform.read_wrdata(data_file)
    missing = [name for name in probes.saved if name not in wave]
    if missing:
        raise MeasureError(f"{data_file.name}: no column {', '.join(missing)}")
    if wave["time"][-1] < STOP * 0.999:
        raise MeasureError(f"{data_file.name}: transient stopped at {wave['time'][-1] * 1e12:.1f} ps")
    return wave


def toggle_mean(time, value, start=START):
    """Time average of value over the 1010 part of the pattern, after its settling bits."""
    return window_mean(time, value, bit_start(TOGGLE_START + SETTLE_BITS, start), bit_start(COUNTED_END, start))


def window_mean(time, value, first, last):
    inside = (time >= first) & (time <= last)
    if inside.sum() < 2 or time[0] > first or time[-1] < last:
        raise MeasureError(f"the waveform does not cover {first * 1e12:.0f} to {last * 1e12:.0f} ps")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def relative_move(before, after):
    if not (np.isfinite(before) and np.isfinite(after)) or after == 0:
        raise MeasureError("settling of a zero or non-finite level")
    return abs(after - before) / abs(after)


def burst_windows(start=START):
    """Spans of LONG_RUN_CENTRES bits, AFTER_SKIP bits after the 1010's last falling edge and the
    same distance after the falling edge that ends the lead run of ones."""
    span = LONG_RUN_CENTRES * UI
    after_burst = bit_start(BURST_END - 1 + AFTER_SKIP, start)
    after_edge = bit_start(LEAD_RUN + AFTER_SKIP, start)
    return (after_burst, after_burst + span), (after_edge, after_edge + span)


def burst_move(wave, lead_bits=0):
    """Relative move of the pads' zero level after the 1010 against the zero level the same
    number of bits after a single edge, as a share of the long-run amplitude. Both follow a falling
    edge, so the step response itself cancels and what is left is the bias that the burst's edges
    pulled away, still recovering."""
    time = wave["time"]
    pads = wave["v(padp)"] - wave["v(padn)"]
    windows = run_windows(lead_bits=lead_bits)
    one, zero = (window_mean(time, pads, *windows[name][1]) for name in ("one", "zero"))
    amplitude = (one - zero) / 2
    if not amplitude > 0:
        raise MeasureError("the long runs do not swing the pads the right way")
    after_burst, after_edge = (window_mean(time, pads, *span) for span in burst_windows())
    return abs(after_burst - after_edge) / amplitude


def worst_burst_move(results):
    """Largest burst move over the runs of a bench, with the run it came from."""
    if not results:
        raise MeasureError("no runs to take the burst move from")
    moves = {label: result["burst_move"] for label, result in results.items()}
    bad = [label for label, move in moves.items() if not np.isfinite(move) or move < 0]
    if bad:
        raise MeasureError(f"no burst move for {', '.join(map(str, bad))}")
    label = max(moves, key=moves.get)
    return label, moves[label]


def path_delay(time, value, start=START):
    """Delay from the pattern's bit starts to the node's crossings, for a node whose path may take
    longer than a UI. The falling edge that ends the lead run is the only crossing for several UI,
    so it places the delay beyond doubt, and the 1010's crossings then give its mean within half a
    UI of that."""
    edge = bit_start(LEAD_RUN, start)
    found = boost.crossings(time, value)
    found = found[(found > edge) & (found < bit_start(LEAD_RUN + LONG_RUN // 2, start))]
    if found.size != 1:
        raise MeasureError(f"{found.size} crossings after the lead run's falling edge, need one")
    rough = found[0] - edge
    early = rough - UI / 2
    return early + boost.edge_delay(time, value, np.array(toggle_edges(start)) + early, UI)


def settling(wave, delay, lead_bits=0):
    """Relative moves that show the stage settled: each long run's pad level over its last bits
    against the bits before, as a share of the long-run amplitude (a full-scale trim can hold one
    level near zero), each run's supply current likewise as a share of itself, and the 1010
    amplitude of the second half of the counted toggles against the first."""
    time = wave["time"]
    pads = wave["v(padp)"] - wave["v(padn)"]
    supply = wave[SUPPLY]
    windows = run_windows(lead_bits=lead_bits)
    levels = {name: [window_mean(time, pads, *span) for span in spans] for name, spans in windows.items()}
    amplitude = (levels["one"][1] - levels["zero"][1]) / 2
    if not amplitude > 0:
        raise MeasureError("the long runs do not swing the pads the right way")
    moves = {}
    for name, spans in windows.items():
        before, last = levels[name]
        moves[f"level_{name}"] = abs(last - before) / amplitude
        moves[f"supply_{name}"] = relative_move(*(window_mean(time, supply, *span) for span in spans))
    centres, bits = toggle_centres(delay)
    half = len(centres) // 2
    moves["toggle"] = relative_move(boost.amplitude_at(time, pads, centres[:half], bits[:half]),
                                    boost.amplitude_at(time, pads, centres[half:], bits[half:]))
    return moves


def require_settled(moves, label):
    unsettled = {name: move for name, move in moves.items() if not move <= SETTLED}
    if unsettled:
        listed = ", ".join(f"{name} {move:.2%}" for name, move in unsettled.items())
        raise MeasureError(f"{label}: not settled ({listed} against {SETTLED:.2%})")


def share_1010(time, value, lead_bits=0):
    """1010 amplitude at the bit centres as a share of the long-run amplitude, each taken with the
    node's own delay from the pattern."""
    delay = path_delay(time, value - toggle_mean(time, value))
    centres, bits = toggle_centres(delay)
    long_centres, long_bits = long_run_centres(delay, lead_bits=lead_bits)
    long = boost.amplitude_at(time, value, long_centres, long_bits)
    if not long > 0:
        raise MeasureError("the long runs do not swing the node the right way")
    return boost.amplitude_at(time, value, centres, bits) / long


def shares_1010(wave, probes=STAND_IN):
    """The 1010 share at the mux-side input, the pre-driver's first-stage output and the driver gates."""
    time = wave["time"]
    nodes = {"input": probes.data, "first_stage": probes.first_stage, "gates": probes.gates}
    return {name: share_1010(time, wave[p] - wave[n], probes.lead_bits) for name, (p, n) in nodes.items()}


def measure(wave, probes=STAND_IN):
    """Boost, lowest pad, tail margin, gate swing and long-run swing of one pattern run."""
    time = wave["time"]
    padp = wave["v(padp)"]
    padn = wave["v(padn)"]
    pads = padp - padn
    gates = wave[probes.gates[0]] - wave[probes.gates[1]]

    # A full-scale trim can hold the pads' difference off zero through the whole 1010, so the
    # edges are timed on the difference less its mean over the toggles.
    delay = path_delay(time, pads - toggle_mean(time, pads))
    centres, bits = toggle_centres(delay)
    long_centres, long_bits = long_run_centres(delay, lead_bits=probes.lead_bits)
    toggle_amplitude = boost.amplitude_at(time, pads, centres, bits)
    long_amplitude = boost.amplitude_at(time, pads, long_centres, long_bits)

    gate_centres, gate_bits = toggle_centres(path_delay(time, gates - toggle_mean(time, gates)))
    slice_margins = [boost.low_pad_margin(time, padp, padn, *(wave[vector] for vector in vectors), centres)
                     for vectors in probes.slices]
    return dict(
        shares=shares_1010(wave, probes),
        slice_margins=slice_margins,
        boost=boost.boost_db(toggle_amplitude, long_amplitude),
        pad_low=boost.pad_low(time, padp, padn, centres),
        margin=boost.tail_margin(time, wave[probes.tail], wave[probes.tail_vdssat], centres),
        gate=boost.amplitude_at(time, gates, gate_centres, gate_bits),
        long=long_amplitude,
        settling=settling(wave, delay, probes.lead_bits),
        burst_move=burst_move(wave, probes.lead_bits),
    )
