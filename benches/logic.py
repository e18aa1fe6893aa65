#!/usr/bin/env python3
"""Logic bench: the harness cases around the lane plant and the Icarus reset test."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import harness  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
ICARUS = ROOT / "benches" / "logic"
NOISE_CASE = "noisy_votes8"
NOISE_SEEDS = range(1, 17)
CALIBRATION_CASE = "pad_out_of_range"
TRAINING_FAILURE_CASE = "shut_eye"
TRAINING_CASE = "nominal"
NAMED = {"fw_result": harness.FW_RESULTS, "state": harness.STATES, "cause": harness.CAUSES}


class BenchError(RuntimeError):
    pass


# cases

def read_case(path):
    """Plant parameters and expectations of one case file."""
    params, expectations = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not key or not value:
            raise BenchError(f"{path}:{number}: not a key = value line")
        target = expectations if key.startswith("expect_") else params
        if key in target:
            raise BenchError(f"{path}: {key} given twice")
        target[key] = value
    if not expectations:
        raise BenchError(f"{path}: no expectations")
    return params, expectations


def expected_value(figure, text):
    if figure in NAMED and text in NAMED[figure]:
        return NAMED[figure][text]
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"expectation {figure} = {text!r} is not a number or a known name") from None


def judge(figures, expectations):
    """Failed expectations, as text. A missing or nan figure never passes."""
    misses = []
    for key, text in expectations.items():
        name = key[len("expect_"):]
        if name.startswith("abs_") and name.endswith("_max"):
            figure, test, label = name[4:-4], lambda value, limit: abs(value) <= limit, "|{}| <= {}"
        elif name.endswith("_max"):
            figure, test, label = name[:-4], lambda value, limit: value <= limit, "{} <= {}"
        elif name.endswith("_min"):
            figure, test, label = name[:-4], lambda value, limit: value >= limit, "{} >= {}"
        else:
            figure, test, label = name, lambda value, limit: value == limit, "{} == {}"
        limit = expected_value(figure, text)
        value = figures.get(figure)
        if value is None:
            misses.append(f"{figure} not printed")
        elif math.isnan(value) or not test(value, limit):
            misses.append(f"{label.format(figure, text)} failed with {value}")
    return misses


def run_case(path, folder):
    params, expectations = read_case(path)
    figures = harness.run(params, folder, name=path.stem)
    return figures, judge(figures, expectations)


# seeded noise sweep at eight votes and at one

def noise_sweep(folder):
    params, _ = read_case(CASES / f"{NOISE_CASE}.case")
    worst, beyond, missed = {}, {}, {}
    for votes in (8, 1):
        residuals = []
        missed[votes] = 0
        for seed in NOISE_SEEDS:
            run = dict(params, votes=votes, seed=seed)
            figures = harness.run(run, folder, name=f"noise_votes{votes}_seed{seed}")
            if figures["state"] == harness.STATES["mission"]:
                residuals.append(abs(figures["residual_lsb"]))
            else:
                missed[votes] += 1
        worst[votes] = max(residuals, default=math.nan)
        beyond[votes] = sum(residual > 1 for residual in residuals) + missed[votes]
    return worst, beyond, missed


# Icarus testbenches

def icarus(folder, bench):
    """Compile and run one Icarus testbench; return its output and whether it passed its own checks."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed, so {bench} can't run")
    sources = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not sources:
        raise BenchError("no RTL under rtl/")
    image = folder / f"{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ICARUS), "-s", bench, "-o", str(image), *map(str, sources),
                               str(ICARUS / f"{bench}.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}: {compiled.stderr.strip()[-1000:]}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)

    # each testbench ends its own failed checks with $fatal
    passed = done.returncode == 0 and re.search(rf"(?m)^{bench} = pass\s*$", done.stdout) is not None
    return done.stdout, passed


def reset_test(folder):
    output, passed = icarus(folder, "reset_tb")
    found = re.findall(r"(?m)^reset_unknown_outputs = (\d+)\s*$", output)
    if len(found) != 1:
        raise BenchError("the reset test gave no single reset_unknown_outputs line")
    return int(found[0]), passed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    harness.build()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.process_time()
    paths = sorted(CASES.glob("*.case"))
    if not paths:
        raise BenchError(f"no cases under {CASES}")

    passed = {}
    training = None
    for path in paths:
        figures, misses = run_case(path, folder / "cases")
        passed[path.stem] = not misses
        for miss in misses:
            print(f"note: {path.stem}: {miss}")
        if path.stem == TRAINING_CASE:
            training = figures["word_clocks_to_mission"]

    worst, beyond, missed = noise_sweep(folder / "noise")
    passed["noise_sweep"] = beyond[8] == 0
    if beyond[8]:
        print(f"note: noise_sweep: {beyond[8]} of {len(NOISE_SEEDS)} seeds miss MISSION or end beyond one LSB at eight votes")

    unknown, passed["reset_tb"] = reset_test(folder)
    if not passed["reset_tb"]:
        print("note: reset_tb: the Icarus testbench's own checks failed, see reset_tb.log")
    _, passed["trim_tb"] = icarus(folder, "trim_tb")
    if not passed["trim_tb"]:
        print("note: trim_tb: the Icarus trim testbench's own checks failed, see trim_tb.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime) + time.process_time() - start

    if training is None:
        raise BenchError(f"the {TRAINING_CASE} case is missing")
    for name in (CALIBRATION_CASE, TRAINING_FAILURE_CASE):
        if name not in passed:
            raise BenchError(f"the {name} case is missing")

    print(f"note: noise sweep over seeds {NOISE_SEEDS.start} to {NOISE_SEEDS.stop - 1} of the {NOISE_CASE} case")
    for name, result in passed.items():
        print(f"case_{name} = {int(result)}")
    for votes in (8, 1):
        if math.isnan(worst[votes]):
            print(f"note: no seed reached MISSION at {votes} votes, so there is no worst residual")
        else:
            print(f"noise_votes{votes}_worst_residual_lsb = {worst[votes]:.4g}")
    print(f"noise_votes8_seeds_beyond_1lsb = {beyond[8]}")
    print(f"noise_votes1_seeds_beyond_1lsb = {beyond[1]}")
    print(f"noise_votes8_seeds_without_mission = {missed[8]}")
    print(f"noise_votes1_seeds_without_mission = {missed[1]}")
    print(f"failures = {sum(not result for result in passed.values())}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"calibration_failure_flagged = {int(passed[CALIBRATION_CASE])}")
    print(f"training_failure_flagged = {int(passed[TRAINING_FAILURE_CASE])}")
    if training < 0:
        print(f"note: the {TRAINING_CASE} case did not reach MISSION, so there is no training time")
    else:
        print(f"train_word_clocks_nominal = {training}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, harness.HarnessError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
