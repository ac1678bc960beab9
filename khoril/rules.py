import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from .params import ParameterError
from .primitives import capcc, sweep
from .primitives.families import FAMILIES

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "met3": (70, 20),
          "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
          "capm": (89, 44)}
LOGIC = ("inv", "nand2", "nand3", "dly")
MATCHED = ("mirror", "pair")
NEEDED = {"logic": ("diff", "poly"), "ring": ("licon", "li", "mcon", "met1"),
          "matched": ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2"),
          "capcc": ("met3", "capm", "via3", "met4", "via4", "met5"),
          "resarr": ("poly", "polyres", "licon", "li", "mcon", "met1"),
          "pnparr": ("nwell", "diff", "licon", "li", "mcon", "met1")}
CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via", "met2")

# label datatypes of the drawing layers
LABEL_DATATYPES = (5, 16)

# widths may lose one 5 nm grid step where a ring edge was snapped
GRID_TOLERANCE_UM = 0.005
PROBE_OFFSET_UM = 0.01


class Miss(Exception):
    pass


def default_cells():
    """Every sweep cell, then every block that has a layout."""
    from .blocks import layouts

    return [cell for _, cell, _ in sweep.cells()] + sorted(layouts())


def load_record(cell, build_dir="build"):
    path = Path(build_dir) / "cells" / f"{cell}.json"
    if not path.is_file():
        raise Miss(f"no build record at {path}; build the cell with python3 -m khoril.build")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Miss(f"build record {path} cannot be read: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("params"), dict):
        raise Miss(f"build record {path} holds no family and params")
    if record.get("cell") != cell:
        raise Miss(f"build record {path} is for cell {record.get('cell')!r}")
    return path, record


def read_record(cell, build_dir="build"):
    """Family and sizes of a built cell, from the record its build left."""
    path, record = load_record(cell, build_dir)
    family = record.get("family")
    if family not in FAMILIES:
        raise Miss(f"build record {path} names unknown family {family!r}")
    try:
        params = FAMILIES[family].params(**record["params"])
    except (ParameterError, TypeError) as error:
        raise Miss(f"build record {path} has bad sizes: {error}") from None
    return family, params


class Shapes:
    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise Miss(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise Miss(f"klayout cannot read {path.name}: {str(error).splitlines()[0]}") from None
        tops = self.layout.top_cells()
        if not tops:
            raise Miss(f"{path} has no top cell")
        if len(tops) > 1:
            raise Miss(f"{path} has {len(tops)} top cells ({', '.join(top.name for top in tops)})")
        self.top = tops[0]
        if self.top.name != cell:
            raise Miss(f"{path} has top cell {self.top.name}, expected {cell}")
        self.dbu = self.layout.dbu

    @classmethod
    def of(cls, layout):
        shapes = cls.__new__(cls)
        shapes.layout, shapes.top, shapes.dbu = layout, layout.top_cell(), layout.dbu
        return shapes

    def index(self, name):
        return self.layout.find_layer(*LAYERS[name])

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def require(self, names):
        missing = [name for name in names if self.region(name).is_empty()]
        if missing:
            raise Miss("no shapes on " + ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}"
                                                   for name in missing))

    def gates(self):
        return (self.region("diff") & self.region("poly")).merged()

    def bodies(self):
        return (self.region("poly") & self.region("polyres")).merged()

    def emitters(self):
        return (self.region("diff") & self.region("nwell")).merged()

    def flatten(self):
        # a net inside a subcell has the same id in every instance of it, so the
        # connectivity checks work on the flattened cell
        self.layout.flatten(self.top.cell_index(), -1, True)

    def labels(self, text):
        """Points of every label with this text, with the drawing layer it names."""
        drawing = {number: name for name, (number, datatype) in LAYERS.items() if datatype == 20}
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype not in LABEL_DATATYPES or info.layer not in drawing:
                continue
            for item in self.top.begin_shapes_rec(index):
                shape = item.shape()
                if shape.is_text() and shape.text.string == text:
                    found.append((drawing[info.layer], item.trans() * shape.text.trans.disp.to_p()))
        return found

    def clipped(self, box):
        """The shapes inside box (x0, y0, x1, y1 in um), as a cell of their own."""
        index = self.layout.clip(self.top.cell_index(), db.DBox(*box).to_itype(self.dbu))
        layout = db.Layout()
        layout.dbu = self.dbu
        layout.create_cell(self.top.name).copy_tree(self.layout.cell(index))
        self.layout.prune_cell(index, -1)
        return Shapes.of(layout)

    def to_dbu(self, value):
        return round(value / self.dbu)

    def to_um(self, value):
        return round(value * self.dbu, 3)


def _narrowest(region, limit):
    pairs = region.width_check(limit)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each())


def _inner_point(polygon):
    """A point inside the polygon, halfway up its largest trapezoid."""
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    box = piece.bbox()
    y = box.center().y
    cut = (db.Region(piece) & db.Region(db.Box(box.left, y - 1, box.right, y + 1))).bbox()
    return db.Point(cut.center().x, y)


def enclosing_ring(shapes, devices=None, noun="gate", outermost=False):
    """The smallest tap ring that holds every device in one hole, or the largest if outermost.

    A tap grid of abutted units has a hole per unit, so it never counts as the
    ring around all of them.
    """
    tap = shapes.region("tap").merged()
    if tap.is_empty():
        raise Miss("no closed tap ring (no tap shapes)")
    closed = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not closed:
        raise Miss("no closed tap ring (no tap polygon has a hole)")

    devices = shapes.gates() if devices is None else devices
    outside = {}
    for polygon in closed:
        ring = db.Region(polygon)
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            outside[(devices - inside).count(), inside.area()] = ring
    sign = -1 if outermost else 1
    (stray, _), ring = min(outside.items(), key=lambda item: (item[0][0], sign * item[0][1]))
    if stray:
        raise Miss(f"no closed tap ring encloses every {noun} ({stray} of {devices.count()} outside)")
    return ring


def check_ring(shapes, ring_width, devices=None, noun="gate"):
    """Return the narrowest tap width of the ring that encloses every device (gates by default)."""
    return measure_ring(shapes, enclosing_ring(shapes, devices, noun), ring_width)


def measure_ring(shapes, ring, ring_width):
    # the largest distance across the ring bounds every width worth measuring
    box = ring.bbox()
    reach = max(box.width(), box.height()) + 1
    limit = shapes.to_dbu(ring_width - GRID_TOLERANCE_UM)
    problems = []
    width = _narrowest(ring, reach)
    if width is None:
        raise Miss("tap ring width cannot be measured")
    if width < limit:
        problems.append(f"ring tap is {shapes.to_um(width):g} um wide at its narrowest, "
                        f"below ring_width {ring_width:g} um")
    edges = {"left": db.Box(box.left, box.bottom, box.left + limit, box.top),
             "right": db.Box(box.right - limit, box.bottom, box.right, box.top),
             "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + limit),
             "top": db.Box(box.left, box.top - limit, box.right, box.top)}
    for name in ("licon", "mcon"):
        contacts = shapes.region(name) & ring
        bare = [side for side, edge in edges.items() if (contacts & db.Region(edge)).is_empty()]
        if bare:
            problems.append(f"ring has no {name} on its {', '.join(bare)} side")
    for name in ("li", "met1"):
        strap = shapes.region(name).merged()
        bare = ring - strap
        if not bare.is_empty():
            problems.append(f"ring {name} leaves {bare.area() * shapes.dbu ** 2:.3f} um2 "
                            "of the tap uncovered")
        narrowest = _narrowest(strap & ring, reach)
        if narrowest is not None and narrowest < limit:
            problems.append(f"ring {name} is {shapes.to_um(narrowest):g} um wide at its narrowest, "
                            f"below ring_width {ring_width:g} um")
    if problems:
        raise Miss("; ".join(problems))
    return shapes.to_um(width)


class Nets:
    """Connectivity of the flattened cell, probed by layer and point.

    derived maps a new layer name to a function of the drawn layers, and
    links lists the pairs of layers that connect where they overlap.
    """

    def __init__(self, shapes, names, derived, links):
        shapes.flatten()
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(shapes.layout, shapes.top, []))
        self.layers = {}
        for name in names:
            index = shapes.index(name)
            if index is None:
                raise Miss(f"no {name} layer for the connectivity")
            self.layers[name] = self.extractor.make_layer(index, name)
        for name, make in derived.items():
            self.layers[name] = make(self.layers)
            self.extractor.register(self.layers[name], name)

        for name in dict.fromkeys(name for link in links for name in link):
            self.extractor.connect(self.layers[name])
        for lower, upper in links:
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()

    def at(self, name, point):
        net = self.extractor.probe_net(self.layers[name], point)
        if net is None:
            return None
        return net.circuit().name, net.cluster_id


def _matched_nets(shapes):
    links = [("source_drain", "licon")] + list(zip(CONDUCTORS, CONDUCTORS[1:]))
    return Nets(shapes, ("diff",) + CONDUCTORS,
                {"source_drain": lambda layers: layers["diff"] - layers["poly"]}, links)


def _row(region, expected, what, counts):
    """The polygons of region sorted along x, refused unless there are exactly expected in one row."""
    members = sorted(region.each(), key=lambda polygon: polygon.bbox().left)
    if len(members) != expected:
        raise Miss(f"{len(members)} {what} in the row, expected {expected} ({counts})")
    first = members[0].bbox()
    if any(member.bbox().bottom >= first.top or member.bbox().top <= first.bottom for member in members):
        raise Miss(f"the {what} are not in one row")
    return members


def split_rows(gates):
    """The gates of the lowest row, and the rest."""
    lowest = min((polygon.bbox() for polygon in gates.each()), key=lambda box: box.bottom)
    band = db.Region(db.Box(-(1 << 30), lowest.bottom, 1 << 30, lowest.top))
    return gates.interacting(band), gates.not_interacting(band)


def check_dummies(shapes, units, dummies, gates=None, what="gates", inner=()):
    """Dummies at both ends of the row, and at the gate positions in inner (counted from 1).

    An inner dummy must also sit on the net of the end dummies, the rail.
    """
    gates = _row(shapes.gates() if gates is None else gates, 2 * units + 2 * dummies, what,
                 f"{units} units of two fingers and dummies {dummies} + {dummies}")

    nets = _matched_nets(shapes)
    offset = shapes.to_dbu(PROBE_OFFSET_UM)
    problems = []
    end_nets, inner_nets = set(), {}
    for position, gate in enumerate(gates, start=1):
        box = gate.bbox()
        y = box.center().y
        found = {nets.at("poly", db.Point(box.center().x, y)),
                 nets.at("source_drain", db.Point(box.left - offset, y)),
                 nets.at("source_drain", db.Point(box.right + offset, y))}
        tied = len(found) == 1 and None not in found
        end = position <= dummies or position > len(gates) - dummies
        where = f"gate {position} of {len(gates)} at x = {shapes.to_um(box.center().x):g} um"
        if (end or position in inner) and not tied:
            problems.append(f"{where} is not a dummy (gate and both sides not on one net)")
        elif end:
            end_nets |= found
        elif position in inner:
            inner_nets[where] = found.pop()
        elif tied:
            problems.append(f"{where} is tied as a dummy inside the row")
    for where, net in inner_nets.items():
        if end_nets and net not in end_nets:
            problems.append(f"{where} is a dummy on another net than the end dummies")
    if problems:
        raise Miss("; ".join(problems))


def reference_dummies(params, flipped=False):
    """Gate positions, counted from 1 in the mirror row, of a reference drawn as dummies; none for a diode.

    A cell placed mirrored has its odd output unit on the left, so its positions are mirrored too.
    """
    if params.reference:
        return ()
    # the output units split around the reference, an odd one on the right
    first = params.dummies + 2 * (params.out_units // 2) + 1
    positions = range(first, first + 2 * params.ref_units)
    if flipped:
        total = 2 * (params.ref_units + params.out_units + params.dummies)
        positions = sorted(total + 1 - position for position in positions)
    return tuple(positions)


def check_gate_ends(shapes, units, dummies):
    """Return the number of real gates, each contacted at both ends with the two contacts joined on metal.

    A contact is a licon on the gate's own poly finger beyond the diffusion.
    The poly joins a gate's two ends anyway, so the contacts are traced with
    the poly left out; a contact that reaches no metal, or metal that does not
    meet the other end's, fails.
    """
    gates = _row(shapes.gates(), 2 * units + 2 * dummies, "gates",
                 f"{units} units of two fingers and dummies {dummies} + {dummies}")
    poly = shapes.region("poly").merged()
    licon = shapes.region("licon").merged()
    links = [("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
    nets = Nets(shapes, ("licon", "li", "mcon", "met1", "via", "met2"), {}, links)
    far = 1 << 30
    problems = []
    real = gates[dummies:len(gates) - dummies]
    for position, gate in enumerate(real, start=dummies + 1):
        box = gate.bbox()
        finger = poly.interacting(db.Region(gate)) & db.Region(db.Box(box.left, -far, box.right, far))
        found = licon.interacting(finger)
        ends = {"top": [contact for contact in found.each() if contact.bbox().bottom >= box.top],
                "bottom": [contact for contact in found.each() if contact.bbox().top <= box.bottom]}
        where = f"gate {position} of {len(gates)} at x = {shapes.to_um(box.center().x):g} um"
        bare = [end for end, contacts in ends.items() if not contacts]
        if bare:
            problems.append(f"{where} has no contact at its {' and '.join(bare)} end"
                            f"{'s' * (len(bare) > 1)}")
            continue
        top, bottom = ({nets.at("licon", _inner_point(contact)) for contact in ends[end]} - {None}
                       for end in ("top", "bottom"))
        if not top & bottom:
            problems.append(f"{where} has its top and bottom contacts not joined on metal")
    if problems:
        raise Miss("; ".join(problems))
    return len(real)


def check_resistors(shapes, units, dummies, ring):
    bodies = _row(shapes.bodies(), 2 * units + 2 * dummies, "resistor bodies",
                  f"{units} A and {units} B units, dummies {dummies} + {dummies}")

    heads = (shapes.region("poly") - shapes.region("polyres")).merged()
    links = [("tap", "licon"), ("heads", "licon"), ("licon", "li"), ("li", "mcon"),
             ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
    nets = Nets(shapes, ("tap", "poly", "polyres", "licon", "li", "mcon", "met1", "via", "met2"),
                {"heads": lambda layers: layers["poly"] - layers["polyres"]}, links)
    problems = []
    guard = None
    if ring is None:
        problems.append("the dummy ties cannot be checked without a closed tap ring")
    else:
        guard = nets.at("tap", _inner_point(next(ring.each())))

    offset = shapes.to_dbu(PROBE_OFFSET_UM)
    for position, body in enumerate(bodies, start=1):
        where = (f"resistor body {position} of {len(bodies)} "
                 f"at x = {shapes.to_um(body.bbox().center().x):g} um")
        ends = (heads & db.Region(body).sized(offset)).merged()
        if ends.count() != 2:
            problems.append(f"{where} has {ends.count()} poly ends, expected 2")
            continue
        found = {nets.at("heads", _inner_point(end)) for end in ends.each()}
        if position <= dummies or position > len(bodies) - dummies:
            if ring is not None and (found != {guard} or guard is None):
                problems.append(f"{where} is not a dummy (both ends not on the guard ring tap)")
        elif len(found) == 1:
            problems.append(f"{where} has both ends on one net inside the row")
    if problems:
        raise Miss("; ".join(problems))


def check_switched(shapes, params, flipped=False):
    """Dummies of the mirror row, and a switch row of switch_fingers gates above it."""
    gates = shapes.gates()
    if gates.is_empty():
        raise Miss("no gates")
    mirror, switch = split_rows(gates)
    units = params.ref_units + params.out_units
    check_dummies(shapes, units, params.dummies, mirror, "mirror gates", reference_dummies(params, flipped))
    if switch.is_empty():
        raise Miss(f"no switch row above the mirror row, expected {params.switch_fingers} gates")
    _row(switch, params.switch_fingers, "switch gates",
         f"switch_fingers {params.switch_fingers} for {2 * params.out_units} output fingers")


def _clusters(values, gap):
    """Index of the cluster of each value, splitting wherever sorted values step by more than gap."""
    index, previous, found = 0, None, {}
    for value in sorted(set(values)):
        if previous is not None and value - previous > gap:
            index += 1
        found[value] = index
        previous = value
    return [found[value] for value in values], index + 1


def check_capacitors(shapes, params):
    """Return the rows and columns of the unit grid once its dummy ring and core check out."""
    plates = list(shapes.region("capm").merged().each())
    boxes = [plate.bbox() for plate in plates]
    gap = min(min(box.width(), box.height()) for box in boxes) // 2
    columns, width = _clusters([box.center().x for box in boxes], gap)
    rows, height = _clusters([box.center().y for box in boxes], gap)
    if len(set(zip(rows, columns))) != len(plates) or len(plates) != width * height:
        raise Miss(f"{len(plates)} capm units do not fill a grid of {height} rows and {width} columns")

    rings = params.dummy_rings
    core = max(height - 2 * rings, 0) * max(width - 2 * rings, 0)
    if core != 2 * params.units:
        raise Miss(f"{core} core units inside {rings} dummy ring{'s' * (rings > 1)} of a "
                   f"{height} x {width} grid, expected {2 * params.units}")
    core_rows, core_columns = capcc.shape(params)
    if (height, width) != (core_rows + 2 * rings, core_columns + 2 * rings):
        raise Miss(f"units in a {height} x {width} grid, expected {core_rows + 2 * rings} x "
                   f"{core_columns + 2 * rings} ({core_rows} x {core_columns} core units)")

    # via3 over capm lands on the top plate, elsewhere on met3
    links = [("capm", "via3_plate"), ("via3_plate", "met4"), ("met3", "via3_bottom"),
             ("via3_bottom", "met4"), ("met4", "via4"), ("via4", "met5")]
    nets = Nets(shapes, ("met3", "capm", "via3", "met4", "via4", "met5"),
                {"via3_plate": lambda layers: layers["via3"] & layers["capm"],
                 "via3_bottom": lambda layers: layers["via3"] - layers["capm"]}, links)
    problems = []
    dummies = set()
    for row, column, plate in sorted(zip(rows, columns, plates), key=lambda item: item[:2]):
        where = f"unit at row {row + 1}, column {column + 1}"
        point = _inner_point(plate)
        top, bottom = nets.at("capm", point), nets.at("met3", point)
        if bottom is None:
            problems.append(f"{where} has no met3 under its top plate")
            continue
        if min(row, column, height - 1 - row, width - 1 - column) < rings:
            if top != bottom:
                problems.append(f"{where} is not a dummy (top and bottom plates not on one net)")
            else:
                dummies.add(top)
        elif top == bottom:
            problems.append(f"{where} is tied as a dummy inside the core")

    if len(dummies) > 1:
        problems.append(f"the dummies are on {len(dummies)} nets, expected one")
    vss = {nets.at(name, point) for name, point in shapes.labels("VSS") if name in nets.layers}
    vss.discard(None)
    if not vss:
        problems.append("no VSS label on a met3, met4 or met5 shape")
    elif dummies and not dummies & vss:
        problems.append("the dummies are not on the VSS net")
    if problems:
        raise Miss("; ".join(problems))
    return height, width


def check_matched(shapes, family, params, flipped=False):
    shapes.require(NEEDED["matched"])
    units = params.ref_units + params.out_units if family == "mirror" else 2 * params.units
    problems = []
    try:
        width = check_ring(shapes, params.ring_width)
    except Miss as miss:
        problems.append(str(miss))
    switched = family == "mirror" and params.switched
    try:
        if switched:
            check_switched(shapes, params, flipped)
        elif family == "mirror":
            check_dummies(shapes, units, params.dummies, inner=reference_dummies(params, flipped))
        else:
            check_dummies(shapes, units, params.dummies)
    except Miss as miss:
        problems.append(str(miss))
    both = getattr(params, "gate_ends", 1) == 2
    if both:
        try:
            contacted = check_gate_ends(shapes, units, params.dummies)
        except Miss as miss:
            # a row of the wrong length is already named by the dummy check
            if str(miss) not in problems:
                problems.append(str(miss))
    if problems:
        raise Miss("; ".join(problems))
    switch = f", switch row of {params.switch_fingers} gates" if switched else ""
    if family == "mirror" and not params.reference:
        switch += f", reference drawn as {2 * params.ref_units} dummies"
    ends = f", {contacted} gates contacted at both ends" if both else ""
    return f"ring {width:g} um, dummies {params.dummies} + {params.dummies}{switch}{ends}"


def _box_region(shapes, box):
    return db.Region(db.DBox(*box).to_itype(shapes.dbu))


def _members(record, path):
    """The members of a block record by instance name, and its groups, refused if malformed."""
    members, groups = record.get("members"), record.get("groups")
    if not isinstance(members, list) or not members or not isinstance(groups, list):
        raise Miss(f"build record {path} holds no members and groups")
    found = {}
    for member in members:
        try:
            name, cell, box, flip = (member[key] for key in ("instance", "cell", "extent", "flip"))
            box = [float(value) for value in box]
        except (KeyError, TypeError, ValueError):
            raise Miss(f"build record {path} has a bad member {member!r}") from None
        if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1] or not isinstance(flip, bool):
            raise Miss(f"build record {path} has a bad member {member!r}")
        if name in found:
            raise Miss(f"build record {path} names member {name!r} twice")
        found[name] = {"cell": cell, "extent": box, "flip": flip}

    checked = []
    for group in groups:
        try:
            names, ring_width = list(group["members"]), float(group["ring_width"])
            checked.append({"name": str(group["name"]), "members": names, "ring_width": ring_width})
        except (KeyError, TypeError, ValueError):
            raise Miss(f"build record {path} has a bad group {group!r}") from None
        if not names or not set(names) <= set(found):
            raise Miss(f"build record {path} has a group {group['name']!r} of unknown members {names!r}")
    return found, checked


def check_block(cell, build_dir, path, record):
    """Every matched member's own ring and dummies, and one ring around each group of members."""
    members, groups = _members(record, path)
    shapes = Shapes(Path(build_dir) / "gds" / f"{cell}.gds", cell)

    problems = []
    matched = 0
    for name, member in members.items():
        try:
            family, params = read_record(member["cell"], build_dir)
            if family in MATCHED:
                check_matched(shapes.clipped(member["extent"]), family, params, member["flip"])
                matched += 1
        except Miss as miss:
            problems.append(f"{name} ({member['cell']}): {miss}")

    gates = shapes.gates()
    inside = db.Region()
    for member in members.values():
        inside += _box_region(shapes, member["extent"])
    stray = gates.not_inside(inside.merged())
    if not stray.is_empty():
        problems.append(f"{stray.count()} gate{'s' * (stray.count() != 1)} outside every member")

    shared = []
    for group in groups:
        area = db.Region()
        for name in group["members"]:
            area += _box_region(shapes, members[name]["extent"])
        try:
            ring = enclosing_ring(shapes, gates.inside(area.merged()), outermost=True)
            width = measure_ring(shapes, ring, group["ring_width"])
            shared.append(f"{group['name']} {width:g} um")
        except Miss as miss:
            problems.append(f"{group['name']}: {miss}")
    if problems:
        raise Miss("; ".join(problems))
    return ", ".join([f"{matched} of {len(members)} members matched, each with its own ring "
                      "and dummies"] + shared)


def check(cell, build_dir="build"):
    """Return the pass text of one cell, or raise Miss with the reason."""
    path, record = load_record(cell, build_dir)
    if record.get("family") == "block":
        return check_block(cell, build_dir, path, record)
    family, params = read_record(cell, build_dir)
    shapes = Shapes(Path(build_dir) / "gds" / f"{cell}.gds", cell)

    if family in LOGIC:
        shapes.require(NEEDED["logic"])
        return f"logic cell with {shapes.gates().count()} gates, no ring or dummy required"
    if family == "ring":
        shapes.require(NEEDED["ring"])
        width = check_ring(shapes, params.ring_width)
        if not shapes.gates().is_empty():
            raise Miss(f"ring cell holds {shapes.gates().count()} gates, expected none")
        return f"ring {width:g} um, no devices"
    if family in MATCHED:
        return check_matched(shapes, family, params)
    if family == "capcc":
        shapes.require(NEEDED["capcc"])
        rows, columns = check_capacitors(shapes, params)
        rings = params.dummy_rings
        return (f"{rows} x {columns} units, {rows * columns - 2 * params.units} dummies "
                f"in {rings} ring{'s' * (rings > 1)}")
    if family == "resarr":
        shapes.require(NEEDED["resarr"])
        problems = []
        ring = None
        try:
            ring = enclosing_ring(shapes, shapes.bodies(), "resistor body")
            width = measure_ring(shapes, ring, params.ring_width)
        except Miss as miss:
            problems.append(str(miss))
        try:
            check_resistors(shapes, params.units, params.dummies, ring)
        except Miss as miss:
            problems.append(str(miss))
        if problems:
            raise Miss("; ".join(problems))
        return f"ring {width:g} um, dummies {params.dummies} + {params.dummies}"
    if family == "pnparr":
        shapes.require(NEEDED["pnparr"])
        emitters = shapes.emitters()
        problems = []
        # every kit unit brings its own base and collector rings, so the guard ring is
        # the outermost ring around the emitters
        try:
            ring = enclosing_ring(shapes, emitters, "emitter", outermost=True)
            width = measure_ring(shapes, ring, params.ring_width)
        except Miss as miss:
            problems.append(str(miss))
        expected = params.rows * params.columns
        if emitters.count() != expected:
            problems.append(f"{emitters.count()} emitters, expected {expected} "
                            f"({params.rows} rows x {params.columns} columns)")
        if problems:
            raise Miss("; ".join(problems))
        return f"ring {width:g} um, {expected} emitters"
    raise Miss(f"no rule for family {family}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khoril.rules",
                                     description="Check guard rings and dummies in the built GDS.")
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("cells", nargs="*",
                        help="built cells, every sweep cell and laid-out block by default")
    args = parser.parse_args(argv)

    cells = args.cells or default_cells()
    failed = 0
    for cell in cells:
        try:
            line = f"{cell}: pass ({check(cell, args.build_dir)})"
        except Exception as error:
            reason = str(error) if isinstance(error, Miss) else f"{type(error).__name__}: {error}"
            line = f"{cell}: FAIL {' '.join(reason.split())}"
            failed += 1
        print(line, flush=True)
    print(f"rules: {len(cells)} cell{'s' * (len(cells) != 1)}, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
