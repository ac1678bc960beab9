import inspect
import json
import re
import subprocess
import sys

import klayout.db as db
import pytest

from khoril import build, magic
from khoril.blocks import floor
from khoril.layout import Cell, LayoutError, snap
from khoril.params import DelayParams, GateParams, MirrorParams, PairParams, ParameterError
from khoril.primitives import families, inverter, matched, mirror, nand3, stack, sweep


def _layers(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        if not region.is_empty():
            found[(info.layer, info.datatype)] = region
    return layout, top, found


def test_probe_finds_one_stripe_per_diffusion_edge(tmp_path):
    for fingers in (1, 2, 3):
        geometry = magic.probe(stack.NFET, 1.0, 0.15, fingers, tmp_path)
        assert len(geometry["stripes"]) == fingers + 1
        assert geometry["top_pads"] and geometry["bottom_pads"]


def test_inverter_gds_has_labelled_ports_and_taps(tmp_path):
    path = inverter.layout("inv_t", GateParams(wn=1.0, wp=2.0, fingers=2), tmp_path).write()
    layout, top, layers = _layers(path)
    labels = {shape.text.string for shape in top.shapes(layout.layer(68, 5)).each()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each()}
    assert labels == {"A", "Y", "VDD", "VSS"}
    assert (65, 44) in layers, "no tap"
    assert (64, 20) in layers, "no nwell"


def test_magic_error_leaves_no_gds(tmp_path):
    cell = Cell("broken", str(tmp_path))
    cell.lines.append("paint nosuchlayer")
    with pytest.raises(magic.MagicError):
        cell.write()
    assert not (tmp_path / "gds" / "broken.gds").exists()
    assert not (tmp_path / "gds" / "broken.partial.gds").exists()


def test_stale_gds_is_removed_when_a_rebuild_fails(tmp_path):
    good = inverter.layout("inv_t", GateParams(wn=1.0, wp=2.0), tmp_path).write()
    assert good.is_file()
    cell = Cell("inv_t", str(tmp_path))
    cell.lines.append("error deliberate")
    with pytest.raises(magic.MagicError):
        cell.write()
    assert not good.exists()


def test_build_record_is_written_with_the_gds_and_removed_when_a_rebuild_fails(tmp_path):
    families.layout("inv", "inv_t", GateParams(wn=1.0, wp=2.0, fingers=2), tmp_path).write()
    record = tmp_path / "cells" / "inv_t.json"
    written = json.loads(record.read_text())
    assert {key: written[key] for key in ("cell", "family", "params")} == {
        "cell": "inv_t", "family": "inv",
        "params": {"wn": 1.0, "wp": 2.0, "l": 0.15, "fingers": 2, "split": False}}
    x0, y0, x1, y1 = written["extent"]
    assert (x0, y0) == (0, 0) and x1 > 0 and y1 > 0
    assert sorted(written["ports"]) == ["A", "VDD", "VSS", "Y"]
    for net, labels in written["ports"].items():
        assert len(labels) == 1, net
        layer, *box = labels[0]
        assert layer in ("metal1", "metal2"), net
        assert x0 <= box[0] < box[2] <= x1 and y0 <= box[1] < box[3] <= y1, net
    broken = families.layout("inv", "inv_t", GateParams(wn=1.0, wp=2.0), tmp_path)
    broken.lines.append("error deliberate")
    with pytest.raises(magic.MagicError):
        broken.write()
    assert not record.exists()


def test_overlapping_met2_bars_are_refused(tmp_path):
    n = stack.Device("XN", 1.0, 0.15, 2, even="VSS", odd="Y", gate="A")
    p = stack.Device("XP", 2.0, 0.15, 2, even="VDD", odd="Y", gate="A")
    n2 = stack.Device("XN2", 1.0, 0.15, 2, even="Y", odd="m", gate="B")
    p2 = stack.Device("XP2", 2.0, 0.15, 2, even="VDD", odd="Y", gate="B")
    levels = {("n", "Y"): "channel", ("p", "Y"): "channel", ("n", "m"): "channel"}
    with pytest.raises(LayoutError, match="overlap"):
        stack.build("bad", [stack.Column(n, p), stack.Column(n2, p2)], levels, "Y",
                    ("A", "B", "Y", "VDD", "VSS"), tmp_path)


def test_missing_met2_level_is_refused(tmp_path):
    n = stack.Device("XN", 1.0, 0.15, 1, even="VSS", odd="Y", gate="A")
    p = stack.Device("XP", 2.0, 0.15, 1, even="VDD", odd="Y", gate="A")
    with pytest.raises(LayoutError, match="no met2 level"):
        stack.build("bad", [stack.Column(n, p)], {("p", "Y"): "channel"}, "Y",
                    ("A", "Y", "VDD", "VSS"), tmp_path)


def test_port_list_must_match_the_schematic(tmp_path):
    with pytest.raises(LayoutError, match="differ"):
        stack.build("bad", [stack.Column(
            stack.Device("XN", 1.0, 0.15, 1, even="VSS", odd="Y", gate="A"),
            stack.Device("XP", 2.0, 0.15, 1, even="VDD", odd="Y", gate="A"))],
            {("n", "Y"): "channel", ("p", "Y"): "channel"}, "Y", ("A", "B", "Y", "VDD", "VSS"),
            tmp_path)


def test_nand3_stack_nets_alternate_levels(tmp_path):
    cell = nand3.layout("nand3_t", GateParams(wn=1.0, wp=1.0, fingers=1), tmp_path)
    assert cell.ports and set(cell.ports) == {"A", "B", "C", "Y", "VDD", "VSS"}


def _boxes(cell, layer):
    found = []
    for line in cell.lines:
        head, _, tail = line.partition("\n")
        if head.startswith("box ") and tail == f"paint {layer}":
            found.append(tuple(float(value[:-2]) for value in head.split()[1:]))
    return found


def _levels(cell, low, high):
    """Bottoms of the via1 pads between heights low and high."""
    return sorted({box[1] for box in _boxes(cell, "via1") if low <= box[1] < high})


@pytest.mark.parametrize("family, wn, wp", [("dly", 0.42, 0.42), ("dly", 0.77, 3.72), ("dly", 0.77, 0.77),
                                            ("nand2", 0.42, 1.0), ("nand3", 0.55, 1.0)])
def test_narrow_rows_keep_two_bar_levels_apart(family, wn, wp, tmp_path):
    params = (DelayParams if family == "dly" else GateParams)(wn=wn, wp=wp, fingers=2)
    cell = families.layout(family, f"{family}_t", params, tmp_path)
    n_probe = magic.probe(stack.NFET, wn, 0.15, 2, tmp_path)
    n_diff = stack.ROW_ORIGIN + n_probe["diff"][1], stack.ROW_ORIGIN + n_probe["diff"][3]
    rows = [(0.0, n_diff[1] + 1.0)]
    if family == "dly":
        rows.append((n_diff[1] + 1.0, 100.0))
    metal1 = _boxes(cell, "metal1")
    for low, high in rows:
        levels = _levels(cell, low, high)
        assert len(levels) == 2
        assert levels[1] - (levels[0] + stack.PAD_HEIGHT) >= stack.MET2_SPACE - 1e-6
    # the moved n-row pads hang below the diffusion on a met1 extension of their stripe
    rail_pads = [box for box in _boxes(cell, "via1") if box[1] < n_diff[0]]
    assert rail_pads
    for pad in rail_pads:
        assert any(box[0] <= pad[0] + 0.02 and box[2] >= pad[2] - 0.02 and abs(box[1] - pad[1]) < 1e-6
                   and abs(box[3] - n_diff[0]) < 1e-6 for box in metal1)


def test_wide_rows_keep_their_bars_inside_the_diffusion(tmp_path):
    cell = families.layout("dly", "dly_t", DelayParams(wn=0.78, wp=0.78, fingers=2), tmp_path)
    n_probe = magic.probe(stack.NFET, 0.78, 0.15, 2, tmp_path)
    n_bottom = stack.ROW_ORIGIN + n_probe["diff"][1]
    assert min(box[1] for box in _boxes(cell, "via1")) == pytest.approx(n_bottom)


@pytest.mark.parametrize("family, wn, wp", [("inv", 0.55, 0.42), ("dly", 0.55, 2.5), ("nand3", 0.55, 4.0)])
def test_gate_contacts_keep_their_size_off_the_grid(family, wn, wp, tmp_path):
    # at wn = 0.55 the channel centre falls between grid points
    params = (DelayParams if family == "dly" else GateParams)(wn=wn, wp=wp, fingers=1)
    cell = families.layout(family, f"{family}_t", params, tmp_path)
    contacts = [box for box in _boxes(cell, "viali") if box[2] - box[0] < 0.2]
    assert contacts
    for box in contacts:
        assert box[2] - box[0] == pytest.approx(stack.VIALI)
        assert box[3] - box[1] == pytest.approx(stack.VIALI)


def test_sweep_has_three_sizes_per_family():
    typed = {"inv": ["inv_sg"], "dly": ["dly_r"], "mirror": ["mirror_sw", "mirror_swf", "mirror_swo"],
             "pair": ["pair_p", "pair_ge", "pair_gs"]}
    for family, members in sweep.SWEEP.items():
        assert sorted(members) == sorted([f"{family}_{size}" for size in "sml"] + typed.get(family, []))


def test_split_inverter_has_two_gate_ports(tmp_path):
    params = GateParams(wn=1.0, wp=2.8, split=True)
    path = inverter.layout("inv_t", params, tmp_path).write()
    layout, top, layers = _layers(path)
    labels = {shape.text.string for shape in top.shapes(layout.layer(68, 5)).each()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each()}
    assert labels == {"AP", "AN", "Y", "VDD", "VSS"}
    gates = (layers[(65, 20)] & layers[(66, 20)]).merged()
    assert gates.count() == 2


@pytest.mark.parametrize("kind, rail", [("n", "VSS"), ("p", "VDD")])
def test_pair_kind_sets_the_devices_well_and_rail(kind, rail, tmp_path):
    path = families.layout("pair", "pair_t", PairParams(w=1.0, units=2, kind=kind), tmp_path).write()
    layout, top, layers = _layers(path)
    labels = {shape.text.string for shape in top.shapes(layout.layer(68, 5)).each()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each()}
    assert labels == {"INA", "INB", "DA", "DB", "S", rail}

    gates = (layers[(65, 20)] & layers[(66, 20)]).merged()
    tap = layers[(65, 44)]
    assert gates.count() == 2 * 2 * 2 + 2
    if kind == "n":
        assert (64, 20) not in layers
        assert (tap - layers[(94, 20)]).is_empty(), "tap outside psdm"
        return
    well = layers[(64, 20)].merged()
    assert (gates - well).is_empty(), "gate outside the n-well"
    assert (tap - well).is_empty(), "tap outside the n-well"
    assert (tap - layers[(93, 44)]).is_empty(), "tap outside nsdm"
    assert (gates - layers[(94, 20)]).is_empty(), "gate outside psdm"


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("gate_ends", [1, 2])
def test_pair_gate_contacts_at_one_or_both_ends(kind, gate_ends, tmp_path):
    params = PairParams(w=4.0, units=2, kind=kind, gate_ends=gate_ends)
    path = families.layout("pair", "pair_t", params, tmp_path).write()
    layout, top, layers = _layers(path)
    labels = {shape.text.string for shape in top.shapes(layout.layer(68, 5)).each()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each()}
    assert labels == {"INA", "INB", "DA", "DB", "S", "VSS" if kind == "n" else "VDD"}

    gates = sorted((polygon.bbox() for polygon in (layers[(65, 20)] & layers[(66, 20)]).merged().each()),
                   key=lambda box: box.left)
    assert len(gates) == 2 * 2 * 2 + 2
    mcon = layers[(67, 44)]
    # the gate pads lie within 0.5 um of the diffusion, the ring's cuts further out
    reach = round(0.5 / layout.dbu)
    for position, gate in enumerate(gates):
        above = mcon & db.Region(db.Box(gate.left, gate.top, gate.right, gate.top + reach))
        below = mcon & db.Region(db.Box(gate.left, gate.bottom - reach, gate.right, gate.bottom))
        dummy = position in (0, len(gates) - 1)
        assert above.count() == 1, position
        # the dummies' bottom pads stay on their poly
        assert below.count() == (1 if gate_ends == 2 and not dummy else 0), position

    # the source bar lies below the lowest metal 2 bar of the gates
    source = next(box for layer, *box in json.loads((tmp_path / "cells" / "pair_t.json").read_text())
                  ["ports"]["S"])
    lowest = layers[(69, 20)].bbox().bottom * layout.dbu
    assert source[3] < lowest


def test_gate_ends_other_than_one_or_two_are_refused_by_the_row():
    with pytest.raises(LayoutError, match="gate_ends = 3: expected 1 or 2"):
        matched.contacts(3)


@pytest.mark.parametrize("family", ["nand2", "nand3"])
def test_split_nand_is_refused(family, tmp_path):
    with pytest.raises(ParameterError, match=f"{family} has one gate per input"):
        families.layout(family, f"{family}_t", GateParams(wn=1.0, wp=1.7, split=True), tmp_path)
    assert build.main(["--build-dir", str(tmp_path), "--family", family, "--cell", "x",
                       "wn=1.0", "wp=1.7", "split=True"]) == 2
    assert not any(tmp_path.iterdir())


def _command_line(build_dir, *arguments):
    return subprocess.run([sys.executable, "-m", "khoril.build", "--build-dir", str(build_dir), *arguments],
                          capture_output=True, text=True, timeout=120)


def test_bad_parameter_gives_one_line_and_writes_nothing(tmp_path):
    result = _command_line(tmp_path, "--family", "inv", "--cell", "my_inv", "wn=0.3", "wp=2.0")
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "wn" in lines[0] and "0.3" in lines[0] and "0.42" in lines[0]
    assert not any(tmp_path.iterdir())


def test_unknown_size_name_is_a_parameter_error(tmp_path):
    assert build.main(["--build-dir", str(tmp_path), "--family", "inv", "--cell", "x",
                       "width=1.0"]) == 2
    assert not any(tmp_path.iterdir())


def test_rebuild_starts_from_an_empty_cell(tmp_path):
    first = Cell("again", str(tmp_path))
    first.paint("metal1", 0, 0, 5, 5)
    first.write()
    second = Cell("again", str(tmp_path))
    second.paint("metal1", 0, 0, 1, 1)
    path = second.write()
    layout, top, layers = _layers(path)
    box = layers[(68, 20)].bbox()
    assert round(box.right * layout.dbu, 3) == 1.0


@pytest.mark.parametrize("family", sorted(families.FAMILIES))
def test_every_family_has_the_common_entry(family):
    parameters = inspect.signature(families.FAMILIES[family].layout).parameters
    assert list(parameters) == ["name", "params", "build_dir"]
    assert all(parameter.kind is parameter.POSITIONAL_OR_KEYWORD for parameter in parameters.values())
    assert parameters["name"].default is parameters["params"].default is inspect.Parameter.empty
    assert parameters["build_dir"].default == "build"


def test_family_table_matches_the_sweep():
    assert sorted(families.FAMILIES) == sorted(sweep.SWEEP)
    for family, cell, params in sweep.cells():
        assert type(params) is families.FAMILIES[family].params, cell


@pytest.mark.parametrize("family", ["nand4", "NAND2", "", None])
def test_unknown_family_is_refused(family, tmp_path):
    with pytest.raises(LayoutError, match=rf"unknown family {re.escape(repr(family))}, expected one of "
                                          r"capcc, dly, inv, mirror, nand2, nand3, pair, pnparr, resarr, ring$"):
        families.layout(family, "x", GateParams(wn=1.0, wp=1.7), tmp_path)
    assert not any(tmp_path.iterdir())


def test_unknown_family_on_the_command_line(tmp_path):
    result = _command_line(tmp_path, "--family", "nand4", "--cell", "x", "wn=1.0", "wp=1.7")
    assert result.returncode == 2
    assert "invalid choice: 'nand4'" in result.stderr
    assert not any(tmp_path.iterdir())


def test_nand2_from_the_command_line(tmp_path):
    result = _command_line(tmp_path, "--family", "nand2", "--cell", "x", "wn=1.0", "wp=1.7")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["built x"]
    layout, top, _ = _layers(tmp_path / "gds" / "x.gds")
    assert top.name == "x"
    labels = {shape.text.string for shape in top.shapes(layout.layer(68, 5)).each()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each()}
    assert labels == {"A", "B", "Y", "VDD", "VSS"}
    assert (tmp_path / "xschem" / "x.sch").is_file()


# the mirror's odd output unit, switch fingers and shared reference

def _labels(path):
    layout, top, _ = _layers(path)
    found = set()
    for layer in ((68, 5), (69, 5)):
        found |= {shape.text.string for shape in top.shapes(layout.layer(*layer)).each()}
    return found


def _drain_pads(cell, params):
    """x of the via1 drain pads of the mirror row, split into the reference (top) and output (bottom) level."""
    probe = magic.probe(stack.NFET if params.kind == "n" else stack.PFET, params.w, params.l,
                        2 * (params.ref_units + params.out_units) + 2 * params.dummies, cell.build_dir,
                        {"topc": 1, "botc": 0})
    height = probe["diff"][3] - probe["diff"][1]
    pads = [box for box in _boxes(cell, "via1") if abs(box[3] - box[1] - matched.PAD_HEIGHT) < 1e-6]
    bottom = min(box[1] for box in pads)
    output = sorted((box[0] + box[2]) / 2 for box in pads if abs(box[1] - bottom) < 1e-6)
    reference = sorted((box[0] + box[2]) / 2 for box in pads
                       if abs(box[1] - (bottom + height - matched.PAD_HEIGHT)) < 1e-6)
    return reference, output


@pytest.mark.parametrize("ref_units, ratio, left, right", [(1, 3, 1, 2), (1, 8, 4, 4), (3, 1, 1, 2), (1, 1, 0, 1)])
def test_odd_output_unit_sits_right_of_the_reference(ref_units, ratio, left, right, tmp_path):
    params = MirrorParams("n", 2.0, ref_units=ref_units, ratio=ratio)
    assert mirror.pattern(params) == ["OUT"] * left + ["IN"] * ref_units + ["OUT"] * right
    cell = families.layout("mirror", "mirror_t", params, tmp_path)
    reference, output = _drain_pads(cell, params)
    assert len(reference) == ref_units and len(output) == left + right
    assert sum(x < reference[0] for x in output) == left
    assert sum(x > reference[-1] for x in output) == right


@pytest.mark.parametrize("cell", ["mirror_swf", "mirror_swo"])
def test_switch_stripes_take_their_via_columns(cell, tmp_path):
    params = sweep.SWEEP["mirror"][cell]
    drawn = families.layout("mirror", cell, params, tmp_path)
    columns = [box for box in _boxes(drawn, "via1") if abs(box[3] - box[1] - params.switch_pad) < 1e-6]
    assert params.switch_pad > matched.PAD_HEIGHT
    # one column on each of the switch_fingers + 1 stripes, alternately at the bottom and the top
    assert len(columns) == params.switch_fingers + 1
    assert len({box[1] for box in columns}) == 2
    assert all(floor.cuts("via1", box) == params.switch_cuts for box in columns)
    # an inner stripe carries two switch fingers, so its cuts carry no more than two output fingers each
    carried = 2 * (2 * params.out_units) / params.switch_fingers
    assert carried / params.switch_cuts <= 2


def test_default_switch_keeps_its_one_cut_pads(tmp_path):
    params = sweep.SWEEP["mirror"]["mirror_sw"]
    assert params.switch_fingers == 2 * params.out_units
    drawn = families.layout("mirror", "mirror_sw", params, tmp_path)
    pads = _boxes(drawn, "via1")
    assert all(abs(box[3] - box[1] - matched.PAD_HEIGHT) < 1e-6 for box in pads)
    assert all(floor.cuts("via1", box) == 1 for box in pads)


@pytest.mark.parametrize("cell", ["mirror_swf", "mirror_swo"])
def test_new_switched_mirrors_have_their_ports(cell, tmp_path):
    params = sweep.SWEEP["mirror"][cell]
    path = families.layout("mirror", cell, params, tmp_path).write()
    assert _labels(path) == {"IN", "OUT", "EN", "VSS"}
    layout, top, layers = _layers(path)
    gates = (layers[(65, 20)] & layers[(66, 20)]).merged()
    assert gates.count() == 2 * (params.ref_units + params.out_units) + 2 * params.dummies + params.switch_fingers


def test_shared_reference_draws_no_diode(tmp_path):
    with_diode = families.layout("mirror", "mirror_swf", sweep.SWEEP["mirror"]["mirror_swf"], tmp_path)
    params = sweep.SWEEP["mirror"]["mirror_swo"]
    without = families.layout("mirror", "mirror_swo", params, tmp_path)
    # no reference drain bar and no diode strap from it to the IN gate bar, both on met2; no via1 pad on the
    # reference drains (one a unit) nor from the reference gates to the IN bar (two a unit)
    assert len(_boxes(without, "metal2")) == len(_boxes(with_diode, "metal2")) - 2
    assert len(_boxes(without, "via1")) == len(_boxes(with_diode, "via1")) - 3 * params.ref_units
    reference, output = _drain_pads(without, params)
    assert reference == [] and len(output) == params.out_units
    # on met1 the reference fingers lose their gate columns (two a unit), their drain stripes run down to
    # the rail as the sources do (one a unit), and a tie block of two boxes joins their gates as at the ends
    assert len(_boxes(without, "metal1")) == len(_boxes(with_diode, "metal1")) - 2 * params.ref_units \
        + params.ref_units + 2


def test_dummy_runs_find_the_inner_run():
    assert matched.dummy_runs(["S", "A", "A", "S"], "S") == [(0, 1), (3, 4)]
    assert matched.dummy_runs(["S", "A", "A", "S", "S", "A", "A", "S"], "S") == [(0, 1), (3, 5), (7, 8)]
    assert matched.dummy_runs(["A", "A"], "S") == []


def test_inner_dummies_take_no_bottom_gate_contact(tmp_path):
    cell = Cell("row_t", str(tmp_path))
    units = [("D", "G"), ("S", "S"), ("D", "G")]
    row = matched.place(cell, "XM", stack.NFET, 4.0, 0.5, units, "S", 1, 0.0, 5.0, {"D": "top"}, ["G"],
                        source_to=0.0, gate_ends=2)
    assert row.finger_gates == ["S", "G", "G", "S", "S", "G", "G", "S"]
    assert set(row.bottom_gate_bars) == {"G"}

    # one contact below each of the four real fingers, none below the end or inner dummies
    pads = row.placed.bottom_pads
    below = [box for box in _boxes(cell, "viali") if box[3] <= row.placed.diff[1]]
    centres = sorted(round((box[0] + box[2]) / 2, 3) for box in below)
    real = [index for index, net in enumerate(row.finger_gates) if net != "S"]
    assert centres == [round(snap((pads[index][0] + pads[index][2]) / 2), 3) for index in real]
