"""Deck benches' own .control blocks run on ideal stand-in sources."""

import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
VDD = 0.7
RAMP = 2.0
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def bench_text(name):
    return (BENCHES / name).read_text()


def control_block(text):
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [n for n, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("the bench needs exactly one .control block")
    return "\n".join(lines[starts[0]:ends[0] + 1])


def circuit_lines(text):
    lines = text.splitlines()
    return lines[:[line.strip().lower() for line in lines].index(".control")]


def tran_line(text):
    found = [line for line in circuit_lines(text) if line.lower().startswith(".tran")]
    if len(found) != 1:
        raise ValueError("the bench needs exactly one .tran line above its .control block")
    return found[0]


def tran_stop(text):
    stop = tran_line(text).split()[2]
    return float(stop.lower().removesuffix("p"))


def subckt_of(text, instance):
    """Subcircuit name on an instance line of the bench, for a stand-in of the same name."""
    for line in circuit_lines(text):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            return [word for word in words if "=" not in word][-1]
    raise ValueError(f"the bench has no instance {instance}")


def words_of(block, name):
    """The list of a `set name = ( ... )` line."""
    found = re.findall(rf"^set {name} = \((.*)\)$", block, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the block has no single list {name}")
    return found[0].split()


def numbers_of(block, name):
    """The values of a `compose name values ...` line."""
    found = re.findall(rf"^compose {name} values (.*)$", block, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the block has no single vector {name}")
    return [float(word.strip("()")) for word in found[0].split()]


def number_in(block, pattern):
    """One number of the block matched by pattern's group, such as a time written with e-12."""
    found = re.findall(pattern, block, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the block has no single match for {pattern}")
    return float(found[0])


class Stimulus:
    """Ideal sources for a deck, with nets below an instance held in a stand-in subcircuit."""

    def __init__(self, absent=(), held=()):
        self.top = []
        self.inside = {}
        self.count = 0
        self.absent = set(absent)
        self.held = set(held)

    def source(self, net, value):
        if net in self.absent:
            return
        if net in self.held:
            value = "0"
        self.count += 1
        if "." in net:
            instance, inner = net.split(".", 1)
            if "." in inner:
                raise ValueError(f"{net} sits two levels down, and stand-ins go one level deep")
            self.inside.setdefault(instance, []).append(f"V{self.count} {inner} vss {value}")
        else:
            self.top.append(f"V{self.count} {net} 0 {value}")

    def clock(self, net, period, rise, high=VDD, low=0.0):
        """Square wave of 50 % duty, low until its first rise, crossing half way at rise + n period (ps)."""
        delay = rise - RAMP / 2
        if delay < 0:
            raise ValueError(f"{net} would rise before zero")
        width = period / 2 - RAMP
        self.source(net, f"PULSE({low:.6g} {high:.6g} {delay:.6g}p {RAMP:g}p {RAMP:g}p {width:.6g}p {period:.6g}p)")

    def pulse(self, net, rise, fall, period, high=VDD, low=0.0):
        """Periodic pulse crossing half way up at rise and down at fall (ps), fall after rise."""
        delay = rise - RAMP / 2
        delay -= period * (delay // period)
        width = fall - rise - RAMP
        self.source(net, f"PULSE({low:.6g} {high:.6g} {delay:.6g}p {RAMP:g}p {RAMP:g}p {width:.6g}p {period:.6g}p)")

    def steps(self, net, initial, crossings, high=VDD, low=0.0):
        """Level toggled at each crossing time (ps), each ramp centred on its crossing."""
        levels = [low, high]
        state = 1 if initial else 0
        points = [(0.0, levels[state])]
        for time in sorted(crossings):
            if time - RAMP / 2 <= points[-1][0]:
                raise ValueError(f"{net} crossings overlap")
            points.append((time - RAMP / 2, levels[state]))
            state = 1 - state
            points.append((time + RAMP / 2, levels[state]))
        text = " ".join(f"{time:.6g}p {volts:.6g}" for time, volts in points)
        self.source(net, f"PWL({text})")

    def lines(self, subckts):
        lines = list(self.top)
        for instance, sources in self.inside.items():
            name = subckts[instance.lower()]
            lines += [f".subckt {name} vss", *sources, f".ends {name}", f"{instance} 0 {name}"]
        return lines


def run_deck(folder, title, circuit, tran, block):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = [title, f".param vdd={VDD}", *circuit, *([tran] if tran else []), "", block, ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(done.stdout + done.stderr)

    # The block's echo lines go to stdout and ngspice's own measure complaints to stderr.
    return done.stdout


def figures(log):
    """Echoed "name = value" lines, each name once and each value a number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = float(text)
    return found


def errors(log):
    return [line.strip() for line in log.splitlines() if line.strip().startswith("Error:")]


# tree bench

TREE_CLOCKS = {
    "lck0": (160, 30),
    "xtree.lck90": (160, 70),
    "xtree.lck180": (160, 110),
    "xtree.lck270": (160, 150),
    "xtree.clk84": (320, 50),
    "xtree.rank1ck": (640, 90),
    "clk3g125": (320, 690),
    "clk1g56": (640, 1035),
    "clkword": (1280, 1705),
}
OTHER_CLOCK = (160, 90)
HANDOFF_START = 1300
RELEASES = {"rstb": 410, "reset1": 560, "reset2": 800}
SELECT_DELAYS = (12, 15, 9, 14)


class Tree:
    """Stand-ins for every net that the tree bench's block reads, with hand-off crossings placed."""

    def __init__(self):
        self.text = bench_text("tree.sp")
        self.block = control_block(self.text)
        self.stop = tran_stop(self.text)
        self.data = words_of(self.block, "handoff_data")
        self.clocks = words_of(self.block, "handoff_clock")
        self.edges = words_of(self.block, "handoff_edge")
        self.pairs = [int(pair) for pair in numbers_of(self.block, "handoff_pair")]
        self.pair_names = words_of(self.block, "pair_names")
        if not len(self.data) == len(self.clocks) == len(self.edges) == len(self.pairs):
            raise ValueError("the hand-off lists differ in length")
        self.bits = [int(bit) for bit in numbers_of(self.block, "bits")]
        self.window_start = number_in(self.block, r"let window_start = (\d+)e-12 \+ 40e-12\*i")
        self.window_end = number_in(self.block, r"let window_end = (\d+)e-12 \+ 40e-12\*i")
        self.nominal = number_in(self.block, r"let nominal = (\d+)e-12 \+ 40e-12\*\$k")
        self.releases = dict(RELEASES)
        self.select_delays = list(SELECT_DELAYS)
        self.crossings = {}
        self.lane_before = {}
        self.lane_skew = {}
        self.swapped_lanes = set()
        self.vbn_end = 0.45
        self.clock_times = dict(TREE_CLOCKS)
        self.absent = set()
        self.held = set()

    def clock_nets(self):
        return set(self.clock_times) | set(self.clocks)

    def clock_of(self, net):
        return self.clock_times.get(net, OTHER_CLOCK)

    def sampling_edges(self, clock, edge):
        """Edges of a clock after the hand-off span starts, in ps."""
        period, rise = self.clock_of(clock)
        first = rise if edge == "rise" else rise + period / 2
        times = []
        time = first
        while time < self.stop - RAMP:
            if time > HANDOFF_START:
                times.append(time)
            time += period
        return times

    def members(self, pair):
        return [n for n, number in enumerate(self.pairs) if number == pair]

    def window(self, handoff, index):
        edges = self.sampling_edges(self.clocks[handoff], self.edges[handoff])
        return edges[index], edges[index + 1]

    def place(self, handoff, index, hold, setup):
        """A pulse on a hand-off's data net, hold after one sampling edge and setup before the next."""
        start, end = self.window(handoff, index)
        self.crossings.setdefault(self.data[handoff], []).extend([start + hold, end - setup])

    def cross(self, handoff, time):
        self.crossings.setdefault(self.data[handoff], []).append(time)

    def lane_edges(self, lane):
        """Lane transitions from bit i - 4 to bit i, at window start minus the placed margin."""
        edges = {}
        for i in range(lane + 4, len(self.bits), 4):
            if self.bits[i] != self.bits[i - 4]:
                edges[i] = self.start_of(i) - self.lane_before.get(i, 40)
        return edges

    def start_of(self, i):
        return self.window_start + 40 * i + self.select_delays[(i % 4) - 1]

    def circuit(self):
        stimulus = Stimulus(self.absent, self.held)
        lines = ["Vcml vdd 0 {vdd}", "Rcml vdd 0 700", "Vtree vddt 0 {vdd}", "Rtree vddt 0 1400",
                 "Vdiv vddd 0 {vdd}", "Rdiv vddd 0 2800"]
        stimulus.source("vbn", f"PWL(0 0.45 {self.stop:g}p {self.vbn_end:g})")
        for net, at in self.releases.items():
            stimulus.steps(net, 0, [] if at is None else [at])
        clocks = self.clock_nets()
        for net in sorted(clocks):
            stimulus.clock(net, *self.clock_of(net))
        for net in self.data:
            if net not in clocks:
                stimulus.steps(net, 0, self.crossings.get(net, []))

        # selects: s_k hands over to s_k+1 at nominal + 40 k + its delay
        handover = [self.nominal + 40 * k + self.select_delays[k] for k in range(4)]
        for k in range(4):
            rise = handover[k - 1] - (160 if k == 0 else 0)
            stimulus.pulse(f"s{k}", rise, handover[k], 160)

        for lane in range(4):
            edges = sorted(self.lane_edges(lane).values())
            true, complement = f"l{lane}", f"l{lane}b"
            if lane in self.swapped_lanes:
                true, complement = complement, true
            skew = self.lane_skew.get(lane, 0)
            stimulus.steps(true, self.bits[lane], edges)
            stimulus.steps(complement, 1 - self.bits[lane], [edge + skew for edge in edges])
        return lines + stimulus.lines({"xtree": subckt_of(self.text, "xtree")})

    def run(self, folder):
        return run_deck(folder, "tree bench block on ideal stand-ins", self.circuit(), tran_line(self.text), self.block)

    def crossings_of(self, net):
        """Crossing times of a data net, with the level it starts from."""
        if net in self.clock_nets():
            period, rise = self.clock_of(net)
            times, time = [], rise
            while time < self.stop:
                times += [time, time + period / 2]
                time += period
            return 0, times
        return 0, sorted(self.crossings.get(net, []))

    def expected(self):
        """Smallest setup and hold of each pair and direction, and the windows crossed, worked out
        as the block does: setup to the later edge filed by the level there, hold from the
        earlier edge filed by the level held at it."""
        found, windows = {}, 0
        for handoff, net in enumerate(self.data):
            initial, times = self.crossings_of(net)
            edges = self.sampling_edges(self.clocks[handoff], self.edges[handoff])
            name = self.pair_names[self.pairs[handoff] - 1]
            for start, end in zip(edges, edges[1:]):
                inside = [time for time in times if start < time < end]
                if not inside:
                    continue
                windows += 1
                held = (initial + sum(time < start for time in times)) % 2
                taken = (initial + sum(time < end for time in times)) % 2
                for kind, value in ((f"setup_{'rise' if taken else 'fall'}", end - inside[-1]),
                                    (f"hold_{'rise' if held else 'fall'}", inside[0] - start)):
                    key = f"tree_{name}_{kind}_raw_ps"
                    found[key] = min(found.get(key, 1e12), value)
        return found, windows


# chopper bench

class Chopper:
    """Straight, crossed and shorted stand-ins, and a swap whose difference settles as one exponential."""

    def __init__(self):
        self.text = bench_text("chopper.sp")
        self.block = control_block(self.text)
        self.positions = {1: "straight", 2: "crossed", 3: "shorted"}
        self.swap_at = 210.0
        self.swap_moves = True
        self.before = 0.01
        self.after = -0.01
        self.tau = 20.0
        self.absent = set()

    def circuit(self):
        lines = ["Vdd vdd 0 {vdd}"]
        for pair, position in self.positions.items():
            padp, padn = f"padp{pair}", f"padn{pair}"
            lines += [f"Vp{pair} {padp} 0 0.555", f"Vn{pair} {padn} 0 0.545"]
            plus, minus = {"straight": (padp, padn), "crossed": (padn, padp), "shorted": (padp, padp)}[position]
            lines += [f"Ep{pair} inp{pair} 0 {plus} 0 1", f"En{pair} inn{pair} 0 {minus} 0 1"]
        if self.swap_moves:
            start = self.swap_at - 10
            lines.append(f"Vswap swap4 0 PWL(0 0 {start:g}p 0 {start + 20:g}p {{vdd}})")
        else:
            lines.append("Vswap swap4 0 0")

        # difference across the swap: EXP(before after delay tau second_delay tau)
        lines += ["Vcm4 inn4 0 0.55",
                  f"Vd4 inp4 inn4 EXP({self.before:g} {self.after:g} {self.swap_at:g}p {self.tau:g}p 100n {self.tau:g}p)"]
        return [line for line in lines if line.split()[1] not in self.absent]

    def run(self, folder):
        return run_deck(folder, "chopper bench block on ideal stand-ins", self.circuit(), None, self.block)


# clock bench

SELECT_RAMP = 20.0
OUT_RAMP = 4.0


def at(ps, term=""):
    """A time in ps, or an expression in seconds when it carries a parameter term."""
    if not term:
        return f"{ps:.6g}p"
    sign = "" if term.startswith("-") else "+"
    return f"{{{ps * 1e-12:.6g}{sign}{term}}}"


def difference(later, earlier):
    """Parameter term of a width between two times that may each carry one."""
    if later and earlier:
        return f"{later}-{earlier}"
    return later or (f"-{earlier}" if earlier else "")


class Clock:
    """Select handovers, mux output crossings and phase nets placed for the clock bench's block."""

    def __init__(self):
        self.text = bench_text("clock.sp")
        self.block = control_block(self.text)
        self.params = [line for line in circuit_lines(self.text) if line.lower().startswith(".param dv_")]
        found = re.findall(r"foreach name (.*)\n\s*let value = offsets\[i\]\n\s*alterparam dv_\$name", self.block)
        if len(found) != 1:
            raise ValueError("the block has no single loop setting the offsets")
        self.offset_names = found[0].split()
        count = int(number_in(self.block, r"^while case < (\d+)$"))
        self.cases = {number: numbers_of(self.block, f"case{number}") for number in range(count)}
        self.handovers = [50.0, 90.0, 130.0, 170.0]
        self.handover_terms = ["", "", "", ""]
        self.overlaps = [0.0, 0.0, 0.0, 0.0]
        self.mux_delay = 3.0
        self.mux_terms = ["", "", "", ""]
        self.phase_delays = [3.0, 5.0, 4.0, 6.0]
        self.held_select = None
        self.absent = set()
        self.vbn_end = 0.45

    def couple(self, terms, index, name, gain):
        """Move a crossing by gain (s/V) times one of the case offsets, for the worst over cases."""
        if name not in self.offset_names:
            raise ValueError(f"the block sets no offset {name}")
        terms[index] = f"{gain:g}*dv_{name}"

    def circuit(self):
        lines = [*self.params, "Vdd vdd 0 {vdd}", "Vddck vddck 0 {vdd}", "Rck vddck 0 175",
                 "Vddmux vddmux 0 {vdd}", "Rmux vddmux 0 350", "Vddpre vddpre 0 {vdd}", "Rpre vddpre 0 700",
                 "Vddd vddd 0 {vdd}", "Rphase vddd 0 1400",
                 f"Vbn vbn 0 PWL(0 0.45 2100p {self.vbn_end:g})",
                 f".subckt {subckt_of(self.text, 'xmux')} vss", "Vtail tail vss 0.2", ".ends",
                 f"Xmux 0 {subckt_of(self.text, 'xmux')}"]

        # sel_k is high from handover k-1 to handover k, each ramp one select ramp wide
        for k in range(4):
            if k == self.held_select:
                lines.append(f"Vsel{k} sel{k} 0 0")
                continue
            previous = (k - 1) % 4
            rise = self.handovers[previous] - self.overlaps[previous] - (160 if k == 0 else 0)
            fall = self.handovers[k] + self.overlaps[k]
            start_term, end_term = self.handover_terms[previous], self.handover_terms[k]
            delay = at(rise - SELECT_RAMP / 2 + 160, start_term)
            width = at(fall - rise - SELECT_RAMP, difference(end_term, start_term))
            lines.append(f"Vsel{k} sel{k} 0 PULSE(0 {{vdd}} {delay} {SELECT_RAMP:g}p {SELECT_RAMP:g}p {width} 160p)")

        # mux output: low from its handover 0 to 1 and from 2 to 3, against a fixed vdd/2
        crossings = [t + self.mux_delay for t in self.handovers]
        crossings[3] -= 160
        high = [(3, 0), (1, 2)]
        lines.append("Voutn outn 0 {vdd/2}")
        nets = ["outp", "outmid", "0"]
        for n, (start, end) in enumerate(high):
            rise, fall = crossings[start], crossings[end]
            start_term, end_term = self.mux_terms[start], self.mux_terms[end]
            delay = at(rise - OUT_RAMP / 2 + 160, start_term)
            width = at(fall - rise - OUT_RAMP, difference(end_term, start_term))
            lines.append(f"Vout{n} {nets[n]} {nets[n + 1]} PULSE(0 {{vdd}} {delay} {OUT_RAMP:g}p {OUT_RAMP:g}p {width} 160p)")

        for k, delay in enumerate(self.phase_delays):
            lines.append(f"Vck{k} ck{90 * k} 0 PULSE(0 {{vdd}} {40 * k + delay:g}p 20p 20p 60p 160p)")
        return [line for line in lines if len(line.split()) < 2 or line.split()[1] not in self.absent]

    def run(self, folder):
        return run_deck(folder, "clock bench block on ideal stand-ins", self.circuit(), None, self.block)
