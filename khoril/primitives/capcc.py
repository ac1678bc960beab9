import math

from .. import magic
from ..layout import Cell, LayoutError, snap

PORTS = ("TOPA", "BOTA", "TOPB", "BOTB", "VSS")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# capm.11 needs 1.14 um between plates, and a row channel holds two top-plate lines
GAP_X = 1.2
GAP_Y = 2.2

VIA4 = 1.18
VIA4_MET5 = 0.12
MET5_WIDTH = 1.6
MET5_SPACE = 1.6
MET4_SPACE = 0.4
BUS_WIDTH = 1.6
BUS_GAP = 0.6
LINE_WIDTH = 0.6
LINE_SETBACK = 0.3
LINE_REACH = MET5_WIDTH - VIA4 - VIA4_MET5
STUB_WIDTH = 1.2
OVERLAP = 0.1



def shape(params):
    """Core rows and columns, both even, as square as the unit count allows."""
    total = 2 * params.units
    rows = max(r for r in range(2, int(math.isqrt(total)) + 1, 2)
               if total % r == 0 and (total // r) % 2 == 0)
    return rows, total // rows


def pattern(params):
    """Core rows from the bottom up, in ABBA order along both axes.

    Every row and every column holds as many A as B units, so the two
    centroids meet at the centre of the core in x and in y.
    """
    rows, columns = shape(params)
    phase = [((index + 1) // 2) % 2 for index in range(max(rows, columns))]
    return ["".join("AB"[(phase[r] + phase[c]) % 2] for c in range(columns)) for r in range(rows)]


def grid(params):
    """The whole array from the bottom up, with D for every dummy unit."""
    core = pattern(params)
    rings = params.dummy_rings
    width = len(core[0]) + 2 * rings
    edge = ["D" * width] * rings
    return edge + ["D" * rings + row + "D" * rings for row in core] + edge


def probe(unit_w, unit_l, build_dir="build"):
    """Plates, bottom-plate strip and extent of one generated unit placed at the origin."""
    options = {"w": unit_w, "l": unit_l}

    def measure(folder, name):
        gds, _ = magic.place_alone(MIM, options, folder, name)
        shapes = magic.read_gds(gds)
        gds.unlink()
        return _unit_geometry({layer: shapes.get(layer, []) for layer in ("met3", "met4", "capm")})

    return magic.cached_probe([MIM, options], measure, build_dir)


def _unit_tcl(instance, unit_w, unit_l, x, y):
    return magic.gencell_tcl(instance, MIM, {"w": unit_w, "l": unit_l}, x, y)


def _unit_geometry(shapes):
    found = {name: len(shapes.get(name, [])) for name in ("met3", "capm", "met4")}
    if found != {"met3": 1, "capm": 1, "met4": 2}:
        raise LayoutError(f"{MIM}: expected one met3, one capm and two met4 shapes, found {found}")
    capm = shapes["capm"][0]
    plate, strip = sorted(shapes["met4"], key=lambda box: box[0])
    if not (plate[0] > capm[0] and plate[2] < capm[2] and strip[0] > capm[2]):
        raise LayoutError(f"{MIM}: bottom-plate strip is not to the right of the top plate")
    everything = [box for boxes in shapes.values() for box in boxes]
    extent = [min(b[0] for b in everything), min(b[1] for b in everything),
              max(b[2] for b in everything), max(b[3] for b in everything)]
    if extent[:2] != [0.0, 0.0]:
        raise LayoutError(f"{MIM}: generated unit does not start at the origin ({extent})")
    return {"met3": shapes["met3"][0], "capm": capm, "plate": plate, "strip": strip,
            "extent": extent}


def layout(name, params, build_dir="build"):
    """Common-centroid MiM array with its dummy ring and plate wiring.

    Top plates run on met4 lines in the channels between rows and bottom
    plates on met5 lines over the rows. An A unit sends its top plate up and
    takes its bottom plate at the foot of its strip, and a B unit does the
    opposite, so every B unit is wired as the mirror image of an A unit about
    the row centre. Each top-plate bus lies under the other device's
    bottom-plate bus (TOPA with BOTB on the left, TOPB with BOTA on the
    right), and no line crosses a bus of its own device. Only the coupling
    between a device's own top and bottom nets counts in CA or CB.
    """
    unit = probe(params.unit_w, params.unit_l, build_dir)
    unit_width, unit_height = unit["extent"][2], unit["extent"][3]
    plate, strip = unit["plate"], unit["strip"]
    if strip[3] - strip[1] < 2 * (VIA4 + VIA4_MET5) + MET5_SPACE:
        raise LayoutError(f"{name}: unit_l = {params.unit_l:g} um leaves no room for the two "
                          "met5 bottom-plate lines over a row")

    cell = Cell(name, build_dir, order=PORTS)
    rows = grid(params)
    pitch_x = snap(unit_width + GAP_X)
    pitch_y = snap(unit_height + GAP_Y)
    left = BUS_WIDTH + BUS_GAP
    width = left + (len(rows[0]) - 1) * pitch_x + unit_width
    right = snap(width + BUS_GAP)

    # line extents, equal in length for A and B
    spans = {"TOPA": (0.0, right - MET4_SPACE),
             "TOPB": (BUS_WIDTH + MET4_SPACE, right + BUS_WIDTH),
             "BOTA": (BUS_WIDTH + MET5_SPACE, right + BUS_WIDTH),
             "BOTB": (0.0, right - MET5_SPACE)}
    lines = {net: [] for net in spans}

    # units
    counts = {"A": 0, "B": 0, "D": 0}
    for row_index, row in enumerate(rows):
        y = row_index * pitch_y
        for column_index, side in enumerate(row):
            x = left + column_index * pitch_x
            cell.lines.append(_unit_tcl(f"xc{side.lower()}{counts[side]}", params.unit_w,
                                        params.unit_l, snap(x), snap(y)).rstrip())
            counts[side] += 1
            if side == "D":
                _dummy(cell, rows, row_index, column_index, x, y, unit, pitch_x, pitch_y)
                continue
            _core(cell, side, x, y, unit, unit_height)
        # each bottom-plate line reaches 0.24 um into the channel, 0.06 um from the edge of a
        # top-plate line. BOTA therefore takes the lower half of the row, beside TOPB, and BOTB the
        # upper half, beside TOPA. The other way round, that fringe adds 1.5 fF per row to the
        # capacitance of each device.
        if "A" in row:
            top = y + unit_height
            lines["TOPA"].append((top + LINE_SETBACK, top + LINE_SETBACK + LINE_WIDTH))
            lines["TOPB"].append((y - LINE_SETBACK - LINE_WIDTH, y - LINE_SETBACK))
            lines["BOTA"].append((y + strip[1] - LINE_REACH, y + strip[1] + VIA4 + VIA4_MET5))
            lines["BOTB"].append((y + strip[3] - VIA4 - VIA4_MET5, y + strip[3] + LINE_REACH))

    # lines and buses
    layers = {"TOPA": "metal4", "TOPB": "metal4", "BOTA": "metal5", "BOTB": "metal5"}
    buses = {"TOPA": 0.0, "BOTB": 0.0, "TOPB": right, "BOTA": right}
    for net in ("TOPA", "BOTA", "TOPB", "BOTB"):
        x0, x1 = spans[net]
        for y0, y1 in lines[net]:
            cell.paint(layers[net], x0, y0, x1, y1)
        bottom = min(y0 for y0, _ in lines[net])
        top = max(y1 for _, y1 in lines[net])
        cell.port(net, layers[net], buses[net], bottom, buses[net] + BUS_WIDTH, top)

    # VSS on the bridge of the lower-left dummy
    cell.port("VSS", "metal4", left + plate[2] - OVERLAP, plate[1], left + strip[2], plate[3],
              use="ground")
    return cell


def _core(cell, side, x, y, unit, unit_height):
    plate, strip = unit["plate"], unit["strip"]
    centre = x + (plate[0] + plate[2]) / 2

    # top plate to its line in the channel, up for A and down for B
    if side == "A":
        top = y + unit_height
        cell.paint("metal4", centre - STUB_WIDTH / 2, y + plate[3] - OVERLAP,
                   centre + STUB_WIDTH / 2, top + LINE_SETBACK + LINE_WIDTH)
        pad = y + strip[1]
    else:
        cell.paint("metal4", centre - STUB_WIDTH / 2, y - LINE_SETBACK - LINE_WIDTH,
                   centre + STUB_WIDTH / 2, y + plate[1] + OVERLAP)
        pad = y + strip[3] - VIA4

    # bottom-plate via4 beside the strip, which the via3 column fills
    cell.paint("metal4", x + strip[0], pad, x + strip[2], pad + VIA4)
    cell.paint("via4", x + strip[2], pad, x + strip[2] + VIA4, pad + VIA4)


def _dummy(cell, rows, row_index, column_index, x, y, unit, pitch_x, pitch_y):
    plate, strip, met3 = unit["plate"], unit["strip"], unit["met3"]

    # both plates on VSS
    cell.paint("metal4", x + plate[2] - OVERLAP, y + plate[1], x + strip[2], y + plate[3])

    # one met3 ring through the neighbouring dummies
    if column_index + 1 < len(rows[row_index]) and rows[row_index][column_index + 1] == "D":
        cell.paint("metal3", x + met3[2] - OVERLAP, y + met3[1], x + pitch_x + OVERLAP, y + met3[3])
    if row_index + 1 < len(rows) and rows[row_index + 1][column_index] == "D":
        cell.paint("metal3", x + met3[0], y + met3[3] - OVERLAP, x + met3[2], y + pitch_y + OVERLAP)
