import math
import os
from pathlib import Path

import numpy as np

STEP = 1e-12


class WaveformError(Exception):
    pass


def _table(path, numbered, width):
    """Rows of `width` finite numbers; the first bad line is named."""
    if not numbered:
        raise WaveformError(f"{path}: no data rows")
    try:
        table = np.loadtxt([text for _, text in numbered], comments=None, ndmin=2)
        if table.shape[1] == width and np.all(np.isfinite(table)):
            return table
    except ValueError:
        pass

    # find the first bad line for the message
    for line, text in numbered:
        fields = text.split()
        if len(fields) != width:
            raise WaveformError(f"{path}:{line}: {len(fields)} values where {width} are expected")
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{line}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{line}: {field!r} is not a finite number")
    raise WaveformError(f"{path}: unreadable numbers")


def _check_time(path, time):
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two rows")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise WaveformError(f"{path}: time does not increase at data row {row}")


def _lines(path):
    """Numbered lines of a text file that are not blank."""
    lines = Path(path).read_text(errors="replace").splitlines()
    numbered = [(number, text) for number, text in enumerate(lines, 1) if text.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")
    return numbered


def read_waveform(path, needed):
    """The columns of a wrdata file (singlescale, with vector names) by name, time first."""
    numbered = _lines(path)
    names = numbered[0][1].split()
    if names[0] != "time":
        raise WaveformError(f"{path}: the header starts with {names[0]!r}, not 'time'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name is repeated in the header")
    missing = [name for name in needed if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing column {', '.join(missing)}")

    table = _table(path, numbered[1:], len(names))
    columns = {name: table[:, index] for index, name in enumerate(names)}
    _check_time(path, columns["time"])
    return columns


def read_pulse(path):
    """Time and voltage of a two-column text file; a first line of names is allowed."""
    numbered = _lines(path)
    try:
        for field in numbered[0][1].split():
            float(field)
    except ValueError:
        numbered = numbered[1:]
    table = _table(path, numbered, 2)
    _check_time(path, table[:, 0])
    return table[:, 0], table[:, 1]


def resample(columns, step=STEP):
    """Every column linearly interpolated onto a uniform grid from the first time point."""
    time = columns["time"]
    count = int(math.floor((time[-1] - time[0]) / step + 1e-6)) + 1
    grid = time[0] + step * np.arange(count)
    result = {name: np.interp(grid, time, values) for name, values in columns.items() if name != "time"}
    result["time"] = grid
    return result


def crossings(time, values, level, direction=0):
    """Times where values cross level, by linear interpolation; direction 1 rising, -1 falling, 0 both."""
    offset = values - level
    above = offset > 0
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def bench_file(path, name):
    """PATH, or NAME in the run folder that signoff gives in SIGNOFF_DIR."""
    if path is not None:
        return Path(path)
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("no --file given and SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def integral(time, values, start, stop):
    """Trapezoid integral of values from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the span {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the "
                            f"waveform ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(points, time, values)
    return float(np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(points)))
