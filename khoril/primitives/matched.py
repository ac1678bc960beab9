"""One row of matched fingers in a single kit device, with dummies and a guard ring.

The generator draws every finger of the row as one device with its gate
contacts on top only. KHORIL decides the net of every stripe and every gate:
a unit is two fingers that share a drain stripe, sources sit between the
units, and the dummy fingers at both ends, and any unit given the source net as
drain and gate, have gate, source and drain on the source net, so the sign-off
LVS drops them as shorted. Drains run on met2
bars inside the diffusion height, gates on met2 bars above the row, and the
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


@dataclass
class Row:
    placed: object
    stripe_nets: list
    finger_gates: list
    drain_bars: dict = field(default_factory=dict)
    gate_bars: dict = field(default_factory=dict)
    top: float = 0.0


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
          drain_levels, gate_order, source_to):
    """Draw the row with its lower-left reference at (x, y).

    drain_levels maps each drain net to "top" or "bottom"; gate_order lists
    the gate nets from the lowest bar up; source_to is the height down to
    which the source stripes run on met1.
    """
    stripes, gates = plan(units, source, dummies)
    placed = cell.device(instance, model, w, l, len(gates), x, y, extra={"topc": 1, "botc": 0})
    if len(placed.stripes) != len(stripes) or len(placed.top_pads) != len(gates):
        raise LayoutError(f"{cell.name}: device has {len(placed.stripes)} stripes and "
                          f"{len(placed.top_pads)} gate pads, expected {len(stripes)} and {len(gates)}")
    row = Row(placed, stripes, gates)
    diff = placed.diff

    # sources down to the rail or source bar
    for stripe, net in zip(placed.stripes, stripes):
        if net == source:
            cell.paint("metal1", stripe[0], source_to, stripe[2], stripe[1] + 0.05)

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
    for net, bar in row.gate_bars.items():
        cell.paint("metal2", bar[0] - PAD_HALF_WIDTH, bar[2], bar[1] + PAD_HALF_WIDTH, bar[2] + PAD_HEIGHT)
    row.top = max([pad_top] + [y + PAD_HEIGHT for y in bar_y.values()])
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


def viali(cell, pad):
    cx, cy = snap((pad[0] + pad[2]) / 2), snap((pad[1] + pad[3]) / 2)
    cell.paint("viali", cx - VIALI / 2, cy - VIALI / 2, cx + VIALI / 2, cy + VIALI / 2)
