from dataclasses import dataclass, replace

from ..layout import Cell, LayoutError, snap
from ..params import RING_WIDTH_MIN_UM, MirrorParams, PairParams, ParameterError, as_dict, length
from ..primitives import families, ring
from . import floor
from .sheet import Block, Instance

PORTS = (("YP", "in"), ("YN", "in"), ("EN_A", "in"), ("EN_B", "in"), ("EN_AN", "in"), ("EN_BN", "in"),
         ("IBIAS", "in"), ("OUTP", "out"), ("OUTN", "out"), ("VSS", "inout"))

# tail A's reference takes all of IBIAS and sets both tails; tail B draws dummies in its place
TAIL = MirrorParams(kind="n", w=12.0, l=0.5, ref_units=1, ratio=43, switch_w=12.29, switch_l=0.15,
                    switch_fingers=14)
CELLS = {
    "drv_pair": ("pair", PairParams(w=9.38, l=0.4, units=8, gate_ends=2, short=True)),
    "drv_tail": ("mirror", TAIL),
    "drv_tailb": ("mirror", replace(TAIL, reference=False)),
    "drv_cancel": ("pair", PairParams(w=19.5, l=0.5, units=2)),
}


def block():
    # leg B has the gates of leg A and crossed drains, drawn with its halves exchanged so that
    # both pairs carry OUTN on the upper drain bar and OUTP on the lower one
    instances = (
        Instance("xpaira", "drv_pair", {"INA": "YP", "INB": "YN", "DA": "OUTN", "DB": "OUTP",
                                        "S": "TAILA", "VSS": "VSS"}),
        Instance("xpairb", "drv_pair", {"INA": "YN", "INB": "YP", "DA": "OUTN", "DB": "OUTP",
                                        "S": "TAILB", "VSS": "VSS"}),
        Instance("xtaila", "drv_tail", {"IN": "IBIAS", "OUT": "TAILA", "EN": "EN_A", "VSS": "VSS"}),
        Instance("xtailb", "drv_tailb", {"IN": "IBIAS", "OUT": "TAILB", "EN": "EN_B", "VSS": "VSS"}),
    )

    # a tail's output device gives gate charge back to IBIAS as it leaves triode, and a channel that
    # forms under IBIAS as the inverted enable falls takes it up again
    for leg in ("A", "B"):
        instances += (Instance(f"xcancel{leg.lower()}", "drv_cancel",
                               {"INA": "IBIAS", "INB": "IBIAS", "DA": f"EN_{leg}N", "DB": f"EN_{leg}N",
                                "S": f"EN_{leg}N", "VSS": "VSS"}),)
    return Block("uwb_driver", PORTS, CELLS, instances)


@dataclass(frozen=True)
class Floor:
    """Layout choices of uwb_driver, in um.

    out_width is the width of the OUTP and OUTN buses, shield_space the space
    from each bus to the VSS shield between them, vss_width that of the VSS straps, pitch the spacing of the via tracks and gap the spacing
    between cells and to the outer ring.
    """

    out_width: float = 0.8
    shield_space: float = 1.5
    vss_width: float = 4.0
    pitch: float = 1.6
    gap: float = 2.0
    ring_width: float = RING_WIDTH_MIN_UM

    def __post_init__(self):
        # one leg's 4 mA on met4 needs 0.59 um at the kit's 6.8 mA/um
        object.__setattr__(self, "out_width", length("out_width", self.out_width, 0.6, 4.0))
        # wider than met4 spacing, so that the fringe to the shield stays small
        object.__setattr__(self, "shield_space", length("shield_space", self.shield_space, 0.5, 4.0))
        object.__setattr__(self, "vss_width", length("vss_width", self.vss_width, 4.0, 10.0))
        # a track holds a 0.9 um via stack beside met3 spacing, and wider tracks overload the drain vias
        object.__setattr__(self, "pitch", length("pitch", self.pitch, 1.2, 2.4))
        object.__setattr__(self, "gap", length("gap", self.gap, 2.0, 10.0))
        object.__setattr__(self, "ring_width", length("ring_width", self.ring_width, RING_WIDTH_MIN_UM, 5.0))

        # the legs sit half a gap from the axis and the tracks half a pitch
        for name, allowed in (("pitch", "1.2 to 2.4"), ("gap", "2 to 10")):
            value = getattr(self, name)
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise ParameterError(f"{name} = {value:g} um: not on a 10 nm step, so its half is "
                                     f"off the grid (allowed range {allowed} um)")


TAIL_MA = 4.0
LEGS = {"a": ("xpaira", "xtaila", "xcancela"), "b": ("xpairb", "xtailb", "xcancelb")}
INSET = floor.VIA_INSET
VIA1_HEIGHT = 0.30
VIA2_HEIGHT = 0.28
VIA3_HEIGHT = 0.32
# two cuts of via2 and of via3 in each stack
STACK_HALF = 0.36
SHIELD_MIN = 0.6
MET4_SPACE = 0.3
CROSS_REACH = 0.8
PLATE_CLEARANCE = 0.02
ROUTE_RISE = 0.8
MET2_SPACE = 0.14
STRIPE = 0.25
STUB = 0.40
STACK = 0.45
SPINE = 0.25
COLLECTOR = 1.0
BUS_SPACE = 0.4
STACK_DROP = 0.2
STACK_SETBACK = 1.0
BRIDGE = 1.0
BRIDGE_OVERLAP = 0.2
LABEL = 1.0


def _middle(box):
    return snap((box[1] + box[3]) / 2)


def _on_bar(x, half, bar, height):
    """A via box of the given height, centred on the bar at track x."""
    middle = (bar[1] + bar[3]) / 2
    return (snap(x - half), snap(middle - height / 2), snap(x + half), snap(middle + height / 2))


def _pad_edge(bar, side):
    """Lower (-1) or upper (1) edge of the met3 pad of a via2 on the bar."""
    return snap(_middle(bar) + side * (VIA2_HEIGHT / 2 + INSET))


def _size(cell):
    return cell.extent[2] - cell.extent[0], cell.extent[3] - cell.extent[1]


class _Floorplan:
    """The placed cells of one driver layout and the nets of their pins."""

    def __init__(self, top, design, placed, axis, right):
        self.top, self.design, self.placed = top, design, placed
        self.axis, self.right = axis, right
        self.pins = {instance.name: instance.pins for instance in design.instances}

    def net(self, instance, pin):
        return self.pins[instance][pin]

    def bar(self, instance, pin):
        return self.placed[instance].port(pin)[1]

    def fail(self, text):
        raise LayoutError(f"{self.design.name}: {text}")


def layout(params=None, build_dir="build"):
    """Build every cell of the driver and lay the block out; returns the cell and its current loads."""
    params = params or Floor()
    design = block()
    drawn = {name: families.layout(family, name, sizes, build_dir) for name, (family, sizes) in design.cells.items()}
    cells = {instance.name: drawn[instance.cell] for instance in design.instances}
    for first, second in zip(LEGS["a"], LEGS["b"]):
        if cells[first].extent != cells[second].extent:
            raise LayoutError(f"{design.name}: {first} and {second} differ in size, so leg B "
                              "cannot be leg A mirrored")
    for cell in drawn.values():
        cell.write()

    # rows from the bottom: cancel devices, tail B, tail A, the pairs
    top = Cell(design.name, build_dir, order=tuple(port for port, _ in design.ports))
    gap, rw = params.gap, params.ring_width
    pair, tail, cancel = (cells[name] for name in LEGS["a"])
    half = max(_size(tail)[0] / 2, _size(pair)[0] + gap / 2, _size(cancel)[0] + gap / 2)
    axis = snap(rw + gap + half)
    rows = {"cancel": rw + gap}
    rows["tailb"] = rows["cancel"] + _size(cancel)[1] + gap
    rows["taila"] = rows["tailb"] + _size(tail)[1] + gap
    rows["pair"] = rows["taila"] + _size(tail)[1] + gap
    placed = {}
    for leg, flip in (("a", False), ("b", True)):
        pair_name, tail_name, cancel_name = LEGS[leg]
        for name, y in ((pair_name, rows["pair"]), (cancel_name, rows["cancel"])):
            x = axis + gap / 2 if flip else axis - gap / 2 - _size(cells[name])[0]
            placed[name] = floor.place(top, name, cells[name], x, y, flip)
        placed[tail_name] = floor.place(top, tail_name, cells[tail_name], axis - _size(tail)[0] / 2,
                                        rows["tail" + leg], flip)
    plan = _Floorplan(top, design, placed, axis, snap(2 * axis))

    loads, shield = _outputs(plan, params)
    tail_loads, crossing = _tails(plan, params, rows["pair"] - gap / 2)
    loads += tail_loads + _ground(plan, params, crossing, shield)
    _reference(plan)
    _cancel(plan, params)
    _inputs(plan)

    # outer ring, tied to the ring of every cell on met1
    ring.draw(top, (rw, rw, plan.right - rw, snap(top.extent[3] + gap)), rw, "p")
    for subcell in placed.values():
        box = subcell.extent
        middle = (box[1] + box[3]) / 2
        if box[0] < axis:
            top.paint("metal1", 0, middle - BRIDGE / 2, box[0] + BRIDGE_OVERLAP, middle + BRIDGE / 2)
        if box[2] > axis:
            top.paint("metal1", box[2] - BRIDGE_OVERLAP, middle - BRIDGE / 2, plan.right, middle + BRIDGE / 2)

    missing = set(top.order) - set(top.ports)
    if missing:
        plan.fail(f"ports {sorted(missing)} have no label")

    # every member shares the outer ring
    members = [{"instance": name, "cell": subcell.cell.name, "extent": list(subcell.extent),
                "flip": subcell.flip} for name, subcell in placed.items()]
    top.record = {"family": "block", "params": as_dict(params), "members": members,
                  "groups": [{"name": "outer ring", "members": list(placed), "ring_width": rw}]}
    return top, floor.check_loads(design.name, loads)


def _outputs(plan, params):
    """Via stacks from each drain bar to a met4 bus right above it, with a VSS shield between the
    two buses; returns the loads and the shield."""
    top = plan.top
    levels = {}
    for pin in ("DA", "DB"):
        nets = {plan.net(name, pin) for name in (LEGS["a"][0], LEGS["b"][0])}
        bars = {plan.bar(name, pin)[1:4:2] for name in (LEGS["a"][0], LEGS["b"][0])}
        if len(nets) != 1 or len(bars) != 1:
            plan.fail(f"the {pin} bars of the pairs are not one output at one height")
        levels[nets.pop()] = _middle(plan.bar(LEGS["a"][0], pin))
    if len(levels) != 2:
        plan.fail("the pairs do not drive two outputs")

    # buses centred on the drain bars, the shield centred between them
    half = params.out_width / 2
    (low_net, low), (_, high) = sorted(levels.items(), key=lambda item: item[1])
    shield = (snap(low + half + params.shield_space), snap(high - half - params.shield_space))
    if shield[1] - shield[0] < SHIELD_MIN - 1e-9:
        plan.fail(f"the drain bars are {high - low:g} um apart, too close for two buses of "
                  f"{params.out_width:g} um and a shield between them")

    loads, left = [], plan.right
    for pair_name in (LEGS["a"][0], LEGS["b"][0]):
        for pin in ("DA", "DB"):
            drain, output = plan.bar(pair_name, pin), plan.net(pair_name, pin)
            # the lower bar keeps off the tracks of the tail stubs below it
            found = floor.tracks(plan.axis, params.pitch, drain[0], drain[2], STACK_HALF + INSET)
            stacks = [x for index, x in found if output != low_net or floor.mirrored(index) % 2 == 1]
            if not stacks:
                plan.fail(f"no via stack fits on the {pin} bar of {pair_name}")
            via2 = via3 = 0
            for x in stacks:
                via2 += floor.via(top, "via2", _on_bar(x, STACK_HALF, drain, VIA2_HEIGHT))
                via3 += floor.via(top, "via3", _on_bar(x, STACK_HALF, drain, VIA3_HEIGHT))
            left = min(left, min(stacks) - STACK_HALF - INSET)
            run = floor.longest_run(drain[0], drain[2], stacks)
            item = f"{output} bar of {pair_name}"
            loads += [floor.Load(f"{item} between stacks", "metal2", TAIL_MA * run / (drain[2] - drain[0]),
                                 drain[3] - drain[1]),
                      floor.Load(item, "via2", TAIL_MA, via2), floor.Load(item, "via3", TAIL_MA, via3)]

    if left < params.ring_width + params.vss_width + MET4_SPACE:
        plan.fail(f"the output buses start at x = {left:g} um, over the VSS strap")
    for output, middle in levels.items():
        box = (left, snap(middle - half), plan.right, snap(middle + half))
        top.paint("metal4", *box)
        top.port(output, "metal4", plan.right - LABEL, box[1], plan.right, box[3], direction="output")
        loads.append(floor.Load(f"{output} bus", "metal4", TAIL_MA, params.out_width))
    return loads, shield


def _tails(plan, params, collector_middle):
    """Each pair's source bar to its tail's switch drains on met3; returns the loads and the
    tracks of leg B that cross tail A."""
    top = plan.top
    collector = (snap(collector_middle - COLLECTOR / 2), snap(collector_middle + COLLECTOR / 2))
    loads, crossing = [], []
    for leg in "ab":
        pair_name, tail_name, _ = LEGS[leg]
        tail_net = plan.net(pair_name, "S")
        if tail_net != plan.net(tail_name, "OUT"):
            plan.fail(f"{pair_name} source and {tail_name} output are on different nets")
        source, drains = plan.bar(pair_name, "S"), plan.bar(tail_name, "OUT")

        # stubs from the source bar down into the collector, on the tracks of the upper drain bar
        found = [(index, x) for index, x in floor.tracks(plan.axis, params.pitch, source[0], source[2],
                                                          STUB + INSET)
                 if floor.mirrored(index) % 2 == 0]
        via1 = via2 = drop_via2 = 0
        for index, x in found:
            via1 += floor.via(top, "via1", _on_bar(x, STUB - INSET, source, VIA1_HEIGHT))
            via2 += floor.via(top, "via2", _on_bar(x, STUB - INSET, source, VIA2_HEIGHT))
            top.paint("metal3", x - STUB, collector[0], x + STUB, _pad_edge(source, 1))

        # drops on the same tracks over the leg's own half of the switch's drain bar, which is as
        # tall as its via1 columns, so each drop fills it with cuts
        drops = []
        for index, x in floor.tracks(plan.axis, params.pitch, drains[0], drains[2], STUB + INSET):
            if floor.mirrored(index) % 2 or (x < plan.axis) != (leg == "a"):
                continue
            drop_via2 += floor.via(top, "via2", (x - STUB + INSET, drains[1] + INSET,
                                                 x + STUB - INSET, drains[3] - INSET))
            top.paint("metal3", x - STUB, drains[1], x + STUB, collector[1])
            drops.append(x)
            if leg == "b":
                crossing.append(index)
        if not drops or not found:
            plan.fail(f"no track joins {pair_name} to {tail_name}")
        stubs = [x for _, x in found]
        top.paint("metal3", min(stubs + drops) - STUB, collector[0], max(stubs + drops) + STUB, collector[1])
        # the benches probe the tail node by its schematic name
        top.label(tail_net, "metal3", min(stubs) - STUB, collector[0], min(stubs) + STUB, collector[1])

        run = floor.longest_run(source[0], source[2], stubs)
        loads += [floor.Load(f"{tail_net} source bar between stubs", "metal1",
                             TAIL_MA * run / (source[2] - source[0]), source[3] - source[1]),
                  floor.Load(f"{tail_net} stubs", "via1", TAIL_MA, via1),
                  floor.Load(f"{tail_net} stubs", "via2", TAIL_MA, via2),
                  floor.Load(f"{tail_net} stubs", "metal3", TAIL_MA, 2 * STUB * len(stubs)),
                  floor.Load(f"{tail_net} collector", "metal3", TAIL_MA, COLLECTOR),
                  floor.Load(f"{tail_net} drops", "metal3", TAIL_MA, 2 * STUB * len(drops)),
                  floor.Load(f"{tail_net} drops", "via2", TAIL_MA, drop_via2)]
    return loads, crossing


def _ground(plan, params, crossing, shield):
    """Via stacks from each tail's lower ring side to a met4 strap; the straps join at both ends,
    and the left one rises to the shield between the outputs."""
    top, rw = plan.top, params.ring_width
    loads, straps = [], {}
    for leg in "ab":
        tail_name = LEGS[leg][1]
        side = plan.bar(tail_name, "VSS")
        # the spine takes the two tracks beside the axis, and leg B's drops cross tail A
        blocked = {-1, 0} | (set(crossing) if leg == "a" else set())
        taps, cuts = [], [0, 0, 0]
        for index, x in floor.tracks(plan.axis, params.pitch, side[0] + STACK_SETBACK,
                                     side[2] - STACK_SETBACK, STACK):
            if index in blocked:
                continue
            box = floor.grow((x - STACK, side[1] - STACK_DROP, x + STACK, side[3]), -INSET)
            cuts = [total + added for total, added in zip(cuts, floor.stack(top, 1, 4, box))]
            taps.append(x)
        bottom = snap(side[1] - STACK_DROP)
        straps[leg] = (rw, bottom, plan.right - rw, snap(bottom + params.vss_width))

        run = floor.longest_run(side[0], side[2], taps)
        item = f"{tail_name} stacks"
        loads += [floor.Load(f"{tail_name} ring between stacks", "metal1",
                             TAIL_MA * run / (side[2] - side[0]), side[3] - side[1]),
                  floor.Load(item, "via1", TAIL_MA, cuts[0]), floor.Load(item, "via2", TAIL_MA, cuts[1]),
                  floor.Load(item, "via3", TAIL_MA, cuts[2]),
                  floor.Load(f"VSS strap over {tail_name}", "metal4", TAIL_MA, params.vss_width)]

    top.paint("metal4", *straps["a"])
    top.port("VSS", "metal4", *straps["b"], use="ground")
    for x0 in (rw, plan.right - rw - params.vss_width):
        top.paint("metal4", x0, straps["b"][1], x0 + params.vss_width, straps["a"][3])
    top.paint("metal4", rw, straps["a"][3], rw + params.vss_width, shield[1])
    top.paint("metal4", rw, shield[0], plan.right, shield[1])
    loads.append(floor.Load("VSS straps between the tails", "metal4", TAIL_MA, params.vss_width))
    return loads


def _reference(plan):
    """IBIAS on a met3 spine along the axis, from tail A's reference to the cancel gates."""
    top, axis = plan.top, plan.axis
    reference = plan.net("xtaila", "IN")
    cancels = (LEGS["a"][2], LEGS["b"][2])
    if {plan.net(name, pin) for name in cancels for pin in ("INA", "INB")} != {reference}:
        plan.fail("the cancel gates are not on the tail reference")

    top.port(reference, "metal3", axis - SPINE, 0, axis + SPINE, LABEL, direction="input")
    top.paint("metal3", axis - SPINE, 0, axis + SPINE, _pad_edge(plan.bar("xtaila", "IN"), 1))
    # the via's met2 pad hangs below the gate bar, so it keeps the wide-metal space to the switch plate
    for tail_name in (LEGS["a"][1], LEGS["b"][1]):
        bar = plan.bar(tail_name, "IN")
        ceiling = snap(bar[3] - INSET + PLATE_CLEARANCE)
        floor.via(top, "via2", (axis - SPINE + INSET, snap(ceiling - VIA2_HEIGHT), axis + SPINE - INSET, ceiling))

    # both gate bars of both cancel cells joined on met2 across the axis
    gates = [plan.bar(name, pin) for name in cancels for pin in ("INA", "INB")]
    join = (snap(min(gates[0][2], gates[1][2]) - 1.0), min(box[1] for box in gates),
            snap(max(gates[2][0], gates[3][0]) + 1.0), max(box[3] for box in gates))
    top.paint("metal2", *join)
    floor.via(top, "via2", _on_bar(axis, SPINE - INSET, join, VIA2_HEIGHT))


def _cancel(plan, params):
    """Source and drains of each cancel cell on one net, labelled on a met3 stripe."""
    top = plan.top
    for cancel_name in (LEGS["a"][2], LEGS["b"][2]):
        upper, lower, source = (plan.bar(cancel_name, pin) for pin in ("DA", "DB", "S"))
        if len({plan.net(cancel_name, pin) for pin in ("DA", "DB", "S")}) != 1:
            plan.fail(f"{cancel_name} drains and source are on more than one net")
        found = floor.tracks(plan.axis, params.pitch, max(upper[0], lower[0], source[0]),
                             min(upper[2], lower[2], source[2]), STUB + INSET)
        found = [x for index, x in found if floor.mirrored(index) % 2 == 0]
        if not found:
            plan.fail(f"no track joins the drains of {cancel_name}")
        for x in found:
            floor.via(top, "via1", _on_bar(x, STUB - INSET, source, VIA1_HEIGHT))
            top.paint("metal2", x - STUB, source[1], x + STUB, _pad_edge(lower, 1))
            for drain in lower, upper:
                floor.via(top, "via2", _on_bar(x, STRIPE - INSET, drain, VIA2_HEIGHT))
            top.paint("metal3", x - STRIPE, _pad_edge(lower, -1), x + STRIPE, _pad_edge(upper, 1))
        x = found[0]
        top.port(plan.net(cancel_name, "DA"), "metal3", x - STRIPE, _pad_edge(lower, -1), x + STRIPE,
                 _pad_edge(upper, 1), direction="input")


def _inputs(plan):
    """Gate bars of the legs joined across the axis, where YP and YN cross; enables on the switch
    gate bars."""
    top, axis = plan.top, plan.axis
    left, right = LEGS["a"][0], LEGS["b"][0]
    bars = {pin: (plan.bar(left, pin), plan.bar(right, pin)) for pin in ("INA", "INB")}
    if any(a[1:4:2] != b[1:4:2] for a, b in bars.values()):
        plan.fail("the gate bars of the pairs are not at one height")
    low, high = bars["INA"], bars["INB"]
    rising, falling = plan.net(left, "INA"), plan.net(left, "INB")
    if (plan.net(right, "INB"), plan.net(right, "INA")) != (rising, falling):
        plan.fail("the pairs do not take their gates crossed")

    # the bars end on the pairs' met2 end straps, so each net leaves its bar on met3 before a
    # strap of the other net: the lower one rises over both bars, and the upper one drops down
    # the axis on met2 and hops over the right pair's strap
    start, end = high[0][2], high[1][0]
    hop = snap(end - CROSS_REACH)
    if hop - SPINE - plan.axis < CROSS_REACH / 2 or plan.axis - SPINE - start < MET2_SPACE:
        plan.fail(f"the gap between the pairs' gate straps ({end - start:g} um) has no room for the crossing")
    half = STRIPE - INSET
    route = snap(high[0][3] + ROUTE_RISE)
    climb = snap(low[0][2] - STRIPE)
    land = snap(low[1][0] + STRIPE + CROSS_REACH + 2 * STRIPE)
    floor.via(top, "via2", _on_bar(climb, half, low[0], VIA2_HEIGHT))
    floor.via(top, "via2", _on_bar(land, half, high[1], VIA2_HEIGHT))
    top.paint("metal3", climb - STRIPE, _pad_edge(low[0], -1), climb + STRIPE, route + STRIPE)
    top.paint("metal3", climb - STRIPE, route - STRIPE, land + STRIPE, route + STRIPE)
    top.paint("metal3", land - STRIPE, _pad_edge(high[1], -1), land + STRIPE, route + STRIPE)

    drop = snap(low[1][0] + STRIPE)
    top.paint("metal2", start, high[0][1], plan.axis + SPINE, high[0][3])
    top.paint("metal2", plan.axis - SPINE, low[1][1], plan.axis + SPINE, high[0][3])
    top.paint("metal2", plan.axis - SPINE, low[1][1], hop + STRIPE, low[1][3])
    floor.via(top, "via2", _on_bar(hop, half, low[1], VIA2_HEIGHT))
    floor.via(top, "via2", _on_bar(drop, half, low[1], VIA2_HEIGHT))
    top.paint("metal3", hop - STRIPE, _pad_edge(low[1], -1), drop + STRIPE, _pad_edge(low[1], 1))
    top.port(rising, "metal2", low[0][2] - LABEL, low[0][1], low[0][2], low[0][3], direction="input")
    top.port(falling, "metal2", high[0][2] - LABEL, high[0][1], high[0][2], high[0][3], direction="input")

    for tail_name in (LEGS["a"][1], LEGS["b"][1]):
        layer, box = plan.placed[tail_name].port("EN")
        top.port(plan.net(tail_name, "EN"), layer, *box, direction="input")
