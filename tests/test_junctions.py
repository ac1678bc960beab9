from collections import defaultdict

import pytest

from khoril import magic, xschem
from khoril.primitives import families, sweep

# one sweep cell of every MOS family, the switched mirrors and the p pair too
CELLS = ("inv_m", "nand2_m", "nand3_m", "dly_m", "mirror_m", "mirror_sw", "mirror_swf", "mirror_swo", "pair_m",
         "pair_p")
# listed misses: the schematic leaves out dummy fingers, which the extracted cell holds
MISSES = {"mirror_swo": "the schematic has no reference device, and the reference fingers drawn as dummies double "
                        "the extracted VSS diffusion (area 2.32 against 4.64 um2, perimeter 18.32 against "
                        "36.64 um); each of those junctions has VSS on both sides"}
TOLERANCE = 0.15
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SWEEP = {cell: (family, params) for family, cell, params in sweep.cells()}


@pytest.mark.parametrize("width, fingers, expected", [
    (1.0, 1, {"AD": 0.29, "AS": 0.29, "PD": 2.58, "PS": 2.58}),
    (4.0, 2, {"AD": 0.58, "AS": 1.16, "PD": 4.58, "PS": 9.16}),
    (6.0, 3, {"AD": 1.16, "AS": 1.16, "PD": 9.16, "PS": 9.16}),
    (150.08, 32, {"AD": 16 * 4.69 * 0.29, "AS": 17 * 4.69 * 0.29, "PD": 32 * 4.98, "PS": 34 * 4.98}),
])
def test_junctions_follow_the_kit_symbol(width, fingers, expected):
    assert xschem.junctions(width, fingers) == pytest.approx(expected)


def diffusion(text, cell, ports, extracted=False):
    """Total drain and source area and perimeter on each net, keyed by port or by the gates beside an inner net.

    Extraction names inner nets after their position and draws a matched row as
    one device, so an inner net is known by the gate nets of the devices whose
    diffusion it joins.
    """
    devices = [device for device in xschem.read_devices(text, cell, carried=not extracted)
               if device.model in MOS]
    joined = defaultdict(set)
    for device in devices:
        for net in (device.terminals[0], device.terminals[2]):
            joined[net].add(device.terminals[1])

    def key(net):
        return net if net in ports else "+".join(sorted(joined[net]))

    totals = defaultdict(float)
    for device in devices:
        drain, _, source, _ = device.terminals
        totals[(key(drain), "area")] += device.AD or 0
        totals[(key(drain), "perimeter")] += device.PD or 0
        totals[(key(source), "area")] += device.AS or 0
        totals[(key(source), "perimeter")] += device.PS or 0
    return dict(totals)


def mismatches(schematic, extracted, tolerance=TOLERANCE):
    found = []
    for key in sorted(set(schematic) | set(extracted)):
        drawn, netlisted = extracted.get(key, 0.0), schematic.get(key, 0.0)
        if drawn <= 0 or abs(netlisted / drawn - 1) > tolerance:
            found.append(f"{key[0]} {key[1]}: schematic {netlisted:.4g}, extracted {drawn:.4g}")
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("junctions")
    for cell in CELLS:
        family, params = SWEEP[cell]
        families.layout(family, cell, params, root).write()
        xschem.netlist(cell, family, params, root)
    body = "\n".join(f"load {cell}\nextract all\next2spice lvs\next2spice -o {cell}.extracted.spice"
                     for cell in CELLS)
    magic.run(body, root / "mag", "extract")
    return root


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=MISSES[cell]))
                                  if cell in MISSES else cell for cell in CELLS])
def test_schematic_junctions_match_the_extracted_cell(cell, built):
    ports = xschem.ports_of(*SWEEP[cell])
    schematic = diffusion((built / "spice" / f"{cell}.spice").read_text(), cell, ports)
    extracted = diffusion((built / "mag" / f"{cell}.extracted.spice").read_text(), cell, ports, extracted=True)
    assert sorted(schematic) == sorted(extracted)
    assert mismatches(schematic, extracted) == []


def test_mismatch_is_judged_on_either_side():
    extracted = {("Y", "area"): 1.0, ("Y", "perimeter"): 4.0}
    assert mismatches({("Y", "area"): 1.14, ("Y", "perimeter"): 3.45}, extracted) == []
    assert mismatches({("Y", "area"): 1.16, ("Y", "perimeter"): 4.0}, extracted) == [
        "Y area: schematic 1.16, extracted 1"]
    assert mismatches({("Y", "area"): 1.0, ("Y", "perimeter"): 3.39}, extracted) == [
        "Y perimeter: schematic 3.39, extracted 4"]
    assert mismatches({("Y", "area"): 1.0}, extracted) == ["Y perimeter: schematic 0, extracted 4"]
    assert mismatches({("Y", "area"): 1.0, ("Y", "perimeter"): 4.0, ("n1", "area"): 0.5}, extracted) == [
        "n1 area: schematic 0.5, extracted 0"]


def test_inner_nets_are_keyed_by_the_devices_they_join():
    text = (".subckt stack A B Y VSS\n"
            "XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            "XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            ".ends\n")
    totals = diffusion(text, "stack", ("A", "B", "Y", "VSS"))
    assert totals[("A+B", "area")] == pytest.approx(0.58)
    assert totals[("Y", "perimeter")] == pytest.approx(2.58)
