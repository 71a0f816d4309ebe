"""The ngspice runs of one sweep point: energy, hysteresis, static current and critical charge."""

import math
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

from ixlib import ROOT, hysteresis, leak, spice
from ixlib.char import combinational, function, setup
from ixlib.study import qcrit
from ixlib.stmaj_sizing import points

TYP = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
SWEEPS_FILE = ROOT / "benches" / "majority_sweeps.inc"
LOAD_CELL = qcrit.LOAD_CELL
WORKERS = 4

# ENERGY STIMULUS
# The swept input rises at RISE_AT and falls at FALL_AT through a sg13g2_inv_1 fed by a source
# with EDGE edges, and the run stops at STOP. The supply energy is taken from OPEN to STOP.
EDGE = 50e-12
RISE_AT = 0.5e-9
FALL_AT = 2.5e-9
STOP = 4.5e-9
OPEN = 0.25e-9
SETTLED = 4.4e-9  # Y is read here for its final rail, because ngspice fails a find at the last row
STEP = 1e-12
RAIL_SHARE = 0.1  # Y before each edge and at the end, off its rail
IDLE_A = 1e-6  # supply current before the falling edge and at the end, the sign of a settled cell

# CHARGE
NODES = ("yn", "x", "z")
# yn first in the states where Y is 0 and one input is high, because a strike that pulls yn down
# there turns PF on, which starves the pMOS copy that restores yn.
STATE_ORDER = ("010", "100", "001", "101", "110", "011", "000", "111")
SEARCH_ORDER = tuple((node, state) for node in NODES for state in STATE_ORDER)
FLOOR_CELL = "ixmaj3_1"


class RunError(RuntimeError):
    pass


class Halted(Exception):
    """A search of a point that another search has already failed."""


class Counter(qcrit.Counter):
    def add(self, count=1):
        with self._lock:
            self.count += count


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def head(title, corner, netlist, *includes):
    lines = [f"* {title}", f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp:g}",
             f'.include "{Path(netlist).resolve()}"']
    return lines + [f'.include "{Path(path).resolve()}"' for path in includes]


# ENERGY
def configurations():
    """(name, swept input, {side input: 0 or 1}) of the six sweeps, in the order of ixlib.hysteresis."""
    found = []
    for sweep in hysteresis.SWEEPS:
        swept, sides = sweep.split("_")
        found.append((sweep, swept, {sides[0]: int(sides[1]), sides[2]: int(sides[3])}))
    return found


def connect(netlist, cell, nets):
    """The port list of an instance of cell, in the order of its .subckt line, from {port: net}."""
    ports = setup.netlist_ports(netlist, cell)
    if {port.upper() for port in ports} != set(nets):
        raise RunError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(sorted(nets))}")
    return " ".join(nets[port.upper()] for port in ports)


def energy_deck(netlist, load_netlist, corner, tag):
    vdd = corner.vdd
    lines = head(f"ixlib.stmaj_sizing energy {points.CELL} {tag} at {corner.name}", corner, netlist, load_netlist)
    lines += [f"vdrive vdrive 0 {vdd:g}", f"vload vload 0 {vdd:g}", f"vhigh vhigh 0 {vdd:g}",
              f"vsource source 0 pwl(0 {vdd:g} {RISE_AT:g} {vdd:g} {RISE_AT + EDGE:g} 0 {FALL_AT:g} 0 "
              f"{FALL_AT + EDGE:g} {vdd:g})"]
    measures = []
    half = f"{vdd / 2:g}"
    for name, swept, sides in configurations():
        pins = {swept: f"in_{name}", **{pin: "vhigh" if level else "0" for pin, level in sides.items()}}
        drive = {"A": "source", "Y": f"in_{name}", "VDD": "vdrive", "VSS": "0"}
        dut = {"A": pins["a"], "B": pins["b"], "C": pins["c"], "Y": f"y_{name}", "VDD": f"vdd_{name}", "VSS": "0"}
        load = {"A": f"y_{name}", "Y": f"out_{name}", "VDD": "vload", "VSS": "0"}
        lines += [f"vdut_{name} vdd_{name} 0 {vdd:g}",
                  f"xdrive_{name} {connect(load_netlist, LOAD_CELL, drive)} {LOAD_CELL}",
                  f"xdut_{name} {connect(netlist, points.CELL, dut)} {points.CELL}",
                  f"xload_{name} {connect(load_netlist, LOAD_CELL, load)} {LOAD_CELL}"]
        measures += [f"meas tran charge_{name} integ i(vdut_{name}) from={OPEN:g} to={STOP:g}",
                     f"meas tran low_{name} find v(y_{name}) at={RISE_AT:g}",
                     f"meas tran high_{name} find v(y_{name}) at={FALL_AT:g}",
                     f"meas tran end_{name} find v(y_{name}) at={SETTLED:g}",
                     f"meas tran idlehigh_{name} find i(vdut_{name}) at={FALL_AT:g}",
                     f"meas tran idleend_{name} find i(vdut_{name}) at={SETTLED:g}",
                     f"meas tran rise_{name} trig v(in_{name}) val={half} rise=1 targ v(y_{name}) val={half} rise=1",
                     f"meas tran fall_{name} trig v(in_{name}) val={half} fall=1 targ v(y_{name}) val={half} fall=1"]
    lines += [".control", f"tran {STEP:g} {STOP:g} 0 {STEP:g}"] + measures + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def energy_of(values, vdd, where):
    """{energy_j, delay_s, configurations} from the printed measures: half the supply energy over a rise
    and a fall of Y, and the mean of the rise and fall delays from the input, each the mean of the six."""
    found = {}
    for name, _, _ in configurations():
        figures = {}
        for key in ("charge", "low", "high", "end", "idlehigh", "idleend", "rise", "fall"):
            value = values.get(f"{key}_{name}")
            if not isinstance(value, float) or not math.isfinite(value):
                raise RunError(f"{where}: {key}_{name} is {value!r}, not a number")
            figures[key] = value
        for key, rail in (("low", 0.0), ("high", vdd), ("end", 0.0)):
            if abs(figures[key] - rail) > RAIL_SHARE * vdd:
                raise RunError(f"{where}: Y of {name} is at {figures[key]:.3f} V ({key}), not within "
                               f"{RAIL_SHARE:.0%} of {rail:g} V")
        idle = max(abs(figures["idlehigh"]), abs(figures["idleend"]))
        if not idle < IDLE_A:
            raise RunError(f"{where}: the supply of {name} still carries {idle * 1e9:.1f} nA at the end of a half "
                           f"window, not below {IDLE_A * 1e9:.0f} nA")
        joules = -vdd * figures["charge"] / 2
        if not joules > 0:
            raise RunError(f"{where}: the supply of {name} delivers {2 * joules:g} J over a rise and a fall")
        if not (figures["rise"] > 0 and figures["fall"] > 0):
            raise RunError(f"{where}: {name} has delays {figures['rise']:g} and {figures['fall']:g} s")
        found[name] = {"energy_j": joules, "rise_s": figures["rise"], "fall_s": figures["fall"], "idle_a": idle}
    energy = sum(entry["energy_j"] for entry in found.values()) / len(found)
    delay = sum(entry["rise_s"] + entry["fall_s"] for entry in found.values()) / (2 * len(found))
    idle = max(entry["idle_a"] for entry in found.values())
    return {"energy_j": energy, "delay_s": delay, "idle_a": idle, "configurations": found}


def energy(netlist, load_netlist, folder, tag, corner_name=TYP):
    corner = setup.corner(corner_name)
    where = f"{points.CELL} {tag} energy at {corner.name}"
    values = spice.run(energy_deck(netlist, load_netlist, corner, tag), name="energy.sp", folder=fresh(folder),
                       cell=points.CELL, corner=corner.name)
    return {"corner": corner.name, **energy_of(values, corner.vdd, where)}


# HYSTERESIS
def hysteresis_deck(netlist, corner, tag):
    lines = head(f"ixlib.stmaj_sizing hysteresis {points.CELL} {tag} at {corner.name}", corner, netlist)
    dut = {"A": "a", "B": "b", "C": "c", "Y": "y", "VDD": "vdd", "VSS": "0"}
    lines += [f".param vdd={corner.vdd:g}", f"xdut {connect(netlist, points.CELL, dut)} {points.CELL}",
              f'.include "{SWEEPS_FILE.resolve()}"', ".end"]
    return "\n".join(lines) + "\n"


def hysteresis_of(netlist, folder, tag, corner_name):
    """{sweeps: {sweep: V}, least_v, least_sweep} of the six sweeps of the committed sweeps file."""
    corner = setup.corner(corner_name)
    if not SWEEPS_FILE.is_file():
        raise RunError(f"{SWEEPS_FILE}: sweeps file not found")
    folder = fresh(folder)
    spice.run(hysteresis_deck(netlist, corner, tag), name="hysteresis.sp", folder=folder, cell=points.CELL,
              corner=corner.name)
    try:
        values = hysteresis.hystereses(hysteresis.levels((folder / "run.log").read_text(errors="replace")))
        sweep, smallest = hysteresis.least(values)
    except hysteresis.HysteresisError as error:
        raise RunError(f"{points.CELL} {tag} at {corner.name}: {error}; see {folder / 'run.log'}") from None
    return {"corner": corner.name, "sweeps": values, "least_v": smallest, "least_sweep": sweep}


# STATIC CURRENT
def static_current(netlist, folder, corner_name):
    """{state: A} drawn from VDD at the operating point of every input state, as the leak bench reads it."""
    corner = setup.corner(corner_name)
    cell = function.from_verilog(ROOT / "cells" / points.CELL / f"{points.CELL}.v", points.CELL)
    ports = setup.netlist_ports(netlist, points.CELL)
    try:
        states, values, where = combinational.leakage_values(cell, corner, Path(netlist), ports, Path(folder))
        combinational.judge_leakage(cell, corner, states, values, where)
    except combinational.CharError as error:
        raise RunError(str(error)) from None
    names = {state_name(state): f"supply{index}" for index, state in enumerate(states)}
    try:
        return leak.supply_currents(values, names, where)
    except leak.LeakError as error:
        raise RunError(str(error)) from None


def state_name(state):
    return "".join(str(state[pin]) for pin in sorted(state))


# CRITICAL CHARGE
def nodes_file(path, command):
    """The strike list of the sweep: yn, x and z, judged at Y."""
    lines = [f"# written by {command}", 'output = "Y"', "", "[nodes]"]
    lines += [f'{node} = {{ class = "voter" }}' for node in NODES]
    lines.append('Y = { class = "output" }')
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def below(entry, floor_fc):
    return qcrit.order(entry) < (0, floor_fc)


def floor(folder, load_netlist, workers=WORKERS):
    """The least critical charge of the mirror voter's voter nodes on its schematic, every state."""
    folder = Path(folder)
    netlist = qcrit.standin(FLOOR_CELL, folder=folder / "netlist")
    job = qcrit.prepare(FLOOR_CELL, netlist, load_netlist=load_netlist, folder=folder / "qcrit", kind="stand-in")
    result = qcrit.run_cell(job, workers)
    voters = [entry for entry in result["searches"] if entry["class"] == "voter"]
    least = qcrit.least(voters)
    if least["qcrit_fc"] is None:
        raise RunError(f"{FLOOR_CELL}: no voter node upsets at {least['above_fc']:g} fC, so there is no floor")
    ties = sorted(f"{entry['node']} {entry['state']}" for entry in voters if entry["qcrit_fc"] == least["qcrit_fc"])
    return {"cell": FLOOR_CELL, "fc": least["qcrit_fc"], "where": ties, "runs": result["runs"],
            "wall_s": result["wall_s"], "searches": [{key: entry[key] for key in
                                                      ("node", "class", "state", "qcrit_fc", "above_fc")}
                                                     for entry in result["searches"]]}


def charge(netlist, load_netlist, nodes_path, folder, floor_fc, counter, workers=WORKERS, stop_early=True):
    """Searches of the point's nodes in SEARCH_ORDER on at most `workers` ngspice runs.

    With stop_early, the first search that reads below floor_fc halts the others at their next
    strike, and searches not yet begun are left out. Returns {searches, halted, not_started}.
    """
    if not 1 <= workers <= WORKERS:
        raise RunError(f"pool size {workers} must be 1 to {WORKERS}")
    folder = fresh(folder)
    job = qcrit.prepare(points.CELL, netlist, load_netlist=load_netlist, folder=folder, nodes_path=nodes_path,
                        kind="stand-in")
    names = {node.name for node in job.targets.nodes}
    if not set(NODES) <= names:
        raise RunError(f"{nodes_path}: lists {sorted(names)}, not every one of {list(NODES)}")
    states = {state_name(state): state for state in qcrit.states(job.function.inputs)}
    if set(states) != set(STATE_ORDER):
        raise RunError(f"{points.CELL}: input states {sorted(states)} are not {list(STATE_ORDER)}")
    halt = threading.Event()
    errors = []
    bases, locks = {}, {name: threading.Lock() for name in states}

    def base_of(name):
        with locks[name]:
            if name not in bases:
                bases[name] = qcrit.baseline(job, states[name], counter)
            return bases[name]

    def one(node, name):
        try:
            return search_one(node, name)
        except Exception as error:
            # The first error stops every other run of the point, whose own errors then only say so.
            if not job.stop.is_set():
                errors.append(error)
            job.stop.set()
            halt.set()
            raise

    def search_one(node, name):
        if halt.is_set():
            return None
        base = base_of(name)
        state, pre = states[name], base["values"][node]

        def probe(charge_fc):
            if charge_fc == 0:
                return {"charge_fc": 0.0, "upset": base["upset"]}
            if halt.is_set():
                raise Halted()
            return qcrit.strike(job, state, node, charge_fc, pre, counter)

        try:
            found = qcrit.search(probe, where=f"{points.CELL} node {node} state {name}")
        except Halted:
            return {"node": node, "state": name, "halted": True}
        entry = {"node": node, "state": name, "pre_v": pre, "sense": qcrit.sense_of(pre, job.vdd), **found}
        if stop_early and below(entry, floor_fc):
            halt.set()
        entry["separation"] = qcrit.separation(job, state, node, pre, counter)
        entry["probes"] = len(found["probes"])
        return entry

    with ThreadPoolExecutor(max_workers=workers, thread_name_prefix="ngspice") as pool:
        futures = [pool.submit(one, node, name) for node, name in SEARCH_ORDER]
        wait(futures)
    if errors:
        raise errors[0]
    results = [future.result() for future in futures]
    searches = [entry for entry in results if entry and not entry.get("halted")]
    halted = [f"{entry['node']} {entry['state']}" for entry in results if entry and entry.get("halted")]
    not_started = [f"{node} {name}" for (node, name), entry in zip(SEARCH_ORDER, results) if entry is None]
    return {"searches": searches, "halted": halted, "not_started": not_started}
