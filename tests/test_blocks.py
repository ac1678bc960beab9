import re
from dataclasses import replace

import pytest

from khoril import xschem
from khoril.blocks import blocks, sheet, uwb_bias, uwb_ctrl, uwb_driver, uwb_front
from khoril.params import GateParams, ParameterError


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    return {block.name: (block, sheet.netlist(block, folder).read_text()) for block in blocks()}


@pytest.mark.parametrize("name", ["uwb_ctrl", "uwb_front", "uwb_driver", "uwb_bias"])
def test_block_netlist_opens_with_its_ports(netlists, name):
    block, text = netlists[name]
    first = next(line for line in text.splitlines() if line.strip() and not line.startswith("*"))
    assert first.split() == [".subckt", name, *(port for port, _ in block.ports)]
    assert sheet.check_netlist(text, block) is None


def test_front_devices(netlists):
    block, text = netlists["uwb_front"]
    devices = xschem.read_devices(text, "uwb_front")
    # 7 width inverters, 2 + 1 drive inverters, two delay chains of 3, two keepers: 2 devices each
    inverters = uwb_front.WIDTH_STAGES + 3 + 2 * uwb_front.DELAY_STAGES + 2
    combining, nand, caps, resistors = 2 * 2, 6, 2, 2 * 32
    assert len(devices) == 2 * inverters + combining + nand + caps + resistors
    keeper = [device for device in devices if device.name.lower().startswith("xkeepp.")]
    assert {device.L for device in keeper} == {1.0}


def test_driver_legs_cross_their_drains(netlists):
    _, text = netlists["uwb_driver"]
    devices = {device.name: device for device in xschem.read_devices(text, "uwb_driver")}
    assert devices["xpaira.XA"].terminals[:2] == ("OUTN", "YP")
    assert devices["xpairb.XA"].terminals[:2] == ("OUTN", "YN")
    assert devices["xpairb.XB"].terminals[:2] == ("OUTP", "YP")
    assert devices["xtaila.XS"].terminals[1] == "EN_A"
    assert devices["xtailb.XS"].terminals[1] == "EN_B"


def test_bias_devices(netlists):
    block, text = netlists["uwb_bias"]
    devices = xschem.read_devices(text, "uwb_bias")
    family = [block.cells[instance.cell][0] for instance in block.instances]
    assert (family.count("mirror"), family.count("pair")) == (5, 5)
    # two devices per mirror, pair, inverter, capcc and series array, 16 in the parallel ptat resistor
    assert len(devices) == 2 * 5 + 2 * 5 + 2 * 2 + 2 + 3 * 2 + 16 + 2 == 50

    # the decoupling pair has both gates on VB and everything else on VSS
    for device in (device for device in devices if device.name.startswith("xvbcap.")):
        assert device.terminals == ("VSS", "VB", "VSS", "VSS")


def test_bias_emitters_meet_the_amplifier_directly(netlists):
    _, text = netlists["uwb_bias"]
    devices = {device.name: device for device in xschem.read_devices(text, "uwb_bias")}
    unit, group = devices["xpnp.XQ1"], devices["xpnp.XQN"]
    assert unit.terminals == ("VSS", "BASE", "EMIT1") and unit.m == 1
    assert group.terminals == ("VSS", "BASE", "EMIT8") and group.m == 8

    # each emitter node holds only its branch source, its emitter or resistor and one amplifier gate
    def touching(net):
        return {(name, index) for name, device in devices.items()
                for index, terminal in enumerate(device.terminals) if terminal == net}

    resistor = {(name, index) for name, index in touching("RTOP") if name.startswith("xres.")}
    assert touching("EMIT1") == {("xpnp.XQ1", 2), ("xcore.XA", 0), ("xamp.XB", 1)}
    assert touching("RTOP") == {("xcore.XB", 0), ("xamp.XA", 1)} | resistor
    assert len(resistor) == 8


def test_bias_copies_of_pbias(netlists):
    _, text = netlists["uwb_bias"]
    devices = xschem.read_devices(text, "uwb_bias")

    # every device on PBIAS is a plain source from VDD, since the amplifier drives the node
    on_gate = [device for device in devices if device.terminals[1] == "PBIAS"]
    assert all(device.terminals[2] == "VDD" and device.terminals[0] != "PBIAS" for device in on_gate)
    assert len({device.L for device in on_gate}) == 1
    current = {}
    for device in on_gate:
        current[device.terminals[0]] = current.get(device.terminals[0], 0) + device.W
    assert current["EMIT1"] == current["RTOP"]
    assert current["IBIAS"] == 8 * current["EMIT1"]

    # the load diode has the branch devices' width per current, so PBIAS sits at its voltage
    sizes = {device.name: device for device in devices}
    assert (sizes["xload.XR"].W, sizes["xload.XR"].L) == (sizes["xcore.XA"].W, sizes["xcore.XA"].L)

    # the starving diodes keep the current per width of the delay cells' starving devices at half
    # the former current, so each is half its former width at the starving length
    assert (sizes["xvbn.XR"].W, sizes["xvbn.XR"].L) == (2.0, 0.5)
    assert (sizes["xvbp.XR"].W, sizes["xvbp.XR"].L) == (2.8, 0.5)


def test_wrong_size_in_the_netlist_is_named(netlists):
    block, text = netlists["uwb_driver"]
    pair = block.cells["drv_pair"][1]
    width = pair.w * 2 * pair.units
    line = f"XA DA INA S VSS sky130_fd_pr__nfet_01v8 L={pair.l:g} W={width:g} "
    assert text.count(line) == 1
    changed = text.replace(line, f"XA DA INA S VSS sky130_fd_pr__nfet_01v8 L={pair.l:g} W={2 * width:g} ")
    assert f"W={2 * width:g}, expected {width:g}" in sheet.check_netlist(changed, block)


def test_missing_instance_is_named(netlists):
    block, text = netlists["uwb_driver"]
    changed = "\n".join(line for line in text.splitlines() if not line.startswith("xtailb "))
    assert "instances" in sheet.check_netlist(changed, block)


def test_the_netlist_must_open_with_the_block(netlists):
    block, text = netlists["uwb_front"]
    assert "opens with" in sheet.check_netlist(text.replace(".subckt uwb_front ", ".subckt uwb_back ", 1), block)
    assert sheet.check_netlist("", block) == "the netlist is empty"


def test_block_table_is_checked():
    block = uwb_driver.block()
    first = block.instances[0]
    with pytest.raises(ParameterError, match="pins"):
        replace(block, instances=(first._replace(pins={"INA": "YP"}), *block.instances[1:]))
    with pytest.raises(ParameterError, match="unknown cell"):
        replace(block, instances=(first._replace(cell="drv_nothing"), *block.instances[1:]))
    with pytest.raises(ParameterError, match="repeated"):
        replace(block, instances=(first, first, *block.instances[1:]))
    with pytest.raises(ParameterError, match="reach no instance"):
        replace(block, ports=block.ports + (("SPARE", "in"),))
    with pytest.raises(ParameterError, match="direction"):
        replace(block, ports=(("YP", "sideways"),) + block.ports[1:])
    with pytest.raises(ParameterError, match="collides"):
        replace(block, cells={**block.cells, "inv": ("inv", GateParams(wn=1.0, wp=2.8))})


def test_driver_cancel_devices_sit_under_the_reference_node(netlists):
    _, text = netlists["uwb_driver"]
    devices = [device for device in xschem.read_devices(text, "uwb_driver")
               if device.name.lower().startswith("xcancel")]
    assert {device.name.split(".")[0] for device in devices} == {"xcancela", "xcancelb"}
    for device in devices:
        leg = device.name[len("xcancel")].upper()
        drain, gate, source = device.terminals[:3]
        assert gate == "IBIAS"
        assert drain == source == f"EN_{leg}N"


def _toy_top():
    front, driver = uwb_front.block(), uwb_driver.block()
    ports = tuple((port, direction) for port, direction in front.ports + driver.ports
                  if port not in ("YP", "YN", "VSS")) + (("VSS", "inout"),)
    parts = (sheet.Part("xfront", front, {port: port for port, _ in front.ports}),
             sheet.Part("xdriver", driver, {port: port for port, _ in driver.ports}))
    return sheet.Top("toy", ports, parts)


def test_top_netlist_places_blocks(tmp_path):
    top = _toy_top()
    text = sheet.netlist_top(top, tmp_path).read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0].split() == [".subckt", "toy", *(port for port, _ in top.ports)]
    assert any(line.split()[-1] == "uwb_front" for line in lines if line.startswith("xfront "))
    assert sheet.check_top_netlist(text, top) is None

    # a part wired to the wrong block is named
    swapped = sheet.Top("toy", top.ports, (top.parts[0]._replace(name="xother"), top.parts[1]))
    assert "parts" in sheet.check_top_netlist(text, swapped)


def test_top_refuses_bad_parts():
    top = _toy_top()
    front = top.parts[0]
    with pytest.raises(ParameterError, match="differ"):
        sheet.Top("toy", top.ports, (front._replace(pins={"CLKD": "CLKD"}), top.parts[1]))
    with pytest.raises(ParameterError, match="repeated"):
        sheet.Top("toy", top.ports, (front, front))
    with pytest.raises(ParameterError, match="reach no part"):
        sheet.Top("toy", top.ports + (("SPARE", "in"),), top.parts)
    with pytest.raises(ParameterError, match="direction 'sideways'"):
        sheet.Top("toy", top.ports[:-1] + (("VSS", "sideways"),), top.parts)
    resized = replace(uwb_driver.block(), cells={**uwb_driver.CELLS, "fr_inv1": uwb_driver.CELLS["drv_pair"]})
    with pytest.raises(ParameterError, match="two sizes"):
        sheet.Top("toy", top.ports, (front, top.parts[1]._replace(block=resized)))


def test_block_with_a_bare_mirror_netlists(tmp_path):
    block = sheet.Block("bare", (("IN", "in"), ("OUT", "out"), ("VSS", "inout")),
                        {"bare_mirror": ("mirror", uwb_driver.MirrorParams(kind="n", w=1.0, ratio=2))},
                        (sheet.Instance("xm", "bare_mirror", {"IN": "IN", "OUT": "OUT", "VSS": "VSS"}),))
    assert "switch_w" not in sheet.write_schematic(block, tmp_path).read_text()
    assert sheet.check_netlist(sheet.netlist(block, tmp_path).read_text(), block) is None


def gates(text, cell):
    """Each net driven inside CELL, mapped to (instance, cell, inputs); every driver has an output Y."""
    ports, body = {}, []
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            current = None
        elif current == cell:
            body.append([word for word in words if "=" not in word])
    if cell not in ports:
        raise ValueError(f"no .subckt {cell}")
    driven = {}
    for words in body:
        name, nets, kind = words[0], words[1:-1], words[-1]
        if kind not in ports or len(ports[kind]) != len(nets):
            raise ValueError(f"{name}: {kind} is not a subcircuit with {len(nets)} ports")
        pins = dict(zip(ports[kind], nets))
        if "Y" not in pins:
            raise ValueError(f"{name}: {kind} has no output Y")
        inputs = [net for pin, net in pins.items() if pin not in ("Y", "VDD", "VSS", "VBP", "VBN")]
        driven[pins["Y"]] = (name, kind, inputs)
    return driven


def path_from(driven, start, end, seen=()):
    """Cells of the instances on a path from net START to net END, in order."""
    if end == start:
        return []
    if end not in driven:
        raise ValueError(f"net {end} has no driver and is not {start}")
    if end in seen:
        raise ValueError(f"net {end} closes a loop")
    name, kind, inputs = driven[end]
    for net in inputs:
        try:
            return path_from(driven, start, net, seen + (end,)) + [kind]
        except ValueError:
            continue
    raise ValueError(f"{name} does not lead back to {start}")


def test_enables_pass_the_same_gates(netlists):
    _, text = netlists["uwb_ctrl"]
    driven = gates(text, "uwb_ctrl")
    path_a = path_from(driven, "LWIN", "EN_A")
    assert path_a == path_from(driven, "LWIN", "EN_B") == ["ct_en", "ct_enb"]
    assert path_from(driven, "LWIN", "EN_AN") == path_from(driven, "LWIN", "EN_BN") == ["ct_en", "ct_enb", "ct_enn"]

    # WIN, which the benches time, is as many gates from the same nets as the enables
    assert path_from(driven, "LWIN", "WIN") == ["ct_shot", "ct_win"]
    assert len(path_from(driven, "CLKDN", "WIN")) == len(path_from(driven, "CLKDN", "EN_A")) == 2


def test_an_extra_gate_on_one_enable_is_seen(netlists):
    _, text = netlists["uwb_ctrl"]
    for leg, other in (("B", "A"), ("A", "B")):
        line = next(line for line in text.splitlines() if line.startswith(f"xen{leg.lower()}b "))
        longer = text.replace(line, line.replace(f" EN_{leg} ", " SPARE ") + "\n"
                              f"xspare1 SPARE SPARE2 VDD VSS ct_inv1\nxspare2 SPARE2 EN_{leg} VDD VSS ct_inv1")
        driven = gates(longer, "uwb_ctrl")
        assert len(path_from(driven, "LWIN", f"EN_{leg}")) == 4
        assert len(path_from(driven, "LWIN", f"EN_{other}")) == 2


def test_enable_path_checks_refuse_a_broken_netlist(netlists):
    _, text = netlists["uwb_ctrl"]
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("xenbb "))
    with pytest.raises(ValueError, match="EN_B has no driver"):
        path_from(gates(cut, "uwb_ctrl"), "LWIN", "EN_B")
    with pytest.raises(ValueError, match="no .subckt"):
        gates(text.replace(".subckt uwb_ctrl ", ".subckt uwb_other "), "uwb_ctrl")
    line = next(line for line in text.splitlines() if line.startswith("xenab "))
    garbled = text.replace(line, line.replace(" ct_enb ", " ct_nothing "))
    assert garbled != text
    with pytest.raises(ValueError, match="ct_nothing is not a subcircuit"):
        gates(garbled, "uwb_ctrl")


def test_window_one_shot_is_a_nand3_of_clock_and_inverted_delayed_clock(netlists):
    _, text = netlists["uwb_ctrl"]
    driven = gates(text, "uwb_ctrl")
    _, kind, inputs = driven["WINN"]
    assert kind == "ct_shot" and sorted(inputs) == ["CLKDN", "FIRED", "LWIN"]
    assert path_from(driven, "WINN", "WIN") == ["ct_win"]
    for enable, data in (("ENAI", "DATA"), ("ENBI", "DATB")):
        _, kind, inputs = driven[enable]
        assert kind == "ct_en" and sorted(inputs) == sorted(["CLKDN", data, "LWIN"])

    # every stage from CLKB to CLKDN inverts, so CLKDN is the delayed clock inverted
    stages = path_from(driven, "CLKB", "CLKDN")
    assert len(stages) % 2 == 1
    assert "ct_dly" in stages and "ct_inv1" in stages
    assert len(path_from(driven, "CLKB", "CLKD")) % 2 == 0
    assert "ct_ldly" in path_from(driven, "CLKB", "CLKD")
    assert len(path_from(driven, "CLKB", "LWIN")) % 2 == 0


def test_launch_chain_is_gated_by_a_late_fire(netlists):
    _, text = netlists["uwb_ctrl"]
    driven = gates(text, "uwb_ctrl")
    _, kind, inputs = driven["CLKG"]
    assert kind == "ct_gate" and sorted(inputs) == ["CLKB", "FIRED"]
    assert path_from(driven, "FIRE", "FIRED") == ["ct_inv1", "ct_inv1"]
    assert path_from(driven, "CLKG", "CLKD")[0] != "ct_gate"

    # leg B fires on a '0' only when MODE is high
    _, kind, inputs = driven["DATBN"]
    assert kind == "ct_fire" and sorted(inputs) == ["DATAN", "MODE"]


def test_ctrl_stage_counts_keep_the_clock_sense(monkeypatch):
    monkeypatch.setattr(uwb_ctrl, "WINDOW_PLAIN", uwb_ctrl.WINDOW_PLAIN + 1)
    with pytest.raises(ParameterError, match="window count odd"):
        uwb_ctrl.block()
    monkeypatch.setattr(uwb_ctrl, "WINDOW_PLAIN", uwb_ctrl.WINDOW_PLAIN - 1)
    monkeypatch.setattr(uwb_ctrl, "LAUNCH_PLAIN", uwb_ctrl.LAUNCH_PLAIN + 1)
    with pytest.raises(ParameterError, match="launch count must be even"):
        uwb_ctrl.block()

    # the gate NAND2 is the first launch stage, so the chain cannot go without one
    monkeypatch.setattr(uwb_ctrl, "LAUNCH_PLAIN", 0)
    with pytest.raises(ParameterError, match="at least 2"):
        uwb_ctrl.block()


def test_block_netlists_after_its_ports_change(tmp_path):
    # a symbol from the earlier port list sits beside the schematic when the ports change
    driver = uwb_driver.block()
    sheet.netlist(driver, tmp_path)
    fewer = replace(driver, ports=tuple(port for port in driver.ports if port[0] != "EN_BN"),
                    instances=tuple(instance for instance in driver.instances if instance.name != "xcancelb"))
    sheet.write_symbol(fewer, tmp_path)
    text = sheet.netlist(driver, tmp_path).read_text()
    assert sheet.check_netlist(text, driver) is None
