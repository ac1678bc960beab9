import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

import gds
from decks import arithmetic, printed, run_ngspice

from khoril.params import CapArrayParams, ParameterError
from khoril.primitives import capcc, sweep

DECK = Path(__file__).resolve().parents[1] / "benches" / "capcc.sp"
ARRAYS = {cell: params for family, cell, params in sweep.cells() if family == "capcc"}
PORTS = {"TOPA", "BOTA", "TOPB", "BOTB", "VSS"}
CAPM = (89, 44)
MET3 = (70, 20)

# charge per volt of each half, in coulombs per volt
UNIT = {"capcc_s": 74.6e-15, "capcc_m": 149.3e-15, "capcc_l": 647.8e-15}


def centroid(rows, side):
    places = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == side]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


# pattern

@pytest.mark.parametrize("cell", list(ARRAYS))
def test_sweep_centroids_meet_at_the_centre(cell):
    core = capcc.pattern(ARRAYS[cell])
    centre = ((len(core[0]) - 1) / 2, (len(core) - 1) / 2)
    assert centroid(core, "A") == pytest.approx(centre)
    assert centroid(core, "B") == pytest.approx(centre)


def test_sweep_patterns():
    assert capcc.pattern(ARRAYS["capcc_s"]) == ["AB", "BA"]
    assert capcc.pattern(ARRAYS["capcc_m"]) == ["ABBA", "BAAB"]
    assert capcc.pattern(ARRAYS["capcc_l"]) == ["ABBA", "BAAB", "BAAB", "ABBA"]


@pytest.mark.parametrize("units", range(2, 33, 2))
@pytest.mark.parametrize("rings", [1, 2])
def test_every_size_is_common_centroid_with_dummies_all_round(units, rings):
    params = CapArrayParams(unit_w=4.0, unit_l=4.0, units=units, dummy_rings=rings)
    rows = capcc.grid(params)
    core = [row[rings:-rings] for row in rows[rings:-rings]]
    assert len({len(row) for row in rows}) == 1
    assert sum(row.count("A") for row in rows) == units
    assert sum(row.count("B") for row in rows) == units
    assert centroid(rows, "A") == pytest.approx(centroid(rows, "B"))
    assert core == capcc.pattern(params)
    assert all("D" not in row for row in core)
    for y, row in enumerate(rows):
        for x, unit in enumerate(row):
            edge = min(x, y, len(row) - 1 - x, len(rows) - 1 - y) < rings
            assert (unit == "D") == edge, (x, y)
    for row in core:
        assert row.count("A") == row.count("B")
    for column in zip(*core):
        assert column.count("A") == column.count("B")


# layout

@pytest.fixture(scope="module")
def small_gds(tmp_path_factory):
    assert shutil.which("magic"), "magic is not on PATH"
    folder = tmp_path_factory.mktemp("capcc")
    return capcc.layout("capcc_s", ARRAYS["capcc_s"], folder).write()


def test_layout_labels_exactly_the_five_ports_on_metal(small_gds):
    found = gds.labels(small_gds)
    assert set(found) == PORTS
    assert all(len(places) == 1 and places[0][:2] in ((71, 5), (72, 5)) for places in found.values()), found


def test_layout_keeps_each_bottom_plate_apart_and_rings_the_dummies(small_gds):
    layout = db.Layout()
    layout.read(str(small_gds))
    top = layout.top_cell()
    capm = db.Region(top.begin_shapes_rec(layout.layer(*CAPM))).merged()
    plates = db.Region(top.begin_shapes_rec(layout.layer(*MET3))).merged()
    rows = capcc.grid(ARRAYS["capcc_s"])
    dummies = sum(row.count("D") for row in rows)
    assert capm.count() == len(rows) * len(rows[0])
    held = sorted(capm.interacting(db.Region(plate)).count() for plate in plates.each())
    assert held == [1] * 2 * ARRAYS["capcc_s"].units + [dummies]


def test_short_unit_is_refused():
    with pytest.raises(ParameterError, match="unit_l = 3.9 um: allowed range is 4 to 30 um"):
        CapArrayParams(unit_w=4.0, unit_l=3.9)


# deck

def test_deck_places_each_array_twice():
    text = DECK.read_text()
    for cell in ARRAYS:
        assert re.search(rf"(?m)^xa_{cell} step sensea_{cell} 0 0 0 {cell}$", text)
        assert re.search(rf"(?m)^xb_{cell} 0 0 step senseb_{cell} 0 {cell}$", text)
        for side in "ab":
            assert re.search(rf"(?m)^vsense{side}_{cell} sense{side}_{cell} 0 0$", text)
            assert f"meas tran q{side}_{cell} integ i(vsense{side}_{cell}) from=0 to=1n" in text
    assert re.findall(r"(?m)^print mismatch_pct$", text) == ["print mismatch_pct"]


def deck_arithmetic():
    return arithmetic(DECK, "let ca_capcc_s", "print mismatch_pct")


def charges(errors, low=0.0, high=1.8):
    """Inputs that give each array the signed error of CA against CB, in percent."""
    lines = [f"let step_low = {low!r}", f"let step_high = {high!r}"]
    for cell, error in errors.items():
        cb = UNIT[cell]
        lines += [f"let qa_{cell} = {cb * (1 + error / 100) * (high - low)!r}",
                  f"let qb_{cell} = {cb * (high - low)!r}"]
    return lines


def test_capacitance_is_charge_over_the_step(tmp_path):
    out, _ = run_ngspice(tmp_path, [*charges(dict.fromkeys(ARRAYS, 0.0), low=0.2, high=1.2), *deck_arithmetic()])
    for cell, value in UNIT.items():
        assert printed(out, f"ca_{cell}") == pytest.approx(value * 1e15, rel=1e-9)
        assert printed(out, f"cb_{cell}") == pytest.approx(value * 1e15, rel=1e-9)
    assert printed(out, "mismatch_pct") == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("worst", list(ARRAYS))
def test_worst_array_is_picked_wherever_it_stands(tmp_path, worst):
    errors = {"capcc_s": 0.3, "capcc_m": -0.2, "capcc_l": 0.5}
    errors[worst] = -0.8
    out, _ = run_ngspice(tmp_path, [*charges(errors), *deck_arithmetic()])
    for cell, error in errors.items():
        assert printed(out, f"mismatch_{cell}") == pytest.approx(abs(error), rel=1e-9), cell
    assert printed(out, "mismatch_pct") == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("error, passes", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True)])
def test_mismatch_limit(tmp_path, error, passes):
    out, _ = run_ngspice(tmp_path, [*charges({"capcc_s": 0.1, "capcc_m": error, "capcc_l": -0.1}), *deck_arithmetic()])
    figure = printed(out, "mismatch_pct")
    assert figure == pytest.approx(abs(error), rel=1e-9)
    assert (figure <= 1) == passes


def test_missing_charge_prints_no_mismatch(tmp_path):
    lines = [line for line in charges({"capcc_s": 0.1, "capcc_m": 0.2, "capcc_l": 0.3})
             if not line.startswith("let qb_capcc_m ")]
    out, errors = run_ngspice(tmp_path, [*lines, *deck_arithmetic()])
    assert "mismatch_pct =" not in out
    assert "mismatch_capcc_m =" not in out
    assert "cb_capcc_m =" not in out
    assert printed(out, "mismatch_capcc_s") == pytest.approx(0.1, rel=1e-9)
    assert "qb_capcc_m" in out + errors
