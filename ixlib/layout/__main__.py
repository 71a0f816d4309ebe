import argparse
import sys
from pathlib import Path

from ixlib import ROOT
from ixlib import sizing
from ixlib.layout import LayoutError
from ixlib.layout import magic
from ixlib.layout import template as row


def build(cell, root=ROOT, sizing_path=None, build_dir=None, magic_exe="magic"):
    try:
        from ixlib.layout import assemble
    except ImportError as error:
        raise LayoutError(f"{cell}: klayout: {error}") from None

    root = Path(root)
    sizing_path = Path(sizing_path or root / "sizing" / "ixlib.csv")
    build_dir = Path(build_dir or root / "build")
    plan_path = root / "cells" / cell / "layout.py"
    schematic = root / "cells" / cell / f"{cell}.cdl"

    # plan and sizes
    plan = assemble.load_plan(plan_path)
    try:
        rows = sizing.cell_devices(sizing_path, cell)
    except sizing.SizingError as error:
        raise LayoutError(f"{cell}: sizing: {error}") from None
    drawn = assemble.match_devices(cell, plan, plan_path, rows, sizing_path)
    if not schematic.is_file():
        raise LayoutError(f"{cell}: schematic {schematic} not found")
    ports = assemble.schematic_ports(schematic, cell)

    # devices through Magic
    tcl_path = build_dir / "magic" / f"{cell}.tcl"
    device_dir = build_dir / "magic" / cell
    outputs = magic.write_tcl(cell, drawn, tcl_path, device_dir)
    magic.run(cell, tcl_path, outputs, magic=magic_exe, log_path=build_dir / "magic" / f"{cell}.magic.log")

    # placement and wiring
    try:
        devices = {
            device.instance: assemble.Device(cell, device, side, outputs[device.instance]) for device, side in drawn
        }
        layers, pins, width = assemble.assemble(cell, plan, devices, plan_path, ports)
        gds = assemble.write_gds(cell, layers, pins, build_dir / "gds" / f"{cell}.gds")
    except LayoutError:
        raise
    except Exception as error:
        raise LayoutError(f"{cell}: klayout: {type(error).__name__}: {error}") from None
    return gds, width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixlib.layout", description="Generate cell layouts.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--magic", default="magic", help="Magic executable")
    parser.add_argument("--sizing", default=None, help="sizing table (default sizing/ixlib.csv)")
    args = parser.parse_args(argv)

    status = 0
    for cell in args.cells:
        try:
            gds, width = build(cell, sizing_path=args.sizing, magic_exe=args.magic)
        except LayoutError as error:
            print(f"ixlib.layout: {error}", file=sys.stderr)
            status = 1
            continue
        sites = int(round(width / row.SITE))
        print(f"{cell}: {gds} ({sites} sites, {width:g} um)")
    return status


if __name__ == "__main__":
    sys.exit(main())
