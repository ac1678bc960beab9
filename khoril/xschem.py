import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import namedtuple
from dataclasses import is_dataclass
from pathlib import Path

from .params import (CapArrayParams, DelayParams, GateParams, MirrorParams, PairParams,
                     ParameterError, PnpArrayParams, ResArrayParams, RingParams, as_dict)

LIBRARY = Path(__file__).resolve().parent.parent / "xschem"
RCFILE = LIBRARY / "xschemrc"
FAMILIES = {"inv": GateParams, "inv_split": GateParams, "nand2": GateParams, "nand3": GateParams,
            "dly": DelayParams, "ring": RingParams, "mirror_n": MirrorParams,
            "mirror_nsw": MirrorParams, "mirror_nsw_noref": MirrorParams, "mirror_p": MirrorParams,
            "pair": PairParams,
            "pair_pfet": PairParams, "capcc": CapArrayParams, "resarr_series": ResArrayParams,
            "resarr_parallel": ResArrayParams, "pnparr": PnpArrayParams}
LOGIC_FAMILIES = ("inv", "inv_split", "nand2", "nand3", "dly")
# layout families whose symbol follows their parameters, with the values each symbol stands for
VARIANTS = {
    "inv": {"inv": {"split": False}, "inv_split": {"split": True}},
    "nand2": {"nand2": {"split": False}},
    "nand3": {"nand3": {"split": False}},
    "mirror": {"mirror_n": {"kind": "n", "switched": False},
               "mirror_nsw": {"kind": "n", "switched": True, "reference": True},
               "mirror_nsw_noref": {"kind": "n", "switched": True, "reference": False},
               "mirror_p": {"kind": "p"}},
    "pair": {"pair": {"kind": "n"}, "pair_pfet": {"kind": "p"}},
    "resarr": {"resarr_series": {"connection": "series"},
               "resarr_parallel": {"connection": "parallel"}},
}
SYMBOL_VALUES = {symbol: values for symbols in VARIANTS.values() for symbol, values in symbols.items()}
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po_0p35"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
# sizes that each kit device must carry, by model prefix (a MOS carries W, L, nf and its junctions)
CARRIED = (("cap_mim_", ("W", "L", "m")), ("res_", ("L", "m")), ("pnp_", ("m",)))
JUNCTIONS = ("AD", "AS", "PD", "PS")
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
TIMEOUT_S = 120
TOLERANCE = 1e-6

Pin = namedtuple("Pin", "name direction x y")
Device = namedtuple("Device", "name model terminals W L nf m AD AS PD PS", defaults=(None,) * 4)
# diffusion length beside each gate, as the kit's MOS symbols assume it
DIFFUSION_UM = 0.29


class XschemError(RuntimeError):
    pass


def read_pins(symbol):
    pins = []
    for line in Path(symbol).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if not match:
            continue
        x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
        name = re.search(r"\bname=(\S+)", match.group(5)).group(1)
        direction = re.search(r"\bdir=(\S+)", match.group(5)).group(1)
        pins.append(Pin(name, direction, (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


PORTS = {family: tuple(pin.name for pin in read_pins(LIBRARY / f"{family}.sym"))
         for family in FAMILIES}


def core_name(cell):
    return f"{cell}_core"


def _text(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def _mismatch(symbol, params):
    for field, wanted in SYMBOL_VALUES.get(symbol, {}).items():
        value = getattr(params, field)
        if value != wanted:
            return f"{symbol} takes {field}={wanted!r}, got {field}={value!r}"
    return None


def _resolve(family, params):
    """Return the symbol family and the checked parameters of a cell."""
    symbols = VARIANTS.get(family, {family: {}})
    kind = FAMILIES.get(next(iter(symbols)))
    if kind is None:
        known = ", ".join(dict.fromkeys([*FAMILIES, *VARIANTS]))
        raise ParameterError(f"unknown family {family!r}, expected one of {known}")
    if params is None:
        raise ParameterError(f"{family} needs its {kind.__name__}")
    if not isinstance(params, kind):
        if is_dataclass(params):
            raise ParameterError(f"{family} takes {kind.__name__}, got {type(params).__name__}")
        params = kind(**params)

    problems = [_mismatch(symbol, params) for symbol in symbols]
    if None not in problems:
        raise ParameterError(problems[0])
    return list(symbols)[problems.index(None)], params


def ports_of(family, params=None):
    if params is None and family in PORTS:
        return PORTS[family]
    return PORTS[_resolve(family, params)[0]]


def junctions(width, fingers):
    """Drain and source areas (um2) and perimeters (um) of a MOS of total WIDTH, as the kit's symbols give them.

    Diffusion shared by two fingers is counted once, so the drain has int((nf + 1) / 2)
    strips and the source int((nf + 2) / 2).
    """
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {"AD": drains * finger * DIFFUSION_UM, "PD": 2 * drains * (finger + DIFFUSION_UM),
            "AS": sources * finger * DIFFUSION_UM, "PS": 2 * sources * (finger + DIFFUSION_UM)}


def _with_junctions(devices):
    for model, sizes in devices.values():
        if model in (NFET, PFET):
            sizes.update(junctions(sizes["W"], sizes["nf"]))
    return devices


def expected_devices(family, params):
    """Model and sizes of each device of the analog families, in the order they are checked."""
    return _with_junctions(_devices(family, params))


def _devices(family, params):
    family, params = _resolve(family, params)
    if family in LOGIC_FAMILIES:
        fingers = params.fingers
        n = {"nf": fingers, "W": params.wn * fingers, "L": params.l}
        p = {"nf": fingers, "W": params.wp * fingers, "L": params.l}
        if family in ("inv", "inv_split"):
            return {"XN": (NFET, n), "XP": (PFET, p)}
        if family == "dly":
            return {"XN": (NFET, n), "XP": (PFET, p),
                    "XNS": (NFET, dict(n, L=params.starve_l)), "XPS": (PFET, dict(p, L=params.starve_l))}
        inputs = "ABC"[:int(family[-1])]
        devices = {f"XN{gate}": (NFET, n) for gate in inputs}
        devices.update({f"XP{gate}": (PFET, p) for gate in inputs})
        return devices
    if family == "ring":
        return {}
    if family in ("pair", "pair_pfet"):
        model = f"sky130_fd_pr__{params.kind}fet_01v8"
        fingers = 2 * params.units
        sizes = {"nf": fingers, "W": params.w * fingers, "L": params.l}
        return {"XA": (model, sizes), "XB": (model, sizes)}
    if family.startswith("mirror_"):
        model = f"sky130_fd_pr__{params.kind}fet_01v8"
        reference, output = 2 * params.ref_units, 2 * params.out_units
        devices = {}
        if params.reference:
            devices["XR"] = (model, {"nf": reference, "W": params.w * reference, "L": params.l})
        devices["XO"] = (model, {"nf": output, "W": params.w * output, "L": params.l})
        if params.switched:
            switch = params.switch_fingers
            devices["XS"] = (model, {"nf": switch, "W": params.switch_w * switch, "L": params.switch_l})
        return devices
    if family == "capcc":
        sizes = {"W": params.unit_w, "L": params.unit_l, "m": params.units}
        return {"XCA": (MIM, sizes), "XCB": (MIM, sizes)}
    if family == "resarr_series":
        sizes = {"L": params.units * params.l, "m": 1}
        return {"XRA": (POLY, sizes), "XRB": (POLY, sizes)}
    if family == "resarr_parallel":
        sizes = {"L": params.l, "m": 1}
        return {f"{name}[{unit}]": (POLY, sizes) for name in ("XRA", "XRB")
                for unit in range(1, params.units + 1)}
    if family == "pnparr":
        return {"XQ1": (PNP, {"m": 1}), "XQN": (PNP, {"m": params.group})}
    raise ParameterError(f"{family} has no device table")


def _check_cell(cell):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", cell):
        raise ParameterError(f"cell name {cell!r}: use letters, digits and underscores")
    # a symbol of the same name would set the port order of the top cell
    for name in (cell, core_name(cell)):
        if (LIBRARY / f"{name}.sym").exists() or (LIBRARY / f"{name}.sch").exists():
            raise ParameterError(f"cell name {cell!r} collides with the schematic library")


def core_schematic(family, params, name, folder):
    """The schematic= value that makes xschem write the subcircuit NAME.

    ngspice drops m on the kit's poly resistor, whose model nests two
    subcircuits, so a parallel group written as one device with m=units
    simulates as a single unit. Such a group gets a schematic of its own with
    one instance per unit, which LVS merges again.
    """
    if family != "resarr_parallel":
        return name
    text = (LIBRARY / f"{family}.sch").read_text()
    for device in ("XRA", "XRB"):
        if text.count(f"{{name={device}\n") != 1:
            raise XschemError(f"{family}.sch has no single instance {device} to expand")
        text = text.replace(f"{{name={device}\n", f"{{name={device}[{params.units}:1]\n")
    if text.count("mult=@units") != 2:
        raise XschemError(f"{family}.sch does not give both groups mult=@units")
    text = text.replace("mult=@units", "mult=1")
    path = Path(folder) / f"{name}.sch"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path.resolve())


def write_wrapper(cell, family, params, build_dir="build"):
    family, params = _resolve(family, params)
    _check_cell(cell)
    values = " ".join(f"{key}={_text(value)}" for key, value in as_dict(params).items()
                      if value is not None)

    # schematic= makes xschem write a separate subcircuit for this instance
    # and resolve the @parameters of the family schematic from it
    folder = Path(build_dir) / "xschem"
    schematic = core_schematic(family, params, core_name(cell), folder)
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{generated by khoril.xschem: {family} {values}}} -80 -140 0 0 0.3 0.3 {{}}",
        f"C {{{family}.sym}} 0 0 0 0 {{name=x1 schematic={schematic} {values}}}",
    ]
    for number, pin in enumerate(read_pins(LIBRARY / f"{family}.sym"), start=1):
        lines.append(f"C {{{PIN_SYMBOLS[pin.direction]}}} {pin.x:g} {pin.y:g} 0 0 "
                     f"{{name=p{number} lab={pin.name} sim_pinnumber={number}}}")

    path = folder / f"{cell}.sch"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_devices(text, cell, carried=True):
    """Flatten the hierarchy below CELL into kit devices with numeric sizes.

    With carried false a size that a device leaves out stays None, as in Magic's
    extracted netlists, which give a MOS no nf; a size that is written must
    still be a number.
    """
    subckts = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = subckts[words[1]] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append(words)
    if cell not in subckts:
        raise XschemError(f"no .subckt {cell} in the netlist")

    devices = []

    def expand(name, nets, prefix, depth):
        if depth > 16:
            raise XschemError(f"subcircuit nesting too deep at {prefix}")
        ports, body = subckts[name]
        for words in body:
            if words[0][0] not in "xX":
                raise XschemError(f"unexpected element {words[0]} in {name}")
            positional = [word for word in words[1:] if "=" not in word]
            model, nodes = positional[-1], positional[:-1]
            local = [nets.get(node, prefix + node) for node in nodes]
            if model in subckts:
                inner = subckts[model][0]
                if len(inner) != len(local):
                    raise XschemError(f"{words[0]} connects {len(local)} nets to {model} "
                                      f"with {len(inner)} ports")
                expand(model, dict(zip(inner, local)), f"{prefix}{words[0]}.", depth + 1)
                continue
            if not model.startswith("sky130_fd_pr__"):
                raise XschemError(f"{words[0]} uses {model}, which is neither a kit device "
                                  f"nor a subcircuit of the netlist")
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            values = {key.lower(): value for key, value in values.items()}
            needed = next((keys for part, keys in CARRIED
                           if model.startswith(f"sky130_fd_pr__{part}")), ("W", "L", "nf", *JUNCTIONS))
            sizes = {key: _number(values.get(key.lower(), "")) for key in ("W", "L", "nf", "m", *JUNCTIONS)}
            for key, size in sizes.items():
                if size is None and ((carried and key in needed) or key.lower() in values):
                    raise XschemError(f"{prefix}{words[0]}: {key}={values.get(key.lower())!r} "
                                      f"is not a number")
            if sizes["nf"] is not None:
                sizes["nf"] = int(sizes["nf"])
            devices.append(Device(prefix + words[0], model, tuple(local), **sizes))

    expand(cell, {port: port for port in subckts[cell][0]}, "", 0)
    return devices


def _close(a, b):
    return abs(a - b) <= TOLERANCE * max(1.0, abs(a), abs(b))


def check_netlist(text, cell, family, params):
    """Return a description of the first problem of the netlist, or None."""
    family, params = _resolve(family, params)
    devices = flat_devices(text, cell, PORTS[family])
    if isinstance(devices, str):
        return devices
    return _check_devices(devices, expected_devices(family, params))


def flat_devices(text, cell, ports):
    """The kit devices below CELL, or the first problem of the netlist as a string.

    The netlist must open with CELL and its ports, and carry no attribute that
    xschem left unresolved.
    """
    lines = _logical_lines(text)
    expected = [".subckt", cell, *ports]
    if not lines:
        return "the netlist is empty"
    first = lines[0].split()
    if [first[0].lower(), *first[1:]] != expected:
        return f"the netlist opens with {lines[0]!r}, expected {' '.join(expected)!r}"
    for line in lines:
        if "@" in line or "expr(" in line:
            return f"unresolved attribute in {line!r}"
    try:
        return read_devices(text, cell)
    except XschemError as error:
        return str(error)


def _check_devices(devices, expected):
    found = {device.name.rsplit(".", 1)[-1]: device for device in devices}
    if len(found) != len(devices) or sorted(found) != sorted(expected):
        names = " ".join(sorted(expected)) or "none, a tap ring only"
        return f"devices {' '.join(device.name for device in devices) or 'none'}, expected {names}"
    for name, (model, sizes) in expected.items():
        device = found[name]
        if device.model != model:
            return f"{device.name}: {device.model}, expected {model}"
        for key, size in sizes.items():
            value = getattr(device, key)
            if value is None:
                return f"{device.name}: no {key}, expected {size:g}"
            if not _close(value, size):
                return f"{device.name}: {key}={value:g}, expected {size:g}"
    return None


def _failure(problem, command, result=None):
    lines = [problem, "command: " + subprocess.list2cmdline(command)]
    if result is not None:
        lines.append(f"exit status: {result.returncode}")
        for label, stream in (("stdout", result.stdout), ("stderr", result.stderr)):
            lines.append(f"{label}:\n{stream.rstrip() or '(empty)'}")
    return XschemError("\n".join(lines))


def netlist(cell, family, params, build_dir="build"):
    family, params = _resolve(family, params)
    wrapper = write_wrapper(cell, family, params, build_dir)
    return run(cell, wrapper, lambda text: check_netlist(text, cell, family, params), build_dir)


def run(cell, schematic, check, build_dir="build"):
    """Netlist SCHEMATIC as the subcircuit CELL into build/spice; check(text) names a problem or None."""
    target = Path(build_dir) / "spice" / f"{cell}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    schematic = Path(schematic).resolve()

    program = shutil.which("xschem")
    if program is None:
        raise XschemError(f"xschem is not on PATH, so {target} cannot be netlisted")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (Path(pdk_root) / "sky130A/libs.tech/xschem/xschemrc").is_file():
        raise XschemError(f"PDK_ROOT={pdk_root!r} does not hold sky130A/libs.tech/xschem/xschemrc")

    with tempfile.TemporaryDirectory(prefix=f".{cell}.", dir=target.parent) as scratch:
        scratch = Path(scratch).resolve()
        home = scratch / "home"
        (home / ".xschem").mkdir(parents=True)
        (scratch / "tmp").mkdir()

        # the memory undo buffer crashes xschem 3.4.7 on instances that carry
        # schematic=, so the undo files stay on disk in a folder of this run
        # only (concurrent runs otherwise share /tmp and the recent file list)
        setup = f"set top_is_subckt 1; set lvs_netlist 1; set XSCHEM_TMP_DIR {{{scratch / 'tmp'}}}"
        command = [program, "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", setup,
                   "-o", str(scratch), "-N", f"{cell}.spice", str(schematic)]
        try:
            result = subprocess.run(command, cwd=scratch, env=dict(os.environ, HOME=str(home)),
                                    stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise _failure(f"xschem did not finish within {TIMEOUT_S} s", command) from None
        except OSError as error:
            raise _failure(f"xschem could not be started: {error}", command) from None

        output = scratch / f"{cell}.spice"
        if result.returncode != 0:
            raise _failure(f"xschem failed on {schematic}", command, result)
        if not output.is_file():
            raise _failure(f"xschem wrote no netlist for {cell}", command, result)
        problem = check(output.read_text())
        if problem:
            raise _failure(f"bad netlist for {cell}: {problem}", command, result)
        os.replace(output, target)
    return target


def _value(text):
    if text in ("True", "False"):
        return text == "True"
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or any("=" not in word for word in argv[2:]):
        print("usage: python3 -m khoril.xschem FAMILY CELL key=value ...", file=sys.stderr)
        return 2
    family, cell = argv[:2]
    params = {key: _value(value) for key, value in (word.split("=", 1) for word in argv[2:])}
    try:
        print(netlist(cell, family, params))
    except (ParameterError, TypeError, XschemError) as error:
        print(f"khoril.xschem: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
