"""Offset trim: mismatch draws, the trim loop's codes and the offset figures read from ngspice."""

import numpy as np

from ustro import stage

# mismatch: uniform in +-20 mV, so sigma 11.5 mV
SPREAD = 20e-3
DRAWN_CELLS = ("predrv_cml", "driver_cml", "boost_cc", "trim_dac", "strongarm")


class TrimError(RuntimeError):
    pass


class Unresolved(TrimError):
    pass


# mismatch draws


def seeded_draw(seed):
    rng = np.random.default_rng(seed)
    return {cell: {hook: float(rng.uniform(-SPREAD, SPREAD)) for hook in stage.MISMATCH_HOOKS[cell]}
            for cell in DRAWN_CELLS}


def worst_draw(pad_sign, comparator_signs, comparator_sign, driver_signs, source_sign):
    """Every pair device at the full 20 mV. In the kit's BSIM-CMG model a positive delvtrand
    lowers the threshold, so it makes a device stronger. pad_sign +1 puts padp above padn through
    the boost slices (the device draining padn made stronger), comparator_sign +1 makes the
    comparator answer 1 more readily, and source_sign +1 makes the DAC's MSB source weak and the
    others strong, so the steps at the major carry are the largest the spread allows. The driver
    pair gets driver_signs[pad_sign]; the trim can't see it, so the bench also reads the mission
    offset with it reversed."""
    boost = {}
    for k in range(7):
        boost[f"dv_p{k}"] = pad_sign * SPREAD
        boost[f"dv_n{k}"] = -pad_sign * SPREAD
    sources = {f"dv_src{k}": (-source_sign if k == 6 else source_sign) * SPREAD for k in range(7)}
    return {
        "predrv_cml": {"dv_in1p": pad_sign * SPREAD, "dv_in1n": -pad_sign * SPREAD,
                       "dv_in2p": pad_sign * SPREAD, "dv_in2n": -pad_sign * SPREAD},
        "driver_cml": dict(driver_signs[pad_sign]),
        "boost_cc": boost,
        "trim_dac": {"dv_signp": pad_sign * SPREAD, "dv_signn": -pad_sign * SPREAD, **sources},
        "strongarm": {hook: sign * comparator_sign * SPREAD for hook, sign in comparator_signs.items()},
    }


def reversed_driver(mismatch):
    """The same draw with the driver pair's offsets reversed."""
    flipped = {cell: dict(values) for cell, values in mismatch.items()}
    flipped["driver_cml"] = {hook: -value for hook, value in mismatch.get("driver_cml", {}).items()}
    return flipped


# codes and figures

def parse_request(line):
    fields = line.split()
    if len(fields) != 7 or fields[0] != "decide":
        raise TrimError(f"stepper said {line.strip()!r}")
    swap, cmp_short, cmp_sign, cmp_magnitude, trim_sign, trim_magnitude = (int(field) for field in fields[1:])
    cmp_code = cmp_magnitude if cmp_sign else -cmp_magnitude
    trim_code = trim_magnitude if trim_sign else -trim_magnitude
    return swap, cmp_short, cmp_code, trim_code


def parse_result(line):
    fields = line.split()
    if not fields or fields[0] != "result":
        raise TrimError(f"stepper said {line.strip()!r}")
    result = {}
    for field in fields[1:]:
        key, _, value = field.partition("=")
        result[key] = int(value)
    expected = {"fail", "final", "trip_low", "trip_high", "cmp_code", "clocks", "evaluations"}
    if set(result) != expected:
        raise TrimError(f"stepper result lacks {', '.join(sorted(expected - set(result)))}")
    return result


def signed(code, width=7):
    """A sign-magnitude code of trim_loop (sign bit above the magnitude, 1 positive) as a number."""
    if not 0 <= code < 1 << (width + 1):
        raise TrimError(f"code {code} has more than {width + 1} bits")
    magnitude = code & ((1 << width) - 1)
    return magnitude if code >> width & 1 else -magnitude


def mission_offset(values, one, zero):
    """Mean of the long-run one and zero levels at the pads (DR2)."""
    return (values[one] + values[zero]) / 2


def worst_by_magnitude(values):
    """The value of largest magnitude, its sign kept."""
    values = list(values)
    if not values:
        raise TrimError("no draws to take a worst from")
    return max(values, key=abs)


def require_operating_point(log):
    """ngspice falls back to a transient op when Newton, gmin and source stepping all fail, and
    that op stops before the output stage's bias has settled."""
    if "Transient op started" in log:
        raise TrimError("an operating point fell back to ngspice's transient op")


def read_points(log, labels):
    """Pad difference of each operating point from its line "point LABEL VPADP VPADN", each exactly once."""
    require_operating_point(log)
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 4 or fields[1] not in labels:
            raise TrimError(f"unexpected operating point line {line.strip()!r}")
        if fields[1] in values:
            raise TrimError(f"operating point {fields[1]} printed twice")
        values[fields[1]] = float(fields[2]) - float(fields[3])
    missing = [label for label in labels if label not in values]
    if missing:
        raise TrimError(f"operating points missing from the log: {', '.join(missing)}")
    return values


def read_decision(log, vdd):
    """The comparator's latched output before the clock falls and after the reset half, from the
    line "decision out_fall V out_sample V"."""
    lines = [line.split() for line in log.splitlines() if line.startswith("decision ")]
    if len(lines) != 1:
        raise TrimError(f"{len(lines)} decision lines in the log, expected one")
    fields = lines[0]
    if len(fields) != 5 or fields[1] != "out_fall" or fields[3] != "out_sample":
        raise TrimError(f"garbled decision line {' '.join(fields)!r}")
    values = {"out_fall": float(fields[2]), "out_sample": float(fields[4])}

    # both instants must show one settled CMOS level
    levels = []
    for name in ("out_fall", "out_sample"):
        value = values[name]
        if not -0.1 * vdd < value < 1.1 * vdd:
            raise TrimError(f"comparator output {value:g} V at {name} is no voltage of this circuit (a failed measure)")
        if 0.2 * vdd < value < 0.8 * vdd:
            raise Unresolved(f"comparator output {value:.3f} V at {name} is not a logic level")
        levels.append(int(value > vdd / 2))
    if levels[0] != levels[1]:
        raise TrimError("comparator output changed during the reset half")
    return levels[0]
