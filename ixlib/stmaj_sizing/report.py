"""doc/stmaj_sizing.md from the sweep's results."""

from pathlib import Path

from ixlib import ROOT, hysteresis
from ixlib.study import qcrit
from ixlib.stmaj_sizing import choose, points, runs

PLAN_FC = {"smallest probe": "6.8 fC at yn", "twice the mirror": "17.6 fC"}
LABELS = {"rail": "rail copy", "output": "output copy", "feedback": "feedback", "inverter": "output inverter"}
DEVICES = {"rail": "N0*, P0*", "output": "N1*, P1*", "feedback": "NF, PF", "inverter": "NO, PO"}


STATES = tuple(sorted(runs.STATE_ORDER))


def widths_text(entry):
    return " ".join(f"{pair[0]:.2f}/{pair[1]:.3g}" for pair in (entry["widths"][group] for group in points.GROUPS))


def width_cells(entry):
    return [f"{pair[0]:.2f} / {pair[1]:.3f}" for pair in (entry["widths"][group] for group in points.GROUPS)]


def fj(entry):
    return f"{entry['energy']['energy_j'] * 1e15:.2f}"


def mv(value):
    return f"{value * 1e3:.1f}"


def charge_cell(entry, floor_fc):
    """The least charge, or what stopped the point's searches."""
    charge = entry.get("charge")
    if charge is None:
        return f"not searched ({entry['unsearched']})" if entry.get("unsearched") else "not searched"
    status, least = choose.charge_status(entry, floor_fc)
    if status == "fails":
        text = f"fails: {least['node']} {least['state']} {qcrit.label(least)}"
        left = len(charge["halted"]) + len(charge["not_started"])
        if left:
            text += f", {len(charge['searches'])} of {len(runs.SEARCH_ORDER)} searched"
        return text
    if status == "qualifies":
        return f"{qcrit.label(least)} ({least['node']} {least['state']})"
    return f"incomplete, {len(charge['searches'])} of {len(runs.SEARCH_ORDER)} searched"


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def minutes(seconds):
    return f"{seconds / 60:.0f} min"


def write(results, path):
    run = results["run"]
    floor = results["floor"]
    floor_fc = floor["fc"]
    entries = results["points"]
    choice = results["choice"]
    chosen = next(entry for entry in entries if entry["tag"] == choice["tag"])
    ranked = choose.ranked(entries, floor_fc)
    searched = [entry for entry in entries if entry["charge"] is not None]
    full = [entry for entry in searched if choose.charge_status(entry, floor_fc)[0] == "qualifies"]
    failing = [entry for entry in searched if choose.charge_status(entry, floor_fc)[0] == "fails"]
    least_slow = min(entries, key=lambda entry: entry["slow"]["least_v"])
    most_slow = max(entries, key=lambda entry: entry["slow"]["least_v"])
    idle = max(entries, key=lambda entry: entry["energy"]["idle_a"])
    low_count = sum(1 for entry in entries if entry["slow"]["least_v"] < choose.MIN_HYSTERESIS_V)
    lines = [f"*Written by `{choice['command']}` from the sweep `{run['command']}`. Do not edit.*", ""]

    # TITLE AND DESIGN
    lines += [
        "# Sizing of ixstmaj3_1 on its schematic",
        "",
        f"Sweep: `{run['command']}`, commit {run['commit']}, {run['date']}, {results['runs']} ngspice runs on at "
        f"most {runs.WORKERS} at a time, {minutes(results['wall_s'])}. Run folders are in build/stmaj_sizing. "
        f"Choice: `{choice['command']}`, {choice['date']}, with {choice['draw']} as the draw callback.",
        "",
        "ixstmaj3_1 is the ST construction of the mirror majority (cells/ixstmaj3_1/ixstmaj3_1.cdl). An nMOS rail "
        "copy of the mirror's pull-down network runs from VSS to x and an nMOS output copy from x to yn, and the "
        "pMOS copies run from VDD to z and from z to yn. The feedback devices NF (VDD to x) and PF (VSS to z) are "
        "gated by yn, and the inverter NO/PO drives Y. We swept these nMOS/pMOS width pairs of four groups. The "
        "network pairs follow what the layout plan draws: both copies share the middle channel, so the tallest "
        "nMOS and pMOS of the two copies together must leave it four tracks.",
        "",
        "| group | devices | nMOS/pMOS widths (um) |",
        "|---|---|---|",
    ]
    for group in points.GROUPS:
        lines.append(f"| {LABELS[group]} | {DEVICES[group]} | "
                     f"{', '.join(f'{n:.2f}/{p:.2f}' for n, p in points.PAIRS_UM[group])} |")
    added = [entry for entry in entries if not entry["in_grid"]]
    lines += [
        "",
        f"Every width lies on a 10 nm step, and every device has L 0.13 um and one finger. The grid "
        f"holds {len(entries) - len(added)} points.",
    ]
    for entry in added:
        lines[-1] += f" The plan's {entry['probe']} is added, because {off_grid(entry)}."
    lines.append("")

    # RESULT
    status, least = choose.charge_status(chosen, floor_fc)
    lines += [
        "## Result",
        "",
        f"The chosen point has the least energy per transition of the qualifying points, with {choice['draw']} "
        "deciding what is drawable.",
        "",
        "| group | nMOS (um) | pMOS (um) |",
        "|---|---:|---:|",
    ]
    for group in points.GROUPS:
        n, p = chosen["widths"][group]
        lines.append(f"| {group} | {n:.2f} | {p:.3f} |")
    lines += [
        "",
        f"It takes {fj(chosen)} fJ per transition at typ_1p20V_25C with a mean delay of "
        f"{chosen['energy']['delay_s'] * 1e12:.0f} ps. Its least hysteresis at slow_1p08V_125C is "
        f"{mv(chosen['slow']['least_v'])} mV ({chosen['slow']['least_sweep']}), and its least critical charge is "
        f"{qcrit.label(least)} ({least['node']} in {least['state']}) against the floor of {floor_fc:.2f} fC.",
        "",
    ]
    if choice["draw"] == choose.DRAW_NOTES["row"]:
        lines += [
            "Note that this choice applied the row rule only"
            + (", because cells/ixstmaj3_1/layout.py was not in the tree of the choice" if not choice["plan"] else "")
            + ". It must be made again with the layout generator (`python -m ixlib.stmaj_sizing --choose "
            "build/stmaj_sizing/results.json`) before the sizing table takes these widths.",
            "",
        ]
    if choice["refused"]:
        lines += ["The draw callback refused these qualifying points of less energy:", ""]
        lines += [f"- {tag}: {why}" for tag, why in choice["refused"]]
        lines.append("")
    lines += [
        f"{len(ranked)} points qualified. The ten of least energy:",
        "",
        "| rank | rail n/p | output n/p | feedback n/p | inverter n/p | energy (fJ) | delay (ps) | least hysteresis "
        "slow (mV) | least charge |",
        "|---:|---|---|---|---|---:|---:|---:|---|",
    ]
    for rank, entry in enumerate(ranked[:10], start=1):
        lines.append(f"| {rank} | " + " | ".join(width_cells(entry)) +
                     f" | {fj(entry)} | {entry['energy']['delay_s'] * 1e12:.0f} | {mv(entry['slow']['least_v'])} | "
                     f"{charge_cell(entry, floor_fc)} |")
    lines.append("")

    # FIGURES
    lines += [
        "## Figures",
        "",
        f"- Energy per transition is taken at typ_1p20V_25C (mos_tt, .temp 25, 1.2 V). Six copies of the cell run "
        "in one deck, one for each configuration of the hysteresis sweeps (each input toggled with the other two at "
        "1,0 and at 0,1), each on its own supply. The toggled input is driven by the extracted sg13g2_inv_1 from a "
        f"source with {runs.EDGE * 1e12:.0f} ps edges, and the input rises at {runs.RISE_AT * 1e9:g} ns and falls at "
        f"{runs.FALL_AT * 1e9:g} ns, so Y rises once and falls once. Y drives one extracted sg13g2_inv_1. The "
        f"energy is half the supply energy of the copy from {runs.OPEN * 1e9:g} to {runs.STOP * 1e9:g} ns, and the "
        "figure is the mean over the six configurations. The driver, the load and the side inputs have their own "
        "supplies, so the charge of the input gates is not in the figure.",
        f"- Each run checks Y within {runs.RAIL_SHARE:.0%} of its rail before each edge and at "
        f"{runs.SETTLED * 1e9:g} ns, and the copy's supply current below {runs.IDLE_A * 1e9:.0f} nA just before "
        f"the falling edge and at {runs.SETTLED * 1e9:g} ns. The supply current left there was at most "
        f"{idle['energy']['idle_a'] * 1e9:.0f} nA ({idle['tag']}), so a tail of the internal nodes' settling lies "
        "outside the window.",
        "- Delay is the mean of the rise and fall delays from the toggled input to Y at half the supply, over the "
        "six configurations. It plays no part in the choice.",
        "- Hysteresis is read at slow_1p08V_125C (mos_ss, .temp 125, 1.08 V) with benches/majority_sweeps.inc, "
        "the sweeps of the stmaj bench, and ixlib.hysteresis gives the six hystereses and their least. A point "
        f"qualifies with a least of at least {choose.MIN_HYSTERESIS_V * 1e3:.0f} mV.",
        "- Critical charge is searched with ixlib.study.qcrit at typ_1p20V_25C with the study's strike, sense "
        "checks and bisection (doc/study.md), on yn, x and z in every input state, with Y loaded by the extracted "
        "sg13g2_inv_1. A point qualifies when every one of the 24 searches reads at least the floor.",
        "- The searches of a point run in the order yn, x, z, each in the states "
        f"{', '.join(runs.STATE_ORDER)}, four at a time. The first search that reads below the floor halts the "
        "others of the point at their next strike, and the searches not yet begun are left out. A table entry "
        "that starts with \"fails\" names that search and says how many searches finished.",
        f"- The searches walk the drawable points with the hysteresis in order of rising energy. The walk stops "
        f"once {results['qualifying_limit']} of its points have qualified, or once it has searched "
        f"{results['searched_limit']} points after its first qualifying one. The two plan probes are searched in "
        "full whatever their energy.",
        "- A point is drawable when every width is at least 0.15 um and fits the row as one finger (0.80 um nMOS, "
        "1.24 um pMOS) and the draw callback accepts it.",
        "",
    ]

    # FLOOR
    lines += [
        "## Charge floor",
        "",
        f"The floor is the least critical charge of ixmaj3_1 on its schematic over its voter nodes in every input "
        f"state, searched in the same run by the same code: **{floor_fc:.2f} fC**, at "
        f"{', '.join(floor['where'])}. It took {floor['runs']} ngspice runs and {floor['wall_s']:.0f} s, and "
        "the run folder is build/stmaj_sizing/floor.",
        "",
        "| node | " + " | ".join(STATES) + " |",
        "|---|" + "---:|" * len(STATES),
    ]
    by_node = {}
    for entry in floor["searches"]:
        by_node.setdefault(entry["node"], {})[entry["state"]] = entry
    for node, found in by_node.items():
        lines.append(f"| {node} | " + " | ".join(short(found.get(state)) for state in STATES) + " |")
    lines += ["", "Y is the output and is searched with the rest, but it is not a voter node and is left out of "
              "the floor.", ""]

    # PROBES
    lines += [
        "## The plan's probes",
        "",
        "| probe | rail n/p | output n/p | feedback n/p | inverter n/p | least hysteresis slow (mV) | least charge "
        "| plan | yn in 010 |",
        "|---|---|---|---|---|---:|---|---|---:|",
    ]
    for entry in entries:
        if not entry["probe"]:
            continue
        searches = entry["charge"]["searches"] if entry["charge"] else []
        yn010 = next((item for item in searches if item["node"] == "yn" and item["state"] == "010"), None)
        status, least = choose.charge_status(entry, floor_fc)
        least_text = f"{qcrit.label(least)} ({least['node']} {least['state']})" if least else status
        lines.append(f"| {entry['probe']} | " + " | ".join(width_cells(entry)) +
                     f" | {mv(entry['slow']['least_v'])} | {least_text} | {PLAN_FC[entry['probe']]} | {short(yn010)} |")
    lines.append("")
    probes = [entry for entry in entries if entry["probe"]]
    lines += [
        "The plan read 294 to 354 mV of hysteresis at slow for every probe size, and this run reads "
        + " and ".join(f"{mv(entry['slow']['least_v'])} mV for the {entry['probe']}" for entry in probes) + ".",
        "",
    ]
    for entry in entries:
        if entry["probe"] and entry["charge"]:
            lines += [f"Every search of the {entry['probe']} ({entry['tag']}), in fC:", "",
                      "| node | " + " | ".join(STATES) + " |",
                      "|---|" + "---:|" * len(STATES)]
            found = {(item["node"], item["state"]): item for item in entry["charge"]["searches"]}
            for node in runs.NODES:
                lines.append(f"| {node} | " + " | ".join(short(found.get((node, state)))
                                                         for state in STATES) + " |")
            lines.append("")

    # PROVISIONAL POINT
    provisional = results["provisional"]
    base = next(entry for entry in entries if entry["tag"] == provisional["tag"])
    lines += [
        "## The provisional point",
        "",
        f"The provisional sizes of sizing/ixlib.csv are the smallest probe ({provisional['tag']}). Their six "
        "hystereses, in mV, from the same sweeps at both corners:",
        "",
        "| corner | " + " | ".join(hysteresis.SWEEPS) + " | least |",
        "|---|" + "---:|" * (len(hysteresis.SWEEPS) + 1),
    ]
    for corner in (base["slow"], provisional["typ"]):
        lines.append(f"| {corner['corner']} | " + " | ".join(mv(corner["sweeps"][sweep]) for sweep in hysteresis.SWEEPS)
                     + f" | {mv(corner['least_v'])} |")
    lines += [
        "",
        "The static supply current from VDD at the operating point of each input state (ABC), in nA, read as the "
        "leak bench reads it, with Y checked against the function:",
        "",
        "| corner | " + " | ".join(STATES) + " | largest |",
        "|---|" + "---:|" * (len(STATES) + 1),
    ]
    for corner, currents in provisional["static"].items():
        lines.append(f"| {corner} | " + " | ".join(f"{currents[state] * 1e9:.3f}" for state in STATES)
                     + f" | {max(currents.values()) * 1e9:.3f} |")
    lines += ["", "Both corners are well under the 10 nA of spec:static_current." if
              max(max(c.values()) for c in provisional["static"].values()) < 10e-9 else
              "A state draws more than the 10 nA of spec:static_current.", ""]

    # EVERY POINT
    lines += [
        "## Every point",
        "",
        f"The least hysteresis at slow_1p08V_125C runs from {mv(least_slow['slow']['least_v'])} mV "
        f"({least_slow['tag']}) to {mv(most_slow['slow']['least_v'])} mV ({most_slow['tag']}), so "
        + ("it refused no point. " if least_slow["slow"]["least_v"] >= choose.MIN_HYSTERESIS_V else
           f"{low_count} points fall below {choose.MIN_HYSTERESIS_V * 1e3:.0f} mV. ")
        + f"Of the {len(searched)} points searched, {len(full)} {'was' if len(full) == 1 else 'were'} searched in "
        f"full and {len(failing)} failed the floor. "
        "The table runs in order of rising energy, widths in um.",
        "",
        "| rail n/p | output n/p | feedback n/p | inverter n/p | energy (fJ) | delay (ps) | least hysteresis slow "
        "(mV) | sweep | least charge | drawable |",
        "|---|---|---|---|---:|---:|---:|---|---|---|",
    ]
    for entry in sorted(entries, key=lambda entry: (entry["energy"]["energy_j"], entry["tag"])):
        notes = (["chosen"] if entry is chosen else []) + ([entry["probe"]] if entry["probe"] else [])
        mark = f" ({', '.join(notes)})" if notes else ""
        lines.append(" | ".join(["| " + width_cells(entry)[0]] + width_cells(entry)[1:]) +
                     f" | {fj(entry)}{mark} | {entry['energy']['delay_s'] * 1e12:.0f} | "
                     f"{mv(entry['slow']['least_v'])} | {entry['slow']['least_sweep']} | "
                     f"{charge_cell(entry, floor_fc)} | {'yes' if entry['drawable'] else 'no: ' + entry['why']} |")
    lines.append("")
    Path(path).write_text("\n".join(lines))
    return path


def off_grid(entry):
    """Why a point lies off the grid, group by group."""
    reasons = []
    for group in points.GROUPS:
        n, p = entry["widths"][group]
        if not any(abs(n - a) < 1e-9 and abs(p - b) < 1e-9 for a, b in points.PAIRS_UM[group]):
            reasons.append(f"its {LABELS[group]} pair {n:.2f}/{p:.2f} um is not swept")
    return " and ".join(reasons) or "it lies off the grid"


def short(entry):
    if entry is None:
        return "n/a"
    return f"> {entry['above_fc']:g}" if entry["qcrit_fc"] is None else f"{entry['qcrit_fc']:.1f}"
