"""Critical charge of every strike node of a cell in every input state."""

import itertools
import math
import re
import shutil
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from ixlib import ROOT, raw, spice
from ixlib.char import function, setup
from ixlib.study import nodes as node_list

CORNER = "typ_1p20V_25C"
LOAD_CELL = "sg13g2_inv_1"
EXTRACTED = ROOT / "build" / "extracted"
RESULTS = ROOT / "build" / "study" / "qcrit"
STANDIN = ROOT / "build" / "study" / "standin"
WORKERS = 4

# STRIKE
TAU_RISE = 10e-12
TAU_FALL = 100e-12
TOP_FC = 200.0
STEPS = 10

# TIMING
STRIKE_AT = 200e-12  # the transient starts from the DC operating point of the state
WINDOW = 2e-9  # from the strike start to the end of the run
STEP = 1e-12  # largest step, a tenth of the rise time constant

# JUDGEMENT
UPSET_SHARE = 0.5  # of VDD, away from the output's rail
SENSE_TIME = 20e-12
SENSE_MIN_V = 0.2e-3
RAIL_SHARE = 0.05  # the output before the strike, off its rail
RECOVERED_SHARE = 0.1  # the output at the end of a run that did not upset, off its rail
SETTLED_V = 0.05e-3  # largest drift of any node over a run with no strike
AGREE_V = 10e-3  # a floating node's operating point differs a little between decks
CHARGE_TOLERANCE = 0.01
OPTIONS = ".option noinit klu method=gear reltol=1e-4 chgtol=1e-16"
SUPPLIES = ("VDD", "VSS")
STUDIED = ("voter", "output")


class StudyError(RuntimeError):
    pass


class SenseError(StudyError):
    def __init__(self, message, movement):
        super().__init__(message)
        self.movement = movement


def state_name(state):
    return "".join(str(state[pin]) for pin in sorted(state))


def states(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def current_of(charge_fc):
    """I0 of the double exponential whose integral is the charge."""
    return charge_fc * 1e-15 / (TAU_FALL - TAU_RISE)


def result_name(cell, kind):
    return cell if kind == "extracted" else f"{cell}.standin"


# NETLISTS

def standin(cell, folder=STANDIN, root=ROOT):
    """The schematic with each M device as an X line, for runs before the layout exists."""
    source = Path(root) / "cells" / cell / f"{cell}.cdl"
    if not source.is_file():
        raise StudyError(f"{source}: schematic not found")
    lines = [f"* stand-in for {cell} from {source.relative_to(root)}, written by python -m ixlib.study --standin"]
    for line in source.read_text().splitlines():
        lines.append("X" + line if line[:1] in "Mm" else line)
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def nets(path, cell):
    """Every net of the cell's .subckt, from its ports and device lines."""
    text = Path(path).read_text(errors="replace")
    text = re.sub(r"\n[ \t]*\+", " ", text)
    found = set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            found.update(word for word in words[2:] if "=" not in word)
        elif head == ".ends":
            inside = False
        elif inside:
            bare = [word for word in words if "=" not in word]
            if head[0] == "x":
                found.update(bare[1:-1])
            elif head[0] == "m":
                found.update(bare[1:5])
            elif head[0] in "crldv":
                found.update(bare[1:3])
    return {net.lower() for net in found}


# SET-UP

class Bench:
    """The cell under study with its load, at one corner."""

    @property
    def vdd(self):
        return self.corner.vdd

    def net(self, node):
        if node.upper() in self.ports:
            return node.lower()
        return f"xdut.{node.lower()}"


@dataclass
class Setup(Bench):
    cell: str
    netlist: Path
    ports: list
    function: object
    targets: object
    load_netlist: Path
    load_ports: list
    corner: object
    folder: Path
    stop: threading.Event
    kind: str = "extracted"
    source: Path = None  # the netlist that netlist copies
    load_source: Path = None

    def expected(self, state):
        return self.function.value(self.targets.output, state)


def check_load(load_netlist, load_ports):
    if set(load_ports) != {"A", "Y", "VDD", "VSS"}:
        raise StudyError(f"{load_netlist}: {LOAD_CELL} has ports {' '.join(load_ports)}, not A Y VDD VSS")


def copy_netlists(cell, netlist, load_netlist, folder, kind):
    """The result folder, and copies of both netlists in it for the runs to read."""
    # Runs include copies, because another make can rewrite build/extracted while the study runs.
    folder = Path(folder or RESULTS / result_name(cell, kind))
    copies = folder / "netlists"
    copies.mkdir(parents=True, exist_ok=True)
    netlist_copy = Path(shutil.copyfile(netlist, copies / f"{cell}.spice"))
    load_copy = Path(shutil.copyfile(load_netlist, copies / f"{LOAD_CELL}.spice"))
    return folder, netlist_copy, load_copy


def prepare(cell, netlist, load_netlist=EXTRACTED / f"{LOAD_CELL}.spice", folder=None, corner=CORNER,
            nodes_path=None, kind="extracted", stop=None, root=ROOT):
    netlist = Path(netlist)
    ports = setup.netlist_ports(netlist, cell)
    load_ports = setup.netlist_ports(load_netlist, LOAD_CELL)
    cell_function = function.from_verilog(Path(root) / "cells" / cell / f"{cell}.v", cell)
    targets = node_list.load(cell, nodes_path)
    check_load(load_netlist, load_ports)
    pins = set(cell_function.inputs) | set(cell_function.outputs) | set(SUPPLIES)
    if set(ports) != pins:
        raise StudyError(f"{netlist}: {cell} has ports {' '.join(ports)}, the function and supplies need "
                         f"{' '.join(sorted(pins))}")
    if targets.output not in cell_function.outputs:
        raise StudyError(f"{cell}: nodes.toml names output {targets.output}, which is not an output of the cell")
    known = nets(netlist, cell)
    for node in targets.nodes:
        if node.name.lower() not in known:
            raise StudyError(f"{netlist}: {cell} has no net {node.name} (nodes.toml lists it)")
        if node.kind not in STUDIED:
            raise StudyError(f"{cell}: node {node.name} is of class {node.kind}, which has no upset rule here")
    folder, netlist_copy, load_copy = copy_netlists(cell, netlist, load_netlist, folder, kind)
    return Setup(cell, netlist_copy, ports, cell_function, targets, load_copy, load_ports, setup.corner(corner),
                 folder, stop or threading.Event(), kind, netlist, Path(load_netlist))


# DECKS

def deck_head(job, what, strike):
    """Title, models, netlists, the cell, its load and the supplies."""
    corner = job.corner
    title = f"* ixlib.study qcrit {job.cell} {what}"
    if strike:
        title += f" strike {strike[0]} {strike[1]} {strike[2]:.4f} fC"
    load_nets = {"A": job.targets.output.lower(), "Y": "load_out", "VDD": "vdd", "VSS": "vss"}
    return [
        title,
        f".lib cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp:g}",
        f'.include "{job.netlist.resolve()}"',
        f'.include "{job.load_netlist.resolve()}"',
        OPTIONS,
        f"xdut {' '.join(port.lower() for port in job.ports)} {job.cell}",
        f"xload {' '.join(load_nets[port] for port in job.load_ports)} {LOAD_CELL}",
        f"vvdd vdd 0 {job.vdd:g}",
        "vvss vss 0 0",
    ]


def deck_tail(job, strike, saved, start):
    """The strike source, if any, and a transient to WINDOW after its start that writes qcrit.raw."""
    lines = []
    if strike:
        node, sense, charge = strike
        if sense not in ("lose", "gain"):
            raise StudyError(f"sense {sense!r} is neither lose nor gain")
        net = job.net(node)
        ends = f"{net} 0" if sense == "lose" else f"0 {net}"
        lines.append(f"istrike {ends} exp(0 {current_of(charge):.9e} {start:g} {TAU_RISE:g} "
                     f"{start:g} {TAU_FALL:g})")
        saved = saved + ["@istrike[current]"]
    return lines + [".control", f"save {' '.join(saved)}", f"tran {STEP:g} {start + WINDOW:g} 0 {STEP:g}",
                    "write qcrit.raw", "quit", ".endc", ".end"]


def deck(job, state, strike=None):
    """strike is None or (node, sense, charge in fC); sense 'lose' pulls charge from the node to VSS."""
    lines = deck_head(job, f"state {state_name(state)}", strike)
    for pin in job.function.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {job.vdd * state[pin]:g}")
    saved = [f"v({job.net(node.name)})" for node in job.targets.nodes]
    output = f"v({job.net(job.targets.output)})"
    if output not in saved:
        saved.append(output)
    return "\n".join(lines + deck_tail(job, strike, saved, STRIKE_AT)) + "\n"


# RUNS

class Counter:
    def __init__(self):
        self._lock = threading.Lock()
        self.count = 0

    def add(self):
        with self._lock:
            self.count += 1


def run_deck(job, write, label, folder, counter=None):
    """write() gives the deck; the run goes to a clean folder, and its qcrit.raw is read back."""
    if job.stop.is_set():
        raise StudyError(f"{job.cell}: stopped after an earlier error")
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(write(), name=label, folder=folder)
    if counter:
        counter.add()
    return raw.read(folder / "qcrit.raw")


def simulate(job, state, strike, folder, counter=None):
    label = f"qcrit {job.cell} {state_name(state)}" + (f" {strike[0]} {strike[2]:.4f} fC" if strike else "")
    return run_deck(job, lambda: deck(job, state, strike), label, folder, counter)


def _at(plot, vector, moment):
    return float(np.interp(moment, plot["time"], vector))


def complete(plot, start=STRIKE_AT):
    """The time vector of a run that reaches WINDOW after the strike start."""
    time_points = plot["time"]
    end = start + WINDOW
    if len(time_points) < 2 or time_points[-1] < end * (1 - 1e-9):
        raise StudyError(f"{plot.path}: the run stops at {time_points[-1]:g} s, before {end:g} s")
    return time_points


def _output(job, plot, state):
    """Rail, deviation from it, and the time vector of the output."""
    time_points = complete(plot)
    rail = job.vdd * job.expected(state)
    deviation = np.abs(plot[f"v({job.net(job.targets.output)})"] - rail)
    return rail, deviation, time_points


def _upset(job, deviation, time_points, start=STRIKE_AT):
    after = time_points >= start
    limit = UPSET_SHARE * job.vdd
    upset = bool(np.any(deviation[after] > limit))
    first = None
    if upset:
        first = float(time_points[after][np.argmax(deviation[after] > limit)] - start)
    away = np.nonzero(after & (deviation > RECOVERED_SHARE * job.vdd))[0]
    recovery = float(time_points[away[-1]] - start) if len(away) else None
    return upset, first, recovery, float(deviation[after].max())


def baseline(job, state, counter=None):
    """The run with no strike: the 0 fC end of every search in the state, and every node's value before a strike."""
    where = f"{job.cell} state {state_name(state)}"
    plot = simulate(job, state, None, job.folder / "runs" / state_name(state) / "none", counter)
    rail, deviation, time_points = _output(job, plot, state)
    before = _at(plot, deviation, STRIKE_AT)
    if before > RAIL_SHARE * job.vdd:
        raise StudyError(f"{where}: {job.targets.output} is {before:.3f} V off its rail {rail:g} V before the strike")
    upset, _, _, peak = _upset(job, deviation, time_points)
    values, drift = {}, 0.0
    for node in job.targets.nodes:
        vector = plot[f"v({job.net(node.name)})"]
        values[node.name] = _at(plot, vector, STRIKE_AT)
        node_drift = float(np.abs(vector - values[node.name]).max())
        if node_drift > SETTLED_V:
            raise StudyError(f"{where}: node {node.name} moves {node_drift * 1e3:.3f} mV with no strike, so the cell "
                             f"has not settled in its state")
        drift = max(drift, node_drift)
    return {"state": state_name(state), "upset": upset, "peak_v": peak, "values": values, "drift_v": drift}


def sense_of(value, vdd):
    return "lose" if value > vdd / 2 else "gain"


def injection(plot, net, start, pre, expected, sense, charge, vdd, where):
    """Sense and charge checks of one strike: the node's movement toward the opposite rail and the charge error."""
    time_points = plot["time"]

    # SENSE
    # The last point at or before td, because ngspice sets no breakpoint at td and the next one is already struck
    vector = plot[f"v({net})"]
    before = float(vector[np.searchsorted(time_points, start, side="right") - 1])
    if sense_of(before, vdd) != expected or abs(before - pre) > AGREE_V:
        raise StudyError(f"{where}: the node is at {before:.4f} V before the strike, not {pre:.4f} V as with no strike")
    toward = -1.0 if expected == "lose" else 1.0
    early = (time_points >= start) & (time_points <= start + SENSE_TIME)
    movement = float((toward * (vector[early] - before)).max())
    if not movement >= SENSE_MIN_V:
        raise SenseError(f"{where}: the node moved {movement * 1e3:.3f} mV toward the opposite rail in the first "
                         f"{SENSE_TIME * 1e12:g} ps (at least {SENSE_MIN_V * 1e3:g} mV counts), so the source "
                         f"({sense}) is reversed or does not reach the node", movement)

    # CHARGE
    injected = float(np.trapezoid(plot["@istrike[current]"], time_points)) * 1e15
    error = injected / charge - 1
    if not abs(error) <= CHARGE_TOLERANCE:
        raise StudyError(f"{where}: the source current integrates to {injected:.4f} fC")
    return movement, error


def strike(job, state, node, charge, pre, counter=None, sense=None, keep=False, tag=""):
    """One strike, judged. sense is taken from the value before the strike unless given (tests reverse it)."""
    expected = sense_of(pre, job.vdd)
    sense = sense or expected
    where = f"{job.cell} node {node} state {state_name(state)} at {charge:.4f} fC"
    folder = job.folder / "runs" / state_name(state) / f"{node}_{charge:09.4f}{tag}"
    plot = simulate(job, state, (node, sense, charge), folder, counter)
    rail, deviation, time_points = _output(job, plot, state)

    movement, error = injection(plot, job.net(node), STRIKE_AT, pre, expected, sense, charge, job.vdd, where)

    # UPSET
    upset, first, recovery, peak = _upset(job, deviation, time_points)
    if not upset and deviation[-1] > RECOVERED_SHARE * job.vdd:
        raise StudyError(f"{where}: {job.targets.output} is still {deviation[-1]:.3f} V off its rail at the end of "
                         f"the window and has not upset, so the result is undecided")
    if not keep:
        (folder / "qcrit.raw").unlink()
    return {"charge_fc": charge, "upset": upset, "movement_v": movement, "charge_error": error, "peak_v": peak,
            "upset_after_s": first, "recovery_s": recovery}


# SEARCH

def search(probe, top=TOP_FC, steps=STEPS, where="search"):
    """Both ends first, then bisection. probe(charge) gives a dict whose 'upset' is True or False."""
    probes = []

    def run(charge):
        result = probe(charge)
        if result is None:
            raise StudyError(f"{where}: no result at {charge:g} fC")
        if not isinstance(result, dict) or not isinstance(result.get("upset"), bool):
            raise StudyError(f"{where}: garbled result at {charge:g} fC: {result!r}")
        probes.append(result)
        return result["upset"]

    if run(0.0):
        raise StudyError(f"{where}: upsets with no strike")
    if not run(top):
        return {"qcrit_fc": None, "above_fc": top, "low_fc": top, "probes": probes}
    low, high = 0.0, top
    for _ in range(steps):
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    return {"qcrit_fc": high, "above_fc": None, "low_fc": low, "probes": probes}


def order(entry):
    """Sort key of a search result: an 'above' result is greater than any number."""
    if not isinstance(entry, dict):
        raise StudyError(f"garbled search result {entry!r}")
    value, above = entry.get("qcrit_fc"), entry.get("above_fc")
    if value is None and isinstance(above, (int, float)) and not isinstance(above, bool):
        return (1, float(above))
    if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and above is None:
        return (0, float(value))
    raise StudyError(f"garbled search result (qcrit_fc {value!r}, above_fc {above!r})")


def least(entries):
    entries = list(entries)
    if not entries:
        raise StudyError("no search results to pick the least from")
    return min(entries, key=order)


def reversed_sense(sense):
    return "gain" if sense == "lose" else "lose"


def separate(hit, pre, vdd, where):
    """Both senses at the least charge a search can reach, where the reversed one must fail the sense check.
    hit(charge, sense, tag) is one strike, with the sense taken from pre where sense is None."""
    charge = TOP_FC / 2 ** STEPS
    expected = sense_of(pre, vdd)
    correct = hit(charge, None, "_correct")["movement_v"]
    try:
        hit(charge, reversed_sense(expected), "_reversed")
    except SenseError as error:
        return {"charge_fc": charge, "correct_v": correct, "reversed_v": error.movement}
    raise StudyError(f"{where}: a reversed source at {charge:.4f} fC passed the sense check")


def separation(job, state, node, pre, counter=None):
    def hit(charge, sense, tag):
        return strike(job, state, node, charge, pre, counter, sense=sense, tag=tag)
    return separate(hit, pre, job.vdd, f"{job.cell} node {node} state {state_name(state)}")


def label(entry):
    return f"above {entry['above_fc']:g} fC" if entry["qcrit_fc"] is None else f"{entry['qcrit_fc']:.2f} fC"


# CELL

def start_cell(job, workers):
    """The start time and run counter of a cell, once its earlier result and runs are gone."""
    if not 1 <= workers <= WORKERS:
        raise StudyError(f"pool size {workers} must be 1 to {WORKERS}")
    started = time.time()
    counter = Counter()
    result_path = job.folder.parent / f"{job.folder.name}.json"
    result_path.unlink(missing_ok=True)
    if (job.folder / "runs").exists():
        shutil.rmtree(job.folder / "runs")
    return started, counter


def pooled(job, workers, baselines, searches):
    """Every baseline call, then the search calls that searches(bases) gives, on one pool.
    bases is keyed by the state name of each baseline."""
    with ThreadPoolExecutor(max_workers=workers, thread_name_prefix="ngspice") as pool:
        try:
            bases = _gather(job, [pool.submit(call) for call in baselines])
            bases = {base["state"]: base for base in bases}
            found = _gather(job, [pool.submit(call) for call in searches(bases)])
        except BaseException:
            job.stop.set()
            raise
    return bases, found


def summary(job, counter, started, cell_settings, bases, searches):
    return {"cell": job.cell, "corner": job.corner.name, "netlist": str(job.netlist), "netlist_kind": job.kind,
            "load": f"{LOAD_CELL} ({job.load_netlist})", "vdd": job.vdd, "runs": counter.count,
            "wall_s": time.time() - started, "settings": cell_settings, "baselines": bases, "searches": searches,
            "least": least(searches)}


def run_cell(job, workers=WORKERS):
    """Every node in every state of one cell, on a pool of at most `workers` ngspice runs."""
    started, counter = start_cell(job, workers)
    all_states = states(job.function.inputs)

    def search_one(node, state, base):
        pre = base["values"][node.name]

        def probe(charge):
            if charge == 0:
                return {"charge_fc": 0.0, "upset": base["upset"]}
            return strike(job, state, node.name, charge, pre, counter)

        found = search(probe, where=f"{job.cell} node {node.name} state {state_name(state)}")
        return {"node": node.name, "class": node.kind, "state": state_name(state), "pre_v": pre,
                "sense": sense_of(pre, job.vdd), **found,
                "separation": separation(job, state, node.name, pre, counter)}

    def search_calls(bases):
        return [partial(search_one, node, state, bases[state_name(state)])
                for state in all_states for node in job.targets.nodes]

    base_calls = [partial(baseline, job, state, counter) for state in all_states]
    bases, searches = pooled(job, workers, base_calls, search_calls)
    return summary(job, counter, started, settings(), bases, searches)


def _gather(job, futures):
    done, waiting = wait(futures, return_when=FIRST_EXCEPTION)
    failed = [future for future in futures if future.done() and future.exception()]
    if failed:
        job.stop.set()
        for future in waiting:
            future.cancel()
        wait(futures)
        raise failed[0].exception()
    return [future.result() for future in futures]


def settings():
    return {"tau_rise_s": TAU_RISE, "tau_fall_s": TAU_FALL, "top_fc": TOP_FC, "steps": STEPS,
            "strike_at_s": STRIKE_AT, "window_s": WINDOW, "step_s": STEP, "sense_time_s": SENSE_TIME,
            "sense_min_v": SENSE_MIN_V, "upset_share": UPSET_SHARE, "recovered_share": RECOVERED_SHARE,
            "settled_v": SETTLED_V, "charge_tolerance": CHARGE_TOLERANCE, "options": OPTIONS}
