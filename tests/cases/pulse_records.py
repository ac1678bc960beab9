"""Generates the single-pulse records of the fit command's tests and the mismatch bench's record.

The records beside this script were written by running it from the repository root
(python3 tests/cases/pulse_records.py). Every .txt record is a 90 mV peak-to-peak monocycle
in a 4 ns record. The noisy one is drawn from numpy's default_rng with a fixed seed, and
a later numpy can draw other values from the same seed, so the committed file is the
test input and is not regenerated at test time.

pulse_mismatch.dat holds the mismatch bench's columns and pattern (2 settling bits, then
1010, up to 25.2 ns) on a 10 ps grid, with one low '0' pulse, one early WIN fall and one
late WIN rise.
"""
from pathlib import Path

import numpy as np

try:
    from . import pulse_trains as trains
except ImportError:
    import pulse_trains as trains

HERE = Path(__file__).resolve().parent
STOP = 4e-9 - 1e-12
AMPLITUDE = 0.045
CENTRE = 1.5e-9
TAU = 420e-12
STEP_AT = 3e-9
NOISE = 2e-3
SEED = 1

# level is the record's baseline in V, step a shift of that level at STEP_AT in V
RECORDS = {
    "pulse_offset.txt": {"level": 0.02, "step": 0.0},
    "pulse_single_ended.txt": {"level": 1.7, "step": 0.0, "amplitude": -AMPLITUDE, "tau": 480e-12},
    "pulse_step.txt": {"level": 0.0, "step": 0.03},
    "pulse_step_inside.txt": {"level": 0.0, "step": 0.019 * 2 * AMPLITUDE},
    "pulse_step_past.txt": {"level": 0.0, "step": 0.021 * 2 * AMPLITUDE},
    "pulse_noisy.txt": {"level": 0.0, "step": 0.0, "noise": NOISE},
}

# keys of pulse_trains.train for pulse_mismatch.dat
MISMATCH = {
    "bits": [1, 0, 1, 0],
    "settle": 2,
    "shots": {1: {"amplitude": 0.19}, 2: {"win_fall": 1.3e-9}, 3: {"win_rise": 0.25e-9}},
    "current": 2.5e-3,
    "settle_current": 10e-3,
    "tail": 0.2e-9,
    "steps": (10e-12,),
}


def record(level, step, amplitude=AMPLITUDE, tau=TAU, noise=0.0):
    """Time and voltage of one record.

    A noiseless record is taken at the bench's uneven time points, a noisy one at 1 ps,
    so the noise is white up to the fit command's own grid.
    """
    if noise:
        time = np.arange(round(STOP / 1e-12) + 1) * 1e-12
    else:
        time = trains.time_points(STOP)
    values = level + np.where(time >= STEP_AT, step, 0.0) + trains.monocycle(time, amplitude, CENTRE, tau)
    if noise:
        values = values + np.random.default_rng(SEED).normal(0, noise, len(time))
    return time, values


def write(path, time, values):
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        np.savetxt(handle, np.column_stack([time, values]), fmt="% .8e", delimiter=" ")
    return path


if __name__ == "__main__":
    for name, spec in RECORDS.items():
        write(HERE / name, *record(**spec))
    trains.write(HERE / "pulse_mismatch.dat", trains.train(**MISMATCH))
