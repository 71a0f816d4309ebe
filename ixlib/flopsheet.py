"""Datasheets of ixlib flip-flops beside the kit flop, from Liberty, LEF and ngspice transients."""

import datetime
import itertools
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from ixlib import ROOT, spice
from ixlib.char import function, setup
from ixlib.datasheet import (CORNERS, LOADS_PF, SLEW_NS, CAPACITANCE_SHARE, LEAKAGE_SHARE, TIMING_SHARE, Check,
                             DatasheetError, LibertyPins, _checks_table, _drawn_power, _header, _instance, _listed,
                             _nets, _name, _number, _table, _ns, _ff, _full, _pw, _runs_section, _side_sources,
                             _size_section, _title, area_checks, compared, judge, leakage_states, liberty_cell,
                             liberty_runs, prepare_runs, signal_pins, supply_pins, table_grid, table_point,
                             table_template, tree_state)

KIT_FLOP = "sg13g2_dfrbp_1"
CLOCK_ARC = "rising_edge"
CONSTRAINTS = {"setup": "setup_rising", "hold": "hold_rising"}
DATA_SLEW = "constrained_pin_transition"
CLOCK_SLEW = "related_pin_transition"
EDGES = {"rise": "rise_constraint", "fall": "fall_constraint"}
PULSE_LEVELS = {"high": "rise_constraint", "low": "fall_constraint"}

# Transient sequence, in ns
PERIOD_NS = 4.0
FIRST_EDGE_NS = 2.0
SETTLED_LEAD_NS = 1.5  # D moves this long before an edge that takes it as settled
LEVEL_BEFORE_NS = 0.1  # Q is read this long before the falling clock edge
HOLD_STATE_NS = 3.0  # a state set by the clock is held this long before its nodes are read
RAIL_SHARE = 0.1  # a node within this share of the supply of a rail is at that rail

# Setup probe: the characteriser's criterion and how far short the failing probe sits
PUSH_OUT = 0.10
SHORT_SHARE = 0.3
SHORT_FLOOR_NS = 0.01  # so that a setup near zero is still probed well short of it


# LIBERTY

@dataclass
class Register:
    state: str  # ff variables, IQ and IQN
    inverse: str
    clock: str
    data: str
    controls: list  # (clear or preset, pin, level at which it acts)

    @property
    def held(self):
        """{pin: level} that keeps every clear and preset inactive."""
        return {pin: 1 - level for _, pin, level in self.controls}


@dataclass
class Constraint:
    value: float  # ns
    data_slew: float = None  # ns, setup and hold only
    clock_slew: float = None


@dataclass
class Stored:
    when: str
    value: float  # pW
    level: int  # of the compared output
    vectors: list  # every {input: level} that the when allows, held pins included


@dataclass
class FlopFigures(LibertyPins):
    path: Path
    cell: str
    library: object
    area: float
    leakage: dict  # when: pW
    pins: list
    register: Register
    follows: dict  # output: True where it equals the stored state, False where it is its inverse
    groups: dict = field(default_factory=dict)  # pin name: pin group

    @property
    def output(self):
        """The first output that equals the stored state; its arcs are the ones compared."""
        found = [pin.name for pin in self.outputs if self.follows[pin.name]]
        if not found:
            raise DatasheetError(f"{self.path}: {self.cell} has no output that equals {self.register.state}")
        return found[0]

    def timing(self, pin, related, kind):
        where = f"{self.path}: {self.cell} {related}->{pin} {kind}"
        groups = [timing for timing in self.groups[pin].get_groups("timing")
                  if _name(timing["related_pin"]) == related and _name(timing["timing_type"]) == kind]
        if len(groups) != 1:
            raise DatasheetError(f"{where}: {len(groups)} timing groups")
        return groups[0]

    def table(self, pin, related, kind, name):
        where = f"{self.path}: {self.cell} {related}->{pin} {kind} {name}"
        groups = self.timing(pin, related, kind).get_groups(name)
        if len(groups) != 1:
            raise DatasheetError(f"{where}: {len(groups)} tables")
        return groups[0], where

    def point(self, table, slew, load):
        """Clock-to-output table of the compared output at one CLK slew and load."""
        group, where = self.table(self.output, self.register.clock, CLOCK_ARC, table)
        return table_point(self.library, group, slew, load, where)

    def constraint(self, kind, edge):
        """Setup or hold of a rising or falling D at the centre of its grid."""
        group, where = self.table(self.register.data, self.register.clock, CONSTRAINTS[kind], EDGES[edge])
        value, slews = central_point(self.library, group, where)
        if set(slews) != {DATA_SLEW, CLOCK_SLEW}:
            raise DatasheetError(f"{where}: needs both {DATA_SLEW} and {CLOCK_SLEW}, has {', '.join(slews)}")
        return Constraint(value, slews[DATA_SLEW], slews[CLOCK_SLEW])

    def pulse_width(self, level):
        """Least high or low pulse on the clock at the centre of its grid."""
        clock = self.register.clock
        group, where = self.table(clock, clock, "min_pulse_width", PULSE_LEVELS[level])
        value, slews = central_point(self.library, group, where)
        widths = set(slews.values())
        if len(widths) != 1:
            raise DatasheetError(f"{where}: two clock slews at its centre")
        return Constraint(value, clock_slew=widths.pop())


def _literal(text, where):
    """(pin, True) for 'PIN', (pin, False) for '!PIN'."""
    try:
        tree = function.parse(_name(text), where)
    except function.FunctionError as error:
        raise DatasheetError(str(error)) from None
    if isinstance(tree, str):
        return tree, True
    if tree[0] == "!" and isinstance(tree[1], str):
        return tree[1], False
    raise DatasheetError(f"{where}: '{_name(text)}' is not a single pin")


def register(group, where):
    if group.get_groups("latch") or group.get_groups("ff_bank") or group.get_groups("statetable"):
        raise DatasheetError(f"{where}: only a single ff group is read, not a latch, bank or state table")
    groups = group.get_groups("ff")
    if len(groups) != 1:
        raise DatasheetError(f"{where}: {len(groups)} ff groups")
    ff = groups[0]
    variables = [_name(arg) for arg in ff.args]
    if len(variables) != 2:
        raise DatasheetError(f"{where}: ff group names {len(variables)} variables")
    for key in ("next_state", "clocked_on"):
        if ff[key] is None:
            raise DatasheetError(f"{where}: ff group has no {key}")
    data, data_sense = _literal(ff["next_state"], f"{where} next_state")
    clock, clock_sense = _literal(ff["clocked_on"], f"{where} clocked_on")
    if not data_sense:
        raise DatasheetError(f"{where}: next_state is the inverse of {data}")
    if not clock_sense:
        raise DatasheetError(f"{where}: clocked on the falling edge of {clock}; the sheet takes rising-edge flops")
    controls = []
    for key in ("clear", "preset"):
        if ff[key] is not None:
            pin, sense = _literal(ff[key], f"{where} {key}")
            controls.append((key, pin, 1 if sense else 0))
    return Register(variables[0], variables[1], clock, data, controls)


def flop_figures(path, cell):
    path = Path(path)
    library, group = liberty_cell(path, cell)
    where = f"{path}: {cell}"
    flop = register(group, where)
    leakage = leakage_states(group, where)

    pins = supply_pins(group)
    follows, pin_groups = {}, {}
    for pin, pin_group in signal_pins(group, where):
        pins.append(pin)
        pin_groups[pin.name] = pin_group
        if pin.direction != "output":
            continue
        variable, sense = _literal(pin.function, f"{where} {pin.name} function")
        if variable not in (flop.state, flop.inverse):
            raise DatasheetError(f"{where}: output {pin.name} is '{pin.function}', not a state of the ff group")
        follows[pin.name] = sense == (variable == flop.state)
    inputs = {pin.name for pin in pins if pin.direction == "input"}
    for role, name in (("clock", flop.clock), ("data", flop.data)) + tuple(("held", pin) for pin in flop.held):
        if name not in inputs:
            raise DatasheetError(f"{where}: the ff group's {role} pin {name} is no input")
    if not follows:
        raise DatasheetError(f"{where}: no output pin")
    return FlopFigures(path, cell, library, _number(group["area"], f"{where} area"), leakage, pins, flop, follows,
                       pin_groups)


def is_flop(path, cell):
    """Whether the Liberty cell holds an ff group."""
    _, group = liberty_cell(path, cell)
    return bool(group.get_groups("ff"))


def central_point(library, table, where):
    """(value, {variable: index value}) at the middle entry of every axis of a constraint table."""
    template_name, variables = table_template(library, table, ("lu_table_template",), where)
    if not variables or not set(variables) <= {DATA_SLEW, CLOCK_SLEW} or len(set(variables)) != len(variables):
        raise DatasheetError(f"{where}: template {template_name} has variables {variables}, "
                             f"not {DATA_SLEW} and {CLOCK_SLEW}")
    axes, values = table_grid(table, len(variables), where)
    for variable, axis in zip(variables, axes):
        if len(axis) % 2 == 0:
            raise DatasheetError(f"{where}: {variable} has {len(axis)} points and so no central one")
    middle = [len(axis) // 2 for axis in axes]
    row, column = middle if len(middle) == 2 else (0, middle[0])
    slews = {variable: axis[index] for variable, axis, index in zip(variables, axes, middle)}
    return _number(values[row][column], where), slews


# STORED STATES

def stored_states(figures, output):
    """({level of output: [Stored]}, [when conditions left out because they need clear or preset active])."""
    flop = figures.register
    inputs = [pin.name for pin in figures.inputs]
    known = set(inputs) | set(figures.follows) | {flop.state, flop.inverse}
    found, excluded = {0: [], 1: []}, []
    for when, value in figures.leakage.items():
        where = f"{figures.path}: {figures.cell} leakage when {when}"
        try:
            tree = function.parse(when, where)
        except function.FunctionError as error:
            raise DatasheetError(str(error)) from None
        stray = function.names(tree) - known
        if stray:
            raise DatasheetError(f"{where}: {', '.join(sorted(stray))} is no pin or state")
        levels, vectors = set(), []
        for state in (0, 1):
            for bits in itertools.product((0, 1), repeat=len(inputs)):
                vector = dict(zip(inputs, bits))
                if any(vector[pin] != level for pin, level in flop.held.items()):
                    continue
                values = {**vector, flop.state: state, flop.inverse: 1 - state}
                values.update({name: state if same else 1 - state for name, same in figures.follows.items()})
                if function.evaluate(tree, values):
                    levels.add(values[output])
                    vectors.append(vector)
        if not levels:
            excluded.append(when)
        elif len(levels) > 1:
            raise DatasheetError(f"{where}: the condition does not fix {output}")
        else:
            level = levels.pop()
            found[level].append(Stored(when, value, level, vectors))
    for level, states in found.items():
        if not states:
            raise DatasheetError(f"{figures.path}: {figures.cell} has no leakage state with {output} at {level}")
    return found, excluded


def largest(states):
    """The stored state of the highest leakage."""
    if not states:
        raise DatasheetError("no leakage state to choose from")
    return max(states, key=lambda state: state.value)


def larger(first, second):
    return max(first, second)


def nearest(value, candidates):
    """The candidate closest to value."""
    if not candidates:
        raise DatasheetError("no second figure to compare with")
    return min(candidates, key=lambda candidate: abs(candidate - value))


# TRANSIENT SEQUENCES

@dataclass
class Capture:
    data: int  # level that D moves to for this clock edge
    lead: float = None  # ns from D's 50% point to the clock's; None: settled, SETTLED_LEAD_NS
    measured: bool = False
    probe: bool = False  # a capture that may fail, so its measures may too


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {level:g}" for time, level in points) + ")"


def edge_time(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def sequence(captures, clock_slew, data_slew, vdd, final_clock=0, final_data=None):
    """(clock points, data points, stop) of rising clock edges at FIRST_EDGE_NS + k PERIOD_NS, each falling
    half a period later, with D moving before each edge as the captures say. The clock ends at final_clock
    and D at final_data, after the last edge."""
    clock_full, data_full = _full(clock_slew), _full(data_slew)
    clock = [(0.0, 0.0)]
    for index in range(len(captures)):
        middle = edge_time(index)
        clock += [(middle - clock_full / 2, 0.0), (middle + clock_full / 2, vdd)]
        if index < len(captures) - 1 or final_clock == 0:
            fall = middle + PERIOD_NS / 2
            clock += [(fall - clock_full / 2, vdd), (fall + clock_full / 2, 0.0)]
    data = [(0.0, vdd * captures[0].data)]
    moves = [(edge_time(index) - (capture.lead if capture.lead is not None else SETTLED_LEAD_NS), capture.data,
              edge_time(index - 1) + PERIOD_NS / 4)
             for index, capture in enumerate(captures) if index and capture.data != captures[index - 1].data]
    last = edge_time(len(captures) - 1)
    if final_data is not None and final_data != captures[-1].data:
        moves.append((last + PERIOD_NS / 4, final_data, last))
    # Each move starts a quarter period after the edge before it, so that edge's hold is never in question.
    ended = 0.0
    for middle, value, earliest in moves:
        start = middle - data_full / 2
        if start <= max(ended, earliest):
            raise DatasheetError(f"D moves at {middle:g} ns, before its last move has ended or within a quarter "
                                 f"period of the clock edge before it")
        data += [(start, vdd * (1 - value)), (middle + data_full / 2, vdd * value)]
        ended = middle + data_full / 2
    stop = last + PERIOD_NS / 2 + (HOLD_STATE_NS if final_data is not None else 0.0)
    return clock, data, stop


def _q_edges(captures):
    """Edge of Q at each capture, from the level before it; the first capture sets the start state."""
    edges = [None]
    for before, capture in zip(captures, captures[1:]):
        edges.append(None if before.data == capture.data else ("rise" if capture.data else "fall"))
    return edges


def _sources(figures, vdd, clock_wave, data_wave):
    flop = figures.register
    lines = [f"vvdd vdd 0 {vdd:g}", f"v{flop.clock.lower()} {flop.clock.lower()} 0 {clock_wave}",
             f"v{flop.data.lower()} {flop.data.lower()} 0 {data_wave}"]
    return lines + _side_sources(flop.held, vdd)


def _cell(figures):
    return SimpleNamespace(name=figures.cell, inputs=[pin.name for pin in figures.inputs],
                           outputs=[pin.name for pin in figures.outputs])


def capture_deck(figures, ports, netlist, corner, captures, clock_slew, data_slew, load_pf):
    """Clock edges that capture D, each measured edge with its clock-to-Q delay, Q slew and the level of Q just
    before the clock falls (names delayK, slewK, levelK)."""
    if any(capture.measured and edge is None for capture, edge in zip(captures, _q_edges(captures))):
        raise DatasheetError("a measured capture must change Q")
    vdd = corner.vdd
    clock, data, stop = sequence(captures, clock_slew, data_slew, vdd)
    output = figures.output.lower()
    clock_net = figures.register.clock.lower()
    low, middle, high = setup.SLEW_LOW * vdd, setup.DELAY_SHARE * vdd, setup.SLEW_HIGH * vdd
    lines = _header(f"ixlib.datasheet clock-to-Q run of {figures.cell} at {corner.name}", corner, netlist)
    lines += [_instance("xdut", _cell(figures), ports, _nets(ports)), f"c{output} {output} 0 {load_pf:g}p"]
    lines += _sources(figures, vdd, _pwl(clock), _pwl(data))
    lines.append(f".tran 1p {stop:.6g}n 0 1p")
    for index, (capture, edge) in enumerate(zip(captures, _q_edges(captures))):
        time = edge_time(index)
        lines.append(f".meas tran level{index} find v({output}) at={time + PERIOD_NS / 2 - LEVEL_BEFORE_NS:.6g}n")
        if not capture.measured:
            continue
        after = time - PERIOD_NS / 4
        first, second = (low, high) if edge == "rise" else (high, low)
        lines += [f".meas tran delay{index} trig v({clock_net}) val={middle:g} rise={index + 1} "
                  f"targ v({output}) val={middle:g} td={after:.6g}n {edge}=1",
                  f".meas tran slew{index} trig v({output}) val={first:g} td={after:.6g}n {edge}=1 "
                  f"targ v({output}) val={second:g} td={after:.6g}n {edge}=1"]
    return "\n".join(lines + [".end"]) + "\n"


def run_captures(figures, ports, netlist, corner, folder, captures, clock_slew, data_slew, load_pf):
    """[{edge, captured, delay, slew: ns or None}] of each capture."""
    names, may_fail = [], []
    for index, capture in enumerate(captures):
        names.append(f"level{index}")
        if capture.measured:
            (may_fail if capture.probe else names).extend([f"delay{index}", f"slew{index}"])
    deck = capture_deck(figures, ports, netlist, corner, captures, clock_slew, data_slew, load_pf)
    values = spice.run(deck, name="capture.sp", cell=figures.cell, corner=corner.name, folder=folder, expect=names,
                       may_fail=may_fail)
    results = []
    for index, (capture, edge) in enumerate(zip(captures, _q_edges(captures))):
        captured = abs(values[f"level{index}"] - corner.vdd * capture.data) <= RAIL_SHARE * corner.vdd
        delay, slew = (values.get(f"delay{index}"), values.get(f"slew{index}")) if capture.measured else (None, None)
        results.append({"edge": edge, "captured": captured, "delay": delay * 1e9 if delay is not None else None,
                        "slew": slew * 1e9 if slew is not None else None})
        if not capture.probe and not captured:
            raise DatasheetError(f"{figures.cell}: Q is not {capture.data} after clock edge {index + 1} with D "
                                 f"settled; see {folder}")
    return results


def clock_to_q(figures, ports, netlist, corner, folder, slew_ns, load_pf):
    """{delay_rise, delay_fall, slew_rise, slew_fall: ns} of the compared output, D settled before each edge."""
    captures = [Capture(0), Capture(1, measured=True), Capture(0, measured=True)]
    results = run_captures(figures, ports, netlist, corner, folder, captures, slew_ns, slew_ns, load_pf)
    found = {}
    for result in results[1:]:
        found[f"delay_{result['edge']}"] = result["delay"]
        found[f"slew_{result['edge']}"] = result["slew"]
    return found


def setup_probe(figures, ports, netlist, corner, folder, edge, constraint, load_pf):
    """Push-out at the Liberty setup and short of it, for one edge of D: {reference, at, short: result}."""
    level = 1 if edge == "rise" else 0
    short = short_of(constraint.value)
    captures = [Capture(1 - level), Capture(level, measured=True), Capture(1 - level),
                Capture(level, constraint.value, measured=True, probe=True), Capture(1 - level),
                Capture(level, short, measured=True, probe=True)]
    results = run_captures(figures, ports, netlist, corner, folder, captures, constraint.clock_slew,
                           constraint.data_slew, load_pf)
    return {"reference": results[1], "at": results[3], "short": results[5], "short_ns": short}


def short_of(setup_ns):
    """D's lead of the probe that must fail: SHORT_SHARE of the setup later, and at least SHORT_FLOOR_NS."""
    return setup_ns - max(SHORT_SHARE * abs(setup_ns), SHORT_FLOOR_NS)


def push_out(result, reference):
    """Clock-to-Q push-out as a share of the reference, or None where Q did not take D."""
    if not result["captured"] or result["delay"] is None:
        return None
    return result["delay"] / reference["delay"] - 1


# LEAKAGE

def state_deck(figures, ports, netlist, corner, level, vector, nets):
    """A clock edge that stores level, the inputs then moved to vector and held; prints every net at the end."""
    flop = figures.register
    data = level if figures.follows[figures.output] else 1 - level
    captures = [Capture(1 - data), Capture(data)]
    clock, data_points, stop = sequence(captures, SLEW_NS, SLEW_NS, corner.vdd, final_clock=vector[flop.clock],
                                        final_data=vector[flop.data])
    lines = _header(f"ixlib.datasheet state of {figures.cell} at {corner.name}", corner, netlist)
    lines += [_instance("xdut", _cell(figures), ports, _nets(ports))]
    lines += _sources(figures, corner.vdd, _pwl(clock), _pwl(data_points))
    lines += [f".tran 1p {stop:.6g}n 0 10p", ".control", "run", "let last = length(time) - 1"]
    for index, net in enumerate(nets):
        lines += [f"let net{index} = v({net})[last]", f"print net{index}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def leakage_deck(figures, ports, netlist, corner, vector, start):
    """Operating point with the inputs at vector, every net steered to its level in start; prints the power
    drawn from every source in pW and every net."""
    vdd = corner.vdd
    lines = _header(f"ixlib.datasheet leakage of {figures.cell} at {corner.name}", corner, netlist)
    lines += [_instance("xdut", _cell(figures), ports, _nets(ports)), f"vvdd vdd 0 {vdd:g}"]
    lines += _side_sources(vector, vdd)
    lines.append(".nodeset " + " ".join(f"v({net})={value:.6g}" for net, value in start.items()))
    lines += [".control", "op", f"let leak = ({_drawn_power(vector, vdd)}) * 1e12", "print leak"]
    for index, net in enumerate(start):
        lines += [f"let net{index} = v({net})", f"print net{index}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def probe_nets(netlist, cell, ports):
    """Internal nets of the cell, without its ports."""
    from ixlib.study.qcrit import nets as cell_nets

    return sorted(cell_nets(netlist, cell) - {port.lower() for port in ports} - {"0", "gnd"})


def held_at_rail(start, end, vdd):
    """Nets at a rail in start that left it in end."""
    moved = []
    for net, before in start.items():
        for rail in (0.0, vdd):
            if abs(before - rail) <= RAIL_SHARE * vdd and abs(end[net] - rail) > RAIL_SHARE * vdd:
                moved.append(net)
    return moved


def run_leakage(figures, ports, netlist, corner, folder, stored):
    """[pW] of every input vector that the stored state's when allows, each from an operating point steered
    by a clocked transient and checked net by net."""
    names = [f"xdut.{net}" for net in probe_nets(netlist, figures.cell, ports)]
    outputs = [pin.name.lower() for pin in figures.outputs]
    nets = names + outputs
    found = []
    for index, vector in enumerate(stored.vectors):
        where = Path(folder) / f"{index}"
        values = spice.run(state_deck(figures, ports, netlist, corner, stored.level, vector, nets),
                           name="state.sp", cell=figures.cell, corner=corner.name, folder=where / "state",
                           expect=[f"net{number}" for number in range(len(nets))])
        start = {net: values[f"net{number}"] for number, net in enumerate(nets)}
        values = spice.run(leakage_deck(figures, ports, netlist, corner, vector, start), name="leakage.sp",
                           cell=figures.cell, corner=corner.name, folder=where / "op",
                           expect=["leak"] + [f"net{number}" for number in range(len(nets))])
        end = {net: values[f"net{number}"] for number, net in enumerate(nets)}
        for pin in figures.outputs:
            level = stored.level if figures.follows[pin.name] == figures.follows[figures.output] else 1 - stored.level
            if abs(end[pin.name.lower()] - corner.vdd * level) > RAIL_SHARE * corner.vdd:
                raise DatasheetError(f"{figures.cell}: {pin.name} is at {end[pin.name.lower()]:.3g} V in state "
                                     f"{stored.when}, not at {level}; see {where}")
        moved = held_at_rail(start, end, corner.vdd)
        if moved:
            raise DatasheetError(f"{figures.cell}: {', '.join(moved)} left its rail between the transient and the "
                                 f"operating point in state {stored.when}; see {where}")
        found.append(values["leak"])
    return found


# CAPACITANCE

def capacitance_deck(figures, ports, netlist, corner, slew_ns):
    """D rising and falling with the clock low; the charge into D over each edge."""
    flop = figures.register
    vdd = corner.vdd
    full = _full(slew_ns)
    points = [(0.0, 0.0), (1.0 - full / 2, 0.0), (1.0 + full / 2, vdd), (3.0 - full / 2, vdd), (3.0 + full / 2, 0.0)]
    lines = _header(f"ixlib.datasheet capacitance of {figures.cell} {flop.data} at {corner.name}", corner, netlist)
    lines += [_instance("xdut", _cell(figures), ports, _nets(ports))]
    lines += _sources(figures, vdd, "0", _pwl(points))
    data = flop.data.lower()
    lines += [".tran 1p 5n 0 1p", f".meas tran rise integ i(v{data}) from=0.5n to=2.5n",
              f".meas tran fall integ i(v{data}) from=2.5n to=4.5n", ".end"]
    return "\n".join(lines) + "\n"


def run_capacitance(figures, ports, netlist, corner, folder, slew_ns):
    """pF of D, from the mean charge of a rising and a falling edge over the supply."""
    values = spice.run(capacitance_deck(figures, ports, netlist, corner, slew_ns), name="capacitance.sp",
                       cell=figures.cell, corner=corner.name, folder=folder, expect=["rise", "fall"])
    return (abs(values["rise"]) + abs(values["fall"])) / 2 / corner.vdd * 1e12


# CROSS-CHECKS

@dataclass
class Probe:
    figure: str
    sheet: str
    second: str
    method: str
    limit: str
    passed: bool

    @property
    def failure(self):
        return f"{self.figure}: {self.sheet} in the datasheet, {self.second} by {self.method} (limit {self.limit})"

    @property
    def row(self):
        return [self.figure, self.sheet, self.second, self.method, self.limit]


def _percent(share):
    return "no capture" if share is None else f"push-out {share * 100:.1f}%"


def setup_check(cell, edge, constraint, probe, point):
    """Q takes D with at most PUSH_OUT at the setup, and not within it short of it."""
    at = push_out(probe["at"], probe["reference"])
    short = push_out(probe["short"], probe["reference"])
    return Probe(f"{cell} setup, D {_edge_name(edge)}, {point}", f"{constraint.value:.4g} ns",
                 f"{_percent(at)} at {constraint.value:.4g} ns, {_percent(short)} at {probe['short_ns']:.4g} ns",
                 f"ngspice transient, D at the setup and {SHORT_SHARE * 100:g}% or {SHORT_FLOOR_NS * 1e3:g} ps "
                 f"later, whichever is more",
                 f"push-out at most {PUSH_OUT * 100:g}% at the setup, above it or no capture short of it",
                 at is not None and at <= PUSH_OUT and (short is None or short > PUSH_OUT))


# TEXT

def _state_text(states):
    chosen = largest(states)
    return _pw(chosen.value) + (f" (largest of {len(states)})" if len(states) > 1 else "")


def _edge_name(edge):
    return "rising" if edge == "rise" else "falling"


def render(sheet):
    cell, kit_cell = sheet["cell"], sheet["kit"]
    ours, theirs = sheet["ours"], sheet["theirs"]
    typical = CORNERS[0]
    width, height, sites = sheet["size"]
    flop, kit_flop = ours[typical].register, theirs[typical].register
    output, kit_output = ours[typical].output, theirs[typical].output
    load = LOADS_PF[0]

    text = _title(sheet)

    # summary
    delay = [larger(ours[typical].point("cell_rise", SLEW_NS, load), ours[typical].point("cell_fall", SLEW_NS, load)),
             larger(theirs[typical].point("cell_rise", SLEW_NS, load),
                    theirs[typical].point("cell_fall", SLEW_NS, load))]
    summary = (f"{cell} is a flip-flop of ixlib that takes {flop.data} at the rising edge of {flop.clock}. "
               f"It has no reset. It is {sites} CoreSite sites ({width:g} um) wide on the {height:g} um row. "
               f"We compare it with {kit_cell} of the kit")
    summary += f", whose {_held_text(kit_flop)} in every run. " if kit_flop.controls else ". "
    summary += (f"Both flops are characterised by our own code from their extracted netlists, so the "
                f"{kit_cell} columns are not the figures of the kit's shipped Liberty. At {typical} the clock-to-Q "
                f"delay of {cell} into {load:g} pF (the larger of rise and fall) is {delay[0] / delay[1]:.2f} times "
                f"that of {kit_cell}, and its area is {ours[typical].area / theirs[typical].area:.2f} times.")
    text += [summary, "", "Internal energy is not given on this page. Each table names the runs it comes from, "
             "which are listed under Runs at the end.", ""]

    # function
    text += ["## Function", "",
             f"{output} takes the value of {flop.data} at the rising edge of {flop.clock} and holds it otherwise, "
             f"as the ff group of each Liberty cell gives with next_state {flop.data} and clocked_on {flop.clock} "
             f"(runs lib and kit-char)."]
    if kit_flop.controls:
        text[-1] += f" In {kit_cell}, {_controls_text(kit_flop, kit_output)}, so it is held inactive throughout."
    text += ["", _table([flop.clock, flop.data, f"{output} after"],
                        [["rising edge", 0, 0], ["rising edge", 1, 1], ["no rising edge", "any", output]]), ""]

    # pins
    text += ["## Pins", "",
             f"Capacitance is the Liberty pin capacitance at {typical} (runs lib and kit-char). In a function, "
             f"{flop.state} is the stored state and {flop.inverse} its inverse.", ""]
    rows = []
    kit_pins = {pin.name: pin for pin in theirs[typical].pins}
    pair = sheet["pins"]
    for pin in sorted(ours[typical].pins, key=lambda pin: pin.direction in ("power", "ground")):
        kit_pin = kit_pins.get(pair.get(pin.name, pin.name))
        kit_capacitance = kit_pin.capacitance if kit_pin is not None else None
        note = {flop.clock: "clock", flop.data: "data"}.get(pin.name, pin.function or "")
        rows.append([pin.name, pin.direction, _ff(pin.capacitance) if pin.capacitance is not None else "",
                     _ff(kit_capacitance) if kit_capacitance is not None else "", note])
    for pin in theirs[typical].pins:
        if pin.name in pair.values() or pin.name in {item.name for item in ours[typical].pins}:
            continue
        note = (f"held {_level_name(kit_flop.held[pin.name])}" if pin.name in kit_flop.held else pin.function or "")
        rows.append([pin.name, f"{pin.direction}, {kit_cell} only", "",
                     _ff(pin.capacitance) if pin.capacitance is not None else "", note])
    text += [_table(["Pin", "Direction", f"{cell} (fF)", f"{kit_cell} (fF)", "Function or use"], rows), ""]

    # size
    text += _size_section(sheet)

    # clock to Q
    text += ["## Clock to Q", "",
             f"Delay runs from 50% of the rising {flop.clock} to 50% of {output}, and slew is {output}'s 20% to 80% "
             f"time. Every figure is the Liberty value of the {CLOCK_ARC} arc at a {flop.clock} slew of "
             f"{SLEW_NS:g} ns (runs lib and kit-char).", ""]
    rows = []
    for corner in CORNERS:
        for load_pf in LOADS_PF:
            for edge in ("rise", "fall"):
                rows.append([corner, f"{load_pf:g}", edge,
                             _ns(ours[corner].point(f"cell_{edge}", SLEW_NS, load_pf)),
                             _ns(theirs[corner].point(f"cell_{edge}", SLEW_NS, load_pf)),
                             _ns(ours[corner].point(f"{edge}_transition", SLEW_NS, load_pf)),
                             _ns(theirs[corner].point(f"{edge}_transition", SLEW_NS, load_pf))])
    text += [_table(["Corner", "Load (pF)", output, f"Delay {cell} (ns)", f"Delay {kit_cell} (ns)",
                     f"Slew {cell} (ns)", f"Slew {kit_cell} (ns)"], rows), ""]

    # constraints
    point = sheet["constraint_point"]
    text += ["## Setup, hold and pulse width", "",
             f"Each figure is the Liberty constraint at the centre of its grid, which is a {flop.data} slew of "
             f"{point['data']:g} ns and a {flop.clock} slew of {point['clock']:g} ns for setup and hold, and a "
             f"{flop.clock} slew of {point['pulse']:g} ns for the pulse widths (runs lib and kit-char). Setup and "
             f"hold run from 50% of {flop.data} to 50% of the rising {flop.clock}, and the characteriser takes each "
             f"at a {PUSH_OUT * 100:g}% push-out of the clock-to-Q delay.", ""]
    rows = []
    for corner in CORNERS:
        for kind in CONSTRAINTS:
            for edge in EDGES:
                rows.append([corner, f"{kind.capitalize()}, {flop.data} {_edge_name(edge)}",
                             _ns(ours[corner].constraint(kind, edge).value),
                             _ns(theirs[corner].constraint(kind, edge).value)])
        for level in PULSE_LEVELS:
            rows.append([corner, f"Pulse width, {flop.clock} {level}", _ns(ours[corner].pulse_width(level).value),
                         _ns(theirs[corner].pulse_width(level).value)])
    text += [_table(["Corner", "Constraint", f"{cell} (ns)", f"{kit_cell} (ns)"], rows), ""]

    # leakage
    states = sheet["states"]
    leakage_text = "Leakage is the Liberty leakage_power of each stored state (runs lib and kit-char)."
    if any(len(found) > 1 for found in states_by_level(states)):
        leakage_text += (" Where a Liberty cell gives several input states with the same stored value, the table "
                         "gives the largest.")
    excluded = sheet["excluded"]
    if excluded:
        asserted = _listed([f"{pin} {_level_name(level)}" for _, pin, level in kit_flop.controls])
        leakage_text += (f" The state of {kit_cell} with {asserted} is left out." if len(excluded) == 1 else
                         f" The {len(excluded)} states of {kit_cell} with {asserted} are left out.")
    text += ["## Leakage", "", leakage_text, ""]
    rows = []
    for corner in CORNERS:
        for level in (0, 1):
            rows.append([corner, level, _state_text(states[(cell, corner)][level]),
                         _state_text(states[(kit_cell, corner)][level])])
    text += [_table(["Corner", f"Stored {output}", f"{cell} (pW)", f"{kit_cell} (pW)"], rows), ""]

    # cross-checks
    text += ["## Cross-checks", "",
             f"Each kind of figure above was compared at one point with a second method on the extracted netlists "
             f"at {typical} (run datasheet), and the datasheet is written only when all of them agree within the "
             f"limit. Clock-to-Q runs take {flop.data} settled {SETTLED_LEAD_NS:g} ns before the edge. Each leakage "
             f"state is set by a clock edge, then solved as an operating point steered to the levels the "
             f"transient left, and every output and every net at a rail must stay there. Hold and pulse width have "
             f"no probe here, and signoff's arcs check simulates those of {cell} again.", ""]
    text += [_checks_table(sheet["checks"]), ""]

    # runs
    text += _runs_section(sheet)
    return "\n".join(text)


def states_by_level(states):
    return [found for by_level in states.values() for found in by_level.values()]


def _level_name(level):
    return "high" if level else "low"


def _controls_text(flop, output):
    """'RESET_B clears Q while low', for every clear and preset."""
    verbs = {"clear": "clears", "preset": "sets"}
    return _listed([f"{pin} {verbs[kind]} {output} while {_level_name(level)}" for kind, pin, level in flop.controls])


def _held_text(flop):
    """'RESET_B is held high', for every clear and preset."""
    held = [f"{pin} is held {_level_name(1 - level)}" for _, pin, level in flop.controls]
    return _listed(held)


# BUILD

def pin_pairs(ours, theirs):
    """{our pin: kit pin} by role: clock, data and the compared output."""
    return {ours.register.clock: theirs.register.clock, ours.register.data: theirs.register.data,
            ours.output: theirs.output}


def build(cell, kit_cell, out, work, command, root=ROOT):
    root = Path(root)
    today = datetime.date.today().isoformat()

    # Liberty and LEF
    both = compared(cell, kit_cell, flop_figures, root)
    typical, ours, theirs = both.typical, both.ours, both.theirs
    for corner in CORNERS:
        if ours[corner].register.held:
            raise DatasheetError(f"{cell} has a clear or preset; the sheet takes flops without one")
    pins = pin_pairs(ours[typical.name], theirs[typical.name])

    # figures of both cells at both corners; a missing table stops here rather than in the text
    states = {}
    for name, figures in ((cell, ours), (kit_cell, theirs)):
        for corner in CORNERS:
            states[(name, corner)], excluded = stored_states(figures[corner], figures[corner].output)
            if name == kit_cell and corner == typical.name:
                kit_excluded = excluded
            elif excluded and name == cell:
                raise DatasheetError(f"{cell}: leakage states {', '.join(excluded)} cannot occur")
            for kind in CONSTRAINTS:
                for edge in EDGES:
                    figures[corner].constraint(kind, edge)
            for level in PULSE_LEVELS:
                figures[corner].pulse_width(level)
    points = {(figures.constraint(kind, edge).data_slew, figures.constraint(kind, edge).clock_slew)
              for figures in (ours[typical.name], theirs[typical.name]) for kind in CONSTRAINTS for edge in EDGES}
    pulses = {figures.pulse_width(level).clock_slew for figures in (ours[typical.name], theirs[typical.name])
              for level in PULSE_LEVELS}
    if len(points) != 1 or len(pulses) != 1:
        raise DatasheetError(f"{cell} and {kit_cell} have constraint grids with other centres: {sorted(points)}, "
                             f"pulse widths at {sorted(pulses)}")
    (data_slew, clock_slew), = points
    constraint_point = {"data": data_slew, "clock": clock_slew, "pulse": pulses.pop()}

    # ngspice runs
    work, netlists, ports = prepare_runs(work, (cell, kit_cell), root)
    point = f"{typical.name}, {SLEW_NS:g} ns, {LOADS_PF[0]:g} pF"
    checks = []
    try:
        for name, figures in ((cell, ours[typical.name]), (kit_cell, theirs[typical.name])):
            second = clock_to_q(figures, ports[name], netlists[name], typical, work / f"clock_{name}", SLEW_NS,
                                LOADS_PF[0])
            for edge in ("rise", "fall"):
                method = f"ngspice transient with .meas, {figures.register.data} settled"
                checks.append(Check(f"{name} {figures.output} {edge} delay, {point}", "ns",
                                    figures.point(f"cell_{edge}", SLEW_NS, LOADS_PF[0]), second[f"delay_{edge}"],
                                    method, TIMING_SHARE))
                checks.append(Check(f"{name} {figures.output} {edge} slew, {point}", "ns",
                                    figures.point(f"{edge}_transition", SLEW_NS, LOADS_PF[0]),
                                    second[f"slew_{edge}"], method, TIMING_SHARE))
        for name, figures in ((cell, ours[typical.name]), (kit_cell, theirs[typical.name])):
            at = (f"{typical.name}, {figures.register.data} {constraint_point['data']:g} ns, "
                  f"{figures.register.clock} {constraint_point['clock']:g} ns")
            for edge in EDGES:
                constraint = figures.constraint("setup", edge)
                probe = setup_probe(figures, ports[name], netlists[name], typical, work / f"setup_{name}_{edge}",
                                    edge, constraint, LOADS_PF[0])
                checks.append(setup_check(name, edge, constraint, probe, at))
        for name, figures in ((cell, ours[typical.name]), (kit_cell, theirs[typical.name])):
            data = figures.register.data
            second = run_capacitance(figures, ports[name], netlists[name], typical, work / f"capacitance_{name}",
                                     SLEW_NS)
            checks.append(Check(f"{name} {data} capacitance, {typical.name}", "fF", figures.capacitance(data) * 1e3,
                                second * 1e3, f"input charge of a transient of each edge over the supply, "
                                f"{figures.register.clock} low", CAPACITANCE_SHARE))
        for name, figures in ((cell, ours[typical.name]), (kit_cell, theirs[typical.name])):
            for level in (0, 1):
                stored = largest(states[(name, typical.name)][level])
                found = run_leakage(figures, ports[name], netlists[name], typical, work / f"leakage_{name}_{level}",
                                    stored)
                method = "operating point after a clocked transient"
                if len(found) > 1:
                    method += f", nearest of the {len(found)} input states the condition allows"
                checks.append(Check(f"{name} leakage, stored {figures.output} {level} ({stored.when}), "
                                    f"{typical.name}", "pW", stored.value, nearest(stored.value, found), method,
                                    LEAKAGE_SHARE))
    except spice.SpiceError as error:
        raise DatasheetError(str(error)) from None
    checks += area_checks(both)
    judge(checks)

    # text
    runs = liberty_runs(both, root) + [["datasheet", f"`{command}`", tree_state(root), today]]
    sheet = {"cell": cell, "kit": kit_cell, "ours": ours, "theirs": theirs, "size": both.size,
             "kit_size": both.kit_size, "pins": pins, "states": states, "excluded": kit_excluded,
             "constraint_point": constraint_point, "checks": checks, "runs": runs, "command": command}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.md"
    path.write_text(render(sheet))
    return path
