"""The tree's capture pairs and the vernier decks that find each capture cell's push-out point."""

import re
from dataclasses import dataclass, field, fields

import numpy as np

from ustro import pushout, spice, waveform

PS = 1e-12


@dataclass(frozen=True)
class Ports:
    """How a cell is wired in a characterisation deck, by port name."""

    clock: str | None
    inputs: tuple
    outputs: tuple
    launch: str | None = None
    open_level: str = "0"
    inverting: bool = False


# open_level is the clock level at which a load's input is transparent, the heavier load
CELLS = {
    "ser2": Ports("ck", ("a", "b"), ("q",), "both", "vdd"),
    "staticflop": Ports("ck", ("d",), ("q",), "rise"),
    "outflop": Ports("ck", ("d",), ("q", "qb"), "rise"),
    "div2": Ports("ck", ("rstb",), ("q", "qb", "rsto"), "rise"),
    "databuf": Ports(None, ("a",), ("y",)),
    "ckbuf_cmos": Ports(None, ("ck",), ("y",)),
    "DFFHQNx1_ASAP7_75t_L": Ports("CLK", ("D",), ("QN",), "rise", inverting=True),
    "mux4_cml": Ports(None, ("l0", "l0b", "l1", "l1b", "l2", "l2b", "l3", "l3b", "s0", "s1", "s2", "s3", "vbn"),
                      ("outp", "outn")),
}

# a mux load: lane 1 selected and steering the tail, lane 0 outside its window
MUX_TIES = {"l1": "vdd", "s1": "vdd", "vbn": "vbn"}
SUPPLIES = {"vdd": "vdd", "vss": "0"}


@dataclass(frozen=True)
class Pair:
    """One capture cell of the tree with the cell that drives it, the buffers that clock it and
    the cells it drives. driver is the launching cell and any buffers behind it, clock the
    buffers from the phase source to the clock pin, load and fanout (cell, pin) pairs on its
    output and on its data net. edge samples the data and shown puts it on q."""

    name: str
    group: str
    cell: str
    pin: str
    driver: tuple
    clock: tuple
    load: tuple
    period: float
    edge: str = "rise"
    shown: str = "rise"
    data_route: float = 0.15
    output_route: float = 0.15
    fanout: tuple = ()
    parameters: str = ""


KIT_FLOP = "DFFHQNx1_ASAP7_75t_L"
LOCAL = ("ckbuf_cmos",)
FLOP_PERIOD = 160 * PS

# The 16:8 and 8:4 latches are clocked through a local buffer, where the tree has a divider and
# the clk84 flop. A ser2 shows b on the rising edge after the falling edge that samples it, so
# b's clock-to-q is taken from that rising edge. The 16:8 latches run at the 8:4 period of 320 ps,
# not their own 640 ps, which halves their cost: their push-out lies well inside either half
# period, and the shorter low phase leaves b's hold latch less time, so b's can only come out later.
SER2_PERIOD = 320 * PS
PAIRS = (
    Pair("ser168_a", "ser168", "ser2", "a", (KIT_FLOP,), LOCAL, (("ser2", "a"),), SER2_PERIOD, "fall", "fall"),
    Pair("ser168_b", "ser168", "ser2", "b", (KIT_FLOP,), LOCAL, (("ser2", "b"),), SER2_PERIOD, "fall", "rise"),
    Pair("ser84_a", "ser84", "ser2", "a", ("ser2",), LOCAL, (("databuf", "a"),), SER2_PERIOD, "fall", "fall"),
    Pair("ser84_b", "ser84", "ser2", "b", ("ser2",), LOCAL, (("databuf", "a"),), SER2_PERIOD, "fall", "rise"),
    # Rank one's databuf is launched by a lane flop: from a ser2 the shortest pulse left the hold
    # sweep short of rank one's hold push-out at ss with doubled wire loads, and the buffer sets
    # the edge that rank one sees either way.
    Pair("rank1", "rank1", "staticflop", "d", ("staticflop", "databuf"), LOCAL * 2, (("staticflop", "d"),),
         FLOP_PERIOD),
    Pair("rank2", "rank2", "staticflop", "d", ("staticflop",), LOCAL, (("staticflop", "d"),), FLOP_PERIOD),
    Pair("rank3_flop", "rank3", "staticflop", "d", ("staticflop",), LOCAL, (("staticflop", "d"),), FLOP_PERIOD),
    Pair("rank3_buffered", "rank3", "staticflop", "d", ("staticflop", "databuf"), LOCAL, (("staticflop", "d"),),
         FLOP_PERIOD),
    Pair("rank3_outflop", "rank3", "outflop", "d", ("staticflop",), LOCAL, (("mux4_cml", "l0"),), FLOP_PERIOD,
         output_route=0.65),
    Pair("clk84", "clk84", "staticflop", "d", ("div2",), LOCAL, (("ser2", "ck"),) * 4, FLOP_PERIOD,
         data_route=1.0, output_route=1.0, fanout=(("div2", "ck"),), parameters="fins=24"),
)
GROUPS = ("ser168", "ser84", "rank1", "rank2", "rank3", "clk84")


class CaptureError(RuntimeError):
    pass


def fixture(one):
    """What a pair's characterisation depends on: everything but its name and group."""
    return tuple(getattr(one, entry.name) for entry in fields(one) if entry.name not in ("name", "group"))


def pair(name):
    for one in PAIRS:
        if one.name == name:
            return one
    raise CaptureError(f"no capture pair {name}")


def subckt_ports(text):
    """Ports of every subcircuit in a netlist, by name."""
    ports = {}
    joined = re.sub(r"\n\+", " ", text)
    for found in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", joined):
        words = [word for word in found.group(2).split() if "=" not in word]
        ports[found.group(1)] = words
    return ports


# sweep plan

@dataclass
class Slot:
    kind: str
    separation: float
    value: int
    side: str | None = None


SPAN_SETUP = 120 * PS
SPAN_HOLD = 60 * PS
OVERSHOOT = 30 * PS
WARM = 1
SETTLED = 1
# A hold slot's transition and its change back come as close as 70% of a capture period, the
# shortest pulse that the flops and latches pass as drivers at ss with wire = 2. A div2 needs 80%,
# since its own clock-to-q there is about 90 ps. Every other pair of launches is a period or more
# apart.
PULSE = 0.7
DIVIDER_PULSE = 0.8
LEAD = 0.2
SPAN_LEAD = 60 * PS
HOLD_REACH = 16 * PS


def middle(period):
    """Separation of the settled slots, far from the setup side and leaving the hold side 30% of a period."""
    return 0.7 * period


def pulse(one):
    return (DIVIDER_PULSE if one.driver[0] == "div2" else PULSE) * one.period


def lead(one):
    """Separation of a hold slot's transition, LEAD of a period after the idle edge before it, or
    nearer that edge where the driver's shortest pulse would leave the hold sweep short of
    HOLD_REACH ahead of the edge."""
    return max(one.period - min(LEAD * one.period, SPAN_LEAD), pulse(one) + HOLD_REACH)


def spans(one):
    """Far and near ends of the setup and hold sweeps. The nearest hold leaves the driver's
    shortest pulse."""
    mid = middle(one.period)
    return {"setup": (min(mid, SPAN_SETUP), -OVERSHOOT),
            "hold": (min(one.period - mid, SPAN_HOLD), max(-OVERSHOOT, pulse(one) - lead(one)))}


class Plan(list):
    """Slots whose data moves at most once a capture edge, alternating, with edges left idle
    where the driver's launches would come too close."""

    def __init__(self, one, offsets):
        super().__init__()
        self.period = one.period
        self.mid = middle(one.period)
        self.offsets = offsets
        self.pulse = pulse(one)

    def add(self, kind, separation, value=None, side=None):
        if value is None:
            value = 1 - self.last().value if self else 1
        if self and value == self.last().value:
            self.add("warm", self.mid, 1 - value)
        while self and self._gap(separation, value) < self.pulse - 1e-15:
            self.idle()
        self.append(Slot(kind, separation, value, side))

    def latest(self, value):
        """The largest separation that a transition to value on the next edge can take."""
        return self.last().separation + self._gap(self.last().separation, value) - self.pulse

    def idle(self):
        """An edge without a transition, which takes the same level again and so clears whatever
        a pushed-out capture left in the cell."""
        self.append(Slot("idle", self.last().separation, self[-1].value))

    def _gap(self, separation, value):
        """Time from the last launch to one for a transition to value at separation."""
        slots = self.transitions()
        last = self[slots[-1]]
        delays = self.offsets[value, len(slots) % 2] - self.offsets[last.value, (len(slots) - 1) % 2]
        return (len(self) - slots[-1]) * self.period - (separation - last.separation) - delays

    def last(self):
        """The last slot that moves the data."""
        return self[self.transitions()[-1]]

    def last_before(self, index):
        return next(self[earlier] for earlier in range(index - 1, -1, -1) if self[earlier].kind != "idle")

    def transitions(self):
        return [index for index, slot in enumerate(self) if slot.kind != "idle"]

    def settle(self, kind, count):
        """Transitions of each direction at the settled separation, each after an idle edge as
        every measured transition comes, because a cell whose data moved in the period before
        can take a few picoseconds less."""
        for _ in range(count):
            for value in (1, 0):
                if self:
                    self.idle()
                self.add(kind, self.mid, value)


def calibration_plan(one, offsets):
    plan = Plan(one, offsets)
    plan.settle("warm", WARM)
    plan.settle("settled", 1)
    return plan


def sweep_plan(one, targets, offsets, settled=SETTLED):
    """Settled slots where asked, then every target of each curve from far to near, each measured
    transition after an idle edge.

    targets maps (side, value) to positions, separations on the setup side and holds on the hold
    side. A cycle measures a setup of one direction, then a hold of the other, whose change back,
    one slot later, sets the hold. The next cycle measures the opposite directions."""
    plan = Plan(one, offsets)
    period = one.period
    plan.settle("warm", WARM)
    plan.settle("settled", settled)
    far, start = spans(one)["hold"][0], lead(one)
    count = max((len(positions) for positions in targets.values()), default=0)
    for index in range(count):
        for value in (1, 0):
            setups, holds = targets.get(("setup", value), []), targets.get(("hold", 1 - value), [])
            plan.idle()
            if index < len(setups):
                plan.add("measure", setups[index], value, "setup")
            else:
                plan.add("warm", plan.mid, value)
            plan.idle()
            if index < len(holds):
                plan.add("measure", start, 1 - value, "hold")
                plan.add("warm", min(period - holds[index], plan.latest(value)), value)
            else:
                plan.add("warm", start, 1 - value)
                plan.add("warm", period - far, value)
    plan.add("warm", plan.mid)
    return plan


# deck

EDGE = 20 * PS
SOURCE_EDGE = 15 * PS
RAMP = 50 * PS
# A div2 driver takes rstb 1.75 periods ahead of its first launch, after the supply ramp.
LEAD_IN = 1.75
RAMP_CLEAR = 100 * PS


def _pwl(points):
    return "PWL(" + " ".join(f"{time / PS:.3f}p {level}" for time, level in points) + ")"


class Levels:
    """A PWL waveform between 0 and {vdd}, built from crossings at half way."""

    def __init__(self, ramp=EDGE):
        self.ramp = ramp
        self.points = [(0.0, "0")]
        self.level = 0

    def set(self, time, level):
        if level == self.level:
            return
        start, end = time - self.ramp / 2, time + self.ramp / 2
        if start <= self.points[-1][0]:
            raise CaptureError("a stimulus changes again within its own edge")
        self.points += [(start, self._text(self.level)), (end, self._text(level))]
        self.level = level

    @staticmethod
    def _text(level):
        return "{vdd}" if level else "0"

    def source(self, name, node):
        return f"V{name} {node} 0 {_pwl(self.points)}"


@dataclass
class Timing:
    """Source times of one run: the capture's sampling edges, and the driver's launches for the
    slots that move the data."""

    first_edge: float
    slots: list = field(default_factory=list)
    launches: list = field(default_factory=list)
    stop: float = 0.0


def timing(one, plan, offsets):
    """Place each slot's launch so that its transition lands its planned separation ahead of its edge.

    offsets maps the slot value and the parity of its index to the driver's delay from its source
    edge to the capture's data pin less the capture clock's delay from its source edge to the
    clock pin. A ser2 driver launches even transitions from a and odd ones from b."""
    period = one.period
    first = LEAD_IN * period + RAMP_CLEAR + plan[0].separation + max(offsets.values())
    first = np.ceil(first / period) * period + (period / 2 if one.edge == "fall" else 0) + EDGE / 2
    slots = plan.transitions()
    launches = [first + index * period - plan[index].separation - offsets[plan[index].value, count % 2]
                for count, index in enumerate(slots)]
    spacing = np.diff(launches)
    if len(spacing) and spacing.min() < 0.5 * period:
        raise CaptureError(f"{one.name}: two launches {spacing.min() / PS:.1f} ps apart")
    return Timing(first, slots, launches, first + len(plan) * period + period)


def _instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CaptureError(f"{cell}: no net for port {', '.join(missing)}")
    return f"X{name} {' '.join(nets[port] for port in ports)} {cell}"


def _supplies(ports):
    return {port: SUPPLIES[port.lower()] for port in ports if port.lower() in SUPPLIES}


def _clock_source(name, levels):
    return [levels.source(name, f"{name}_src"),
            f"R{name} {name}_src {name}_in {{100*rscale}}",
            f"Cw_{name}_in {name}_in 0 {{1f*wire}}"]


def _buffers(name, cells, ports, final):
    lines, node = [], f"{name}_in"
    for index, cell in enumerate(cells):
        out = final if index == len(cells) - 1 else f"{name}_buf{index}"
        role = CELLS[cell]
        lines.append(_instance(f"{name}_buf{index}", cell, ports[cell],
                               _supplies(ports[cell]) | {role.inputs[0]: node, role.outputs[0]: out}))
        lines.append(f"Cw_{out} {out} 0 {{1f*wire}}")
        node = out
    return lines


def _capture_clock(one, timing_):
    """The capture clock: a rail-to-rail source of the capture period with 20 ps edges."""
    period = one.period
    rise = timing_.first_edge - (period / 2 if one.edge == "fall" else 0) - EDGE / 2 - period
    return [f"Vcap_src cap_src 0 PULSE(0 {{vdd}} {rise / PS:.3f}p {EDGE / PS:g}p {EDGE / PS:g}p "
            f"{(period / 2 - EDGE) / PS:.3f}p {period / PS:.3f}p)",
            "Rcap cap_src cap_in {100*rscale}",
            "Cw_cap_in cap_in 0 {1f*wire}"]


def _driver(one, plan, timing_, ports):
    """The launching cell on its own clock, any buffers behind it, ending on the data net."""
    launcher, *chain = one.driver
    role = CELLS[launcher]
    cell_ports = ports[launcher]
    launches = timing_.launches
    clock = Levels()
    inputs = {name: Levels(SOURCE_EDGE) for name in role.inputs}
    values = [plan[index].value for index in timing_.slots]
    last = len(launches) - 1

    if role.launch == "both":
        # ser2: even transitions leave on a falling edge from a, odd ones on the next rising edge
        # from b, both taken on that falling edge. a and b move in the middle of the low phase
        # before, while both latches are shut, so a short high phase still finds them settled.
        # The first rising edge puts b on q from whatever state the ser2 started in, so it comes
        # a period and a half ahead, where its transition clears the first launch even through
        # a buffer at ss with doubled wire loads.
        clock.set(launches[0] - 1.5 * one.period, 1)
        for index, time in enumerate(launches):
            if index % 2 == 0:
                if index:
                    settle = (launches[index - 2] + launches[index - 1]) / 2
                else:
                    settle = launches[0] - 1.75 * one.period
                inputs["a"].set(settle, values[index])
                inputs["b"].set(settle, values[min(index + 1, last)])
            clock.set(time, index % 2)
    elif launcher == "div2":
        # the first toggle comes on the second rising clock after rstb
        inputs["rstb"] = Levels(SOURCE_EDGE)
        inputs["rstb"].set(launches[0] - 1.75 * one.period, 1)
        clock.set(launches[0] - one.period, 1)
        clock.set(launches[0] - one.period / 2, 0)
        for index, time in enumerate(launches):
            width = one.period / 2 if index == last else min(one.period / 2, (launches[index + 1] - time) / 2)
            clock.set(time, 1)
            clock.set(time + width, 0)
        if any(value != (index + 1) % 2 for index, value in enumerate(values)):
            raise CaptureError("a div2 driver toggles on every launch")
    else:
        # d moves midway between launches, well clear of the clock edges at the driver's own pin
        data = role.inputs[0]
        previous = launches[0] - one.period
        for index, time in enumerate(launches):
            width = one.period / 2 if index == last else min(one.period / 2, (launches[index + 1] - time) / 2)
            inputs[data].set((previous + time) / 2, 1 - values[index] if role.inverting else values[index])
            clock.set(time, 1)
            clock.set(time + width, 0)
            previous = time

    nets = {name: f"drv_{name.lower()}" for name in cell_ports} | _supplies(cell_ports)
    nets[role.clock] = "drv_ck"
    output = role.outputs[0]
    nets[output] = "data" if not chain else "drv_out0"
    lines = ["* driver on its own clock", *_clock_source("drv", clock), *_buffers("drv", LOCAL, ports, "drv_ck")]
    lines += [source.source(f"drv_{name.lower()}", f"drv_{name.lower()}") for name, source in inputs.items()]
    lines.append(_instance("drv", launcher, cell_ports, nets))
    for net in nets.values():
        if net.startswith("drv_") and net not in ("drv_ck", *[f"drv_{name.lower()}" for name in inputs]):
            lines.append(f"Cw_{net} {net} 0 {{0.15f*wire}}")

    # buffers between the launching cell and the capture
    node = nets[output]
    for index, cell in enumerate(chain):
        role_ = CELLS[cell]
        out = "data" if index == len(chain) - 1 else f"drv_out{index + 1}"
        lines.append(_instance(f"drvbuf{index}", cell, ports[cell],
                               _supplies(ports[cell]) | {role_.inputs[0]: node, role_.outputs[0]: out}))
        if out != "data":
            lines.append(f"Cw_{out} {out} 0 {{0.15f*wire}}")
        node = out
    return lines


def _companion(one, plan, timing_):
    """The ser2 input that is not characterised, set so that q moves at every shown edge.

    Before the edge that shows a, q holds the b taken one period earlier, and before the edge that
    shows b, q holds the a taken on the same falling edge, so the other input carries the
    complement of the captured value."""
    other = "b" if one.pin == "a" else "a"
    levels = Levels(SOURCE_EDGE)
    values = [slot.value for slot in plan]
    for index in range(len(plan)):
        edge = timing_.first_edge + index * one.period
        if other == "b":
            level = 1 - values[index + 1] if index + 1 < len(values) else values[index]
        else:
            level = 1 - values[index]
        levels.set(edge - 0.75 * one.period, level)
    return other, levels


def _load(index, cell, pin, ports, capture_outputs):
    role = CELLS[cell]
    nets = _supplies(ports[cell])
    nets[pin] = capture_outputs[0]
    if len(capture_outputs) > 1 and f"{pin}b" in ports[cell]:
        nets[f"{pin}b"] = capture_outputs[1]
    lines = []
    if cell == "mux4_cml":
        nets |= {name: MUX_TIES.get(name, "0") for name in role.inputs if name not in nets}
        nets = {name: ("vddm" if net == "vdd" else net) for name, net in nets.items()}
        lines += ["Vcml vddm 0 {vdd}", "Iref vddm iref 50u", _instance("bias", "bias", ports["bias"],
                                                                        {"iref": "iref", "vbn": "vbn", "vdd": "vddm", "vss": "0"})]
    else:
        if role.clock and role.clock not in nets:
            nets[role.clock] = role.open_level
        nets |= {name: "0" for name in role.inputs if name not in nets}
    for name in ports[cell]:
        if name not in nets:
            nets[name] = f"load{index}_{name}"
            lines.append(f"Cw_load{index}_{name} load{index}_{name} 0 {{0.15f*wire}}")
    return [_instance(f"load{index}", cell, ports[cell], nets), *lines]


def deck(one, plan, timing_, header, netlist, ports, data_file, step):
    role = CELLS[one.cell]
    cell_ports = ports[one.cell]
    lines = [f"* push-out of {one.name}: {one.cell} {one.pin} after {' and '.join(one.driver)}",
             f".include {header}", f".include {netlist}", "",
             "* CMOS supply, ramped because the latch loops have no operating point at every corner",
             f"Vvdd vdd 0 PWL(0 0 {RAMP / PS:g}p {{vdd}})", ""]

    # capture clock through its local buffers
    lines += ["* capture clock", *_capture_clock(one, timing_), *_buffers("cap", one.clock, ports, "cpin"), ""]

    lines += _driver(one, plan, timing_, ports)
    lines.append(f"Cw_data data 0 {{{one.data_route:g}f*wire}}")
    for index, (cell, pin) in enumerate(one.fanout):
        nets = _supplies(ports[cell]) | {pin: "data"}
        nets |= {name: "0" for name in CELLS[cell].inputs if name not in nets}
        nets |= {name: f"fan{index}_{name}" for name in ports[cell] if name not in nets}
        lines.append(_instance(f"fan{index}", cell, ports[cell], nets))
    lines.append("")

    # capture
    nets = _supplies(cell_ports) | {one.pin: "data", role.clock: "cpin"}
    outputs = ["q", *[f"q{name}" for name in role.outputs[1:]]]
    nets |= dict(zip(role.outputs, outputs))
    lines.append("* capture")
    if one.cell == "ser2":
        other, levels = _companion(one, plan, timing_)
        nets[other] = "other"
        lines.append(levels.source("other", "other"))
    lines.append(" ".join(filter(None, [_instance("cap", one.cell, cell_ports, nets), one.parameters])))
    lines.append(f"Cw_q q 0 {{{one.output_route:g}f*wire}}")
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire}}" for net in outputs[1:]]
    lines.append("")

    lines.append("* the cells it drives in the tree")
    for index, (cell, pin) in enumerate(one.load):
        lines += _load(index, cell, pin, ports, outputs)

    lines += ["", ".options klu rshunt=1e12",
              f".tran {step / PS:g}p {timing_.stop / PS:.1f}p 0 {step / PS:g}p",
              ".save v(data) v(cpin) v(q)",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data_file} v(data) v(cpin) v(q)", ".endc", ".end", ""]
    return "\n".join(lines)


# measurement

@dataclass
class Point:
    """A slot's transition: its separation ahead of the sampling edge, the hold to the next
    transition, and the clock-to-q from the edge that shows it. state is captured, failed (no
    crossing, or a wrong or mid-level q) or unknown (q already stood at the new level)."""

    kind: str
    side: str | None
    value: int
    separation: float
    hold: float
    delay: float
    state: str


def _crossings(time, volts, level, rising):
    above = volts > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def _data_transitions(one, plan, timing_, time, volts, half):
    """Data crossings in launch order. Each launch moves the data once, except a first launch
    that finds the driver already at its level."""
    up, down = _crossings(time, volts, half, True), _crossings(time, volts, half, False)
    data = np.sort(np.concatenate([up, down]))
    data = data[data > timing_.launches[0]]
    if not len(data):
        raise CaptureError(f"{one.name}: the data never moves")
    skip = 0 if np.isin(data[0], up) == bool(plan[timing_.slots[0]].value) else 1
    if len(data) != len(timing_.slots) - skip:
        raise CaptureError(f"{one.name}: {len(data)} data transitions for {len(timing_.slots) - skip} launches")
    delays = data - np.asarray(timing_.launches[skip:])
    if delays.min() <= 0 or delays.max() > one.period:
        raise CaptureError(f"{one.name}: a data transition lies {delays.min() / PS:.0f} to {delays.max() / PS:.0f} ps"
                           " after its launch")
    return data, skip


def measure(one, plan, timing_, wave, vdd):
    """One point a slot, all times at half the supply at the capture cell's pins."""
    for name in ("v(data)", "v(cpin)", "v(q)"):
        if name not in wave:
            raise CaptureError(f"{one.name}: the run wrote no {name}")
    time, q_volts, half = wave["time"], wave["v(q)"], vdd / 2
    if time[-1] < timing_.stop * 0.999:
        raise CaptureError(f"{one.name}: the run ended at {time[-1] / PS:.0f} ps of {timing_.stop / PS:.0f} ps")
    rising_clock = _crossings(time, wave["v(cpin)"], half, True)
    sampling_clock = rising_clock if one.edge == "rise" else _crossings(time, wave["v(cpin)"], half, False)
    q_moves = {1: _crossings(time, q_volts, half, True), 0: _crossings(time, q_volts, half, False)}
    data, skip = _data_transitions(one, plan, timing_, time, wave["v(data)"], half)

    # A ser2 moves q on both clock edges, so its bit stands for half a period.
    window = one.period / 2 if CELLS[one.cell].launch == "both" else one.period
    points = []
    for position, index in enumerate(timing_.slots[skip:]):
        slot = plan[index]
        later = sampling_clock[sampling_clock > timing_.first_edge + index * one.period - EDGE]
        if not len(later):
            raise CaptureError(f"{one.name}: no sampling edge for slot {index}")
        edge = shown = later[0]
        if one.shown != one.edge:
            later = rising_clock[rising_clock > edge]
            if not len(later):
                raise CaptureError(f"{one.name}: no rising edge shows slot {index}")
            shown = later[0]
        following = data[position + 1] if position + 1 < len(data) else np.inf

        before, after = np.interp([shown, shown + 0.8 * window], time, q_volts)
        moves = q_moves[slot.value]
        moves = moves[(moves > shown) & (moves < shown + window)]
        if (before > half) == bool(slot.value) or abs(before - half) < 0.25 * vdd:
            state, delay = "unknown", np.nan
        elif len(moves) and abs(after - (vdd if slot.value else 0)) < 0.25 * vdd:
            state, delay = "captured", moves[0] - shown
        else:
            state, delay = "failed", np.nan
        points.append(Point(slot.kind, slot.side, slot.value, edge - data[position], following - edge, delay, state))
    return points


# characterisation

FIRST_STEP = 36 * PS
POINTS = 4
# A bracket whose near end was captured late is interpolated, so it may stay wider than one
# whose near end was lost, where the last good point is taken.
RESOLVED = 1.2 * PS
RESOLVED_LATE = 2.5 * PS
ACCEPTED = 3 * PS
RUNS = 5
SPLIT = 4 * PS
FLOOR = 0.005
# The step ceiling is a 48th of the capture period, 3.3 ps on the flops' 160 ps, and 4 ps at
# most, above which the kit's extracted flop stops on a time step too small. At ss with wire = 2
# a 2 ps ceiling moved rank two's push-out points by 0.2 ps at most, and 6 ps against 3 ps moved
# the 8:4 a input's by 0.4 ps.
STEPS_A_PERIOD = 48
MAX_STEP = 4 * PS
RETRIES = (1, 2, 4)
GUESS = 40 * PS


@dataclass
class Result:
    pair: Pair
    settled: dict
    pushouts: dict
    points: list
    cpu: float
    runs: int
    notes: list = field(default_factory=list)


def _run(one, name, plan, offsets, folder, header, netlist, ports, vdd):
    """One deck, run again at a half and then a quarter of the step ceiling where ngspice stops
    on a time step too small, as the ASAP7 models and the kit's extracted flop now and then do."""
    timing_ = timing(one, plan, offsets)
    data_file = f"{name}.txt"
    cpu = 0.0
    for divisor in RETRIES:
        step = min(one.period / STEPS_A_PERIOD, MAX_STEP) / divisor
        text = deck(one, plan, timing_, header, netlist, ports, data_file, step)
        try:
            _, seconds = spice.run(text, folder, name)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or divisor == RETRIES[-1]:
                raise
            cpu += error.cpu
            continue
        cpu += seconds
        break
    wave = waveform.read_wrdata(folder / data_file)
    return measure(one, plan, timing_, wave, vdd), cpu


def _offsets(one, plan, points, offsets):
    """Driver less capture delay for each value and parity, from the planned and measured
    separations of the settled slots."""
    found = dict(offsets)
    slots = plan.transitions()
    skip = len(slots) - len(points)
    for key in offsets:
        errors = [point.separation - plan[slots[count + skip]].separation for count, point in enumerate(points)
                  if point.kind == "settled" and (point.value, (count + skip) % 2) == key]
        if errors:
            found[key] = offsets[key] - float(np.median(errors))
    return found


def _targets(one, brackets, rows, settled):
    """Positions to try for each curve not yet resolved.

    The first run lays a grid over each span, as many points on the hold side as FIRST_STEP gives
    on the longer setup side. After it, where both ends of a bracket wider than SPLIT were
    captured, the excess clock-to-q is taken to grow exponentially between them, as it does
    towards metastability, and POINTS positions are spread around its 10% point; otherwise they
    split the bracket evenly."""
    targets = {}
    far, near = spans(one)["setup"]
    count = int(np.ceil((far - near) / FIRST_STEP)) + 1
    for key, bracket in brackets.items():
        if bracket is None:
            targets[key] = list(np.linspace(*spans(one)[key[0]], count))
            continue
        far, near = bracket
        known = {position: delay for position, delay, state in rows[key] if state == "captured"}
        if far - near <= (RESOLVED_LATE if near in known else RESOLVED):
            continue
        base = settled[key[1]]
        if far - near > SPLIT and near in known and far in known:
            low = max(known[far] - base, FLOOR * base)
            high = known[near] - base
            guess = far + np.log(pushout.RISE * base / low) / np.log(high / low) * (near - far)
            spread = float(np.clip((far - near) / 8, PS / 2, 2 * PS))
            offsets = (np.arange(POINTS) - (POINTS - 1) / 2) * spread
            targets[key] = [float(np.clip(guess - offset, near + PS / 4, far - PS / 4)) for offset in offsets]
        else:
            targets[key] = [far - (far - near) * index / (POINTS + 1) for index in range(1, POINTS + 1)]
    return targets


def _aim(history, position):
    """Where to aim for a transition to land at position, from where the last run's aims landed."""
    if not history:
        return position
    landed, missed = zip(*sorted((land, land - aim) for aim, land in history))
    return position - float(np.interp(position, landed, missed))


def characterise(one, folder, header, netlist, vdd):
    """A calibration run places the settled slots, then each run narrows every curve's bracket
    around its first pushed-out point until it is resolved or RUNS have run."""
    folder.mkdir(parents=True, exist_ok=True)
    ports = subckt_ports(netlist.read_text())
    offsets = {(value, parity): GUESS for value in (1, 0) for parity in (0, 1)}
    plan = calibration_plan(one, offsets)
    points, cpu = _run(one, f"{one.name}_calibration", plan, offsets, folder, header, netlist, ports, vdd)
    offsets = _offsets(one, plan, points, offsets)
    points = []

    curves = [(side, value) for side in pushout.SIDES for value in pushout.VALUES]
    brackets = dict.fromkeys(curves)

    # A launch lands off its aim by a few picoseconds that depend on the launches before it, so
    # each curve aims by where its aims of the run before landed.
    history = {key: [] for key in curves}
    rows, settled = {}, {}
    runs = 0
    # The clock-to-q carries about 0.2 ps of noise from the time step, which near the 10% point
    # can be a picosecond of position, so after RUNS a bracket of ACCEPTED is taken as it stands.
    while True:
        targets = _targets(one, brackets, rows, settled)
        if not targets:
            break
        if runs == RUNS:
            wide = [key for key in targets if brackets[key][0] - brackets[key][1] > ACCEPTED]
            if wide:
                raise CaptureError(f"{one.name}: {', '.join(f'{side} of {pushout.VALUES[value]} data' for side, value in wide)}"
                                   f" still unresolved after {RUNS} runs")
            break
        aims = {key: [_aim(history[key], position) for position in positions] for key, positions in targets.items()}
        plan = sweep_plan(one, aims, offsets, SETTLED if runs < 2 else 0)
        more, seconds = _run(one, f"{one.name}_run{runs}", plan, offsets, folder, header, netlist, ports, vdd)
        offsets = _offsets(one, plan, more, offsets)
        for key in targets:
            landed = [point.separation if key[0] == "setup" else point.hold for point in more
                      if point.kind == "measure" and (point.side, point.value) == key]
            if len(landed) != len(aims[key]):
                raise CaptureError(f"{one.name}: {len(landed)} of {len(aims[key])} {key[0]} points of"
                                   f" {pushout.VALUES[key[1]]} data came back")
            history[key] = list(zip(aims[key], landed))
        points += more
        cpu += seconds
        runs += 1
        settled = pushout.settled(points)
        for key in targets:
            brackets[key] = pushout.bracket(points, *key, settled[key[1]], spans(one)[key[0]][1])
            rows[key] = pushout.curve(points, *key)[0]

    found = {key: pushout.find(points, *key, settled[key[1]]) for key in curves}
    return Result(one, settled, found, points, cpu, runs)
