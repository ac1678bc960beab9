import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from khoril.waveform import (STEP, WaveformError, bench_file, crossings, integral, read_pulse, read_waveform,
                             resample)

SLOT = 4e-9
SLOT_POINTS = round(SLOT / STEP)
LEAD = 250e-12
LAG = 150e-12
TAU_RANGE = (20e-12, 4e-9)
FIT_SHARE = 0.5
FIT_EVALUATIONS = 400
COARSE_POINTS = 2**14
FINE_RATIO = 64
SPAN_SHARE = 1e-3
SPAN_MARGIN = 2
BASELINE_AGREE = 0.02
SQRT_E = math.sqrt(math.e)

MODES = {
    "bpsk": (("diff", "clk", "data", "isupply", "vdd"), 4),
    "ook": (("diff", "clk", "data", "isupply", "vdd"), 4),
    "mismatch": (("diff", "clk", "data", "isupply", "vdd", "win"), 2),
    "front": (("diff", "clk", "vdd"), 0),
}


@dataclass
class Fit:
    amplitude: float
    centre: float
    tau: float
    failure: str | None = None


@dataclass
class Slot:
    start: float
    first: int
    bit: int | None = None


@dataclass
class Pulse:
    slot: Slot
    vpp: float
    fit: Fit
    tau_fft: float
    lobes: tuple[int, int]
    first_high: bool | None


def slots(wave, settle, count=None, notes=None):
    """Judged slots: 4 ns from each clk rising 50 % crossing after the first `settle` ones."""
    time = wave["time"]
    if time[-1] - time[0] < SLOT:
        raise WaveformError(f"the waveform spans {(time[-1] - time[0]) * 1e9:.4g} ns, less than one slot")
    edges = crossings(time, wave["clk"], wave["vdd"] / 2, 1)
    judged = []
    for start in edges[settle:]:
        if count is not None and len(judged) == count:
            break
        first = int(math.ceil((start - time[0]) / STEP - 1e-6))
        if first + SLOT_POINTS > len(time):
            if notes is not None:
                notes.append(f"the slot at {start * 1e9:.4g} ns ends after the waveform and is not judged")
            break
        bit = None
        if "data" in wave:
            threshold = np.interp(start, time, wave["vdd"]) / 2
            bit = int(np.interp(start, time, wave["data"]) > threshold)
        judged.append(Slot(float(start), first, bit))

    if count is not None and len(judged) < count:
        raise WaveformError(f"the waveform covers {len(judged)} of the {count} judged slots "
                            f"after {settle} settling edges")
    if not judged:
        raise WaveformError(f"no judged slot: {len(edges)} clk rising edges with {settle} settling")
    return judged


def samples(wave, slot, name="diff"):
    return wave[name][slot.first:slot.first + SLOT_POINTS]


def peak_to_peak(values):
    return float(np.max(values) - np.min(values))


def monocycle(time, amplitude, centre, tau):
    u = 2 * np.pi * (time - centre) / tau
    return -amplitude * SQRT_E * u * np.exp(-u * u / 2)


def _monocycle_jacobian(time, amplitude, centre, tau):
    u = 2 * np.pi * (time - centre) / tau
    envelope = SQRT_E * np.exp(-u * u / 2)
    slope = amplitude * envelope * (1 - u * u)
    return np.column_stack([-u * envelope, slope * 2 * np.pi / tau, slope * u / tau])


def _lobes(values):
    """Indices of the earlier and later of the largest and smallest values, and whether the largest is first."""
    high, low = int(np.argmax(values)), int(np.argmin(values))
    return min(high, low), max(high, low), (None if high == low else high < low)


def fit_monocycle(time, values):
    """Least-squares fit of A y(t - t0) started from the zero crossing between the two lobes."""
    values = np.asarray(values, dtype=float)
    picoseconds = (np.asarray(time, dtype=float) - time[0]) / 1e-12
    first, second, _ = _lobes(values)

    # start values
    between = values[first:second + 1]
    sign_change = np.nonzero(np.signbit(between[:-1]) != np.signbit(between[1:]))[0]
    if len(sign_change):
        index = first + int(sign_change[0])
        step = picoseconds[index + 1] - picoseconds[index]
        centre = picoseconds[index] + step * values[index] / (values[index] - values[index + 1])
    else:
        centre = (picoseconds[first] + picoseconds[second]) / 2
    tau = max(np.pi * (picoseconds[second] - picoseconds[first]), TAU_RANGE[0] / 1e-12)
    amplitude = (values[first] - values[second]) / 2

    def failed(reason):
        return Fit(math.nan, math.nan, math.nan, reason)

    energy = float(np.sum(values * values))
    if energy == 0 or amplitude == 0:
        return failed("flat record")
    try:
        with np.errstate(all="ignore"):
            result = optimize.least_squares(
                lambda p: monocycle(picoseconds, *p) - values, [amplitude, centre, tau],
                jac=lambda p: _monocycle_jacobian(picoseconds, *p),
                method="lm", x_scale="jac", max_nfev=FIT_EVALUATIONS)
    except (ValueError, FloatingPointError) as error:
        return failed(f"fit did not run ({error})")
    amplitude, centre, tau = (float(value) for value in result.x)

    if not result.success:
        return failed(f"fit did not converge ({result.message})")
    if not all(math.isfinite(value) for value in (amplitude, centre, tau)):
        return failed("fit returned a non-finite value")
    if tau <= 0:
        return failed(f"fit returned tau = {tau:.4g} ps")
    if not TAU_RANGE[0] <= tau * 1e-12 <= TAU_RANGE[1]:
        return failed(f"fitted tau {tau:.4g} ps is outside {TAU_RANGE[0] * 1e12:.0f} ps "
                      f"to {TAU_RANGE[1] * 1e9:.0f} ns")
    if not picoseconds[0] <= centre <= picoseconds[-1]:
        return failed("fitted centre is outside the record")
    share = 1 - float(np.sum(result.fun ** 2)) / energy
    if share < FIT_SHARE:
        return failed(f"the fit accounts for {100 * share:.3g} % of the signal energy")
    return Fit(amplitude, time[0] + centre * 1e-12, tau * 1e-12)


@functools.lru_cache(maxsize=8)
def _chirp_plan(length, count, points):
    # phases are reduced modulo 2 points in integers so large indices keep full precision
    def chirp(index):
        return np.exp(-1j * np.pi * ((index * index) % (2 * points)) / points)

    size = 1 << (length + count - 2).bit_length()
    kernel = np.fft.fft(np.conj(chirp(np.arange(-(length - 1), count))), size)
    return chirp(np.arange(length)), kernel, chirp(np.arange(count))


def _chirp_z(values, first, count, points):
    """Bins first .. first + count - 1 of the FFT of values zero-padded to `points`."""
    length = len(values)
    before, kernel, after = _chirp_plan(length, count, points)
    n = np.arange(length)
    weighted = values * np.exp(-2j * np.pi * ((n * first) % points) / points) * before
    product = np.fft.ifft(np.fft.fft(weighted, len(kernel)) * kernel)
    return after * product[length - 1:length - 1 + count]


def pulse_span(values):
    """Index range of the pulse: its 0.1 % points widened by twice the lobe spacing on each side."""
    first, second, _ = _lobes(values)
    lead, lag = lobe_edges(values, (first, second), SPAN_SHARE)
    margin = SPAN_MARGIN * (second - first)
    return max(0, math.floor(lead - margin)), min(len(values), math.ceil(lag + margin) + 1)


def fft_tau(values, step=STEP, span_only=False):
    """1 / f at the peak of the zero-padded FFT magnitude of the mean-removed record, in s.

    With span_only the samples outside the pulse span are set to zero first. The record is padded to 64 times a coarse length of at least 2**14 points, so to at
    least 2**20 points (1.05 us at 1 ps) and a 0.95 MHz bin. The tau step is then 0.17 ps
    at 420 ps, 0.34 ps at 600 ps and 1 ps at 1.02 ns. Only the bins within two coarse bins
    of the coarse peak are computed, with a chirp-z transform that gives the same bins as
    the padded FFT.
    """
    values = np.asarray(values, dtype=float)
    values = values - np.mean(values)
    if span_only:
        low, high = pulse_span(values)
        values = np.concatenate((np.zeros(low), values[low:high], np.zeros(len(values) - high)))

    coarse_points = max(COARSE_POINTS, 1 << (len(values) - 1).bit_length())
    coarse = np.abs(np.fft.rfft(values, coarse_points))
    if not np.any(coarse[1:] > 0):
        return math.nan
    peak = 1 + int(np.argmax(coarse[1:]))

    points = coarse_points * FINE_RATIO
    low = max(1, (peak - 2) * FINE_RATIO)
    high = min(points // 2, (peak + 2) * FINE_RATIO)
    fine = np.abs(_chirp_z(values, low, high - low + 1, points))
    best = low + int(np.argmax(fine))
    return points * step / best


def analyse(wave, slot):
    values = samples(wave, slot)
    time = samples(wave, slot, "time")
    vpp = peak_to_peak(values)
    first, second, first_high = _lobes(values)
    return Pulse(slot, vpp, fit_monocycle(time, values), fft_tau(values), (first, second), first_high)


def polarity(pulse):
    """1 for a positive first lobe, 0 for a negative one, None for a flat slot."""
    if pulse.fit.failure is None:
        return int(pulse.fit.amplitude > 0)
    # a failed fit leaves no amplitude, so the sign of the earlier extremum stands in
    if pulse.first_high is None:
        return None
    return int(pulse.first_high)


def _tau_figures(pulses, figures, notes, least=False):
    failures = [pulse for pulse in pulses if pulse.fit.failure is not None]
    for pulse in failures:
        notes.append(f"slot at {pulse.slot.start * 1e9:.4g} ns: {pulse.fit.failure}")
    if failures:
        notes.append(f"{len(failures)} fit failures: tau figures are not printed")
    else:
        taus = [pulse.fit.tau for pulse in pulses]
        figures["tau_max_ps"] = max(taus) * 1e12
        if least:
            figures["tau_min_ps"] = min(taus) * 1e12
        disagreement = [abs(pulse.fit.tau - pulse.tau_fft) / pulse.fit.tau * 100 for pulse in pulses]
        if all(math.isfinite(value) for value in disagreement):
            figures["tau_disagree_pct"] = max(disagreement)
        else:
            notes.append("a pulse has no FFT peak: tau_disagree_pct is not printed")
    figures["fit_failures"] = len(failures)


def _spread(vpps, figures, notes):
    if np.mean(vpps) > 0:
        figures["spread_pct"] = (max(vpps) - min(vpps)) / np.mean(vpps) * 100
    else:
        notes.append("every pulse is flat: spread_pct is not printed")


def _mismatch(judged, vpps, figures, notes):
    ones = [vpp for slot, vpp in zip(judged, vpps) if slot.bit == 1]
    zeros = [vpp for slot, vpp in zip(judged, vpps) if slot.bit == 0]
    mean = (np.mean(ones) + np.mean(zeros)) / 2
    if mean > 0:
        figures["mismatch_pct"] = abs(np.mean(ones) - np.mean(zeros)) / mean * 100
    else:
        notes.append("every slot is flat: mismatch_pct is not printed")


def _require_both_bits(judged):
    bits = {slot.bit for slot in judged}
    for bit in (1, 0):
        if bit not in bits:
            raise WaveformError(f"the judged pattern has no '{bit}' slot")


def judged_span(time, judged):
    """First judged edge to the end of the last judged slot, held to the record.

    slots() takes a last slot whose final sample is up to one step short of its end.
    """
    return judged[0].start, min(judged[-1].start + SLOT, time[-1])


def energy(wave, judged, pulses_sent):
    """Supply energy over the judged slots per pulse, in J."""
    start, stop = judged_span(wave["time"], judged)
    return integral(wave["time"], wave["isupply"] * wave["vdd"], start, stop) / pulses_sent


def _excursion(magnitude, index, level, forward):
    """Fractional index where magnitude falls below level, walking away from index."""
    if forward:
        below = np.nonzero(magnitude[index:] < level)[0]
        if not len(below):
            return len(magnitude) - 1.0
        j = index + int(below[0])
        return j - 1 + (magnitude[j - 1] - level) / (magnitude[j - 1] - magnitude[j])
    below = np.nonzero(magnitude[:index] < level)[0]
    if not len(below):
        return 0.0
    j = int(below[-1])
    return j + (level - magnitude[j]) / (magnitude[j + 1] - magnitude[j])


def lobe_edges(values, lobes, share=0.1):
    """Fractional indices of the first lobe's leading 10 % point and the second lobe's trailing one."""
    magnitude = np.abs(values)
    first, second = lobes
    lead = _excursion(magnitude, first, share * magnitude[first], forward=False)
    lag = _excursion(magnitude, second, share * magnitude[second], forward=True)
    return lead, lag


def window(wave, slot, lead_time):
    """WIN rising and falling times of a slot's window; None where WIN has no such edge."""
    time, level = wave["time"], wave["vdd"] / 2
    rises = crossings(time, wave["win"], level, 1)
    rises = rises[(rises >= slot.start) & (rises < slot.start + SLOT)]
    if not len(rises):
        return None, None
    before = rises[rises <= lead_time]
    rise = before[-1] if len(before) else rises[0]
    falls = crossings(time, wave["win"], level, -1)
    falls = falls[falls > rise]
    return rise, (falls[0] if len(falls) else None)


def _margins(wave, pulses, figures, notes):
    lead, lag, data = [], [], []
    level = wave["vdd"] / 2
    changes = crossings(wave["time"], wave["data"], level, 0)
    for pulse in pulses:
        slot = pulse.slot
        where = f"slot at {slot.start * 1e9:.4g} ns"
        lead_index, lag_index = lobe_edges(samples(wave, slot), pulse.lobes)
        lead_time = wave["time"][slot.first] + lead_index * STEP
        lag_time = wave["time"][slot.first] + lag_index * STEP
        rise, fall = window(wave, slot, lead_time)
        if rise is None or fall is None:
            missing = "rise" if rise is None else "fall"
            notes.append(f"{where}: WIN has no {missing}, so lead, lag and data margins are not printed")
            return
        lead.append(lead_time - rise - LEAD)
        lag.append(fall - lag_time - LAG)
        inside = changes[(changes > slot.start) & (changes < slot.start + SLOT)]
        if len(inside):
            data.append(inside[0] - fall)
    figures["lead_margin_ps"] = min(lead) * 1e12
    figures["lag_margin_ps"] = min(lag) * 1e12
    if data:
        figures["data_margin_ps"] = min(data) * 1e12
    else:
        notes.append("DATA does not change in any judged slot: data_margin_ps is not printed")


def _bpsk_pulses(wave, settle, count, figures, notes):
    """Judged slots and their pulses, with vpp_min_mv and polarity_errors."""
    judged = slots(wave, settle, count, notes)
    _require_both_bits(judged)
    pulses = [analyse(wave, slot) for slot in judged]

    errors = 0
    for pulse in pulses:
        sign = polarity(pulse)
        if pulse.fit.failure is not None:
            taken = "none, the slot is flat" if sign is None else f"{sign} taken from the order of its extrema"
            notes.append(f"slot at {pulse.slot.start * 1e9:.4g} ns: polarity {taken}")
        if sign is not None and sign != pulse.slot.bit:
            errors += 1
    vpps = [pulse.vpp for pulse in pulses]
    if errors:
        notes.append(f"{errors} pulses of the wrong polarity: vpp_min_mv is not printed")
    else:
        figures["vpp_min_mv"] = min(vpps) * 1e3
    figures["polarity_errors"] = errors
    return judged, pulses


def bpsk_figures(wave, settle=4, count=None):
    figures, notes = {}, []
    judged, pulses = _bpsk_pulses(wave, settle, count, figures, notes)
    vpps = [pulse.vpp for pulse in pulses]

    _tau_figures(pulses, figures, notes)
    _spread(vpps, figures, notes)
    _mismatch(judged, vpps, figures, notes)
    figures["energy_pj"] = energy(wave, judged, len(judged)) * 1e12
    if math.isfinite(pulses[0].tau_fft):
        figures["fpeak_ghz"] = 1 / pulses[0].tau_fft / 1e9
    else:
        notes.append("the first judged slot is flat: fpeak_ghz is not printed")

    if "win" in wave:
        _margins(wave, pulses, figures, notes)
    else:
        notes.append("no win column: lead, lag and data margins are not printed")
    return figures, notes


def ook_figures(wave, settle=4, count=None):
    notes = []
    judged = slots(wave, settle, count, notes)
    _require_both_bits(judged)
    pulses = [analyse(wave, slot) for slot in judged if slot.bit == 1]
    residuals = [peak_to_peak(samples(wave, slot)) for slot in judged if slot.bit == 0]
    figures = {}

    vpps = [pulse.vpp for pulse in pulses]
    figures["vpp_min_mv"] = min(vpps) * 1e3
    _tau_figures(pulses, figures, notes)
    _spread(vpps, figures, notes)
    if np.mean(vpps) > 0:
        figures["residual_pct"] = max(residuals) / np.mean(vpps) * 100
    else:
        notes.append("every '1' slot is flat: residual_pct is not printed")
    figures["energy_pj"] = energy(wave, judged, len(pulses)) * 1e12

    # the first '1' after a run of '0' slots starts from chains that stood still
    if "win" in wave:
        _margins(wave, pulses, figures, notes)
    else:
        notes.append("no win column: lead, lag and data margins are not printed")
    return figures, notes


def mismatch_figures(wave, settle=2, count=None):
    missing = [name for name in MODES["mismatch"][0] if name not in wave]
    if missing:
        raise WaveformError(f"missing column {', '.join(missing)}")
    figures, notes = {}, []
    judged, pulses = _bpsk_pulses(wave, settle, count, figures, notes)
    _mismatch(judged, [pulse.vpp for pulse in pulses], figures, notes)
    figures["energy_pj"] = energy(wave, judged, len(judged)) * 1e12
    _margins(wave, pulses, figures, notes)
    return figures, notes


def front_figures(wave, settle=0, count=None):
    notes = []
    judged = slots(wave, settle, count, notes)
    if len(judged) < 2:
        raise WaveformError("the front figures need two judged slots")
    pulses = [analyse(wave, slot) for slot in judged]
    figures = {}

    figures["vpp_min_mv"] = min(pulse.vpp for pulse in pulses) * 1e3
    _tau_figures(pulses, figures, notes, least=True)
    if pulses[1].vpp > 0:
        figures["first_pulse_pct"] = abs(pulses[0].vpp / pulses[1].vpp - 1) * 100
    else:
        notes.append("the second judged slot is flat: first_pulse_pct is not printed")
    return figures, notes


def baseline(values):
    """Median of the record's first and last tenths together, and the last tenth's median less the first's."""
    count = max(1, len(values) // 10)
    head, tail = values[:count], values[-count:]
    return float(np.median(np.concatenate((head, tail)))), float(np.median(tail) - np.median(head))


def fit_figures(time, values):
    notes = []
    wave = resample({"time": time, "diff": values})
    values, time = wave["diff"], wave["time"]
    figures = {}
    vpp = peak_to_peak(values)

    # a step of 2 % of the peak-to-peak under the pulse moves the fitted tau by 0.9 %,
    # so tenths further apart than that leave no baseline to measure from
    level, shift = baseline(values)
    if abs(shift) > BASELINE_AGREE * vpp:
        notes.append(f"the last tenth of the record sits {shift * 1e3:.4g} mV from the first, more than "
                     f"{BASELINE_AGREE * 100:g} % of the {vpp * 1e3:.4g} mV peak-to-peak, so the record has no "
                     f"single baseline: tau_fit_ps, tau_fft_ps and baseline_mv are not printed")
        figures["vpp_mv"] = vpp * 1e3
        return figures, notes
    values = values - level

    fit = fit_monocycle(time, values)
    if fit.failure is None:
        figures["tau_fit_ps"] = fit.tau * 1e12
    else:
        notes.append(f"{fit.failure}: tau_fit_ps is not printed")
    # noise away from the pulse ripples the flat top of its spectrum and moves the peak,
    # so a record from another simulation is transformed over the pulse span only
    tau = fft_tau(values, span_only=True)
    if math.isfinite(tau):
        figures["tau_fft_ps"] = tau * 1e12
    else:
        notes.append("flat record: tau_fft_ps is not printed")
    figures["vpp_mv"] = vpp * 1e3
    figures["baseline_mv"] = level * 1e3
    return figures, notes


FIGURES = {"bpsk": bpsk_figures, "ook": ook_figures, "mismatch": mismatch_figures, "front": front_figures}


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m khoril.pulse",
                                     description="Figures of the pulse generator's benches.")
    modes = parser.add_subparsers(dest="mode", required=True)
    for mode, (_, settle) in MODES.items():
        sub = modes.add_parser(mode)
        sub.add_argument("--file", type=Path)
        sub.add_argument("--settle", type=int, default=settle)
        sub.add_argument("--slots", type=int, help="number of judged slots the waveform must cover")
    sub = modes.add_parser("fit")
    sub.add_argument("file", type=Path)
    return parser


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


def main(argv=None):
    try:
        options = _parser().parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    if getattr(options, "settle", 0) < 0 or getattr(options, "slots", None) is not None and options.slots < 1:
        print("pulse: --settle must be at least 0 and --slots at least 1", file=sys.stderr)
        return 2

    try:
        if options.mode == "fit":
            figures, notes = fit_figures(*read_pulse(options.file))
        else:
            path = bench_file(options.file, "pulse.dat")
            needed, _ = MODES[options.mode]
            columns = read_waveform(path, ("time",) + needed)
            keep = set(needed) | {"time"} | ({"win"} if options.mode in ("bpsk", "ook") else set())
            wave = resample({name: values for name, values in columns.items() if name in keep})
            figures, notes = FIGURES[options.mode](wave, options.settle, options.slots)
    except (OSError, WaveformError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"pulse: {note}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
