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


def _point(table, where, wanted=((SLEW_NS, "slew"), (LOAD_PF, "load"))):
    """The table's value at a grid point, one (value, name) a table index."""
    try:
        axes = [[float(value) for value in table.get_array(f"index_{number}").ravel()]
                for number in range(1, len(wanted) + 1)]
        values = table.get_array("values")
    except Exception as error:
        raise VerilogError(f"{where}: cannot read the table ({type(error).__name__}: {error})") from None
    place = []
    for axis, (value, name) in zip(axes, wanted):
        found = [i for i, entry in enumerate(axis) if abs(entry - value) < 1e-9]
        if not found:
            raise VerilogError(f"{where}: the table has no {name} of {value:g}")
        place.append(found[0])
    shape = tuple(len(axis) for axis in axes)
    if len(shape) == 1:
        shape = (1,) + shape
        place = [0] + place
    if values.shape != shape:
        raise VerilogError(f"{where}: values are {' x '.join(map(str, values.shape))}, "
                           f"the indices {' x '.join(map(str, shape))}")
    return float(values[place[0]][place[1]])


def delays(liberty_path, cell):
    """[(related pin, output, rise ns, fall ns)] of a cell's combinational arcs."""
    liberty_path = Path(liberty_path)
    group = liberty.find_cell(liberty.parse(liberty_path, VerilogError), cell, liberty_path, VerilogError)
    data = _next_state(group)
    found = []
    for pin in group.get_groups("pin"):
        if str(pin["direction"]).strip('"') != "output":
            continue
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"] or "combinational").strip('"')
            where = f"{liberty_path}: {cell} {related}->{output}"
            tables = {}
            for name in ("cell_rise", "cell_fall"):
                tables_found = timing.get_groups(name)
                if len(tables_found) != 1:
                    raise VerilogError(f"{where}: {len(tables_found)} {name} tables")
                tables[name] = _point(tables_found[0], f"{where} {name}")
            if kind == "rising_edge":
                if data is None:
                    raise VerilogError(f"{where}: a rising_edge arc in a cell with no ff next_state")
                related, output = f"posedge {related}", f"({output} : {data})"
            elif kind != "combinational":
                raise VerilogError(f"{where}: timing_type {kind} has no specify line")
            found.append((related, output, tables["cell_rise"], tables["cell_fall"]))
    if not found:
        raise VerilogError(f"{liberty_path}: {cell} has no timing arc")
    return found


def _next_state(group):
    flops = group.get_groups("ff")
    return str(flops[0]["next_state"]).strip('"') if flops else None


CONSTRAINTS = {"setup_rising": "setup", "hold_rising": "hold"}


def checks(liberty_path, cell):
    """$setuphold and $width lines of a flop, from its constraint tables at the specify slew."""
    liberty_path = Path(liberty_path)
    group = liberty.find_cell(liberty.parse(liberty_path, VerilogError), cell, liberty_path, VerilogError)
    limits, widths = {}, {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            related = str(timing["related_pin"]).strip('"')
            where = f"{liberty_path}: {cell} {name} {kind}"
            if kind in CONSTRAINTS:
                for edge in ("rise", "fall"):
                    tables = timing.get_groups(f"{edge}_constraint")
                    if len(tables) != 1:
                        raise VerilogError(f"{where}: {len(tables)} {edge}_constraint tables")
                    value = _point(tables[0], f"{where} {edge}_constraint",
                                   ((SLEW_NS, "data slew"), (SLEW_NS, "clock slew")))
                    limits.setdefault((related, name, edge), {})[CONSTRAINTS[kind]] = value
            elif kind == "min_pulse_width":
                for edge in ("rise", "fall"):
                    tables = timing.get_groups(f"{edge}_constraint")
                    if len(tables) != 1:
                        raise VerilogError(f"{where}: {len(tables)} {edge}_constraint tables")
                    widths[(name, edge)] = _point(tables[0], f"{where} {edge}_constraint", ((SLEW_NS, "slew"),))
    lines = []
    for (clock, data, edge), pair in sorted(limits.items(), key=lambda item: (item[0][0], item[0][1],
                                                                            item[0][2] != "rise")):
        if set(pair) != {"setup", "hold"}:
            raise VerilogError(f"{liberty_path}: {cell} {data} {edge} has {' and '.join(pair)} only")
        sense = "posedge" if edge == "rise" else "negedge"
        lines.append(f"$setuphold(posedge {clock}, {sense} {data}, {pair['setup']:.3f}, {pair['hold']:.3f});")
    for (clock, edge), value in sorted(widths.items(), key=lambda item: (item[0][0], item[0][1] != "rise")):
        lines.append(f"$width({'posedge' if edge == 'rise' else 'negedge'} {clock}, {value:.3f});")
    return lines


def module_text(source_path, cell, arcs, timing_checks=()):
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
    for check in timing_checks:
        lines.append(f"        {check}")
    lines.append("    endspecify")
    cut = match.start(1)
    return (text[:cut] + "\n".join(lines) + text[cut:]).strip() + "\n"


def library_text(cells, liberty_path, root=ROOT):
    parts = [f"// Written by {COMMAND} from cells/CELL/CELL.v and {Path(liberty_path).name}; "
             f"delays at input slew {SLEW_NS:g} ns, load {LOAD_PF:g} pF; timing checks at slew {SLEW_NS:g} ns",
             "`timescale 1ns / 1ps"]
    for cell in cells:
        parts.append(module_text(Path(root) / "cells" / cell / f"{cell}.v", cell, delays(liberty_path, cell),
                                 checks(liberty_path, cell)))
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
