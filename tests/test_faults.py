import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CELL = "pair_m"
EXPECTED = {
    "ring_removed": f"{CELL}: FAIL no closed tap ring (no tap shapes)",
    "dummy_removed": (f"{CELL}: FAIL 17 gates in the row, expected 18 "
                      "(8 units of two fingers and dummies 1 + 1)"),
}
DRIVER_EXPECTED = {
    "driver_ring_removed": "uwb_driver: FAIL outer ring: no closed tap ring encloses every gate (192 of 296 outside)",
    "driver_dummy_removed": "uwb_driver: FAIL " + "; ".join(
        f"{name} (drv_pair): 33 gates in the row, expected 34 (16 units of two fingers and dummies 1 + 1)"
        for name in ("xpaira", "xpairb")),
}


def _run(command, cwd, timeout=300):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                          stdin=subprocess.DEVNULL)


def _copy(target):
    skip = shutil.ignore_patterns("__pycache__", "*.egg-info")
    for name in ("khoril", "xschem"):
        shutil.copytree(ROOT / name, target / name, ignore=skip)
    shutil.copytree(FAULTS, target / "tests" / "faults")
    for name in ("pyproject.toml", "Makefile"):
        shutil.copy2(ROOT / name, target / name)

    found = _run([sys.executable, "-c", "import khoril; print(khoril.__file__)"], target)
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).resolve().is_relative_to(target.resolve()), \
        f"the copy imports khoril from {found.stdout.strip()}"
    return target


def _build_and_check(copy, cell=CELL):
    target = ["--block", cell] if cell == "uwb_driver" else ["--only", cell]
    built = _run([sys.executable, "-m", "khoril.build", "--build-dir", "build", *target], copy)
    assert built.returncode == 0, built.stdout + built.stderr
    assert (copy / "build" / "gds" / f"{cell}.gds").is_file()
    return _run([sys.executable, "-m", "khoril.rules", "--build-dir", "build", cell], copy)


def _patch(name, cwd, *options):
    return _run(["patch", "-p1", "--fuzz=0", "--forward", "--batch", "--no-backup-if-mismatch",
                 *options, "-i", str(FAULTS / f"{name}.patch")], cwd)


PATCHES = sorted(path.stem for path in FAULTS.glob("*.patch"))


def test_every_patch_is_a_fault_entry():
    text = (ROOT / "signoff" / "primitives.toml").read_text() + (ROOT / "signoff" / "uwb_tx.toml").read_text()
    for name in PATCHES:
        assert f'patch = "tests/faults/{name}.patch"' in text


@pytest.mark.parametrize("name", PATCHES)
def test_patch_is_marked_and_applies_to_the_tree(name):
    text = (FAULTS / f"{name}.patch").read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug: ")
    assert "deliberate test bug" in text.split("\n--- a/", 1)[1]
    dry = _patch(name, ROOT, "--dry-run")
    assert dry.returncode == 0, dry.stdout + dry.stderr
    assert "Hunk" not in dry.stdout, dry.stdout


def test_unpatched_copy_passes(tmp_path):
    checked = _build_and_check(_copy(tmp_path))
    assert checked.stdout.splitlines() == [f"{CELL}: pass (ring 0.29 um, dummies 1 + 1)",
                                           "rules: 1 cell, 0 failed"]
    assert checked.returncode == 0


@pytest.mark.parametrize("name", sorted(EXPECTED) + sorted(DRIVER_EXPECTED))
def test_fault_fails_the_rules(tmp_path, name):
    copy = _copy(tmp_path)
    applied = _patch(name, copy)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "Hunk" not in applied.stdout, applied.stdout

    cell, expected = ("uwb_driver", DRIVER_EXPECTED[name]) if name in DRIVER_EXPECTED else (CELL, EXPECTED[name])
    checked = _build_and_check(copy, cell)
    assert checked.stdout.splitlines() == [expected, "rules: 1 cell, 1 failed"]
    assert checked.returncode == 1


# patches of the generator's blocks, with the device that each must change in the schematic netlist
BLOCK_FAULTS = {
    "cap_quartered": ("uwb_front", "xcap.XCA", "m", 2),
    "leg_doubled": ("uwb_driver", "xpaira.XA", "W", 300.16),
    "legs_alike": ("uwb_driver", "xpairb.XA", "terminals", ("OUTP", "YN", "TAILB", "VSS")),
    "startup_held_off": ("uwb_bias", "xkick.XN", "terminals", ("PBIAS", "VSS", "VSS", "VSS")),
}


def _block_device(copy, block, device):
    from khoril import xschem

    text = (copy / "build" / "spice" / f"{block}.spice").read_text()
    found = {item.name: item for item in xschem.read_devices(text, block)}
    return found[device]


@pytest.mark.parametrize("name", sorted(BLOCK_FAULTS))
def test_block_fault_changes_the_netlist(tmp_path, name):
    block, device, field, value = BLOCK_FAULTS[name]
    clean = _copy(tmp_path / "clean")
    patched = _copy(tmp_path / "patched")
    applied = _patch(name, patched)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    for copy in (clean, patched):
        built = _run([sys.executable, "-m", "khoril.build", "--build-dir", "build", "--blocks"], copy)
        assert built.returncode == 0, built.stdout + built.stderr
    before = getattr(_block_device(clean, block, device), field)
    after = getattr(_block_device(patched, block, device), field)
    assert before != after
    assert after == pytest.approx(value) if field != "terminals" else after == value


def test_ring_removed_fails_a_pair_built_outside_the_sweep(tmp_path):
    copy = _copy(tmp_path)
    applied = _patch("ring_removed", copy)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = _run([sys.executable, "-m", "khoril.build", "--build-dir", "build", "--family", "pair",
                  "--cell", "my_pair", "w=2.5", "units=6"], copy)
    assert built.returncode == 0, built.stdout + built.stderr
    checked = _run([sys.executable, "-m", "khoril.rules", "--build-dir", "build", "my_pair"], copy)
    assert checked.stdout.splitlines() == ["my_pair: FAIL no closed tap ring (no tap shapes)",
                                           "rules: 1 cell, 1 failed"]
    assert checked.returncode == 1


# faults of the driver layout, which the rule script sees on the block
def test_unpatched_copy_passes_on_the_driver(tmp_path):
    checked = _build_and_check(_copy(tmp_path), "uwb_driver")
    assert checked.stdout.splitlines() == [
        "uwb_driver: pass (6 of 6 members matched, each with its own ring and dummies, outer ring 0.29 um)",
        "rules: 1 cell, 0 failed"]
    assert checked.returncode == 0




def _tail_switches(copy):
    text = (copy / "build" / "parasitics" / "uwb_driver_merged.spice").read_text()
    devices = [line.split()[1:5] for line in text.splitlines() if line.startswith("X")]
    return [nets for nets in devices if nets[1] == "EN_A" and "TAILA" in (nets[0], nets[2])]


def test_tail_open_cuts_leg_a_from_its_switch_in_the_layout_only(tmp_path):
    clean = _copy(tmp_path / "clean")
    patched = _copy(tmp_path / "patched")
    applied = _patch("tail_open", patched)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    for copy in (clean, patched):
        built = _run([sys.executable, "-m", "khoril.build", "--build-dir", "build", "--block", "uwb_driver"], copy)
        assert built.returncode == 0, built.stdout + built.stderr
    assert _tail_switches(clean) and not _tail_switches(patched)
    schematics = [[line for line in (copy / "build" / "spice" / "uwb_driver.spice").read_text().splitlines()
                   if not line.startswith("*")] for copy in (clean, patched)]
    assert schematics[0] == schematics[1]
