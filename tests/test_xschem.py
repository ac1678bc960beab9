import dataclasses
import re
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import pytest

from khoril import xschem
from khoril.params import (CapArrayParams, DelayParams, GateParams, MirrorParams, PairParams,
                           ParameterError, PnpArrayParams, ResArrayParams, RingParams)
from khoril.primitives.sweep import SWEEP

GATE = GateParams(wn=1.0, wp=2.0, l=0.15, fingers=2)
DELAY = DelayParams(wn=1.0, wp=2.0, l=0.15, fingers=2, starve_l=0.5)
SPLIT = GateParams(wn=1.0, wp=2.8, l=0.15, fingers=2, split=True)
PARAMS = {"inv": GATE, "inv_split": SPLIT, "nand2": GATE, "nand3": GATE, "dly": DELAY}
SWITCHED = MirrorParams("n", 2.0, l=0.5, ref_units=1, ratio=8, switch_w=3.0, switch_l=0.2)
FEW = MirrorParams("n", 2.0, l=0.5, ref_units=1, ratio=3, switch_w=4.0, switch_l=0.2, switch_fingers=2)
SHARED = MirrorParams("n", 2.0, l=0.5, ref_units=1, ratio=3, switch_w=4.0, switch_l=0.2, switch_fingers=2,
                      reference=False)

PORTS = {
    "inv": (("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")),
    "inv_split": (("AP", "in"), ("AN", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")),
    "nand2": (("A", "in"), ("B", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")),
    "nand3": (("A", "in"), ("B", "in"), ("C", "in"), ("Y", "out"),
              ("VDD", "inout"), ("VSS", "inout")),
    "dly": (("A", "in"), ("Y", "out"), ("VBP", "in"), ("VBN", "in"),
            ("VDD", "inout"), ("VSS", "inout")),
    "ring": (("B", "inout"),),
    "mirror_n": (("IN", "in"), ("OUT", "out"), ("VSS", "inout")),
    "mirror_nsw": (("IN", "in"), ("OUT", "out"), ("EN", "in"), ("VSS", "inout")),
    "mirror_nsw_noref": (("IN", "in"), ("OUT", "out"), ("EN", "in"), ("VSS", "inout")),
    "mirror_p": (("IN", "in"), ("OUT", "out"), ("VDD", "inout")),
    "pair": (("INA", "in"), ("INB", "in"), ("DA", "out"), ("DB", "out"), ("S", "inout"),
             ("VSS", "inout")),
    "pair_pfet": (("INA", "in"), ("INB", "in"), ("DA", "out"), ("DB", "out"), ("S", "inout"),
                  ("VDD", "inout")),
    "capcc": (("TOPA", "inout"), ("BOTA", "inout"), ("TOPB", "inout"), ("BOTB", "inout"),
              ("VSS", "inout")),
    "resarr_series": (("A1", "inout"), ("A2", "inout"), ("B1", "inout"), ("B2", "inout"),
                      ("VSS", "inout")),
    "resarr_parallel": (("A1", "inout"), ("A2", "inout"), ("B1", "inout"), ("B2", "inout"),
                        ("VSS", "inout")),
    "pnparr": (("E1", "inout"), ("EN", "inout"), ("B", "inout"), ("C", "inout")),
}

# drain gate source body, kind, length parameter
DEVICES = {
    "inv": {
        "XN": ("Y A VSS VSS", "nfet", "l"),
        "XP": ("Y A VDD VDD", "pfet", "l"),
    },
    "inv_split": {
        "XN": ("Y AN VSS VSS", "nfet", "l"),
        "XP": ("Y AP VDD VDD", "pfet", "l"),
    },
    "nand2": {
        "XNA": ("Y A n1 VSS", "nfet", "l"),
        "XNB": ("n1 B VSS VSS", "nfet", "l"),
        "XPA": ("Y A VDD VDD", "pfet", "l"),
        "XPB": ("Y B VDD VDD", "pfet", "l"),
    },
    "nand3": {
        "XNA": ("Y A n1 VSS", "nfet", "l"),
        "XNB": ("n1 B n2 VSS", "nfet", "l"),
        "XNC": ("n2 C VSS VSS", "nfet", "l"),
        "XPA": ("Y A VDD VDD", "pfet", "l"),
        "XPB": ("Y B VDD VDD", "pfet", "l"),
        "XPC": ("Y C VDD VDD", "pfet", "l"),
    },
    # the layout puts Y on the outer strips of the inverter fingers, so Y is their source
    "dly": {
        "XPS": ("p1 VBP VDD VDD", "pfet", "starve_l"),
        "XP": ("p1 A Y VDD", "pfet", "l"),
        "XN": ("n1 A Y VSS", "nfet", "l"),
        "XNS": ("n1 VBN VSS VSS", "nfet", "starve_l"),
    },
}

# symbol: family, parameters, devices as drain gate source body, kind, nf, W; the switch XS takes switch_l
ANALOG = {
    "ring": ("ring", RingParams("p", 2.0, 2.0), {}),
    "mirror_n": ("mirror", MirrorParams("n", 2.0, l=0.5, ref_units=1, ratio=8), {
        "XR": ("IN IN VSS VSS", "nfet", 2, 4.0),
        "XO": ("OUT IN VSS VSS", "nfet", 16, 32.0),
    }),
    "mirror_nsw": ("mirror", SWITCHED, {
        "XR": ("IN IN VSS VSS", "nfet", 2, 4.0),
        "XO": ("mid IN VSS VSS", "nfet", 16, 32.0),
        "XS": ("OUT EN mid VSS", "nfet", 16, 48.0),
    }),
    "mirror_nsw_noref": ("mirror", SHARED, {
        "XO": ("mid IN VSS VSS", "nfet", 6, 12.0),
        "XS": ("OUT EN mid VSS", "nfet", 2, 8.0),
    }),
    "mirror_p": ("mirror", MirrorParams("p", 2.0, ref_units=1, ratio=4), {
        "XR": ("IN IN VDD VDD", "pfet", 2, 4.0),
        "XO": ("OUT IN VDD VDD", "pfet", 8, 16.0),
    }),
    "pair": ("pair", PairParams(2.0, units=4), {
        "XA": ("DA INA S VSS", "nfet", 8, 16.0),
        "XB": ("DB INB S VSS", "nfet", 8, 16.0),
    }),
    "pair_pfet": ("pair", PairParams(2.0, l=1.0, units=4, kind="p"), {
        "XA": ("DA INA S VDD", "pfet", 8, 16.0),
        "XB": ("DB INB S VDD", "pfet", 8, 16.0),
    }),
}

MIRROR_NETLIST = """\
.subckt mirror_t IN OUT VSS
x1 IN OUT VSS mirror_t_core
.ends
.subckt mirror_t_core IN OUT VSS
XR IN IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=1
XO OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W={width} nf={fingers} {junctions} m=1
.ends
"""
# eight drain and nine source strips of 2 um fingers, 0.29 um long
MIRROR_JUNCTIONS = "ad=4.64 as=5.22 pd=36.64 ps=41.22"

PIN_TYPES = {"ipin": "in", "opin": "out", "iopin": "inout"}


def with_junctions(text):
    """TEXT with the kit's junction areas and perimeters on every MOS line that has none."""
    def add(match):
        values = xschem.junctions(float(match["width"]), int(match["fingers"]))
        junctions = " ".join(f"{key.lower()}={value:.6g}" for key, value in values.items())
        return f"{match[0]} {junctions}"

    return re.sub(r"fet_01v8 L=\S+ W=(?P<width>\S+) nf=(?P<fingers>\d+)(?! ad=)", add, text)

MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po_0p35"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
ARRAYS = [(family, cell, params) for family in ("capcc", "resarr", "pnparr")
          for cell, params in SWEEP[family].items()]

CAPCC_NETLIST = """\
.subckt capcc_t TOPA BOTA TOPB BOTB VSS
x1 TOPA BOTA TOPB BOTB VSS capcc_t_core
.ends
.subckt capcc_t_core TOPA BOTA TOPB BOTB VSS
XCA TOPA BOTA sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=4
XCB TOPB BOTB sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=4
.ends
"""
RESARR_NETLIST = """\
.subckt resarr_t A1 A2 B1 B2 VSS
x1 A1 A2 B1 B2 VSS resarr_t_core
.ends
.subckt resarr_t_core A1 A2 B1 B2 VSS
XRA A2 A1 VSS sky130_fd_pr__res_high_po_0p35 L=16 mult=1 m=1
XRB B2 B1 VSS sky130_fd_pr__res_high_po_0p35 L=16 mult=1 m=1
.ends
"""
PARALLEL_NETLIST = RESARR_NETLIST.replace(
    "XRA A2 A1 VSS sky130_fd_pr__res_high_po_0p35 L=16 mult=1 m=1\n"
    "XRB B2 B1 VSS sky130_fd_pr__res_high_po_0p35 L=16 mult=1 m=1\n",
    "".join(f"{name}[{unit}] {ends} VSS sky130_fd_pr__res_high_po_0p35 L=1 mult=1 m=1\n"
            for name, ends in (("XRA", "A2 A1"), ("XRB", "B2 B1")) for unit in range(8, 0, -1)))
PNPARR_NETLIST = """\
.subckt pnparr_t E1 EN B C
x1 E1 EN B C pnparr_t_core
.ends
.subckt pnparr_t_core E1 EN B C
XQ1 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XQN C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
.ends
"""
SERIES = ResArrayParams(l=4.0, units=4)
PARALLEL = ResArrayParams(l=1.0, units=8, connection="parallel")


def first_line(text):
    return next(line for line in text.splitlines() if line.strip() and not line.startswith("*"))


def local(name):
    return name.rsplit(".", 1)[-1]


@pytest.fixture
def empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return home


@pytest.fixture
def fake_xschem(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(body):
        program = folder / "xschem"
        program.write_text("#!/bin/sh\n" + body)
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")

    return install


@pytest.mark.parametrize("family", PORTS)
def test_symbol_pin_order(family):
    pins = xschem.read_pins(xschem.LIBRARY / f"{family}.sym")
    assert [(pin.name, pin.direction) for pin in pins] == list(PORTS[family])
    assert xschem.PORTS[family] == tuple(name for name, _ in PORTS[family])


@pytest.mark.parametrize("family", PORTS)
def test_schematic_pins_match_symbol(family):
    text = (xschem.LIBRARY / f"{family}.sch").read_text()
    found = re.findall(r"^C \{(ipin|opin|iopin)\.sym\} .*\blab=(\w+)", text, re.MULTILINE)
    assert sorted((name, PIN_TYPES[kind]) for kind, name in found) == sorted(PORTS[family])


@pytest.mark.parametrize("family", PARAMS)
def test_netlist(family, tmp_path, empty_home):
    cell = f"{family}_t"
    params = PARAMS[family]
    path = xschem.netlist(cell, family, params, build_dir=tmp_path / "build")
    assert path == tmp_path / "build" / "spice" / f"{cell}.spice"
    assert (tmp_path / "build" / "xschem" / f"{cell}.sch").is_file()

    text = path.read_text()
    ports = " ".join(name for name, _ in PORTS[family])
    assert first_line(text).split() == f".subckt {cell} {ports}".split()

    devices = {local(device.name): device for device in xschem.read_devices(text, cell)}
    assert sorted(devices) == sorted(DEVICES[family])
    for name, (nets, kind, length) in DEVICES[family].items():
        device = devices[name]
        width = params.wn if kind == "nfet" else params.wp
        assert device.model == f"sky130_fd_pr__{kind}_01v8"
        assert [local(net) for net in device.terminals] == nets.split()
        assert device.W == pytest.approx(width * params.fingers)
        assert device.L == pytest.approx(getattr(params, length))
        assert device.nf == params.fingers


def test_device_sizes_follow_parameters(tmp_path, empty_home):
    params = GateParams(wn=19.995, wp=0.425, l=0.155, fingers=63)
    path = xschem.netlist("inv_wide", "inv", params, build_dir=tmp_path)
    devices = {local(device.name): device for device in xschem.read_devices(path.read_text(), "inv_wide")}
    assert devices["XN"].W == pytest.approx(19.995 * 63, abs=1e-9)
    assert devices["XP"].W == pytest.approx(0.425 * 63, abs=1e-9)
    assert devices["XN"].L == pytest.approx(0.155)


def test_concurrent_runs(tmp_path, empty_home):
    jobs = [(f"{family}_{fingers}", family, dataclasses.replace(PARAMS[family], fingers=fingers))
            for family in PARAMS for fingers in (1, 3)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        paths = list(pool.map(lambda job: xschem.netlist(*job, build_dir=tmp_path), jobs))
    for path, (cell, family, params) in zip(paths, jobs):
        assert xschem.check_netlist(path.read_text(), cell, family, params) is None
    assert sorted(entry.name for entry in (tmp_path / "spice").iterdir()) == \
        sorted(f"{cell}.spice" for cell, _, _ in jobs)


def test_missing_xschem_raises(tmp_path, monkeypatch):
    stale = tmp_path / "spice" / "inv_t.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(".subckt inv_t A Y VDD VSS\n.ends\n")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(xschem.XschemError, match="not on PATH"):
        xschem.netlist("inv_t", "inv", GATE, build_dir=tmp_path)
    assert not stale.exists()


def test_wrong_port_order_is_rejected(tmp_path, fake_xschem):
    fake_xschem(
        'while [ $# -gt 0 ]; do\n'
        '  case "$1" in -o) dir=$2; shift;; -N) name=$2; shift;; esac\n'
        '  shift\n'
        'done\n'
        'printf ".subckt inv_t Y A VDD VSS\\n.ends\\n" > "$dir/$name"\n')
    with pytest.raises(xschem.XschemError) as error:
        xschem.netlist("inv_t", "inv", GATE, build_dir=tmp_path)
    assert "expected '.subckt inv_t A Y VDD VSS'" in str(error.value)
    assert "command: " in str(error.value)
    assert not (tmp_path / "spice" / "inv_t.spice").exists()


def test_failed_run_reports_output(tmp_path, fake_xschem):
    fake_xschem('echo "segmentation fault" >&2\nexit 3\n')
    with pytest.raises(xschem.XschemError) as error:
        xschem.netlist("inv_t", "inv", GATE, build_dir=tmp_path)
    message = str(error.value)
    assert "exit status: 3" in message
    assert "segmentation fault" in message
    assert "--rcfile" in message
    assert not (tmp_path / "spice" / "inv_t.spice").exists()


def test_unknown_family_and_wrong_parameters():
    with pytest.raises(ParameterError):
        xschem.write_wrapper("nor2_t", "nor2", GATE)
    with pytest.raises(ParameterError):
        xschem.write_wrapper("inv_t", "inv", DELAY)
    with pytest.raises(ParameterError):
        xschem.write_wrapper("nand2", "inv", GATE)


def test_parameters_from_mapping(tmp_path):
    path = xschem.write_wrapper("dly_t", "dly", {"wn": 1.0, "wp": 2.0, "fingers": 2},
                                build_dir=tmp_path)
    text = path.read_text()
    assert "schematic=dly_t_core wn=1 wp=2 l=0.15 fingers=2 starve_l=0.5" in text
    assert "khoril.xschem" in text


@pytest.mark.parametrize("symbol", ANALOG)
def test_analog_netlist(symbol, tmp_path, empty_home):
    family, params, expected = ANALOG[symbol]
    cell = f"{symbol}_t"
    path = xschem.netlist(cell, family, params, build_dir=tmp_path / "build")
    assert path == tmp_path / "build" / "spice" / f"{cell}.spice"
    assert f"C {{{symbol}.sym}}" in (tmp_path / "build" / "xschem" / f"{cell}.sch").read_text()

    text = path.read_text()
    ports = " ".join(name for name, _ in PORTS[symbol])
    assert first_line(text).split() == f".subckt {cell} {ports}".split()

    devices = {local(device.name): device for device in xschem.read_devices(text, cell)}
    assert sorted(devices) == sorted(expected)
    for name, (nets, kind, fingers, width) in expected.items():
        device = devices[name]
        assert device.model == f"sky130_fd_pr__{kind}_01v8"
        assert [local(net) for net in device.terminals] == nets.split()
        assert device.nf == fingers
        assert device.W == pytest.approx(width)
        assert device.L == pytest.approx(params.switch_l if name == "XS" else params.l)


def test_ports_of():
    assert xschem.ports_of("mirror", ANALOG["mirror_n"][1]) == ("IN", "OUT", "VSS")
    assert xschem.ports_of("mirror", {"kind": "p", "w": 2.0, "ratio": 2}) == ("IN", "OUT", "VDD")
    assert xschem.ports_of("pair", ANALOG["pair"][1]) == xschem.PORTS["pair"]
    for family, pins in PORTS.items():
        assert xschem.ports_of(family) == tuple(name for name, _ in pins)
    with pytest.raises(ParameterError):
        xschem.ports_of("mirror")


@pytest.mark.parametrize("width, fingers, junctions, problem", [
    (32, 16, MIRROR_JUNCTIONS, None),
    (30, 16, MIRROR_JUNCTIONS, "XO: W=30, expected 32"),
    (32, 8, MIRROR_JUNCTIONS, "XO: nf=8, expected 16"),
    (32, 16, MIRROR_JUNCTIONS.replace("ad=4.64", "ad=5.22"), "XO: AD=5.22, expected 4.64"),
    (32, 16, MIRROR_JUNCTIONS.replace("ps=41.22", "ps=36.64"), "XO: PS=36.64, expected 41.22"),
    (32, 16, MIRROR_JUNCTIONS.replace("as=5.22 ", ""), "XO: AS=None is not a number"),
    (32, 16, MIRROR_JUNCTIONS.replace("pd=36.64", "pd=wide"), "XO: PD='wide' is not a number"),
])
def test_mirror_sizes_are_checked(width, fingers, junctions, problem, tmp_path, fake_xschem):
    text = MIRROR_NETLIST.format(width=width, fingers=fingers, junctions=junctions)
    netlist = text.replace("\n", "\\n")
    fake_xschem(
        'while [ $# -gt 0 ]; do\n'
        '  case "$1" in -o) dir=$2; shift;; -N) name=$2; shift;; esac\n'
        '  shift\n'
        'done\n'
        f'printf "{netlist}" > "$dir/$name"\n')
    params = ANALOG["mirror_n"][1]
    if problem is None:
        path = xschem.netlist("mirror_t", "mirror", params, build_dir=tmp_path)
        assert path.read_text() == text
        return
    with pytest.raises(xschem.XschemError, match=problem):
        xschem.netlist("mirror_t", "mirror", params, build_dir=tmp_path)
    assert not (tmp_path / "spice" / "mirror_t.spice").exists()


def array_devices(family, params):
    """Terminals and sizes of each device, worked out from the parameters."""
    if family == "capcc":
        sizes = {"W": params.unit_w, "L": params.unit_l, "m": params.units}
        return {"XCA": (MIM, "TOPA BOTA", sizes), "XCB": (MIM, "TOPB BOTB", sizes)}
    if family == "resarr":
        # the resistor's two ends may come in either order, its body last
        if params.connection == "series":
            sizes = {"W": None, "L": params.units * params.l, "m": 1}
            return {"XRA": (POLY, "A1 A2 VSS", sizes), "XRB": (POLY, "B1 B2 VSS", sizes)}
        # one instance per parallel unit, because ngspice drops m on this resistor
        sizes = {"W": None, "L": params.l, "m": 1}
        return {f"{name}[{unit}]": (POLY, f"{group}1 {group}2 VSS", sizes)
                for name, group in (("XRA", "A"), ("XRB", "B")) for unit in range(1, params.units + 1)}
    return {"XQ1": (PNP, "C B E1", {"W": None, "L": None, "m": 1}),
            "XQN": (PNP, "C B EN", {"W": None, "L": None, "m": params.rows * params.columns - 1})}


@pytest.mark.parametrize("family, cell, params", ARRAYS, ids=[cell for _, cell, _ in ARRAYS])
def test_array_netlist(family, cell, params, tmp_path, empty_home):
    path = xschem.netlist(cell, family, params, build_dir=tmp_path / "build")
    assert path == tmp_path / "build" / "spice" / f"{cell}.spice"
    symbol = f"{family}_{params.connection}" if family == "resarr" else family
    assert f"C {{{symbol}.sym}}" in (tmp_path / "build" / "xschem" / f"{cell}.sch").read_text()

    text = path.read_text()
    ports = " ".join(name for name, _ in PORTS[symbol])
    assert first_line(text).split() == f".subckt {cell} {ports}".split()
    assert xschem.ports_of(family, params) == tuple(ports.split())

    devices = {local(device.name): device for device in xschem.read_devices(text, cell)}
    expected = array_devices(family, params)
    assert sorted(devices) == sorted(expected)
    for name, (model, nets, sizes) in expected.items():
        device = devices[name]
        terminals = [local(net) for net in device.terminals]
        assert device.model == model
        if family == "resarr":
            terminals = sorted(terminals[:2]) + terminals[2:]
        assert terminals == nets.split()
        for key, size in sizes.items():
            assert getattr(device, key) == (None if size is None else pytest.approx(size)), key


@pytest.mark.parametrize("netlist, family, params, problem", [
    (CAPCC_NETLIST, "capcc", CapArrayParams(4.0, 4.0, units=4), None),
    (CAPCC_NETLIST.replace("L=4 m=4\nXCB", "L=4 m=3\nXCB"), "capcc",
     CapArrayParams(4.0, 4.0, units=4), "XCA: m=3, expected 4"),
    (CAPCC_NETLIST.replace("W=4 L=4 m=4\n.ends", "W=4.2 L=4 m=4\n.ends"), "capcc",
     CapArrayParams(4.0, 4.0, units=4), "XCB: W=4.2, expected 4"),
    (CAPCC_NETLIST.replace(" m=4", " MF=4"), "capcc", CapArrayParams(4.0, 4.0, units=4),
     "XCA: m=None is not a number"),
    (CAPCC_NETLIST, "capcc", CapArrayParams(6.0, 6.0, units=4), "XCA: W=4, expected 6"),
    (RESARR_NETLIST, "resarr", SERIES, None),
    (RESARR_NETLIST.replace("L=16", "L=4"), "resarr", SERIES, "XRA: L=4, expected 16"),
    (RESARR_NETLIST.replace("L=16 mult=1 m=1", "L=4 mult=4 m=4"), "resarr", SERIES,
     "XRA: L=4, expected 16"),
    (PARALLEL_NETLIST, "resarr", PARALLEL, None),
    (RESARR_NETLIST.replace("L=16 mult=1 m=1", "L=1 mult=8 m=8"), "resarr", PARALLEL,
     "devices x1.XRA x1.XRB, expected XRA[1]"),
    (PARALLEL_NETLIST.replace("XRB[1] B2 B1 VSS sky130_fd_pr__res_high_po_0p35 L=1 mult=1 m=1\n", ""),
     "resarr", PARALLEL, "expected"),
    (PARALLEL_NETLIST.replace("XRA[3] A2 A1 VSS sky130_fd_pr__res_high_po_0p35 L=1 mult=1 m=1",
                              "XRA[3] A2 A1 VSS sky130_fd_pr__res_high_po_0p35 L=1 mult=2 m=2"),
     "resarr", PARALLEL, "XRA[3]: m=2, expected 1"),
    (PARALLEL_NETLIST.replace("L=1 mult", "L=16 mult"), "resarr", PARALLEL, "L=16, expected 1"),
    (PNPARR_NETLIST, "pnparr", PnpArrayParams(3, 3), None),
    (PNPARR_NETLIST.replace("m=8", "m=7"), "pnparr", PnpArrayParams(3, 3),
     "XQN: m=7, expected 8"),
    (PNPARR_NETLIST, "pnparr", PnpArrayParams(3, 5), "XQN: m=8, expected 14"),
    (PNPARR_NETLIST.replace("EN sky130_fd_pr__pnp_05v5_W3p40L3p40",
                            "EN sky130_fd_pr__pnp_05v5_W0p68L0p68"), "pnparr", PnpArrayParams(3, 3),
     "XQN: sky130_fd_pr__pnp_05v5_W0p68L0p68, expected sky130_fd_pr__pnp_05v5_W3p40L3p40"),
])
def test_array_sizes_are_checked(netlist, family, params, problem, tmp_path, fake_xschem):
    cell = f"{family}_t"
    printed = netlist.replace("\n", "\\n")
    fake_xschem(
        'while [ $# -gt 0 ]; do\n'
        '  case "$1" in -o) dir=$2; shift;; -N) name=$2; shift;; esac\n'
        '  shift\n'
        'done\n'
        f'printf "{printed}" > "$dir/$name"\n')
    if problem is None:
        path = xschem.netlist(cell, family, params, build_dir=tmp_path)
        assert path.read_text() == netlist
        return
    with pytest.raises(xschem.XschemError, match=re.escape(problem)):
        xschem.netlist(cell, family, params, build_dir=tmp_path)
    assert not (tmp_path / "spice" / f"{cell}.spice").exists()


def test_resarr_connection_picks_the_symbol(tmp_path):
    path = xschem.write_wrapper("resarr_t", "resarr", PARALLEL, build_dir=tmp_path)
    text = path.read_text()
    assert "C {resarr_parallel.sym}" in text
    core = re.search(r"schematic=(\S+) l=1 units=8 connection=parallel", text).group(1)
    assert core.endswith("resarr_t_core.sch")
    core_text = Path(core).read_text()
    assert "{name=XRA[8:1]\n" in core_text and "{name=XRB[8:1]\n" in core_text
    assert "mult=@units" not in core_text
    assert "C {resarr_series.sym}" in xschem.write_wrapper("resarr_t", "resarr", SERIES,
                                                           build_dir=tmp_path).read_text()
    assert xschem.ports_of("resarr", SERIES) == ("A1", "A2", "B1", "B2", "VSS")
    with pytest.raises(ParameterError, match="connection='series'"):
        xschem.write_wrapper("resarr_t", "resarr_series", PARALLEL, build_dir=tmp_path)
    with pytest.raises(ParameterError):
        xschem.ports_of("resarr")
    with pytest.raises(ParameterError):
        xschem.write_wrapper("pnparr_t", "pnparr", SERIES, build_dir=tmp_path)


def test_only_the_ring_has_no_devices():
    ring = ".subckt ring_t B\nx1 B ring_t_core\n.ends\n.subckt ring_t_core B\n.ends\n"
    assert xschem.check_netlist(ring, "ring_t", "ring", ANALOG["ring"][1]) is None

    pair = ".subckt pair_t INA INB DA DB S VSS\n.ends\n"
    assert "expected XA XB" in xschem.check_netlist(pair, "pair_t", "pair", ANALOG["pair"][1])
    mirror = MIRROR_NETLIST.split(".ends")[0] + ".ends\n"
    assert "expected XO XR" in xschem.check_netlist(mirror.replace("x1 IN OUT VSS mirror_t_core\n", ""),
                                                    "mirror_t", "mirror", ANALOG["mirror_n"][1])
    inverter = ".subckt inv_t A Y VDD VSS\n.ends\n"
    assert "expected XN XP" in xschem.check_netlist(inverter, "inv_t", "inv", GATE)

    stray = ring.replace(".subckt ring_t_core B\n",
                         with_junctions(".subckt ring_t_core B\nXD B B B B sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1\n"))
    assert "expected none" in xschem.check_netlist(stray, "ring_t", "ring", ANALOG["ring"][1])


def test_mirror_kind_picks_the_symbol(tmp_path):
    path = xschem.write_wrapper("mirror_t", "mirror", {"kind": "p", "w": 2.0, "ratio": 2},
                                build_dir=tmp_path)
    text = path.read_text()
    assert "C {mirror_p.sym}" in text
    assert "schematic=mirror_t_core kind=p w=2 l=0.5 ref_units=1 ratio=2" in text
    with pytest.raises(ParameterError, match="kind='n'"):
        xschem.write_wrapper("mirror_t", "mirror_n", ANALOG["mirror_p"][1], build_dir=tmp_path)
    with pytest.raises(ParameterError):
        xschem.write_wrapper("pair_t", "pair", ANALOG["mirror_n"][1], build_dir=tmp_path)


def test_pair_kind_picks_the_symbol(tmp_path):
    text = xschem.write_wrapper("pair_t", "pair", {"w": 2.0, "units": 4, "kind": "p"},
                                build_dir=tmp_path).read_text()
    assert "C {pair_pfet.sym}" in text
    assert "schematic=pair_t_core w=2 l=0.5 units=4 dummies=1 ring_width=0.29 kind=p gate_ends=1 short=False}" in text
    assert "C {pair.sym}" in xschem.write_wrapper("pair_t", "pair", ANALOG["pair"][1],
                                                  build_dir=tmp_path).read_text()
    assert xschem.ports_of("pair", ANALOG["pair_pfet"][1]) == ("INA", "INB", "DA", "DB", "S", "VDD")
    with pytest.raises(ParameterError, match="pair_pfet takes kind='p', got kind='n'"):
        xschem.write_wrapper("pair_t", "pair_pfet", ANALOG["pair"][1], build_dir=tmp_path)
    with pytest.raises(ParameterError, match="kind = 'q'"):
        xschem.ports_of("pair", {"w": 2.0, "kind": "q"})


def test_sweep_cell_pair_p_clears_the_symbol_library():
    cells = {cell for members in SWEEP.values() for cell in members}
    assert "pair_p" in cells
    xschem._check_cell("pair_p")


PFET_PAIR_NETLIST = with_junctions("""\
.subckt pair_t INA INB DA DB S VDD
x1 INA INB DA DB S VDD pair_t_core
.ends
.subckt pair_t_core INA INB DA DB S VDD
XA DA INA S VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=8 m=1
XB DB INB S VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=8 m=1
.ends
""")


@pytest.mark.parametrize("edit, problem", [
    (None, None),
    (("XB DB INB S VDD sky130_fd_pr__pfet_01v8", "XB DB INB S VDD sky130_fd_pr__nfet_01v8"),
     "XB: sky130_fd_pr__nfet_01v8, expected sky130_fd_pr__pfet_01v8"),
    (("L=1 W=16 nf=8 ad=2.32", "L=0.5 W=16 nf=8 ad=2.32"), "XA: L=0.5, expected 1"),
    (("ad=2.32 pd=18.32", "ad=2.9 pd=18.32"), "XA: AD=2.9, expected 2.32"),
    (("S VDD\nx1", "S VSS\nx1"), "expected '.subckt pair_t INA INB DA DB S VDD'"),
], ids=["right", "model", "length", "drain-area", "rail"])
def test_pfet_pair_sizes_are_checked(edit, problem):
    netlist = PFET_PAIR_NETLIST if edit is None else PFET_PAIR_NETLIST.replace(*edit, 1)
    assert netlist != PFET_PAIR_NETLIST or edit is None
    found = xschem.check_netlist(netlist, "pair_t", "pair", ANALOG["pair_pfet"][1])
    if problem is None:
        assert found is None
    else:
        assert problem in found


def test_command_line_takes_the_kind(tmp_path, monkeypatch, empty_home):
    monkeypatch.chdir(tmp_path)
    assert xschem.main(["mirror", "mirror_cli", "kind=p", "w=2.0", "ratio=4"]) == 0
    text = (tmp_path / "build" / "spice" / "mirror_cli.spice").read_text()
    assert first_line(text).split() == ".subckt mirror_cli IN OUT VDD".split()
    assert xschem.main(["pair", "pair_cli", "kind=p", "w=2.0", "units=4"]) == 0
    text = (tmp_path / "build" / "spice" / "pair_cli.spice").read_text()
    assert first_line(text).split() == ".subckt pair_cli INA INB DA DB S VDD".split()
    assert xschem.main(["pair", "pair_cli", "kind=pmos", "w=2.0"]) == 1


def test_command_line_takes_split(tmp_path, monkeypatch, empty_home):
    monkeypatch.chdir(tmp_path)
    assert xschem.main(["inv", "inv_cli", "wn=1.0", "wp=2.8", "split=True"]) == 0
    text = (tmp_path / "build" / "spice" / "inv_cli.spice").read_text()
    assert first_line(text).split() == ".subckt inv_cli AP AN Y VDD VSS".split()
    assert xschem.main(["nand2", "nand2_cli", "wn=1.0", "wp=1.7", "split=True"]) == 1
    assert xschem.main(["inv", "inv_cli", "wn=1.0", "wp=2.8", "split=yes"]) == 1


def test_logic_device_checked_by_name_and_size():
    swapped = ".subckt inv_t A Y VDD VSS\nXN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2\n" \
              "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2\n.ends\n"
    right = swapped.replace("W=4", "W=x").replace("W=2", "W=4").replace("W=x", "W=2")
    params = GateParams(wn=1.0, wp=2.0, fingers=2)
    assert "XN: W=4, expected 2" in xschem.check_netlist(with_junctions(swapped), "inv_t", "inv", params)
    assert xschem.check_netlist(with_junctions(right), "inv_t", "inv", params) is None


SWITCHED_NETLIST = with_junctions("""\
.subckt mirror_t IN OUT EN VSS
x1 IN OUT EN VSS mirror_t_core
.ends
.subckt mirror_t_core IN OUT EN VSS
XR IN IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=1
XO mid IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=16 m=1
XS OUT EN mid VSS sky130_fd_pr__nfet_01v8 L=0.2 W=48 nf=16 m=1
.ends
""")


@pytest.mark.parametrize("edit, problem", [
    (None, None),
    (("W=48", "W=16"), "XS: W=16, expected 48"),
    (("L=0.2", "L=0.5"), "XS: L=0.5, expected 0.2"),
    (("L=0.2 W=48 nf=16", "L=0.2 W=48 nf=8"), "XS: nf=8, expected 16"),
    (("L=0.2 W=48 nf=16 ad=6.96", "L=0.2 W=48 nf=16 ad=3.48"), "XS: AD=3.48, expected 6.96"),
    ((SWITCHED_NETLIST.splitlines(keepends=True)[-2], ""),
     "devices x1.XR x1.XO, expected XO XR XS"),
    (("nfet_01v8 L=0.2", "pfet_01v8 L=0.2"), "XS: sky130_fd_pr__pfet_01v8, expected sky130_fd_pr__nfet_01v8"),
    (("IN OUT EN VSS\nx1", "IN EN OUT VSS\nx1"), "expected '.subckt mirror_t IN OUT EN VSS'"),
], ids=["right", "width", "length", "fingers", "drain-area", "missing", "model", "port-order"])
def test_switch_sizes_are_checked(edit, problem):
    netlist = SWITCHED_NETLIST if edit is None else SWITCHED_NETLIST.replace(*edit)
    assert netlist != SWITCHED_NETLIST or edit is None
    found = xschem.check_netlist(netlist, "mirror_t", "mirror", SWITCHED)
    if problem is None:
        assert found is None
    else:
        assert problem in found


def test_unswitched_mirror_fails_the_switched_check():
    bare = MIRROR_NETLIST.format(width=32, fingers=16, junctions=MIRROR_JUNCTIONS)
    assert "expected '.subckt mirror_t IN OUT EN VSS'" in xschem.check_netlist(bare, "mirror_t", "mirror", SWITCHED)


def test_switch_picks_the_symbol(tmp_path):
    text = xschem.write_wrapper("mirror_t", "mirror", SWITCHED, build_dir=tmp_path).read_text()
    assert "C {mirror_nsw.sym}" in text
    assert "ratio=8 dummies=1 ring_width=0.29 switch_w=3 switch_l=0.2 switch_fingers=16 reference=True}" in text
    bare = xschem.write_wrapper("mirror_t", "mirror", ANALOG["mirror_n"][1], build_dir=tmp_path).read_text()
    assert "C {mirror_n.sym}" in bare
    assert "switch_w" not in bare
    assert xschem.ports_of("mirror", SWITCHED) == ("IN", "OUT", "EN", "VSS")
    assert xschem.ports_of("mirror", {"kind": "n", "w": 2.0, "ratio": 2, "switch_w": 1.0}) == \
        ("IN", "OUT", "EN", "VSS")
    with pytest.raises(ParameterError, match="switched=True, got switched=False"):
        xschem.write_wrapper("mirror_t", "mirror_nsw", ANALOG["mirror_n"][1], build_dir=tmp_path)
    with pytest.raises(ParameterError, match="switched=False, got switched=True"):
        xschem.write_wrapper("mirror_t", "mirror_n", SWITCHED, build_dir=tmp_path)
    with pytest.raises(ParameterError, match="only a kind 'n' mirror"):
        xschem.ports_of("mirror", {"kind": "p", "w": 2.0, "ratio": 2, "switch_w": 1.0})


def test_split_picks_the_symbol(tmp_path):
    text = xschem.write_wrapper("inv_t", "inv", SPLIT, build_dir=tmp_path).read_text()
    assert "C {inv_split.sym}" in text
    assert "fingers=2 split=True}" in text
    assert "C {inv.sym}" in xschem.write_wrapper("inv_t", "inv", GATE, build_dir=tmp_path).read_text()
    assert xschem.ports_of("inv", SPLIT) == ("AP", "AN", "Y", "VDD", "VSS")
    assert xschem.ports_of("inv", GATE) == ("A", "Y", "VDD", "VSS")
    with pytest.raises(ParameterError, match="inv_split takes split=True, got split=False"):
        xschem.write_wrapper("inv_t", "inv_split", GATE, build_dir=tmp_path)


@pytest.mark.parametrize("family", ["nand2", "nand3"])
def test_split_on_a_nand_is_refused(family, tmp_path):
    with pytest.raises(ParameterError, match=f"{family} takes split=False, got split=True"):
        xschem.write_wrapper(f"{family}_t", family, SPLIT, build_dir=tmp_path)
    with pytest.raises(ParameterError, match=f"{family} takes split=False"):
        xschem.ports_of(family, SPLIT)
    assert not (tmp_path / "xschem").exists()


def test_split_devices_are_checked_by_gate():
    netlist = with_junctions(".subckt inv_t AP AN Y VDD VSS\nXN Y AN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2\n"
                             "XP Y AP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=2\n.ends\n")
    assert xschem.check_netlist(netlist, "inv_t", "inv", SPLIT) is None
    assert "XP: W=2.8, expected 5.6" in xschem.check_netlist(netlist.replace("W=5.6", "W=2.8"), "inv_t", "inv", SPLIT)
    assert "expected '.subckt inv_t AP AN Y VDD VSS'" in \
        xschem.check_netlist(netlist.replace("AP AN Y", "AN AP Y"), "inv_t", "inv", SPLIT)
    assert "expected '.subckt inv_t A Y VDD VSS'" in xschem.check_netlist(netlist, "inv_t", "inv", GATE)


def test_few_switch_fingers_netlist(tmp_path, empty_home):
    path = xschem.netlist("mirror_few", "mirror", FEW, build_dir=tmp_path)
    devices = {local(device.name): device for device in xschem.read_devices(path.read_text(), "mirror_few")}
    assert sorted(devices) == ["XO", "XR", "XS"]
    assert (devices["XS"].nf, devices["XS"].W) == (2, pytest.approx(8.0))
    assert (devices["XO"].nf, devices["XO"].W) == (6, pytest.approx(12.0))
    # the junctions follow the two switch fingers, as the kit's symbol gives them
    for key, value in xschem.junctions(8.0, 2).items():
        assert getattr(devices["XS"], key) == pytest.approx(value), key


FEW_NETLIST = with_junctions("""\
.subckt mirror_t IN OUT EN VSS
x1 IN OUT EN VSS mirror_t_core
.ends
.subckt mirror_t_core IN OUT EN VSS
XR IN IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=1
XO mid IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 m=1
XS OUT EN mid VSS sky130_fd_pr__nfet_01v8 L=0.2 W=8 nf=2 m=1
.ends
""")


@pytest.mark.parametrize("edit, params, problem", [
    (None, FEW, None),
    (("W=8 nf=2", "W=24 nf=2"), FEW, "XS: W=24, expected 8"),
    (("W=8 nf=2", "W=8 nf=6"), FEW, "XS: nf=6, expected 2"),
    ((FEW_NETLIST.splitlines(keepends=True)[4], ""), FEW, "devices x1.XO x1.XS, expected XO XR XS"),
    ((FEW_NETLIST.splitlines(keepends=True)[4], ""), SHARED, None),
    (None, SHARED, "devices x1.XR x1.XO x1.XS, expected XO XS"),
], ids=["right", "width", "fingers", "missing-reference", "shared", "reference-left-in"])
def test_switch_fingers_and_reference_are_checked(edit, params, problem):
    assert FEW_NETLIST.splitlines()[4].startswith("XR ")
    netlist = FEW_NETLIST if edit is None else FEW_NETLIST.replace(*edit)
    assert netlist != FEW_NETLIST or edit is None
    found = xschem.check_netlist(netlist, "mirror_t", "mirror", params)
    if problem is None:
        assert found is None
    else:
        assert problem in found


def test_shared_reference_picks_the_symbol(tmp_path):
    text = xschem.write_wrapper("mirror_t", "mirror", SHARED, build_dir=tmp_path).read_text()
    assert "C {mirror_nsw_noref.sym}" in text
    assert "switch_w=4 switch_l=0.2 switch_fingers=2 reference=False}" in text
    assert "C {mirror_nsw.sym}" in xschem.write_wrapper("mirror_t", "mirror", FEW, build_dir=tmp_path).read_text()
    assert xschem.ports_of("mirror", SHARED) == ("IN", "OUT", "EN", "VSS")
    assert sorted(xschem.expected_devices("mirror", SHARED)) == ["XO", "XS"]
    with pytest.raises(ParameterError, match="mirror_nsw takes reference=True, got reference=False"):
        xschem.write_wrapper("mirror_t", "mirror_nsw", SHARED, build_dir=tmp_path)
    with pytest.raises(ParameterError, match="mirror_nsw_noref takes reference=False, got reference=True"):
        xschem.write_wrapper("mirror_t", "mirror_nsw_noref", FEW, build_dir=tmp_path)
    with pytest.raises(ParameterError, match="reference = False: only a switched mirror"):
        xschem.ports_of("mirror", {"kind": "n", "w": 2.0, "ratio": 2, "reference": False})


def test_noref_schematic_has_no_reference_device():
    text = (xschem.LIBRARY / "mirror_nsw_noref.sch").read_text()
    assert "name=XR" not in text
    assert re.findall(r"\{name=(X\w+)", text) == ["XO", "XS"]
    switched = (xschem.LIBRARY / "mirror_nsw.sch").read_text()
    # the XO and XS devices are those of mirror_nsw, word for word
    for name in ("XO", "XS"):
        block = re.search(r"C \{sky130_fd_pr/nfet_01v8.sym\} [^{]*\{name=" + name + r"\n.*?\}\n", text, re.S)
        assert block and block.group(0) in switched, name
