"""Clock-to-Q, setup, hold, pulse width, energy, pin capacitance and leakage of rising-edge flops in ngspice."""

import itertools
import json
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ixlib import ROOT, raw, spice
from ixlib.char import combinational, function, measure, setup
from ixlib.char.combinational import CharError
from ixlib.study import nodes as node_list
from ixlib.study import qcrit

# GRIDS
# Constraint tables take the two end slews of the delay grid, so that STA never reads
# past them, and 0.0966 ns, the point of the Verilog specify values and near the slews
# of our own clock and data nets. The ten-step search runs at that middle point.
CONSTRAINT_SLEWS_NS = (setup.SLEWS_NS[0], setup.SLEWS_NS[1], setup.SLEWS_NS[-1])
CENTRE = 1
# The smallest load gives the shortest clock-to-Q, so a 10% push-out is the tightest there.
CONSTRAINT_LOAD_PF = setup.LOADS_PF[0]

# SEARCHES
PUSH_OUT = 0.10  # largest clock-to-Q push-out that still counts as working
FIRST_STEPS = 10
NEIGHBOUR_STEPS = 6
FIRST_WINDOW_NS = {"setup": (-1.0, 1.0), "hold": (-1.0, 1.0), "width": (0.0, 2.0)}
# A neighbour's window is its parent's result plus or minus this margin and this share
# of the slew change between the two points.
NEIGHBOUR_MARGIN_NS = 0.1
NEIGHBOUR_SLEW_SHARE = 1.0
CAPTURE_SHARE = 0.1  # Q must end within this share of VDD of its new rail
SETTLE_AFTER_NS = 0.05  # beyond the latest Q that still passes, plus three of its slews

# SAVED STATES
# Each state is set by a clocked transient: D at Q, a clock pulse, the clock's final
# level, then D's final level.
STATE_EDGES_NS = (0.2, 1.0, 1.8, 2.6)  # clock rise, clock fall, clock rise again if high, D
STATE_STOP_NS = 3.4
STATE_EDGE_NS = 0.05
STATE_STEP_NS = 0.1
# The states only have to reach their rails, where every checked node is held to within
# 10%, so this run takes ngspice's default truncation tolerance: 4 s against 18 s for the
# eight copies of sg13g2_dfrbp_1.
STATE_OPTIONS = ".option trtol=7"
LEVEL_SHARE = 0.1  # every checked node within this share of VDD of its rail


class SearchError(CharError):
    pass


@dataclass(frozen=True)
class State:
    clock: int
    data: int
    stored: int

    @property
    def name(self):
        return f"clk{self.clock}_d{self.data}_q{self.stored}"


STATES = tuple(State(clock, data, stored) for clock, data, stored in itertools.product((0, 1), repeat=3))


# CELL

@dataclass
class Flop:
    """A flop at one corner with its netlist and what every session needs from it."""
    cell: function.Cell
    corner: setup.Corner
    netlist: Path
    ports: list
    folder: Path
    nodes: tuple = ()  # Node entries of nodes.toml, each with its level as a function of Q
    held: dict = field(default_factory=dict)
    ic: dict = field(default_factory=dict)  # state name: {net: volts}
    power: dict = field(default_factory=dict)  # state name: leakage in W

    @property
    def clock(self):
        return self.cell.flop.clock

    @property
    def data(self):
        return self.cell.flop.data

    @property
    def observed(self):
        """The output that constraint searches watch: the one that follows the stored bit."""
        for output, tree in self.cell.outputs.items():
            if tree == function.STATE:
                return output
        for output, tree in self.cell.outputs.items():
            if tree == function.STATE_INVERTED:
                return output
        raise CharError(f"{self.cell.name}: no output is IQ or IQN")

    def label(self, what):
        return f"{self.cell.name} {what} at {self.corner.name}"

    def levels(self, state):
        """Input levels, as 0 or 1, in a state."""
        return {**self.held, self.clock: state.clock, self.data: state.data}

    def output_level(self, output, stored):
        return self.cell.value(output, {function.STATE: stored})

    def when(self, state):
        """Liberty condition of a state: every input and output at its level."""
        values = self.levels(state)
        ordered = {name: values[name] for name in self.cell.inputs}
        ordered.update({output: self.output_level(output, state.stored) for output in self.cell.outputs})
        return function.condition(ordered)


def nets(flop):
    """Nets of the cell that a saved state sets: every net but the supplies and the driven inputs."""
    found = qcrit.nets(flop.netlist, flop.cell.name)
    driven = {name.lower() for name in flop.cell.inputs} | {"vdd", "vss"}
    return sorted(found - driven)


def checked_nodes(cell_name, root=ROOT):
    """Every node of nodes.toml; a kit cell has none and is judged at its outputs."""
    path = node_list.path_of(cell_name, root)
    if not path.is_file():
        if cell_name.startswith("sg13g2_"):
            return ()
        raise CharError(f"{path}: no node list, so the stored states of {cell_name} cannot be checked")
    try:
        targets = node_list.load(cell_name, path)
    except node_list.NodesError as error:
        raise CharError(str(error)) from None
    for node in targets.nodes:
        if node.value is None:
            raise CharError(f"{path}: node {node.name} has no value, so its level cannot be checked")
    return tuple(targets.nodes)


# DECK PIECES

def _instance(flop, suffix=""):
    combinational.check_ports(flop.cell, flop.ports)
    terminals = [("vss" if port == "VSS" else f"{port.lower()}{suffix}") for port in flop.ports]
    return f"xdut{suffix} {' '.join(terminals)} {flop.cell.name}"


FOREVER_NS = 1e6


def _padded(points):
    """Points from time 0 to long after the run, holding the first and last levels."""
    return [(0.0, points[0][1])] + [point for point in points if point[0] > 0] + [(FOREVER_NS, points[-1][1])]


def ramp(start_ns, full_ns, low, high):
    return [(start_ns, low), (start_ns + full_ns, high)]


def pulse(start_ns, full_ns, width_ns, base, peak):
    """A pulse whose edges each take full_ns and whose 50% points lie width_ns apart."""
    if width_ns >= full_ns:
        return [(start_ns, base), (start_ns + full_ns, peak), (start_ns + width_ns, peak),
                (start_ns + width_ns + full_ns, base)]
    top = (full_ns + width_ns) / 2
    return [(start_ns, base), (start_ns + top, base + (peak - base) * top / full_ns),
            (start_ns + width_ns + full_ns, base)]


def source(name, net, points, vdd):
    """A PWL source from points in ns and shares of VDD."""
    return f"{name} {net} 0 pwl({' '.join(f'{time:.6g}n {level * vdd:.6g}' for time, level in _padded(points))})"


def alter(name, points, vdd):
    """The command that gives a PWL source new points, in ns and shares of VDD."""
    words = " ".join(f"{time * 1e-9:.6g} {level * vdd:.6g}" for time, level in _padded(points))
    return f"alter @{name}[pwl] = [ {words} ]"


def _ic_line(flop, state, instance="xdut"):
    values = flop.ic.get(state.name)
    if values is None:
        raise CharError(f"{flop.label('saved state')}: no saved state {state.name}")
    ports = {port.lower() for port in flop.ports}
    words = [f"v({net if net in ports else f'{instance}.{net}'})={volts:.6g}" for net, volts in values.items()]
    return ".ic " + " ".join(words)


def full(slew_ns):
    return slew_ns / (setup.SLEW_HIGH - setup.SLEW_LOW)


# SAVED STATES AND LEAKAGE

def state_deck(flop):
    vdd = flop.corner.vdd
    rise, fall, again, data = STATE_EDGES_NS
    lines = [combinational._header(flop.label("saved states"), flop.corner, flop.netlist), STATE_OPTIONS,
             "vvss vss 0 0"]
    for index, state in enumerate(STATES):
        lines.append(_instance(flop, f"_{index}"))
        lines.append(f"vvdd_{index} vdd_{index} 0 {vdd:g}")
        clock = [(0, 0)] + pulse(rise, STATE_EDGE_NS, fall - rise, 0, 1)
        if state.clock:
            clock += ramp(again, STATE_EDGE_NS, 0, 1)
        lines.append(source(f"v{flop.clock.lower()}_{index}", f"{flop.clock.lower()}_{index}", clock, vdd))
        lines.append(source(f"v{flop.data.lower()}_{index}", f"{flop.data.lower()}_{index}",
                            ramp(data, STATE_EDGE_NS, state.stored, state.data), vdd))
        for pin, level in flop.held.items():
            lines.append(f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 {vdd * level:g}")
    stop = STATE_STOP_NS
    lines += [".control", f"tran {STATE_STEP_NS:g}n {stop:g}n 0 {STATE_STEP_NS:g}n",
              "write state.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def set_states(flop):
    """Run the clocked transient that sets every saved state; {state name: {net: volts}} at its end.

    The searches start from these levels rather than from the operating point, because a
    floating node between two off devices takes microseconds to leak to its DC level, and
    a flop clocked every few nanoseconds never sees it there.
    """
    folder = flop.folder / "states"
    if folder.exists():
        shutil.rmtree(folder)
    ports = {port.lower() for port in flop.ports}
    try:
        spice.run(state_deck(flop), name="states.sp", cell=flop.cell.name, corner=flop.corner.name, folder=folder)
        plot = raw.read(folder / "state.raw")
        values = {}
        for index, state in enumerate(STATES):
            for net in nets(flop):
                name = f"v({net}_{index})" if net in ports else f"v(xdut_{index}.{net})"
                values[name] = float(plot[name][-1])
    except (spice.SpiceError, raw.RawError) as error:
        raise CharError(str(error)) from None
    return {state.name: check_levels(flop, index, values, f"{flop.label('saved states')}; see {folder}")
            for index, state in enumerate(STATES)}


def settle_deck(flop, start):
    """An operating point of every saved state, started from the end of the clocked transient."""
    vdd = flop.corner.vdd
    ports = {port.lower() for port in flop.ports}
    lines = [combinational._header(flop.label("leakage"), flop.corner, flop.netlist), "vvss vss 0 0"]
    guesses = []
    prints = []
    for index, state in enumerate(STATES):
        lines.append(_instance(flop, f"_{index}"))
        lines.append(f"vvdd_{index} vdd_{index} 0 {vdd:g}")
        sources = []
        for pin, level in flop.levels(state).items():
            lines.append(f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 {vdd * level:g}")
            sources.append(f"- {vdd * level:g} * i(v{pin.lower()}_{index})")
        for net, volts in start[state.name].items():
            name = f"{net}_{index}" if net in ports else f"xdut_{index}.{net}"
            guesses.append(f"v({name})={volts:.6g}")
        prints.append(f"let leak_{index} = - {vdd:g} * i(vvdd_{index}) {' '.join(sources)}")
        prints.append(f"print leak_{index}")
        prints.append(f"let supply_{index} = - i(vvdd_{index})")
        prints.append(f"print supply_{index}")
        for net in start[state.name]:
            name = f"{net}_{index}" if net in ports else f"xdut_{index}.{net}"
            prints.append(f"print v({name})")
    lines.append(".nodeset " + " ".join(guesses))
    lines += [".control", "op"] + prints + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_levels(flop, index, values, where):
    """{net: volts} of the state at index, once every checked node sits at its level.

    Outputs are checked in every state, and the nodes of nodes.toml in the states where D
    equals Q, for which the list gives their levels.
    """
    vdd = flop.corner.vdd
    state = STATES[index]
    ports = {port.lower() for port in flop.ports}
    known = nets(flop)

    def level(net):
        name = f"v({net}_{index})" if net in ports else f"v(xdut_{index}.{net})"
        if name not in values:
            raise CharError(f"{where}: no level printed for {net} in state {state.name}")
        return values[name]

    wanted = {output.lower(): flop.output_level(output, state.stored) for output in flop.cell.outputs}
    if state.data == state.stored:
        pins = {**flop.levels(state), **{output: flop.output_level(output, state.stored)
                                         for output in flop.cell.outputs}}
        for node in flop.nodes:
            try:
                wanted[node.name.lower()] = node.level(pins)
            except node_list.NodesError as error:
                raise CharError(f"{where}: {error}") from None
    for net, bit in wanted.items():
        if net not in known:
            raise CharError(f"{where}: node {net} is not in {flop.netlist}")
        volts = level(net)
        if abs(volts - bit * vdd) > LEVEL_SHARE * vdd:
            raise CharError(f"{where}: in state {flop.when(state)} node {net} sits at {volts:.4g} V, "
                            f"not within {LEVEL_SHARE:.0%} of {bit * vdd:g} V")
    return {net: level(net) for net in known}


def judge_states(flop, values, where):
    """{state name: leakage W}, read where every checked node of the state sits at its level."""
    power = {}
    for index, state in enumerate(STATES):
        check_levels(flop, index, values, where)
        leak = values.get(f"leak_{index}")
        if leak is None:
            raise CharError(f"{where}: no leakage printed for state {state.name}")
        if leak <= 0:
            raise CharError(f"{where}: state {flop.when(state)} gives leakage {leak:g} W")
        power[state.name] = leak
    return power


def settle_values(flop, start):
    """{name: value} of the operating point of every saved state, and where the run lies."""
    folder = flop.folder / "leakage"
    if folder.exists():
        shutil.rmtree(folder)
    expect = [f"{kind}_{index}" for kind in ("leak", "supply") for index in range(len(STATES))]
    try:
        values = spice.run(settle_deck(flop, start), name="leakage.sp", cell=flop.cell.name, corner=flop.corner.name,
                           folder=folder, expect=expect)
    except spice.SpiceError as error:
        raise CharError(str(error)) from None
    return values, f"{flop.label('leakage')}; see {folder}"


def settle(flop, start):
    return judge_states(flop, *settle_values(flop, start))


def leakage_states(flop):
    """[{when, value_pw}] of the two stored values with D equal to Q and the clock low."""
    return [{"when": flop.when(state), "value_pw": flop.power[state.name] * 1e12}
            for state in STATES if state.clock == 0 and state.data == state.stored]


# SWEEPS
# One input edge from one saved state over a grid of slews and loads, in one batch session.

@dataclass
class Sweep:
    flop: Flop
    pin: str
    input_edge: str
    start: State
    output: str | None  # the output whose edge is timed, or None where no output moves
    folder: Path
    slews: tuple = setup.SLEWS_NS
    loads: tuple = setup.LOADS_PF
    results: dict = field(default_factory=dict)
    runs: int = 0

    @property
    def cell(self):
        return self.flop.cell

    @property
    def corner(self):
        return self.flop.corner

    @property
    def end(self):
        """The state after the edge."""
        moved = 1 if self.input_edge == "rise" else 0
        if self.pin == self.flop.clock:
            stored = self.start.data if moved else self.start.stored
            return State(moved, self.start.data, stored)
        return State(self.start.clock, moved, self.start.stored)

    @property
    def output_edge(self):
        if self.output is None:
            return None
        before = self.flop.output_level(self.output, self.start.stored)
        after = self.flop.output_level(self.output, self.end.stored)
        if before == after:
            raise CharError(f"{self.label}: {self.output} does not change")
        return "rise" if after else "fall"

    @property
    def label(self):
        moved = f" to {self.output}" if self.output else ""
        return self.flop.label(f"{self.pin} {self.input_edge}{moved} from {self.start.name}")


def sweep_deck(sweep, points, attempt=0):
    flop, vdd = sweep.flop, sweep.flop.corner.vdd
    pin = sweep.pin.lower()
    low, high = (0, 1) if sweep.input_edge == "rise" else (1, 0)
    lines = [combinational._header(f"ixlib.char {sweep.label}", flop.corner, flop.netlist), _instance(flop),
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for name, level in flop.levels(sweep.start).items():
        if name == sweep.pin:
            lines.append(source(f"v{pin}", pin, ramp(setup.EDGE_NS, full(sweep.slews[0]), low, high), vdd))
        else:
            lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * level:g}")
    timed = sweep.output or flop.observed
    for output in flop.cell.outputs:
        if output == timed:
            lines.append(f"cload {output.lower()} 0 {sweep.loads[0]:g}p")
    lines.append(_ic_line(flop, sweep.start))

    steps = []
    for i, j in points:
        commands = [alter(f"v{pin}", ramp(setup.EDGE_NS, full(sweep.slews[i]), low, high), vdd),
                    f"alter cload = {sweep.loads[j] * 1e-12:.6g}"]
        steps.append((i, j, commands, combinational._stop(sweep, sweep.slews[i], sweep.loads[j], attempt)))
    lines += combinational.batch(pin, timed.lower(), steps)
    return "\n".join(lines) + "\n"


def judge_sweep_point(sweep, data, where):
    """(delay ns, slew ns, supply energy J, input charge over swing pF, end s), with no delay or slew
    where no output moves; None where the timed output has not settled to its new rail."""
    flop, vdd = sweep.flop, sweep.flop.corner.vdd
    if sweep.output is not None:
        return combinational.judge_point(sweep, data, where)
    time, vin, vout, iin, isupply = data.T
    stored = flop.output_level(flop.observed, sweep.end.stored)
    if np.max(np.abs(vout - stored * vdd)) > LEVEL_SHARE * vdd:
        raise CharError(f"{where}: {flop.observed} leaves {stored * vdd:g} V on an edge that must not move it")
    energy = measure.supply_energy(time, isupply, vdd)
    capacitance = measure.input_capacitance(time, iin, vdd)
    return None, None, energy, capacitance * 1e12, float(time[-1])


def run_sweep(sweep):
    return combinational.run_windows(sweep, lambda points, attempt: sweep_deck(sweep, points, attempt),
                                     judge_sweep_point)


def sweep_energy(sweep, figures, slew_ns, load_pf):
    """Supply energy of one point less leakage and, where the output rises, the load's CV2, in pJ."""
    middle = (setup.EDGE_NS + full(slew_ns) / 2) * 1e-9
    try:
        energy = figures[2] - measure.leakage_share(0.0, middle, figures[4], sweep.flop.power[sweep.start.name],
                                                    sweep.flop.power[sweep.end.name])
    except measure.MeasureError as error:
        raise CharError(f"{sweep.label}: {error}") from None
    except KeyError as missing:
        raise CharError(f"{sweep.label}: no leakage for state {missing}") from None
    if sweep.output_edge == "rise":
        energy -= load_pf * 1e-12 * sweep.flop.corner.vdd ** 2
    return energy * 1e12


def clock_sweeps(flop):
    """Clock-to-Q of every output and edge over the delay grid."""
    found = []
    for output in flop.cell.outputs:
        for edge in ("rise", "fall"):
            stored = 1 - flop.output_level(output, 1) if edge == "rise" else flop.output_level(output, 1)
            start = State(0, 1 - stored, stored)
            found.append(Sweep(flop, flop.clock, "rise", start, output,
                               flop.folder / f"{flop.clock}_{output}_{edge}"))
    return found


def passive_sweeps(flop):
    """Edges of the clock and of D that leave Q where it is, over the slews at the smallest load.

    The clock moves with D equal to Q, and D moves with the clock low and high.
    """
    found = []
    loads = (setup.LOADS_PF[0],)
    for stored in (0, 1):
        found.append(Sweep(flop, flop.clock, "rise", State(0, stored, stored), None,
                           flop.folder / f"{flop.clock}_rise_q{stored}", loads=loads))
        found.append(Sweep(flop, flop.clock, "fall", State(1, stored, stored), None,
                           flop.folder / f"{flop.clock}_fall_q{stored}", loads=loads))
    for clock in (0, 1):
        found.append(Sweep(flop, flop.data, "rise", State(clock, 0, 0), None,
                           flop.folder / f"{flop.data}_rise_clk{clock}", loads=loads))
        found.append(Sweep(flop, flop.data, "fall", State(clock, 1, 1), None,
                           flop.folder / f"{flop.data}_fall_clk{clock}", loads=loads))
    return found


# HELD PINS
# A pin that only keeps clear or preset inactive (RESET_B of a kit flop) gets a pin
# capacitance from one pulse to its active level and back, with Q at the value that
# clear or preset gives, so that nothing but the pin's own load moves.

HELD_SETTLE_NS = 2.0


def held_deck(flop, pin, stored):
    vdd = flop.corner.vdd
    start = State(0, stored, stored)
    level = flop.held[pin]
    slew = setup.SLEWS_NS[0]
    lines = [combinational._header(flop.label(f"{pin} capacitance"), flop.corner, flop.netlist), _instance(flop),
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for name, value in flop.levels(start).items():
        if name == pin:
            points = pulse(setup.EDGE_NS, full(slew), full(slew) + HELD_SETTLE_NS, level, 1 - level)
            lines.append(source(f"v{name.lower()}", name.lower(), points, vdd))
        else:
            lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * value:g}")
    lines.append(_ic_line(flop, start))
    stop = setup.EDGE_NS + 2 * (full(slew) + HELD_SETTLE_NS)
    middle = setup.EDGE_NS + full(slew) + HELD_SETTLE_NS
    lines += [".control", f"tran {setup.STEP_NS:g}n {stop:g}n 0 {setup.STEP_NS:g}n",
              f"meas tran first integ i(v{pin.lower()}) from=0 to={middle:g}n",
              f"meas tran second integ i(v{pin.lower()}) from={middle:g}n to={stop:g}n",
              f"meas tran q_end find v({flop.observed.lower()}) at={stop - setup.STEP_NS:g}n",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_capacitance(flop, pin):
    """{rise, fall} in pF of a held pin, from the charge its source delivers on each edge."""
    clear, preset = flop.cell.flop.clear, flop.cell.flop.preset
    active = {**flop.held, pin: 1 - flop.held[pin]}
    stored = 0 if clear is not None and function.evaluate(clear, {**active, flop.clock: 0, flop.data: 0}) else 1
    folder = flop.folder / f"{pin}_pulse"
    if folder.exists():
        shutil.rmtree(folder)
    try:
        values = spice.run(held_deck(flop, pin, stored), name="held.sp", cell=flop.cell.name, corner=flop.corner.name,
                           folder=folder, expect=["first", "second", "q_end"])
    except spice.SpiceError as error:
        raise CharError(str(error)) from None
    vdd = flop.corner.vdd
    wanted = flop.output_level(flop.observed, stored) * vdd
    if abs(values["q_end"] - wanted) > LEVEL_SHARE * vdd:
        raise CharError(f"{flop.label(f'{pin} capacitance')}: {flop.observed} ends at {values['q_end']:g} V, "
                        f"not at {wanted:g} V; see {folder}")
    first, second = (abs(values[name]) / vdd * 1e12 for name in ("first", "second"))
    return {"fall": first, "rise": second} if flop.held[pin] else {"rise": first, "fall": second}


# SEARCHES
# Each search runs in one ngspice session in pipe mode and finds the least value of
# setup, hold or pulse width at which Q still changes with at most a 10% push-out.

@dataclass
class Search:
    flop: Flop
    kind: str  # setup, hold or width
    edge: str  # D rise or fall for setup and hold; for width, the pulse: high or low
    stored: int  # Q before the clock edge
    point: tuple  # (D slew index, clock slew index), or (clock slew index,) for width
    window: tuple
    steps: int
    folder: Path
    reference: tuple = None  # (clock-to-Q ns, Q slew ns) of the timed output at this clock slew
    probes: list = field(default_factory=list)  # (value ns, Q at the end V, clock-to-Q ns or None, passed)
    value: float = None

    @property
    def data_slew(self):
        return CONSTRAINT_SLEWS_NS[self.point[0]] if self.kind != "width" else None

    @property
    def clock_slew(self):
        return CONSTRAINT_SLEWS_NS[self.point[-1]]

    @property
    def start(self):
        """The saved state the runs start from."""
        if self.kind == "width":
            return State(1 if self.edge == "low" else 0, 1 - self.stored, self.stored)
        if self.kind == "setup":
            return State(0, self.stored, self.stored)
        return State(0, 1 - self.stored, self.stored)

    @property
    def data_edge(self):
        """D's edge: in a setup run D moves to the new value, in a hold run it leaves it."""
        if self.kind == "width":
            return None
        new = 1 - self.stored
        return ("rise" if new else "fall") if self.kind == "setup" else ("fall" if new else "rise")

    @property
    def q_edge(self):
        return "rise" if self.flop.output_level(self.flop.observed, 1 - self.stored) else "fall"

    @property
    def label(self):
        if self.kind == "width":
            what = f"{self.edge} pulse width (Q {self.q_edge}), clock slew {self.clock_slew:g} ns"
        else:
            what = (f"{self.kind} for D {self.data_edge}, D slew {self.data_slew:g} ns, "
                    f"clock slew {self.clock_slew:g} ns")
        return self.flop.label(what)


def search_deck(search):
    flop, vdd = search.flop, search.flop.corner.vdd
    lines = [combinational._header(f"ixlib.char {search.label}", flop.corner, flop.netlist), _instance(flop),
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for name, level in flop.levels(search.start).items():
        if name in (flop.clock, flop.data):
            lines.append(source(f"v{name.lower()}", name.lower(), [(0, level)], vdd))
        else:
            lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * level:g}")
    lines.append(f"cload {flop.observed.lower()} 0 {CONSTRAINT_LOAD_PF:g}p")
    lines.append(_ic_line(flop, search.start))
    return "\n".join(lines) + "\n"


def waveforms(search, value):
    """(clock points, D points, time of the capturing clock edge's middle, stop), times in ns."""
    clock_full = full(search.clock_slew)
    start = search.start
    if search.kind == "width":
        if search.edge == "high":
            clock = pulse(setup.EDGE_NS, clock_full, value, 0, 1)
            capture = setup.EDGE_NS + clock_full / 2
        else:
            clock = pulse(setup.EDGE_NS, clock_full, value, 1, 0)
            capture = setup.EDGE_NS + clock_full / 2 + value
        data = [(0, start.data)]
    else:
        data_full = full(search.data_slew)
        offset = value if search.kind == "setup" else -value  # clock middle less D middle
        first = min(0.0, offset + data_full / 2 - clock_full / 2)
        data_start = setup.EDGE_NS - first
        capture = data_start + data_full / 2 + offset
        new = 1 - start.data
        data = ramp(data_start, data_full, start.data, new)
        clock = ramp(capture - clock_full / 2, clock_full, 0, 1)
    delay, slew = search.reference
    stop = capture + (1 + PUSH_OUT) * delay + 3 * slew + SETTLE_AFTER_NS
    return clock, data, capture, stop


def probe(search, session, value):
    """Run one probe and judge it: Q must reach its new rail and be no more than 10% late."""
    flop, vdd = search.flop, search.flop.corner.vdd
    clock, data, capture, stop = waveforms(search, value)
    observed = flop.observed.lower()
    commands = [alter(f"v{flop.clock.lower()}", clock, vdd), alter(f"v{flop.data.lower()}", data, vdd)]
    commands.append(f"tran {setup.STEP_NS:g}n {stop:.6g}n 0 {setup.STEP_NS:g}n")
    commands.append(f"let q_end = v({observed})[length(v({observed})) - 1]")
    commands.append("print q_end")
    final = session.command("\n".join(commands), expect=["q_end"])["q_end"]
    target = vdd * flop.output_level(flop.observed, 1 - search.stored)
    delay = None
    passed = abs(final - target) <= CAPTURE_SHARE * vdd
    if passed:
        crossing = f"{search.q_edge}=1"
        delay = session.command(f"meas tran clock_to_q trig v({flop.clock.lower()}) val={vdd / 2:g} rise=1 "
                                f"targ v({observed}) val={vdd / 2:g} {crossing}", expect=["clock_to_q"])["clock_to_q"]
        delay *= 1e9
        passed = delay <= (1 + PUSH_OUT) * search.reference[0]
    session.command("destroy all")
    search.probes.append((value, final, delay, passed))
    return passed


def bisect(search, run_probe):
    """The least passing value, to the window's width over 2**steps, from a window whose low end fails
    and whose high end passes."""
    low, high = search.window
    low_passes, high_passes = run_probe(low), run_probe(high)
    if low_passes or not high_passes:
        ends = f"{low:.4g} ns {'passes' if low_passes else 'fails'}, {high:.4g} ns {'passes' if high_passes else 'fails'}"
        raise SearchError(f"{search.label}: the ends do not bracket the answer ({ends}); see {search.folder}")
    for _ in range(search.steps):
        middle = (low + high) / 2
        if run_probe(middle):
            high = middle
        else:
            low = middle
    search.value = high
    return high


def run_search(search, session_factory=None):
    if search.folder.exists():
        shutil.rmtree(search.folder)
    factory = session_factory or (lambda deck: spice.Session(
        deck, name="search.sp", cell=search.flop.cell.name, corner=search.flop.corner.name, folder=search.folder))
    try:
        with factory(search_deck(search)) as session:
            bisect(search, lambda value: probe(search, session, value))
    except spice.SpiceError as error:
        raise CharError(f"{search.label}: {error}") from None
    finally:
        rows = [{"value_ns": value, "q_end_v": final, "clock_to_q_ns": delay, "passed": passed}
                for value, final, delay, passed in search.probes]
        search.folder.mkdir(parents=True, exist_ok=True)
        (search.folder / "probes.json").write_text(json.dumps(rows, indent=1) + "\n")
    return search


def neighbour_window(parent, point):
    """Window of a neighbour: the parent's result, widened by the slew change between the two points."""
    change = max(abs(CONSTRAINT_SLEWS_NS[a] - CONSTRAINT_SLEWS_NS[b]) for a, b in zip(parent.point, point))
    half = NEIGHBOUR_MARGIN_NS + NEIGHBOUR_SLEW_SHARE * change
    low = parent.value - half
    if parent.kind == "width":
        low = max(low, 0.0)
    return (low, parent.value + half)


def children(search):
    """Grid points that start from this search's result: the centre's neighbours on each axis, and the
    corners of a table from the points beside the centre on the D slew axis."""
    centre = (CENTRE,) * len(search.point)
    points = []
    if search.point == centre:
        for axis in range(len(centre)):
            for index in range(len(CONSTRAINT_SLEWS_NS)):
                if index != CENTRE:
                    point = list(centre)
                    point[axis] = index
                    points.append(tuple(point))
    elif len(search.point) == 2 and search.point[1] == CENTRE:
        points = [(search.point[0], index) for index in range(len(CONSTRAINT_SLEWS_NS)) if index != CENTRE]
    return points


def first_searches(flop, stored):
    """The centre search of every table whose runs time the output edge that leaves Q = stored."""
    found = []
    new = 1 - stored
    for kind, edge in (("setup", "rise" if new else "fall"), ("hold", "fall" if new else "rise"),
                       ("width", "high"), ("width", "low")):
        point = (CENTRE,) if kind == "width" else (CENTRE, CENTRE)
        found.append(Search(flop, kind, edge, stored, point, FIRST_WINDOW_NS[kind], FIRST_STEPS,
                            search_folder(flop, kind, edge, stored, point)))
    return found


def search_folder(flop, kind, edge, stored, point):
    return flop.folder / f"{kind}_{edge}_q{stored}_{'_'.join(str(index) for index in point)}"


def neighbour(search, point):
    return Search(search.flop, search.kind, search.edge, search.stored, point, neighbour_window(search, point),
                  NEIGHBOUR_STEPS, search_folder(search.flop, search.kind, search.edge, search.stored, point),
                  search.reference)


# PLAN
# Sessions depend on each other: the saved states come first, then their operating
# points, then the sweeps, then each table's centre search, then its neighbours.

class Plan:
    RUNS_BEFORE_SWEEPS = 2  # the clocked transient and the operating point

    def __init__(self, flop):
        self.flop = flop
        self.sweeps = []
        self.searches = []
        self.held_capacitance = {}

    def first(self):
        return [self.set_states]

    def set_states(self):
        self.flop.ic = set_states(self.flop)
        return [self.settle]

    def settle(self):
        self.flop.power = settle(self.flop, self.flop.ic)
        self.sweeps = clock_sweeps(self.flop) + passive_sweeps(self.flop)
        tasks = [lambda sweep=sweep: self.sweep(sweep) for sweep in self.sweeps]
        return tasks + [lambda pin=pin: self.held(pin) for pin in self.flop.held]

    def held(self, pin):
        self.held_capacitance[pin] = held_capacitance(self.flop, pin)
        return []

    def sweep(self, sweep):
        run_sweep(sweep)
        if sweep.output != self.flop.observed:
            return []
        return [lambda search=search: self.search(search) for search in first_searches(self.flop, sweep.start.stored)]

    def search(self, search):
        search.reference = self.reference(search)
        self.searches.append(search)
        run_search(search)
        return [lambda child=neighbour(search, point): self.search(child) for point in children(search)]

    def reference(self, search):
        """Clock-to-Q and Q slew at the search's clock slew and the constraint load."""
        edge = search.q_edge
        found = [sweep for sweep in self.sweeps if sweep.output == self.flop.observed and sweep.output_edge == edge]
        point = (setup.SLEWS_NS.index(search.clock_slew), setup.LOADS_PF.index(CONSTRAINT_LOAD_PF))
        if len(found) != 1 or point not in found[0].results:
            raise CharError(f"{search.label}: no clock-to-Q to judge push-out against")
        return tuple(found[0].results[point][:2])

    def assemble(self):
        runs = self.RUNS_BEFORE_SWEEPS + len(self.held_capacitance)
        return assemble(self.flop, self.sweeps, self.searches, runs, self.held_capacitance)


# RESULT

def worst(values):
    """The largest of the values, which is the one that every case meets."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise CharError("a table entry has no value from a search")
    return max(values)


def assemble(flop, sweeps, searches, runs=0, held_capacitance=None):
    cell, corner = flop.cell, flop.corner
    slews, loads = setup.SLEWS_NS, setup.LOADS_PF
    rows, columns = range(len(slews)), range(len(loads))
    arcs = []
    for output in cell.outputs:
        arc = {"pin": flop.clock, "output": output, "sense": "non_unate", "type": "rising_edge"}
        for edge in ("rise", "fall"):
            mine = [sweep for sweep in sweeps if sweep.output == output and sweep.output_edge == edge]
            if len(mine) != 1:
                raise CharError(f"{flop.label(f'{flop.clock}->{output}')}: {len(mine)} sweeps make {output} {edge}")
            sweep = mine[0]
            arc[edge] = {
                "delay_ns": [[sweep.results[(i, j)][0] for j in columns] for i in rows],
                "slew_ns": [[sweep.results[(i, j)][1] for j in columns] for i in rows],
                "energy_pj": [[sweep_energy(sweep, sweep.results[(i, j)], slews[i], loads[j]) for j in columns]
                              for i in rows],
                "side": [[flop.when(sweep.start)] * len(loads) for _ in rows],
            }
        arcs.append(arc)

    # PINS
    capacitance = {}
    passive = {}
    for pin in (flop.clock, flop.data):
        capacitance[pin] = {}
        passive[pin] = []
        for edge in ("rise", "fall"):
            mine = [sweep for sweep in sweeps if sweep.output is None and sweep.pin == pin and sweep.input_edge == edge]
            if not mine:
                raise CharError(f"{flop.label(pin)}: no run moves {pin} {edge}")
            capacitance[pin][edge] = worst(sweep.results[(0, 0)][3] for sweep in mine)
        conditions = {}
        for sweep in sweeps:
            if sweep.output is None and sweep.pin == pin:
                when = _passive_when(flop, sweep)
                conditions.setdefault(when, {})[sweep.input_edge] = [
                    sweep_energy(sweep, sweep.results[(i, 0)], sweep.slews[i], sweep.loads[0])
                    for i in range(len(sweep.slews))]
        for when, edges in conditions.items():
            if set(edges) != {"rise", "fall"}:
                raise CharError(f"{flop.label(pin)}: energy when {when} has no {({'rise', 'fall'} - set(edges)).pop()}")
            passive[pin].append({"when": when, "rise_pj": edges["rise"], "fall_pj": edges["fall"]})

    for pin in flop.held:
        if pin not in (held_capacitance or {}):
            raise CharError(f"{flop.label(pin)}: no capacitance for the held pin")
        capacitance[pin] = held_capacitance[pin]

    # CONSTRAINTS
    size = len(CONSTRAINT_SLEWS_NS)
    tables = {}
    for search in searches:
        if search.value is None:
            raise CharError(f"{search.label}: no result")
        if search.kind == "width":
            key = ("width", search.edge)
            tables.setdefault(key, {}).setdefault(search.point, []).append(search.value)
        else:
            key = (search.kind, search.data_edge)
            tables.setdefault(key, {})[search.point] = [search.value]
    constraints = []
    for kind in ("setup", "hold"):
        entry = {"pin": flop.data, "related": flop.clock, "type": f"{kind}_rising"}
        for edge in ("rise", "fall"):
            table = tables.get((kind, edge), {})
            missing = [(i, j) for i in range(size) for j in range(size) if (i, j) not in table]
            if missing:
                raise CharError(f"{flop.label(kind)}: D {edge} has no value at {missing[0]}")
            entry[edge] = [[worst(table[(i, j)]) for j in range(size)] for i in range(size)]
        constraints.append(entry)
    width = {"pin": flop.clock}
    for edge in ("high", "low"):
        table = tables.get(("width", edge), {})
        for index in range(size):
            if len(table.get((index,), [])) != 2:
                raise CharError(f"{flop.label('pulse width')}: {edge} at clock slew {CONSTRAINT_SLEWS_NS[index]:g} ns "
                                f"has {len(table.get((index,), []))} of 2 Q edges")
        width[edge] = [worst(table[(index,)]) for index in range(size)]

    return {
        **combinational.cell_head(cell, corner),
        "flop": {
            "clocked_on": flop.clock,
            "next_state": function.text(cell.flop.next_state),
            "clear": function.text(cell.flop.clear) if cell.flop.clear is not None else None,
            "preset": function.text(cell.flop.preset) if cell.flop.preset is not None else None,
            "held": dict(flop.held),
        },
        "slews_ns": list(slews),
        "loads_pf": list(loads),
        "arcs": arcs,
        "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS),
        "constraint_load_pf": CONSTRAINT_LOAD_PF,
        "constraints": constraints,
        "min_pulse_width": width,
        "passive_energy": passive,
        "capacitance_pf": capacitance,
        "leakage": leakage_states(flop),
        "runs": runs + sum(sweep.runs for sweep in sweeps) + sum(len(search.probes) for search in searches),
    }


def _passive_when(flop, sweep):
    """Condition of an edge that moves no output: a clock edge's D and Q, a D edge's clock level."""
    values = flop.levels(sweep.start)
    ordered = {name: values[name] for name in flop.cell.inputs if name != sweep.pin}
    if sweep.pin == flop.clock:
        ordered.update({output: flop.output_level(output, sweep.start.stored) for output in flop.cell.outputs})
    return function.condition(ordered)


def plan_for(cell, corner, netlist, ports, folder, root=ROOT):
    if not isinstance(cell.flop.next_state, str):
        raise CharError(f"{cell.name}: next_state {function.text(cell.flop.next_state)} is not one pin; "
                        f"only such flops are characterised")
    flop = Flop(cell, corner, Path(netlist), list(ports), Path(folder), checked_nodes(cell.name, root), cell.held())
    for pin in (flop.clock, flop.data):
        if pin not in cell.inputs:
            raise CharError(f"{cell.name}: the flop's {pin} is no input")
    return Plan(flop)
