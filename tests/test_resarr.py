import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

import gds
from decks import arithmetic, printed, run_ngspice
from khoril import rules
from khoril.layout import LayoutError
from khoril.params import ResArrayParams
from khoril.primitives import resarr, sweep

DECK = Path(__file__).resolve().parents[1] / "benches" / "resarr.sp"
CELLS = ("resarr_s", "resarr_m", "resarr_l")
SERIES_S = sweep.SWEEP["resarr"]["resarr_s"].units

# group resistances for the arithmetic, in ohms
NOMINAL = {"resarr_s": 5906.4, "resarr_m": 19772.0, "resarr_l": 244.78}


def second_moment(order, group):
    centre = (len(order) - 1) / 2
    return sum((index - centre) ** 2 for index, name in enumerate(order) if name == group)


# interdigitation

@pytest.mark.parametrize("units", [2, 4, 6, 8, 12, 16, 32])
def test_groups_have_equal_counts_and_one_centroid(units):
    order = resarr.pattern(units)
    assert order.count("A") == order.count("B") == units
    assert set(order) == {"A", "B"}
    assert resarr.centroid(order, "A") == resarr.centroid(order, "B") == (len(order) - 1) / 2
    if units % 4 == 0:
        assert second_moment(order, "A") == second_moment(order, "B")


@pytest.mark.parametrize("units", [1, 3, 5])
def test_odd_count_is_refused(units):
    with pytest.raises(LayoutError, match="even"):
        resarr.pattern(units)


@pytest.mark.parametrize("dummies", [1, 2, 4])
@pytest.mark.parametrize("cell", CELLS)
def test_dummies_stand_at_both_ends_only(cell, dummies):
    base = sweep.SWEEP["resarr"][cell]
    params = ResArrayParams(l=base.l, units=base.units, connection=base.connection, dummies=dummies)
    columns = resarr.row(params)
    assert columns[:dummies] == columns[-dummies:] == ["D"] * dummies
    assert "D" not in columns[dummies:-dummies]
    assert columns[dummies:-dummies] == resarr.pattern(base.units)


def test_short_or_off_step_length_is_refused():
    for l in (0.5, 0.505, 2.005):
        with pytest.raises(LayoutError, match="10 nm step"):
            resarr.check_length(l)
    assert resarr.check_length(0.51) == 0.51


# wiring plan

def walk(segments, group):
    """Follow a group from its first port, unit by unit, to the port where it ends."""
    ends = {}
    for segment in segments:
        if segment.group == group:
            for column in segment.columns:
                ends[column, segment.side] = segment
    start = next(segment for segment in segments if segment.port == f"{group}1")
    column, side, visited = start.columns[0], start.side, []
    while True:
        assert column not in visited, f"{group} passes column {column} twice"
        visited.append(column)
        side = "top" if side == "bottom" else "bottom"
        segment = ends[column, side]
        if segment.port:
            return visited, segment.port
        column = next(other for other in segment.columns if other != column)


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_series_strings_pass_every_unit_of_their_group_once(units):
    order = resarr.pattern(units)
    segments = resarr.wiring(order, "series")
    for group in ("A", "B"):
        visited, end = walk(segments, group)
        assert end == f"{group}2"
        assert sorted(visited) == [index for index, name in enumerate(order) if name == group]
    vias = {group: sum(len(segment.columns) for segment in segments if segment.group == group) for group in "AB"}
    assert vias["A"] == vias["B"] == 2 * units


@pytest.mark.parametrize("units", [2, 4, 8])
def test_parallel_groups_join_every_unit_at_both_ends(units):
    order = resarr.pattern(units)
    segments = resarr.wiring(order, "parallel")
    assert sorted(segment.port for segment in segments) == ["A1", "A2", "B1", "B2"]
    for segment in segments:
        assert list(segment.columns) == [index for index, name in enumerate(order) if name == segment.group]


# generated layout

def test_resarr_s_gds_has_the_five_ports_a_closed_ring_and_tied_dummies(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    params = sweep.SWEEP["resarr"]["resarr_s"]
    path = resarr.layout("resarr_s", params, tmp_path).write()

    assert sorted(gds.labels(path)) == sorted(resarr.PORTS)

    shapes = rules.Shapes(path, "resarr_s")
    assert rules.check_ring(shapes, params.ring_width) >= params.ring_width - rules.GRID_TOLERANCE_UM
    tap = next(polygon for polygon in shapes.region("tap").merged().each() if polygon.holes())
    hole = db.Region(db.Polygon(list(tap.each_point_hole(0))))
    body_layer = shapes.layout.layer(66, 13)
    bodies = sorted(db.Region(shapes.top.begin_shapes_rec(body_layer)).merged().each(),
                    key=lambda polygon: polygon.bbox().left)
    assert len(bodies) == 2 * params.units + 2 * params.dummies
    assert (db.Region(bodies) - hole).is_empty(), "a resistor body lies outside the ring"

    # a unit is tied to the ring where the ring's own met1 reaches into its column
    strap = next(polygon for polygon in shapes.region("met1").merged().each() if polygon.holes())
    inner = hole.bbox()
    tied = [not (db.Region(strap) & db.Region(db.Box(body.bbox().left, inner.bottom, body.bbox().right, inner.top))).is_empty()
            for body in bodies]
    dummies = params.dummies
    assert tied == [True] * dummies + [False] * (len(bodies) - 2 * dummies) + [True] * dummies


# bench deck

def deck_arithmetic():
    return arithmetic(DECK, "let mismatch_resarr_", "print unit_ohm")


def inputs(resistances):
    return [f"let {name}_{cell} = {value!r}" for cell, pair in resistances.items() for name, value in zip(("ra", "rb"), pair)]


def groups(errors):
    """RA and RB of each array with RA / RB - 1 at the given signed error in percent."""
    return {cell: (NOMINAL[cell] * (1 + error / 100), NOMINAL[cell]) for cell, error in errors.items()}


def test_deck_prints_each_figure_once():
    text = DECK.read_text()
    assert re.findall(r"(?m)^print (\w+)$", text) == [*(f"mismatch_{cell}" for cell in CELLS), "mismatch_pct", "unit_ohm"]


def test_deck_forces_each_group_with_the_rest_at_ground():
    text = DECK.read_text()
    for cell in CELLS:
        for group, ports in (("a", f"fa_{cell} 0 0 0 0"), ("b", f"0 0 fb_{cell} 0 0")):
            assert re.search(rf"(?m)^vf{group}_{cell} f{group}_{cell} 0 0\.1$", text)
            assert re.search(rf"(?m)^x{group}_{cell} {ports} {cell}$", text)
            assert f"let r{group}_{cell} = v(f{group}_{cell}) / -i(vf{group}_{cell})" in text
        assert f"let mismatch_{cell} = 100 * abs(ra_{cell} / rb_{cell} - 1)" in text
    assert f"let unit_ohm = ra_resarr_s / {SERIES_S}" in text


def test_matched_groups_read_zero_and_the_unit_value(tmp_path):
    resistances = groups(dict.fromkeys(CELLS, 0.0))
    out, _ = run_ngspice(tmp_path, [*inputs(resistances), *deck_arithmetic()])
    assert printed(out, "mismatch_pct") == pytest.approx(0, abs=1e-9)
    assert printed(out, "unit_ohm") == pytest.approx(NOMINAL["resarr_s"] / SERIES_S, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1], ids=["ra_high", "rb_high"])
@pytest.mark.parametrize("worst", CELLS)
def test_worst_array_is_picked_in_either_order(tmp_path, worst, sign):
    errors = {"resarr_s": 0.3, "resarr_m": -0.5, "resarr_l": 0.2}
    errors[worst] = 0.8 * sign
    resistances = groups(errors)
    out, _ = run_ngspice(tmp_path, [*inputs(resistances), *deck_arithmetic()])
    for cell, (ra, rb) in resistances.items():
        assert printed(out, f"mismatch_{cell}") == pytest.approx(100 * abs(ra / rb - 1), rel=1e-9), cell
    assert printed(out, "mismatch_pct") == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("error, passes", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True)])
def test_mismatch_limit(tmp_path, error, passes):
    errors = {"resarr_s": 0.1, "resarr_m": error, "resarr_l": 0.1}
    out, _ = run_ngspice(tmp_path, [*inputs(groups(errors)), *deck_arithmetic()])
    figure = printed(out, "mismatch_pct")
    assert figure == pytest.approx(abs(error), rel=1e-9)
    assert (figure <= 1) == passes


def test_missing_measure_prints_no_figure(tmp_path):
    lines = [line for line in inputs(groups(dict.fromkeys(CELLS, 0.0))) if not line.startswith("let rb_resarr_m ")]
    out, _ = run_ngspice(tmp_path, [*lines, *deck_arithmetic()])
    assert not re.search(r"(?m)^mismatch_pct = ", out)
    assert not re.search(r"(?m)^mismatch_resarr_m = ", out)
    assert printed(out, "mismatch_resarr_s") == pytest.approx(0, abs=1e-9)


def test_missing_unit_measure_prints_no_unit_value(tmp_path):
    lines = [line for line in inputs(groups(dict.fromkeys(CELLS, 0.0))) if not line.startswith("let ra_resarr_s ")]
    out, _ = run_ngspice(tmp_path, [*lines, *deck_arithmetic()])
    assert not re.search(r"(?m)^unit_ohm = ", out)
    assert not re.search(r"(?m)^mismatch_pct = ", out)
