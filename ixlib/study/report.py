"""doc/study.md from the result files of the runs."""

import json
from pathlib import Path

from ixlib import ROOT
from ixlib.study import energy as flip_flops
from ixlib.study import flop, qcrit

DOC = ROOT / "doc" / "study.md"
VOTERS = ("ixmaj3_1", "ixstmaj3_1")
MIRROR, SCHMITT = VOTERS
AIM = 1.5  # the plan's critical-charge ratio of the ST voter over the mirror voter
FEEDBACK_NODES = ("x", "z")  # the nodes of the ST voter that NF and PF drive
OFF_RAIL_SHARE = 0.1

RESULT_KEYS = ("cell", "corner", "netlist", "netlist_sha256", "netlist_kind", "load", "vdd", "runs", "wall_s", "settings",
               "baselines", "searches", "least", "run")
SEARCH_KEYS = ("node", "class", "state", "pre_v", "sense", "qcrit_fc", "above_fc", "low_fc", "probes",
               "separation")


class ReportError(ValueError):
    pass


def load(cell, folder=qcrit.RESULTS, kind="extracted"):
    path = Path(folder) / f"{qcrit.result_name(cell, kind)}.json"
    if not path.is_file():
        option = "" if kind == "extracted" else " --standin"
        raise ReportError(f"{path}: no result of {cell}; run `python -m ixlib.study{option} {cell}`")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: garbled result ({error})") from None
    if not isinstance(result, dict):
        raise ReportError(f"{path}: garbled result (not an object)")
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        raise ReportError(f"{path}: result has no {', '.join(missing)}")
    if result["cell"] != cell or result["netlist_kind"] != kind:
        raise ReportError(f"{path}: holds {result['cell']} ({result['netlist_kind']}), not {cell} ({kind})")
    if not isinstance(result["searches"], list) or not result["searches"]:
        raise ReportError(f"{path}: result has no searches")
    for entry in result["searches"]:
        if not isinstance(entry, dict) or any(key not in entry for key in SEARCH_KEYS):
            raise ReportError(f"{path}: garbled search entry {entry!r:.120}")
    try:
        picked = qcrit.least(result["searches"])
    except qcrit.StudyError as error:
        raise ReportError(f"{path}: {error}") from None
    if qcrit.order(picked) != qcrit.order(result["least"]):
        raise ReportError(f"{path}: the stored least ({qcrit.label(result['least'])}) is not the least of the "
                          f"searches ({qcrit.label(picked)})")
    return result


def short(entry):
    if entry["qcrit_fc"] is None:
        return f"> {entry['above_fc']:g}"
    return f"{entry['qcrit_fc']:.1f}"


def ratio(mirror, schmitt):
    """The least of the ST voter over that of the mirror voter, and whether it is only a lower bound."""
    low, high = mirror["least"], schmitt["least"]
    if low["qcrit_fc"] is None:
        return None, False
    if high["qcrit_fc"] is None:
        return high["above_fc"] / low["qcrit_fc"], True
    return high["qcrit_fc"] / low["qcrit_fc"], False


def ratio_text(mirror, schmitt):
    low, high = mirror["least"], schmitt["least"]
    if low["qcrit_fc"] is None:
        return (f"No strike up to {low['above_fc']:g} fC upsets {MIRROR}, so the runs give no ratio of the two "
                f"cells.")
    if high["qcrit_fc"] is None:
        bound = high["above_fc"] / low["qcrit_fc"]
        verdict = "meets" if bound >= AIM else "cannot tell whether it meets"
        return (f"No strike up to {high['above_fc']:g} fC upsets {SCHMITT}, so its least critical charge is more "
                f"than {bound:.2f} times that of {MIRROR}. The plan aims the ST voter at {AIM:g} times the mirror "
                f"voter, and the runs show that it {verdict} the aim.")
    ratio = high["qcrit_fc"] / low["qcrit_fc"]
    text = (f"The least critical charge of {SCHMITT} is **{ratio:.2f} times** that of {MIRROR} "
            f"({high['qcrit_fc']:.1f} fC over {low['qcrit_fc']:.1f} fC). ")
    if ratio >= AIM:
        return text + f"The plan aims the ST voter at {AIM:g} times the mirror voter, and this meets the aim."
    return (text + f"The plan aims the ST voter at {AIM:g} times the mirror voter, that is "
            f"{AIM * low['qcrit_fc']:.1f} fC, so {SCHMITT} falls short of the aim by "
            f"{AIM * low['qcrit_fc'] - high['qcrit_fc']:.1f} fC.")


def like_for_like(mirror, schmitt):
    value, bound = ratio(mirror, schmitt)
    if value is None:
        return f"On the schematics of both cells no strike up to {mirror['least']['above_fc']:g} fC upsets {MIRROR}."
    if value >= AIM:
        verdict = "meets"
    elif bound:
        verdict = "may or may not meet"
    else:
        verdict = "falls short of"
    return (f"On the schematics of both cells the ratio is {'more than ' if bound else ''}{value:.2f} ({SCHMITT} "
            f"{short(schmitt['least'])} fC over {MIRROR} {short(mirror['least'])} fC), which {verdict} the aim "
            f"of {AIM:g}.")


def class_least(result):
    """{class: the least search entry of that class}, over every node and state of the result."""
    by_class = {}
    for entry in result["searches"]:
        by_class.setdefault(entry["class"], []).append(entry)
    return {kind: qcrit.least(entries) for kind, entries in by_class.items()}


def _where(entry):
    return f"{entry['node']} in {entry['state']}"


def class_table(results):
    lines = ["| cell | least over the voter nodes (fC) | where | least at the output node (fC) | where |",
             "|---|---:|---|---:|---|"]
    for result in results:
        least = class_least(result)
        if "voter" not in least or "output" not in least:
            raise ReportError(f"{_name(result)}: the searches need both voter and output nodes, found "
                              f"{', '.join(sorted(least))}")
        voter, output = least["voter"], least["output"]
        lines.append(f"| {_name(result)} | {short(voter)} | {_where(voter)} | {short(output)} | {_where(output)} |")
    return lines


def bound_text(mirror, schmitt):
    """Which class sets each voter's least, and the ratio of the voter nodes alone."""
    sentences = []
    for result in (mirror, schmitt):
        least = class_least(result)
        voter, output = least["voter"], least["output"]
        if qcrit.order(output) < qcrit.order(voter):
            sentences.append(f"The least of {_name(result)} is set by its output node ({_where(output)}, "
                             f"{short(output)} fC), below its least voter node ({_where(voter)}, {short(voter)} fC).")
        else:
            sentences.append(f"The least of {_name(result)} is set by a voter node ({_where(voter)}, "
                             f"{short(voter)} fC), and its output node reads {short(output)} fC at least.")
    fed_back = [entry for entry in schmitt["searches"] if entry["node"] in FEEDBACK_NODES]
    if {entry["node"] for entry in fed_back} != set(FEEDBACK_NODES):
        raise ReportError(f"{_name(schmitt)}: no searches of the feedback nodes {' and '.join(FEEDBACK_NODES)}")
    held = qcrit.least(fed_back)
    output_node = [entry for entry in schmitt["searches"] if entry["node"] == "yn"]
    if output_node:
        yn = qcrit.least(output_node)
        sentences.append(f"In {_name(schmitt)} the feedback pair holds {' and '.join(FEEDBACK_NODES)}, which read "
                         f"{short(held)} fC at least ({_where(held)}), while yn, which no feedback device holds, "
                         f"reads {short(yn)} fC at least ({_where(yn)}).")
    low, high = class_least(mirror)["voter"], class_least(schmitt)["voter"]
    if low["qcrit_fc"] is not None and high["qcrit_fc"] is not None:
        sentences.append(f"Over the voter nodes alone, {SCHMITT} reads {high['qcrit_fc'] / low['qcrit_fc']:.2f} "
                         f"times {MIRROR}.")
    return " ".join(sentences)


def stamp(result):
    run = result["run"]
    return f"`{run['command']}`, commit {run['commit']}, {run['date']}"


def _name(result):
    return result["cell"] + ("" if result["netlist_kind"] == "extracted" else " (schematic)")


def _strikes(results):
    for result in results:
        for entry in result["searches"]:
            for probe in entry["probes"]:
                if probe.get("charge_fc", 0) > 0:
                    yield result, entry, probe


def node_rows(results, states, absent, node_least=False):
    """A row a node of each result: its charge in each state, and its least over them where node_least."""
    lines = []
    for result in results:
        least = result["least"]
        by_node = {}
        for entry in result["searches"]:
            by_node.setdefault((entry["node"], entry["class"]), {})[entry["state"]] = entry
        for (node, kind), row in by_node.items():
            picked = [row.get(state) for state in states]
            if node_least:
                picked.append(qcrit.least(row.values()))
            texts = []
            for entry in picked:
                if entry is None:
                    texts.append(absent)
                    continue
                text = short(entry)
                texts.append(f"**{text}**" if qcrit.order(entry) == qcrit.order(least) else text)
            lines.append(f"| {_name(result)} | {node} | {kind} | " + " | ".join(texts) + " |")
    return lines


def least_table(results, preposition):
    lines = ["", "| cell | least critical charge (fC) | where | netlist | run |", "|---|---:|---|---|---|"]
    for result in results:
        least = result["least"]
        ties = [entry for entry in result["searches"] if qcrit.order(entry) == qcrit.order(least)]
        where = ", ".join(f"{entry['node']} {preposition} {entry['state']}" for entry in ties)
        lines.append(f"| {_name(result)} | {short(least)} | {where} | {result['netlist_kind']} | {stamp(result)} |")
    return lines


def extremes(results):
    """The strikes, the weakest movement and charge error, the weakest and strongest separation and the
    largest drift over the results."""
    strikes = list(_strikes(results))
    entries = [(result, entry) for result in results for entry in result["searches"]]
    return {
        "strikes": strikes,
        "weakest": min(strikes, key=lambda item: item[2]["movement_v"]),
        "worst_charge": max(strikes, key=lambda item: abs(item[2]["charge_error"])),
        "weakest_correct": min(entries, key=lambda item: item[1]["separation"]["correct_v"]),
        "strongest_reversed": max(entries, key=lambda item: item[1]["separation"]["reversed_v"]),
        "drift": max(base["drift_v"] for result in results for base in result["baselines"].values()),
    }


def runs_table(results):
    lines = ["| cell | command | commit | date | ngspice runs | wall time | netlist | netlist sha256 |",
             "|---|---|---|---|---:|---:|---|---|"]
    for result in results:
        run = result["run"]
        lines.append(f"| {_name(result)} | `{run['command']}` | {run['commit']} | {run['date']} | {result['runs']} | "
                     f"{result['wall_s']:.0f} s | {result['netlist']} ({result['netlist_kind']}) | "
                     f"{result['netlist_sha256'][:12]} |")
    return lines


def qcrit_section(results, schematics=None):
    """results holds each voter's result for the table; schematics may hold stand-in results of both."""
    mirror, schmitt = results[MIRROR], results[SCHMITT]
    cells = [mirror, schmitt]
    schematics = schematics or {}
    extra = [schematics[cell] for cell in VOTERS if cell in schematics and schematics[cell] is not results[cell]]
    state_names = sorted({entry["state"] for result in cells for entry in result["searches"]})
    corner = mirror["corner"]
    lines = ["## Critical charge of the voters", ""]
    lines.append(
        f"Every strike node of {MIRROR} and {SCHMITT} was struck in each input state with a double-exponential "
        f"current, and the least charge that upsets the voter output Y was searched for. The table gives that "
        f"charge in fC at {corner}. States are written ABC, and \"> 200\" means that 200 fC did not upset. The "
        f"least of each cell is in bold.")
    lines += ["", "| cell | node | class | " + " | ".join(state_names) + " |",
              "|---|---|---|" + "---:|" * len(state_names)]
    lines += node_rows(cells, state_names, "not run")
    lines += least_table(cells, "in")
    lines += ["", ratio_text(mirror, schmitt)]
    lines += ["", *class_table(cells), "", bound_text(mirror, schmitt)]
    standing_in = [result["cell"] for result in cells if result["netlist_kind"] != "extracted"]
    if standing_in:
        lines += ["", f"There is no extracted result of {' or '.join(standing_in)}, so its figures come from the "
                      "schematic, with each device as an X line and no wiring capacitance. A voter without an "
                      "extracted netlist is not drawn, and the design review gives the reason."]
        if len(standing_in) == 1 and all(cell in schematics for cell in VOTERS):
            lines += ["", like_for_like(schematics[MIRROR], schematics[SCHMITT])]

    # SET-UP
    settings = mirror["settings"]
    if settings != schmitt["settings"]:
        raise ReportError(f"{MIRROR} and {SCHMITT} ran with different settings")
    tau_r, tau_f = settings["tau_rise_s"] * 1e12, settings["tau_fall_s"] * 1e12
    resolution = settings["top_fc"] / 2 ** settings["steps"]
    lines += ["", "### Set-up", ""]
    lines += [
        f"- The strike is a current source on the node, `EXP(0 I0 td {tau_r:g}p td {tau_f:g}p)` in ngspice, so "
        f"I(t) = I0 (exp(-t/{tau_f:g} ps) - exp(-t/{tau_r:g} ps)) after td and the charge is "
        f"Q = I0 ({tau_f:g} ps - {tau_r:g} ps).",
        "- The sense of the source follows the node's simulated value at td in the run with no strike. A node "
        f"above VDD/2 loses the charge (the source runs from the node to VSS) and a node below gains it. Every "
        f"strike must move the node by at least {settings['sense_min_v'] * 1e3:g} mV toward the opposite rail "
        f"within {settings['sense_time_s'] * 1e12:g} ps of td, or the run stops with a sense error.",
        f"- An upset is Y leaving the rail that the cell's function gives by more than "
        f"{settings['upset_share']:g} VDD at any time after td. This holds for the voter nodes (Y is the voter "
        "output) and for Y itself.",
        f"- Each search probes 0 fC and {settings['top_fc']:g} fC first, then bisects {settings['steps']} times, "
        f"so the result is the least charge that upset, within {resolution:.3f} fC above the greatest that did "
        "not. The 0 fC end is the one run with no strike in each state, shared by the nodes of that state, and it "
        f"must not upset. If {settings['top_fc']:g} fC does not upset, the result is \"> {settings['top_fc']:g}\".",
        f"- Y drives one {mirror['load'].split()[0]}, from the kit's extracted netlist, whose output is left "
        f"open. Inputs are ideal sources at the rails and VDD is {mirror['vdd']:g} V.",
        f"- The transient starts from the DC operating point of the state and the strike starts at td = "
        f"{settings['strike_at_s'] * 1e12:g} ps. In the run with no strike, no node may drift by more than "
        f"{settings['settled_v'] * 1e3:g} mV over the whole run, which shows that the cell has settled.",
        f"- The upset window runs {settings['window_s'] * 1e9:g} ns from td. By its end the strike current has "
        f"fallen to exp(-{settings['window_s'] / settings['tau_fall_s']:g}) of I0, and a run that did not upset "
        f"must have Y back within {settings['recovered_share']:g} VDD of its rail, or the run stops as undecided.",
        f"- The largest step is {settings['step_s'] * 1e12:g} ps, a tenth of the rise time constant, so that the "
        f"rise of the current and the {settings['sense_time_s'] * 1e12:g} ps sense window hold enough points.",
        f"- Simulator: `{settings['options']}`, mos_tt, one thread per ngspice run, at most "
        f"{qcrit.WORKERS} runs at a time.",
    ]

    # CHECKS
    lines += ["", "### Checks in the runs", ""]
    checked = cells + extra
    found = extremes(checked)
    strikes, weakest, worst_charge = found["strikes"], found["weakest"], found["worst_charge"]
    weakest_correct, strongest_reversed = found["weakest_correct"], found["strongest_reversed"]
    upsets = [item for item in strikes if item[2]["upset"]]
    latest = max(upsets, key=lambda item: item[2]["upset_after_s"]) if upsets else None
    recovered = [item for item in strikes if not item[2]["upset"] and item[2]["recovery_s"] is not None]
    slowest = max(recovered, key=lambda item: item[2]["recovery_s"]) if recovered else None

    def at(item):
        result, entry, probe = item
        return f"{_name(result)} {entry['node']} in {entry['state']} at {probe['charge_fc']:.2f} fC"

    lines.append(f"Over all {len(strikes)} strikes of the runs below:")
    lines.append("")
    lines.append(f"- The least movement toward the opposite rail in the first {settings['sense_time_s'] * 1e12:g} "
                 f"ps was {weakest[2]['movement_v'] * 1e3:.2f} mV ({at(weakest)}), against the "
                 f"{settings['sense_min_v'] * 1e3:g} mV that counts.")
    charge = weakest_correct[1]["separation"]["charge_fc"]
    lines.append(f"- At {charge:.4f} fC, the least charge a search can reach, every node in every state was also "
                 f"struck once with the correct sense and once reversed. The correct sources moved the node by "
                 f"{weakest_correct[1]['separation']['correct_v'] * 1e3:.2f} mV at least "
                 f"({_name(weakest_correct[0])} {weakest_correct[1]['node']} in {weakest_correct[1]['state']}). "
                 f"The reversed ones moved it {strongest_reversed[1]['separation']['reversed_v'] * 1e3:.3f} mV at "
                 f"most toward that rail ({_name(strongest_reversed[0])} {strongest_reversed[1]['node']} in "
                 f"{strongest_reversed[1]['state']}, where a negative figure is a movement away), and every "
                 "reversed source ended in the sense error.")
    lines.append(f"- The numpy integral of the source current read back from each run's raw file was within "
                 f"{abs(worst_charge[2]['charge_error']) * 100:.3f}% of the charge asked for ({at(worst_charge)}); "
                 f"{settings['charge_tolerance'] * 100:g}% is allowed.")
    if latest:
        lines.append(f"- The latest upset began {latest[2]['upset_after_s'] * 1e12:.0f} ps after td ({at(latest)}).")
    if slowest:
        lines.append(f"- Of the strikes that did not upset, Y took at most {slowest[2]['recovery_s'] * 1e12:.0f} ps "
                     f"to come back within {settings['recovered_share']:g} VDD of its rail ({at(slowest)}), "
                     f"{slowest[2]['recovery_s'] / settings['window_s']:.2f} of the window.")
    lines.append(f"- The largest drift of any node in the runs with no strike was {found['drift'] * 1e3:.2g} mV.")

    odd = []
    for result in checked:
        for entry in result["searches"]:
            value = entry["pre_v"]
            if min(abs(value), abs(result["vdd"] - value)) > OFF_RAIL_SHARE * result["vdd"]:
                odd.append((_name(result), entry["node"], entry["state"], value, entry["sense"]))
    if odd:
        lines += ["", f"These nodes are more than {OFF_RAIL_SHARE:g} VDD from either rail before the strike. They "
                      "float, or sit one threshold from a rail, in that state.", "",
                  "| cell | node | state | value (V) | sense |", "|---|---|---|---:|---|"]
        lines += [f"| {cell} | {node} | {state} | {value:.3f} | {sense} |" for cell, node, state, value, sense in odd]

    # RUNS
    lines += ["", "### Runs", ""] + runs_table(checked)
    return lines


# FLOPS

FLOPS = ("ixdff_1",)
FLOP_KEYS = ("least_by_node", "reversed")
FLOP_SEARCH_KEYS = ("held", "phase")
FLOP_STATES = tuple((held, phase) for phase in flop.PHASES for held in flop.HELD)


def load_flop(cell, folder=qcrit.RESULTS, kind="extracted"):
    result = load(cell, folder, kind)
    path = Path(folder) / f"{qcrit.result_name(cell, kind)}.json"
    missing = [key for key in FLOP_KEYS if key not in result]
    if missing:
        raise ReportError(f"{path}: flop result has no {', '.join(missing)}")
    for entry in result["searches"]:
        if any(key not in entry for key in FLOP_SEARCH_KEYS) or entry["phase"] not in flop.PHASES:
            raise ReportError(f"{path}: garbled flop search entry {entry!r:.120}")
    reversed_run = result["reversed"]
    if not isinstance(reversed_run, dict) or reversed_run.get("outcome") != "sense error":
        raise ReportError(f"{path}: the reversed source did not end in the sense error ({reversed_run!r:.120})")
    return result


def gather_flops(folder=qcrit.RESULTS):
    """Every flop result there is, extracted before stand-in."""
    found = []
    for cell in FLOPS:
        for kind in ("extracted", "stand-in"):
            if (Path(folder) / f"{qcrit.result_name(cell, kind)}.json").is_file():
                found.append(load_flop(cell, folder, kind))
    return found


def flop_section(results):
    first = results[0]
    states = [flop.state_name(held, phase) for held, phase in FLOP_STATES]
    lines = ["## Critical charge of the flop", ""]
    lines.append(
        f"Each storage node of {first['cell']} was struck in the clock phase in which it stores, with CLK held at "
        f"that level through the strike, and the output Q was struck in both phases. D was held equal to Q, and "
        f"both held values were run. The table gives the least charge in fC that upsets, at {first['corner']}. "
        f"\"not struck\" marks a storage node outside its phase, and the least of each netlist is in bold.")
    lines += ["", "| cell | node | class | " + " | ".join(states) + " | least of the node |",
              "|---|---|---|" + "---:|" * (len(states) + 1)]
    lines += node_rows(results, states, "not struck", node_least=True)
    lines += least_table(results, "with")

    lines += ["", "### Reversed source", ""]
    for result in results:
        reversed_run = result["reversed"]
        entry = next(item for item in result["searches"]
                     if item["node"] == reversed_run["node"] and item["state"] == reversed_run["state"])
        lines.append(
            f"- {_name(result)}: the search of {entry['node']} with {entry['state']} was run again with the source "
            f"reversed ({reversed_run['sense']} instead of {entry['sense']}). With the correct source it gives "
            f"{short(entry)} fC. With the reversed one the node moved {reversed_run['movement_v'] * 1e3:.2f} mV "
            f"toward the opposite rail in the first {first['settings']['sense_time_s'] * 1e12:g} ps of the "
            f"{first['settings']['top_fc']:g} fC strike (a negative figure is a movement away), and the search "
            "stopped on the sense error.")

    settings = first["settings"]
    lines += ["", "### Set-up of the flop runs", ""]
    lines += [
        "- The strike, its sense, the sense check, the charge check and the search are those of the voters.",
        f"- The state is set by a clocked transient from the DC operating point, because a DC solve can leave a latch "
        f"at mid-rail. CLK starts low, rises at {settings['clock_rise_at_s'] * 1e9:g} ns and falls "
        f"{settings['clock_half_period_s'] * 1e9:g} ns later, so that both latches have been transparent once. For "
        f"a clock-high strike it rises once more. Edges take {settings['clock_edge_s'] * 1e12:g} ps, and the strike "
        f"starts at td = {settings['strike_at_s'] * 1e9:g} ns.",
        f"- At the last point before td, in every run, every listed node must be within "
        f"{settings['level_share']:g} VDD of its rail and at the level that nodes.toml gives it for the held value, "
        f"or the run stops. In the run with no strike no node may drift by more than "
        f"{settings['settled_v'] * 1e3:g} mV from td to the end.",
        f"- A storage node upsets when its latch holds the flipped value at the end of the run, "
        f"{settings['window_s'] * 1e9:g} ns after td. The struck node and the other node of its latch must both end "
        f"within {settings['level_share']:g} VDD of a rail and agree, and Q must end flipped exactly when the latch "
        "did, or the run stops as undecided. The latch is judged, because a glitch on Q that dies away is no upset "
        "of a storage node, and Q is checked with it because a flipped latch that Q does not follow would be a "
        "fault of the run.",
        f"- The output Q upsets when it leaves its rail by more than {settings['upset_share']:g} VDD after td, as "
        "the output of a voter does.",
        f"- Q drives one {first['load'].split()[0]}, as Y of the voters does. D and CLK are ideal sources.",
    ]

    lines += ["", "### Checks in the flop runs", ""]
    found = extremes(results)
    strikes, weakest, worst_charge = found["strikes"], found["weakest"], found["worst_charge"]
    weakest_correct, strongest_reversed = found["weakest_correct"], found["strongest_reversed"]

    def at(item):
        result, entry, probe = item
        return f"{_name(result)} {entry['node']} with {entry['state']} at {probe['charge_fc']:.2f} fC"

    lines += [
        f"- Over all {len(strikes)} strikes the least movement toward the opposite rail in the first "
        f"{settings['sense_time_s'] * 1e12:g} ps was {weakest[2]['movement_v'] * 1e3:.2f} mV ({at(weakest)}).",
        f"- At {weakest_correct[1]['separation']['charge_fc']:.4f} fC every node in every state was struck once with "
        f"each sense. The correct sources moved the node by {weakest_correct[1]['separation']['correct_v'] * 1e3:.2f} "
        f"mV at least ({_name(weakest_correct[0])} {weakest_correct[1]['node']} with {weakest_correct[1]['state']}), "
        f"and the reversed ones {strongest_reversed[1]['separation']['reversed_v'] * 1e3:.3f} mV at most "
        f"({_name(strongest_reversed[0])} {strongest_reversed[1]['node']} with {strongest_reversed[1]['state']}, "
        "where a negative figure is a movement away). Every reversed source ended in the sense error.",
        f"- The numpy integral of the source current was within {abs(worst_charge[2]['charge_error']) * 100:.3f}% of "
        f"the charge asked for ({at(worst_charge)}).",
        f"- The largest drift of any node after td in the runs with no strike was {found['drift'] * 1e3:.3f} mV.",
    ]

    lines += ["", "### Flop runs", ""] + runs_table(results)
    return lines


def render(results, command, schematics=None, flops=(), comparison=None):
    sources = "build/study/qcrit and build/study/energy" if comparison else "build/study/qcrit"
    lines = [f"*Written by `{command}` from the results in {sources}; rerun it rather than edit this file.*",
             "", "# Voter study", ""]
    lines += qcrit_section(results, schematics)
    if flops:
        lines += [""] + flop_section(flops)
    if comparison:
        lines += ["", *comparison]
    return "\n".join(lines) + "\n"


def gather(folder=qcrit.RESULTS):
    """Each voter's extracted result, or its stand-in where it has none, and every stand-in result."""
    folder = Path(folder)
    results, schematics = {}, {}
    for cell in VOTERS:
        if (folder / f"{qcrit.result_name(cell, 'stand-in')}.json").is_file():
            schematics[cell] = load(cell, folder, "stand-in")
        if (folder / f"{qcrit.result_name(cell, 'extracted')}.json").is_file() or cell not in schematics:
            results[cell] = load(cell, folder)
        else:
            results[cell] = schematics[cell]
    return results, schematics


def comparison_section(folder=flip_flops.RESULTS):
    """Lines of the section beside the kit flop; a figure that cannot be read stops the report."""
    try:
        return flip_flops.render(folder)
    except flip_flops.EnergyStudyError as error:
        raise ReportError(f"{flip_flops.OURS} beside {flip_flops.THEIRS}: {error}") from None


def write(command, folder=qcrit.RESULTS, doc=DOC, comparison=None):
    results, schematics = gather(folder)
    text = render(results, command, schematics, gather_flops(folder), comparison)
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)
    return doc
