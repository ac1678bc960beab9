import argparse
import sys
from pathlib import Path

import numpy as np

from . import pulse
from .waveform import STEP, WaveformError, bench_file, crossings, read_waveform, resample

COLUMNS = ("diff", "clk", "vdd", "xp", "xn", "yp", "yn", "vb", "impn")


def _edge(time, values, level, rising):
    found = crossings(time, values, level, 1 if rising else -1)
    if len(found) == 0:
        return None
    return found[0]


def time_constant(x, y, step=STEP):
    """Fit y + tau y' = k x' over one slot; return (tau, k) in seconds.

    This is the differentiator's node equation with X driven and Y returned to
    VB through R, where tau = R (C + Cg) and k = R C.
    """
    dx = np.gradient(x, step)
    dy = np.gradient(y, step)
    matrix = np.column_stack([-dy, dx])
    if not np.any(dx):
        raise WaveformError("X does not move in the slot, so the time constant is undecided")
    (tau, gain), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return tau, gain


def slot_figures(wave, slot):
    """Front figures of one slot, in mV and ps, or a list of what could not be found."""
    stop = slot.first + pulse.SLOT_POINTS
    part = {name: wave[name][slot.first:stop] for name in ("time", *COLUMNS)}
    half = float(np.median(part["vdd"])) / 2
    time = part["time"]
    found, missing = {}, []

    found["x_swing_mv"] = min(np.ptp(part["xp"]), np.ptp(part["xn"])) * 1e3
    found["y_peak_mv"] = np.ptp(part["diff"]) / 4 * 1e3

    rise = _edge(time, part["xp"], half, True)
    fall = _edge(time, part["xn"], half, False)
    if rise is None or fall is None:
        missing.append("XP or XN does not cross VDD/2")
    else:
        found["xp_xn_skew_ps"] = abs(rise - fall) * 1e12

    start = _edge(time, part["impn"], half, False)
    end = None if start is None else _edge(time[time > start], part["impn"][time > start], half, True)
    if end is None:
        missing.append("IMPN makes no full impulse")
    else:
        found["w_ps"] = (end - start) * 1e12

    constants = []
    for x, y in (("xp", "yp"), ("xn", "yn")):
        tau, _ = time_constant(part[x], part[y] - part["vb"])
        constants.append(tau)
    found["rc_ps"] = max(constants) * 1e12
    return found, missing


def front_figures(wave, settle=0, count=None):
    figures, notes = pulse.front_figures(wave, settle, count)
    judged = pulse.slots(wave, settle, count)
    worst = {"x_swing_mv": min, "y_peak_mv": min, "xp_xn_skew_ps": max, "w_ps": max, "rc_ps": max}
    values = {name: [] for name in worst}
    for slot in judged:
        found, missing = slot_figures(wave, slot)
        for name, value in found.items():
            values[name].append(value)
        notes += [f"slot at {slot.start * 1e9:.3f} ns: {text}" for text in missing]
    for name, pick in worst.items():
        # a figure missing in any slot is left out, so its row fails
        if len(values[name]) == len(judged):
            figures[name] = pick(values[name])
        else:
            notes.append(f"{name} is not printed")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khoril.frontend",
                                     description="Figures of the front bench of the pulse generator.")
    parser.add_argument("--file", type=Path)
    parser.add_argument("--slots", type=int, help="number of judged slots the waveform must cover")
    try:
        options = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    try:
        path = bench_file(options.file, "front.dat")
        wave = resample(read_waveform(path, ("time",) + COLUMNS))
        figures, notes = front_figures(wave, 0, options.slots)
    except (OSError, WaveformError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"frontend: {note}", file=sys.stderr)
    pulse.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
