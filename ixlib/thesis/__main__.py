"""python -m ixlib.thesis: run the re-run and write doc/thesis_rerun.md with its plots."""

import argparse
import datetime
import json
import subprocess
import sys
import time

from ixlib import ROOT, spice
from ixlib.thesis import choose, measure, netlist, pool, sizes, study

DOC = ROOT / "doc" / "thesis_rerun.md"
PLOTS = ROOT / "doc" / "thesis"
SIZING = ROOT / "sizing" / "ixlib.csv"
RESULTS = study.RUNS / "results.json"


def run_info():
    def git(*args):
        try:
            return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        except (OSError, subprocess.SubprocessError):
            return ""
    commit = git("rev-parse", "--short=10", "HEAD") or "unknown"
    if git("status", "--porcelain", "--", "ixlib", "sizing", "cells", "Makefile"):
        commit += " with uncommitted changes"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"commit": commit, "date": date, "workers": pool.WORKERS}


def draw(point):
    """Draw the point's sizes with the layout generator into build/thesis/layout/TAG."""
    from ixlib.layout import LayoutError
    from ixlib.layout.__main__ import build

    folder = study.RUNS / "layout" / point["tag"]
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "sizing.csv"
    rows = ["cell,instance,model,w_um,l_um,nf"]
    for name in sizes.NAMES:
        model = "sg13_lv_nmos" if name.startswith("N") else "sg13_lv_pmos"
        rows.append(f"{sizes.CELL},{name},{model},{point['widths'][name]:.3f},{point['l_um']:.3f},1")
    table.write_text("\n".join(rows) + "\n")
    try:
        gds, width = build(sizes.CELL, sizing_path=table, build_dir=folder / "build")
    except LayoutError as error:
        return False, str(error).splitlines()[0]
    return True, f"drawn, {round(width / 0.48)} sites ({study.shown(gds)})"


def decide(results, draw=draw):
    points = results["points"]
    chosen, refused = choose.choose(list(points.values()), draw=draw)
    ok_draw, layout = draw(chosen) if draw else (True, "not drawn")
    qualifying = sorted((p for p in points.values() if choose.qualifies(p)[0]),
                        key=lambda p: (p["chain"]["energy"], p["chain"]["tp"], p["tag"]))
    start = points[results["start"]]
    rings = {(r["kind"], r["supply"], r["l_um"]): r for r in results["rings"]}
    l_first, l_last = results["grids"]["l_um"][0], results["grids"]["l_um"][-1]
    e_first = rings[("st", "high", l_first)].get("energy")
    e_last = rings[("st", "high", l_last)].get("energy")
    following = [p for p in qualifying if p["tag"] != chosen["tag"]][:4]
    longer = [p for p in points.values() if p["in_l_sweep"] and p["l_um"] > l_first + 1e-9]
    reason = ""
    if longer and not any(p["drawable"] for p in longer) and e_first and e_last:
        reason += (
            f"Every L above {l_first:g} um at the starting W/L is not drawable (N0 passes the "
            f"{sizes.MAX_W_UM['nmos']:.2f} um that the nMOS row holds as one finger), and the ring's energy per "
            f"stage transition at 1.2 V rises from {e_first * 1e15:.1f} fJ at L {l_first:g} um to "
            f"{e_last * 1e15:.0f} fJ at L {l_last:g} um, so L stays at {chosen['l_um']:g} um. ")

    def whole(point):
        return point["slow"]["full"][2]

    cheaper = [p for p in points.values() if p["in_grid"] and p["chain"]["energy"] < chosen["chain"]["energy"]]
    low = [p for p in cheaper if p["drawable"] and not choose.qualifies(p)[0]]
    undrawn = [p for p in cheaper if not p["drawable"]]
    grid_drawn = [p for p in points.values() if p["in_grid"] and p["drawable"]]
    reason += (f"At L {chosen['l_um']:g} um the energy per transition at 1.2 V grows mostly with I2/I0 (the feedback "
               f"devices fight the series stack on every edge), and so does the hysteresis. ")
    if low:
        best = max(low, key=whole)
        reason += (f"{len(low)} drawable points cost less but give less than {choose.MIN_HYSTERESIS_V:.2f} V at the "
                   f"slow corner (the best, I1/I0 {best['r1']:g} and I2/I0 {best['r2']:g}, gives "
                   f"{whole(best):.4f} V). ")
    elif grid_drawn:
        least = min(grid_drawn, key=whole)
        reason += (f"Every drawable point of the grid gives at least {choose.MIN_HYSTERESIS_V:.2f} V at the slow "
                   f"corner (the least, I1/I0 {least['r1']:g} and I2/I0 {least['r2']:g}, gives "
                   f"{whole(least):.4f} V), so the floor does not bind and the choice is the cheapest point that "
                   f"the layout generator draws. ")
    if undrawn:
        reason += f"{len(undrawn)} grid points that cost less are not drawable. "
    reason += (
        f"Among the {len(qualifying)} qualifying points, I1/I0 = {chosen['r1']:g} with I2/I0 = {chosen['r2']:g} "
        f"costs the least, {chosen['chain']['energy'] * 1e15:.2f} fJ per transition, with {whole(chosen):.4f} V of "
        f"hysteresis at the slow corner")
    if following:
        nxt = following[0]
        reason += (f"; the next is I1/I0 = {nxt['r1']:g}, I2/I0 = {nxt['r2']:g} at "
                   f"{nxt['chain']['energy'] * 1e15:.2f} fJ and tp {nxt['chain']['tp'] * 1e12:.0f} ps")
    reason += (
        f". Against the starting sizes (0.5, 0.5: {start['chain']['energy'] * 1e15:.2f} fJ, tp "
        f"{start['chain']['tp'] * 1e12:.0f} ps) it saves "
        f"{(1 - chosen['chain']['energy'] / start['chain']['energy']) * 100:.1f}% of the energy, and its tp is "
        f"{chosen['chain']['tp'] * 1e12:.0f} ps ({(chosen['chain']['tp'] / start['chain']['tp'] - 1) * 100:+.0f}%); "
        f"its margin over the {choose.MIN_HYSTERESIS_V:.2f} V floor is "
        f"{(whole(chosen) - choose.MIN_HYSTERESIS_V) * 1e3:.1f} mV. With one feedback device held off it gives "
        f"{chosen['slow']['n2off'][2]:.4f} V (N2 off) and {chosen['slow']['p2off'][2]:.4f} V (P2 off) at the slow "
        f"corner, figures that no longer gate the choice.")
    if not ok_draw:
        raise choose.ChoiceError(f"the chosen point {chosen['tag']} no longer draws: {layout}")
    table = results["table"]
    same = all(abs(chosen["widths"][name] - table["widths"][name]) < 1e-9 for name in sizes.NAMES)
    return {"tag": chosen["tag"], "reason": reason, "layout": layout, "qualifying": len(qualifying),
            "refused": [(p["tag"], why) for p, why in refused], "next": [p["tag"] for p in following],
            "previous": dict(table, same=same)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixlib.thesis", description=__doc__)
    parser.add_argument("--report", metavar="RESULTS", default=None,
                        help="write the document again from a results.json of an earlier run, without simulating")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if args.report:
            results = json.loads(open(args.report).read())
            results.setdefault("table", sizes.table_choice(SIZING))
            if "choice" not in results:
                results["choice"] = decide(results)
            command = f"python -m ixlib.thesis --report {args.report}"
        else:
            info = run_info()
            with pool.Pool(pool.WORKERS) as jobs:
                results = study.run(jobs, SIZING)
            results["run"] = info
            results["tp_ratio_limit"] = study.TP_RATIO_LIMIT
            study.check_crosscheck(results["crosscheck"])
            RESULTS.write_text(json.dumps(results, indent=1))  # kept even if the choice fails
            results["choice"] = decide(results)
            RESULTS.write_text(json.dumps(results, indent=1))
            command = "make thesis"
        from ixlib.thesis import report
        report.write(results, DOC, PLOTS, command)
    except (spice.SpiceError, measure.MeasureError, measure.BracketError, study.StudyError, sizes.SizeError,
            netlist.DeckError, choose.ChoiceError, OSError, ValueError) as error:
        print(f"ixlib.thesis: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    chosen = results["points"][results["choice"]["tag"]]
    widths = ", ".join(f"{name} {chosen['widths'][name]:.3f}" for name in sizes.NAMES)
    print(f"thesis: chose L {chosen['l_um']:g} um, I1/I0 {chosen['r1']:g}, I2/I0 {chosen['r2']:g}: {widths} um")
    print(f"thesis: wrote {DOC.relative_to(ROOT)} and {PLOTS.relative_to(ROOT)}/ in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
