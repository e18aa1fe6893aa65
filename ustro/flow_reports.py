"""Figures of the routed logic, read from the OpenROAD flow's own reports."""

import json
import re

CHECKS = ("setup", "hold")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def sections(text):
    """Lines under each '== title' header of the corner report."""
    found = {}
    title = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise ReportError(f"line {number}: section {title!r} twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
        elif line.strip():
            raise ReportError(f"line {number}: text before the first section")
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"no section {title!r}")
    return found[title]


def group_slacks(lines):
    """Slack of each path group, from one 'report_checks -format slack_only' table."""
    slacks = {}
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("Group") or set(stripped) == {"-"}:
            continue
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", stripped)
        if not match:
            raise ReportError(f"unparsed slack line {line!r}")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise ReportError("a slack table without any path group")
    return slacks


def worst_slacks_ps(text, corners):
    """Worst slack over every path group, for each check and corner, in ps."""
    found = sections(text)
    return {(check, corner): min(group_slacks(section(found, f"{check} {corner}")).values())
            for corner in corners for check in CHECKS}


def total_power_w(text, corner):
    """Total of the power table that report_power wrote at one corner."""
    for line in section(sections(text), f"power {corner}"):
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                raise ReportError(f"unparsed power line {line!r}")
            return float(fields[4])
    raise ReportError(f"no Total line in the power table at {corner}")


def derate_pct(sdc_text):
    """Smallest derate, in %, of the early and late cell and net delays in the flow's written SDC.

    A side or a delay kind that no set_timing_derate covers counts as 0%.
    """
    margins = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        sides = flags & {"-early", "-late"}
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]) or len(sides) != 1:
            raise ReportError(f"unparsed derate line {line!r}")
        side = sides.pop()
        factor = float(values[0])
        margin = (1.0 - factor if side == "-early" else factor - 1.0) * 100.0
        for kind in flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}:
            margins[(side, kind)] = min(margin, margins.get((side, kind), margin))
    every = [(side, kind) for side in ("-early", "-late") for kind in ("-cell_delay", "-net_delay")]
    return max(0.0, min(margins.get(key, 0.0) for key in every))


def metric(path, key):
    """One value from a flow stage's metrics file."""
    try:
        metrics = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return float(value)
