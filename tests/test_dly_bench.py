import re
from pathlib import Path

import pytest

from decks import arithmetic, printed, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dly.sp"
DOC = ROOT / "doc" / "primitives.rst"

CELLS = ("dly_s", "dly_m", "dly_l")
FIGURES = ["ibias_ua", "ibias_p_ua", *(f"{cell}_{name}_ps" for cell in CELLS for name in ("tphl", "tplh", "stage"))]


def deck_figures(text):
    return [name for line in re.findall(r"(?m)^print (.+)$", text) for name in line.split()]


def doc_figures(text):
    start = text.index("\nDelay stage\n")
    end = text.index("\n---", start + len("\nDelay stage\n---"))
    section = text[start:text.rindex("\n", 0, end)]
    return re.findall(r"``(\w+_(?:ps|ua))``", section)


def dly_arithmetic():
    return arithmetic(DECK, "let dly_s_tphl_ps", "print dly_l_")


def delay_inputs(delays):
    return [f"let {name}_{cell} = {value!r}" for cell, pair in delays.items() for name, value in zip(("tphl", "tplh"), pair)]


# deck and documentation

def test_deck_prints_the_documented_figures():
    assert deck_figures(DECK.read_text()) == FIGURES
    assert sorted(doc_figures(DOC.read_text())) == sorted(FIGURES)


def test_doc_reader_fails_on_a_missing_section():
    with pytest.raises(ValueError):
        doc_figures(DOC.read_text().replace("\nDelay stage\n", "\nDelay stages\n"))


def test_doc_reader_sees_a_missing_name():
    text = DOC.read_text().replace("``dly_m_tplh_ps``", "dly_m_tplh_ps")
    assert sorted(doc_figures(text)) != sorted(FIGURES)


def test_every_size_has_a_chain_from_the_shared_bias():
    text = DECK.read_text()
    assert re.search(r"(?m)^ibias vdd ref_n 50u$", text)
    assert re.search(r"(?m)^xbias_n vbn copy_n 0 mirror_s$", text)
    assert re.search(r"(?m)^xbias_p vbp vdd vdd mirror_m$", text)
    for cell in CELLS:
        stages = re.findall(rf"(?m)^x(\w+)_{cell} (\S+) (\S+) vbp vbn vdd 0 {cell}$", text)
        assert [stage for stage, _, _ in stages] == ["drive", "stage1", "stage2", "stage3", "stage4"], cell
        assert [net for _, net, _ in stages][1:] == [net for _, _, net in stages][:-1], cell
        assert f"trig v(n2_{cell}) val=$&half rise=1 targ v(n3_{cell}) val=$&half fall=1" in text
        assert f"trig v(n2_{cell}) val=$&half fall=1 targ v(n3_{cell}) val=$&half rise=1" in text


def test_transient_step_is_fine():
    found = re.search(r"(?m)^\.tran \S+ \S+ 0 (\S+)p$", DECK.read_text())
    assert found and float(found[1]) <= 2


# deck arithmetic in ngspice

@pytest.mark.parametrize("order", ["fall slower", "rise slower"])
def test_stage_delay_is_the_mean_of_both_edges(tmp_path, order):
    delays = {"dly_s": (694.9e-12, 350.4e-12), "dly_m": (652.5e-12, 319.1e-12), "dly_l": (574.9e-12, 284.1e-12)}
    if order == "rise slower":
        delays = {cell: pair[::-1] for cell, pair in delays.items()}
    out, _ = run_ngspice(tmp_path, [*delay_inputs(delays), *dly_arithmetic()])
    for cell, (fall, rise) in delays.items():
        assert printed(out, f"{cell}_tphl_ps") == pytest.approx(fall * 1e12, rel=1e-9), cell
        assert printed(out, f"{cell}_tplh_ps") == pytest.approx(rise * 1e12, rel=1e-9), cell
        assert printed(out, f"{cell}_stage_ps") == pytest.approx((fall + rise) / 2 * 1e12, rel=1e-9), cell


def test_missing_crossing_prints_no_stage_delay(tmp_path):
    delays = {"dly_s": (600e-12, 300e-12), "dly_m": (650e-12, 320e-12), "dly_l": (570e-12, 280e-12)}
    lines = [line for line in delay_inputs(delays) if not line.startswith("let tplh_dly_m ")]
    out, errors = run_ngspice(tmp_path, [*lines, *dly_arithmetic()])
    assert "dly_m_stage_ps =" not in out
    assert "dly_m_tplh_ps =" not in out
    assert "tplh_dly_m" in out + errors
