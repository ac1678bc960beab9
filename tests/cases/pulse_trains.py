"""Generates the synthetic pulse trains of the pulse-analysis tests.

The trains are written at test time in the bench waveform format (ngspice wrdata with
wr_singlescale and wr_vecnames), so no waveform is committed.
"""
import math

import numpy as np
from scipy.special import erfc, erfcx

VDD = 1.8
SLOT = 4e-9
EDGE = 50e-12
FIRST_EDGE = 1e-9
STEPS = (5e-12, 3e-12, 4e-12, 2e-12, 5e-12, 1e-12)

SHOT = {
    "shape": "monocycle",
    "amplitude": 0.2,
    "sign": 1,
    "tau": 420e-12,
    "centre": 0.9e-9,
    "rc": 0.0,
    "win_rise": 0.2e-9,
    "win_fall": 1.4e-9,
    "data_change": 2e-9,
}


def monocycle(time, amplitude, centre, tau):
    u = 2 * math.pi * (time - centre) / tau
    return -amplitude * math.sqrt(math.e) * u * np.exp(-u * u / 2)


def differentiated(time, centre, tau, rc):
    """A Gaussian of sigma tau / (2 pi) through a CR high-pass of time constant rc, unit Gaussian height."""
    sigma = tau / (2 * math.pi)
    x = time - centre
    z = (sigma / rc - x / sigma) / math.sqrt(2)
    scale = sigma * math.sqrt(math.pi / 2)

    # erfcx early and erfc late keep both exponentials finite
    with np.errstate(over="ignore", invalid="ignore"):
        early = scale * np.exp(-x * x / (2 * sigma**2)) * erfcx(np.maximum(z, 0))
        late = scale * np.exp(np.minimum(sigma**2 / (2 * rc**2) - x / rc, 0)) * erfc(z)
    return np.exp(-x * x / (2 * sigma**2)) - np.where(z > 0, early, late) / rc


def fft_tau_of_differentiated(tau, rc):
    """1 / f at the spectral peak of `differentiated`, from |f exp(-(2 pi f sigma)^2 / 2) / (1 + j 2 pi f rc)|."""
    sigma = tau / (2 * math.pi)
    square = (-sigma**2 + math.sqrt(sigma**4 + 4 * sigma**2 * rc**2)) / (2 * sigma**2 * rc**2)
    return 2 * math.pi / math.sqrt(square)


def ten_percent_offset(tau):
    """Distance from a monocycle's centre to its outer 10 % points."""
    u = 3.0
    for _ in range(60):
        value = u * math.exp(-u * u / 2) - 0.1 * math.exp(-0.5)
        slope = (1 - u * u) * math.exp(-u * u / 2)
        u -= value / slope
    return u * tau / (2 * math.pi)


def ramp(time, crossing, low, high):
    """A 50 ps linear edge from low to high whose 50 % point is at crossing."""
    return low + (high - low) * np.clip((time - crossing) / EDGE + 0.5, 0, 1)


def time_points(stop, steps=STEPS):
    """Non-uniform time points from 0 to stop, cycling through steps."""
    cycle = np.asarray(steps)
    count = int(math.ceil(stop / cycle.mean())) + len(cycle)
    time = np.concatenate(([0.0], np.cumsum(np.resize(cycle, count))))
    time = time[time < stop - cycle.min() / 2]
    return np.append(time, stop)


def shot(time, start, spec, rng):
    """The diff waveform of one slot."""
    centre = start + spec["centre"]
    magnitude = spec["sign"] * spec["amplitude"]
    shape = spec["shape"]
    if shape == "monocycle":
        return monocycle(time, magnitude, centre, spec["tau"])
    if shape == "differentiated":
        values = differentiated(time, centre, spec["tau"], spec["rc"])
        return magnitude * values / np.max(np.abs(values))
    if shape == "empty":
        return np.zeros_like(time)
    inside = (time >= start) & (time < start + SLOT)
    if shape == "step":
        return np.where(inside & (time >= centre), magnitude, 0.0)
    if shape == "noise":
        return np.where(inside, rng.normal(0, spec["amplitude"], len(time)), 0.0)
    raise ValueError(f"unknown shape {shape}")


def train(bits, settle=2, mode="bpsk", shots=None, win=True, current=2e-3, settle_current=None,
          tail=1e-9, noise=0.0, steps=STEPS, seed=1, **defaults):
    """Columns of a bench waveform: `settle` slots, then one judged slot per bit.

    shots maps a judged slot's index to the keys of SHOT that it changes; the other keys
    come from SHOT and defaults. In bpsk every slot holds a pulse whose sign follows its
    bit, in ook and front only '1' slots do (front marks every slot '1').
    """
    rng = np.random.default_rng(seed)
    shots = shots or {}
    settle_bits = [(index + 1) % 2 for index in range(settle)]
    pattern = settle_bits + list(bits)
    count = len(pattern)
    stop = FIRST_EDGE + count * SLOT + tail
    time = time_points(stop, steps)

    clock = np.zeros_like(time)
    data = np.full_like(time, VDD * pattern[0])
    window = np.zeros_like(time)
    diff = np.zeros_like(time)
    for index, bit in enumerate(pattern):
        start = FIRST_EDGE + index * SLOT
        spec = SHOT | defaults | shots.get(index - settle, {})
        clock = clock + ramp(time, start, 0, VDD) - ramp(time, start + SLOT / 2, 0, VDD)
        if index + 1 < count and pattern[index + 1] != bit:
            data = data + ramp(time, start + spec["data_change"], 0, VDD * (pattern[index + 1] - bit))
        fires = mode == "bpsk" or bit == 1
        if fires:
            if spec["win_rise"] is not None:
                window = window + ramp(time, start + spec["win_rise"], 0, VDD) - ramp(time, start + spec["win_fall"], 0, VDD)
            polarity = 1 if (bit == 1 or mode != "bpsk") else -1
            diff = diff + polarity * shot(time, start, spec, rng)
        elif index >= settle and index - settle in shots:
            diff = diff + shot(time, start, spec, rng)

    if noise:
        diff = diff + rng.normal(0, noise, len(time))
    supply = np.full_like(time, current)
    if settle_current is not None:
        # the boundaries fall on time points, up to rounding of the summed steps
        margin = min(steps) / 2
        judged = (time >= FIRST_EDGE + settle * SLOT - margin) & (time <= FIRST_EDGE + count * SLOT + margin)
        supply = np.where(judged, current, settle_current)
    columns = {"time": time, "diff": diff, "clk": clock, "data": data}
    if win:
        columns["win"] = window
    columns["isupply"] = supply
    columns["vdd"] = np.full_like(time, VDD)
    return columns


def write(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")
    return path
