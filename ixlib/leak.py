"""Static supply current of every cell in every input state, for the leak bench of signoff."""

import argparse
import math
import os
import sys
from pathlib import Path

from ixlib import ROOT
from ixlib.char import combinational, function, sequential, setup

COMMAND = "python -m ixlib.leak"
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
               "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class LeakError(RuntimeError):
    pass


def supply_currents(values, names, where):
    """{state: A} from the printed supply current of each state; every one must be there and positive."""
    currents = {}
    for state, name in names.items():
        current = values.get(name)
        if current is None:
            raise LeakError(f"{where}: no supply current printed for state {state}")
        if not isinstance(current, float) or not math.isfinite(current):
            raise LeakError(f"{where}: supply current {current!r} of state {state} is not a number")
        if current <= 0:
            raise LeakError(f"{where}: state {state} draws {current:g} A from VDD, which no cell at rest does")
        currents[state] = current
    return currents


def cell_currents(name, corner, netlist, folder, root=ROOT):
    """{state: A} of one cell. A flop's states are set by the clocked transient of the characteriser."""
    cell = function.from_verilog(Path(root) / "cells" / name / f"{name}.v", name)
    ports = setup.netlist_ports(netlist, name)
    folder = Path(folder) / name

    # FLIP-FLOPS
    if cell.flop is not None:
        flop = sequential.plan_for(cell, corner, netlist, ports, folder, root).flop
        flop.ic = sequential.set_states(flop)
        values, where = sequential.settle_values(flop, flop.ic)
        sequential.judge_states(flop, values, where)
        names = {flop.when(state): f"supply_{index}" for index, state in enumerate(sequential.STATES)}
        return supply_currents(values, names, where)

    # COMBINATIONAL CELLS
    states, values, where = combinational.leakage_values(cell, corner, netlist, ports, folder / "leakage")
    combinational.judge_leakage(cell, corner, states, values, where)
    names = {function.condition(state): f"supply{index}" for index, state in enumerate(states)}
    return supply_currents(values, names, where)


def largest(currents, cells):
    """(cell, state, A) of the largest current over the cells; every cell must have a figure."""
    worst = None
    for cell in cells:
        states = currents.get(cell)
        if not states:
            raise LeakError(f"{cell}: no supply current")
        for state, current in states.items():
            if worst is None or current > worst[2]:
                worst = (cell, state, current)
    if worst is None:
        raise LeakError("no cell to judge")
    return worst


def corner_from(environment):
    missing = [key for key in ENVIRONMENT if not environment.get(key)]
    if missing:
        raise LeakError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise LeakError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                        f"{environment['SIGNOFF_TEMP']!r} is not a number") from None
    process = environment["SIGNOFF_PROCESS"]
    if process not in setup.PROCESSES:
        raise LeakError(f"SIGNOFF_PROCESS {process!r} is none of {', '.join(setup.PROCESSES)}")
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise LeakError(f"{header}: signoff's header not found")
    return setup.Corner(environment["SIGNOFF_CORNER"], process, vdd, temp, str(header))


def cells_of(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LeakError(f"{netlist}: netlist not found")
    cells = [match[1] for match in setup.SUBCKT.finditer(netlist.read_text(errors="replace"))]
    if not cells:
        raise LeakError(f"{netlist}: no .subckt")
    return cells


def measure(cells, corner, netlist, folder, root=ROOT):
    """Print every cell's largest current, then the largest of all as max_nA."""
    currents = {}
    for cell in cells:
        try:
            currents[cell] = cell_currents(cell, corner, netlist, folder, root)
        except (combinational.CharError, function.FunctionError, setup.SetupError) as error:
            raise LeakError(str(error)) from None
        _, state, current = largest(currents, [cell])
        print(f"{cell}_nA = {current * 1e9:.6g}")
        print(f"* {cell} at {corner.name}: largest in state {state}")
    cell, state, current = largest(currents, cells)
    print(f"* largest of all: {cell} in state {state}")
    print(f"max_nA = {current * 1e9:.6g}")
    return current


def main(argv=None):
    argparse.ArgumentParser(prog=COMMAND, description="Print the largest static supply current of every cell in "
                            "signoff's netlist, as the leak bench of signoff runs it.").parse_args(argv)
    try:
        corner = corner_from(os.environ)
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        measure(cells_of(netlist), corner, netlist, Path(os.environ["SIGNOFF_DIR"]))
    except LeakError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
