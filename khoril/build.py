import argparse
import sys
from pathlib import Path

from . import params as params_module
from . import parasitics
from .magic import MagicError
from .layout import LayoutError
from .primitives import sweep
from .primitives.families import FAMILIES, layout


def build_cell(family, cell, params, build_dir="build"):
    from . import xschem

    layout(family, cell, params, build_dir).write()
    xschem.netlist(cell, family, params, build_dir)


def lay_out_blocks(only=None, build_dir="build"):
    """Lay out every block that has a layout, or only the one named; prints each block's area,
    extracted device count and wiring capacitance on each output."""
    from .blocks import blocks, layouts, sheet

    entries = layouts()
    if only is not None and only not in entries:
        raise LayoutError(f"no layout for block {only!r}, expected one of {', '.join(sorted(entries))}")
    for block in blocks():
        if block.name not in entries or only not in (None, block.name):
            continue
        if only is not None:
            sheet.netlist(block, build_dir)
        cell, loads = entries[block.name](build_dir=build_dir)
        cell.write()
        x0, y0, x1, y1 = cell.extent
        # Magic's flat extraction of the written GDS, about 3 s for the driver as drawn now
        extracted = parasitics.measure(block, build_dir)
        wiring = ", ".join(f"{net} {value:.1f} fF"
                           for net, value in parasitics.outputs(block, extracted).items())
        print(f"built {block.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2, "
              f"{extracted.devices} extracted devices, {wiring}")
        # the netlist that sign-off simulates for the block
        parasitics.write_merged(Path(build_dir) / "parasitics" / f"{block.name}.spice", block.name)
        if only is not None:
            for load in loads:
                print(f"  {load.text()}")


def _parse_value(text):
    if text in ("True", "False"):
        return text == "True"
    try:
        return int(text)
    except ValueError:
        pass
    try:
        return float(text)
    except ValueError:
        return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khoril.build",
                                     description="Build layouts and netlists into build/.")
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("--family", choices=sorted(FAMILIES))
    parser.add_argument("--cell", help="cell name, with --family and key=value sizes")
    parser.add_argument("sizes", nargs="*", help="key=value, for example wn=1.0 fingers=2")
    parser.add_argument("--only", nargs="*", default=None, help="sweep cells to build")
    parser.add_argument("--blocks", action="store_true", help="netlist only the blocks")
    parser.add_argument("--block", help="lay out one block with its cells and print its loads")
    args = parser.parse_args(argv)

    try:
        if args.family or args.cell:
            if not (args.family and args.cell):
                parser.error("--family and --cell go together")
            sizes = {}
            for item in args.sizes:
                key, _, value = item.partition("=")
                if not value:
                    parser.error(f"size {item!r} is not key=value")
                sizes[key] = _parse_value(value)
            try:
                params = FAMILIES[args.family].params(**sizes)
            except TypeError as error:
                raise params_module.ParameterError(str(error)) from None
            jobs = [(args.family, args.cell, params)]
        else:
            jobs = [job for job in sweep.cells() if args.only is None or job[1] in args.only]
            if args.only is not None and len(jobs) != len(args.only):
                known = {job[1] for job in sweep.cells()}
                parser.error(f"unknown sweep cells: {sorted(set(args.only) - known)}")
        if args.blocks or args.block:
            jobs = []
        for family, cell, params in jobs:
            build_cell(family, cell, params, args.build_dir)
            print(f"built {cell}")
        if args.blocks or not (args.family or args.only is not None or args.block):
            from .blocks import blocks, sheet, uwb_tx
            for block in blocks():
                sheet.netlist(block, args.build_dir)
                print(f"netlisted {block.name}")
            sheet.netlist_top(uwb_tx.top(), args.build_dir)
            print("netlisted uwb_tx")
        if args.block or not (args.family or args.only is not None or args.blocks):
            lay_out_blocks(args.block, args.build_dir)
    except params_module.ParameterError as error:
        print(f"khoril: bad parameter: {error}", file=sys.stderr)
        return 2
    except (LayoutError, MagicError, parasitics.ParasiticsError, RuntimeError, OSError) as error:
        print(f"khoril: build failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
