"""Verilog models: the hand-written bodies of cells/CELL/CELL.v with specify delays from Liberty."""

import argparse
import re
import sys
from pathlib import Path

from ixlib import ROOT, liberty, write_output

COMMAND = "python -m ixlib.verilog"

# Table point of every specify delay: the kit's second slew and second load
SLEW_NS = 0.0966
LOAD_PF = 0.0234


class VerilogError(ValueError):
    pass


def _point(table, where):
    try:
        slews = [float(value) for value in table.get_array("index_1").ravel()]
        loads = [float(value) for value in table.get_array("index_2").ravel()]
        values = table.get_array("values")
    except Exception as error:
        raise VerilogError(f"{where}: cannot read the table ({type(error).__name__}: {error})") from None
    for axis, wanted, name in ((slews, SLEW_NS, "slew"), (loads, LOAD_PF, "load")):
        if not any(abs(value - wanted) < 1e-9 for value in axis):
            raise VerilogError(f"{where}: the table has no {name} of {wanted:g}")
    row = next(i for i, value in enumerate(slews) if abs(value - SLEW_NS) < 1e-9)
    column = next(j for j, value in enumerate(loads) if abs(value - LOAD_PF) < 1e-9)
    if values.shape != (len(slews), len(loads)):
        raise VerilogError(f"{where}: values are {values.shape[0]} x {values.shape[1]}, "
                           f"the indices {len(slews)} x {len(loads)}")
    return float(values[row][column])


def delays(liberty_path, cell):
    """[(related pin, output, rise ns, fall ns)] of a cell's combinational arcs."""
    liberty_path = Path(liberty_path)
    group = liberty.find_cell(liberty.parse(liberty_path, VerilogError), cell, liberty_path, VerilogError)
    found = []
    for pin in group.get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            where = f"{liberty_path}: {cell} {related}->{output}"
            tables = {}
            for name in ("cell_rise", "cell_fall"):
                group = timing.get_groups(name)
                if len(group) != 1:
                    raise VerilogError(f"{where}: {len(group)} {name} tables")
                tables[name] = _point(group[0], f"{where} {name}")
            found.append((related, output, tables["cell_rise"], tables["cell_fall"]))
    if not found:
        raise VerilogError(f"{liberty_path}: {cell} has no timing arc")
    return found


def module_text(source_path, cell, arcs):
    source_path = Path(source_path)
    if not source_path.is_file():
        raise VerilogError(f"{source_path}: Verilog body not found")
    text = source_path.read_text()
    text = re.sub(r"^\s*`timescale[^\n]*\n", "", text, flags=re.M)
    match = re.search(rf"\bmodule\s+{re.escape(cell)}\b.*?(\n[ \t]*endmodule\b)", text, re.S)
    if not match:
        raise VerilogError(f"{source_path}: no module {cell} with its endmodule")
    if "specify" in match.group(0):
        raise VerilogError(f"{source_path}: the body already has a specify block")
    lines = ["", "", "    specify"]
    for related, output, rise, fall in arcs:
        lines.append(f"        ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("    endspecify")
    cut = match.start(1)
    return (text[:cut] + "\n".join(lines) + text[cut:]).strip() + "\n"


def library_text(cells, liberty_path, root=ROOT):
    parts = [f"// Written by {COMMAND} from cells/CELL/CELL.v and {Path(liberty_path).name}; "
             f"delays at input slew {SLEW_NS:g} ns, load {LOAD_PF:g} pF",
             "`timescale 1ns / 1ps"]
    for cell in cells:
        parts.append(module_text(Path(root) / "cells" / cell / f"{cell}.v", cell, delays(liberty_path, cell)))
    return parts[0] + "\n" + "\n\n".join(parts[1:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the Verilog models with specify delays.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--liberty", required=True, help="typical Liberty file")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = library_text(args.cells, args.liberty)
    except VerilogError as error:
        print(f"ixlib.verilog: {error}", file=sys.stderr)
        return 1
    write_output(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
