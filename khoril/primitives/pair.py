from .. import magic
from ..layout import NFET, PFET, Cell
from . import matched, ring
from .mirror import _label_bar

RING_MARGIN = 0.40
SOURCE_BAR = 0.40
SOURCE_BAR_GAP = 0.20
RING_TO_SOURCE_BAR = 0.30


def ports(kind):
    return ("INA", "INB", "DA", "DB", "S", "VSS" if kind == "n" else "VDD")


def pattern(params):
    """ABBA BAAB, so each device owns one end of the row; ABBA for two units.

    An end finger's outer source stripe carries one finger's current instead
    of two, so the device at the ends sees less source resistance. With two
    units per device both ends go to A, which costs about 0.5 mV of offset.
    """
    if params.units % 4 == 0:
        return ["A", "B", "B", "A", "B", "A", "A", "B"] * (params.units // 4)
    return ["A", "B", "B", "A"] * (params.units // 2)


def layout(name, params, build_dir="build"):
    model, rail, ring_kind = (NFET, "VSS", "p") if params.kind == "n" else (PFET, "VDD", "n")
    cell = Cell(name, build_dir, order=ports(params.kind))
    nets = {"A": ("DA", "INA"), "B": ("DB", "INB")}
    units = [nets[side] for side in pattern(params)]
    rw = params.ring_width
    nf = 2 * len(units) + 2 * params.dummies
    geometry = magic.probe(model, params.w, params.l, nf, build_dir, matched.contacts(params.gate_ends))
    gate_order = ["INA", "INB"]

    # source bar between the ring and the row, below the bottom gate bars if any
    bar_bottom = rw + RING_TO_SOURCE_BAR
    diff_bottom = bar_bottom + SOURCE_BAR + SOURCE_BAR_GAP
    left_edge = geometry["extent"][0]
    if params.gate_ends == 2:
        diff_bottom += matched.bottom_depth(geometry, len(gate_order))
        left_edge = min(left_edge, geometry["stripes"][0][0] - matched.strap_reach(len(gate_order)))
    x = rw + RING_MARGIN - left_edge
    y = diff_bottom - geometry["diff"][1]
    row = matched.place(cell, "XM", model, params.w, params.l, units, "S", params.dummies, x, y,
                        {"DA": "top", "DB": "bottom"}, gate_order, source_to=bar_bottom,
                        gate_ends=params.gate_ends)
    stripes = row.placed.stripes
    cell.port("S", "metal1", stripes[0][0], bar_bottom, stripes[-1][2], bar_bottom + SOURCE_BAR)

    extent = row.placed.extent
    inner = (rw, rw, max(extent[2], row.right) + RING_MARGIN, max(extent[3], row.top) + RING_MARGIN)
    ring.draw(cell, inner, rw, ring_kind, net=rail)
    for net in ("INA", "INB"):
        _label_bar(cell, net, row.gate_bars[net])
    for net in ("DA", "DB"):
        _label_bar(cell, net, row.drain_bars[net])
    return cell
