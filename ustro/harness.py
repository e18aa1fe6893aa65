"""Verilator logic harness: one case file in, its key = value figures out."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "harness" / "ustro_harness"

# fw/ustro_fw.h and fw/ustro_regs.h
FW_RESULTS = {"ok": 0, "dead_clock": 1, "fail_state": 2, "train_wait": 3, "monitor_silent": 4, "mission_wait": 5,
              "no_eye": 6, "fail_wait": 7}
STATES = {"wait_clocks": 0, "trim": 1, "train": 2, "retrim": 3, "mission": 4, "fail": 7}
CAUSES = {"none": 0, "trim_timeout": 1, "trim_range": 2, "train_timeout": 3, "retrim_timeout": 4, "retrim_range": 5,
          "train_no_eye": 6}

RESULTS = (
    "fw_result", "fw_stage", "fw_polls", "fw_boost", "fw_clocks_at_mission", "fw_codes_scored", "fw_best_score_mv",
    "first_trim_code",
    "state", "cause", "trim_fail", "train_done", "trip_low", "trip_high", "cmp_code", "result_code",
    "boost_code", "trim_code", "null_code", "residual_mv", "residual_lsb", "null_residual_mv", "excess_lsb",
    "retrim_shift", "word_clocks_to_mission", "word_clocks", "bus_cycles", "clock_stopped",
    "fw_bus_cycles_after_stop", "decisions", "stale_decisions", "bal_low_decisions", "monitor_starts",
    "monitor_code_changes",
)
CAPTURED = {
    "none": (),
    "prbs": ("prbs_bits", "prbs_errors", "prbs_phase", "prbs_match"),
    "host_word": ("word_order_halves", "word_transitions", "word_order_ok"),
}

LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
KEY = re.compile(r"^[a-z][a-z0-9_]*$")


class HarnessError(RuntimeError):
    pass


def case_text(params):
    """Case file text, one key = value a line, lists space-separated."""
    lines = []
    for key, value in params.items():
        if not KEY.match(key):
            raise HarnessError(f"bad case key {key!r}")
        if isinstance(value, (list, tuple)):
            value = " ".join(str(item) for item in value)
        value = str(value)
        if not value or "\n" in value or "#" in value or "=" in value:
            raise HarnessError(f"bad value for {key}: {value!r}")
        lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


def number(text):
    if text == "nan":
        return math.nan
    try:
        return int(text)
    except ValueError:
        return float(text)


def lines(text):
    """key = number lines, every one of which must parse."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            raise HarnessError(f"garbled harness line {line!r}")
        key, value = match.groups()
        if key in figures:
            raise HarnessError(f"harness printed {key} twice")
        try:
            figures[key] = number(value)
        except ValueError:
            raise HarnessError(f"harness line {line!r} holds no number") from None
    return figures


def parse(text, capture="none"):
    """Figures from the harness output for one case, all of them present."""
    if capture not in CAPTURED:
        raise HarnessError(f"unknown capture {capture!r}")
    figures = lines(text)
    missing = [key for key in RESULTS + CAPTURED[capture] if key not in figures]
    if missing:
        raise HarnessError(f"harness output lacks {', '.join(missing)}")
    return figures


def build():
    done = subprocess.run(["make", "harness"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise HarnessError(f"make harness failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def find(binary):
    if binary is None:
        binary = BINARY
        if not binary.exists():
            build()
    binary = Path(binary)
    if not binary.exists():
        raise HarnessError(f"no harness binary at {binary}")
    return binary


def self_check(binary=None):
    """The harness's stream checks and DAC on its own made-up inputs."""
    done = subprocess.run([str(find(binary)), "--self-check"], capture_output=True, text=True)
    if done.returncode != 0:
        raise HarnessError(f"harness self-check exited {done.returncode}: {done.stderr.strip()[-500:]}")
    return lines(done.stdout)


def run(params, folder, name="case", binary=None):
    """Write the case, run the harness on it, and return its figures."""
    binary = find(binary)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case = folder / f"{name}.case"
    case.write_text(case_text(params))
    done = subprocess.run([str(binary), str(case)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise HarnessError(f"harness exited {done.returncode} on {case}: {done.stderr.strip()[-500:]}")
    return parse(done.stdout, str(params.get("capture", "none")))
