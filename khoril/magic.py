import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

DONE = "KHORIL_DONE"
FAILED = "KHORIL_FAILED"

# magic reports many command errors on the console and carries on
COMPLAINT = re.compile(r"^(Unrecognized|Unknown|Error|Cannot|Couldn't|No such|Bad )")


class MagicError(RuntimeError):
    pass


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"no magicrc at {rc}")
    return rc


def run(body, workdir, log_name):
    """Run Tcl in batch Magic; a Tcl error or a missing end marker raises."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{log_name}.tcl"
    log = workdir / f"{log_name}.log"
    wrapped = (
        "if {[catch {\n" + body + "\n} message]} {\n"
        f"    puts \"{FAILED} $message\"\n"
        "} else {\n"
        f"    puts \"{DONE}\"\n"
        "}\n"
        "quit -noprompt\n"
    )
    script.write_text(wrapped)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=600, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic timed out, see {log}") from None
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or DONE not in lines:
        reason = next((line for line in lines if line.startswith(FAILED)), "no end marker")
        raise MagicError(f"magic failed ({reason}), see {log}")
    complaints = [line for line in (result.stdout + result.stderr).splitlines() if COMPLAINT.match(line)]
    if complaints:
        raise MagicError(f"magic complained ({complaints[0]}), see {log}")
    return log


def gencell_tcl(instance, model, options, x=0.0, y=0.0):
    """Tcl that places one device of Magic's generator with its reference at (x, y)."""
    arguments = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                         for key, value in options.items())
    return (f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um\n"
            f"magic::gencell sky130::{model} {instance} {arguments}\n")


def mos_options(w, l, nf, extra=None):
    options = {"w": w, "l": l, "nf": nf, "guard": 0, "viagate": 0}
    options.update(extra or {})
    return options


def device_tcl(cell, model, w, l, nf, x=0.0, y=0.0, extra=None):
    return gencell_tcl(cell, model, mos_options(w, l, nf, extra), x, y)


def cached_probe(key, measure, build_dir="build"):
    """Geometry that measure(folder, name) finds, cached in build/probe under key."""
    digest = hashlib.sha1(json.dumps(key, sort_keys=True).encode()).hexdigest()[:12]
    folder = Path(build_dir) / "probe"
    cache = folder / f"{digest}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    geometry = measure(folder, f"probe_{digest}")
    cache.write_text(json.dumps(geometry, indent=1))
    return geometry


def place_alone(model, options, folder, name, extra_tcl=""):
    """Write folder/NAME.gds holding one generated device at the origin; returns the GDS and the log."""
    body = f"load {name} -silent\n" + gencell_tcl("xprobe", model, options) + extra_tcl + f"gds write {name}.gds\n"
    log = run(body, folder, name)
    return Path(folder) / f"{name}.gds", log


def probe(model, w, l, nf, build_dir="build", extra=None):
    """Geometry of one generated MOS device at the origin."""
    options = mos_options(w, l, nf, extra)

    def measure(folder, name):
        gds, _ = place_alone(model, options, folder, name)
        shapes = read_gds(gds)
        gds.unlink()
        return _device_geometry(shapes, model)

    return cached_probe([model, options], measure, build_dir)


LAYERS = {(66, 20): "poly", (65, 20): "diff", (67, 20): "li", (68, 20): "met1",
          (64, 20): "nwell", (93, 44): "nsdm", (94, 20): "psdm", (95, 20): "npc",
          (66, 44): "licon", (67, 44): "mcon", (69, 20): "met2", (70, 20): "met3",
          (71, 20): "met4", (72, 20): "met5", (89, 44): "capm"}


def read_gds(path):
    """Boxes of the merged shapes of every named layer, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = LAYERS.get((info.layer, info.datatype))
        if name is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        boxes = []
        for polygon in region.each():
            box = polygon.bbox()
            boxes.append([round(v * layout.dbu, 3) for v in (box.left, box.bottom, box.right, box.top)])
        shapes.setdefault(name, []).extend(sorted(boxes))
    return shapes


def _device_geometry(shapes, model):
    diffs = shapes.get("diff", [])
    if len(diffs) != 1:
        raise MagicError(f"{model}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]
    stripes = sorted((box for box in shapes.get("met1", [])
                      if box[1] >= diff[1] - 1e-6 and box[3] <= diff[3] + 1e-6),
                     key=lambda box: box[0])
    pads = shapes.get("li", [])
    top_pads = sorted((box for box in pads if box[1] > diff[3]), key=lambda box: box[0])
    bottom_pads = sorted((box for box in pads if box[3] < diff[1]), key=lambda box: box[0])
    stripe_li = sorted((box for box in pads if box[1] <= diff[3] and box[3] >= diff[1]),
                       key=lambda box: box[0])
    everything = [box for boxes in shapes.values() for box in boxes]
    extent = [min(b[0] for b in everything), min(b[1] for b in everything),
              max(b[2] for b in everything), max(b[3] for b in everything)]
    return {"diff": diff, "stripes": stripes, "stripe_li": stripe_li,
            "top_pads": top_pads, "bottom_pads": bottom_pads,
            "poly": [min(b[0] for b in shapes["poly"]), min(b[1] for b in shapes["poly"]),
                     max(b[2] for b in shapes["poly"]), max(b[3] for b in shapes["poly"])],
            "extent": extent, "nwell": shapes.get("nwell", [])}
