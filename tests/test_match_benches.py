import re
from pathlib import Path

import pytest

from decks import arithmetic, printed, run_ngspice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
MIRROR = BENCHES / "mirror.sp"
PAIR = BENCHES / "pair.sp"

RATIOS = {"mirror_s": 1, "mirror_m": 4, "mirror_l": 8, "mirror_sw": 2}
# nets after IN and OUT; mirror_sw has its EN at vdd
RAILS = {"mirror_s": "0", "mirror_m": "vdd", "mirror_l": "0", "mirror_sw": "vdd 0"}
PAIRS = ("pair_s", "pair_m", "pair_l", "pair_p")
# the p pair takes its inputs through level shifts, its tail from vdd and its loads to ground
P_PAIRS = ("pair_p",)

# input currents for the arithmetic, in amperes
REFERENCES = {"mirror_s": 40e-6, "mirror_m": 15e-6, "mirror_l": 25e-6, "mirror_sw": 40e-6}


def ratio_error_pct(iin, iout, ratio):
    return 100 * abs(iout / (ratio * iin) - 1)


def currents(errors):
    """Input and output currents that give each mirror the signed error in percent."""
    return {cell: (REFERENCES[cell], REFERENCES[cell] * RATIOS[cell] * (1 + error / 100)) for cell, error in errors.items()}


def mirror_arithmetic():
    return arithmetic(MIRROR, "let error_mirror_", "print ratio_error_pct")


def pair_arithmetic():
    return arithmetic(PAIR, "let offset_pair_", "print offset_mv")


def mirror_inputs(pairs):
    return [f"let {name}_{cell} = {value!r}" for cell, pair in pairs.items() for name, value in zip(("iin", "iout"), pair)]


def pair_inputs(offsets):
    return [f"let vos_{cell} = {value!r}" for cell, value in offsets.items()]


# deck structure

@pytest.mark.parametrize("deck", [MIRROR, PAIR], ids=["mirror", "pair"])
def test_deck_prints_one_figure(deck):
    text = deck.read_text()
    assert re.findall(r"(?m)^print .*$", text) == [f"print {'ratio_error_pct' if deck == MIRROR else 'offset_mv'}"]


def test_mirror_deck_covers_every_cell():
    text = MIRROR.read_text()
    assert re.findall(r"(?m)^let error_(\w+) = ", text) == list(RATIOS)
    for cell, ratio in RATIOS.items():
        assert re.search(rf"(?m)^x{cell} in_{cell} out_{cell} {RAILS[cell]} {cell}$", text)
        assert re.search(rf"(?m)^ehold_{cell} hold_{cell} 0 in_{cell} 0 1$", text)
        assert f"let iin_{cell} = i(vin_{cell})" in text
        assert f"let iout_{cell} = i(vout_{cell})" in text
        assert f"let error_{cell} = 100 * abs(iout_{cell} / ({ratio} * iin_{cell}) - 1)" in text


def test_mirror_currents_are_sensed_in_the_intended_direction():
    text = MIRROR.read_text()
    for cell in ("mirror_s", "mirror_l", "mirror_sw"):
        assert re.search(rf"(?m)^iref_{cell} vdd ref_{cell} \S+$", text)
        assert re.search(rf"(?m)^vin_{cell} ref_{cell} in_{cell} 0$", text)
        assert re.search(rf"(?m)^vout_{cell} hold_{cell} out_{cell} 0$", text)
    cell = "mirror_m"
    assert re.search(rf"(?m)^iref_{cell} ref_{cell} 0 \S+$", text)
    assert re.search(rf"(?m)^vin_{cell} in_{cell} ref_{cell} 0$", text)
    assert re.search(rf"(?m)^vout_{cell} out_{cell} hold_{cell} 0$", text)


def test_pair_deck_covers_every_cell():
    text = PAIR.read_text()
    assert re.findall(r"(?m)^let offset_(pair_\w+) = ", text) == list(PAIRS)
    assert re.search(r"(?m)^compose offsets values " + " ".join(f"offset_{cell}" for cell in PAIRS) + "$", text)
    for cell in PAIRS:
        if cell in P_PAIRS:
            shifts = re.findall(rf"(?m)^vshift([ab])_{cell} in([ab]) in([ab])_{cell} (\S+)$", text)
            assert [shift[:3] for shift in shifts] == [("a", "a", "a"), ("b", "b", "b")]
            assert shifts[0][3] == shifts[1][3]
            assert re.search(rf"(?m)^x{cell} ina_{cell} inb_{cell} da_{cell} db_{cell} s_{cell} vdd {cell}$", text)
            assert re.search(rf"(?m)^itail_{cell} vdd s_{cell} \S+$", text)
            loads = re.findall(rf"(?m)^rload[ab]_{cell} d([ab])_{cell} 0 (\S+)$", text)
        else:
            assert re.search(rf"(?m)^x{cell} ina inb da_{cell} db_{cell} s_{cell} 0 {cell}$", text)
            assert re.search(rf"(?m)^itail_{cell} s_{cell} 0 \S+$", text)
            loads = re.findall(rf"(?m)^rload[ab]_{cell} vdd d([ab])_{cell} (\S+)$", text)
        assert [side for side, _ in loads] == ["a", "b"] and loads[0][1] == loads[1][1]
        assert f"meas dc vos_{cell} when v(da_{cell})=v(db_{cell})" in text
        assert f"let offset_{cell} = 1000 * abs(vos_{cell})" in text


def test_pair_sweep_resolves_the_limit():
    found = re.search(r"(?m)^\.dc vdiff (\S+)m (\S+)m (\S+)u$", PAIR.read_text())
    assert found
    start, stop, step = float(found[1]) * 1e-3, float(found[2]) * 1e-3, float(found[3]) * 1e-6
    assert start <= -5e-3 and stop >= 5e-3
    assert step <= 10e-6


# mirror arithmetic in ngspice

def test_matched_mirrors_read_zero(tmp_path):
    out, _ = run_ngspice(tmp_path, [*mirror_inputs(currents(dict.fromkeys(RATIOS, 0.0))), *mirror_arithmetic()])
    assert printed(out, "ratio_error_pct") == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("worst", list(RATIOS))
def test_worst_mirror_is_picked_wherever_it_stands(tmp_path, worst):
    errors = {"mirror_s": 0.4, "mirror_m": -0.7, "mirror_l": 0.9, "mirror_sw": 1.2}
    errors[worst] = -1.6
    pairs = currents(errors)
    out, _ = run_ngspice(tmp_path, [*mirror_inputs(pairs), *mirror_arithmetic(), *(f"print error_{cell}" for cell in RATIOS)])
    for cell, (iin, iout) in pairs.items():
        assert printed(out, f"error_{cell}") == pytest.approx(ratio_error_pct(iin, iout, RATIOS[cell]), rel=1e-9), cell
    assert printed(out, "ratio_error_pct") == pytest.approx(1.6, rel=1e-9)


@pytest.mark.parametrize("error, passes", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True)])
def test_mirror_limit(tmp_path, error, passes):
    errors = {"mirror_s": 0.1, "mirror_m": 0.1, "mirror_l": error, "mirror_sw": 0.1}
    out, _ = run_ngspice(tmp_path, [*mirror_inputs(currents(errors)), *mirror_arithmetic()])
    figure = printed(out, "ratio_error_pct")
    assert figure == pytest.approx(abs(error), rel=1e-9)
    assert (figure <= 2) == passes


@pytest.mark.parametrize("error, passes", [(2.01, False), (-2.01, False), (1.99, True)])
def test_switched_mirror_limit(tmp_path, error, passes):
    errors = {"mirror_s": 0.1, "mirror_m": 0.1, "mirror_l": 0.1, "mirror_sw": error}
    out, _ = run_ngspice(tmp_path, [*mirror_inputs(currents(errors)), *mirror_arithmetic()])
    figure = printed(out, "ratio_error_pct")
    assert figure == pytest.approx(abs(error), rel=1e-9)
    assert (figure <= 2) == passes


def test_mirror_prints_nothing_for_a_missing_switched_current(tmp_path):
    pairs = currents(dict.fromkeys(RATIOS, 0.1))
    lines = [line for line in mirror_inputs(pairs) if not line.startswith("let iin_mirror_sw ")]
    out, errors = run_ngspice(tmp_path, [*lines, *mirror_arithmetic()])
    assert "ratio_error_pct =" not in out
    assert "iin_mirror_sw" in out + errors


def test_reversed_output_current_reads_large(tmp_path):
    pairs = currents(dict.fromkeys(RATIOS, 0.0))
    iin, iout = pairs["mirror_m"]
    pairs["mirror_m"] = (iin, -iout)
    out, _ = run_ngspice(tmp_path, [*mirror_inputs(pairs), *mirror_arithmetic()])
    assert printed(out, "ratio_error_pct") == pytest.approx(200, rel=1e-9)


def test_mirror_prints_nothing_for_a_missing_current(tmp_path):
    pairs = currents({"mirror_s": 0.1, "mirror_m": 0.2, "mirror_l": 0.3, "mirror_sw": 0.4})
    lines = [line for line in mirror_inputs(pairs) if not line.startswith("let iout_mirror_m ")]
    out, errors = run_ngspice(tmp_path, [*lines, *mirror_arithmetic()])
    assert "ratio_error_pct =" not in out
    assert "iout_mirror_m" in out + errors


# pair arithmetic in ngspice

@pytest.mark.parametrize("worst", list(PAIRS))
def test_worst_pair_is_picked_wherever_it_stands(tmp_path, worst):
    offsets = {"pair_s": 0.2e-3, "pair_m": -0.35e-3, "pair_l": 0.5e-3, "pair_p": -0.6e-3}
    offsets[worst] = -0.8e-3
    out, _ = run_ngspice(tmp_path, [*pair_inputs(offsets), *pair_arithmetic(), *(f"print offset_{cell}" for cell in PAIRS)])
    for cell, offset in offsets.items():
        assert printed(out, f"offset_{cell}") == pytest.approx(1000 * abs(offset), rel=1e-9), cell
    assert printed(out, "offset_mv") == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("cell", ["pair_s", "pair_p"])
@pytest.mark.parametrize("offset, passes", [(1.001e-3, False), (-1.001e-3, False), (0.999e-3, True), (-0.999e-3, True)])
def test_pair_limit(tmp_path, cell, offset, passes):
    offsets = {"pair_s": 0.1e-3, "pair_m": 0.1e-3, "pair_l": -0.1e-3, "pair_p": -0.1e-3}
    offsets[cell] = offset
    out, _ = run_ngspice(tmp_path, [*pair_inputs(offsets), *pair_arithmetic()])
    figure = printed(out, "offset_mv")
    assert figure == pytest.approx(1000 * abs(offset), rel=1e-9)
    assert (figure <= 1) == passes


def test_pair_prints_nothing_for_a_missing_crossing(tmp_path):
    offsets = {"pair_s": 0.1e-3, "pair_l": 0.3e-3}
    out, errors = run_ngspice(tmp_path, [*pair_inputs(offsets), *pair_arithmetic()])
    assert "offset_mv =" not in out
    assert "vos_pair_m" in out + errors


def test_pair_prints_nothing_for_a_missing_p_crossing(tmp_path):
    offsets = {"pair_s": 0.1e-3, "pair_m": 0.2e-3, "pair_l": 0.3e-3}
    out, errors = run_ngspice(tmp_path, [*pair_inputs(offsets), *pair_arithmetic()])
    assert "offset_mv =" not in out
    assert "vos_pair_p" in out + errors
