"""Delay, slew, energy, pin capacitance and leakage of combinational cells in ngspice."""

import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ixlib import spice
from ixlib.char import function, measure, setup


class CharError(RuntimeError):
    pass


SETTLE_NS = 2.0  # settling time after the input edge at no load, doubled on each retry
SETTLE_NS_PER_PF = 40.0
ATTEMPTS = 3


@dataclass
class Job:
    """One ngspice session: every grid point of one input edge in one side state."""
    cell: function.Cell
    corner: setup.Corner
    netlist: Path
    ports: list
    pin: str
    output: str
    side: dict
    input_edge: str  # rise or fall
    folder: Path
    slews: tuple = setup.SLEWS_NS
    loads: tuple = setup.LOADS_PF
    results: dict = field(default_factory=dict)
    runs: int = 0

    @property
    def label(self):
        side = function.condition(self.side) or "no side input"
        return f"{self.cell.name} {self.pin}->{self.output} input {self.input_edge} ({side}) at {self.corner.name}"

    @property
    def output_edge(self):
        start = {**self.side, self.pin: 0 if self.input_edge == "rise" else 1}
        return "fall" if self.cell.value(self.output, start) else "rise"


def _header(title, corner, netlist):
    if corner.header:
        models = [f'.include "{Path(corner.header).resolve()}"']
    else:
        models = [f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join([f"* {title}", *models, f'.include "{Path(netlist).resolve()}"', setup.OPTIONS])


def check_ports(cell, ports):
    for port in ports:
        if port not in cell.inputs and port not in cell.outputs and port not in ("VDD", "VSS"):
            raise CharError(f"{cell.name}: port {port} of the netlist is neither a pin of the function nor a supply")
    for pin in list(cell.inputs) + list(cell.outputs) + ["VDD", "VSS"]:
        if pin not in ports:
            raise CharError(f"{cell.name}: pin {pin} is missing from the extracted netlist")


def _instance(cell, ports):
    """The cell with every port on a net of its own name in lower case."""
    check_ports(cell, ports)
    return f"xdut {' '.join(port.lower() for port in ports)} {cell.name}"


def _ramp(slew_ns, vdd, start, end):
    """PWL points of a straight ramp whose 20% to 80% time is the slew."""
    full = slew_ns * 1e-9 / (setup.SLEW_HIGH - setup.SLEW_LOW)
    edge = setup.EDGE_NS * 1e-9
    return [0.0, start, edge, start, edge + full, end, 1.0, end]


def _stop(job, slew_ns, load_pf, attempt):
    full = slew_ns / (setup.SLEW_HIGH - setup.SLEW_LOW)
    return setup.EDGE_NS + full + (SETTLE_NS + SETTLE_NS_PER_PF * load_pf) * 2 ** attempt


def batch(pin, output, steps):
    """Control lines that run each grid point and write its point_I_J.txt for run_windows.
    steps holds (i, j, the commands that set the point up, the stop time in ns) of each point."""
    vectors = f"v({pin}) v({output}) i(v{pin}) i(vvdd)"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}"]
    for i, j, commands, stop in steps:
        lines += commands
        lines.append(f"tran {setup.STEP_NS:g}n {stop:.6g}n 0 {setup.STEP_NS:g}n")
        lines.append(f"wrdata point_{i}_{j}.txt {vectors}")
        lines.append("destroy all")
    return lines + ["quit", ".endc", ".end"]


def deck(job, attempt=0, points=None):
    cell, corner = job.cell, job.corner
    vdd = corner.vdd
    pin = job.pin.lower()
    start, end = (0.0, vdd) if job.input_edge == "rise" else (vdd, 0.0)
    if points is None:
        points = [(i, j) for i in range(len(job.slews)) for j in range(len(job.loads))]

    lines = [_header(f"ixlib.char {job.label}", corner, job.netlist), _instance(cell, job.ports),
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for name in cell.inputs:
        if name == job.pin:
            ramp = _ramp(job.slews[0], vdd, start, end)
            lines.append(f"v{pin} {pin} 0 pwl({' '.join(f'{value:.6g}' for value in ramp)})")
        else:
            lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * job.side[name]:g}")
    for name in cell.outputs:
        lines.append(f"cload_{name.lower()} {name.lower()} 0 {job.loads[0]:g}p")

    steps = []
    for i, j in points:
        ramp = _ramp(job.slews[i], vdd, start, end)
        commands = [f"alter @v{pin}[pwl] = [ {' '.join(f'{value:.6g}' for value in ramp)} ]",
                    f"alter cload_{job.output.lower()} = {job.loads[j] * 1e-12:.6g}"]
        steps.append((i, j, commands, _stop(job, job.slews[i], job.loads[j], attempt)))
    lines += batch(pin, job.output.lower(), steps)
    return "\n".join(lines) + "\n", points


def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: ngspice wrote no data")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise CharError(f"{path}: empty data file")
    header = lines[0].split()
    if header[:1] != ["time"] or len(header) != columns + 1:
        raise CharError(f"{path}: header '{lines[0].strip()}' does not hold time and {columns} vectors")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CharError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != columns + 1:
        raise CharError(f"{path}: expected rows of {columns + 1} numbers")
    return data


def judge_point(job, data, where):
    """(delay ns, slew ns, supply energy J, input charge over swing pF, end time s) of one grid point,
    or None where the output has not settled to its rail."""
    vdd = job.corner.vdd
    time, vin, vout, iin, isupply = data.T
    out_edge = job.output_edge
    target = vdd if out_edge == "rise" else 0.0
    if not measure.settled(vout, target, vdd):
        return None
    try:
        delay, slew = measure.delay_and_slew(time, vin, vout, vdd, job.input_edge, out_edge, where=where,
                                             delay_share=setup.DELAY_SHARE, slew_low=setup.SLEW_LOW,
                                             slew_high=setup.SLEW_HIGH)
    except measure.MeasureError as error:
        raise CharError(str(error)) from None
    energy = measure.supply_energy(time, isupply, vdd)
    capacitance = measure.input_capacitance(time, iin, vdd)
    return delay * 1e9, slew * 1e9, energy, capacitance * 1e12, float(time[-1])


def internal_energy(job, figures, slew_ns, load_pf, leakage):
    """Supply energy of one run less leakage and, where the output rises, the load's CV2, in pJ."""
    vdd = job.corner.vdd
    power = {state["when"]: state["value_pw"] * 1e-12 for state in leakage}
    start = {**job.side, job.pin: 0 if job.input_edge == "rise" else 1}
    end = {**job.side, job.pin: 1 - start[job.pin]}
    start, end = ({name: state[name] for name in job.cell.inputs} for state in (start, end))
    for state in (start, end):
        if function.condition(state) not in power:
            raise CharError(f"{job.label}: no leakage for state {function.condition(state)}")
    middle = (setup.EDGE_NS + slew_ns / (setup.SLEW_HIGH - setup.SLEW_LOW) / 2) * 1e-9
    try:
        energy = figures[2] - measure.leakage_share(0.0, middle, figures[4], power[function.condition(start)],
                                                    power[function.condition(end)])
    except measure.MeasureError as error:
        raise CharError(f"{job.label}: {error}") from None
    if job.output_edge == "rise":
        energy -= load_pf * 1e-12 * vdd ** 2
    return energy * 1e12


def run_windows(job, write, judge, note=""):
    """Run one batch session, then again with a window twice as long for each point whose output has not settled.
    write(points, attempt) gives the deck and judge(job, data, where) a point's figures, or None where unsettled."""
    points = [(i, j) for i in range(len(job.slews)) for j in range(len(job.loads))]
    for attempt in range(ATTEMPTS):
        folder = job.folder if attempt == 0 else job.folder / f"window{attempt}"
        if job.folder.exists() and attempt == 0:
            shutil.rmtree(job.folder)
        text = write(points, attempt)
        try:
            spice.run(text, name="char.sp", cell=job.cell.name, corner=job.corner.name, folder=folder)
        except spice.SpiceError as error:
            raise CharError(f"{job.label}: {error}") from None
        job.runs += len(points)
        unsettled = []
        for i, j in points:
            where = f"{job.label}, slew {job.slews[i]:g} ns, load {job.loads[j]:g} pF{note}; see {folder}"
            data = read_wrdata(folder / f"point_{i}_{j}.txt", 4)
            figures = judge(job, data, where)
            if figures is None:
                unsettled.append((i, j))
            else:
                job.results[(i, j)] = figures
        if not unsettled:
            return job
        points = unsettled
    raise CharError(f"{job.label}: output never settles to its rail at {len(unsettled)} grid points, "
                    f"after {ATTEMPTS} windows; see {job.folder}")


def run_job(job):
    return run_windows(job, lambda points, attempt: deck(job, attempt, points)[0], judge_point,
                       f" (output {job.output_edge})")


def jobs_for(cell, corner, netlist, ports, folder):
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            sides = cell.side_states(pin, output)
            if not sides:
                continue
            cell.sense(pin, output)
            for index, side in enumerate(sides):
                for edge in ("rise", "fall"):
                    part = f"{pin}_{output}_{edge}_{index}"
                    found.append(Job(cell, corner, netlist, ports, pin, output, side, edge, folder / part))
    if not found:
        raise CharError(f"{cell.name}: no output depends on an input")
    return found


def pick_slowest(jobs, shape):
    """Per grid point, the job whose side state gives the largest delay: {(i, j): job}."""
    return {(i, j): measure.slowest((job.results[(i, j)][0], job) for job in jobs)[1]
            for i in range(shape[0]) for j in range(shape[1])}


def cell_head(cell, corner):
    """The keys that open every result: the cell, its corner and its pins."""
    return {
        "cell": cell.name,
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "inputs": list(cell.inputs),
        "outputs": {name: function.text(tree) for name, tree in cell.outputs.items()},
    }


def assemble(cell, corner, jobs, leakage):
    """The characterised figures of one cell at one corner, as plain data for the Liberty writer."""
    slews, loads = jobs[0].slews, jobs[0].loads
    if any(job.slews != slews or job.loads != loads for job in jobs):
        raise CharError(f"{cell.name} at {corner.name}: the sessions ran on different grids")
    shape = (len(slews), len(loads))
    arcs = []
    capacitance = {pin: {} for pin in cell.inputs}
    for output in cell.outputs:
        for pin in cell.inputs:
            mine = [job for job in jobs if job.pin == pin and job.output == output]
            if not mine:
                continue
            arc = {"pin": pin, "output": output, "sense": cell.sense(pin, output)}
            for out_edge in ("rise", "fall"):
                edge_jobs = [job for job in mine if job.output_edge == out_edge]
                if not edge_jobs:
                    raise CharError(f"{cell.name} {pin}->{output}: no run makes the output {out_edge}")
                table = pick_slowest(edge_jobs, shape)
                rows, columns = range(shape[0]), range(shape[1])
                arc[out_edge] = {
                    "delay_ns": [[table[(i, j)].results[(i, j)][0] for j in columns] for i in rows],
                    "slew_ns": [[table[(i, j)].results[(i, j)][1] for j in columns] for i in rows],
                    "energy_pj": [[internal_energy(table[(i, j)], table[(i, j)].results[(i, j)], slews[i], loads[j],
                                                   leakage) for j in columns] for i in rows],
                    "side": [[function.condition(table[(i, j)].side) for j in columns] for i in rows],
                }
            arcs.append(arc)
            for job in mine:
                charge = job.results[(0, 0)][3]
                previous = capacitance[pin].get(job.input_edge, 0.0)
                capacitance[pin][job.input_edge] = max(previous, charge)
    for pin, edges in capacitance.items():
        if set(edges) != {"rise", "fall"}:
            raise CharError(f"{cell.name}: no capacitance for input {pin}")
    return {
        **cell_head(cell, corner),
        "slews_ns": list(slews),
        "loads_pf": list(loads),
        "arcs": arcs,
        "capacitance_pf": capacitance,
        "leakage": leakage,
        "runs": sum(job.runs for job in jobs) + len(leakage),
    }


# LEAKAGE

def leakage_deck(cell, corner, netlist, ports):
    vdd = corner.vdd
    lines = [_header(f"ixlib.char {cell.name} leakage at {corner.name}", corner, netlist)]
    states = list(cell.states())
    prints = []
    for index, state in enumerate(states):
        lines.append(f".subckt state{index}")
        lines.append(_instance(cell, ports))
        lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
        for name, value in state.items():
            lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * value:g}")
        lines.append(".ends")
        lines.append(f"x{index} state{index}")
        sources = " ".join(f"- {vdd * value:g} * i(v.x{index}.v{name.lower()})" for name, value in state.items())
        prints.append(f"let leak{index} = - {vdd:g} * i(v.x{index}.vvdd) {sources}")
        prints.append(f"print leak{index}")
        prints.append(f"let supply{index} = - i(v.x{index}.vvdd)")
        prints.append(f"print supply{index}")
        for output in cell.outputs:
            prints.append(f"let out{index}_{output.lower()} = v(x{index}.{output.lower()})")
            prints.append(f"print out{index}_{output.lower()}")
    lines += [".control", "op"] + prints + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states


def judge_leakage(cell, corner, states, values, where):
    """[{when, value_pw}] with each output checked against the function, within 10% of its rail."""
    vdd = corner.vdd
    found = []
    for index, state in enumerate(states):
        power = values.get(f"leak{index}")
        if power is None:
            raise CharError(f"{where}: no leakage printed for state {function.condition(state)}")
        for output in cell.outputs:
            level = values.get(f"out{index}_{output.lower()}")
            expected = vdd * cell.value(output, state)
            if level is None or abs(level - expected) > 0.1 * vdd:
                raise CharError(f"{where}: in state {function.condition(state)} {output} sits at "
                                f"{level} V, not within 10% of {expected:g} V")
        if power <= 0:
            raise CharError(f"{where}: state {function.condition(state)} gives leakage {power:g} W")
        found.append({"when": function.condition(state), "value_pw": power * 1e12})
    return found


def leakage_values(cell, corner, netlist, ports, folder):
    """(input states, {name: value}, where the run lies) of the operating point of every input state."""
    text, states = leakage_deck(cell, corner, netlist, ports)
    if folder.exists():
        shutil.rmtree(folder)
    names = [f"{kind}{index}" for kind in ("leak", "supply") for index in range(len(states))]
    names += [f"out{index}_{output.lower()}" for index in range(len(states)) for output in cell.outputs]
    try:
        values = spice.run(text, name="leakage.sp", cell=cell.name, corner=corner.name, folder=folder, expect=names)
    except spice.SpiceError as error:
        raise CharError(str(error)) from None
    return states, values, f"{cell.name} leakage at {corner.name}; see {folder}"


def leakage(cell, corner, netlist, ports, folder):
    return judge_leakage(cell, corner, *leakage_values(cell, corner, netlist, ports, folder))
