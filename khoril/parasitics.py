"""Extracted device count and wiring capacitance of a written block, a figure of the build."""

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import magic

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


JUNCTION_PARAMETERS = {"ad": ("d", "area"), "pd": ("d", "perimeter"), "as": ("s", "area"), "ps": ("s", "perimeter")}


class ParasiticsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Extracted:
    """A flat netlist's MOS count and the wiring capacitance on each net, in fF."""

    cell: str
    devices: int
    wiring_ff: dict

    def wiring(self, net):
        if net not in self.wiring_ff:
            raise ParasiticsError(f"{self.cell}: no capacitor on net {net} in the extracted netlist")
        return self.wiring_ff[net]


def extract(gds, cell, build_dir="build"):
    """Extract CELL from its GDS into build/parasitics/CELL.spice and return the path."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ParasiticsError(f"{cell}: no GDS at {gds}")
    folder = Path(build_dir).resolve() / "parasitics"
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    # a merged netlist of an earlier layout must not outlive a failed extraction
    (folder / f"{cell}_merged.spice").unlink(missing_ok=True)
    # on uwb_driver the flattened cell took about 2.5 s and a hierarchical extraction 11 s
    flat = f"{cell}_flat"
    body = (f"gds read {gds}\n"
            f"if {{[cellname list exists {cell}] eq 0}} {{ error {{no cell {cell} in {gds.name}}} }}\n"
            f"load {cell}\n"
            f"flatten {flat}\n"
            f"load {flat}\n"
            "extract no resistance\n"
            "extract do coupling\n"
            "extract all\n"
            "ext2spice format ngspice\n"
            "ext2spice hierarchy off\n"
            "ext2spice subcircuit top on\n"
            "ext2spice cthresh 0\n"
            f"ext2spice -o {netlist.name}\n")
    magic.run(body, folder, f"{cell}.extract")
    if not netlist.is_file():
        raise ParasiticsError(f"{cell}: ext2spice wrote no netlist at {netlist}")
    return netlist


def write_merged(netlist, cell):
    """Write CELL_merged.spice beside a flat netlist, merged under the subcircuit name CELL."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ParasiticsError(f"no netlist at {netlist}")
    path = netlist.with_name(f"{cell}_merged.spice")
    path.write_text(merge(netlist.read_text(), cell))
    return path


def number(text):
    """A SPICE value such as 15.98f, 2.3351k or 1.2e-15, in its own unit."""
    found = NUMBER.match(text)
    if found is None:
        raise ParasiticsError(f"{text!r} is not a SPICE number")
    scale = found.group(2).lower() if found.group(2) else None
    return float(found.group(1)) * SCALE[scale]


def value_ff(text):
    """A SPICE value such as 15.98f, 0.17p, 0 or 1.2e-15, in fF."""
    return number(text) * 1e15


def _lines(text):
    """Logical lines with their first line number; '+' lines join the line before."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ParasiticsError(f"line {number}: a continuation with no line before it")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def read(text, cell="netlist"):
    """Count the MOS devices and add up the capacitors of each net of one flat subcircuit.

    Only comments, one .subckt with its .ends, .end, X and M devices and C
    capacitors with a value are read; any other line fails.
    """
    devices = elements = subckts = 0
    ended = False
    wiring = defaultdict(float)
    for number, line in _lines(text):
        words = line.split()
        head = words[0].lower()
        where = f"{cell}: line {number} ({line[:60]})"
        if head == ".subckt":
            subckts += 1
            if subckts > 1:
                raise ParasiticsError(f"{where}: a second subcircuit; the netlist must be flat")
            if len(words) < 2:
                raise ParasiticsError(f"{where}: a subcircuit with no name")
        elif head == ".ends":
            if subckts == 0 or ended:
                raise ParasiticsError(f"{where}: .ends with no subcircuit open")
            ended = True
        elif head == ".end":
            continue
        elif subckts == 0 or ended:
            raise ParasiticsError(f"{where}: outside the subcircuit")
        elif head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ParasiticsError(f"{where}: a device with no terminals or model")
            if _is_mos(head, nodes):
                if len(nodes) != 5:
                    raise ParasiticsError(f"{where}: a MOS with {len(nodes) - 1} terminals, expected 4")
                devices += 1
            elements += 1
        elif head[0] == "c":
            if len(words) != 4:
                raise ParasiticsError(f"{where}: a capacitor is NAME NET NET VALUE")
            try:
                value = value_ff(words[3])
            except ParasiticsError as error:
                raise ParasiticsError(f"{where}: {error}") from None
            if value < 0:
                raise ParasiticsError(f"{where}: a negative capacitor")
            if words[1] == words[2]:
                raise ParasiticsError(f"{where}: a capacitor with both ends on one net")
            wiring[words[1]] += value
            wiring[words[2]] += value
            elements += 1
        else:
            raise ParasiticsError(f"{where}: not a line of an extracted netlist")
    if subckts == 0 or elements == 0:
        raise ParasiticsError(f"{cell}: the netlist is empty")
    if not ended:
        raise ParasiticsError(f"{cell}: the subcircuit has no .ends")
    return Extracted(cell, devices, dict(wiring))


def _is_mos(head, nodes):
    return head[0] == "m" or MOS_MODEL.match(nodes[-1]) is not None


def _parameters(words, where):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ParasiticsError(f"{where}: {word!r} is not NAME=VALUE")
        key = key.lower()
        if key in found:
            raise ParasiticsError(f"{where}: {key} given twice")
        found[key] = value
    return found


def _junction_parameters(words, where):
    """The NAME=VALUE words of a MOS line as text and as numbers; ad, as, pd and ps must be there."""
    parameters = _parameters([word for word in words[1:] if "=" in word], where)
    missing = [key for key in JUNCTION_PARAMETERS if key not in parameters]
    if missing:
        raise ParasiticsError(f"{where}: no {', '.join(missing)}")
    try:
        values = {key: number(value) for key, value in parameters.items()}
    except ParasiticsError as error:
        raise ParasiticsError(f"{where}: {error}") from None
    negative = [key for key in JUNCTION_PARAMETERS if values[key] < 0]
    if negative:
        raise ParasiticsError(f"{where}: a negative {', '.join(negative)}")
    return parameters, values


def _mos_nodes(words):
    """The terminals and model of a MOS line, or None for any other line."""
    nodes = [word for word in words[1:] if "=" not in word]
    if words[0][0].lower() in "xm" and nodes and _is_mos(words[0].lower(), nodes):
        return nodes
    return None


def junctions(text, cell="netlist"):
    """Total source and drain area (um2) and perimeter (um) of the MOS devices on each net,
    each device counted m times, as {net: {"area": ..., "perimeter": ...}}."""
    read(text, cell)
    totals = defaultdict(lambda: {"area": 0.0, "perimeter": 0.0})
    for line_number, line in _lines(text):
        words = line.split()
        nodes = _mos_nodes(words)
        if nodes is None:
            continue
        where = f"{cell}: line {line_number} ({line[:60]})"
        parameters, values = _junction_parameters(words, where)
        multiplier = values.get("m", 1.0)
        if multiplier < 1 or multiplier != int(multiplier):
            raise ParasiticsError(f"{where}: m={parameters['m']} is not a whole number of devices")
        terminals = {"d": nodes[0], "s": nodes[2]}
        for key, (terminal, kind) in JUNCTION_PARAMETERS.items():
            totals[terminals[terminal]][kind] += multiplier * values[key]
    return dict(totals)


def merge(text, cell):
    """One instance with m for each set of parallel MOS fingers that agree in every terminal,
    size and junction, under the subcircuit name CELL.

    Magic gives the whole shared diffusion of a net to one finger and zero to the others, so
    only fingers with equal ad, as, pd and ps may share an instance; otherwise m multiplies
    the lumped junction. mult goes with m because the kit's mismatch models divide by it.
    """
    read(text, cell)
    out = [f"* {cell}: Magic's flat netlist with equal parallel fingers merged, written by khoril/parasitics.py"]
    groups = {}
    for line_number, line in _lines(text):
        words = line.split()
        nodes = _mos_nodes(words)
        if nodes is None:
            out.append(" ".join([words[0], cell, *words[2:]]) if words[0].lower() == ".subckt" else line)
            continue
        where = f"{cell}: line {line_number} ({line[:60]})"
        drain, gate, source, bulk, model = nodes
        parameters, values = _junction_parameters(words, where)
        if "m" in parameters or "mult" in parameters:
            raise ParasiticsError(f"{where}: a device that is already multiplied")
        sides = sorted([(drain, values["ad"], values["pd"], "d"), (source, values["as"], values["ps"], "s")])
        sizes = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTION_PARAMETERS))
        key = (words[0][0].lower(), model, gate, bulk, sizes, tuple(side[:3] for side in sides))
        if key in groups:
            groups[key][1] += 1
            continue

        # the first finger's text, drain and source in the sorted order
        written = {"d": (drain, parameters["ad"], parameters["pd"]), "s": (source, parameters["as"], parameters["ps"])}
        (net_d, ad, pd), (net_s, as_, ps) = written[sides[0][3]], written[sides[1][3]]
        rest = [f"{name}={value}" for name, value in parameters.items() if name not in JUNCTION_PARAMETERS]
        groups[key] = [len(out), 1]
        out.append([words[0], net_d, gate, net_s, bulk, model, f"ad={ad}", f"pd={pd}", f"as={as_}", f"ps={ps}", *rest])
    for index, count in groups.values():
        if count > 1:
            out[index] += [f"mult={count}", f"m={count}"]
        out[index] = " ".join(out[index])
    return "\n".join(out) + "\n"


def read_file(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"no netlist at {path}")
    return read(path.read_text(), cell or path.stem)


def measure(block, build_dir="build"):
    """Extract a block from build/gds/BLOCK.gds and read the netlist."""
    netlist = extract(Path(build_dir) / "gds" / f"{block.name}.gds", block.name, build_dir)
    return read_file(netlist, block.name)


def outputs(block, extracted):
    """The wiring capacitance of each output port of the block, in fF, in port order."""
    names = [name for name, direction in block.ports if direction == "out"]
    if not names:
        raise ParasiticsError(f"{block.name}: no output port")
    return {name: extracted.wiring(name) for name in names}
