import math
import re
from pathlib import Path

import pytest

from decks import arithmetic, printed, run_ngspice

from khoril.skew import skew_pct, worst_skew

DECK = Path(__file__).resolve().parents[1] / "benches" / "inv.sp"

# schematic delays of the cells at tt_hot, in seconds; inv_sg with its gates tied is the
# schematic of inv_s, so it takes the same pair
DELAYS = {
    "inv_s": (54.8e-12, 65.8e-12),
    "inv_m": (52.7e-12, 63.2e-12),
    "inv_l": (52.7e-12, 63.2e-12),
    "inv_sg": (54.8e-12, 65.8e-12),
    "nand2_s": (71.7e-12, 87.2e-12),
    "nand2_m": (67.4e-12, 82.1e-12),
    "nand2_l": (67.3e-12, 82.2e-12),
    "nand3_s": (86.7e-12, 106.2e-12),
    "nand3_m": (80.4e-12, 98.8e-12),
    "nand3_l": (80.2e-12, 99.1e-12),
}


def test_equal_delays_have_no_skew():
    assert skew_pct(60e-12, 60e-12) == 0


def test_just_past_the_limit():
    # 22.3 ps apart on a 88.85 ps mean
    assert skew_pct(100e-12, 77.7e-12) == pytest.approx(25.0985, abs=1e-4)
    assert skew_pct(100e-12, 77.7e-12) > 25
    assert skew_pct(100e-12, 77.8e-12) < 25


def test_edges_in_either_order():
    assert skew_pct(80e-12, 99e-12) == skew_pct(99e-12, 80e-12)
    assert skew_pct(80e-12, 99e-12) == pytest.approx(200 * 19 / 179)


def test_worst_first_and_worst_last():
    others = {"inv_s": (56e-12, 55e-12), "nand2_m": (70e-12, 60e-12)}
    worst = {"nand3_l": (80e-12, 99e-12)}
    expected = 200 * 19 / 179
    for pairs in (worst | others, others | worst):
        cell, figure = worst_skew(pairs)
        assert cell == "nand3_l"
        assert figure == pytest.approx(expected)


def test_tie_goes_to_the_first_cell():
    assert worst_skew({"inv_m": (50e-12, 60e-12), "inv_l": (60e-12, 50e-12)})[0] == "inv_m"


@pytest.mark.parametrize("tplh", [None, "5.6e-11", "5.6e-11x", b"5.6e-11", float("nan"), math.inf, 0.0, -55e-12, True],
                         ids=["none", "text", "garbled", "bytes", "nan", "inf", "zero", "negative", "bool"])
def test_bad_delay_is_rejected(tplh):
    with pytest.raises(ValueError):
        skew_pct(tplh, 55e-12)
    with pytest.raises(ValueError):
        skew_pct(55e-12, tplh)
    with pytest.raises(ValueError, match="inv_m"):
        worst_skew({"inv_s": (55e-12, 56e-12), "inv_m": (tplh, 55e-12)})


@pytest.mark.parametrize("pair", [None, (55e-12,), (), (55e-12, 56e-12, 57e-12), 55e-12],
                         ids=["none", "one", "empty", "three", "scalar"])
def test_missing_delay_is_rejected(pair):
    with pytest.raises(ValueError, match="nand2_s"):
        worst_skew({"inv_s": (55e-12, 56e-12), "nand2_s": pair})


def test_no_cells_is_rejected():
    with pytest.raises(ValueError):
        worst_skew({})


def deck_arithmetic():
    return arithmetic(DECK, "let skew_", "print skew_pct")


def assignments(pairs):
    return [f"let {edge}_{cell} = {delay!r}" for cell, pair in pairs.items() for edge, delay in zip(("tplh", "tphl"), pair)]


def test_deck_covers_every_cell():
    text = DECK.read_text()
    assert re.findall(r"(?m)^let skew_(\w+) = 200 ", text) == list(DELAYS)
    for cell in DELAYS:
        assert re.search(rf"(?m)^xdut_{cell} a_{cell} .* {cell}$", text)
        for edge, start, end in (("tplh", "fall", "rise"), ("tphl", "rise", "fall")):
            assert f"meas tran {edge}_{cell} trig v(a_{cell}) val=$&half {start}=1 targ v(y_{cell}) val=$&half {end}=1" in text


def test_split_inverter_has_its_gates_tied():
    copies = re.findall(r"(?m)^x\w+_inv_sg (\S+) (\S+) (\S+) vdd 0 inv_sg$", DECK.read_text())
    assert len(copies) == 6
    assert all(gate_p == gate_n for gate_p, gate_n, _ in copies)
    assert copies[0][0] == "in" and copies[1][0] == "a_inv_sg"


def test_one_pair_agrees_with_ngspice(tmp_path):
    line = next(line for line in deck_arithmetic() if line.startswith("let skew_inv_s ="))
    out, _ = run_ngspice(tmp_path, [*assignments({"inv_s": (100e-12, 77.7e-12)}), line, "print skew_inv_s"])
    assert printed(out, "skew_inv_s") == pytest.approx(skew_pct(100e-12, 77.7e-12), rel=1e-9)


def test_every_cell_and_the_worst_agree_with_ngspice(tmp_path):
    out, _ = run_ngspice(tmp_path, [*assignments(DELAYS), *deck_arithmetic(), *(f"print skew_{cell}" for cell in DELAYS)])
    for cell, pair in DELAYS.items():
        assert printed(out, f"skew_{cell}") == pytest.approx(skew_pct(*pair), rel=1e-9), cell
    cell, figure = worst_skew(DELAYS)
    assert cell == "nand3_l"
    assert printed(out, "skew_pct") == pytest.approx(figure, rel=1e-9)


def test_deck_prints_nothing_for_a_missing_delay(tmp_path):
    pairs = dict(DELAYS)
    del pairs["nand2_m"]
    out, errors = run_ngspice(tmp_path, [*assignments(pairs), f"let tplh_nand2_m = {DELAYS['nand2_m'][0]!r}", *deck_arithmetic()])
    assert "skew_pct =" not in out
    assert "tphl_nand2_m" in out + errors
