import math

import numpy as np
import pytest

from khoril import frontend
from khoril.waveform import STEP

SLOT = 4e-9
VDD = 1.8
VB = 1.2


def differentiate(x, tau, gain, step=STEP):
    """Y of the node equation y + tau y' = gain x', stepped exactly for a piecewise-linear x."""
    y = np.zeros_like(x)
    decay = math.exp(-step / tau)
    for index in range(1, len(x)):
        slope = (x[index] - x[index - 1]) / step
        y[index] = y[index - 1] * decay + gain * slope * (1 - decay)
    return y


def bump(time, centre, sigma, height):
    return height * np.exp(-((time - centre) / sigma) ** 2 / 2)


def train(slots):
    """A front waveform; each slot is a dict of swing, sigma, skew_ps, tau_ps, gain_ps, width_ps."""
    count = len(slots)
    time = np.arange(0, 1e-9 + count * SLOT + 0.2e-9, STEP)
    columns = {name: np.zeros_like(time) for name in frontend.COLUMNS}
    columns["vdd"][:] = VDD
    columns["vb"][:] = VB
    columns["impn"][:] = VDD
    edges = 1e-9 + SLOT * np.arange(count)
    columns["clk"] = np.where(((time - 1e-9) % SLOT < SLOT / 2) & (time >= 1e-9), VDD, 0.0)
    xp = np.zeros_like(time)
    xn = np.full_like(time, VDD)
    for edge, slot in zip(edges, slots):
        centre = edge + 0.4e-9
        xp += bump(time, centre, slot["sigma"], slot["swing"])
        xn -= bump(time, centre + slot["skew_ps"] * 1e-12, slot["sigma"], slot["swing"])
        low = (time >= edge + 50e-12) & (time < edge + 50e-12 + slot["width_ps"] * 1e-12)
        columns["impn"][low] = 0.0
    yp = np.zeros_like(time)
    yn = np.zeros_like(time)
    for edge, slot in zip(edges, slots):
        inside = (time >= edge) & (time < edge + SLOT)
        tau, gain = slot["tau_ps"] * 1e-12, slot["gain_ps"] * 1e-12
        yp[inside] = differentiate(xp[inside], tau, gain)
        yn[inside] = differentiate(xn[inside] - VDD, tau, gain)
    columns.update(xp=xp, xn=xn, yp=VB + yp, yn=VB + yn, diff=yp - yn)
    columns["time"] = time
    return columns


BASE = {"swing": 1.4, "sigma": 60e-12, "skew_ps": 5.0, "tau_ps": 40.0, "gain_ps": 6.0, "width_ps": 170.0}


def test_time_constant_of_a_known_node():
    time = np.arange(0, 4e-9, STEP)
    x = bump(time, 1e-9, 60e-12, 1.5)
    tau, gain = frontend.time_constant(x, differentiate(x, 40e-12, 6e-12))
    assert tau == pytest.approx(40e-12, rel=0.01)
    assert gain == pytest.approx(6e-12, rel=0.01)
    # twice the resistance doubles both
    tau, gain = frontend.time_constant(x, differentiate(x, 80e-12, 12e-12))
    assert tau == pytest.approx(80e-12, rel=0.01) and gain == pytest.approx(12e-12, rel=0.01)


def test_flat_x_is_refused():
    with pytest.raises(frontend.WaveformError):
        frontend.time_constant(np.zeros(100), np.zeros(100))


def test_figures_of_a_synthetic_front():
    figures, notes = frontend.front_figures(train([BASE] * 3))
    assert figures["xp_xn_skew_ps"] == pytest.approx(5.0, abs=0.5)
    assert figures["rc_ps"] == pytest.approx(40.0, rel=0.02)
    assert figures["w_ps"] == pytest.approx(170.0, abs=1.5)
    assert figures["x_swing_mv"] == pytest.approx(1400, rel=0.01)
    # a Gaussian X bump differentiated with a gain of k gives a y peak near k V / (sigma sqrt(e)) each side
    assert figures["y_peak_mv"] > 0
    assert "tau_max_ps" in figures and figures["first_pulse_pct"] == pytest.approx(0, abs=0.1)


def test_skew_just_past_the_row():
    figures, _ = frontend.front_figures(train([dict(BASE, skew_ps=15.5)] * 2))
    assert figures["xp_xn_skew_ps"] > 15
    figures, _ = frontend.front_figures(train([dict(BASE, skew_ps=14.5)] * 2))
    assert figures["xp_xn_skew_ps"] < 15


def test_time_constant_just_past_the_row():
    figures, _ = frontend.front_figures(train([dict(BASE, tau_ps=51.0)] * 2))
    assert figures["rc_ps"] > 50
    figures, _ = frontend.front_figures(train([dict(BASE, tau_ps=49.0)] * 2))
    assert figures["rc_ps"] < 50


@pytest.mark.parametrize("name, change, worse", [
    ("xp_xn_skew_ps", {"skew_ps": 12.0}, "larger"),
    ("rc_ps", {"tau_ps": 48.0}, "larger"),
    ("w_ps", {"width_ps": 200.0}, "larger"),
    ("x_swing_mv", {"swing": 1.0}, "smaller"),
    ("y_peak_mv", {"gain_ps": 3.0}, "smaller"),
])
@pytest.mark.parametrize("place", ["first", "last"])
def test_worst_slot_in_either_place(name, change, worse, place):
    odd = dict(BASE, **change)
    slots = [odd, BASE, BASE] if place == "first" else [BASE, BASE, odd]
    figures, _ = frontend.front_figures(train(slots))
    alone, _ = frontend.front_figures(train([odd] * 3))
    usual, _ = frontend.front_figures(train([BASE] * 3))
    assert figures[name] == pytest.approx(alone[name], rel=0.01)
    if worse == "larger":
        assert figures[name] > usual[name]
    else:
        assert figures[name] < usual[name]


def test_no_impulse_leaves_the_width_out():
    columns = train([BASE] * 2)
    columns["impn"][:] = VDD
    figures, notes = frontend.front_figures(columns)
    assert "w_ps" not in figures and any("w_ps" in note for note in notes)


def write(path, columns):
    names = ["time", *frontend.COLUMNS]
    rows = np.column_stack([columns[name] for name in names])[::5]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_command_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "front.dat"
    write(path, train([BASE] * 2))
    assert frontend.main(["--file", str(path)]) == 0
    printed = capsys.readouterr().out
    for name in ("rc_ps", "xp_xn_skew_ps", "y_peak_mv", "x_swing_mv", "w_ps", "tau_max_ps"):
        assert f"\n{name} = " in "\n" + printed


def test_missing_garbled_and_short_files_fail(tmp_path, capsys):
    assert frontend.main(["--file", str(tmp_path / "absent.dat")]) != 0
    path = tmp_path / "front.dat"
    write(path, train([BASE] * 2))
    lines = path.read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(lines[:50] + ["1e-9 nonsense"] + lines[51:]) + "\n")
    assert frontend.main(["--file", str(tmp_path / "garbled.dat")]) != 0
    header = lines[0].replace(" xn ", " xq ")
    (tmp_path / "column.dat").write_text("\n".join([header, *lines[1:]]) + "\n")
    assert frontend.main(["--file", str(tmp_path / "column.dat")]) != 0
    (tmp_path / "short.dat").write_text("\n".join(lines[:200]) + "\n")
    assert frontend.main(["--file", str(tmp_path / "short.dat")]) != 0
