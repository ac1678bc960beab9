import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from khoril import build, magic, parasitics
from khoril.blocks import uwb_driver
from khoril.layout import Cell
from khoril.primitives import families, sweep

CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = (CASES / "parasitics_inv.spice").read_text()
FINGERS = (CASES / "parasitics_fingers.spice").read_text()
SWEEP = {cell: (family, params) for family, cell, params in sweep.cells()}
LINE = re.compile(r"^built uwb_driver: [\d.]+ x [\d.]+ um, \d+ um2, (\d+) extracted devices, "
                  r"OUTP ([\d.]+) fF, OUTN ([\d.]+) fF$")


def test_fixture_counts_every_mos_and_adds_each_nets_capacitors():
    found = parasitics.read(FIXTURE, "fix_flat")
    # X0 to X4: two n and one p device, an n and a p dummy; the resistor X5 is no MOS
    assert found.devices == 5
    # A: C0 1.5 + C3 0 + C5 3.25; Y: C0 1.5 + C1 12.5 + C2 2.75;
    # VDD: C1 12.5 + C3 0 + C6 110; VSS: C2 2.75 + C4 0.00186 + C5 3.25 + C6 110
    assert found.wiring_ff == pytest.approx({"A": 4.75, "Y": 16.75, "VDD": 122.5, "VSS": 116.00186,
                                             "a_120_40#": 0.00186})


@pytest.mark.parametrize("text, expected", [("15.9815f", 15.9815), ("0.17038p", 170.38), ("0", 0.0),
                                            ("1.5e-15", 1.5), ("2F", 2.0), ("1.2n", 1.2e6)])
def test_values_in_spice_forms(text, expected):
    assert parasitics.value_ff(text) == pytest.approx(expected)


@pytest.mark.parametrize("line, reason", [
    ("C7 Y VSS 2.75ff", "not a SPICE number"),
    ("C7 Y VSS fF", "not a SPICE number"),
    ("C7 Y VSS", "NAME NET NET VALUE"),
    ("C7 Y VSS 1f 2f", "NAME NET NET VALUE"),
    ("C7 Y VSS -1f", "negative"),
    ("C7 Y Y 1f", "both ends on one net"),
    ("X9 Y A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "3 terminals, expected 4"),
    ("M9 Y A VSS VSS VSS nfet w=1", "5 terminals, expected 4"),
    ("X9 w=1", "no terminals or model"),
    ("R0 Y VSS 100", "not a line of an extracted netlist"),
    ("the netlist ends here", "not a line of an extracted netlist"),
    (".subckt second A", "second subcircuit"),
    (".include models.spice", "not a line of an extracted netlist"),
])
def test_garbled_line_fails(line, reason):
    text = FIXTURE.replace(".ends", line + "\n.ends")
    with pytest.raises(parasitics.ParasiticsError, match=re.escape(reason)):
        parasitics.read(text, "fix_flat")


def test_line_outside_the_subcircuit_fails():
    with pytest.raises(parasitics.ParasiticsError, match="outside the subcircuit"):
        parasitics.read(FIXTURE + "C9 A Y 1f\n", "fix_flat")


def test_continuation_with_no_line_before_fails():
    with pytest.raises(parasitics.ParasiticsError, match="continuation"):
        parasitics.read("+ w=1\n" + FIXTURE, "fix_flat")


def test_cut_off_netlist_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no .ends"):
        parasitics.read(FIXTURE.replace(".ends", ""), "fix_flat")


@pytest.mark.parametrize("text", ["", "* only a comment\n\n",
                                  ".subckt fix_flat A Y VDD VSS\n.ends\n", ".end\n"])
def test_empty_netlist_fails(text):
    with pytest.raises(parasitics.ParasiticsError, match="empty"):
        parasitics.read(text, "fix_flat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no netlist"):
        parasitics.read_file(tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(parasitics.ParasiticsError, match="empty"):
        parasitics.read_file(tmp_path / "empty.spice")


def test_missing_net_fails():
    found = parasitics.read(FIXTURE, "fix_flat")
    assert found.wiring("Y") == pytest.approx(16.75)
    with pytest.raises(parasitics.ParasiticsError, match="no capacitor on net OUT"):
        found.wiring("OUT")


def test_outputs_take_the_out_ports_in_order_and_fail_on_a_missing_one():
    found = parasitics.read(FIXTURE, "fix_flat")
    block = uwb_driver.block()
    with pytest.raises(parasitics.ParasiticsError, match="no capacitor on net OUTP"):
        parasitics.outputs(block, found)
    renamed = parasitics.read(FIXTURE.replace(" Y ", " OUTP ").replace(" A ", " OUTN "), "fix_flat")
    wiring = parasitics.outputs(block, renamed)
    assert list(wiring) == ["OUTP", "OUTN"]
    assert list(wiring.values()) == pytest.approx([16.75, 4.75])
    inputs_only = SimpleNamespace(name="only_in", ports=(("A", "in"), ("VSS", "inout")))
    with pytest.raises(parasitics.ParasiticsError, match="no output port"):
        parasitics.outputs(inputs_only, renamed)


def fingers(family, params):
    """Gates of a pair or mirror cell, worked out from its sizes as pair.py, mirror.py and matched.py draw it."""
    if family == "pair":
        # two devices of `units` units, two fingers each, and the dummies at both ends
        return 2 * params.units * 2 + 2 * params.dummies
    out_units = params.ref_units * params.ratio
    row = 2 * (params.ref_units + out_units) + 2 * params.dummies
    # the switch row has switch_fingers fingers, one for each output finger unless given
    return row + (params.switch_fingers if params.switch_w is not None else 0)


@pytest.mark.parametrize("cell", ["pair_s", "mirror_sw"])
def test_extracted_cell_has_one_device_per_finger(cell, tmp_path):
    family, params = SWEEP[cell]
    gds = families.layout(family, cell, params, tmp_path).write()
    netlist = parasitics.extract(gds, cell, tmp_path)
    assert netlist == (tmp_path / "parasitics" / f"{cell}.spice").resolve()
    found = parasitics.read_file(netlist, cell)
    assert found.devices == fingers(family, params) == {"pair_s": 18, "mirror_sw": 22}[cell]
    assert found.wiring_ff and min(found.wiring_ff.values()) >= 0


def test_extraction_of_a_missing_gds_or_cell_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no GDS"):
        parasitics.extract(tmp_path / "absent.gds", "absent", tmp_path)
    family, params = SWEEP["pair_s"]
    gds = families.layout(family, "pair_s", params, tmp_path).write()
    stale = tmp_path / "parasitics" / "other_name.spice"
    stale.parent.mkdir()
    stale.write_text(FIXTURE)
    stale_merged = stale.with_name("other_name_merged.spice")
    stale_merged.write_text(FIXTURE)
    with pytest.raises(magic.MagicError, match="no cell other_name"):
        parasitics.extract(gds, "other_name", tmp_path)
    assert not stale.exists() and not stale_merged.exists()


def _tiny_driver(build_dir="build"):
    """A stand-in for the driver layout: one labelled met1 box, no devices."""
    cell = Cell("uwb_driver", build_dir, order=("OUTP",))
    cell.port("OUTP", "metal1", 0, 0, 2, 2, direction="output")
    return cell, []


def test_magic_failure_fails_the_build(tmp_path, monkeypatch, capsys):
    extract = parasitics.extract
    monkeypatch.setattr(uwb_driver, "layout", _tiny_driver)
    monkeypatch.setattr(parasitics, "extract", lambda gds, cell, build_dir: extract(gds, "no_such", build_dir))
    assert build.main(["--block", "uwb_driver", "--build-dir", str(tmp_path)]) == 1
    assert "build failed: magic failed" in capsys.readouterr().err


def test_output_missing_from_the_netlist_fails_the_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(uwb_driver, "layout", _tiny_driver)
    assert build.main(["--block", "uwb_driver", "--build-dir", str(tmp_path)]) == 1
    # the box has a capacitor to the substrate on OUTP, and OUTN is nowhere
    assert capsys.readouterr().err.strip() == (
        "khoril: build failed: uwb_driver: no capacitor on net OUTN in the extracted netlist")


def test_build_prints_the_drivers_devices_and_output_wiring(tmp_path, capsys):
    assert build.main(["--block", "uwb_driver", "--build-dir", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("built uwb_driver")]
    assert len(lines) == 1
    found = LINE.match(lines[0])
    assert found, lines[0]
    block = uwb_driver.block()
    drawn = sum(fingers(*block.cells[instance.cell]) for instance in block.instances)
    assert int(found.group(1)) == drawn
    assert float(found.group(2)) > 0 and float(found.group(3)) > 0


def test_merged_netlist_keeps_every_finger_and_the_capacitance(tmp_path):
    family, params = SWEEP["pair_s"]
    gds = families.layout(family, "pair_s", params, tmp_path).write()
    flat = parasitics.extract(gds, "pair_s", tmp_path)
    plain = parasitics.read_file(flat, "pair_s")
    path = parasitics.write_merged(flat, "pair_s")
    assert path.name == "pair_s_merged.spice"
    text = path.read_text()
    assert ".subckt pair_s " in text and ".subckt pair_s_flat" not in text
    merged = parasitics.read(text, "pair_s")

    # fingers with equal junctions share one instance carrying m
    multipliers = [instance[3] for instance in _instances(text)]
    assert merged.devices == len(multipliers) < plain.devices
    assert sum(multipliers) == plain.devices == fingers(family, params)
    assert sum(merged.wiring_ff.values()) == pytest.approx(sum(plain.wiring_ff.values()), rel=1e-3)


def test_junctions_add_each_nets_drain_and_source_sides():
    found = parasitics.junctions(FINGERS, "fix_fingers_flat")
    # D: ad of X0 and X2, as of X1 and X3; S: the other sides; the dummy puts both sides on VSS
    assert found == {"D": pytest.approx({"area": 3 * 0.29 + 1.16, "perimeter": 3 * 2.58 + 9.16}),
                     "S": pytest.approx({"area": 3 * 0.29, "perimeter": 3 * 2.58}),
                     "VSS": pytest.approx({"area": 0.29 + 2.32, "perimeter": 2.58 + 18.32})}


def test_junctions_count_each_device_m_times():
    text = FINGERS.replace("w=1 l=0.15\nX1", "w=1 l=0.15 m=3\nX1")
    found = parasitics.junctions(text, "fix_fingers_flat")
    assert found["D"]["area"] == pytest.approx(5 * 0.29 + 1.16)
    assert found["S"]["perimeter"] == pytest.approx(5 * 2.58)


def _instances(text):
    """(drain, gate, source, m, mult) of each X line of a merged netlist."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words if "=" in word)
            found.append((*words[1:4], int(values.get("m", 1)), int(values.get("mult", 1))))
    return found


def test_merge_joins_equal_fingers_in_either_orientation_and_keeps_the_rest():
    text = parasitics.merge(FINGERS, "fix_fingers")
    assert ".subckt fix_fingers D G S VSS" in text and "fix_fingers_flat" not in text
    # X0 to X2, X1 with drain and source swapped; X3 holds the lumped diffusion of D
    assert _instances(text) == [("D", "G", "S", 3, 3), ("D", "G", "S", 1, 1),
                                ("VSS", "VSS", "VSS", 1, 1), ("D", "a_10_20#", "VSS", 1, 1)]
    assert "X3 D G S VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=0 ps=0 w=1 l=0.15" in text
    assert parasitics.junctions(text, "fix_fingers") == parasitics.junctions(FINGERS, "fix_fingers_flat")
    assert parasitics.read(text, "fix_fingers").wiring_ff == parasitics.read(FINGERS, "fix_fingers").wiring_ff


@pytest.mark.parametrize("old, new", [("X2 D G S VSS", "X2 D S S VSS"), ("w=1 l=0.15\nX3", "w=2 l=0.15\nX3"),
                                      ("as=0.29 ps=2.58 w=1 l=0.15\nX3", "as=0.3 ps=2.58 w=1 l=0.15\nX3"),
                                      ("ad=0.29\n+ pd=2.58", "ad=0.29\n+ pd=2.6")])
def test_merge_keeps_a_finger_apart_where_anything_differs(old, new):
    assert old in FINGERS
    text = parasitics.merge(FINGERS.replace(old, new, 1), "fix_fingers")
    assert [instance[3] for instance in _instances(text)] == [2, 1, 1, 1, 1]


BOTH = ("junctions", "merge")


@pytest.mark.parametrize("old, new, reason, readers", [
    ("ad=0 pd=0 as=1.16", "pd=0 as=1.16", "no ad", BOTH),
    ("ad=0 pd=0 as=1.16 ps=9.16", "ad=0 pd=0", "no as, ps", BOTH),
    ("as=1.16", "as=1.16u2", "not a SPICE number", BOTH),
    ("as=1.16", "as=", "not NAME=VALUE", BOTH),
    ("as=1.16", "as=1.16 as=1.16", "given twice", BOTH),
    ("X3 S G D VSS", "X3 S G D", "3 terminals", BOTH),
    (".ends", "", "no .ends", BOTH),
    ("as=1.16", "as=-1.16", "negative as", BOTH),
    ("l=0.15\nX4", "l=0.15 m=0\nX4", "not a whole number", ("junctions",)),
    ("l=0.15\nX4", "l=0.15 m=1.5\nX4", "not a whole number", ("junctions",)),
    ("l=0.15\nX4", "l=0.15 m=2\nX4", "already multiplied", ("merge",)),
    ("l=0.15\nX4", "l=0.15 mult=2\nX4", "already multiplied", ("merge",)),
])
def test_garbled_netlist_fails(old, new, reason, readers):
    assert old in FINGERS
    for reader in readers:
        with pytest.raises(parasitics.ParasiticsError, match=re.escape(reason)):
            getattr(parasitics, reader)(FINGERS.replace(old, new, 1), "fix_fingers")


def test_merged_file_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no netlist"):
        parasitics.write_merged(tmp_path / "absent.spice", "absent")


@pytest.fixture(scope="module")
def driver_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver_netlists")
    cell, _ = uwb_driver.layout(build_dir=folder)
    gds = cell.write()
    flat = parasitics.extract(gds, "uwb_driver", folder)
    merged = parasitics.write_merged(flat, "uwb_driver")
    return flat.read_text(), merged.read_text()


def test_merged_driver_keeps_every_nets_junctions(driver_netlists):
    flat, merged = (parasitics.junctions(text, "uwb_driver") for text in driver_netlists)
    assert sorted(merged) == sorted(flat)
    differ = [f"{net} {kind} {merged[net][kind]:.4g} against {flat[net][kind]:.4g}"
              for net in sorted(flat) for kind in ("area", "perimeter")
              if merged[net][kind] != pytest.approx(flat[net][kind], rel=1e-6)]
    assert not differ, "; ".join(differ)


def test_merged_driver_keeps_every_nets_capacitance_and_finger(driver_netlists):
    flat, merged = driver_netlists
    assert parasitics.read(merged, "uwb_driver").wiring_ff == parasitics.read(flat, "uwb_driver").wiring_ff
    instances = _instances(merged)
    assert sum(instance[3] for instance in instances) == parasitics.read(flat, "uwb_driver").devices
    assert all(instance[3] == instance[4] for instance in instances)
    # small enough for the stage budget: 25 instances for the 296 fingers as drawn now
    assert len(instances) <= 40
