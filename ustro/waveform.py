"""Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)."""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Return the columns of a wrdata file by name, the scale also as "time"."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read waveform ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # header
    names = lines[0][1]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name in header")
    if "time" in names[1:]:
        raise WaveformError(f"{path}: a column other than the scale is named time")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number ({error})") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)

    # time order
    # ngspice writes a breakpoint twice at the same time, so the repeat is dropped.
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 2
        raise WaveformError(f"{path}: time decreases at data row {row}")
    data = data[np.concatenate(([True], steps > 0))]
    if len(data) < 2:
        raise WaveformError(f"{path}: fewer than 2 distinct time points")

    columns = {name: data[:, index].copy() for index, name in enumerate(names)}
    columns["time"] = columns[names[0]]
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
