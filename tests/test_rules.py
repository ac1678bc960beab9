import dataclasses
import json
import random
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from khoril import rules
from khoril.primitives import families
from khoril.blocks import uwb_driver
from khoril.params import MirrorParams, as_dict
from khoril.primitives import capcc, sweep

CELLS = ("pair_s", "pair_p", "pair_ge", "mirror_s", "mirror_sw", "mirror_swf", "mirror_swo", "ring_s", "inv_s",
         "capcc_s", "resarr_s", "pnparr_s")
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
MCON = (67, 44)
MET1 = (68, 20)
VIA3 = (70, 44)
CAPM = (89, 44)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("rules_build")
    for family, cell, params in sweep.cells():
        if cell in CELLS:
            families.layout(family, cell, params, root).write()
    return root


def _check(capsys, build_dir, *cells):
    status = rules.main(["--build-dir", str(build_dir), *cells])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def _region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def _replace(layout, top, layer, region):
    index = layout.layer(*layer)
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    top.shapes(index).insert(region)


def _record(build_dir, cell, params=None):
    """The build record of a sweep cell, or of params, for a GDS made or edited by a test."""
    family, swept = next((family, params) for family, name, params in sweep.cells() if name == cell)
    params = swept if params is None else params
    target = build_dir / "cells" / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps({"cell": cell, "family": family, "params": as_dict(params)}))
    return target


def _edited(built, tmp_path, cell, edit, params=None):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    edit(layout, layout.top_cell())
    target = tmp_path / "gds" / f"{cell}.gds"
    target.parent.mkdir(parents=True)
    layout.write(str(target))
    _record(tmp_path, cell, params)
    return tmp_path


def _ring_width(cell):
    return next(params.ring_width for _, name, params in sweep.cells() if name == cell)


def _leftmost_gate(layout, top):
    gates = _region(layout, top, DIFF) & _region(layout, top, POLY)
    return min((polygon.bbox() for polygon in gates.merged().each()), key=lambda box: box.left)


def _delete_left_dummy(layout, top):
    gate = _leftmost_gate(layout, top)
    poly = _region(layout, top, POLY).merged()
    _replace(layout, top, POLY, poly - poly.interacting(db.Region(gate)))


def _untie_left_dummy(layout, top):
    gate = _leftmost_gate(layout, top)
    above = db.Box(gate.left, gate.top, gate.right, gate.top + 1000)
    mcon = _region(layout, top, MCON)
    _replace(layout, top, MCON, mcon - mcon.interacting(db.Region(above)))


def _inner_cut(cell, depth):
    """Box along the inner edge of the ring's left side, depth in dbu."""
    def cut(layout, top):
        box = _region(layout, top, TAP).merged().bbox()
        width = round(_ring_width(cell) / layout.dbu)
        inner = box.left + width
        return db.Box(inner - depth, box.bottom + width, inner, box.top - width)
    return cut


def _open_left_side(cell):
    def cut(layout, top):
        tap = _region(layout, top, TAP).merged()
        box = tap.bbox()
        side = db.Box(box.left, box.bottom, box.left + round(_ring_width(cell) / layout.dbu), box.top)
        _replace(layout, top, TAP, tap - db.Region(side))
    return cut


def test_clean_cells_pass(built, capsys):
    status, lines = _check(capsys, built, "pair_s", "mirror_s", "ring_s")
    assert lines == ["pair_s: pass (ring 0.29 um, dummies 1 + 1)",
                     "mirror_s: pass (ring 0.29 um, dummies 1 + 1)",
                     "ring_s: pass (ring 0.29 um, no devices)",
                     "rules: 3 cells, 0 failed"]
    assert status == 0


def test_clean_pfet_pair_passes(built, capsys):
    status, lines = _check(capsys, built, "pair_p")
    assert lines == ["pair_p: pass (ring 0.29 um, dummies 1 + 1)", "rules: 1 cell, 0 failed"]
    assert status == 0


def test_logic_cell_needs_no_ring(built, capsys):
    status, lines = _check(capsys, built, "inv_s")
    assert lines[0] == "inv_s: pass (logic cell with 2 gates, no ring or dummy required)"
    assert status == 0


@pytest.mark.parametrize("cell", ["pair_s", "pair_p", "ring_s"])
def test_open_ring_fails(built, tmp_path, capsys, cell):
    status, lines = _check(capsys, _edited(built, tmp_path, cell, _open_left_side(cell)), cell)
    assert lines[0] == f"{cell}: FAIL no closed tap ring (no tap polygon has a hole)"
    assert status == 1


def test_narrow_met1_strap_fails(built, tmp_path, capsys):
    def narrow(layout, top):
        cut = _inner_cut("pair_s", 100)(layout, top)
        _replace(layout, top, MET1, _region(layout, top, MET1) - db.Region(cut))

    status, lines = _check(capsys, _edited(built, tmp_path, "pair_s", narrow), "pair_s")
    assert lines[0].startswith("pair_s: FAIL ring met1 leaves ")
    assert lines[0].endswith(" um2 of the tap uncovered; ring met1 is 0.19 um wide at its narrowest, "
                             "below ring_width 0.29 um")
    assert status == 1


@pytest.mark.parametrize("depth, passes", [(5, True), (10, False)])
def test_narrow_tap_fails_past_one_grid_step(built, tmp_path, capsys, depth, passes):
    def narrow(layout, top):
        cut = _inner_cut("ring_s", depth)(layout, top)
        _replace(layout, top, TAP, _region(layout, top, TAP) - db.Region(cut))

    status, lines = _check(capsys, _edited(built, tmp_path, "ring_s", narrow), "ring_s")
    if passes:
        assert lines[0] == "ring_s: pass (ring 0.285 um, no devices)"
        assert status == 0
    else:
        assert lines[0] == ("ring_s: FAIL ring tap is 0.28 um wide at its narrowest, below ring_width 0.29 um; "
                            "ring li is 0.28 um wide at its narrowest, below ring_width 0.29 um; "
                            "ring met1 is 0.28 um wide at its narrowest, below ring_width 0.29 um")
        assert status == 1


def test_ring_side_without_contacts_fails(built, tmp_path, capsys):
    def strip_contacts(layout, top):
        box = _region(layout, top, TAP).merged().bbox()
        width = round(_ring_width("ring_s") / layout.dbu)
        side = db.Region(db.Box(box.left, box.bottom, box.left + width, box.top))
        _replace(layout, top, LICON, _region(layout, top, LICON) - side)

    status, lines = _check(capsys, _edited(built, tmp_path, "ring_s", strip_contacts), "ring_s")
    assert lines[0] == "ring_s: FAIL ring has no licon on its left side"
    assert status == 1


def _pair_gates(cell="pair_s"):
    params = sweep.SWEEP["pair"][cell]
    assert params.dummies == 1
    units = 2 * params.units
    return 2 * units + 2 * params.dummies, units


def test_gate_outside_the_ring_fails(built, tmp_path, capsys):
    def stray_gate(layout, top):
        box = _region(layout, top, TAP).merged().bbox()
        top.shapes(layout.layer(*DIFF)).insert(db.Box(box.right + 500, 0, box.right + 1500, 1000))
        top.shapes(layout.layer(*POLY)).insert(db.Box(box.right + 800, -200, box.right + 1300, 1200))

    status, lines = _check(capsys, _edited(built, tmp_path, "pair_s", stray_gate), "pair_s")
    gates, units = _pair_gates()
    assert lines[0] == (f"pair_s: FAIL no closed tap ring encloses every gate (1 of {gates + 1} outside); "
                        f"{gates + 1} gates in the row, expected {gates} "
                        f"({units} units of two fingers and dummies 1 + 1)")
    assert status == 1


@pytest.mark.parametrize("cell", ["pair_s", "pair_p"])
def test_deleted_dummy_poly_fails(built, tmp_path, capsys, cell):
    status, lines = _check(capsys, _edited(built, tmp_path, cell, _delete_left_dummy), cell)
    gates, units = _pair_gates(cell)
    assert lines[0] == (f"{cell}: FAIL {gates - 1} gates in the row, expected {gates} "
                        f"({units} units of two fingers and dummies 1 + 1)")
    assert status == 1


@pytest.mark.parametrize("cell", ["pair_s", "pair_p"])
def test_untied_dummy_gate_fails(built, tmp_path, capsys, cell):
    status, lines = _check(capsys, _edited(built, tmp_path, cell, _untie_left_dummy), cell)
    assert lines[0].startswith(f"{cell}: FAIL gate 1 of {_pair_gates(cell)[0]} at x = ")
    assert ";" not in lines[0]
    assert lines[0].endswith("is not a dummy (gate and both sides not on one net)")
    assert status == 1


# gates contacted at both ends

def _bottom_of_gate(layer, position):
    """An edit that deletes the layer's shapes below real gate position (1-based) of pair_ge."""
    def edit(layout, top):
        gates = (_region(layout, top, DIFF) & _region(layout, top, POLY)).merged()
        gate = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)[position - 1]
        below = db.Region(db.Box(gate.left, gate.bottom - 1000, gate.right, gate.bottom - 1))
        shapes = _region(layout, top, layer)
        assert not shapes.interacting(below).is_empty(), f"nothing on {layer} below gate {position}"
        _replace(layout, top, layer, shapes - shapes.interacting(below))
    return edit


def test_pair_with_gates_contacted_at_both_ends_passes(built, capsys):
    status, lines = _check(capsys, built, "pair_ge")
    assert lines == ["pair_ge: pass (ring 0.29 um, dummies 1 + 1, 16 gates contacted at both ends)",
                     "rules: 1 cell, 0 failed"]
    assert status == 0


def test_missing_bottom_gate_contact_fails(built, tmp_path, capsys):
    status, lines = _check(capsys, _edited(built, tmp_path, "pair_ge", _bottom_of_gate(LICON, 5)), "pair_ge")
    assert lines[0].startswith("pair_ge: FAIL gate 5 of 18 at x = ")
    assert lines[0].endswith(" um has no contact at its bottom end")
    assert ";" not in lines[0]
    assert status == 1


def test_bottom_gate_contact_off_the_metal_fails(built, tmp_path, capsys):
    # the licon stays on its li pad, but the pad no longer reaches met1
    status, lines = _check(capsys, _edited(built, tmp_path, "pair_ge", _bottom_of_gate(MCON, 12)), "pair_ge")
    assert lines[0].startswith("pair_ge: FAIL gate 12 of 18 at x = ")
    assert lines[0].endswith(" um has its top and bottom contacts not joined on metal")
    assert ";" not in lines[0]
    assert status == 1


def test_bottom_contact_on_a_dummy_is_not_needed(built, tmp_path, capsys):
    status, lines = _check(capsys, _edited(built, tmp_path, "pair_ge", _bottom_of_gate(LICON, 1)), "pair_ge")
    assert lines[0] == "pair_ge: pass (ring 0.29 um, dummies 1 + 1, 16 gates contacted at both ends)"
    assert status == 0


def test_pair_contacted_at_the_top_only_fails_as_both_ends(built, tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "pair_s.gds").write_bytes((built / "gds" / "pair_s.gds").read_bytes())
    record = _record(tmp_path, "pair_s")
    written = json.loads(record.read_text())
    written["params"]["gate_ends"] = 2
    record.write_text(json.dumps(written))
    status, lines = _check(capsys, tmp_path, "pair_s")
    problems = lines[0].removeprefix("pair_s: FAIL ").split("; ")
    assert len(problems) == 16
    assert all(problem.endswith("has no contact at its bottom end") for problem in problems)
    assert status == 1


def test_short_row_of_gates_contacted_at_both_ends_is_named_once(built, tmp_path, capsys):
    status, lines = _check(capsys, _edited(built, tmp_path, "pair_ge", _delete_left_dummy), "pair_ge")
    assert lines[0] == "pair_ge: FAIL 17 gates in the row, expected 18 (8 units of two fingers and dummies 1 + 1)"
    assert status == 1


def test_garbled_gds_fails(tmp_path, capsys):
    target = tmp_path / "gds" / "pair_s.gds"
    target.parent.mkdir()
    target.write_bytes(random.Random(7).randbytes(4096))
    _record(tmp_path, "pair_s")
    status, lines = _check(capsys, tmp_path, "pair_s")
    assert lines[0].startswith("pair_s: FAIL klayout cannot read pair_s.gds: ")
    assert status == 1


def test_missing_gds_fails(tmp_path, capsys):
    _record(tmp_path, "pair_s")
    status, lines = _check(capsys, tmp_path, "pair_s")
    assert lines[0] == f"pair_s: FAIL no GDS at {tmp_path / 'gds' / 'pair_s.gds'}"
    assert status == 1


def test_cell_without_a_record_fails(built, capsys):
    status, lines = _check(capsys, built, "pair_x", "inv_s")
    assert lines == [f"pair_x: FAIL no build record at {built / 'cells' / 'pair_x.json'}; "
                     "build the cell with python3 -m khoril.build",
                     "inv_s: pass (logic cell with 2 gates, no ring or dummy required)",
                     "rules: 2 cells, 1 failed"]
    assert status == 1


def test_wrong_top_cell_fails(built, tmp_path, capsys):
    target = tmp_path / "gds" / "pair_m.gds"
    target.parent.mkdir()
    target.write_bytes((built / "gds" / "pair_s.gds").read_bytes())
    _record(tmp_path, "pair_m")
    status, lines = _check(capsys, tmp_path, "pair_m")
    assert lines[0] == f"pair_m: FAIL {target} has top cell pair_s, expected pair_m"
    assert status == 1


def test_missing_layers_fail(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("pair_s").shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 1000, 1000))
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "pair_s.gds"))
    _record(tmp_path, "pair_s")
    status, lines = _check(capsys, tmp_path, "pair_s")
    assert lines[0] == ("pair_s: FAIL no shapes on diff 65/20, poly 66/20, licon 66/44, "
                        "li 67/20, mcon 67/44, via 68/44, met2 69/20")
    assert status == 1


def test_command_line_exit_status(built):
    command = [sys.executable, "-m", "khoril.rules", "--build-dir", str(built)]
    clean = subprocess.run(command + ["pair_s", "inv_s"], capture_output=True, text=True, timeout=120)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert clean.stdout.splitlines()[-1] == "rules: 2 cells, 0 failed"
    missing = subprocess.run(command + ["pair_s", "pair_l"], capture_output=True, text=True, timeout=120)
    assert missing.returncode == 1
    assert missing.stdout.splitlines()[1].startswith("pair_l: FAIL no build record at ")


# capcc, resarr and pnparr

def test_clean_array_cells_pass(built, capsys):
    status, lines = _check(capsys, built, "capcc_s", "resarr_s", "pnparr_s")
    assert lines == ["capcc_s: pass (4 x 4 units, 12 dummies in 1 ring)",
                     "resarr_s: pass (ring 0.29 um, dummies 1 + 1)",
                     "pnparr_s: pass (ring 0.29 um, 3 emitters)",
                     "rules: 3 cells, 0 failed"]
    assert status == 0


def _capcc_s_grid():
    params = sweep.SWEEP["capcc"]["capcc_s"]
    rows, columns = capcc.shape(params)
    return rows + 2 * params.dummy_rings, columns + 2 * params.dummy_rings


def _top_right_plate(layout, top):
    plates = _region(layout, top, CAPM).merged()
    return max(plates.each(), key=lambda polygon: (polygon.bbox().top, polygon.bbox().right))


def test_capcc_dummy_top_plate_cut_from_vss_fails(built, tmp_path, capsys):
    def cut(layout, top):
        plate = db.Region(_top_right_plate(layout, top))
        _replace(layout, top, VIA3, _region(layout, top, VIA3) - plate)

    status, lines = _check(capsys, _edited(built, tmp_path, "capcc_s", cut), "capcc_s")
    rows, columns = _capcc_s_grid()
    assert lines[0] == (f"capcc_s: FAIL unit at row {rows}, column {columns} is not a dummy "
                        "(top and bottom plates not on one net)")
    assert status == 1


def test_capcc_missing_dummy_unit_fails(built, tmp_path, capsys):
    def delete(layout, top):
        plate = db.Region(_top_right_plate(layout, top))
        _replace(layout, top, CAPM, _region(layout, top, CAPM) - plate)

    status, lines = _check(capsys, _edited(built, tmp_path, "capcc_s", delete), "capcc_s")
    rows, columns = _capcc_s_grid()
    assert lines[0] == (f"capcc_s: FAIL {rows * columns - 1} capm units do not fill a grid "
                        f"of {rows} rows and {columns} columns")
    assert status == 1


def _leftmost_body(layout, top):
    bodies = (_region(layout, top, POLY) & _region(layout, top, POLYRES)).merged()
    return min(bodies.each(), key=lambda polygon: polygon.bbox().left)


def _resarr_s_bodies():
    params = sweep.SWEEP["resarr"]["resarr_s"]
    assert params.dummies == 1
    return 2 * params.units + 2 * params.dummies, params.units


def test_resarr_dummy_tie_cut_fails(built, tmp_path, capsys):
    def cut(layout, top):
        body = _leftmost_body(layout, top).bbox()
        ring = next(polygon for polygon in _region(layout, top, TAP).merged().each() if polygon.holes())
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        strap = db.Box(hole.left, body.center().y, body.left, hole.top)
        _replace(layout, top, MET1, _region(layout, top, MET1) - db.Region(strap))

    status, lines = _check(capsys, _edited(built, tmp_path, "resarr_s", cut), "resarr_s")
    bodies, _ = _resarr_s_bodies()
    assert lines[0].startswith(f"resarr_s: FAIL resistor body 1 of {bodies} at x = ")
    assert ";" not in lines[0]
    assert lines[0].endswith("is not a dummy (both ends not on the guard ring tap)")
    assert status == 1


def test_resarr_deleted_dummy_body_fails(built, tmp_path, capsys):
    def delete(layout, top):
        body = db.Region(_leftmost_body(layout, top))
        _replace(layout, top, POLY, _region(layout, top, POLY) - body)

    status, lines = _check(capsys, _edited(built, tmp_path, "resarr_s", delete), "resarr_s")
    bodies, units = _resarr_s_bodies()
    assert lines[0] == (f"resarr_s: FAIL {bodies - 1} resistor bodies in the row, expected {bodies} "
                        f"({units} A and {units} B units, dummies 1 + 1)")
    assert status == 1


def test_resarr_open_ring_fails(built, tmp_path, capsys):
    status, lines = _check(capsys, _edited(built, tmp_path, "resarr_s", _open_left_side("resarr_s")),
                           "resarr_s")
    assert lines[0] == ("resarr_s: FAIL no closed tap ring (no tap polygon has a hole); "
                        "the dummy ties cannot be checked without a closed tap ring")
    assert status == 1


def test_pnparr_open_ring_fails(built, tmp_path, capsys):
    # the abutted collector rings of the kit units still form a closed tap grid
    status, lines = _check(capsys, _edited(built, tmp_path, "pnparr_s", _open_left_side("pnparr_s")),
                           "pnparr_s")
    params = sweep.SWEEP["pnparr"]["pnparr_s"]
    emitters = params.rows * params.columns
    assert lines[0] == (f"pnparr_s: FAIL no closed tap ring encloses every emitter "
                        f"({emitters - 1} of {emitters} outside)")
    assert status == 1


# switched mirror

def _mirror_sw_gates():
    params = sweep.SWEEP["mirror"]["mirror_sw"]
    assert params.dummies == 1
    units = params.ref_units + params.out_units
    return 2 * units + 2, units, 2 * params.out_units


def _switch_gates(layout, top):
    gates = (_region(layout, top, DIFF) & _region(layout, top, POLY)).merged()
    return rules.split_rows(gates)[1]


def test_clean_switched_mirror_passes(built, capsys):
    status, lines = _check(capsys, built, "mirror_sw")
    assert lines[0] == "mirror_sw: pass (ring 0.29 um, dummies 1 + 1, switch row of 8 gates)"
    assert status == 0


def test_ring_below_the_switch_row_fails(built, tmp_path, capsys):
    def lower_the_top_side(layout, top):
        tap = _region(layout, top, TAP).merged()
        box = tap.bbox()
        width = round(_ring_width("mirror_sw") / layout.dbu)
        cut = _switch_gates(layout, top).bbox().bottom - 100
        kept = tap & db.Region(db.Box(box.left, box.bottom, box.right, cut))
        _replace(layout, top, TAP, kept + db.Region(db.Box(box.left, cut - width, box.right, cut)))

    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_sw", lower_the_top_side), "mirror_sw")
    gates, _, switch = _mirror_sw_gates()
    assert lines[0].startswith(f"mirror_sw: FAIL no closed tap ring encloses every gate "
                               f"({switch} of {gates + switch} outside)")
    assert status == 1


def test_switched_mirror_dummy_deleted_fails(built, tmp_path, capsys):
    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_sw", _delete_left_dummy), "mirror_sw")
    gates, units, _ = _mirror_sw_gates()
    assert lines[0] == (f"mirror_sw: FAIL {gates - 1} mirror gates in the row, expected {gates} "
                        f"({units} units of two fingers and dummies 1 + 1)")
    assert status == 1


def test_switched_mirror_untied_dummy_fails(built, tmp_path, capsys):
    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_sw", _untie_left_dummy), "mirror_sw")
    assert lines[0].startswith(f"mirror_sw: FAIL gate 1 of {_mirror_sw_gates()[0]} at x = ")
    assert lines[0].endswith("is not a dummy (gate and both sides not on one net)")
    assert status == 1


@pytest.mark.parametrize("side", ["left", "right"])
def test_switch_gate_deleted_fails(built, tmp_path, capsys, side):
    def delete_switch_gate(layout, top):
        gates = sorted(_switch_gates(layout, top).each(), key=lambda polygon: polygon.bbox().left)
        gate = gates[0 if side == "left" else -1]
        diff = _region(layout, top, DIFF)
        _replace(layout, top, DIFF, diff - db.Region(gate))

    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_sw", delete_switch_gate), "mirror_sw")
    _, _, switch = _mirror_sw_gates()
    assert lines[0] == (f"mirror_sw: FAIL {switch - 1} switch gates in the row, expected {switch} "
                        f"(switch_fingers {switch} for {switch} output fingers)")
    assert status == 1


def test_switched_mirror_without_its_switch_row_fails(built, tmp_path, capsys):
    def delete_switch_row(layout, top):
        switch = _switch_gates(layout, top).bbox()
        diff = _region(layout, top, DIFF)
        _replace(layout, top, DIFF, diff - diff.interacting(db.Region(switch)))

    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_sw", delete_switch_row), "mirror_sw")
    assert lines[0] == "mirror_sw: FAIL no switch row above the mirror row, expected 8 gates"
    assert status == 1


def test_switched_mirror_without_gates_fails(built, tmp_path, capsys):
    def move_diffusion_off_the_gates(layout, top):
        ring = _region(layout, top, TAP).merged().bbox()
        _replace(layout, top, DIFF, db.Region(db.Box(ring.right + 500, 0, ring.right + 1500, 1000)))

    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_sw", move_diffusion_off_the_gates), "mirror_sw")
    assert lines[0] == "mirror_sw: FAIL no gates"
    assert status == 1


# switch fingers, odd output units and a reference drawn as dummies

def _mirror_gates(layout, top):
    """The gates of the mirror row, sorted along x."""
    gates = (_region(layout, top, DIFF) & _region(layout, top, POLY)).merged()
    return sorted((polygon.bbox() for polygon in rules.split_rows(gates)[0].each()), key=lambda box: box.left)


def _reference_positions(cell):
    params = sweep.SWEEP["mirror"][cell]
    first = params.dummies + 2 * (params.out_units // 2) + 1
    return params, list(range(first, first + 2 * params.ref_units))


def test_clean_cells_of_few_switch_fingers_pass(built, capsys):
    status, lines = _check(capsys, built, "mirror_swf", "mirror_swo")
    assert lines == ["mirror_swf: pass (ring 0.29 um, dummies 1 + 1, switch row of 2 gates)",
                     "mirror_swo: pass (ring 0.29 um, dummies 1 + 1, switch row of 2 gates, "
                     "reference drawn as 2 dummies)",
                     "rules: 2 cells, 0 failed"]
    assert status == 0


def test_reference_positions_of_an_odd_mirror():
    # 3 output units: one left of the reference, two right; gates counted from the left dummy
    params, positions = _reference_positions("mirror_swo")
    assert params.out_units == 3 and positions == [4, 5]
    assert rules.reference_dummies(params) == (4, 5)
    assert rules.reference_dummies(sweep.SWEEP["mirror"]["mirror_swf"]) == ()


def test_reference_positions_of_a_mirrored_odd_mirror():
    # the row of mirror_swo holds 10 gates, so its mirror image has the reference at 6 and 7
    params = sweep.SWEEP["mirror"]["mirror_swo"]
    assert rules.reference_dummies(params, flipped=True) == (6, 7)
    assert rules.reference_dummies(params, flipped=False) == (4, 5)


def test_switch_row_of_the_wrong_finger_count_fails(built, tmp_path, capsys):
    # the GDS has two switch fingers; a record of four must not pass
    params = dataclasses.replace(sweep.SWEEP["mirror"]["mirror_swf"], switch_fingers=4)
    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_swf", lambda layout, top: None, params),
                           "mirror_swf")
    assert lines[0] == ("mirror_swf: FAIL 2 switch gates in the row, expected 4 "
                        "(switch_fingers 4 for 6 output fingers)")
    assert status == 1


def test_diode_where_the_record_says_dummies_fails(built, tmp_path, capsys):
    params = dataclasses.replace(sweep.SWEEP["mirror"]["mirror_swf"], reference=False)
    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_swf", lambda layout, top: None, params),
                           "mirror_swf")
    problems = lines[0].removeprefix("mirror_swf: FAIL ").split("; ")
    assert [problem.split(" at x = ")[0] for problem in problems] == ["gate 4 of 10", "gate 5 of 10"]
    assert all(problem.endswith("is not a dummy (gate and both sides not on one net)") for problem in problems)
    assert status == 1


def test_dummies_where_the_record_says_diode_fails(built, tmp_path, capsys):
    params = dataclasses.replace(sweep.SWEEP["mirror"]["mirror_swo"], reference=True)
    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_swo", lambda layout, top: None, params),
                           "mirror_swo")
    problems = lines[0].removeprefix("mirror_swo: FAIL ").split("; ")
    assert [problem.split(" at x = ")[0] for problem in problems] == ["gate 4 of 10", "gate 5 of 10"]
    assert all(problem.endswith("is tied as a dummy inside the row") for problem in problems)
    assert status == 1


def test_deleted_reference_dummy_fails(built, tmp_path, capsys):
    def delete(layout, top):
        gate = _mirror_gates(layout, top)[_reference_positions("mirror_swo")[1][0] - 1]
        poly = _region(layout, top, POLY).merged()
        _replace(layout, top, POLY, poly - poly.interacting(db.Region(gate)))

    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_swo", delete), "mirror_swo")
    assert lines[0] == ("mirror_swo: FAIL 9 mirror gates in the row, expected 10 "
                        "(4 units of two fingers and dummies 1 + 1)")
    assert status == 1


@pytest.mark.parametrize("which", [0, 1])
def test_untied_reference_dummy_fails(built, tmp_path, capsys, which):
    position = _reference_positions("mirror_swo")[1][which]

    def untie(layout, top):
        gate = _mirror_gates(layout, top)[position - 1]
        above = db.Box(gate.left, gate.top, gate.right, gate.top + 1000)
        mcon = _region(layout, top, MCON)
        _replace(layout, top, MCON, mcon - mcon.interacting(db.Region(above)))

    status, lines = _check(capsys, _edited(built, tmp_path, "mirror_swo", untie), "mirror_swo")
    assert lines[0].startswith(f"mirror_swo: FAIL gate {position} of 10 at x = ")
    assert ";" not in lines[0]
    assert lines[0].endswith("is not a dummy (gate and both sides not on one net)")
    assert status == 1


SHARED = MirrorParams(kind="n", w=2.0, l=0.5, ref_units=2, ratio=1, switch_w=1.0, switch_l=0.15,
                      reference=False)


@pytest.fixture(scope="module")
def shared_built(tmp_path_factory):
    """A mirror of two reference units drawn as dummies, which have a source stripe of their own."""
    root = tmp_path_factory.mktemp("shared_build")
    families.layout("mirror", "my_shared", SHARED, root).write()
    return root


def test_two_reference_units_as_dummies_pass(shared_built, capsys):
    status, lines = _check(capsys, shared_built, "my_shared")
    assert lines == ["my_shared: pass (ring 0.29 um, dummies 1 + 1, switch row of 4 gates, "
                     "reference drawn as 4 dummies)", "rules: 1 cell, 0 failed"]
    assert status == 0


def test_reference_dummies_off_the_rail_fail(shared_built, tmp_path, capsys):
    # cut the met1 of the three inner reference stripes from the rail below them, and the tie block from the
    # outer source stripes, which it overlaps by 0.03 um at l = 0.5: the block still joins the inner stripes
    # to the four reference gates, on a net of their own
    def lift(layout, top):
        gates = _mirror_gates(layout, top)
        first, last = gates[3], gates[6]
        ring = round(SHARED.ring_width / layout.dbu)
        bottom = _region(layout, top, TAP).merged().bbox().bottom + ring + 20
        cuts = db.Region([db.Box(first.right + 10, bottom, last.left - 10, first.bottom - 10),
                          db.Box(first.left - 70, first.top - 250, first.left, first.top + 1000),
                          db.Box(last.right, last.top - 250, last.right + 70, last.top + 1000)])
        _replace(layout, top, MET1, _region(layout, top, MET1) - cuts)

    layout = db.Layout()
    layout.read(str(shared_built / "gds" / "my_shared.gds"))
    lift(layout, layout.top_cell())
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "my_shared.gds"))
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "my_shared.json").write_text(
        json.dumps({"cell": "my_shared", "family": "mirror", "params": as_dict(SHARED)}))

    status, lines = _check(capsys, tmp_path, "my_shared")
    problems = lines[0].removeprefix("my_shared: FAIL ").split("; ")
    found = [(problem.split(" at x = ")[0], problem.split(" um ", 1)[1]) for problem in problems]
    assert found == [("gate 4 of 10", "is not a dummy (gate and both sides not on one net)"),
                     ("gate 7 of 10", "is not a dummy (gate and both sides not on one net)"),
                     ("gate 5 of 10", "is a dummy on another net than the end dummies"),
                     ("gate 6 of 10", "is a dummy on another net than the end dummies")]
    assert status == 1


# cells built from the command line, outside the sweep

OWN_CELLS = {
    "my_pair": ("pair", ["w=2.5", "units=6"]),
    "my_mirror": ("mirror", ["kind=p", "w=1.5", "l=1.0", "ref_units=2", "ratio=3", "dummies=2"]),
    "my_ppair": ("pair", ["kind=p", "w=1.5", "l=1.0", "units=6", "dummies=2"]),
}


@pytest.fixture(scope="module")
def own_built(tmp_path_factory):
    root = tmp_path_factory.mktemp("own_build")
    for cell, (family, sizes) in OWN_CELLS.items():
        result = subprocess.run([sys.executable, "-m", "khoril.build", "--build-dir", str(root),
                                 "--family", family, "--cell", cell, *sizes],
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    return root


def test_cells_outside_the_sweep_pass(own_built):
    result = subprocess.run([sys.executable, "-m", "khoril.rules", "--build-dir", str(own_built), *OWN_CELLS],
                            capture_output=True, text=True, timeout=120)
    assert result.stdout.splitlines() == ["my_pair: pass (ring 0.29 um, dummies 1 + 1)",
                                          "my_mirror: pass (ring 0.29 um, dummies 2 + 2)",
                                          "my_ppair: pass (ring 0.29 um, dummies 2 + 2)",
                                          "rules: 3 cells, 0 failed"]
    assert result.returncode == 0


def test_record_holds_the_command_line_sizes(own_built):
    record = json.loads((own_built / "cells" / "my_mirror.json").read_text())
    assert record["cell"] == "my_mirror" and record["family"] == "mirror"
    assert record["params"]["w"] == 1.5 and record["params"]["ratio"] == 3
    assert record["params"]["switch_w"] is None
    record = json.loads((own_built / "cells" / "my_ppair.json").read_text())
    assert record["family"] == "pair" and record["params"]["kind"] == "p"


def _with_record(own_built, tmp_path, text):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "my_pair.gds").write_bytes((own_built / "gds" / "my_pair.gds").read_bytes())
    if text is not None:
        (tmp_path / "cells").mkdir()
        (tmp_path / "cells" / "my_pair.json").write_text(text)
    return tmp_path


GOOD = {"cell": "my_pair", "family": "pair", "params": {"w": 2.5, "l": 0.5, "units": 6}}
BAD_RECORDS = {
    "missing": (None, "no build record at "),
    "garbled": ('{"cell": "my_pair", "family": "pa', "cannot be read"),
    "empty": ("", "cannot be read"),
    "not_an_object": ("[1, 2]", "holds no family and params"),
    "no_params": (json.dumps({"cell": "my_pair", "family": "pair"}), "holds no family and params"),
    "unknown_family": (json.dumps(GOOD | {"family": "nokit_pair"}), "names unknown family 'nokit_pair'"),
    "other_cell": (json.dumps(GOOD | {"cell": "pair_m"}), "is for cell 'pair_m'"),
    "bad_size": (json.dumps(GOOD | {"params": {"w": 0.3, "units": 6}}), "has bad sizes: w = 0.3"),
    "unknown_size": (json.dumps(GOOD | {"params": {"w": 2.5, "units": 6, "width": 1}}), "has bad sizes: "),
    "gate_ends_3": (json.dumps(GOOD | {"params": {"w": 2.5, "units": 6, "gate_ends": 3}}),
                    "has bad sizes: gate_ends = 3"),
    "gate_ends_text": (json.dumps(GOOD | {"params": {"w": 2.5, "units": 6, "gate_ends": "2"}}),
                       "has bad sizes: gate_ends = '2'"),
}


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_bad_record_fails(own_built, tmp_path, capsys, case):
    text, says = BAD_RECORDS[case]
    status, lines = _check(capsys, _with_record(own_built, tmp_path, text), "my_pair")
    assert lines[0].startswith("my_pair: FAIL ") and says in lines[0]
    assert lines[1] == "rules: 1 cell, 1 failed"
    assert status == 1


def test_good_record_in_a_copy_passes(own_built, tmp_path, capsys):
    status, lines = _check(capsys, _with_record(own_built, tmp_path, json.dumps(GOOD)), "my_pair")
    assert lines == ["my_pair: pass (ring 0.29 um, dummies 1 + 1)", "rules: 1 cell, 0 failed"]
    assert status == 0


def test_record_sizes_are_the_ones_checked(own_built, tmp_path, capsys):
    # the GDS has 6 units per device; a record of 4 must not pass
    record = json.dumps(GOOD | {"params": {"w": 2.5, "units": 4}})
    status, lines = _check(capsys, _with_record(own_built, tmp_path, record), "my_pair")
    assert lines[0].startswith("my_pair: FAIL ") and "expected 18" in lines[0]
    assert status == 1


# the driver block

DRIVER_PASS = ("uwb_driver: pass (6 of 6 members matched, each with its own ring and dummies, "
               "outer ring 0.29 um)")


@pytest.fixture(scope="module")
def driver_built(tmp_path_factory):
    root = tmp_path_factory.mktemp("driver_build")
    cell, _ = uwb_driver.layout(build_dir=str(root))
    cell.write()
    return root


def _driver_copy(driver_built, tmp_path):
    return shutil.copytree(driver_built, tmp_path / "build")


def _driver_record(build_dir):
    return json.loads((build_dir / "cells" / "uwb_driver.json").read_text())


def _edit_driver(build_dir, edit):
    boxes = {member["instance"]: member["extent"] for member in _driver_record(build_dir)["members"]}
    path = build_dir / "gds" / "uwb_driver.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    edit(layout, top, {name: db.DBox(*box).to_itype(layout.dbu) for name, box in boxes.items()})
    layout.write(str(path))
    return build_dir


def test_clean_driver_passes(driver_built, capsys):
    status, lines = _check(capsys, driver_built, "uwb_driver")
    assert lines == [DRIVER_PASS, "rules: 1 cell, 0 failed"]
    assert status == 0


def test_driver_record_lists_its_members(driver_built):
    record = _driver_record(driver_built)
    assert record["family"] == "block" and record["params"]["ring_width"] == 0.29
    flips = {member["instance"]: (member["cell"], member["flip"]) for member in record["members"]}
    assert flips == {"xpaira": ("drv_pair", False), "xpairb": ("drv_pair", True),
                     "xtaila": ("drv_tail", False), "xtailb": ("drv_tailb", True),
                     "xcancela": ("drv_cancel", False), "xcancelb": ("drv_cancel", True)}
    assert record["groups"] == [{"name": "outer ring", "members": list(flips), "ring_width": 0.29}]


def test_driver_without_a_member_record_fails(driver_built, tmp_path, capsys):
    build_dir = _driver_copy(driver_built, tmp_path)
    (build_dir / "cells" / "drv_pair.json").unlink()
    status, lines = _check(capsys, build_dir, "uwb_driver")
    assert lines[0].startswith("uwb_driver: FAIL xpaira (drv_pair): no build record at ")
    assert "; xpairb (drv_pair): no build record at " in lines[0]
    assert lines[0].count("no build record") == 2
    assert status == 1


def _member(index, **change):
    def edit(record):
        record["members"][index] |= change
    return edit


def _pop(key):
    def edit(record):
        record.pop(key)
    return edit


def _group(**change):
    def edit(record):
        record["groups"][0] |= change
    return edit


BAD_BLOCK_RECORDS = {
    "no_members": (_pop("members"), "holds no members and groups"),
    "no_groups": (_pop("groups"), "holds no members and groups"),
    "member_without_extent": (_member(0, extent=None), "has a bad member"),
    "member_reversed_extent": (_member(0, extent=[10, 10, 5, 20]), "has a bad member"),
    "member_flip_not_boolean": (_member(0, flip="h"), "has a bad member"),
    "member_of_unknown_cell": (_member(0, cell="drv_other"), "xpaira (drv_other): no build record at "),
    "group_of_unknown_member": (_group(members=["xpaira", "xpairc"]), "unknown members"),
    "group_without_ring_width": (_group(ring_width="wide"), "has a bad group"),
    "group_members_not_a_list": (_group(members=5), "has a bad group"),
    "member_named_twice": (_member(1, instance="xpaira"), "names member 'xpaira' twice"),
}


@pytest.mark.parametrize("case", sorted(BAD_BLOCK_RECORDS))
def test_bad_block_record_fails(driver_built, tmp_path, capsys, case):
    change, says = BAD_BLOCK_RECORDS[case]
    build_dir = _driver_copy(driver_built, tmp_path)
    record = _driver_record(build_dir)
    change(record)
    (build_dir / "cells" / "uwb_driver.json").write_text(json.dumps(record))
    status, lines = _check(capsys, build_dir, "uwb_driver")
    assert lines[0].startswith("uwb_driver: FAIL ") and says in lines[0]
    assert status == 1


@pytest.mark.parametrize("ring_width, passes", [(0.295, True), (0.30, False)])
def test_outer_ring_width_past_one_grid_step_fails(driver_built, tmp_path, capsys, ring_width, passes):
    build_dir = _driver_copy(driver_built, tmp_path)
    record = _driver_record(build_dir)
    record["groups"][0]["ring_width"] = ring_width
    (build_dir / "cells" / "uwb_driver.json").write_text(json.dumps(record))
    status, lines = _check(capsys, build_dir, "uwb_driver")
    if passes:
        assert lines[0] == DRIVER_PASS
    else:
        assert lines[0].startswith("uwb_driver: FAIL outer ring: ring tap is 0.29 um wide at its "
                                   "narrowest, below ring_width 0.3 um")
    assert status == (0 if passes else 1)


def _remove_tap(names):
    """Delete the tap inside the named members, and outside every member for "outer"."""
    def edit(layout, top, boxes):
        tap = _region(layout, top, TAP)
        if "outer" in names:
            tap &= db.Region(list(boxes.values()))
        _replace(layout, top, TAP, tap - db.Region([boxes[name] for name in names if name != "outer"]))
    return edit


OUTER = "outer ring: no closed tap ring encloses every gate"
RING_EDITS = {
    "own": (["xcancela"], ["xcancela (drv_cancel): no closed tap ring (no tap shapes)"]),
    "outer": (["outer"], [OUTER]),
    "own_and_outer": (["xcancela", "outer"],
                      ["xcancela (drv_cancel): no closed tap ring (no tap shapes)", OUTER]),
}


@pytest.mark.parametrize("case", sorted(RING_EDITS))
def test_member_outside_its_rings_fails(driver_built, tmp_path, capsys, case):
    removed, says = RING_EDITS[case]
    build_dir = _edit_driver(_driver_copy(driver_built, tmp_path), _remove_tap(removed))
    status, lines = _check(capsys, build_dir, "uwb_driver")
    problems = lines[0].removeprefix("uwb_driver: FAIL ").split("; ")
    assert len(problems) == len(says)
    assert all(problem.startswith(start) for problem, start in zip(problems, says))
    assert status == 1


def test_gate_outside_every_member_fails(driver_built, tmp_path, capsys):
    def stray_gate(layout, top, boxes):
        corner = _region(layout, top, TAP).bbox().p1
        top.shapes(layout.layer(*DIFF)).insert(db.Box(corner.x + 800, corner.y + 800,
                                                      corner.x + 1800, corner.y + 1800))
        top.shapes(layout.layer(*POLY)).insert(db.Box(corner.x + 1100, corner.y + 600,
                                                      corner.x + 1500, corner.y + 2000))

    build_dir = _edit_driver(_driver_copy(driver_built, tmp_path), stray_gate)
    status, lines = _check(capsys, build_dir, "uwb_driver")
    assert lines[0] == "uwb_driver: FAIL 1 gate outside every member"
    assert status == 1


def test_driver_dummy_deleted_fails(driver_built, tmp_path, capsys):
    def delete(layout, top, boxes):
        gates = (_region(layout, top, DIFF) & _region(layout, top, POLY)).merged()
        inside = gates.inside(db.Region(boxes["xcancelb"]))
        rightmost = max((polygon.bbox() for polygon in inside.each()), key=lambda box: box.right)
        poly = _region(layout, top, POLY).merged()
        _replace(layout, top, POLY, poly - poly.interacting(db.Region(rightmost)))

    build_dir = _edit_driver(_driver_copy(driver_built, tmp_path), delete)
    status, lines = _check(capsys, build_dir, "uwb_driver")
    assert lines[0] == ("uwb_driver: FAIL xcancelb (drv_cancel): 9 gates in the row, expected 10 "
                        "(4 units of two fingers and dummies 1 + 1)")
    assert status == 1



def test_tail_b_read_unmirrored_fails_at_its_reference_dummies(driver_built, tmp_path, capsys):
    # tail B is placed mirrored, so its reference dummies are checked where the mirror puts them
    build_dir = _driver_copy(driver_built, tmp_path)
    record = _driver_record(build_dir)
    for member in record["members"]:
        if member["instance"] == "xtailb":
            assert member["flip"] is True
            member["flip"] = False
    (build_dir / "cells" / "uwb_driver.json").write_text(json.dumps(record))
    status, lines = _check(capsys, build_dir, "uwb_driver")
    assert lines[0].startswith("uwb_driver: FAIL xtailb (drv_tailb): ")
    assert "is not a dummy" in lines[0] and "is tied as a dummy inside the row" in lines[0]
    assert "xtaila" not in lines[0]
    assert status == 1
