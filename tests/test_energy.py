import re

import numpy as np
import pytest

from cases import pulse_trains as trains

from khoril import energy, pulse
from khoril.waveform import STEP, WaveformError, resample

VDD = trains.VDD
SLOT = trains.SLOT
STATIC = 1e-3
SETTLE = 1
FIRST, SECOND, THIRD = (trains.FIRST_EDGE + index * SLOT for index in range(1, 4))


def box(time, start, stop, level):
    """level between 50 % points at start and stop, with 50 ps edges, so its charge is level (stop - start)."""
    return trains.ramp(time, start, 0, level) - trains.ramp(time, stop, 0, level)


def opened(start):
    # WIN crosses VDD/2 half-way between two samples, so the masked supply integrates to exactly its width
    return start + 0.2005e-9, start + 1.4005e-9


def record(bits, windows=(), supply=(), enable=(), diff=0.0, tail=1e-9):
    """Bench columns on the 1 ps grid: one settling '1' slot, then one slot per bit.

    windows are (rise, fall) of WIN, with fall None for a window open to the end. supply and
    enable are (start, stop, amps) boxes, on top of STATIC for the supply. diff is a level in V
    or a function of time.
    """
    pattern = [1] + list(bits)
    time = np.arange(round((trains.FIRST_EDGE + len(pattern) * SLOT + tail) / STEP) + 1) * STEP
    starts = [trains.FIRST_EDGE + index * SLOT for index in range(len(pattern) + 1)]

    clock = sum(trains.ramp(time, start, 0, VDD) - trains.ramp(time, start + SLOT / 2, 0, VDD) for start in starts)
    data = np.full_like(time, VDD * pattern[0])
    for start, bit, following in zip(starts, pattern, pattern[1:]):
        data = data + trains.ramp(time, start + SLOT / 2, 0, VDD * (following - bit))
    window = np.zeros_like(time)
    for rise, fall in windows:
        window = window + trains.ramp(time, rise, 0, VDD)
        if fall is not None:
            window = window - trains.ramp(time, fall, 0, VDD)
    isupply = STATIC + sum((box(time, *spec) for spec in supply), np.zeros_like(time))
    ien = sum((box(time, *spec) for spec in enable), np.zeros_like(time))
    diff = diff(time) if callable(diff) else np.full_like(time, diff)
    return {"time": time, "diff": diff, "clk": clock, "data": data,
            "isupply": isupply, "vdd": np.full_like(time, VDD), "win": window, "ien": ien}


def square(time):
    """+-0.3 V, changing sign every nanosecond between samples."""
    return np.where(np.floor(time / 1e-9 + 0.5e-3) % 2 == 0, 0.3, -0.3)


def two_pulses():
    """bpsk record of two judged pulses of 2.5 pC and 4 pC, with pulses in the settling slot and after the last."""
    settle, after = trains.FIRST_EDGE, THIRD
    return record(
        [1, 0],
        windows=[opened(settle), opened(FIRST), opened(SECOND), opened(after)],
        supply=[(settle + 0.4e-9, settle + 0.9e-9, 20e-3),
                (FIRST + 0.4e-9, FIRST + 0.9e-9, 5e-3),
                (SECOND + 0.5e-9, SECOND + 0.9e-9, 10e-3),
                (after + 0.4e-9, after + 0.9e-9, 20e-3)],
        enable=[(settle + 0.2e-9, settle + 0.25e-9, 6e-3),
                (FIRST + 0.2e-9, FIRST + 0.25e-9, 6e-3),
                (SECOND + 0.2e-9, SECOND + 0.25e-9, 10e-3)],
        diff=square)


def run(argv, capsys):
    code = energy.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def printed(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        values[match[1]] = float(match[2])
    return values


# hand figures

def test_two_bpsk_pulses():
    result = energy.breakdown(resample(two_pulses()), "bpsk", SETTLE)
    assert result["pulses"] == 2

    # 1 mA for 8 ns, 2.4 ns of it inside the windows, and 6.5 pC in the windows, at 1.8 V over two pulses
    assert result["energy_pj"] == pytest.approx(13.05, rel=1e-6)
    assert result["window_pj"] == pytest.approx(8.01, rel=1e-6)
    assert result["outside_pj"] == pytest.approx(5.04, rel=1e-6)

    # 0.3 pC and 0.5 pC of enable charge, and 0.3 V squared into 200 ohm for 8 ns
    assert result["enable_pj"] == pytest.approx(0.72, rel=1e-6)
    assert result["load_pj"] == pytest.approx(1.8, rel=1e-6)
    assert result["efficiency_pct"] == pytest.approx(1.8 / 13.05 * 100, rel=1e-6)


def test_ook_divides_by_the_ones():
    wave = record(
        [1, 0, 1],
        windows=[opened(FIRST), opened(THIRD)],
        supply=[(FIRST + 0.4e-9, FIRST + 0.9e-9, 5e-3),
                (SECOND + 0.6e-9, SECOND + 0.9e-9, 3e-3),
                (THIRD + 0.5e-9, THIRD + 0.9e-9, 10e-3)],
        enable=[(FIRST + 0.2e-9, FIRST + 0.25e-9, 6e-3), (THIRD + 0.2e-9, THIRD + 0.25e-9, 10e-3)],
        diff=0.1)
    result = energy.breakdown(resample(wave), "ook", SETTLE)
    assert result["pulses"] == 2

    # 1 mA for 12 ns, 2.4 ns of it in the windows, 6.5 pC in the windows and 0.9 pC in the '0' slot
    assert result["energy_pj"] == pytest.approx(17.46, rel=1e-6)
    assert result["window_pj"] == pytest.approx(8.01, rel=1e-6)
    assert result["outside_pj"] == pytest.approx(9.45, rel=1e-6)
    assert result["enable_pj"] == pytest.approx(0.72, rel=1e-6)
    assert result["load_pj"] == pytest.approx(0.01 / 200 * 12e-9 / 2 * 1e12, rel=1e-6)


def test_count_stops_the_span():
    result = energy.breakdown(resample(two_pulses()), "bpsk", SETTLE, count=1)
    assert result["pulses"] == 1
    assert result["window_pj"] == pytest.approx((STATIC * 1.2e-9 + 2.5e-12) * VDD * 1e12, rel=1e-6)
    assert result["energy_pj"] == pytest.approx((STATIC * 4e-9 + 2.5e-12) * VDD * 1e12, rel=1e-6)


def test_agrees_with_the_pulse_figures():
    wave = resample(two_pulses())
    result = energy.breakdown(wave, "bpsk", SETTLE)
    judged = pulse.slots(wave, SETTLE)
    assert result["energy_pj"] == pytest.approx(pulse.energy(wave, judged, len(judged)) * 1e12, rel=1e-9)
    assert result["window_pj"] + result["outside_pj"] == pytest.approx(result["energy_pj"], rel=1e-9)


# windows across the ends of the judged span

def test_windows_open_at_both_ends_of_the_span():
    wave = record(
        [1, 1],
        windows=[(FIRST - 0.3005e-9, FIRST + 0.6995e-9), (SECOND + 3.0005e-9, None)],
        supply=[(FIRST - 0.2e-9, FIRST + 0.3e-9, 5e-3), (SECOND + 3.5e-9, SECOND + 10e-9, 10e-3)],
        tail=0.5e-9)
    assert wave["win"][0] == 0 and wave["win"][-1] == VDD
    result = energy.breakdown(resample(wave), "bpsk", SETTLE)

    # 1.699 ns of window and 1.5 pC and 5 pC of the two boxes fall inside the span
    assert result["window_pj"] == pytest.approx((STATIC * 1.699e-9 + 6.5e-12) * VDD / 2 * 1e12, rel=1e-6)
    assert result["energy_pj"] == pytest.approx((STATIC * 8e-9 + 6.5e-12) * VDD / 2 * 1e12, rel=1e-6)
    assert result["outside_pj"] == pytest.approx(STATIC * 6.301e-9 * VDD / 2 * 1e12, rel=1e-6)


def test_window_open_through_the_record():
    wave = record([1, 0], windows=[(-1e-9, None)], supply=[(FIRST + 0.4e-9, FIRST + 0.9e-9, 5e-3)])
    result = energy.breakdown(resample(wave), "bpsk", SETTLE)
    assert result["window_pj"] == pytest.approx(result["energy_pj"], rel=1e-12)
    assert result["outside_pj"] == pytest.approx(0, abs=1e-9)


# limits

def test_span_inside_the_waveform():
    time = np.arange(101) * STEP
    values = np.ones_like(time)
    assert energy.integral(time, values, 0, 100 * STEP) == pytest.approx(100 * STEP, rel=1e-12)
    assert energy.integral(time, values, 10.5 * STEP, 20.25 * STEP) == pytest.approx(9.75 * STEP, rel=1e-12)
    for start, stop in [(-STEP, 50 * STEP), (0, 101 * STEP), (50 * STEP, 50 * STEP), (60 * STEP, 50 * STEP)]:
        with pytest.raises(WaveformError, match="not inside the waveform"):
            energy.integral(time, values, start, stop)


def test_record_ending_with_the_last_slot():
    # the slot finder takes a last slot whose final sample is up to one step short of its end
    wave = resample(record([1, 0], supply=[(FIRST + 0.4e-9, FIRST + 0.9e-9, 5e-3)], tail=0))
    for cut in (0, 1):
        shorter = {name: values[:len(values) - cut] for name, values in wave.items()}
        result = energy.breakdown(shorter, "bpsk", SETTLE, count=2)
        assert result["energy_pj"] == pytest.approx((STATIC * 8e-9 + 2.5e-12) * VDD / 2 * 1e12, rel=1e-4)

    short = {name: values[:-2] for name, values in wave.items()}
    with pytest.raises(WaveformError, match="covers 1 of the 2 judged slots"):
        energy.breakdown(short, "bpsk", SETTLE, count=2)


def test_no_supply_energy():
    wave = resample(two_pulses())
    wave["isupply"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError, match="no share is defined"):
        energy.breakdown(wave, "bpsk", SETTLE)


# bad input

@pytest.mark.parametrize("name", ["win", "ien", "isupply"])
def test_missing_column(name, tmp_path, capsys):
    columns = two_pulses()
    del columns[name]
    with pytest.raises(WaveformError, match=f"missing column {name}"):
        energy.breakdown(resample(columns), "bpsk", SETTLE)

    path = trains.write(tmp_path / "pulse.dat", columns)
    code, out, err = run(["bpsk", "--file", path, "--settle", SETTLE], capsys)
    assert code == 1
    assert out == ""
    assert f"missing column {name}" in err


def test_garbled_file(tmp_path, capsys):
    path = trains.write(tmp_path / "pulse.dat", two_pulses())
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    fields[4] = "oops"
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(["bpsk", "--file", path, "--settle", SETTLE], capsys)
    assert code == 1
    assert out == ""
    assert "'oops' is not a number" in err


def test_ook_without_a_one(tmp_path, capsys):
    columns = record([0, 0], supply=[(FIRST + 0.4e-9, FIRST + 0.9e-9, 5e-3)])
    with pytest.raises(WaveformError, match="no judged OOK slot holds a '1'"):
        energy.breakdown(resample(columns), "ook", SETTLE)

    path = trains.write(tmp_path / "pulse.dat", columns)
    code, out, err = run(["ook", "--file", path, "--settle", SETTLE], capsys)
    assert code == 1
    assert out == ""
    assert "no judged OOK slot holds a '1'" in err


def test_unknown_pattern():
    with pytest.raises(WaveformError, match="unknown pattern 'burst'"):
        energy.breakdown(resample(two_pulses()), "burst", SETTLE)


@pytest.mark.parametrize("argv", [["burst"], ["bpsk", "--slots", "0"], ["bpsk", "--slots", "two"],
                                  ["bpsk", "--settle", "-1"]],
                         ids=["unknown mode", "no slots", "text slots", "negative settle"])
def test_bad_command_line(argv, tmp_path, capsys):
    path = trains.write(tmp_path / "pulse.dat", two_pulses())
    code, out, _ = run(argv + ["--file", path], capsys)
    assert code == 2
    assert out == ""


def test_command_line(tmp_path, capsys):
    path = trains.write(tmp_path / "pulse.dat", two_pulses())
    code, out, err = run(["bpsk", "--file", path, "--settle", SETTLE, "--slots", 2], capsys)
    assert code == 0, err
    values = printed(out)
    assert list(values) == ["energy_pj", "window_pj", "outside_pj", "enable_pj", "load_pj", "efficiency_pct",
                            "pulses"]
    assert values["window_pj"] == pytest.approx(8.01, rel=1e-5)
    assert values["pulses"] == 2

    code, out, err = run(["bpsk", "--file", path, "--settle", SETTLE, "--slots", 3], capsys)
    assert code == 1
    assert out == ""
    assert "covers 2 of the 3 judged slots" in err


def test_block_split_adds_up():
    wave = resample(two_pulses())
    time = wave["time"]
    wave["ictrl"] = np.full_like(time, 0.1e-3) + box(time, FIRST + 0.2e-9, FIRST + 0.25e-9, 6e-3)
    wave["ifront"] = np.full_like(time, 0.2e-3)
    wave["iref"] = np.full_like(time, 0.3e-3)
    wave["iload"] = np.full_like(time, 0.4e-3) + box(time, SECOND + 0.5e-9, SECOND + 0.9e-9, 10e-3)
    figures = energy.breakdown(wave, "bpsk", settle=SETTLE)

    # two slots of 4 ns per two pulses, so each static mA gives 7.2 pJ per pulse
    assert figures["ctrl_pj"] == pytest.approx(0.1 * 7.2 + 6e-3 * 50e-12 * VDD / 2 * 1e12, rel=1e-6)
    assert figures["front_pj"] == pytest.approx(0.2 * 7.2, rel=1e-6)
    assert figures["bias_pj"] == pytest.approx(0.3 * 7.2, rel=1e-6)
    assert figures["tail_pj"] == pytest.approx(0.4 * 7.2 + 10e-3 * 0.4e-9 * VDD / 2 * 1e12, rel=1e-6)


@pytest.mark.parametrize("lacking", ["ictrl", "iload"])
def test_block_split_lacking_a_column(lacking):
    wave = resample(two_pulses())
    for column in ("ictrl", "ifront", "iref", "iload"):
        if column != lacking:
            wave[column] = np.full_like(wave["time"], 1e-3)
    with pytest.raises(WaveformError, match=f"lacks column {lacking}"):
        energy.breakdown(wave, "bpsk", settle=SETTLE)
