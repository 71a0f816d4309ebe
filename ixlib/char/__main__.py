import argparse
import json
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from ixlib import ROOT, kit
from ixlib.char import combinational, function, sequential, setup

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def cell_function(cell, corner, root=ROOT):
    """Our cells take their function from the hand-written Verilog body, kit cells from the kit's Liberty."""
    if cell.startswith("sg13g2_"):
        return function.from_liberty(kit.root() / kit.KIT / KIT_LIBERTY.format(corner=corner), cell)
    return function.from_verilog(Path(root) / "cells" / cell / f"{cell}.v", cell)


@dataclass
class Work:
    """The sessions of one cell at one corner: combinational jobs and their leakage, or a flop's plan.

    Each task returns the tasks that may start once it is done.
    """
    cell: function.Cell
    corner: setup.Corner
    netlist: Path
    ports: list
    folder: Path
    jobs: list = field(default_factory=list)
    flop: sequential.Plan = None
    leakage: list = None

    @property
    def key(self):
        return (self.cell.name, self.corner.name)

    def first_tasks(self):
        if self.flop is not None:
            return self.flop.first()
        return [lambda job=job: self.run_job(job) for job in self.jobs] + [self.run_leakage]

    def run_job(self, job):
        combinational.run_job(job)
        return []

    def run_leakage(self):
        self.leakage = combinational.leakage(self.cell, self.corner, self.netlist, self.ports, self.folder / "leakage")
        return []

    def result(self):
        if self.flop is not None:
            return self.flop.assemble()
        return combinational.assemble(self.cell, self.corner, self.jobs, self.leakage)


def plan(cells, corner_names, out, extracted, config):
    """Every cell and corner, with its sessions and where its result goes."""
    work = []
    for corner_name in corner_names:
        corner = setup.corner(corner_name, config)
        for name in cells:
            netlist = Path(extracted) / f"{name}.spice"
            ports = setup.netlist_ports(netlist, name)
            cell = cell_function(name, corner_name)
            folder = Path(out) / corner_name / name
            item = Work(cell, corner, netlist, ports, folder)
            if cell.flop is not None:
                item.flop = sequential.plan_for(cell, corner, netlist, ports, folder)
            else:
                item.jobs = combinational.jobs_for(cell, corner, netlist, ports, folder)
            work.append(item)
    return work


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixlib.char", description="Characterise cells in ngspice.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", action="append", required=True, help="corner name from the sign-off configuration")
    parser.add_argument("--out", default=str(ROOT / "build" / "char"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "ixlib.toml"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("IXLIB_JOBS", os.cpu_count() or 1)))
    args = parser.parse_args(argv)

    try:
        work = plan(args.cells, args.corner, args.out, args.extracted, args.config)
    except (setup.SetupError, function.FunctionError, combinational.CharError) as error:
        print(f"ixlib.char: {error}", file=sys.stderr)
        return 1

    # A failed run must leave no result behind, not even an old one
    for item in work:
        (item.folder / "result.json").unlink(missing_ok=True)

    # One pool for every session, so that all cores stay busy across cells and corners. A
    # finished session may hand back sessions that needed its result.
    times = {}
    sessions = {}

    def timed(key, task):
        start = time.monotonic()
        follow = task()
        span = times.setdefault(key, [start, start])
        span[0] = min(span[0], start)
        span[1] = max(span[1], time.monotonic())
        sessions[key] = sessions.get(key, 0) + 1
        return follow

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        running = {}
        for item in work:
            for task in item.first_tasks():
                running[pool.submit(timed, item.key, task)] = item.key
        failed = []
        while running and not failed:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                key = running.pop(future)
                if future.exception() is not None:
                    failed.append(future.exception())
                    continue
                for task in future.result() or []:
                    running[pool.submit(timed, key, task)] = key
        if failed:
            for future in running:
                future.cancel()
            for error in failed:
                print(f"ixlib.char: {error}", file=sys.stderr)
            return 1

    for item in work:
        try:
            result = item.result()
        except combinational.CharError as error:
            print(f"ixlib.char: {error}", file=sys.stderr)
            return 1
        span = times[item.key]
        result["seconds"] = round(span[1] - span[0], 1)
        netlist = Path(item.netlist).resolve()
        result["netlist"] = str(netlist.relative_to(ROOT)) if netlist.is_relative_to(ROOT) else str(item.netlist)
        (item.folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"{item.cell.name} {item.corner.name}: {result['runs']} runs in {result['seconds']:g} s wall "
              f"({sessions[item.key]} sessions)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
