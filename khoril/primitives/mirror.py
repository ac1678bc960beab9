from .. import magic
from ..layout import NFET, PFET, Cell
from . import matched, ring

RING_MARGIN = 0.40
SOURCE_DROP = 0.55


def ports(kind):
    return ("IN", "OUT", "VSS" if kind == "n" else "VDD")


def pattern(params):
    """Output units split evenly on both sides of the reference units."""
    half = ["OUT"] * (params.out_units // 2)
    return half + ["IN"] * params.ref_units + half


def layout(name, params, build_dir="build"):
    model, rail, ring_kind = (NFET, "VSS", "p") if params.kind == "n" else (PFET, "VDD", "n")
    cell = Cell(name, build_dir, order=ports(params.kind))
    units = [(drain, "IN") for drain in pattern(params)]
    rw = params.ring_width
    nf = 2 * len(units) + 2 * params.dummies
    geometry = magic.probe(model, params.w, params.l, nf, build_dir, {"topc": 1, "botc": 0})

    # row above the ring's lower side, sources straight into it
    x = rw + RING_MARGIN - geometry["extent"][0]
    y = rw + SOURCE_DROP - geometry["diff"][1]
    row = matched.place(cell, "XM", model, params.w, params.l, units, rail, params.dummies, x, y,
                        {"IN": "top", "OUT": "bottom"}, ["IN"], source_to=rw - 0.05)

    # diode at the reference drain
    drain = row.drain_bars["IN"]
    gate = row.gate_bars["IN"]
    centre = (drain[0] + drain[1]) / 2
    cell.paint("metal2", centre - matched.PAD_HALF_WIDTH, drain[2],
               centre + matched.PAD_HALF_WIDTH, gate[2] + matched.PAD_HEIGHT)

    extent = row.placed.extent
    inner = (rw, rw, extent[2] + RING_MARGIN, max(extent[3], row.top) + RING_MARGIN)
    ring.draw(cell, inner, rw, ring_kind, net=rail)
    _label_bar(cell, "IN", gate)
    _label_bar(cell, "OUT", row.drain_bars["OUT"])
    return cell


def _label_bar(cell, net, bar):
    cell.port(net, "metal2", bar[0] - matched.PAD_HALF_WIDTH, bar[2],
              bar[1] + matched.PAD_HALF_WIDTH, bar[2] + matched.PAD_HEIGHT)
