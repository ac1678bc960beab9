"""One row of matched fingers in a single kit device, with dummies and a guard ring.

The generator draws every finger of the row as one device with its gate
contacts on top only, or on top and bottom when the gates are contacted at
both ends. KHORIL decides the net of every stripe and every gate: a unit is
two fingers that share a drain stripe, and sources sit between the units.
The dummy fingers at both ends, and any unit given the source net as drain
and gate, have gate, source and drain on the source net, so the sign-off LVS
drops them as shorted. Drains run on met2 bars inside the diffusion height,
gates on met2 bars above the row (and below it, for both ends), and the
source stripes run down on met1.
"""

from dataclasses import dataclass, field

from ..layout import LayoutError, snap

PAD_HEIGHT = 0.32
PAD_HALF_WIDTH = 0.13
VIALI = 0.17
GATE_BAR_GAP = 0.30
GATE_BAR_START = 0.25
MCON_OVERHANG = 0.03
COLUMN_HALF_WIDTH = 0.145
DUMMY_ENCLOSURE = 0.06
# a bottom gate column runs beside the source stripes that go down to the
# source bar, so it keeps the 0.03 um side overlap of its contact and takes
# the 0.06 um overlap above it (met1.4 and met1.5)
BOTTOM_COLUMN_HALF_WIDTH = 0.115
MCON_END_OVERHANG = 0.06
# leaves a run of 0.14 um, the met1 minimum, on a 0.23 um stripe
SOURCE_RUN_INSET = 0.045
MET1_SPACE = 0.14
MET2_SPACE = 0.14


@dataclass
class Row:
    placed: object
    stripe_nets: list
    finger_gates: list
    drain_bars: dict = field(default_factory=dict)
    gate_bars: dict = field(default_factory=dict)
    bottom_gate_bars: dict = field(default_factory=dict)
    top: float = 0.0
    bottom: float = 0.0
    left: float = 0.0
    right: float = 0.0


def contacts(gate_ends):
    """The generator's gate contact options for gates contacted at one end or both."""
    if isinstance(gate_ends, bool) or gate_ends not in (1, 2) or not isinstance(gate_ends, int):
        raise LayoutError(f"gate_ends = {gate_ends!r}: expected 1 or 2")
    return {"topc": 1, "botc": gate_ends - 1}


def straps(nets):
    """Layer, distance out from the outer stripe edge and width of each end strap, inner net first.

    Every gate net but the outermost rises on a met1 strap with a via1 at
    each bar, and the outer nets' met2 bars cross it; the outermost net
    rises on met2 beyond them.
    """
    found, reach = [], MET1_SPACE
    for index in range(nets):
        if index == nets - 1:
            if index:
                reach += MET2_SPACE - MET1_SPACE
            found.append(("metal2", reach, PAD_HEIGHT))
        else:
            found.append(("metal1", reach, 2 * PAD_HALF_WIDTH))
            reach += 2 * PAD_HALF_WIDTH + MET1_SPACE
    return found


def strap_reach(nets):
    """How far the end straps of gates contacted at both ends reach out from the outer stripes."""
    _, reach, width = straps(nets)[-1]
    return reach + width


def bottom_depth(geometry, nets):
    """Height from the bottom of the diffusion down to the lowest bottom gate bar."""
    pad_bottom = min(pad[1] for pad in geometry["bottom_pads"])
    return (geometry["diff"][1] - pad_bottom + GATE_BAR_START + nets * PAD_HEIGHT
            + (nets - 1) * GATE_BAR_GAP)


def plan(units, source, dummies):
    """Stripe nets and finger gates for units given as (drain, gate) pairs."""
    stripes = [source] * (dummies + 1)
    gates = [source] * dummies
    for drain, gate in units:
        stripes += [drain, source]
        gates += [gate, gate]
    stripes += [source] * dummies
    gates += [source] * dummies
    return stripes, gates


def place(cell, instance, model, w, l, units, source, dummies, x, y,
          drain_levels, gate_order, source_to, gate_ends=1):
    """Draw the row with its lower-left reference at (x, y).

    drain_levels maps each drain net to "top" or "bottom"; gate_order lists
    the gate nets from the lowest bar up; source_to is the height down to
    which the source stripes run on met1. With gate_ends 2 every real gate is
    also contacted below the row, on bars in gate_order downwards, and each
    bottom bar is strapped to the top bar of its net at both ends of the row.
    """
    stripes, gates = plan(units, source, dummies)
    placed = cell.device(instance, model, w, l, len(gates), x, y, extra=contacts(gate_ends))
    if len(placed.stripes) != len(stripes) or len(placed.top_pads) != len(gates):
        raise LayoutError(f"{cell.name}: device has {len(placed.stripes)} stripes and "
                          f"{len(placed.top_pads)} gate pads, expected {len(stripes)} and {len(gates)}")
    if gate_ends == 2 and len(placed.bottom_pads) != len(gates):
        raise LayoutError(f"{cell.name}: device has {len(placed.bottom_pads)} bottom gate pads, "
                          f"expected {len(gates)}")
    row = Row(placed, stripes, gates)
    diff = placed.diff

    # sources down to the rail or source bar; beside bottom gate columns the runs are narrower
    inset = SOURCE_RUN_INSET if gate_ends == 2 else 0.0
    for stripe, net in zip(placed.stripes, stripes):
        if net == source:
            cell.paint("metal1", stripe[0] + inset, source_to, stripe[2] - inset, stripe[1] + 0.05)

    # drains on met2 bars inside the diffusion
    for stripe, net in zip(placed.stripes, stripes):
        if net == source:
            continue
        level = drain_levels.get(net)
        if level not in ("top", "bottom"):
            raise LayoutError(f"{cell.name}: no bar level for drain {net}")
        y0 = diff[3] - PAD_HEIGHT if level == "top" else diff[1]
        centre = snap((stripe[0] + stripe[2]) / 2)
        cell.paint("via1", centre - PAD_HALF_WIDTH, y0, centre + PAD_HALF_WIDTH, y0 + PAD_HEIGHT)
        bar = row.drain_bars.setdefault(net, [centre, centre, y0])
        bar[0], bar[1] = min(bar[0], centre), max(bar[1], centre)
    if diff[3] - diff[1] < 2 * PAD_HEIGHT + 0.14 and len(row.drain_bars) > 1:
        raise LayoutError(f"{cell.name}: w = {w} leaves no room for two drain bars")
    for net, bar in row.drain_bars.items():
        cell.paint("metal2", bar[0] - PAD_HALF_WIDTH, bar[2], bar[1] + PAD_HALF_WIDTH, bar[2] + PAD_HEIGHT)

    # dummy gates tied to the source stripes beside them
    pads = placed.top_pads
    pad_top = max(pad[3] for pad in pads)
    for first, last in dummy_runs(gates, source):
        # the block stops short of the first real source stripe, so that stripe
        # takes no second path from the source through the dummy stripes
        left = placed.stripes[first if first == 0 else first + 1][0]
        right = placed.stripes[last if last == len(gates) else last - 1][2]
        if right <= left:
            raise LayoutError(f"{cell.name}: the dummy fingers {first + 1} to {last} inside the row "
                              "have no stripe of their own to tie")
        cell.paint("metal1", left, diff[3] - 0.20, right, diff[3])
        if first > 0:
            left = pads[first][0] - DUMMY_ENCLOSURE
        if last < len(gates):
            right = pads[last - 1][2] + DUMMY_ENCLOSURE
        cell.paint("metal1", left, diff[3] - 0.20, right, pad_top + MCON_OVERHANG)
        for pad in pads[first:last]:
            viali(cell, pad)

    # real gates on met2 bars above the row
    bar_y = {net: pad_top + GATE_BAR_START + index * (PAD_HEIGHT + GATE_BAR_GAP)
             for index, net in enumerate(gate_order)}
    for pad, net in zip(pads, gates):
        if net == source:
            continue
        if net not in bar_y:
            raise LayoutError(f"{cell.name}: gate {net} has no bar")
        centre = snap((pad[0] + pad[2]) / 2)
        viali(cell, pad)
        cell.paint("metal1", centre - COLUMN_HALF_WIDTH, pad[1] - MCON_OVERHANG,
                   centre + COLUMN_HALF_WIDTH, bar_y[net] + PAD_HEIGHT)
        cell.paint("via1", centre - PAD_HALF_WIDTH, bar_y[net], centre + PAD_HALF_WIDTH, bar_y[net] + PAD_HEIGHT)
        bar = row.gate_bars.setdefault(net, [centre, centre, bar_y[net]])
        bar[0], bar[1] = min(bar[0], centre), max(bar[1], centre)
    row.top = max([pad_top] + [y + PAD_HEIGHT for y in bar_y.values()])
    row.left, row.right = placed.extent[0], placed.extent[2]
    row.bottom = placed.extent[1]
    if gate_ends == 2:
        _bottom_gates(cell, row, source, gate_order)
    for net, bar in row.gate_bars.items():
        cell.paint("metal2", bar[0] - PAD_HALF_WIDTH, bar[2], bar[1] + PAD_HALF_WIDTH, bar[2] + PAD_HEIGHT)
    return row


def dummy_runs(gates, source):
    """(first, last) of each run of fingers whose gate is on the source net, last exclusive."""
    runs = []
    for index, net in enumerate(gates):
        if net != source:
            continue
        if runs and runs[-1][1] == index:
            runs[-1] = (runs[-1][0], index + 1)
        else:
            runs.append((index, index + 1))
    return runs


def _bottom_gates(cell, row, source, gate_order):
    """Bottom contacts of the real gates, their met2 bars below the row, and the end straps.

    The bottom pads of every dummy, at the ends or inside the row, stay on
    their own poly, which the top pads tie to the source. The bottom columns run down beside the source stripes, so
    the row must leave room for them as for the risers of a switched mirror.
    """
    placed = row.placed
    pads = placed.bottom_pads
    stripes = placed.stripes
    gates = row.finger_gates
    pad_bottom = min(pad[1] for pad in pads)
    bar_y = {net: pad_bottom - GATE_BAR_START - PAD_HEIGHT - index * (PAD_HEIGHT + GATE_BAR_GAP)
             for index, net in enumerate(gate_order)}
    for index, (pad, net) in enumerate(zip(pads, gates)):
        if net == source:
            continue
        if net not in bar_y:
            raise LayoutError(f"{cell.name}: gate {net} has no bar")
        centre = snap((pad[0] + pad[2]) / 2)
        # stripes index and index + 1 flank gate index; only a source stripe runs on below the row,
        # narrowed, past the column and its via pad
        flanks = [(stripes[side], side > index) for side in (index, index + 1)
                  if row.stripe_nets[side] == source]
        room = min([centre - PAD_HALF_WIDTH - (stripe[2] - SOURCE_RUN_INSET) for stripe, right in flanks if not right]
                   + [(stripe[0] + SOURCE_RUN_INSET) - centre - PAD_HALF_WIDTH for stripe, right in flanks if right]
                   + [MET1_SPACE])
        if room < MET1_SPACE - 1e-9:
            raise LayoutError(f"{cell.name}: no room for a bottom gate column between the stripes "
                              f"({room:.3f} um, met1 spacing {MET1_SPACE} um)")
        viali(cell, pad)
        cell.paint("metal1", centre - BOTTOM_COLUMN_HALF_WIDTH, bar_y[net],
                   centre + BOTTOM_COLUMN_HALF_WIDTH, snap(pad[3] + MCON_END_OVERHANG))
        cell.paint("via1", centre - PAD_HALF_WIDTH, bar_y[net], centre + PAD_HALF_WIDTH, bar_y[net] + PAD_HEIGHT)
        bar = row.bottom_gate_bars.setdefault(net, [centre, centre, bar_y[net]])
        bar[0], bar[1] = min(bar[0], centre), max(bar[1], centre)
    if set(row.bottom_gate_bars) != set(row.gate_bars):
        raise LayoutError(f"{cell.name}: gate nets {sorted(row.gate_bars)} above the row but "
                          f"{sorted(row.bottom_gate_bars)} below it")

    # straps at both ends, nested: inner nets on met1 under the outer nets' met2 bars
    nets = [net for net in gate_order if net in row.gate_bars]
    left_edge, right_edge = stripes[0][0], stripes[-1][2]
    for net, (layer, reach, width) in zip(nets, straps(len(nets))):
        top, bottom = row.gate_bars[net], row.bottom_gate_bars[net]
        for sign, edge in ((-1, left_edge), (1, right_edge)):
            near = edge + sign * reach
            x0, x1 = sorted((near, near + sign * width))
            # the bars, painted PAD_HALF_WIDTH either side of their end centres, reach the strap's far side
            end = x0 + PAD_HALF_WIDTH if sign < 0 else x1 - PAD_HALF_WIDTH
            for bar in (top, bottom):
                bar[0], bar[1] = min(bar[0], end), max(bar[1], end)
            cell.paint(layer, x0, bottom[2], x1, top[2] + PAD_HEIGHT)
            if layer == "metal1":
                for bar in (top, bottom):
                    cell.paint("via1", x0, bar[2], x1, bar[2] + PAD_HEIGHT)
    for bar in row.bottom_gate_bars.values():
        cell.paint("metal2", bar[0] - PAD_HALF_WIDTH, bar[2], bar[1] + PAD_HALF_WIDTH, bar[2] + PAD_HEIGHT)
    reach = strap_reach(len(nets))
    row.left = min(row.left, left_edge - reach)
    row.right = max(row.right, right_edge + reach)
    row.bottom = min(row.bottom, min(bar[2] for bar in row.bottom_gate_bars.values()))


def viali(cell, pad):
    cx, cy = snap((pad[0] + pad[2]) / 2), snap((pad[1] + pad[3]) / 2)
    cell.paint("viali", cx - VIALI / 2, cy - VIALI / 2, cx + VIALI / 2, cy + VIALI / 2)
