import argparse
import sys
from pathlib import Path

import klayout.db as db

from .primitives import sweep

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
          "met2": (69, 20)}
LOGIC = ("inv", "nand2", "nand3", "dly")
MATCHED = ("mirror", "pair")
NEEDED = {"logic": ("diff", "poly"), "ring": ("licon", "li", "mcon", "met1"),
          "matched": ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2")}
CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via", "met2")

# widths may lose one 5 nm grid step where a ring edge was snapped
GRID_TOLERANCE_UM = 0.005
PROBE_OFFSET_UM = 0.01


class Miss(Exception):
    pass


def cell_table():
    return {cell: (family, params) for family, cell, params in sweep.cells()}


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

    def to_dbu(self, value):
        return round(value / self.dbu)

    def to_um(self, value):
        return round(value * self.dbu, 3)


def _narrowest(region, limit):
    pairs = region.width_check(limit)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each())


def check_ring(shapes, ring_width):
    """Return the narrowest tap width of the ring that encloses every gate."""
    tap = shapes.region("tap").merged()
    if tap.is_empty():
        raise Miss("no closed tap ring (no tap shapes)")
    closed = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not closed:
        raise Miss("no closed tap ring (no tap polygon has a hole)")

    gates = shapes.gates()
    outside = {}
    for polygon in closed:
        ring = db.Region(polygon)
        inside = db.Region(db.Polygon(list(polygon.each_point_hull()))) - ring
        outside[(gates - inside).count(), inside.area()] = ring
    (stray, _), ring = min(outside.items(), key=lambda item: item[0])
    if stray:
        raise Miss(f"no closed tap ring encloses every gate ({stray} of {gates.count()} outside)")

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


def _netlist(shapes):
    layout, top = shapes.layout, shapes.top
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("diff",) + CONDUCTORS:
        index = shapes.index(name)
        if index is None:
            raise Miss(f"no {name} layer for the connectivity")
        layers[name] = extractor.make_layer(index, name)
    source_drain = layers["diff"] - layers["poly"]
    extractor.register(source_drain, "source_drain")

    for name in CONDUCTORS:
        extractor.connect(layers[name])
    extractor.connect(source_drain)
    extractor.connect(source_drain, layers["licon"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    return extractor, layers["poly"], source_drain


def _net(extractor, region, x, y):
    net = extractor.probe_net(region, db.Point(x, y))
    if net is None:
        return None
    return net.circuit().name, net.cluster_id


def check_dummies(shapes, units, dummies):
    gates = sorted(shapes.gates().each(), key=lambda polygon: polygon.bbox().left)
    expected = 2 * units + 2 * dummies
    if len(gates) != expected:
        raise Miss(f"{len(gates)} gates in the row, expected {expected} "
                   f"({units} units of two fingers and dummies {dummies} + {dummies})")
    first = gates[0].bbox()
    if any(gate.bbox().bottom >= first.top or gate.bbox().top <= first.bottom for gate in gates):
        raise Miss("the gates are not in one row")

    extractor, poly, source_drain = _netlist(shapes)
    offset = shapes.to_dbu(PROBE_OFFSET_UM)
    problems = []
    for position, gate in enumerate(gates, start=1):
        box = gate.bbox()
        y = box.center().y
        nets = {_net(extractor, poly, box.center().x, y),
                _net(extractor, source_drain, box.left - offset, y),
                _net(extractor, source_drain, box.right + offset, y)}
        tied = len(nets) == 1 and None not in nets
        end = position <= dummies or position > len(gates) - dummies
        where = f"gate {position} of {len(gates)} at x = {shapes.to_um(box.center().x):g} um"
        if end and not tied:
            problems.append(f"{where} is not a dummy (gate and both sides not on one net)")
        if not end and tied:
            problems.append(f"{where} is tied as a dummy inside the row")
    if problems:
        raise Miss("; ".join(problems))


def check(cell, build_dir="build"):
    """Return the pass text of one cell, or raise Miss with the reason."""
    table = cell_table()
    if cell not in table:
        raise Miss("unknown cell, not in the sweep table")
    family, params = table[cell]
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
        shapes.require(NEEDED["matched"])
        units = params.ref_units + params.out_units if family == "mirror" else 2 * params.units
        problems = []
        try:
            width = check_ring(shapes, params.ring_width)
        except Miss as miss:
            problems.append(str(miss))
        try:
            check_dummies(shapes, units, params.dummies)
        except Miss as miss:
            problems.append(str(miss))
        if problems:
            raise Miss("; ".join(problems))
        return f"ring {width:g} um, dummies {params.dummies} + {params.dummies}"
    raise Miss(f"no rule for family {family}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khoril.rules",
                                     description="Check guard rings and dummies in the built GDS.")
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("cells", nargs="*", help="sweep cells, every one by default")
    args = parser.parse_args(argv)

    cells = args.cells or list(cell_table())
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
