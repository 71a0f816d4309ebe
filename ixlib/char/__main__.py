import argparse
import json
import os
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from ixlib import ROOT, kit
from ixlib.char import combinational, function, setup

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def cell_function(cell, corner, root=ROOT):
    """Our cells take their function from the hand-written Verilog body, kit cells from the kit's Liberty."""
    if cell.startswith("sg13g2_"):
        return function.from_liberty(kit.root() / kit.KIT / KIT_LIBERTY.format(corner=corner), cell)
    return function.from_verilog(Path(root) / "cells" / cell / f"{cell}.v", cell)


def plan(cells, corner_names, out, extracted, config):
    """Every session of every cell and corner, and where each result goes."""
    work = []
    for corner_name in corner_names:
        corner = setup.corner(corner_name, config)
        for name in cells:
            netlist = Path(extracted) / f"{name}.spice"
            ports = setup.netlist_ports(netlist, name)
            cell = cell_function(name, corner_name)
            folder = Path(out) / corner_name / name
            jobs = combinational.jobs_for(cell, corner, netlist, ports, folder)
            work.append((cell, corner, netlist, ports, folder, jobs))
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
    for cell, corner, netlist, ports, folder, jobs in work:
        (folder / "result.json").unlink(missing_ok=True)

    # One pool for every session, so that all cores stay busy across cells and corners
    times = {}

    def timed(key, task, *task_args):
        start = time.monotonic()
        result = task(*task_args)
        span = times.setdefault(key, [start, start])
        span[0] = min(span[0], start)
        span[1] = max(span[1], time.monotonic())
        return result

    status = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {}
        for cell, corner, netlist, ports, folder, jobs in work:
            key = (cell.name, corner.name)
            for job in jobs:
                futures[pool.submit(timed, key, combinational.run_job, job)] = key
            futures[pool.submit(timed, key, combinational.leakage, cell, corner, netlist, ports,
                                folder / "leakage")] = key
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        for future in pending:
            future.cancel()
        for future in failed:
            print(f"ixlib.char: {future.exception()}", file=sys.stderr)
            status = 1
        if failed:
            return status

    for cell, corner, netlist, ports, folder, jobs in work:
        key = (cell.name, corner.name)
        leakage = next(future.result() for future, owner in futures.items()
                       if owner == key and isinstance(future.result(), list))
        result = combinational.assemble(cell, corner, jobs, leakage)
        span = times[key]
        result["seconds"] = round(span[1] - span[0], 1)
        result["netlist"] = str(Path(netlist).resolve().relative_to(ROOT)) if Path(netlist).resolve().is_relative_to(ROOT) \
            else str(netlist)
        (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"{cell.name} {corner.name}: {result['runs']} runs in {result['seconds']:g} s wall "
              f"({len(jobs) + 1} sessions)")
    return status


if __name__ == "__main__":
    sys.exit(main())
