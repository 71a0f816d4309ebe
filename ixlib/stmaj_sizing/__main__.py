"""python -m ixlib.stmaj_sizing: the sizing sweep of ixstmaj3_1 on its schematic, into doc/stmaj_sizing.md."""

import argparse
import datetime
import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from ixlib import ROOT, GitError, raw, run_stamp, spice
from ixlib.char import function, setup
from ixlib.layout import LayoutError
from ixlib.study import nodes, qcrit
from ixlib.stmaj_sizing import choose, points, report, runs

RUNS = ROOT / "build" / "stmaj_sizing"
RESULTS = RUNS / "results.json"
DOC = ROOT / "doc" / "stmaj_sizing.md"
LOAD = qcrit.EXTRACTED / f"{qcrit.LOAD_CELL}.spice"
WATCHED = ["ixlib", "cells/ixstmaj3_1", "cells/ixmaj3_1", "benches/majority_sweeps.inc", "Makefile"]
QUALIFYING = 12  # the walk stops once this many of its points qualify
SEARCHED = 40  # or once it has searched this many after its first qualifying point


def stamp(command):
    try:
        return run_stamp(command, WATCHED, digits=10)
    except GitError as error:
        raise runs.RunError(f"the run cannot be stamped: {error}") from None


# DRAW CALLBACKS
def point_of(entry):
    return points.make({group: tuple(pair) for group, pair in entry["widths"].items()})


def draw_row(entry):
    """The row rule alone."""
    return points.drawable(point_of(entry))


def draw_layout(entry, folder=RUNS / "layout"):
    """The row rule, then the layout generator on a scratch sizing table."""
    from ixlib.layout.__main__ import build

    point = point_of(entry)
    ok, why = points.drawable(point)
    if not ok:
        return ok, why
    folder = runs.fresh(folder / point.tag)
    folder.mkdir(parents=True)
    table = folder / "sizing.csv"
    table.write_text("\n".join(points.sizing_rows(point)) + "\n")
    try:
        _, width = build(points.CELL, sizing_path=table, build_dir=folder / "build")
    except LayoutError as error:
        return False, str(error).splitlines()[0]
    return True, f"drawn by the layout generator, {round(width / 0.48)} sites"


DRAWS = {"layout": draw_layout, "row": draw_row}


# SWEEP
def measure_points(entries, load, counter):
    """Energy at typ and the six sweeps at slow of every point, four ngspice runs at a time."""
    def energy(entry):
        result = runs.energy(entry["netlist"], load, RUNS / "points" / entry["tag"] / "energy", entry["tag"])
        counter.add()
        return result

    def slow(entry):
        result = runs.hysteresis_of(entry["netlist"], RUNS / "points" / entry["tag"] / "slow", entry["tag"], runs.SLOW)
        counter.add()
        return result

    with ThreadPoolExecutor(max_workers=runs.WORKERS, thread_name_prefix="ngspice") as pool:
        jobs = [(entry, "slow", pool.submit(slow, entry)) for entry in entries]
        jobs += [(entry, "energy", pool.submit(energy, entry)) for entry in entries]
        for entry, key, future in jobs:
            entry[key] = future.result()


def provisional(entry, counter):
    """The six sweeps at typ and the static current at both corners of the provisional point."""
    folder = RUNS / "points" / entry["tag"]
    found = {"typ": runs.hysteresis_of(entry["netlist"], folder / "typ", entry["tag"], runs.TYP), "static": {}}
    counter.add()
    for corner in (runs.TYP, runs.SLOW):
        found["static"][corner] = runs.static_current(entry["netlist"], folder / f"static_{corner}", corner)
        counter.add()
    return found


def search(entry, load, nodes_path, floor_fc, counter, stop_early):
    started = time.time()
    before = counter.count
    found = runs.charge(entry["netlist"], load, nodes_path, RUNS / "points" / entry["tag"] / "charge", floor_fc,
                        counter, stop_early=stop_early)
    found.update(stop_early=stop_early, runs=counter.count - before, wall_s=time.time() - started)
    return found


def save(results):
    RESULTS.write_text(json.dumps(results, indent=1) + "\n")


def shown_charge(entry, floor_fc):
    status, least = choose.charge_status(entry, floor_fc)
    if least is None:
        return status
    return f"{status}: {least['node']} {least['state']} {qcrit.label(least)}"


def walk(entries, floor_fc, draw, search_one, qualifying, searched, said=None):
    """Search the points in order of rising energy. The walk always reaches its first qualifying point,
    and then stops once `qualifying` of its points qualify or it has searched `searched` more."""
    order = sorted(entries, key=lambda entry: (entry["energy"]["energy_j"], entry["tag"]))
    count_searched = count_qualifying = searched_after = 0
    for entry in order:
        if entry["probe"]:
            continue
        if not entry["drawable"]:
            entry["unsearched"] = "not drawable"
            continue
        if entry["slow"]["least_v"] < choose.MIN_HYSTERESIS_V:
            entry["unsearched"] = "hysteresis below the floor"
            continue
        if count_qualifying >= qualifying:
            entry["unsearched"] = f"{qualifying} points had qualified"
            continue
        if count_qualifying and searched_after >= searched:
            entry["unsearched"] = f"{searched} points had been searched after the first qualifying one"
            continue
        ok, why = draw(entry)
        if not ok:
            entry["drawable"], entry["why"] = False, why
            entry["unsearched"] = "refused by the draw callback"
            continue
        entry["charge"] = search_one(entry)
        count_searched += 1
        searched_after += bool(count_qualifying)
        count_qualifying += choose.qualifies(entry, floor_fc)[0]
        if said:
            said(count_searched, entry)
    return count_searched, count_qualifying


def sweep(command, draw, qualifying, searched):
    started = time.time()
    info = stamp(command)
    for folder in ("points", "floor", "layout"):
        if (RUNS / folder).exists():
            shutil.rmtree(RUNS / folder)
    RUNS.mkdir(parents=True, exist_ok=True)
    if not LOAD.is_file():
        raise runs.RunError(f"{LOAD}: extracted {qcrit.LOAD_CELL} not found; run `signoff extract "
                            f"signoff/ixlib.toml {qcrit.LOAD_CELL}`")
    load = shutil.copyfile(LOAD, RUNS / f"{qcrit.LOAD_CELL}.spice")
    nodes_path = runs.nodes_file(RUNS / "nodes.toml", command)
    counter = runs.Counter()

    # CHARGE FLOOR
    floor = runs.floor(RUNS / "floor", load)
    counter.add(floor["runs"])
    print(f"stmaj_sizing: floor {floor['fc']:.2f} fC ({', '.join(floor['where'])} of {floor['cell']}), "
          f"{floor['runs']} runs in {floor['wall_s']:.0f} s", flush=True)

    # ENERGY AND HYSTERESIS
    probes = {tag: name for name, tag in points.probe_tags().items()}
    in_grid = {point.tag for point in points.grid(probes=False)}
    entries = []
    for point in points.grid():
        ok, why = points.drawable(point)
        netlist = points.write_netlist(point, RUNS / "points" / point.tag / f"{points.CELL}.spice", command=command)
        entries.append({"tag": point.tag, "widths": point.as_dict(), "probe": probes.get(point.tag),
                        "in_grid": point.tag in in_grid,
                        "netlist": str(netlist), "drawable": ok, "why": why, "charge": None, "unsearched": ""})
    measure_points(entries, load, counter)
    results = {"run": info, "floor": floor, "points": entries, "qualifying_limit": qualifying,
               "searched_limit": searched, "draw": None}
    first = next(entry for entry in entries if entry["probe"] == "smallest probe")
    results["provisional"] = {"tag": first["tag"], **provisional(first, counter)}
    save(results)
    print(f"stmaj_sizing: energy and hysteresis of {len(entries)} points, {counter.count} runs so far, "
          f"{time.time() - started:.0f} s", flush=True)

    # CRITICAL CHARGE
    # The plan probes are searched in full for the comparison with the plan's figures.
    for entry in entries:
        if entry["probe"]:
            entry["charge"] = search(entry, load, nodes_path, floor["fc"], counter, stop_early=False)
            print(f"stmaj_sizing: probe {entry['probe']} {entry['tag']}: {shown_charge(entry, floor['fc'])}",
                  flush=True)
            save(results)
    def search_walk(entry):
        return search(entry, load, nodes_path, floor["fc"], counter, stop_early=True)

    def said(number, entry):
        print(f"stmaj_sizing: {number} {entry['tag']} {entry['energy']['energy_j'] * 1e15:.2f} fJ: "
              f"{shown_charge(entry, floor['fc'])}, {entry['charge']['runs']} runs", flush=True)
        save(results)

    walk(entries, floor["fc"], draw, search_walk, qualifying, searched, said)
    results["runs"] = counter.count
    results["wall_s"] = time.time() - started
    save(results)
    return results


# CHOICE
def decide(results, draw, draw_name, command):
    floor_fc = results["floor"]["fc"]
    chosen, refused = choose.choose(results["points"], floor_fc, draw=draw)
    results["choice"] = {"tag": chosen["tag"], "draw": choose.DRAW_NOTES[draw_name], "command": command,
                         "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                         "refused": [[point["tag"], why] for point, why in refused],
                         "plan": (ROOT / "cells" / points.CELL / "layout.py").is_file()}
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixlib.stmaj_sizing", description=__doc__)
    parser.add_argument("--choose", metavar="RESULTS", help="make the choice again from a results file, and write "
                        "the note, without simulating")
    parser.add_argument("--draw", choices=sorted(DRAWS), default="layout",
                        help="what a candidate must pass to be drawable (default: the layout generator)")
    parser.add_argument("--qualifying", type=int, default=QUALIFYING)
    parser.add_argument("--searched", type=int, default=SEARCHED)
    args = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    command = "python -m ixlib.stmaj_sizing" + "".join(f" {word}" for word in words)
    draw = DRAWS[args.draw]
    try:
        if args.choose:
            results = choose.load(args.choose)
        else:
            results = sweep(command, draw, args.qualifying, args.searched)
        chosen = decide(results, draw, args.draw, command)
        if args.choose:
            save_to = args.choose
        else:
            save_to = RESULTS
        with open(save_to, "w") as handle:
            handle.write(json.dumps(results, indent=1) + "\n")
        report.write(results, DOC)
    except (runs.RunError, choose.ChoiceError, points.PointError, qcrit.StudyError, nodes.NodesError,
            setup.SetupError, function.FunctionError, spice.SpiceError, raw.RawError, OSError) as error:
        print(f"ixlib.stmaj_sizing: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    floor_fc = results["floor"]["fc"]
    print(f"stmaj_sizing: floor {floor_fc:.2f} fC; qualifying points by energy:")
    for rank, entry in enumerate(choose.ranked(results["points"], floor_fc)[:12], start=1):
        print(f"  {rank:2d} {report.widths_text(entry)}  {entry['energy']['energy_j'] * 1e15:.2f} fJ  "
              f"{entry['slow']['least_v'] * 1e3:.0f} mV  {shown_charge(entry, floor_fc)}")
    print(f"stmaj_sizing: chose {chosen['tag']} ({results['choice']['draw']}); wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
