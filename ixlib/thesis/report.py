"""doc/thesis_rerun.md and its plots."""

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ixlib.thesis import choose, sizes  # noqa: E402

DPI = 80


def eng(value, unit, digits=3):
    """123 ps, 4.56 us: an SI prefix for value in base units."""
    if value is None or not math.isfinite(value):
        return "n/a"
    if value == 0:
        return f"0 {unit}"
    prefixes = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")]
    scale, prefix = prefixes[0]
    for candidate, name in prefixes:
        if abs(value) >= candidate:
            scale, prefix = candidate, name
    return f"{value / scale:.{digits}g} {prefix}{unit}"


def _stamp(run):
    return f"make thesis, commit {run['commit']}, {run['date']}"


def _footer(fig, run):
    fig.text(0.99, 0.005, _stamp(run), ha="right", va="bottom", fontsize=7, color="0.35")


def _grid(results, key):
    """A len(r1) x len(r2) array of key(point) over the ratio grid at L0 (NaN where absent)."""
    r1s, r2s = results["grids"]["r1"], results["grids"]["r2"]
    table = np.full((len(r1s), len(r2s)), np.nan)
    drawn = np.zeros((len(r1s), len(r2s)), dtype=bool)
    for point in results["points"].values():
        if not point["in_grid"]:
            continue
        i = r1s.index(point["r1"])
        j = r2s.index(point["r2"])
        table[i, j] = key(point)
        drawn[i, j] = point["drawable"]
    return table, drawn


# PLOTS

def plot_l_sweep(results, path):
    from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

    rings = results["rings"]
    v_low = results["search"]["v_low"]
    fig, axes = plt.subplots(2, 3, figsize=(11, 6.2))
    units = {
        "high": ((1e12, "ps"), (1e6, "uW"), (1e15, "fJ")),
        "low": ((1e6, "us"), (1e12, "pW"), (1e15, "fJ")),
    }
    for row, (supply, vdd) in enumerate((("high", 1.2), ("low", v_low))):
        st = sorted((r for r in rings if r["kind"] == "st" and r["supply"] == supply), key=lambda r: r["l_um"])
        kit = [r for r in rings if r["kind"] == "kit" and r["supply"] == supply]
        for col, (key, label) in enumerate((("tp", "stage delay tp"), ("power_stage", "average power per stage"),
                                            ("energy", "energy per stage transition"))):
            scale, unit = units[supply][col]
            ax = axes[row][col]
            good = [r for r in st if r["status"] == "ok"]
            ax.plot([r["l_um"] for r in good], [r[key] * scale for r in good], "-", color="C0", lw=0.8)
            for drawable, face in ((True, "C0"), (False, "none")):
                chosen = [r for r in good if _l_drawable(results, r["l_um"]) == drawable]
                ax.plot([r["l_um"] for r in chosen], [r[key] * scale for r in chosen], "o", mfc=face, color="C0",
                        label="ixst_inv_1 ring" + ("" if drawable else ", not drawable"))
            bad = [r for r in st if r["status"] != "ok"]
            for r in bad:
                ax.axvline(r["l_um"], color="C3", lw=0.8, ls=":")
            if bad:
                ax.plot([], [], ":", color="C3", label="ixst_inv_1 ring: no full swing")
            for r in kit:
                if r["status"] == "ok":
                    ax.axhline(r[key] * scale, color="C1", ls="--", label="sg13g2_inv_1 ring (kit, L 0.13)")
                else:
                    ax.plot([], [], " ", label=f"sg13g2_inv_1 ring: {r['status']}")
            ax.set_xscale("log")
            ax.xaxis.set_major_locator(FixedLocator([0.13, 0.2, 0.3, 0.5, 0.75, 1.0]))
            ax.xaxis.set_major_formatter(ScalarFormatter())
            ax.xaxis.set_minor_formatter(NullFormatter())
            values = [r[key] for r in good] + [r[key] for r in kit if r["status"] == "ok"]
            if values and max(values) > 20 * min(values):
                ax.set_yscale("log")
                ax.yaxis.set_major_formatter(ScalarFormatter())
                ax.yaxis.set_minor_formatter(NullFormatter())
            ax.set_xlabel("L (um)")
            ax.set_ylabel(f"{label} ({unit})")
            ax.set_title(f"{label}, {vdd:.4g} V", fontsize=9)
            ax.grid(True, which="both", lw=0.3)
            if col == 0:
                ax.legend(fontsize=7)
    fig.suptitle("11-stage rings against L at equal W/L (typ, 25 C, 1 fF a stage); open: not drawable", fontsize=10)
    _footer(fig, results["run"])
    fig.tight_layout(rect=(0, 0.02, 1, 0.97))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def _l_drawable(results, l_um):
    for point in results["points"].values():
        if point["in_l_sweep"] and abs(point["l_um"] - l_um) < 1e-9:
            return point["drawable"]
    raise KeyError(l_um)


def _heat(ax, results, table, drawn, title, unit, chosen, contour=None):
    r1s, r2s = results["grids"]["r1"], results["grids"]["r2"]
    image = ax.imshow(table, origin="lower", aspect="auto", cmap="viridis",
                      extent=(r2s[0] - 0.025, r2s[-1] + 0.025, r1s[0] - 0.05, r1s[-1] + 0.05))
    plt.colorbar(image, ax=ax, label=unit)
    for i, r1 in enumerate(r1s):
        for j, r2 in enumerate(r2s):
            if not drawn[i, j]:
                ax.plot(r2, r1, "x", color="w", ms=4, mew=0.8)
    if contour is not None:
        ax.contour(r2s, r1s, table, levels=[contour], colors="r", linewidths=1.2)
    start = results["grids"]["start"]
    ax.plot(start[1], start[0], "o", mfc="none", mec="w", ms=8, mew=1.2)
    if chosen is not None:
        ax.plot(chosen["r2"], chosen["r1"], "*", color="r", ms=12, mec="w")
    ax.set_xlabel("I2/I0 (feedback)")
    ax.set_ylabel("I1/I0 (series)")
    ax.set_title(title, fontsize=9)


def plot_ratio(results, chosen, path):
    v_low = results["search"]["v_low"]
    fig, axes = plt.subplots(2, 4, figsize=(17, 7.2))
    panels = (
        (lambda p: p["gain"]["gain"], f"max |dVout/dVin| at {v_low:.4g} V", "V/V", None),
        (lambda p: p["typ"]["full"][2] * 1e3, "hysteresis at 1.2 V (typ)", "mV", None),
        (lambda p: p["chain"]["tp"] * 1e12, "tp at 1.2 V (chain, typ)", "ps", None),
        (lambda p: p["chain"]["energy"] * 1e15, "energy per transition at 1.2 V", "fJ", None),
        (lambda p: p["slow"]["full"][2] * 1e3, "hysteresis, whole inverter (slow)", "mV",
         choose.MIN_HYSTERESIS_V * 1e3),
        (lambda p: p["slow"]["n2off"][2] * 1e3, "hysteresis, N2 held off (slow)", "mV", None),
        (lambda p: p["slow"]["p2off"][2] * 1e3, "hysteresis, P2 held off (slow)", "mV", None),
    )
    for ax, (key, title, unit, contour) in zip(axes.flat, panels):
        table, drawn = _grid(results, key)
        _heat(ax, results, table, drawn, title, unit, chosen, contour)
    axes.flat[-1].axis("off")
    fig.suptitle("ixst_inv_1 ratio sweep at L 0.13 um; x: not drawable, o: start (0.5, 0.5), *: chosen, "
                 "red line: the 100 mV floor", fontsize=10)
    _footer(fig, results["run"])
    fig.tight_layout(rect=(0, 0.02, 1, 0.96))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_cuts(results, chosen, path):
    """One ratio at a time through the start, as in the thesis's figure 16."""
    start = results["grids"]["start"]
    grid = [p for p in results["points"].values() if p["in_grid"]]
    fig, axes = plt.subplots(1, 5, figsize=(16, 3.4))
    cuts = ((lambda p: abs(p["r1"] - start[0]) < 1e-9, "r2", f"I2/I0 (I1/I0 = {start[0]})"),
            (lambda p: abs(p["r2"] - start[1]) < 1e-9, "r1", f"I1/I0 (I2/I0 = {start[1]})"))
    series = ((lambda p: p["slow"]["full"][2] * 1e3, "whole inverter, slow (mV)"),
              (lambda p: p["slow"]["n2off"][2] * 1e3, "N2 off, slow (mV)"),
              (lambda p: p["slow"]["p2off"][2] * 1e3, "P2 off, slow (mV)"),
              (lambda p: p["chain"]["energy"] * 1e15, "energy at 1.2 V (fJ)"),
              (lambda p: p["chain"]["tp"] * 1e12, "tp at 1.2 V (ps)"))
    for ax, (key, label) in zip(axes, series):
        for index, (keep, axis, name) in enumerate(cuts):
            points = sorted((p for p in grid if keep(p)), key=lambda p: p[axis])
            for drawable, face in ((True, f"C{index}"), (False, "none")):
                xs = [p[axis] for p in points if p["drawable"] == drawable]
                ys = [key(p) for p in points if p["drawable"] == drawable]
                ax.plot(xs, ys, "o", color=f"C{index}", mfc=face, ms=4,
                        label=(f"against {name}" if drawable else "not drawable") if ax is axes[0] else None)
            ax.plot([p[axis] for p in points], [key(p) for p in points], "-", color=f"C{index}", lw=0.8)
        if label.startswith("whole"):
            ax.axhline(choose.MIN_HYSTERESIS_V * 1e3, color="C3", lw=0.8, ls="--")
        ax.set_xlabel("ratio")
        ax.set_title(label, fontsize=9)
        ax.grid(True, lw=0.3)
    axes[0].legend(fontsize=7)
    fig.suptitle("one ratio at a time through the start (0.5, 0.5), L 0.13 um; open: not drawable", fontsize=10)
    _footer(fig, results["run"])
    fig.tight_layout(rect=(0, 0.03, 1, 0.93))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


# DOCUMENT

def _widths(point):
    return " | ".join(f"{point['widths'][name]:.3f}" for name in sizes.NAMES)


def _drawable(point):
    return "yes" if point["drawable"] else f"not drawable: {point['why']}"


def _matrix(results, key, fmt):
    r1s, r2s = results["grids"]["r1"], results["grids"]["r2"]
    table, drawn = _grid(results, key)
    head = "| I1/I0 \\ I2/I0 | " + " | ".join(f"{r2:.2f}" for r2 in r2s) + " |"
    rule = "|---|" + "---|" * len(r2s)
    rows = [head, rule]
    for i, r1 in enumerate(r1s):
        cells = []
        for j in range(len(r2s)):
            text = fmt(table[i, j])
            cells.append(text if drawn[i, j] else f"{text} n.d.")
        rows.append(f"| {r1:.1f} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def write(results, doc_path, plot_dir, command):
    doc_path = Path(doc_path)
    plot_dir = Path(plot_dir)
    plot_dir.mkdir(parents=True, exist_ok=True)
    for old in plot_dir.glob("*.png"):
        old.unlink()
    run = results["run"]
    points = results["points"]
    start = points[results["start"]]
    chosen = points[results["choice"]["tag"]]
    v_low = results["search"]["v_low"]
    stamp = _stamp(run)

    plot_l_sweep(results, plot_dir / "l_sweep.png")
    plot_ratio(results, chosen, plot_dir / "ratio_sweep.png")
    plot_cuts(results, chosen, plot_dir / "ratio_cuts.png")
    rel = Path(plot_dir.name)

    out = []
    add = out.append
    add(f"*Written by `{command}`; every figure below is from the run named under the title. Do not edit.*")
    add("")
    add("# Re-run of the thesis's L and ratio steps on SG13G2")
    add("")
    add(f"Run: {stamp}, {results['ngspice_runs']} ngspice runs ({results['jobs']} jobs) on a pool of at most "
        f"{run['workers']} ngspice processes, "
        f"{results['seconds'] / 60:.1f} min. Run folders: build/thesis/.")
    add("")
    add("This re-runs two steps of the ST logic family thesis on IHP SG13G2: the choice of channel length "
        "from an 11-stage ring (the ST logic family thesis, section 3.3) and the choice of the current ratios "
        "I1/I0 and I2/I0 (section 3.4, with the gain of section 2.4). I0 is the device at the rail (N0, P0), "
        "I1 the series device at the output (N1, P1) and I2 the feedback device (N2, P2); the ratios are taken "
        "as width ratios at equal L. The thesis's 130 nm figures (L = 300 nm, 60 mV) are context only.")
    add("")
    add("## Result")
    add("")
    widths = ", ".join(f"{name} {chosen['widths'][name]:.3f}" for name in sizes.NAMES)
    add(f"Chosen for the ST cells at 1.2 V: **L = {chosen['l_um']:g} um, I1/I0 = {chosen['r1']:g}, I2/I0 = "
        f"{chosen['r2']:g}**, that is {widths} um, one finger each. Energy per transition at 1.2 V "
        f"{eng(chosen['chain']['energy'], 'J')} (starting sizes {eng(start['chain']['energy'], 'J')}), tp "
        f"{eng(chosen['chain']['tp'], 's')} (start {eng(start['chain']['tp'], 's')}). Hysteresis at the slow corner "
        f"is {chosen['slow']['full'][2]:.4f} V for the whole inverter (floor {choose.MIN_HYSTERESIS_V:.2f} V), and "
        f"{chosen['slow']['n2off'][2]:.4f} V with N2 held off and {chosen['slow']['p2off'][2]:.4f} V with P2 held "
        f"off. The reason is in section 6. The lowest full-swing supply of the typical ixst_inv_1 ring is "
        f"{v_low:.4f} V; the kit's sg13g2_inv_1 ring needs {results['search']['kit']['v_low']:.4f} V.")
    add("")
    add(f"The rule is the least energy per transition at 1.2 V among the drawable points whose hysteresis at "
        f"the slow corner, with both feedback devices acting, is at least {choose.MIN_HYSTERESIS_V:.2f} V. An "
        f"earlier rule also asked {choose.MIN_HYSTERESIS_V:.2f} V of each feedback device alone. That clause served "
        "the first voter structure, in which four of the six sweeps had one feedback device alone on the "
        "switching path. In the ST majority (ixstmaj3_1) both feedback devices act on every sweep, NF setting "
        "the rising level and PF the falling one, so the clause was dropped and the choice made again. The "
        "one-device figures are still reported below but do not gate the choice.")
    add("")
    previous = results["choice"]["previous"]
    before = ", ".join(f"{name} {previous['widths'][name]:.2f}" for name in sizes.NAMES)
    ratios = (f"I1/I0 = {previous['widths']['N1'] / previous['widths']['N0']:.2g}, "
              f"I2/I0 = {previous['widths']['N2'] / previous['widths']['N0']:.2g}")
    add(f"When this run started, sizing/ixlib.csv held the point chosen by {previous['run']} under the earlier "
        f"rule: L {sizes.L0_UM:g} um, {ratios} ({before} um). "
        + ("This run chose the same point, so the table stands." if previous["same"] else
           "This run chose a different point, given above, and the table takes it after this run."))
    add("")
    add("## Set-up")
    add("")
    add("- Typical corner (mos_tt, .temp 25) on schematic netlists written from the swept sizes, "
        "1 fF of wiring load on every stage output. Slow corner: mos_ss, 1.08 V, .temp 125.")
    add("- Sizes: N0 and P0 keep the W/L of the sizing table (0.80 and 1.20 um at L 0.13 um, read from sizing/ixlib.csv), and the start is I1/I0 = I2/I0 = 0.5; "
        "N1 and P1 are I1/I0 times those, N2 and P2 are I2/I0 times those. Every width is rounded to the "
        "5 nm grid (halves up), and the tables give the rounded widths that ran.")
    g = results["grids"]
    add(f"- L sweep: {len(g['l_um'])} lengths, {', '.join(f'{l:g}' for l in g['l_um'])} um, every width "
        f"scaled by L/0.13. Ratio grid at L 0.13 um: I1/I0 from 0.1 to 1.0 in steps of 0.1 "
        f"({len(g['r1'])} values), I2/I0 from 0.1 to 1.0 in steps of 0.05 ({len(g['r2'])} values), a full grid "
        f"of {len(g['r1']) * len(g['r2'])} points through the start (0.5, 0.5). I2/I0 has the finer step "
        "because the hysteresis, which bounds the choice, depends mostly on it.")
    add(f"- Ring: 11 stages, started from alternate rails (.ic, one conflict at n0). The frequency is taken "
        f"from the rising mid-rail edges of n0 after 2 start-up edges, over at least 5 full periods; each "
        f"period must reach within 10% of both rails (full swing) and the periods must agree within 5%, or "
        f"the run gives no number. tp = 1/(2 x 11 x f). Power is the supply's average over those whole "
        f"periods; energy per stage transition = power x tp (22 stage transitions a period). The window is "
        f"{'about 290'} stage delays from a first guess and is lengthened from the edges seen, at most "
        f"4 runs.")
    add("- Delay and energy of single points: a three-stage chain from one source, the middle stage on its "
        "own supply, 1 fF on each output; tp is the mean of its rise and fall 50% delays, energy per "
        "transition is half its supply energy over one rise and one fall.")
    add(f"- Hysteresis: DC sweep up then down (each point starting from the last), one variant a run, "
        f"{results['dc_steps']['typ'] * 1e3:g} mV steps at typical and {results['dc_steps']['slow'] * 1e3:g} mV "
        "at slow; switching levels where the output crosses mid-rail. A feedback device is held off by tying "
        "its gate to its off rail (N2 gate to VSS, P2 gate to VDD); it stays in the netlist with its "
        "capacitance and leakage. Each run is checked against the whole inverter: with P2 off the rising level, "
        "and with N2 off the falling level, must match the whole inverter's within 3 steps (the held-off device "
        "is off on that branch anyway); with several circuits in one DC sweep, one snapping moved another to "
        "its other branch early, which is why each variant runs alone.")
    add(f"- Gain: the largest |dVout/dVin| between neighbouring points of DC sweeps up and down at the low "
        f"supply, in steps of 1/{1000} of the supply.")
    add("")

    # STEP 1
    search = results["search"]
    add("## 1. Lowest supply and the L sweep")
    add("")
    add(f"The lowest supply at which the typical ring of ixst_inv_1 at the starting sizes still oscillates at full "
        f"swing was found by bisection between {search['low']:g} V and {search['high']:g} V, both ends probed "
        f"first, {search['steps']} steps: **{v_low:.4f} V** (the lowest passing probe; {search['v_fail']:.4f} V "
        f"fails). All low-supply runs below use {v_low:.4f} V.")
    add("")
    add("| probe | supply (V) | outcome | tp | node range |")
    add("|---|---|---|---|---|")
    for index, probe in enumerate(search["probes"], start=1):
        span = (f"{probe['vmin']:.4f} to {probe['vmax']:.4f} V" if probe.get("vmin") is not None else
                probe.get("detail", "")[:70])
        add(f"| {index} | {probe['vdd']:.5f} | {probe['status']} | {eng(probe['tp'], 's')} | {span} |")
    add("")
    kit = search["kit"]
    add(f"The same search on the ring of the kit's sg13g2_inv_1 (context, not used below) gives "
        f"**{kit['v_low']:.4f} V** ({kit['v_fail']:.4f} V fails): "
        + ", ".join(f"{probe['vdd']:.5f} V {probe['status']}" for probe in kit["probes"]) + ".")
    add("")
    add(f"![L sweep]({rel / 'l_sweep.png'})")
    add("")
    add(f"*Figure 1: both rings against L at 1.2 V and {v_low:.4f} V; open markers are not drawable. "
        f"{stamp}.*")
    add("")
    add(f"| L (um) | N0 / P0 W (um) | drawable | tp 1.2 V | P/stage 1.2 V | E/transition 1.2 V | "
        f"tp {v_low:.4f} V | P/stage {v_low:.4f} V | E/transition {v_low:.4f} V |")
    add("|---|---|---|---|---|---|---|---|---|")
    rings = results["rings"]

    def ring_cells(r):
        if r is None:
            return "n/a | n/a | n/a"
        if r["status"] != "ok":
            return f"{r['status']} | | "
        return f"{eng(r['tp'], 's')} | {eng(r['power_stage'], 'W')} | {eng(r['energy'], 'J')}"

    for l_um in g["l_um"]:
        point = next(p for p in points.values() if p["in_l_sweep"] and abs(p["l_um"] - l_um) < 1e-9)
        high = next((r for r in rings if r["kind"] == "st" and r["supply"] == "high" and abs(r["l_um"] - l_um) < 1e-9), None)
        low = next((r for r in rings if r["kind"] == "st" and r["supply"] == "low" and abs(r["l_um"] - l_um) < 1e-9), None)
        add(f"| {l_um:g} | {point['widths']['N0']:.3f} / {point['widths']['P0']:.3f} | {_drawable(point)} | "
            f"{ring_cells(high)} | {ring_cells(low)} |")
    kit_high = next(r for r in rings if r["kind"] == "kit" and r["supply"] == "high")
    kit_low = next(r for r in rings if r["kind"] == "kit" and r["supply"] == "low")
    add(f"| sg13g2_inv_1 (kit, 0.13) | 0.74 / 1.12 | kit cell | {ring_cells(kit_high)} | {ring_cells(kit_low)} |")
    add("")
    for r in rings:
        if r["status"] != "ok":
            add(f"- {r['kind']} ring, L {r['l_um']:g} um, {r['vdd']:.4g} V: {r['status']}: {r.get('detail', '')}")
    add("")
    high = sorted((r for r in rings if r["kind"] == "st" and r["supply"] == "high" and r["status"] == "ok"),
                  key=lambda r: r["l_um"])
    low = sorted((r for r in rings if r["kind"] == "st" and r["supply"] == "low" and r["status"] == "ok"),
                 key=lambda r: r["l_um"])
    if high and low:
        fastest = min(low, key=lambda r: r["tp"])
        lost = [r["l_um"] for r in rings if r["kind"] == "st" and r["supply"] == "low" and r["status"] != "ok"]
        add(f"At 1.2 V the stage delay and the energy per transition grow with L all the way "
            f"({eng(high[0]['tp'], 's')} and {eng(high[0]['energy'], 'J')} at L {high[0]['l_um']:g} um, "
            f"{eng(high[-1]['tp'], 's')} and {eng(high[-1]['energy'], 'J')} at L {high[-1]['l_um']:g} um). At "
            f"{v_low:.4f} V the delay first falls with L, to {eng(fastest['tp'], 's')} at L {fastest['l_um']:g} um "
            f"(from {eng(low[0]['tp'], 's')} at L {low[0]['l_um']:g} um), as in the thesis's figure 13, while the "
            f"energy per transition is least at L {min(low, key=lambda r: r['energy'])['l_um']:g} um"
            + (f"; from L {min(lost):g} um the ring no longer swings within 10% of both rails at this supply"
               if lost else "") + ".")
        add("")

    # STEP 2 AND 3
    add("## 2. Ratio sweep at L 0.13 um")
    add("")
    add(f"![ratio sweep]({rel / 'ratio_sweep.png'})")
    add("")
    add(f"*Figure 2: gain at {v_low:.4f} V, hysteresis, delay and energy at 1.2 V, and the hysteresis at the "
        f"slow corner of the whole inverter and with each feedback device held off, over the ratio grid. {stamp}.*")
    add("")
    add(f"![ratio cuts]({rel / 'ratio_cuts.png'})")
    add("")
    add(f"*Figure 3: the same figures one ratio at a time through the start. {stamp}.*")
    add("")
    add("Cuts through the start (n.d. = not drawable):")
    add("")
    add(f"| I1/I0 | I2/I0 | N0 N1 N2 P0 P1 P2 W (um) | drawable | gain at {v_low:.4f} V | hysteresis typ 1.2 V | "
        "N2 off typ | P2 off typ | tp 1.2 V | E 1.2 V | hysteresis slow | N2 off slow | P2 off slow |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    s0 = g["start"]
    cut = [p for p in points.values() if p["in_grid"] and (abs(p["r1"] - s0[0]) < 1e-9 or abs(p["r2"] - s0[1]) < 1e-9)]
    cut.sort(key=lambda p: (abs(p["r1"] - s0[0]) > 1e-9, p["r1"], p["r2"]))
    for p in cut:
        add(_point_row(p))
    add("")
    add("Energy per transition at 1.2 V (fJ) over the whole grid:")
    add("")
    add(_matrix(results, lambda p: p["chain"]["energy"] * 1e15, lambda v: f"{v:.2f}"))
    add("")
    add(f"Gain at {v_low:.4f} V (V/V):")
    add("")
    add(_matrix(results, lambda p: p["gain"]["gain"], lambda v: f"{v:.2f}"))
    add("")
    add("tp at 1.2 V (ps):")
    add("")
    add(_matrix(results, lambda p: p["chain"]["tp"] * 1e12, lambda v: f"{v:.0f}"))
    add("")
    levels = [abs(p["gain"]["hysteresis"]) for p in points.values() if p["in_grid"] and p["gain"]["hysteresis"] is not None]
    silent = [p for p in points.values() if p["gain"]["hysteresis"] is None]
    if levels:
        add(f"At {v_low:.4f} V the largest difference between the up and down switching levels over the grid is "
            f"{max(levels) * 1e3:.2f} mV against a sweep step of {v_low / 1000 * 1e3:.3f} mV, so the gain is read "
            "from a VTC without hysteresis, as in the thesis's low-supply operation.")
    for p in silent:
        add(f"- {p['tag']}: at {v_low:.4f} V the output only spans {p['gain']['low'] * 1e3:.1f} to "
            f"{p['gain']['high'] * 1e3:.1f} mV and never crosses mid-rail.")
    add("")

    add("## 3. Hysteresis at the slow corner")
    add("")
    add("Every point's hysteresis is taken at mos_ss, 1.08 V, 125 C for the whole inverter, which gates the "
        "choice, and with N2 held off and with P2 held off, which show what each feedback device adds on its "
        "own and do not gate it.")
    add("")
    add(f"Whole inverter, slow (mV); {choose.MIN_HYSTERESIS_V * 1e3:.0f} mV is the floor:")
    add("")
    add(_matrix(results, lambda p: p["slow"]["full"][2] * 1e3, lambda v: f"{v:.1f}"))
    add("")
    add("N2 held off, slow (mV):")
    add("")
    add(_matrix(results, lambda p: p["slow"]["n2off"][2] * 1e3, lambda v: f"{v:.1f}"))
    add("")
    add("P2 held off, slow (mV):")
    add("")
    add(_matrix(results, lambda p: p["slow"]["p2off"][2] * 1e3, lambda v: f"{v:.1f}"))
    add("")
    add(f"At the start (0.5, 0.5) this run gives {start['typ']['n2off'][2]:.4f} V (N2 off) and "
        f"{start['typ']['p2off'][2]:.4f} V (P2 off) at typical and {start['slow']['n2off'][2]:.4f} V and "
        f"{start['slow']['p2off'][2]:.4f} V at slow; the stand-in run had 0.123, 0.127, 0.109 and 0.112 V.")
    add("")
    add("Second method, a slow transient ramp up and down (the three variants in one deck, start point): the "
        "ramp's remaining shift shrinks toward the DC figure as the ramp slows.")
    add("")
    add("| corner | variant | ramp 1 us | ramp 4 us | ramp 16 us | DC |")
    add("|---|---|---|---|---|---|")
    for corner in ("typ", "slow"):
        for variant, label in (("full", "whole"), ("n2off", "N2 off"), ("p2off", "P2 off")):
            cells = " | ".join(f"{results['ramps'][f'{corner}_{s:g}'][variant]:.4f} V" for s in (1e-6, 4e-6, 16e-6))
            add(f"| {corner} | {label} | {cells} | {start[corner][variant][2]:.4f} V |")
    add("")

    # STEP 4
    add("## 4. Second method for tp")
    add("")
    add(f"tp from the ring against tp from the three-stage chain (its middle stage driven by a stage and loaded "
        f"by one, 1 fF each). `make thesis` stops if a ratio leaves 1/{results['tp_ratio_limit']:g} to "
        f"{results['tp_ratio_limit']:g}; tests/test_thesis.py repeats the 1.2 V point at L 0.13 um with the same "
        "limit.")
    add("")
    add("| L (um) | supply | ring tp | chain tp | ring / chain | ring E/transition | chain E/transition |")
    add("|---|---|---|---|---|---|---|")
    for row in results["crosscheck"]:
        add(f"| {row['l_um']:g} | {row['vdd']:.4g} V | {eng(row['ring_tp'], 's')} | {eng(row['chain_tp'], 's')} | "
            f"{row['ratio']:.3f} | {eng(row['ring_energy'], 'J')} | {eng(row['chain_energy'], 'J')} |")
    add("")
    add("The energies agree at 1.2 V, where switching dominates. At the low supply leakage dominates, and the "
        "chain's figure holds its stage's leakage over the whole 80-stage-delay window, so only its tp compares "
        "there.")
    add("")

    # STEP 5
    add("## 5. Drawability")
    add("")
    limits = sizes.MAX_W_UM
    add(f"A point is not drawable when a width is below the model's {sizes.MIN_W_UM:g} um "
        f"(ixlib.sizing.MIN_W_UM) or when a device does not fit its row as one finger (the generator has no "
        f"fingers). The row limits come from ixlib/layout/template.py. The pMOS band is PMOS_FLOOR to "
        f"PMOS_CEILING, 2.06 to 3.30 um, so a pMOS finger holds at most **{limits['pmos']:.2f} um**; its gate "
        f"contacts hang below PMOS_FLOOR into the gap between the rows. The nMOS band is NMOS_FLOOR to "
        f"NMOS_CEILING, 0.48 to 1.44 um, but the nMOS gate contacts face up into the same gap, so the top of "
        f"the nMOS row is PMOS_FLOOR less a pMOS gate-contact reach, one Metal1 space (0.18) and an nMOS "
        f"gate-contact reach, where a reach is the contact's distance from Activ (CONT_POLY_ACTIV_SPACE, 0.14) "
        f"plus the contact (CONT_SIZE, 0.16) = {sizes.PAD_REACH_UM:.2f} um, as the kit's generator draws it: "
        f"2.06 - 0.30 - 0.18 - 0.30 = {sizes.NMOS_TOP_UM:.2f} um, so an nMOS finger holds at most "
        f"**{limits['nmos']:.2f} um** (the table's N0). This is the placement of cells/ixst_inv_1/layout.py. "
        f"Hence no L above 0.13 um is drawable at the starting W/L: N0 grows past {limits['nmos']:.2f} um at once. "
        f"The row rule does not see every constraint of the cell's own plan (P2's room for pin A, N1 above the "
        f"xn wire), so the chosen point is also drawn by the layout generator (python -m ixlib.layout's build, "
        f"into build/thesis/layout/) before it is taken.")
    add("")
    counts = sum(1 for p in points.values() if p["in_grid"] and not p["drawable"])
    add(f"{counts} of the {len(g['r1']) * len(g['r2'])} grid points are not drawable (I1/I0 = 0.1 gives N1 "
        f"0.08 um; I2/I0 of 0.1 and 0.15 give N2 0.08 and 0.12 um), and {sum(1 for p in points.values() if p['in_l_sweep'] and not p['drawable'])} "
        f"of the {len(g['l_um'])} L points.")
    add("")

    # STEP 6
    choice = results["choice"]
    add("## 6. The choice")
    add("")
    add(f"Under the rule in the Result section {choice['qualifying']} points qualify, and among them the least "
        "energy per transition at 1.2 V decides, with the shorter tp breaking a tie.")
    add("")
    add("| device | W (um) | L (um) | nf |")
    add("|---|---|---|---|")
    for name in sizes.NAMES:
        add(f"| {name} | {chosen['widths'][name]:.3f} | {chosen['l_um']:.2f} | 1 |")
    add("")
    add(f"I1/I0 = {chosen['r1']:g}, I2/I0 = {chosen['r2']:g}, L = {chosen['l_um']:g} um. Chosen by {stamp}.")
    add("")
    add(f"Why: {choice['reason']}")
    add("")
    add("Note that tp and energy here come from a chain with 1 fF a stage. The series devices N1 and P1 set the "
        "output drive, so at the loads of a routed block a small I1/I0 costs more delay than these figures show, "
        "while the energy, by then mostly the load's, barely moves. The Liberty and the datasheet of ixst_inv_1 "
        "give the delays at those loads.")
    add("")
    if choice["refused"]:
        add("Refused by the layout generator on the way (lower energy, drawable by the row rule):")
        add("")
        for tag, why in choice["refused"]:
            add(f"- {tag}: {why}")
        add("")
    add("The chosen point beside the starting sizes and the next qualifying points by energy:")
    add("")
    add("| I1/I0 | I2/I0 | N0 N1 N2 P0 P1 P2 W (um) | drawable | gain | hyst. typ | N2 off typ | P2 off typ | "
        "tp 1.2 V | E 1.2 V | hyst. slow | N2 off slow | P2 off slow |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for tag in [choice["tag"]] + [t for t in choice["next"] if t != start["tag"]] + [start["tag"]]:
        add(_point_row(points[tag]))
    add("")
    add(f"Layout check of the chosen sizes: {choice['layout']}.")
    add("")
    add("## Context from the thesis")
    add("")
    add("The thesis chose L = 300 nm (section 3.3) and I1/I0 = I2/I0 = 0.5 (section 3.4) at 130 nm with a "
        "60 mV lowest supply; it ran the ST as an amplifier below the supply where hysteresis appears. Here "
        "the library runs at 1.2 V, where hysteresis is the point, and the rows of the kit's template bound "
        "the widths, so the figures differ and the thesis's values are not pass marks.")
    add("")
    add("<details><summary>Every point of the run</summary>")
    add("")
    add(f"| I1/I0 | I2/I0 | N0 N1 N2 P0 P1 P2 W (um) | drawable | gain at {v_low:.4f} V | hysteresis typ 1.2 V | "
        "N2 off typ | P2 off typ | tp 1.2 V | E 1.2 V | hysteresis slow | N2 off slow | P2 off slow |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for p in sorted(points.values(), key=lambda p: (p["l_um"], p["r1"], p["r2"])):
        add(_point_row(p, with_l=True))
    add("")
    add("</details>")
    add("")
    doc_path.write_text("\n".join(out))
    return doc_path


def _point_row(p, with_l=False):
    first = f"{p['r1']:.2f}" + (f" (L {p['l_um']:g})" if with_l and abs(p["l_um"] - sizes.L0_UM) > 1e-9 else "")
    w = " ".join(f"{p['widths'][name]:.3f}" for name in sizes.NAMES)
    return (f"| {first} | {p['r2']:.2f} | {w} | {'yes' if p['drawable'] else 'not drawable: ' + p['why']} | "
            f"{p['gain']['gain']:.2f} | {p['typ']['full'][2]:.4f} | {p['typ']['n2off'][2]:.4f} | "
            f"{p['typ']['p2off'][2]:.4f} | {eng(p['chain']['tp'], 's')} | {eng(p['chain']['energy'], 'J')} | "
            f"{p['slow']['full'][2]:.4f} | {p['slow']['n2off'][2]:.4f} | {p['slow']['p2off'][2]:.4f} |")
