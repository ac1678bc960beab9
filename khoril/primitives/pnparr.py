
import klayout.db as db

from .. import magic
from ..layout import Cell, LayoutError, snap
from . import ring

PORTS = ("E1", "EN", "B", "C")
MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
KIT_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

RING_GAP = 0.40
CORNER_SETBACK = 0.20
BRIDGE_HALF_WIDTH = 0.40
VIA1_INSET = 0.15
VIA2_INSET = 0.30
BUS_HALF_WIDTH = 0.25
STUB_HALF_WIDTH = 0.50

TAP = (65, 44)
DIFF = (65, 20)
LI = (67, 20)
MET1 = (68, 20)


def probe(build_dir="build"):
    """Rings, emitter and array pitch of one generated unit at the origin, cached."""

    def measure(folder, name):
        pitch_tcl = (f"set defaults [sky130::{MODEL}_defaults]\n"
                     "puts \"PITCH [dict get $defaults xstep] [dict get $defaults ystep]\"\n")
        gds, log = magic.place_alone(MODEL, {}, folder, name, pitch_tcl)
        pitch = next((line.split()[1:] for line in log.read_text().splitlines()
                      if line.startswith("PITCH ")), None)
        if pitch is None:
            raise LayoutError(f"{MODEL}: the generator gave no array pitch")
        geometry = _unit_geometry(gds)
        gds.unlink()
        geometry["pitch"] = [float(value) for value in pitch]
        collector = geometry["collector"][0]
        if any(abs(span - step) > 1e-6 for span, step in
               zip((collector[2] - collector[0], collector[3] - collector[1]), geometry["pitch"])):
            raise LayoutError(f"{MODEL}: collector ring {collector} does not span the pitch "
                              f"{geometry['pitch']}, so units would not abut")
        return geometry

    return magic.cached_probe([MODEL], measure, build_dir)


def _rings(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
        if polygon.holes() != 1:
            continue
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        outer = polygon.bbox()
        found.append([_box(outer, layout.dbu), _box(hole, layout.dbu)])
    return sorted(found, key=lambda pair: pair[0][0])


def _boxes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [_box(polygon.bbox(), layout.dbu)
            for polygon in db.Region(top.begin_shapes_rec(index)).merged().each()]


def _box(box, dbu):
    return [round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top)]


def _unit_geometry(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    names = {cell.name for cell in layout.each_cell()}
    if KIT_CELL not in names:
        raise LayoutError(f"{MODEL}: the generator placed none of {KIT_CELL} (found {sorted(names)})")
    taps = _rings(layout, top, TAP)
    lis = _rings(layout, top, LI)
    emitters = _boxes(layout, top, DIFF)
    metals = _boxes(layout, top, MET1)
    if len(taps) != 2 or len(lis) != 2 or len(emitters) != 1 or len(metals) != 1:
        raise LayoutError(f"{MODEL}: expected a collector and a base ring around one emitter, found "
                          f"{len(taps)} tap rings, {len(lis)} li rings, {len(emitters)} diffusions "
                          f"and {len(metals)} met1 shapes")
    # outermost first: collector, then base
    collector_tap, base_tap = taps
    collector_li, base_li = lis
    return {"collector": collector_tap, "collector_li": collector_li,
            "base": base_tap, "base_li": base_li,
            "emitter": emitters[0], "emitter_met1": metals[0]}


def units(params):
    """Grid places (column, row) of unit 1 and of the N group."""
    centre = (params.columns // 2, params.rows // 2)
    group = [(column, row) for row in range(params.rows) for column in range(params.columns)
             if (column, row) != centre]
    return centre, group


def layout(name, params, build_dir="build"):
    geometry = probe(build_dir)
    pitch_x, pitch_y = geometry["pitch"]
    collector, collector_hole = geometry["collector_li"]
    base, base_hole = geometry["base"]
    emitter = geometry["emitter_met1"]
    rw = params.ring_width
    cell = Cell(name, build_dir, order=PORTS)

    # units abut at the generator's pitch, sharing their collector rings
    origin_x = rw + RING_GAP - collector[0]
    origin_y = rw + RING_GAP - collector[1]
    centre, group = units(params)

    def at(place, box):
        dx, dy = origin_x + place[0] * pitch_x, origin_y + place[1] * pitch_y
        return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]

    def shrink(box, inset):
        return [box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset]

    for index, place in enumerate([centre] + group):
        instance = "XQ1" if index == 0 else f"XQN{index}"
        x, y = at(place, [0, 0, 0, 0])[:2]
        cell.lines.append(f"box {snap(x):.3f}um {snap(y):.3f}um {snap(x):.3f}um {snap(y):.3f}um\n"
                          f"magic::gencell sky130::{MODEL} {instance}")

    # base rings strapped on met1, bridged to every neighbour
    for place in [centre] + group:
        outer, inner = at(place, base), at(place, base_hole)
        _frame(cell, "metal1", outer, inner)
        _contacts(cell, "viali", outer, inner)
    base_width = base_hole[0] - base[0]
    for column in range(params.columns):
        for row in range(params.rows):
            here = at((column, row), base)
            middle_x, middle_y = (here[0] + here[2]) / 2, (here[1] + here[3]) / 2
            if column + 1 < params.columns:
                there = at((column + 1, row), base)
                cell.paint("metal1", here[2] - base_width, middle_y - BRIDGE_HALF_WIDTH,
                           there[0] + base_width, middle_y + BRIDGE_HALF_WIDTH)
            if row + 1 < params.rows:
                there = at((column, row + 1), base)
                cell.paint("metal1", middle_x - BRIDGE_HALF_WIDTH, here[3] - base_width,
                           middle_x + BRIDGE_HALF_WIDTH, there[1] + base_width)

    # outer collector band strapped across the gap to the guard ring
    array = [origin_x + collector[0], origin_y + collector[1],
             origin_x + (params.columns - 1) * pitch_x + collector[2],
             origin_y + (params.rows - 1) * pitch_y + collector[3]]
    band = collector_hole[0] - collector[0]
    band_inner = shrink(array, band)
    inner = [array[0] - RING_GAP, array[1] - RING_GAP, array[2] + RING_GAP, array[3] + RING_GAP]
    for layer in ("li", "metal1"):
        _frame(cell, layer, inner, band_inner)
    _contacts(cell, "viali", array, band_inner)
    ring.draw(cell, tuple(inner), rw, "p", net="C")

    # emitter pads, the N group lifted to met3
    pads = {}
    for place in [centre] + group:
        pad = shrink(at(place, emitter), VIA1_INSET)
        cell.paint("via1", *pad)
        pads[place] = pad
    for place in group:
        cell.paint("via2", *shrink(at(place, emitter), VIA2_INSET))

    # N group joined on met3 buses over the collector bands, never over unit 1
    # level k is the band above row k, and level -1 the band below the array
    half_band = band / 2
    levels = {-1: array[1] + half_band, params.rows - 1: array[3] - half_band}
    for row in range(params.rows - 1):
        levels[row] = origin_y + row * pitch_y + collector[3]
    used = {-1, params.rows - 1}
    for column, row in group:
        pad = pads[(column, row)]
        middle_x, middle_y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
        targets = ([row] if row >= centre[1] else []) + ([row - 1] if row <= centre[1] else [])
        for level in targets:
            used.add(level)
            y0, y1 = sorted((middle_y, levels[level]))
            cell.paint("metal3", middle_x - STUB_HALF_WIDTH, y0 - BUS_HALF_WIDTH,
                       middle_x + STUB_HALF_WIDTH, y1 + BUS_HALF_WIDTH)
    left, right = array[0] + half_band, array[2] - half_band
    buses = {level: (left - BUS_HALF_WIDTH, levels[level] - BUS_HALF_WIDTH,
                     right + BUS_HALF_WIDTH, levels[level] + BUS_HALF_WIDTH) for level in used}
    for bus in buses.values():
        cell.paint("metal3", *bus)
    for x in (left, right):
        cell.paint("metal3", x - BUS_HALF_WIDTH, levels[-1] - BUS_HALF_WIDTH,
                   x + BUS_HALF_WIDTH, levels[params.rows - 1] + BUS_HALF_WIDTH)

    # ports
    cell.port("E1", "metal2", *pads[centre])
    cell.port("EN", "metal3", *buses[-1])
    outer = at(centre, base)
    cell.port("B", "metal1", outer[0], outer[1], outer[2], outer[1] + base_width)
    return cell


def _frame(cell, layer, outer, inner):
    cell.paint(layer, outer[0], outer[1], outer[2], inner[1])
    cell.paint(layer, outer[0], inner[3], outer[2], outer[3])
    cell.paint(layer, outer[0], inner[1], inner[0], inner[3])
    cell.paint(layer, inner[2], inner[1], outer[2], inner[3])


def _contacts(cell, layer, outer, inner):
    cell.paint(layer, inner[0] + CORNER_SETBACK, outer[1], inner[2] - CORNER_SETBACK, inner[1])
    cell.paint(layer, inner[0] + CORNER_SETBACK, inner[3], inner[2] - CORNER_SETBACK, outer[3])
    cell.paint(layer, outer[0], inner[1] + CORNER_SETBACK, inner[0], inner[3] - CORNER_SETBACK)
    cell.paint(layer, inner[2], inner[1] + CORNER_SETBACK, outer[2], inner[3] - CORNER_SETBACK)
