from pathlib import Path

import pytest

from decks import printed, run_ngspice

DECK = Path(__file__).resolve().parents[1] / "benches" / "steer.sp"


def floor_lines():
    """The bench's interpolation of the y floor, from its comment to the end of its print."""
    lines = DECK.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("* smallest y peak"))
    stop = next(number for number, line in enumerate(lines) if line.strip() == "print y_floor_mv")
    return lines[start:stop + 2]


def floor(tmp_path, vpps):
    names = ("vpp_40", "vpp_55", "vpp_70", "vpp_85", "vpp_100")
    lines = [f"let {name} = {value}" for name, value in zip(names, vpps)] + floor_lines()
    out, _ = run_ngspice(tmp_path, lines, "steer floor arithmetic")
    return out


def test_floor_is_read_between_the_bracketing_peaks(tmp_path):
    # 360 mV lies a quarter of the way from 330 to 450 mV, between 55 and 70 mV
    assert printed(floor(tmp_path, [240, 330, 450, 520, 600]), "y_floor_mv") == pytest.approx(58.75)


def test_floor_just_past_each_end(tmp_path):
    assert printed(floor(tmp_path, [360, 400, 450, 520, 600]), "y_floor_mv") == pytest.approx(40)
    assert printed(floor(tmp_path, [359, 400, 450, 520, 600]), "y_floor_mv") == pytest.approx(
        40 + 1 / 41 * 15)
    assert printed(floor(tmp_path, [200, 250, 300, 330, 360]), "y_floor_mv") == pytest.approx(100)
    # no floor up to 100 mV leaves the figure out, so its row fails
    assert "y_floor_mv" not in floor(tmp_path, [200, 250, 300, 330, 359])


def test_floor_takes_the_first_crossing_whatever_the_order(tmp_path):
    # a dip after the crossing does not move the floor
    assert printed(floor(tmp_path, [300, 420, 350, 380, 600]), "y_floor_mv") == pytest.approx(47.5)
    assert printed(floor(tmp_path, [300, 340, 350, 380, 600]), "y_floor_mv") == pytest.approx(
        70 + 10 / 30 * 15)
