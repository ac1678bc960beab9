import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases import pulse_records as records
from cases import pulse_trains as trains

from khoril import pulse
from khoril.waveform import WaveformError, read_pulse, resample

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "uwb_tx.limits.toml").read_text())["spec"]}

BITS = [1, 0, 0, 1]
ENDS = [0, len(BITS) - 1]
ENDS_IDS = ["worst first", "worst last"]
SETTLE = 1
OOK_BITS = [1, 0, 1, 1, 0, 1]
ONES = [index for index, bit in enumerate(OOK_BITS) if bit]
ZEROS = [index for index, bit in enumerate(OOK_BITS) if not bit]
SHOT = trains.SHOT


def limit(name):
    row = LIMITS[name]
    return row.get("min", row.get("max"))


def figures(mode, bits=BITS, count=None, **options):
    wave = resample(trains.train(bits, settle=SETTLE, mode=mode, **options))
    return pulse.FIGURES[mode](wave, SETTLE, count)


def single(tau, amplitude=0.2, centre=1.5e-9, steps=trains.STEPS):
    time = trains.time_points(trains.SLOT - 1e-12, steps)
    wave = resample({"time": time, "diff": trains.monocycle(time, amplitude, centre, tau)})
    return wave["time"], wave["diff"]


def tau_step(tau):
    """One bin of the padded FFT, as a step of tau near tau."""
    return tau * tau / (pulse.COARSE_POINTS * pulse.FINE_RATIO * pulse.STEP)


def printed(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        assert match[1] not in values
        values[match[1]] = float(match[2])
    return values


# single pulses

@pytest.mark.parametrize("tau", [300e-12, 420e-12, 560e-12], ids=["300ps", "420ps", "560ps"])
def test_known_tau(tau):
    time, values = single(tau)
    fit = pulse.fit_monocycle(time, values)
    assert fit.failure is None
    assert fit.tau == pytest.approx(tau, rel=0.01)
    assert abs(pulse.fft_tau(values) - tau) <= 1e-12

    # sampled on the 1 ps grid itself, the FFT value is within one bin
    _, values = single(tau, steps=(1e-12,))
    assert abs(pulse.fft_tau(values) - tau) <= tau_step(tau)


def test_doubled_tau_is_found_doubled():
    short = single(420e-12)
    long = single(840e-12)
    assert pulse.fit_monocycle(*long).tau / pulse.fit_monocycle(*short).tau == pytest.approx(2, rel=0.01)
    assert pulse.fft_tau(long[1]) / pulse.fft_tau(short[1]) == pytest.approx(2, rel=0.01)


def test_monocycle_against_hand_calculation():
    # y(-tau / 2 pi) = 1 and y(tau / 2 pi) = -1, so A y(t) has a peak-to-peak of exactly 2A;
    # tau = 2 pi x 67 ps puts both extrema on the 1 ps grid
    tau = 2 * math.pi * 67e-12
    time, values = single(tau, amplitude=0.2, centre=1500e-12, steps=(1e-12,))
    assert pulse.peak_to_peak(values) == pytest.approx(0.4, rel=1e-6)
    assert values[1500 - 67] == pytest.approx(0.2, rel=1e-6)
    fit = pulse.fit_monocycle(time, values)
    assert fit.amplitude == pytest.approx(0.2, rel=0.01)
    assert fit.tau == pytest.approx(tau, rel=0.01)
    assert fit.centre == pytest.approx(1500e-12, abs=1e-12)


def test_padded_fft_bins():
    _, values = single(420e-12)
    spectrum = np.abs(np.fft.rfft(values - values.mean(), pulse.COARSE_POINTS * pulse.FINE_RATIO))
    peak = int(np.argmax(spectrum[1:])) + 1
    assert pulse.fft_tau(values) == pytest.approx(len(spectrum[:-1]) * 2 * pulse.STEP / peak, rel=1e-12)


def test_fft_of_a_differentiated_gaussian():
    time = trains.time_points(trains.SLOT - 1e-12)
    wave = resample({"time": time, "diff": trains.differentiated(time, 1.2e-9, 420e-12, 100e-12)})
    expected = trains.fft_tau_of_differentiated(420e-12, 100e-12)
    assert abs(pulse.fft_tau(wave["diff"]) - expected) <= tau_step(expected) + 0.1e-12


def noise_away_from_the_pulse():
    """A clean 90 mV monocycle, and the same with 2 mV of noise only further than 700 ps from its centre."""
    time, clean = single(420e-12, amplitude=0.045, steps=(1e-12,))
    noise = np.random.default_rng(5).normal(0, 2e-3, len(time))
    return clean, clean + np.where(np.abs(time - 1.5e-9) > 700e-12, noise, 0.0)


def test_noise_away_from_the_pulse_leaves_the_span_fft():
    clean, noisy = noise_away_from_the_pulse()
    assert abs(pulse.fft_tau(noisy, span_only=True) - pulse.fft_tau(clean, span_only=True)) <= 1e-12


def test_bench_slots_keep_the_whole_period_in_the_fft():
    clean, noisy = noise_away_from_the_pulse()
    assert abs(pulse.fft_tau(noisy) - pulse.fft_tau(clean)) > 2e-12
    assert pulse.fft_tau(clean) == pulse.fft_tau(clean, span_only=True)


@pytest.mark.parametrize("shape", ["step", "late step", "noise", "zero"])
def test_unfittable_record(shape):
    time = np.arange(4000) * 1e-12
    rng = np.random.default_rng(3)
    values = {
        "step": np.where(time >= 2e-9, 0.2, 0.0),
        "late step": np.where(time >= 3.5e-9, -0.2, 0.0),
        "noise": rng.normal(0, 1e-3, len(time)),
        "zero": np.zeros(len(time)),
    }[shape]
    fit = pulse.fit_monocycle(time, values)
    assert fit.failure is not None
    assert math.isnan(fit.tau)


# bpsk

def test_bpsk_train():
    result, notes = figures("bpsk")
    assert notes == []
    assert list(result) == ["vpp_min_mv", "polarity_errors", "tau_max_ps", "tau_disagree_pct", "fit_failures",
                            "spread_pct", "mismatch_pct", "energy_pj", "fpeak_ghz", "lead_margin_ps",
                            "lag_margin_ps", "data_margin_ps"]
    assert result["vpp_min_mv"] == pytest.approx(400, rel=0.005)
    assert result["polarity_errors"] == 0
    assert result["fit_failures"] == 0
    assert result["tau_max_ps"] == pytest.approx(420, rel=0.01)
    assert result["tau_disagree_pct"] < 0.5
    assert result["spread_pct"] < 0.01
    assert result["mismatch_pct"] < 0.01
    assert result["energy_pj"] == pytest.approx(2e-3 * 1.8 * 4e-9 * 1e12, rel=1e-6)
    assert result["fpeak_ghz"] == pytest.approx(1 / 420e-3, abs=0.01)
    for name, value in nominal_margins().items():
        assert result[name] == pytest.approx(value, abs=0.5)


@pytest.mark.parametrize("index", ENDS, ids=ENDS_IDS)
def test_swapped_polarity(index):
    result, notes = figures("bpsk", shots={index: {"sign": -1}})
    assert "vpp_min_mv" not in result
    assert result["polarity_errors"] == 1
    assert result["fit_failures"] == 0
    assert "spread_pct" in result and "energy_pj" in result
    assert any("wrong polarity" in note for note in notes)


@pytest.mark.parametrize("index", ENDS, ids=ENDS_IDS)
def test_empty_bpsk_slot(index):
    result, notes = figures("bpsk", shots={index: {"shape": "empty"}})
    assert result["vpp_min_mv"] == pytest.approx(0, abs=0.01)
    assert result["polarity_errors"] == 0
    assert result["fit_failures"] == 1
    assert "tau_max_ps" not in result and "tau_disagree_pct" not in result
    assert result["spread_pct"] > 100


@pytest.mark.parametrize("index", ENDS, ids=ENDS_IDS)
def test_unfittable_bpsk_slot(index):
    # a step from 0 to -A in a '1' slot, or to +A in a '0' slot, has its extrema in the slot's order
    result, notes = figures("bpsk", shots={index: {"shape": "step", "sign": -1}})
    assert result["fit_failures"] == 1
    assert result["polarity_errors"] == 0
    assert "tau_max_ps" not in result and "tau_disagree_pct" not in result
    assert result["vpp_min_mv"] == pytest.approx(200, rel=1e-6)
    for name in ("spread_pct", "mismatch_pct", "energy_pj", "fpeak_ghz", "lead_margin_ps"):
        assert name in result
    assert any("taken from the order of its extrema" in note for note in notes)


def test_failed_fit_takes_polarity_from_its_extrema():
    result, _ = figures("bpsk", shots={0: {"shape": "step"}})
    assert result["fit_failures"] == 1
    assert result["polarity_errors"] == 1
    assert "vpp_min_mv" not in result


def nominal_margins(win_rise=SHOT["win_rise"], win_fall=SHOT["win_fall"], data_change=SHOT["data_change"]):
    """Lead, lag and data margins of a 420 ps pulse at the train's timing, in ps."""
    offset = trains.ten_percent_offset(420e-12)
    lead = SHOT["centre"] - offset - win_rise - 250e-12
    lag = win_fall - SHOT["centre"] - offset - 150e-12
    return {"lead_margin_ps": lead * 1e12, "lag_margin_ps": lag * 1e12,
            "data_margin_ps": (data_change - win_fall) * 1e12}


@pytest.mark.parametrize("index", ENDS, ids=ENDS_IDS)
@pytest.mark.parametrize("name, change, expected", [
    ("vpp_min_mv", {"amplitude": 0.18}, 360),
    ("tau_max_ps", {"tau": 500e-12}, 500),
    ("lead_margin_ps", {"win_rise": 0.3e-9}, nominal_margins(win_rise=0.3e-9)["lead_margin_ps"]),
    ("lag_margin_ps", {"win_fall": 1.3e-9}, nominal_margins(win_fall=1.3e-9)["lag_margin_ps"]),
    ("data_margin_ps", {"data_change": 1.8e-9}, nominal_margins(data_change=1.8e-9)["data_margin_ps"]),
], ids=["vpp_min", "tau_max", "lead_margin", "lag_margin", "data_margin"])
def test_bpsk_worst_slot(name, change, expected, index):
    # one more bit after the judged ones, so DATA also changes in the last judged slot
    result, notes = figures("bpsk", BITS + [1 - BITS[-1]], count=len(BITS), shots={index: change})
    assert notes == []
    assert result[name] == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("index", ENDS, ids=ENDS_IDS)
def test_bpsk_worst_disagreement(index):
    change = {"shape": "differentiated", "rc": 100e-12}
    result, _ = figures("bpsk", shots={index: change})
    wave = resample(trains.train(BITS, settle=SETTLE, shots={index: change}))
    alone = pulse.analyse(wave, pulse.slots(wave, SETTLE)[index])
    expected = abs(alone.fit.tau - alone.tau_fft) / alone.fit.tau * 100
    assert expected > 10
    assert result["tau_disagree_pct"] == pytest.approx(expected, rel=1e-9)
    assert result["tau_max_ps"] == pytest.approx(alone.fit.tau * 1e12, rel=1e-9)


@pytest.mark.parametrize("index", ENDS, ids=ENDS_IDS)
def test_bpsk_spread_either_end(index):
    result, _ = figures("bpsk", shots={index: {"amplitude": 0.21}})
    count = len(BITS)
    expected = (420 - 400) / ((400 * (count - 1) + 420) / count) * 100
    assert result["spread_pct"] == pytest.approx(expected, rel=0.01)


def test_energy_counts_the_judged_slots_only():
    result, _ = figures("bpsk", current=3e-3, settle_current=50e-3)
    assert result["energy_pj"] == pytest.approx(3e-3 * 1.8 * 4e-9 * 1e12, rel=1e-6)


def test_bpsk_without_win():
    result, notes = figures("bpsk", win=False)
    for name in ("lead_margin_ps", "lag_margin_ps", "data_margin_ps"):
        assert name not in result
    assert "vpp_min_mv" in result
    assert any("no win column" in note for note in notes)


def test_slot_without_window():
    result, notes = figures("bpsk", shots={3: {"win_rise": None}})
    for name in ("lead_margin_ps", "lag_margin_ps", "data_margin_ps"):
        assert name not in result
    assert "vpp_min_mv" in result
    assert any("WIN has no rise" in note for note in notes)


def test_late_window_gives_a_negative_lead_margin():
    result, _ = figures("bpsk", shots={2: {"win_rise": 0.8e-9}})
    assert result["lead_margin_ps"] < -300


def test_early_data_gives_a_negative_data_margin():
    result, _ = figures("bpsk", shots={0: {"data_change": 1.2e-9}})
    assert result["data_margin_ps"] == pytest.approx(-200, abs=0.5)


# limits of the specification

@pytest.mark.parametrize("mode, row", [("bpsk", "vpp_bpsk"), ("ook", "vpp_ook")])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_vpp_just_past_the_limit(mode, row, side):
    amplitude = (limit(row) + side) / 2 * 1e-3
    bits = BITS if mode == "bpsk" else OOK_BITS
    result, _ = figures(mode, bits, shots={3: {"amplitude": amplitude}})
    assert (result["vpp_min_mv"] - limit(row)) * side > 0
    assert result["vpp_min_mv"] == pytest.approx(limit(row) + side, abs=0.5)


@pytest.mark.parametrize("mode, row", [("bpsk", "tau_bpsk"), ("ook", "tau_ook")])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_tau_just_past_the_limit(mode, row, side):
    tau = (limit(row) + side) * 1e-12
    bits = BITS if mode == "bpsk" else OOK_BITS
    result, _ = figures(mode, bits, shots={3: {"tau": tau}})
    assert (result["tau_max_ps"] - limit(row)) * side > 0


@pytest.mark.parametrize("mode, row", [("bpsk", "tau_agree_bpsk"), ("ook", "tau_agree_ook")])
@pytest.mark.parametrize("rc, side", [(155e-12, -1), (160e-12, 1)], ids=["below", "above"])
def test_disagreement_just_past_the_limit(mode, row, rc, side):
    # a 420 ps Gaussian through a CR of 155 ps gives about 19.6 %, through 160 ps about 20.3 %
    bits = BITS if mode == "bpsk" else OOK_BITS
    result, _ = figures(mode, bits, shots={3: {"shape": "differentiated", "rc": rc}})
    assert (result["tau_disagree_pct"] - limit(row)) * side > 0
    assert result["tau_disagree_pct"] == pytest.approx(limit(row) + side * 0.4, abs=0.3)


@pytest.mark.parametrize("mode, row", [("bpsk", "spread_bpsk"), ("ook", "spread_ook")])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_spread_just_past_the_limit(mode, row, side):
    bits = BITS if mode == "bpsk" else OOK_BITS
    count = len(bits) if mode == "bpsk" else len(ONES)
    spread = (limit(row) + side * 0.05) / 100
    high = 0.2 * (count + (count - 1) * spread) / (count - spread)
    result, _ = figures(mode, bits, shots={3: {"amplitude": high}})
    assert (result["spread_pct"] - limit(row)) * side > 0
    assert result["spread_pct"] == pytest.approx(spread * 100, abs=0.01)


@pytest.mark.parametrize("mode", ["bpsk", "mismatch"])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_mismatch_just_past_the_limit(mode, side):
    mismatch = (limit("mismatch_corners") + side * 0.1) / 100
    low = 0.2 * (2 - mismatch) / (2 + mismatch)
    bits = BITS if mode == "bpsk" else [1, 0, 1, 0]
    shots = {index: {"amplitude": low} for index, bit in enumerate(bits) if bit == 0}
    result, _ = figures(mode, bits, shots=shots)
    assert (result["mismatch_pct"] - limit("mismatch_mc")) * side > 0
    assert result["mismatch_pct"] == pytest.approx(mismatch * 100, abs=0.01)


@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_residual_just_past_the_limit(side):
    residual = (limit("residual_ook") + side * 0.05) / 100
    result, _ = figures("ook", OOK_BITS, shots={ZEROS[0]: {"amplitude": 0.2 * residual}})
    assert (result["residual_pct"] - limit("residual_ook")) * side > 0
    assert result["residual_pct"] == pytest.approx(residual * 100, abs=0.01)


@pytest.mark.parametrize("mode, row", [("bpsk", "energy_bpsk"), ("ook", "energy_ook")])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_energy_just_past_the_limit(mode, row, side):
    bits = BITS if mode == "bpsk" else OOK_BITS
    sent = len(bits) if mode == "bpsk" else len(ONES)
    energy = (limit(row) + side * 0.1) * 1e-12
    current = energy * sent / (len(bits) * 4e-9 * trains.VDD)
    result, _ = figures(mode, bits, current=current)
    assert (result["energy_pj"] - limit(row)) * side > 0
    assert result["energy_pj"] == pytest.approx(energy * 1e12, rel=1e-6)


@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_fpeak_just_past_the_limit(side):
    frequency = (limit("fpeak") + side * 0.01) * 1e9
    result, _ = figures("bpsk", shots={0: {"tau": 1 / frequency}})
    assert (result["fpeak_ghz"] - limit("fpeak")) * side > 0


# ook

def test_ook_train():
    result, notes = figures("ook", OOK_BITS)
    assert notes == []
    assert list(result) == ["vpp_min_mv", "tau_max_ps", "tau_disagree_pct", "fit_failures", "spread_pct",
                            "residual_pct", "energy_pj", "lead_margin_ps", "lag_margin_ps", "data_margin_ps"]
    assert result["vpp_min_mv"] == pytest.approx(400, rel=0.005)
    assert result["residual_pct"] < 1e-6
    assert result["energy_pj"] == pytest.approx(2e-3 * 1.8 * 4e-9 * len(OOK_BITS) / len(ONES) * 1e12, rel=1e-6)


@pytest.mark.parametrize("index", [ONES[0], ONES[-1]], ids=ENDS_IDS)
def test_empty_ook_slot(index):
    result, _ = figures("ook", OOK_BITS, shots={index: {"shape": "noise", "amplitude": 1e-4}})
    assert result["vpp_min_mv"] == pytest.approx(0, abs=1.5)
    assert result["fit_failures"] == 1
    assert "tau_max_ps" not in result and "tau_disagree_pct" not in result
    assert "residual_pct" in result and "energy_pj" in result


def test_ook_with_every_pulse_missing():
    result, notes = figures("ook", OOK_BITS, shots={index: {"shape": "empty"} for index in ONES})
    margins = {name: result.pop(name) for name in ("lead_margin_ps", "lag_margin_ps", "data_margin_ps")}
    assert result == {"vpp_min_mv": 0, "fit_failures": len(ONES), "energy_pj": pytest.approx(14.4 * len(OOK_BITS) / len(ONES), rel=1e-6)}

    # flat slots have no lobes to time, so their margins come out far below zero and fail
    assert margins["lead_margin_ps"] < -100 and margins["lag_margin_ps"] < -100
    assert any("spread_pct is not printed" in note for note in notes)
    assert any("residual_pct is not printed" in note for note in notes)


@pytest.mark.parametrize("index", [ZEROS[0], ZEROS[-1]], ids=ENDS_IDS)
def test_ook_worst_residual(index):
    shots = {zero: {"amplitude": 0.002} for zero in ZEROS}
    shots[index] = {"amplitude": 0.006}
    result, _ = figures("ook", OOK_BITS, shots=shots)
    assert result["residual_pct"] == pytest.approx(3, rel=0.005)


@pytest.mark.parametrize("index", [ONES[0], ONES[-1]], ids=ENDS_IDS)
@pytest.mark.parametrize("name, change, expected", [
    ("vpp_min_mv", {"amplitude": 0.17}, 340),
    ("tau_max_ps", {"tau": 480e-12}, 480),
], ids=["vpp_min", "tau_max"])
def test_ook_worst_slot(name, change, expected, index):
    result, _ = figures("ook", OOK_BITS, shots={index: change})
    assert result[name] == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("index", [ONES[0], ONES[-1]], ids=ENDS_IDS)
@pytest.mark.parametrize("name, change", [
    ("lead_margin_ps", {"win_rise": 0.3e-9}),
    ("lag_margin_ps", {"win_fall": 1.3e-9}),
], ids=["lead_margin", "lag_margin"])
def test_ook_worst_margin(name, change, index):
    result, notes = figures("ook", OOK_BITS, shots={index: change})
    assert notes == []
    assert result[name] == pytest.approx(nominal_margins(**change)[name], rel=0.005)
    assert result[name] < nominal_margins()[name] - 40


def test_ook_margins_leave_the_zero_slots_out():
    # a window in a '0' slot opens no pulse, so its timing is not a margin
    result, _ = figures("ook", OOK_BITS, shots={ZEROS[0]: {"win_rise": 0.8e-9}})
    assert result["lead_margin_ps"] == pytest.approx(nominal_margins()["lead_margin_ps"], abs=0.5)


def test_ook_without_win():
    result, notes = figures("ook", OOK_BITS, win=False)
    for name in ("lead_margin_ps", "lag_margin_ps", "data_margin_ps"):
        assert name not in result
    assert "vpp_min_mv" in result
    assert any("no win column" in note for note in notes)


# mismatch and front

def test_mismatch_ratio():
    result, notes = figures("mismatch", [1, 0, 1, 0], shots={1: {"amplitude": 0.1}, 3: {"amplitude": 0.1}})
    assert result["mismatch_pct"] == pytest.approx(100 * 0.1 / 0.15, rel=0.001)


def test_front_train():
    result, notes = figures("front", [1] * 4, shots={0: {"amplitude": 0.18}})
    assert list(result) == ["vpp_min_mv", "tau_max_ps", "tau_min_ps", "tau_disagree_pct", "fit_failures",
                            "first_pulse_pct"]
    assert result["first_pulse_pct"] == pytest.approx(10, rel=0.001)
    assert result["vpp_min_mv"] == pytest.approx(360, rel=0.005)


@pytest.mark.parametrize("index", [0, 3], ids=ENDS_IDS)
def test_front_least_and_greatest_tau(index):
    other = 3 - index
    result, _ = figures("front", [1] * 4, shots={index: {"tau": 380e-12}, other: {"tau": 470e-12}})
    assert result["tau_min_ps"] == pytest.approx(380, rel=0.005)
    assert result["tau_max_ps"] == pytest.approx(470, rel=0.005)


def test_front_unfittable_pulse():
    result, _ = figures("front", [1] * 4, shots={2: {"shape": "empty"}})
    assert result["fit_failures"] == 1
    for name in ("tau_max_ps", "tau_min_ps", "tau_disagree_pct"):
        assert name not in result
    assert result["vpp_min_mv"] == pytest.approx(0, abs=0.01)


# command line and files

def run(argv, capsys):
    code = pulse.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def test_module_prints_only_figures(tmp_path):
    path = trains.write(tmp_path / "pulse.dat", trains.train([1, 0] * 8, settle=4))
    done = subprocess.run([sys.executable, "-m", "khoril.pulse", "bpsk", "--file", str(path), "--slots", "16"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["polarity_errors"] == 0 and values["fit_failures"] == 0
    assert values["vpp_min_mv"] == pytest.approx(400, rel=0.005)
    assert set(values) == {"vpp_min_mv", "polarity_errors", "tau_max_ps", "tau_disagree_pct", "fit_failures",
                           "spread_pct", "mismatch_pct", "energy_pj", "fpeak_ghz", "lead_margin_ps",
                           "lag_margin_ps", "data_margin_ps"}


def test_default_file_is_in_the_run_folder(tmp_path, capsys, monkeypatch):
    trains.write(tmp_path / "pulse.dat", trains.train([1, 0, 1, 1], settle=4, mode="ook"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = run(["ook"], capsys)
    assert code == 0, err
    assert printed(out)["vpp_min_mv"] == pytest.approx(400, rel=0.005)


def test_fit_command(tmp_path, capsys):
    time = np.arange(0, 3e-9, 2e-12)
    path = tmp_path / "one.txt"
    np.savetxt(path, np.column_stack([time, trains.monocycle(time, -0.15, 1.4e-9, 450e-12)]))
    code, out, err = run(["fit", path], capsys)
    assert code == 0, err
    values = printed(out)
    assert list(values) == ["tau_fit_ps", "tau_fft_ps", "vpp_mv", "baseline_mv"]
    assert values["tau_fit_ps"] == pytest.approx(450, rel=0.01)
    assert abs(values["tau_fft_ps"] - 450) <= tau_step(450e-12) * 1e12
    assert values["vpp_mv"] == pytest.approx(300, rel=0.005)


def test_fit_command_on_a_flat_record(tmp_path, capsys):
    path = tmp_path / "flat.txt"
    np.savetxt(path, np.column_stack([np.arange(100) * 1e-11, np.zeros(100)]))
    code, out, err = run(["fit", path], capsys)
    assert code == 0
    assert printed(out) == {"vpp_mv": 0, "baseline_mv": 0}
    assert "tau_fit_ps is not printed" in err


@pytest.mark.parametrize("name", ["pulse_offset.txt", "pulse_single_ended.txt"])
def test_fit_command_removes_the_baseline(name, capsys):
    spec = records.RECORDS[name]
    tau = spec.get("tau", records.TAU) * 1e12
    code, out, err = run(["fit", CASES / name], capsys)
    assert code == 0, err
    values = printed(out)
    assert list(values) == ["tau_fit_ps", "tau_fft_ps", "vpp_mv", "baseline_mv"]
    assert values["tau_fit_ps"] == pytest.approx(tau, rel=0.01)
    assert abs(values["tau_fft_ps"] - tau) <= 1
    assert values["vpp_mv"] == pytest.approx(2 * records.AMPLITUDE * 1e3, rel=0.005)
    assert values["baseline_mv"] == pytest.approx(spec["level"] * 1e3, abs=0.01)


def tenths_apart(name):
    """Distance between the medians of a record's first and last tenths, as a share of its peak-to-peak."""
    values = resample(dict(zip(("time", "diff"), read_pulse(CASES / name))))["diff"]
    return abs(pulse.baseline(values)[1]) / pulse.peak_to_peak(values)


def test_fit_command_with_tenths_just_inside_the_limit(capsys):
    assert pulse.BASELINE_AGREE - 0.0015 < tenths_apart("pulse_step_inside.txt") < pulse.BASELINE_AGREE
    code, out, err = run(["fit", CASES / "pulse_step_inside.txt"], capsys)
    assert code == 0, err
    values = printed(out)
    assert values["tau_fit_ps"] == pytest.approx(420, rel=0.01)
    assert abs(values["tau_fft_ps"] - 420) <= 0.01 * 420
    assert values["baseline_mv"] == pytest.approx(records.RECORDS["pulse_step_inside.txt"]["step"] / 2 * 1e3,
                                                  abs=0.01)


@pytest.mark.parametrize("name, most", [("pulse_step_past.txt", pulse.BASELINE_AGREE + 0.0015),
                                        ("pulse_step.txt", 1)], ids=["just past", "far past"])
def test_fit_command_refuses_a_record_without_one_baseline(name, most, capsys):
    assert pulse.BASELINE_AGREE < tenths_apart(name) < most
    code, out, err = run(["fit", CASES / name], capsys)
    assert code == 0
    assert list(printed(out)) == ["vpp_mv"]
    assert "no single baseline" in err
    assert "tau_fit_ps, tau_fft_ps and baseline_mv are not printed" in err


def noisy_figures():
    figures, notes = pulse.fit_figures(*read_pulse(CASES / "pulse_noisy.txt"))
    assert notes == []
    assert figures["tau_fit_ps"] == pytest.approx(420, rel=0.01)
    return figures


def test_fft_of_a_noisy_record():
    # 2 mV of white noise on the 90 mV pulse puts tau_fft 1.4 % rms from tau_fit over 40 seeds,
    # so 3 % is about two standard deviations
    figures = noisy_figures()
    assert figures["tau_fft_ps"] == pytest.approx(figures["tau_fit_ps"], rel=0.03)


@pytest.mark.xfail(strict=True, reason="noise inside the pulse span still ripples the flat top of the spectrum, "
                   "and tau_fft reads 1.4 % above tau_fit on this record against the 1 % the fit is held to")
def test_fft_of_a_noisy_record_within_the_fit_tolerance():
    figures = noisy_figures()
    assert figures["tau_fft_ps"] == pytest.approx(figures["tau_fit_ps"], rel=0.01)


@pytest.mark.parametrize("name, reason", [
    ("pulse_cut.dat", "4 values where 6 are expected"),
    ("pulse_text.dat", "'failed' is not a number"),
    ("pulse_no_clk.dat", "missing column clk"),
])
def test_committed_bad_files(name, reason, capsys):
    code, out, err = run(["bpsk", "--file", CASES / name], capsys)
    assert code == 1
    assert out == ""
    assert reason in err


def test_mismatch_record(capsys):
    code, out, err = run(["mismatch", "--file", CASES / "pulse_mismatch.dat", "--slots", 4], capsys)
    assert code == 0, err
    values = printed(out)
    assert list(values) == ["vpp_min_mv", "polarity_errors", "mismatch_pct", "energy_pj", "lead_margin_ps",
                            "lag_margin_ps", "data_margin_ps"]

    # the record's 10 ps grid cuts the lobes and moves the 10 % points by under 1 mV and 1 ps
    assert values["vpp_min_mv"] == pytest.approx(380, abs=1)
    assert values["polarity_errors"] == 0
    assert values["mismatch_pct"] == pytest.approx(100 * 10 / 395, rel=0.001)
    assert values["energy_pj"] == pytest.approx(records.MISMATCH["current"] * 1.8 * 4e-9 * 1e12, rel=1e-6)
    assert values["lead_margin_ps"] == pytest.approx(nominal_margins(win_rise=0.25e-9)["lead_margin_ps"], abs=1)
    assert values["lag_margin_ps"] == pytest.approx(nominal_margins(win_fall=1.3e-9)["lag_margin_ps"], abs=1)
    assert values["data_margin_ps"] == pytest.approx(nominal_margins()["data_margin_ps"], abs=1)


@pytest.mark.parametrize("name", ["isupply", "win"])
def test_mismatch_needs_supply_and_window(name, tmp_path, capsys):
    columns = trains.train([1, 0, 1, 0], settle=2)
    del columns[name]
    path = trains.write(tmp_path / "pulse.dat", columns)
    code, out, err = run(["mismatch", "--file", path], capsys)
    assert code == 1
    assert out == ""
    assert f"missing column {name}" in err
    with pytest.raises(WaveformError, match=f"missing column {name}"):
        pulse.mismatch_figures(resample(columns))


def bad_file(kind, path):
    columns = trains.train([1, 0, 1], settle=1)
    if kind == "missing":
        return path
    if kind == "nan":
        columns["diff"][500] = math.nan
    if kind == "time backwards":
        columns["time"][700] = columns["time"][698]
    if kind == "less than a slot":
        columns = {name: values[:400] for name, values in columns.items()}
    if kind == "cut short":
        columns = {name: values[:len(values) // 2] for name, values in columns.items()}
    if kind == "no data rows":
        columns = {name: values[:0] for name, values in columns.items()}
    trains.write(path, columns)
    if kind == "header":
        path.write_text(path.read_text().replace("time", "t", 1))
    if kind == "empty":
        path.write_text("")
    return path


@pytest.mark.parametrize("kind, reason", [
    ("missing", "No such file"),
    ("nan", "not a finite number"),
    ("time backwards", "time does not increase"),
    ("less than a slot", "less than one slot"),
    ("cut short", "of the 3 judged slots"),
    ("no data rows", "no data rows"),
    ("header", "not 'time'"),
    ("empty", "empty file"),
])
def test_bad_waveform_exits_non_zero(kind, reason, tmp_path, capsys):
    path = bad_file(kind, tmp_path / "pulse.dat")
    code, out, err = run(["bpsk", "--file", path, "--settle", 1, "--slots", 3], capsys)
    assert code == 1
    assert out == ""
    assert reason in err


@pytest.mark.parametrize("mode", ["bpsk", "ook", "mismatch"])
@pytest.mark.parametrize("bit", [0, 1])
def test_pattern_without_both_bits(mode, bit, tmp_path, capsys):
    path = trains.write(tmp_path / "pulse.dat", trains.train([bit] * 2, settle=1, mode=mode))
    code, out, err = run([mode, "--file", path, "--settle", 1], capsys)
    assert code == 1
    assert out == ""
    assert f"no '{1 - bit}' slot" in err


def test_missing_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(["bpsk"], capsys)
    assert code == 1
    assert "SIGNOFF_DIR" in err


@pytest.mark.parametrize("argv", [["bpsk", "--settle", "-1"], ["bpsk", "--slots", "0"], ["burst"], ["fit"]],
                         ids=["negative settle", "no slots", "unknown mode", "fit without file"])
def test_bad_command_line(argv, capsys):
    code, out, _ = run(argv, capsys)
    assert code == 2
    assert out == ""


@pytest.mark.parametrize("text, reason", [
    ("0 0\n1e-12 0.1\n2e-12 oops\n", "'oops' is not a number"),
    ("0 0\n1e-12 0.1\n2e-12\n", "1 values where 2 are expected"),
    ("0 0\n1e-12 0.1\n1e-12 0.2\n", "time does not increase"),
    ("time v(out)\n", "no data rows"),
], ids=["text", "short row", "time repeated", "header only"])
def test_garbled_fit_file(text, reason, tmp_path, capsys):
    path = tmp_path / "one.txt"
    path.write_text(text)
    code, out, err = run(["fit", path], capsys)
    assert code == 1
    assert out == ""
    assert reason in err


def test_missing_fit_file(tmp_path, capsys):
    code, out, err = run(["fit", tmp_path / "none.txt"], capsys)
    assert code == 1
    assert "none.txt" in err


# supply energy against ngspice

def test_energy_against_a_resistor_load(tmp_path, capsys):
    # 1.8 V across 200 ohm for 1 ns and half of each 50 ps edge in every slot: V^2 T / R = 17.01 pJ;
    # the judged '1' slots are three of six, so OOK counts 34.02 pJ per pulse
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "pulse_energy.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "pulse_energy.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    expected = 1.8**2 * (1e-9 + 50e-12) / 200
    for mode, sent in (("bpsk", 6), ("ook", 3)):
        code, out, err = run([mode, "--file", tmp_path / "pulse.dat", "--settle", 2, "--slots", 6], capsys)
        assert code == 0, err
        assert printed(out)["energy_pj"] == pytest.approx(expected * 6 / sent * 1e12, rel=0.01)
