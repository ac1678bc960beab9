import dataclasses

import klayout.db as db
import pytest

from khoril import build
from khoril.blocks import floor, sheet, uwb_driver
from khoril.layout import Cell, LayoutError
from khoril.params import ParameterError

LABEL_LAYERS = {(68, 5): "metal1", (69, 5): "metal2", (70, 5): "metal3", (71, 5): "metal4"}
# the cells of leg A and of leg B, which differ only where tail B has no reference
LEG_CELLS = (("drv_pair", "drv_pair"), ("drv_tail", "drv_tailb"), ("drv_cancel", "drv_cancel"))


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    cell, loads = uwb_driver.layout(build_dir=folder)
    path = cell.write()
    layout = db.Layout()
    layout.read(str(path))
    return cell, loads, layout


def _texts(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, (info.layer, info.datatype),
                              db.Point(shape.text.x, shape.text.y)))
    return found


def test_every_port_is_labelled_on_metal_in_the_top_cell(driver):
    _, _, layout = driver
    top = layout.top_cell()
    texts = _texts(layout, top)
    # the tail nodes carry labels of their own, for the benches' probes
    names = [port for port, _ in uwb_driver.PORTS] + ["TAILA", "TAILB"]
    assert sorted(text for text, _, _ in texts) == sorted(names)
    layers = {text: LABEL_LAYERS.get(layer) for text, layer, _ in texts}
    assert None not in layers.values(), layers
    assert {layers[name] for name in ("OUTP", "OUTN", "VSS")} == {"metal4"}


def test_top_cell_places_the_leg_cells_as_subcells(driver):
    _, _, layout = driver
    top = layout.top_cell()
    placed = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert placed == sorted(name for names in LEG_CELLS for name in names)


@pytest.mark.parametrize("names", LEG_CELLS)
def test_leg_b_is_leg_a_mirrored(driver, names):
    _, _, layout = driver
    top = layout.top_cell()
    width = top.bbox().width()
    instances = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name in names]
    assert len(instances) == 2
    normal, mirror = sorted(instances, key=lambda instance: instance.trans.is_mirror())
    assert not normal.trans.is_mirror() and mirror.trans.is_mirror()

    # port labels of each copy, from the copy's own lower-left or lower-right corner
    subcell = layout.cell(normal.cell_index)
    labels = [(text, point) for text, layer, point in _texts(layout, subcell) if layer in LABEL_LAYERS]
    assert labels
    dbu = layout.dbu
    seen = {}
    for instance in (normal, mirror):
        box = instance.bbox()
        moved = set()
        for text, point in labels:
            at = instance.trans * point
            from_side = box.right - at.x if instance.trans.is_mirror() else at.x - box.left
            moved.add((text, round(from_side * dbu, 3), round((at.y - box.bottom) * dbu, 3)))
        seen[instance.trans.is_mirror()] = moved
        if names[0] != "drv_tail":
            assert box.right <= width / layout.dbu / 2 or box.left >= width / layout.dbu / 2
    assert seen[False] == seen[True]

    # about the block's axis, whatever the row
    left, right = normal.bbox(), mirror.bbox()
    assert left.left + right.right == top.bbox().left + top.bbox().right
    assert left.right + right.left == top.bbox().left + top.bbox().right


def test_port_boxes_follow_the_placement_and_the_flip():
    cell = Cell("unit")
    cell.port("P", "metal2", 1.0, 2.0, 3.0, 2.5)
    cell.paint("metal1", 0, 0, 10, 5)
    top = Cell("top")
    normal = floor.place(top, "xa", cell, 20, 30)
    flipped = floor.place(top, "xb", cell, 40, 30, flip=True)
    assert normal.port("P") == ("metal2", (21.0, 32.0, 23.0, 32.5))
    assert flipped.port("P") == ("metal2", (47.0, 32.0, 49.0, 32.5))
    assert normal.extent == (20.0, 30.0, 30.0, 35.0)
    assert flipped.extent == (40.0, 30.0, 50.0, 35.0)
    assert "getcell unit h child 0 0 parent 50.000um 30.000um" in top.lines[1]
    assert top.extent == [20.0, 30.0, 50.0, 35.0]


def test_a_missing_or_repeated_label_and_an_empty_cell_are_refused():
    cell = Cell("unit")
    cell.port("P", "metal2", 1.0, 2.0, 3.0, 2.5)
    cell.port("P", "metal2", 5.0, 2.0, 6.0, 2.5)
    placed = floor.place(Cell("top"), "xa", cell, 0, 0)
    with pytest.raises(LayoutError, match="2 labels of P"):
        placed.port("P")
    with pytest.raises(LayoutError, match="0 labels of Q"):
        placed.port("Q")
    with pytest.raises(LayoutError, match="no extent"):
        floor.place(Cell("top"), "xb", Cell("empty"), 0, 0)


def test_tracks_are_mirror_images_about_the_axis():
    found = floor.tracks(10.0, 1.6, 0.0, 20.0, 0.3)
    xs = [x for _, x in found]
    assert xs == sorted(xs) and len(xs) == 12
    assert sorted(round(20.0 - x, 3) for x in xs) == xs
    by_x = dict((x, index) for index, x in found)
    for x, index in by_x.items():
        assert floor.mirrored(index) == floor.mirrored(by_x[round(20.0 - x, 3)])
    assert floor.tracks(10.0, 1.6, 9.5, 10.5, 0.3) == []


def test_cut_counts_by_hand():
    assert floor.cuts("via1", (0, 0, 0.26, 0.26)) == 1
    assert floor.cuts("via1", (0, 0, 0.70, 0.30)) == 2
    assert floor.cuts("via2", (0, 0, 0.40, 0.28)) == 1
    assert floor.cuts("via2", (0, 0, 0.70, 0.28)) == 2
    assert floor.cuts("via3", (0, 0, 0.70, 0.32)) == 1
    assert floor.cuts("via3", (0, 0, 0.80, 0.39)) == 2


def test_a_via_under_its_minimum_is_refused():
    with pytest.raises(LayoutError, match="via2 box"):
        floor.via(Cell("top"), "via2", (0, 0, 0.27, 0.30))
    with pytest.raises(LayoutError, match="no via stack"):
        floor.stack(Cell("top"), 3, 2, (0, 0, 1, 1))


@pytest.mark.parametrize("layer, limit", sorted(floor.LIMITS.items()))
def test_a_load_just_past_the_kit_limit_is_refused(layer, limit):
    at_limit = floor.Load("x", layer, limit * 2, 2)
    assert floor.check_loads("cell", [at_limit]) == [at_limit]
    with pytest.raises(LayoutError, match=f"over the kit's {limit:g}"):
        floor.check_loads("cell", [floor.Load("x", layer, limit * 2 + 0.01, 2)])


def test_a_load_on_nothing_or_on_an_unknown_layer_is_refused():
    with pytest.raises(LayoutError, match="on no via2"):
        floor.check_loads("cell", [floor.Load("x", "via2", 1.0, 0)])
    with pytest.raises(LayoutError, match="no current limit for metal5"):
        floor.check_loads("cell", [floor.Load("x", "metal5", 1.0, 1)])


def test_longest_run_by_hand():
    assert floor.longest_run(0, 10, [2, 6]) == 4
    assert floor.longest_run(0, 10, [6, 2]) == 4
    assert floor.longest_run(0, 10, [9, 1]) == 4
    assert floor.longest_run(0, 10, [1, 9, 5]) == 2
    assert floor.longest_run(0, 10, []) == 10


def test_driver_loads_stay_within_the_kit_limits(driver):
    _, loads, _ = driver
    assert all(load.density <= load.limit for load in loads)
    straps = [load for load in loads if load.item.startswith("VSS strap")]
    assert straps and {load.density for load in straps} == {uwb_driver.TAIL_MA / uwb_driver.Floor().vss_width}
    buses = {load.item: load.density for load in loads if load.item.endswith(" bus")}
    density = uwb_driver.TAIL_MA / uwb_driver.Floor().out_width
    assert buses == {"OUTP bus": density, "OUTN bus": density}


def test_a_vss_shield_runs_between_the_outputs_to_the_right_edge(driver):
    _, _, layout = driver
    top = layout.top_cell()
    metal4 = db.Region(top.begin_shapes_rec(layout.layer(71, 20)))
    metal4.merge()
    bounds = metal4.bbox()
    edge = db.Region(db.Box(bounds.right - round(uwb_driver.LABEL / layout.dbu), bounds.bottom, bounds.right, bounds.top))
    pieces = sorted((metal4 & edge).each(), key=lambda piece: piece.bbox().bottom)
    labels = {text: point for text, layer, point in _texts(layout, top) if layer == (71, 5)}
    named = [next((text for text, point in labels.items() if piece.inside(point)), None) for piece in pieces]
    outputs = [index for index, name in enumerate(named) if name in ("OUTP", "OUTN")]
    assert len(outputs) == 2
    assert named[outputs[0] + 1:outputs[1]] == [None]

    # the shield is VSS: it is one shape with the strap that carries the VSS label
    shield = db.Region(pieces[outputs[0] + 1])
    strap = next(shape for shape in metal4.each() if shape.inside(labels["VSS"]))
    assert not (shield & db.Region(strap)).is_empty()


FLOOR_RANGES = {"out_width": (0.6, 4.0), "shield_space": (0.5, 4.0), "vss_width": (4.0, 10.0),
                "pitch": (1.2, 2.4), "gap": (2.0, 10.0), "ring_width": (0.29, 5.0)}


@pytest.mark.parametrize("field", sorted(FLOOR_RANGES))
def test_floor_takes_its_limits(field):
    low, high = FLOOR_RANGES[field]
    for value in (low, high):
        assert getattr(uwb_driver.Floor(**{field: value}), field) == value


@pytest.mark.parametrize("field", sorted(FLOOR_RANGES))
def test_floor_refuses_a_value_just_past_each_limit(field):
    low, high = FLOOR_RANGES[field]
    for value in (round(low - 0.005, 3), round(high + 0.005, 3)):
        with pytest.raises(ParameterError, match=rf"^{field} = .*allowed range is {low:g} to {high:g} um"):
            uwb_driver.Floor(**{field: value})


@pytest.mark.parametrize("field", sorted(FLOOR_RANGES))
@pytest.mark.parametrize("value", ["2.0", None, True, float("nan")])
def test_floor_refuses_a_wrong_type(field, value):
    with pytest.raises(ParameterError, match=f"^{field} = "):
        uwb_driver.Floor(**{field: value})


@pytest.mark.parametrize("field", sorted(FLOOR_RANGES))
def test_floor_refuses_an_off_grid_value(field):
    low, _ = FLOOR_RANGES[field]
    with pytest.raises(ParameterError, match=f"^{field} = .*not on the 5 nm grid"):
        uwb_driver.Floor(**{field: low + 0.0025})


@pytest.mark.parametrize("field", ["pitch", "gap"])
def test_floor_refuses_a_half_off_the_grid(field):
    low, _ = FLOOR_RANGES[field]
    with pytest.raises(ParameterError, match=f"^{field} = .*not on a 10 nm step"):
        uwb_driver.Floor(**{field: low + 0.005})


def test_floor_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        uwb_driver.Floor().gap = 3.0


def test_unequal_legs_are_refused_before_the_block_is_written(tmp_path, monkeypatch):
    design = uwb_driver.block()
    cells = dict(design.cells, drv_wide=("pair", dataclasses.replace(design.cells["drv_pair"][1], w=18.76)))
    instances = tuple(instance._replace(cell="drv_wide") if instance.name == "xpaira" else instance
                      for instance in design.instances)
    monkeypatch.setattr(uwb_driver, "block", lambda: sheet.Block(design.name, design.ports, cells, instances))
    with pytest.raises(LayoutError, match="xpaira and xpairb differ in size"):
        uwb_driver.layout(build_dir=tmp_path)
    assert not (tmp_path / "gds").exists()


def test_unknown_block_on_the_command_line(tmp_path, capsys):
    assert build.main(["--build-dir", str(tmp_path), "--block", "uwb_nothing"]) == 1
    assert "no layout for block 'uwb_nothing', expected one of uwb_driver" in capsys.readouterr().err


def test_a_shield_with_no_room_between_the_buses_is_refused(tmp_path):
    # the drain bars are about 9 um apart, less than two 0.8 um buses and 2 x 4 um of space
    with pytest.raises(LayoutError, match="too close for two buses of 0.8 um and a shield"):
        uwb_driver.layout(uwb_driver.Floor(shield_space=4.0), build_dir=tmp_path)


def test_output_buses_over_the_vss_strap_are_refused(tmp_path, monkeypatch):
    # pairs wider than the tails put the left pair's first stack over a wide left VSS strap
    design = uwb_driver.block()
    wide = ("pair", dataclasses.replace(design.cells["drv_pair"][1], units=12))
    monkeypatch.setattr(uwb_driver, "block",
                        lambda: sheet.Block(design.name, design.ports, dict(design.cells, drv_pair=wide),
                                            design.instances))
    with pytest.raises(LayoutError, match="over the VSS strap"):
        uwb_driver.layout(uwb_driver.Floor(vss_width=10.0), build_dir=tmp_path)
