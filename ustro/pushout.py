"""Push-out points from clock-to-q curves, and hand-off margins beyond them."""

import math
import re

RISE = 0.10
SETTLE = 0.05
SIDES = ("setup", "hold")
VALUES = {1: "rise", 0: "fall"}
DIRECTIONS = {1: "rising", 0: "falling"}


class PushoutError(ValueError):
    pass


def settled(points):
    """Mean clock-to-q of the settled slots for each data direction, every one of them captured."""
    found = {}
    for value, direction in VALUES.items():
        slots = [point for point in points if point.kind == "settled" and point.value == value]
        if not slots:
            raise PushoutError(f"no settled slot of {direction} data")
        lost = [point for point in slots if point.state != "captured"]
        if lost:
            raise PushoutError(f"{len(lost)} settled slots of {direction} data were not captured")
        found[value] = sum(point.delay for point in slots) / len(slots)
    return found


def curve(points, side, value):
    """(position, clock-to-q, state) of one side and direction, farthest first. The position is
    the separation ahead of the edge on the setup side and the hold after it on the hold side.
    Points whose q already stood at the new level tell nothing and are left out."""
    chosen = [point for point in points if point.kind == "measure" and point.side == side and point.value == value]
    rows = [(point.separation if side == "setup" else point.hold, point.delay, point.state)
            for point in chosen if point.state != "unknown"]
    if any(not math.isfinite(position) for position, _, _ in rows):
        raise PushoutError(f"{side} of {VALUES[value]} data has a point without a position")
    return sorted(rows, key=lambda row: row[0], reverse=True), len(chosen) > len(rows)


def _first_pushed(rows, base, label):
    """Index of the first point, from the far end, that was lost or took 10% over the settled
    clock-to-q, or None where none did."""
    if not rows:
        raise PushoutError(f"{label}: no points")
    if not base > 0:
        raise PushoutError(f"{label}: settled clock-to-q of {base} s")
    far = rows[0]
    if far[2] != "captured":
        raise PushoutError(f"{label}: never settles, the farthest point at {far[0] * 1e12:.1f} ps was not captured")
    if abs(far[1] - base) > SETTLE * base:
        raise PushoutError(f"{label}: never settles, {far[1] / base - 1:+.1%} against the settled clock-to-q at"
                           f" {far[0] * 1e12:.1f} ps")
    threshold = (1 + RISE) * base
    for index, (_, delay, state) in enumerate(rows):
        if state != "captured" or delay >= threshold:
            return index, threshold
    return None, threshold


def _never(rows, base, label):
    return PushoutError(f"{label}: never pushes out, {rows[-1][1] / base - 1:+.1%} at {rows[-1][0] * 1e12:.1f} ps")


def bracket(points, side, value, base, near_end):
    """Far and near positions around the first pushed-out point. Where points past the last good
    one told nothing, the bracket runs from it to near_end."""
    label = f"{side} of {VALUES[value]} data"
    rows, lost = curve(points, side, value)
    index, _ = _first_pushed(rows, base, label)
    if index is None:
        if lost:
            return rows[-1][0], near_end
        raise _never(rows, base, label)
    return rows[index - 1][0], rows[index][0]


def find(points, side, value, base):
    """Position where the clock-to-q first reaches 10% over its settled value, walking in from the
    far end. Between the last good point and one that was lost the last good point is taken."""
    label = f"{side} of {VALUES[value]} data"
    rows, _ = curve(points, side, value)
    index, threshold = _first_pushed(rows, base, label)
    if index is None:
        raise _never(rows, base, label)
    (far, far_delay, _), (near, near_delay, state) = rows[index - 1], rows[index]
    if state != "captured":
        return far
    return far + (threshold - far_delay) * (near - far) / (near_delay - far_delay)


def margins(raw, pushouts):
    """Raw separation less push-out point for each side, the worse direction.

    raw and pushouts map (side, value) to seconds."""
    found = {}
    for side in SIDES:
        found[side] = min(raw[side, value] - pushouts[side, value] for value in VALUES)
    return found


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(log, required, prefix="tree_"):
    """Every "name = value" line of an ngspice log whose name starts with prefix, each once and
    finite, with every required name among them."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or not match.group(1).startswith(prefix):
            continue
        name, text = match.groups()
        if name in found:
            raise PushoutError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise PushoutError(f"garbled figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise PushoutError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise PushoutError(f"the tree deck printed no {', '.join(missing[:3])}")
    return found
