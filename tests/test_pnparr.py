import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

import gds

from khoril.params import PnpArrayParams
from khoril.primitives import pnparr, sweep

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pnparr.sp"
GROUPS = {"pnparr_s": 2, "pnparr_m": 8, "pnparr_l": 14}
K_OVER_Q = 8.617333262e-5
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_unit_one_sits_at_the_centre(cell):
    params = sweep.SWEEP["pnparr"][cell]
    centre, group = pnparr.units(params)
    assert centre == ((params.columns - 1) // 2, (params.rows - 1) // 2)
    assert centre not in group
    assert len(group) == len(set(group)) == params.group == GROUPS[cell]
    places = {centre, *group}
    assert places == {(column, row) for column in range(params.columns) for row in range(params.rows)}
    # the group is symmetric about unit 1 in both axes
    for column, row in group:
        assert (2 * centre[0] - column, row) in group
        assert (column, 2 * centre[1] - row) in group


def test_pnparr_s_layout_has_four_ports_and_a_closed_ring(tmp_path):
    _tool("magic")
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit_cell = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "mag" / f"{pnparr.KIT_CELL}.mag"
    before = kit_cell.stat().st_mtime_ns

    params = sweep.SWEEP["pnparr"]["pnparr_s"]
    path = pnparr.layout("pnparr_s", params, tmp_path).write()
    assert kit_cell.stat().st_mtime_ns == before, "the build wrote the kit's own cell"

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = gds.labels(path)
    assert set(found) == set(pnparr.PORTS)
    assert all(len(places) == 1 for places in found.values()), found
    labels = {name: (places[0][0], places[0][2], places[0][3]) for name, places in found.items()}
    assert all(layer in (68, 69, 70) for layer, _, _ in labels.values()), labels

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        assert index is not None, f"no shapes on {layer}/{datatype}"
        return db.Region(top.begin_shapes_rec(index)).merged()

    emitters = region(65, 20)
    assert emitters.count() == params.rows * params.columns
    closed = [polygon for polygon in region(65, 44).each() if polygon.holes() > 0]
    assert closed, "no closed tap ring"
    guard = max(closed, key=lambda polygon: polygon.bbox().area())
    inside = db.Region(db.Polygon(list(guard.each_point_hull()))) - db.Region(guard)
    assert (emitters - inside).is_empty(), "an emitter lies outside the guard ring"
    for layer in (67, 68):
        assert (db.Region(guard) - region(layer, 20)).is_empty(), f"ring tap not covered on {layer}/20"

    # unit 1 is the middle emitter, and E1 is labelled on it
    box = guard.bbox()
    middle = ((box.left + box.right) / 2 * layout.dbu, (box.bottom + box.top) / 2 * layout.dbu)
    _, x, y = labels["E1"]
    assert abs(x - middle[0]) < 0.01 and abs(y - middle[1]) < 0.01


def _arithmetic(tmp_path, temperature, errors, missing=()):
    """Run the bench's control section on ideal sources that give these percent errors."""
    ngspice = _tool("ngspice")
    text = DECK.read_text()
    lines = text.splitlines()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    sensor = next(line for line in lines if line.lower().startswith("btemperature"))
    body = [lines[0], f".temp {temperature}", sensor]
    for cell, error in errors.items():
        dvbe = (1 + error / 100) * K_OVER_Q * (temperature + 273.15) * math.log(GROUPS[cell])
        body.append(f"ve1_{cell} e1_{cell} 0 0.7")
        if cell not in missing:
            body.append(f"ven_{cell} en_{cell} 0 {0.7 - dvbe!r}")
    body += [".op", control, ".end", ""]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = tmp_path / "arithmetic.sp"
    deck.write_text("\n".join(body))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=30, stdin=subprocess.DEVNULL)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_deck_picks_the_worst_array_in_either_order(tmp_path):
    figures = _arithmetic(tmp_path, 27, {"pnparr_s": 1.0, "pnparr_m": -2.0, "pnparr_l": 3.0})
    assert figures["dvbe_error_pct_pnparr_s"] == pytest.approx(1.0, abs=1e-4)
    assert figures["dvbe_error_pct_pnparr_m"] == pytest.approx(2.0, abs=1e-4)
    assert figures["dvbe_error_pct_pnparr_l"] == pytest.approx(3.0, abs=1e-4)
    assert figures["dvbe_error_pct"] == pytest.approx(3.0, abs=1e-4)
    expected = 1.03 * K_OVER_Q * 300.15 * math.log(14) * 1000
    assert figures["dvbe_mv_pnparr_l"] == pytest.approx(expected, abs=1e-4)

    figures = _arithmetic(tmp_path, -40, {"pnparr_s": -4.0, "pnparr_m": 2.0, "pnparr_l": 1.0})
    assert figures["dvbe_error_pct"] == pytest.approx(4.0, abs=1e-4)


def test_deck_reports_a_value_just_past_the_limit(tmp_path):
    figures = _arithmetic(tmp_path, 125, {"pnparr_s": 1.0, "pnparr_m": 5.01, "pnparr_l": 1.0})
    assert figures["dvbe_error_pct"] == pytest.approx(5.01, abs=1e-4)
    assert figures["dvbe_error_pct"] > 5


def test_deck_prints_no_worst_figure_when_a_measure_fails(tmp_path):
    figures = _arithmetic(tmp_path, 27, {"pnparr_s": 1.0, "pnparr_m": 2.0, "pnparr_l": 1.0},
                          missing=("pnparr_l",))
    assert figures["dvbe_error_pct_pnparr_s"] == pytest.approx(1.0, abs=1e-4)
    assert figures["dvbe_error_pct_pnparr_m"] == pytest.approx(2.0, abs=1e-4)
    assert "dvbe_error_pct_pnparr_l" not in figures
    assert "dvbe_error_pct" not in figures


def test_a_single_column_keeps_unit_one_in_the_middle():
    centre, group = pnparr.units(PnpArrayParams(rows=5, columns=1))
    assert centre == (0, 2)
    assert sorted(group) == [(0, 0), (0, 1), (0, 3), (0, 4)]
