"""Critical charge of a flop's storage and output nodes, in a state set by a clocked transient."""

import threading
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from ixlib.char import setup
from ixlib.study import nodes as node_list
from ixlib.study import qcrit
from ixlib.study.qcrit import SenseError, StudyError

CLOCK = "CLK"
DATA = "D"
PHASES = {"clock high": 1, "clock low": 0}  # CLK level while the strike runs
STUDIED = ("storage", "output")
HELD = (0, 1)

# CLOCKED SET-UP
# CLK starts low, rises at RISE_AT and falls half a nanosecond later, so both latches have been
# transparent once. A clock-high run rises once more. The strike comes 3 ns after that last edge,
# because the held nodes still drift by some 40 uV a nanosecond after an edge, against the
# 0.05 mV that the run with no strike allows. CLK stays at its level to the end of the run.
EDGE = 50e-12
RISE_AT = 0.5e-9
HALF_PERIOD = 0.5e-9
STRIKE_AT = 4.5e-9
LEVEL_SHARE = 0.1  # of VDD, every listed node off its rail before a strike and at the end of a run


def state_name(held, phase):
    return f"Q={held}, {phase}"


def folder_name(held, phase):
    return f"q{held}_{phase.split()[-1]}"


def is_flop(cell, path=None):
    return any(node.kind == "storage" for node in node_list.load(cell, path).nodes)


# SET-UP

@dataclass
class Setup(qcrit.Bench):
    cell: str
    netlist: Path
    ports: list
    targets: object
    partners: dict  # each storage node and the other node of its latch
    load_netlist: Path
    load_ports: list
    corner: object
    folder: Path
    stop: threading.Event
    kind: str = "extracted"
    source: Path = None
    load_source: Path = None


def pair_latches(targets):
    """Partner of every storage node: the other storage node of the same phase, at the opposite level."""
    partners = {}
    for phase in PHASES:
        latch = [node for node in targets.nodes if node.kind == "storage" and node.phase == phase]
        if len(latch) != 2:
            raise StudyError(f"{targets.cell}: {len(latch)} storage nodes store in the {phase} phase, so they do not "
                             f"pair into one latch; the flop study takes exactly two")
        first, second = latch
        for held in HELD:
            if first.level({"Q": held}) == second.level({"Q": held}):
                raise StudyError(f"{targets.cell}: storage nodes {first.name} and {second.name} are both at "
                                 f"{first.level({'Q': held})} with Q={held}, so they are not the two sides of a latch")
        partners[first.name], partners[second.name] = second.name, first.name
    return partners


def prepare(cell, netlist, load_netlist=qcrit.EXTRACTED / f"{qcrit.LOAD_CELL}.spice", folder=None,
            corner=qcrit.CORNER, nodes_path=None, kind="extracted", stop=None):
    netlist = Path(netlist)
    ports = setup.netlist_ports(netlist, cell)
    load_ports = setup.netlist_ports(load_netlist, qcrit.LOAD_CELL)
    targets = node_list.load(cell, nodes_path)
    qcrit.check_load(load_netlist, load_ports)
    pins = {CLOCK, DATA, targets.output, *qcrit.SUPPLIES}
    if set(ports) != pins:
        raise StudyError(f"{netlist}: {cell} has ports {' '.join(ports)}, the flop study needs "
                         f"{' '.join(sorted(pins))}")
    known = qcrit.nets(netlist, cell)
    for node in targets.nodes:
        if node.name.lower() not in known:
            raise StudyError(f"{netlist}: {cell} has no net {node.name} (nodes.toml lists it)")
        if node.kind not in STUDIED:
            raise StudyError(f"{cell}: node {node.name} is of class {node.kind}, which has no upset rule in a flop")
        if node.value is None:
            raise StudyError(f"{cell}: node {node.name} has no value, so its state cannot be checked")
        if node.kind == "output" and node.name != targets.output:
            raise StudyError(f"{cell}: output node {node.name} is not the output {targets.output}")
    if not any(node.name == targets.output for node in targets.nodes):
        raise StudyError(f"{cell}: nodes.toml does not list the output {targets.output}")
    partners = pair_latches(targets)
    folder, netlist_copy, load_copy = qcrit.copy_netlists(cell, netlist, load_netlist, folder, kind)
    return Setup(cell, netlist_copy, ports, targets, partners, load_copy, load_ports, setup.corner(corner), folder,
                 stop or threading.Event(), kind, netlist, Path(load_netlist))


# DECKS

def clock_points(phase, vdd):
    if phase not in PHASES:
        raise StudyError(f"phase {phase!r} is neither clock high nor clock low")
    points = [(0.0, 0.0), (RISE_AT, 0.0), (RISE_AT + EDGE, vdd),
              (RISE_AT + HALF_PERIOD, vdd), (RISE_AT + HALF_PERIOD + EDGE, 0.0)]
    if PHASES[phase]:
        points += [(RISE_AT + 2 * HALF_PERIOD, 0.0), (RISE_AT + 2 * HALF_PERIOD + EDGE, vdd)]
    return points


def deck(job, held, phase, strike=None):
    """strike is None or (node, sense, charge in fC); sense 'lose' pulls charge from the node to VSS."""
    clock = " ".join(f"{moment:.4g} {level:g}" for moment, level in clock_points(phase, job.vdd))
    lines = qcrit.deck_head(job, state_name(held, phase), strike) + [
        f"v{DATA.lower()} {DATA.lower()} 0 {job.vdd * held:g}",
        f"v{CLOCK.lower()} {CLOCK.lower()} 0 pwl({clock})",
    ]
    saved = [f"v({job.net(node.name)})" for node in job.targets.nodes] + [f"v({CLOCK.lower()})"]
    return "\n".join(lines + qcrit.deck_tail(job, strike, saved, STRIKE_AT)) + "\n"


# JUDGEMENT

def check_levels(values, targets, held, vdd, where):
    """Every listed node within LEVEL_SHARE of VDD of the rail its value gives with Q at the held level."""
    for node in targets.nodes:
        value = values.get(node.name)
        if not isinstance(value, float) or not np.isfinite(value):
            raise StudyError(f"{where}: no value of node {node.name} before the strike")
        level = node.level({"Q": held})
        off = abs(value - vdd * level)
        if off <= LEVEL_SHARE * vdd:
            continue
        if abs(value - vdd * (1 - level)) <= LEVEL_SHARE * vdd:
            raise StudyError(f"{where}: node {node.name} is at {value:.3f} V before the strike, the wrong level "
                             f"(it must be {level} with Q={held}), so the state is not set")
        raise StudyError(f"{where}: node {node.name} is at {value:.3f} V before the strike, {off:.3f} V off its rail "
                         f"{vdd * level:g} V (at most {LEVEL_SHARE:g} VDD), so the state is not set")


def values_at(job, plot, moment):
    """Every listed node at the last point at or before the moment."""
    index = int(np.searchsorted(plot["time"], moment, side="right")) - 1
    if index < 0:
        raise StudyError(f"{plot.path}: no point at or before {moment:g} s")
    return {node.name: float(plot[f"v({job.net(node.name)})"][index]) for node in job.targets.nodes}


def judge(job, plot, node, held, where):
    """Upset of a strike on node. A storage node upsets when its latch ends holding the flipped value; the output
    node upsets when Q leaves its rail by more than UPSET_SHARE of VDD."""
    time_points = qcrit.complete(plot, STRIKE_AT)
    vdd = job.vdd
    output = job.targets.output
    deviation = np.abs(plot[f"v({job.net(output)})"] - vdd * held)
    first_q, recovery, peak = qcrit._upset(job, deviation, time_points, STRIKE_AT)[1:]
    q_left = bool(np.any(deviation[time_points >= STRIKE_AT] > qcrit.UPSET_SHARE * vdd))

    # END STATE
    flipped = {}
    for listed in job.targets.nodes:
        value = float(plot[f"v({job.net(listed.name)})"][-1])
        if min(abs(value), abs(vdd - value)) > LEVEL_SHARE * vdd:
            raise StudyError(f"{where}: node {listed.name} ends at {value:.3f} V, more than {LEVEL_SHARE:g} VDD from "
                             f"either rail, so the result is undecided")
        flipped[listed.name] = int(value > vdd / 2) != listed.level({"Q": held})

    kind = next(listed.kind for listed in job.targets.nodes if listed.name == node)
    if kind == "storage":
        partner = job.partners[node]
        if flipped[node] != flipped[partner]:
            raise StudyError(f"{where}: node {node} ends {'flipped' if flipped[node] else 'held'} and its partner "
                             f"{partner} {'flipped' if flipped[partner] else 'held'}, so the latch is undecided")
        upset = flipped[node]
        if flipped[output] != upset:
            raise StudyError(f"{where}: the latch of {node} ends {'flipped' if upset else 'held'} but {output} "
                             f"{'flipped' if flipped[output] else 'held'}, so the result is undecided")
    else:
        upset = q_left
        if any(flipped.values()):
            changed = ", ".join(name for name, value in flipped.items() if value)
            raise StudyError(f"{where}: {changed} end flipped after a strike on the output")
    return {"upset": upset, "upset_after_s": first_q, "recovery_s": recovery, "peak_v": peak,
            "flipped": sorted(name for name, value in flipped.items() if value)}


# RUNS

def simulate(job, held, phase, strike, folder, counter=None):
    label = f"qcrit {job.cell} {folder_name(held, phase)}" + (f" {strike[0]} {strike[2]:.4f} fC" if strike else "")
    return qcrit.run_deck(job, lambda: deck(job, held, phase, strike), label, folder, counter)


def baseline(job, held, phase, counter=None):
    """The run with no strike: the state check, every node's value before a strike and the 0 fC end of each search."""
    where = f"{job.cell} {state_name(held, phase)}"
    plot = simulate(job, held, phase, None, job.folder / "runs" / folder_name(held, phase) / "none", counter)
    time_points = qcrit.complete(plot, STRIKE_AT)
    values = values_at(job, plot, STRIKE_AT)
    check_levels(values, job.targets, held, job.vdd, where)
    after = time_points >= STRIKE_AT
    drift = 0.0
    for node in job.targets.nodes:
        vector = plot[f"v({job.net(node.name)})"][after]
        node_drift = float(np.abs(vector - values[node.name]).max())
        if node_drift > qcrit.SETTLED_V:
            raise StudyError(f"{where}: node {node.name} moves {node_drift * 1e3:.3f} mV after {STRIKE_AT * 1e9:g} ns "
                             f"with no strike, so the flop has not settled in its state")
        drift = max(drift, node_drift)
    upsets = {node.name: judge(job, plot, node.name, held, where)["upset"] for node in job.targets.nodes}
    return {"state": state_name(held, phase), "held": held, "phase": phase, "upset": any(upsets.values()),
            "upsets": upsets, "values": values, "drift_v": drift}


def strike(job, held, phase, node, charge, pre, counter=None, sense=None, keep=False, tag=""):
    """One strike, judged. sense is taken from the value before the strike unless given (tests reverse it)."""
    expected = qcrit.sense_of(pre, job.vdd)
    sense = sense or expected
    where = f"{job.cell} node {node} {state_name(held, phase)} at {charge:.4f} fC"
    folder = job.folder / "runs" / folder_name(held, phase) / f"{node}_{charge:09.4f}{tag}"
    plot = simulate(job, held, phase, (node, sense, charge), folder, counter)
    qcrit.complete(plot, STRIKE_AT)
    check_levels(values_at(job, plot, STRIKE_AT), job.targets, held, job.vdd, where)
    movement, error = qcrit.injection(plot, job.net(node), STRIKE_AT, pre, expected, sense, charge, job.vdd, where)
    verdict = judge(job, plot, node, held, where)
    if not keep:
        (folder / "qcrit.raw").unlink()
    return {"charge_fc": charge, "movement_v": movement, "charge_error": error, **verdict}


def separation(job, held, phase, node, pre, counter=None):
    def hit(charge, sense, tag):
        return strike(job, held, phase, node, charge, pre, counter, sense=sense, tag=tag)
    return qcrit.separate(hit, pre, job.vdd, f"{job.cell} node {node} {state_name(held, phase)}")


def reversed_search(job, entry, base, counter=None):
    """The search of one node again with the source reversed, which must stop on the sense error."""
    held, phase, node = entry["held"], entry["phase"], entry["node"]
    sense = qcrit.reversed_sense(entry["sense"])

    def probe(charge):
        if charge == 0:
            return {"charge_fc": 0.0, "upset": base["upsets"][node]}
        return strike(job, held, phase, node, charge, entry["pre_v"], counter, sense=sense, tag="_reversed")

    where = f"{job.cell} node {node} {state_name(held, phase)} reversed"
    try:
        found = qcrit.search(probe, where=where)
    except SenseError as error:
        return {"node": node, "state": entry["state"], "sense": sense, "outcome": "sense error",
                "movement_v": error.movement, "message": str(error), "correct": qcrit.label(entry)}
    raise StudyError(f"{where}: the search with the source reversed ran to {qcrit.label(found)} without a sense error")


def least_by_node(searches):
    """The least search result of each node over its states, in the order the nodes first appear."""
    picked = {}
    for entry in searches:
        if not isinstance(entry, dict) or "node" not in entry:
            raise StudyError(f"garbled search result {entry!r}")
        picked.setdefault(entry["node"], []).append(entry)
    return {node: qcrit.least(entries) for node, entries in picked.items()}


# CELL

def run_cell(job, workers=qcrit.WORKERS):
    """Every node in both held values and in the phase where it stores (the output in both), on a pool."""
    started, counter = qcrit.start_cell(job, workers)
    runs = [(held, phase) for held in HELD for phase in PHASES]
    targets = [(node, held, phase) for held, phase in runs for node in job.targets.nodes
               if node.kind == "output" or node.phase == phase]

    def search_one(node, held, phase, base):
        pre = base["values"][node.name]

        def probe(charge):
            if charge == 0:
                return {"charge_fc": 0.0, "upset": base["upsets"][node.name]}
            return strike(job, held, phase, node.name, charge, pre, counter)

        found = qcrit.search(probe, where=f"{job.cell} node {node.name} {state_name(held, phase)}")
        return {"node": node.name, "class": node.kind, "state": state_name(held, phase), "held": held,
                "phase": phase, "pre_v": pre, "sense": qcrit.sense_of(pre, job.vdd), **found,
                "separation": separation(job, held, phase, node.name, pre, counter)}

    def search_calls(bases):
        return [partial(search_one, node, held, phase, bases[state_name(held, phase)]) for node, held, phase in targets]

    base_calls = [partial(baseline, job, held, phase, counter) for held, phase in runs]
    bases, searches = qcrit.pooled(job, workers, base_calls, search_calls)

    # A storage node that never upsets would mean the strike does not reach the latch.
    storage = [entry for entry in searches if entry["class"] == "storage"]
    weakest = qcrit.least(storage)
    if weakest["qcrit_fc"] is None:
        raise StudyError(f"{job.cell}: no storage node upsets up to {qcrit.TOP_FC:g} fC, so the strikes do not reach "
                         f"the latches")
    reversed_run = reversed_search(job, weakest, bases[weakest["state"]], counter)
    return {**qcrit.summary(job, counter, started, settings(), bases, searches),
            "least_by_node": least_by_node(searches), "reversed": reversed_run}


def settings():
    return {**qcrit.settings(), "strike_at_s": STRIKE_AT, "clock_rise_at_s": RISE_AT, "clock_half_period_s": HALF_PERIOD,
            "clock_edge_s": EDGE, "level_share": LEVEL_SHARE}
