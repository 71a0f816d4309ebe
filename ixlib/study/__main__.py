"""python -m ixlib.study: critical charge of the voters and the flop, then doc/study.md."""

import argparse
import hashlib
import json
import os
import sys
from pathlib import Path

from ixlib import ROOT, GitError, raw, run_stamp, spice
from ixlib.char import function, setup
from ixlib.study import flop, nodes, qcrit, report

WATCHED = ["ixlib/study", "ixlib/raw.py", "ixlib/spice.py", "ixlib/char", "ixlib/layout"]


def run_info(command, cell):
    try:
        return run_stamp(command, [*WATCHED, f"cells/{cell}"])
    except GitError as error:
        raise qcrit.StudyError(f"{cell}: the run cannot be stamped: {error}") from None


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixlib.study", description=__doc__)
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"default: {' '.join(report.VOTERS)}")
    parser.add_argument("--extracted", default=str(qcrit.EXTRACTED), help="folder of the CELL.spice netlists")
    parser.add_argument("--standin", action="store_true",
                        help="run on the schematic with X devices, written to build/study/standin")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("IXLIB_JOBS", qcrit.WORKERS)))
    parser.add_argument("--report", action="store_true", help="write doc/study.md again from the result files")
    parser.add_argument("--no-report", action="store_true", help="run the cells and leave doc/study.md alone")
    args = parser.parse_args(argv)
    command = "python -m ixlib.study" + "".join(f" {word}" for word in (argv if argv is not None else sys.argv[1:]))

    try:
        if not args.report:
            for cell in args.cells or report.VOTERS:
                if args.standin:
                    netlist, kind = qcrit.standin(cell), "stand-in"
                else:
                    netlist, kind = Path(args.extracted) / f"{cell}.spice", "extracted"
                runner = flop if flop.is_flop(cell) else qcrit
                job = runner.prepare(cell, netlist, load_netlist=Path(args.extracted) /
                                     f"{qcrit.LOAD_CELL}.spice", kind=kind)
                info = run_info(command, cell)
                result = runner.run_cell(job, args.jobs)
                result["run"] = info
                result["netlist"] = shown(job.source)
                result["netlist_sha256"] = hashlib.sha256(job.netlist.read_bytes()).hexdigest()
                result["load"] = f"{qcrit.LOAD_CELL} ({shown(job.load_source)})"
                path = job.folder.parent / f"{job.folder.name}.json"
                path.write_text(json.dumps(result, indent=1) + "\n")
                print(f"study: {cell} least critical charge {qcrit.label(result['least'])} "
                      f"({result['least']['node']} in {result['least']['state']}), {result['runs']} ngspice runs "
                      f"in {result['wall_s']:.0f} s, {shown(path)}")
        if args.no_report:
            return 0
        doc = report.write(command, comparison=report.comparison_section())
    except (qcrit.StudyError, report.ReportError, nodes.NodesError, setup.SetupError, function.FunctionError,
            spice.SpiceError, raw.RawError, OSError) as error:
        print(f"ixlib.study: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"study: wrote {shown(doc)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
