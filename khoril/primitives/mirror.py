from .. import magic
from ..layout import NFET, PFET, Cell, LayoutError, snap
from . import matched, ring

RING_MARGIN = 0.40
SOURCE_DROP = 0.55
MID = "mid"
RISER_HALF_WIDTH = 0.085
MET1_SPACE = 0.14
MET2_SPACE = 0.14
PLATE_GAP = 0.30
SWITCH_GAP = 0.20
GATE_BAR_REACH = 0.45
GATE_LINK_WIDTH = 0.30


def ports(kind, switched=False):
    if switched:
        return ("IN", "OUT", "EN", "VSS")
    return ("IN", "OUT", "VSS" if kind == "n" else "VDD")


def pattern(params):
    """Output units split evenly on both sides of the reference units, an odd one on the right."""
    left = params.out_units // 2
    return ["OUT"] * left + ["IN"] * params.ref_units + ["OUT"] * (params.out_units - left)


def layout(name, params, build_dir="build"):
    model, rail, ring_kind = (NFET, "VSS", "p") if params.kind == "n" else (PFET, "VDD", "n")
    cell = Cell(name, build_dir, order=ports(params.kind, params.switched))
    output = MID if params.switched else "OUT"
    # without its own reference the reference units are dummies on the rail
    reference = ("IN", "IN") if params.reference else (rail, rail)
    units = [(output, "IN") if drain == "OUT" else reference for drain in pattern(params)]
    rw = params.ring_width
    nf = 2 * len(units) + 2 * params.dummies
    geometry = magic.probe(model, params.w, params.l, nf, build_dir, {"topc": 1, "botc": 0})

    # row above the ring's lower side, sources straight into it
    x = rw + RING_MARGIN - geometry["extent"][0]
    y = rw + SOURCE_DROP - geometry["diff"][1]
    row = matched.place(cell, "XM", model, params.w, params.l, units, rail, params.dummies, x, y,
                        {"IN": "top", output: "bottom"}, ["IN"], source_to=rw - 0.05)

    # diode at the reference drain
    gate = row.gate_bars["IN"]
    if params.reference:
        drain = row.drain_bars["IN"]
        centre = (drain[0] + drain[1]) / 2
        cell.paint("metal2", centre - matched.PAD_HALF_WIDTH, drain[2],
                   centre + matched.PAD_HALF_WIDTH, gate[2] + matched.PAD_HEIGHT)

    extent = row.placed.extent
    right, top = extent[2], max(extent[3], row.top)
    if params.switched:
        right, top = _switch(cell, params, row, build_dir)
    inner = (rw, rw, max(extent[2], right) + RING_MARGIN, top + RING_MARGIN)
    ring.draw(cell, inner, rw, ring_kind, net=rail)
    _label_bar(cell, "IN", gate)
    if not params.switched:
        _label_bar(cell, "OUT", row.drain_bars["OUT"])
    return cell


def _switch(cell, params, row, build_dir):
    """Enable switch row above the mirror row; returns its right and top edges.

    Each output drain stripe rises on met1 between its two gate columns to a
    met2 plate, which also takes every source of the switch. Each source and
    drain stripe of the switch reaches its met2 through a column of
    params.switch_cuts via1 cuts, params.switch_pad tall.
    """
    nf = params.switch_fingers
    geometry = magic.probe(NFET, params.switch_w, params.switch_l, nf, build_dir)
    if not geometry["top_pads"] or not geometry["bottom_pads"]:
        raise LayoutError(f"{cell.name}: the switch needs gate pads on both sides")
    half = matched.PAD_HALF_WIDTH
    pad_height = matched.PAD_HEIGHT
    column = params.switch_pad
    overhang = matched.MCON_OVERHANG

    # risers from the output drains
    pads = row.placed.top_pads
    stripes = row.placed.stripes
    plate_bottom = row.top + PLATE_GAP
    risers = []
    for index, net in enumerate(row.stripe_nets):
        if net != MID:
            continue
        centre = snap((stripes[index][0] + stripes[index][2]) / 2)
        left_gate = (pads[index - 1][0] + pads[index - 1][2]) / 2 + matched.COLUMN_HALF_WIDTH
        right_gate = (pads[index][0] + pads[index][2]) / 2 - matched.COLUMN_HALF_WIDTH
        if min(centre - RISER_HALF_WIDTH - left_gate, right_gate - centre - RISER_HALF_WIDTH) < MET1_SPACE:
            raise LayoutError(f"{cell.name}: no room for a riser between the gate columns at l = {params.l:g}")
        cell.paint("metal1", centre - RISER_HALF_WIDTH, stripes[index][3] - 0.05,
                   centre + RISER_HALF_WIDTH, plate_bottom + pad_height)
        cell.paint("metal1", centre - half, plate_bottom, centre + half, plate_bottom + pad_height)
        cell.paint("via1", centre - half, plate_bottom, centre + half, plate_bottom + pad_height)
        risers.append(centre)

    # switch row, centred over the mirror row
    bottom_bar = plate_bottom + pad_height + MET1_SPACE + SWITCH_GAP
    width = geometry["diff"][2] - geometry["diff"][0]
    mirror = row.placed.diff
    leftmost = params.ring_width + RING_MARGIN + GATE_BAR_REACH - geometry["diff"][0]
    x = max((mirror[0] + mirror[2] - width) / 2 - geometry["diff"][0], leftmost)
    y = bottom_bar + overhang - min(pad[1] for pad in geometry["bottom_pads"])
    switch = cell.device("XS", NFET, params.switch_w, params.switch_l, nf, x, y)
    diff = switch.diff
    if diff[3] - diff[1] < 2 * column + MET2_SPACE - 1e-9:
        raise LayoutError(f"{cell.name}: switch_w = {params.switch_w:g} leaves no room for two bars "
                          f"of {column:g} um")
    if len(switch.stripes) != nf + 1:
        raise LayoutError(f"{cell.name}: the switch has {len(switch.stripes)} stripes, expected {nf + 1}")

    # sources to the plate, drains to OUT
    sources, drains = [], []
    for index, stripe in enumerate(switch.stripes):
        centre = snap((stripe[0] + stripe[2]) / 2)
        y0 = diff[1] if index % 2 == 0 else diff[3] - column
        cell.paint("via1", centre - half, y0, centre + half, y0 + column)
        (sources if index % 2 == 0 else drains).append(centre)
    left = min(risers + sources) - half
    cell.paint("metal2", left, plate_bottom, max(risers + sources) + half, diff[1] + column)
    cell.port("OUT", "metal2", min(drains) - half, diff[3] - column, max(drains) + half, diff[3])

    # gate pads joined on met1 above and below, linked at both ends
    link_left, link_right = diff[0] - GATE_BAR_REACH, diff[2] + GATE_BAR_REACH
    bars = []
    for pads in (switch.bottom_pads, switch.top_pads):
        for pad in pads:
            matched.viali(cell, pad)
        low = min(pad[1] for pad in pads) - overhang
        high = max(pad[3] for pad in pads) + overhang
        bars.append((low, high))
    cell.paint("metal1", link_left, bars[0][0], link_right, bars[0][1])
    for x0 in (link_left, link_right - GATE_LINK_WIDTH):
        cell.paint("metal1", x0, bars[0][0], x0 + GATE_LINK_WIDTH, bars[1][1])
    cell.port("EN", "metal1", link_left, bars[1][0], link_right, bars[1][1], direction="input")
    return max(link_right, switch.extent[2]), max(bars[1][1], switch.extent[3])


def _label_bar(cell, net, bar):
    cell.port(net, "metal2", bar[0] - matched.PAD_HALF_WIDTH, bar[2],
              bar[1] + matched.PAD_HALF_WIDTH, bar[2] + matched.PAD_HEIGHT)
