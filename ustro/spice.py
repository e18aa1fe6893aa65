"""ngspice runs for the project's own benches."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"(?im)^(?:.*\berror\b.*|.*\bfatal\b.*|.*aborted.*|.*timestep too small.*|.*no such vector.*)$")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="run"):
    """Run one deck in batch mode and return the log text and the CPU seconds it took."""
    return finish(start(deck, folder, name))


def start(deck, folder, name="run"):
    """Start one deck in batch mode, for finish to collect."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    error_path = folder / f"{name}.stderr"
    with log_path.open("w") as out, error_path.open("w") as err:
        child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=out, stderr=err)
    return child, deck_path, log_path, error_path


def finish(started):
    """Wait for a started deck and return its log text and CPU seconds."""
    child, deck_path, log_path, error_path = started

    # The child's own rusage from wait4 stays right when several runs share the process.
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text() + error_path.read_text()
    error_path.unlink()
    log_path.write_text(log)
    cpu = usage.ru_utime + usage.ru_stime

    # ASAP7 runs can abort with exit code 0, so the log decides
    errors = [line for line in ERROR.findall(log) if "warning" not in line.lower()]
    if child.returncode != 0 or errors:
        error = SimulationError(f"ngspice failed on {deck_path} (exit {child.returncode}): {'; '.join(errors[:3]) or 'see ' + str(log_path)}")
        error.cpu = cpu
        raise error
    return log, cpu


def pdk_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set, so the ASAP7 models can't be found")
    return pdk


def init_file(folder):
    """A .spiceinit for runs outside the sign-off tool, which supplies its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n")


PARASITICS = Path(__file__).resolve().parent.parent / "cells" / "parasitics.inc"


def kit_cell(name, flavour="L"):
    """One kit cell from the PDK's CDL, with device names that ngspice gives to the OSDI model and
    junctions from each device's fins. The CDL has no layout, so each device takes a whole junction
    on both sides and no contact estimate."""
    path = Path(pdk_root(), "asap7", "netlist", f"asap7sc7p5t_28_{flavour}.cdl")
    text = path.read_text()
    found = re.search(rf"(?ims)^\.SUBCKT {re.escape(name)}\b.*?^\.ENDS", text)
    if not found:
        raise SimulationError(f"{name} is not in {path}")
    body = re.sub(r"(?im)^M(\S+)", r"N\1", found.group(0))
    body = re.sub(r"\s+w=\S+", "", body)
    junctions = r"\g<0> asej={\1*fin_area} adej={\1*fin_area} psej={\1*fin_perimeter} pdej={\1*fin_perimeter}"
    body = re.sub(r"(?im)^N.*\bnfin=(\d+)\s*$", junctions, body)
    head = re.match(r"(?s)^.*?\n(?!\+)", body).end()
    return body[:head] + f".include {PARASITICS}\n" + body[head:] + "\n"


# quadrature phases as the module drives them, rail to rail with 20 ps edges through 100 ohm
PHASES = ("ck0", "ck90", "ck180", "ck270")
PHASE_PERIOD = 160e-12
PHASE_EDGE = 20e-12


def phase_delay(index):
    """When phase index starts its rising edge."""
    return index * PHASE_PERIOD / len(PHASES)


BENCH_PHASES = ["* bench phases, 20 ps edges through 100 ohm"]
for _index, _name in enumerate(PHASES):
    BENCH_PHASES += [f"Vsrc_{_name} src_{_name} 0 PULSE(0 {{vdd}} {phase_delay(_index) * 1e12:g}p "
                     f"{PHASE_EDGE * 1e12:g}p {PHASE_EDGE * 1e12:g}p {(PHASE_PERIOD / 2 - PHASE_EDGE) * 1e12:g}p "
                     f"{PHASE_PERIOD * 1e12:g}p)",
                     f"Rsrc_{_name} src_{_name} {_name} {{100*rscale}}"]


# The lines stand in for the package trace at the output stage's benches. rel=10 keeps a
# lossless line from doubling its breakpoints through long runs.
BENCH_LOAD = [
    "* bench load: 50 ohm lines terminated to vdd",
    "Tp padp 0 farp 0 Z0=50 TD=50p rel=10",
    "Tn padn 0 farn 0 Z0=50 TD=50p rel=10",
    "Rfarp farp vdd 50",
    "Rfarn farn vdd 50",
]
