#!/usr/bin/env python3
"""Flow bench: ustro_logic through the stock OpenROAD flow, with slack at both corners."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustro import flow_reports  # noqa: E402

CORNERS = ("slow", "fast")
STAGE_PATH = Path("asap7") / "ustro_logic" / "base"


def run_flow(work):
    log = work.parent / "flow.log"
    print("flow: the stock OpenROAD flow starts now, about 33 CPU minutes on eight threads, about 10 minutes of wall time on free cores", flush=True)
    with log.open("w") as handle:
        result = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT, env={**os.environ, "FLOW_WORK": str(work)})
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise flow_reports.ReportError(f"flow/run.sh exited {result.returncode}, see {log}:\n" + "\n".join(tail))


def read_file(path):
    try:
        return path.read_text()
    except OSError as error:
        raise flow_reports.ReportError(f"{path}: {error.strerror}") from None


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    work = out / "flow"
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH
    results = work / "results" / STAGE_PATH
    corner_report = read_file(reports / "6_corners.rpt")
    slacks = flow_reports.worst_slacks_ps(corner_report, CORNERS)
    power = {corner: flow_reports.total_power_w(corner_report, corner) for corner in CORNERS}
    derate = flow_reports.derate_pct(read_file(results / "6_final.sdc"))
    violations = flow_reports.metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    area = flow_reports.metric(logs / "6_report.json", "finish__design__instance__area")
    utilisation = flow_reports.metric(logs / "6_report.json", "finish__design__instance__utilization")

    for corner in CORNERS:
        for check in flow_reports.CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)] / 1000:.4f}")
    print(f"route_violations = {violations:.0f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation * 100:.1f}")
    for corner in CORNERS:
        print(f"power_{corner}_uw = {power[corner] * 1e6:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except flow_reports.ReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
