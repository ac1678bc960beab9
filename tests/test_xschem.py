import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from khoril import xschem
from khoril.params import DelayParams, GateParams, ParameterError

GATE = GateParams(wn=1.0, wp=2.0, l=0.15, fingers=2)
DELAY = DelayParams(wn=1.0, wp=2.0, l=0.15, fingers=2, starve_l=0.5)
PARAMS = {"inv": GATE, "nand2": GATE, "nand3": GATE, "dly": DELAY}

PORTS = {
    "inv": (("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")),
    "nand2": (("A", "in"), ("B", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")),
    "nand3": (("A", "in"), ("B", "in"), ("C", "in"), ("Y", "out"),
              ("VDD", "inout"), ("VSS", "inout")),
    "dly": (("A", "in"), ("Y", "out"), ("VBP", "in"), ("VBN", "in"),
            ("VDD", "inout"), ("VSS", "inout")),
}

# drain gate source body, kind, length parameter
DEVICES = {
    "inv": {
        "XN": ("Y A VSS VSS", "nfet", "l"),
        "XP": ("Y A VDD VDD", "pfet", "l"),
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
    "dly": {
        "XPS": ("p1 VBP VDD VDD", "pfet", "starve_l"),
        "XP": ("Y A p1 VDD", "pfet", "l"),
        "XN": ("Y A n1 VSS", "nfet", "l"),
        "XNS": ("n1 VBN VSS VSS", "nfet", "starve_l"),
    },
}

PIN_TYPES = {"ipin": "in", "opin": "out", "iopin": "inout"}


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


@pytest.mark.parametrize("family", PORTS)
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
    jobs = [(f"{family}_{fingers}", family,
             DelayParams(wn=1.0, wp=2.0, fingers=fingers) if family == "dly"
             else GateParams(wn=1.0, wp=2.0, fingers=fingers))
            for family in PORTS for fingers in (1, 3)]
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
