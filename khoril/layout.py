import json
from dataclasses import dataclass, field
from pathlib import Path

from . import magic

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
GRID = 0.005

# cells read from the kit (a fixed device placed by reference) are made read-only,
# so that writeall never saves them back over the kit's own files
PROTECT_KIT = """foreach name [cellname list allcells] {
    set folder [cellname list filepath $name]
    if {[info exists env(PDK_ROOT)] && [string first $env(PDK_ROOT) $folder] == 0} {
        cellname writeable $name false
    }
}"""


class LayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):.3f}um"


@dataclass
class Cell:
    name: str
    build_dir: str = "build"
    lines: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    order: tuple = ()
    record: dict | None = None
    labels: dict = field(default_factory=dict)
    extent: list | None = None

    def grow(self, x0, y0, x1, y1):
        if self.extent is None:
            self.extent = [x0, y0, x1, y1]
        else:
            self.extent = [min(self.extent[0], x0), min(self.extent[1], y0),
                           max(self.extent[2], x1), max(self.extent[3], y1)]

    def paint(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} box {x0} {y0} {x1} {y1}")
        self.lines.append(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}\npaint {layer}")
        self.grow(snap(x0), snap(y0), snap(x1), snap(y1))

    def port(self, net, layer, x0, y0, x1, y1, use="signal", direction="inout"):
        self.paint(layer, x0, y0, x1, y1)
        index = self.order.index(net) + 1 if net in self.order else len(self.order) + len(self.ports) + 1
        self.ports.append(net)
        self.labels.setdefault(net, []).append([layer, snap(x0), snap(y0), snap(x1), snap(y1)])
        self.lines.append(
            f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}\n"
            f"label {net} c {layer}\n"
            f"port make {index}\nport use {use}\nport class {direction}")

    def label(self, net, layer, x0, y0, x1, y1):
        """A net name on metal that is not a port, so that extraction keeps the schematic's name."""
        self.paint(layer, x0, y0, x1, y1)
        self.lines.append(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}\nlabel {net} c {layer}")

    def device(self, instance, model, w, l, nf, x, y, extra=None):
        """Place a kit device with its lower-left reference at (x, y)."""
        geometry = magic.probe(model, w, l, nf, self.build_dir, extra)
        self.lines.append(magic.device_tcl(instance, model, w, l, nf, snap(x), snap(y), extra).rstrip())
        placed = Placed(geometry, snap(x), snap(y))
        self.grow(*placed.extent)
        return placed

    def tcl(self, mag_path, gds_path):
        body = [f"load {self.name} -silent", "snap internal"]
        body += self.lines
        body += ["select top cell",
                 PROTECT_KIT,
                 "writeall force",
                 f"gds write {gds_path}"]
        return "\n".join(line for line in body if line) + "\n"

    def write(self):
        """Run Magic and leave build/mag/CELL.mag and build/gds/CELL.gds, or nothing.

        A cell with a record also leaves build/cells/CELL.json with its family and
        sizes, its extent and the layer and box of every port label.
        """
        build = Path(self.build_dir).resolve()
        mag_dir, gds_dir, record_dir = build / "mag", build / "gds", build / "cells"
        mag_dir.mkdir(parents=True, exist_ok=True)
        gds_dir.mkdir(parents=True, exist_ok=True)
        final = gds_dir / f"{self.name}.gds"
        partial = gds_dir / f"{self.name}.partial.gds"
        record = record_dir / f"{self.name}.json"
        # magic's load would read an old view of the cell and paint over it
        for stale in (final, partial, mag_dir / f"{self.name}.mag", record):
            stale.unlink(missing_ok=True)
        script = self.tcl(mag_dir / self.name, partial)
        try:
            magic.run(script, mag_dir, self.name)
            if not partial.is_file() or partial.stat().st_size == 0:
                raise magic.MagicError(f"{self.name}: magic wrote no GDS")
        except Exception:
            partial.unlink(missing_ok=True)
            raise
        partial.rename(final)
        if self.record is not None:
            record_dir.mkdir(exist_ok=True)
            record.write_text(json.dumps({"cell": self.name, **self.record, "extent": self.extent,
                                          "ports": self.labels}, indent=1) + "\n")
        return final


class Placed:
    """A device's probed geometry moved to its place in the cell."""

    def __init__(self, geometry, x, y):
        self.x, self.y = x, y
        self.geometry = geometry

    def _move(self, box):
        return [box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y]

    @property
    def diff(self):
        return self._move(self.geometry["diff"])

    @property
    def poly(self):
        return self._move(self.geometry["poly"])

    @property
    def extent(self):
        return self._move(self.geometry["extent"])

    @property
    def stripes(self):
        return [self._move(box) for box in self.geometry["stripes"]]

    @property
    def top_pads(self):
        return [self._move(box) for box in self.geometry["top_pads"]]

    @property
    def bottom_pads(self):
        return [self._move(box) for box in self.geometry["bottom_pads"]]
