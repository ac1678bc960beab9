"""Supply energy per pulse of the pattern benches, split by where it goes.

ien is the current that the driver's four enable inputs draw while it flows into them, which is
charge the enable gates' pull-ups take from VDD. ictrl, ifront, iref and iload, where the bench
gives each block its own supply, split the same energy by block (iload is the tail current that
the output loads carry).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .pulse import energy as supply_energy, judged_span, slots
from .waveform import WaveformError, bench_file, integral, read_waveform, resample

COLUMNS = ("diff", "clk", "data", "isupply", "vdd", "win", "ien")
SETTLE = {"bpsk": 4, "ook": 4}
LOAD_OHM = 100.0
BLOCKS = {"ictrl": "ctrl_pj", "ifront": "front_pj", "iref": "bias_pj", "iload": "tail_pj"}


def pulses_sent(mode, judged):
    """Every judged slot fires in BPSK; in OOK only the slots whose DATA is 1."""
    if mode == "bpsk":
        return len(judged)
    ones = sum(1 for slot in judged if slot.bit == 1)
    if ones == 0:
        raise WaveformError("no judged OOK slot holds a '1', so no pulse was sent")
    return ones


def breakdown(wave, mode, settle=None, count=None):
    """Energies per pulse sent in pJ, and the delivered share in %."""
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise WaveformError(f"missing column {', '.join(missing)}")
    if mode not in SETTLE:
        raise WaveformError(f"unknown pattern {mode!r}; one of {', '.join(SETTLE)}")
    judged = slots(wave, SETTLE[mode] if settle is None else settle, count)
    sent = pulses_sent(mode, judged)
    time = wave["time"]
    start, stop = judged_span(time, judged)

    power = wave["isupply"] * wave["vdd"]
    open_window = wave["win"] > wave["vdd"] / 2
    load = wave["diff"] ** 2 / (2 * LOAD_OHM)
    total = supply_energy(wave, judged, sent)
    window = integral(time, np.where(open_window, power, 0.0), start, stop) / sent
    enable = integral(time, wave["ien"] * wave["vdd"], start, stop) / sent
    delivered = integral(time, load, start, stop) / sent
    if total <= 0:
        raise WaveformError(f"the supply gave {total * 1e12:.4g} pJ per pulse, so no share is defined")
    blocks = {figure: integral(time, wave[column] * wave["vdd"], start, stop) / sent * 1e12
              for column, figure in BLOCKS.items() if column in wave}
    if blocks and len(blocks) != len(BLOCKS):
        missing = [column for column in BLOCKS if column not in wave]
        raise WaveformError(f"the block split lacks column {', '.join(missing)}")
    return {
        "energy_pj": total * 1e12,
        "window_pj": window * 1e12,
        "outside_pj": (total - window) * 1e12,
        "enable_pj": enable * 1e12,
        "load_pj": delivered * 1e12,
        "efficiency_pct": delivered / total * 100,
        **blocks,
        "pulses": sent,
    }


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m khoril.energy",
                                     description="Energy per pulse of a pattern bench, split by where it goes.")
    parser.add_argument("mode", choices=sorted(SETTLE))
    parser.add_argument("--file", type=Path)
    parser.add_argument("--settle", type=int)
    parser.add_argument("--slots", type=int, help="number of judged slots the waveform must cover")
    return parser


def main(argv=None):
    try:
        options = _parser().parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    if options.settle is not None and options.settle < 0 or options.slots is not None and options.slots < 1:
        print("energy: --settle must be at least 0 and --slots at least 1", file=sys.stderr)
        return 2
    try:
        path = bench_file(options.file, "pulse.dat")
        columns = read_waveform(path, ("time",) + COLUMNS)
        wave = resample({name: values for name, values in columns.items()
                         if name in ("time",) + COLUMNS + tuple(BLOCKS)})
        figures = breakdown(wave, options.mode, options.settle, options.slots)
    except (OSError, WaveformError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
