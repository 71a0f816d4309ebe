"""Datasheets of ixlib cells beside a kit cell and, on request, a second ixlib cell, from Liberty, LEF, the
Schmitt benches and ngspice sweeps."""

import argparse
import csv
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import ixlib
from ixlib import ROOT, kit, liberty, spice
from ixlib.char import function, setup

COMMAND = "python -m ixlib.datasheet"
KIT_CELL = "sg13g2_inv_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")  # the first is the typical corner of the plot and cross-checks
SLEW_NS = 0.0966
LOADS_PF = (0.0234, 0.0648)
SITE_UM = 0.48
SWEEP_STEP_V = 1e-4

OUR_LIBERTY = "lib/ixlib_{corner}.lib"
KIT_LIBERTY = "build/study/lib/kit_{corner}.lib"
OUR_LEF = "lef/ixlib.lef"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
EXTRACTED = "build/extracted/{cell}.spice"
CONFIG = "signoff/ixlib.toml"
SPEC_VALUES = "build/signoff/ixlib/spec/values.csv"

# SCHMITT BENCHES
# ixst_inv_1 shares its bench with other cells, so its own figure is read from what signoff sim prints.
# The stmaj bench holds ixstmaj3_1 alone, so its spec row is the cell's figure, read from the last sign-off run.
BENCH = "stinv"
BENCH_DECK = "benches/stinv.sp"
STINV_CELLS = ("ixst_inv_1",)
SPEC_ROWS = {"ixstmaj3_1": "stmaj_hysteresis"}

# Liberty units the tables below are written in; internal energy is in voltage times load units, pJ
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
LOAD_UNIT = [1.0, "pf"]
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"

# Cross-check limits: relative share, or an absolute floor in the figure's own unit
TIMING_SHARE = 0.03
CAPACITANCE_SHARE = 0.03
ENERGY_SHARE = 0.05
LEAKAGE_SHARE = 0.02
HYSTERESIS_V = 0.001
AREA_UM2 = 0.001


class DatasheetError(ValueError):
    pass


# LIBERTY

@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None  # pF, inputs only
    function: str = None  # outputs only


class LibertyPins:
    """Pin look-ups of the figures of a Liberty cell, which hold its path, cell and pins."""

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    def capacitance(self, name):
        found = [pin.capacitance for pin in self.inputs if pin.name == name]
        if not found:
            raise DatasheetError(f"{self.path}: {self.cell} has no input {name}")
        return found[0]


@dataclass
class CellFigures(LibertyPins):
    path: Path
    cell: str
    library: object
    area: float
    leakage_mean: float
    leakage: dict  # when: pW
    pins: list
    arcs: dict = field(default_factory=dict)  # (related pin, output): timing group
    powers: dict = field(default_factory=dict)  # (related pin, output): internal_power group

    def timing(self, related, output, table):
        where = f"{self.path}: {self.cell} {related}->{output}"
        timing = self.arcs.get((related, output))
        if timing is None:
            raise DatasheetError(f"{where}: no timing arc")
        groups = timing.get_groups(table)
        if len(groups) != 1:
            raise DatasheetError(f"{where}: {len(groups)} {table} tables")
        return groups[0]

    def point(self, related, output, table, slew, load):
        group = self.timing(related, output, table)
        return table_point(self.library, group, slew, load, f"{self.path}: {self.cell} {related}->{output} {table}")

    def energy(self, related, output, edge, slew, load):
        """Internal energy of an output edge, in pJ."""
        where = f"{self.path}: {self.cell} {related}->{output} {edge}_power"
        power = self.powers.get((related, output))
        if power is None:
            raise DatasheetError(f"{where}: no internal_power group")
        groups = power.get_groups(f"{edge}_power")
        if len(groups) != 1:
            raise DatasheetError(f"{where}: {len(groups)} tables")
        return table_point(self.library, groups[0], slew, load, where)


def _name(value):
    return str(value).strip().strip('"')


def _number(value, where):
    try:
        number = float(_name(value))
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{value}' is not a number") from None
    if not math.isfinite(number):
        raise DatasheetError(f"{where}: '{value}' is not a finite number")
    return number


def read_liberty(path):
    path = Path(path)
    library = liberty.parse(path, DatasheetError)
    for key, unit in UNITS.items():
        if _name(library[key]) != unit:
            raise DatasheetError(f"{path}: {key} is {library[key]}, not {unit}")
    load_unit = library.get_attributes("capacitive_load_unit")
    if len(load_unit) != 1 or [float(load_unit[0][0]), str(load_unit[0][1]).lower()] != LOAD_UNIT:
        raise DatasheetError(f"{path}: capacitive_load_unit is {load_unit}, not (1,pf)")
    return library


def _axis(group, name, where):
    try:
        return [float(value) for value in group.get_array(name).ravel()]
    except Exception as error:
        raise DatasheetError(f"{where}: cannot read {name} ({type(error).__name__}: {error})") from None


def table_template(library, table, kinds, where):
    """(name, [variable of each axis]) of the table's template, the one group of those kinds with its name."""
    template_name = _name(table.args[0]) if table.args else ""
    templates = [group for kind in kinds for group in library.get_groups(kind)
                 if _name(group.args[0]) == template_name]
    if len(templates) != 1:
        raise DatasheetError(f"{where}: {len(templates)} table templates named '{template_name}'")
    variables = [_name(templates[0][f"variable_{index}"]) for index in (1, 2)
                 if templates[0][f"variable_{index}"] is not None]
    return template_name, variables


def table_grid(table, count, where):
    """([index values of each of the count axes], values) of a table; a table of one axis holds one row."""
    axes = [_axis(table, f"index_{index + 1}", where) for index in range(count)]
    try:
        values = table.get_array("values")
    except Exception as error:
        raise DatasheetError(f"{where}: cannot read values ({type(error).__name__}: {error})") from None
    shape = (len(axes[0]), len(axes[1])) if count == 2 else (1, len(axes[0]))
    if values.shape != shape:
        raise DatasheetError(f"{where}: values are {'x'.join(map(str, values.shape))}, "
                             f"the indices {'x'.join(str(len(axis)) for axis in axes)}")
    return axes, values


def table_point(library, table, slew, load, where):
    """The table's value at one input slew and one load, both of which must be on its grid."""
    template_name, variables = table_template(library, table, ("lu_table_template", "power_lut_template"), where)
    if LOAD_VARIABLE not in variables or not set(variables) - {LOAD_VARIABLE} <= set(SLEW_VARIABLES) \
            or len(set(variables)) != 2:
        raise DatasheetError(f"{where}: template {template_name} has variables {variables}, "
                             f"not an input slew and {LOAD_VARIABLE}")
    (first, second), values = table_grid(table, 2, where)

    wanted = (slew, load) if variables[0] in SLEW_VARIABLES else (load, slew)
    position = []
    for axis, value, variable in zip((first, second), wanted, variables):
        matches = [index for index, entry in enumerate(axis) if abs(entry - value) <= 1e-9 * max(1.0, abs(value))]
        if len(matches) != 1:
            raise DatasheetError(f"{where}: {variable} {value:g} is not on the grid "
                                 f"({', '.join(f'{entry:g}' for entry in axis)})")
        position.append(matches[0])
    return _number(values[position[0]][position[1]], where)


def liberty_cell(path, cell):
    """(library, cell group) of the one cell of that name in a Liberty file."""
    path = Path(path)
    library = read_liberty(path)
    groups = [group for group in library.get_groups("cell") if _name(group.args[0]) == cell]
    if len(groups) != 1:
        raise DatasheetError(f"{path}: {len(groups)} cells named {cell}")
    return library, groups[0]


def leakage_states(group, where):
    """{when: pW} of every leakage_power state of a Liberty cell."""
    leakage = {}
    for state in group.get_groups("leakage_power"):
        when = _name(state["when"]) if state["when"] is not None else ""
        if not when or when in leakage:
            raise DatasheetError(f"{where}: leakage_power with {'a repeated' if when else 'no'} when '{when}'")
        leakage[when] = _number(state["value"], f"{where} leakage when {when}")
    if not leakage:
        raise DatasheetError(f"{where}: no leakage_power states")
    return leakage


def supply_pins(group):
    return [Pin(_name(pg_pin.args[0]), _name(pg_pin["pg_type"]).replace("primary_", ""))
            for pg_pin in group.get_groups("pg_pin")]


def signal_pins(group, where):
    """(Pin, pin group) of each input and output of a Liberty cell, in the order of the file."""
    for pin_group in group.get_groups("pin"):
        name = _name(pin_group.args[0])
        direction = _name(pin_group["direction"])
        pin = Pin(name, direction)
        if direction == "input":
            pin.capacitance = _number(pin_group["capacitance"], f"{where} pin {name} capacitance")
        elif direction == "output":
            if pin_group["function"] is None:
                raise DatasheetError(f"{where}: output {name} has no function")
            pin.function = _name(pin_group["function"])
        else:
            raise DatasheetError(f"{where}: pin {name} has direction '{direction}'")
        yield pin, pin_group


def cell_figures(path, cell):
    path = Path(path)
    library, group = liberty_cell(path, cell)
    where = f"{path}: {cell}"
    leakage = leakage_states(group, where)

    pins = supply_pins(group)
    arcs, powers = {}, {}
    for pin, pin_group in signal_pins(group, where):
        pins.append(pin)
        if pin.direction != "output":
            continue
        for timing in pin_group.get_groups("timing"):
            related = _name(timing["related_pin"])
            if (related, pin.name) in arcs:
                raise DatasheetError(f"{where}: two timing groups from {related} to {pin.name}")
            arcs[(related, pin.name)] = timing
        for power in pin_group.get_groups("internal_power"):
            related = _name(power["related_pin"])
            if (related, pin.name) in powers:
                raise DatasheetError(f"{where}: two internal_power groups from {related} to {pin.name}")
            powers[(related, pin.name)] = power
    figures = CellFigures(path, cell, library, _number(group["area"], f"{where} area"),
                          _number(group["cell_leakage_power"], f"{where} cell_leakage_power"), leakage, pins, arcs,
                          powers)
    if not figures.inputs or not figures.outputs:
        raise DatasheetError(f"{where}: needs an input and an output pin")
    return figures


def logic(figures):
    """The cell's function as ixlib.char reads it, from the Liberty pins."""
    outputs = {pin.name: function.parse(pin.function, f"{figures.path}: {figures.cell}/{pin.name}")
               for pin in figures.outputs}
    return function.Cell(figures.cell, [pin.name for pin in figures.inputs], outputs)


def counterparts(ours, theirs, what, kit_cell):
    """{ours: theirs} that pairs each entry with the kit cell's entry of the same name, or with its only one."""
    theirs = list(theirs)
    found = {}
    for name in ours:
        if name in theirs:
            found[name] = name
        elif len(theirs) == 1:
            found[name] = theirs[0]
        else:
            raise DatasheetError(f"{kit_cell} has no {what} {name} and more than one other to stand for it")
    return found


# LEF

def lef_width(path, macro):
    """(width um, height um, width in CoreSite sites) of a LEF macro."""
    try:
        sizes = liberty.lef_sizes([path])
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    if macro not in sizes:
        raise DatasheetError(f"{path}: no MACRO {macro} with a SIZE")
    width, height = sizes[macro]
    sites = round(width / SITE_UM)
    if sites < 1 or abs(sites * SITE_UM - width) > 1e-6:
        raise DatasheetError(f"{path}: {macro} is {width:g} um wide, no whole number of {SITE_UM:g} um sites")
    return width, height, sites


# SCHMITT BENCH

def bench_instances(text, cell):
    """Names of the bench's instances of the cell, without their leading x."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1] == cell:
            found.append(words[0][1:].lower())
    return found


def signoff_figures(text, bench, corners):
    """{corner: {figure: value}} from the lines `BENCH CORNER: name=value, ...` that signoff sim prints."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"{re.escape(bench)} (\S+): (.*)", line.strip())
        if not match or match[1] not in corners:
            continue
        if match[1] in found:
            raise DatasheetError(f"signoff sim printed {bench} at {match[1]} twice")
        figures = {}
        for item in match[2].split(","):
            name, equals, value = item.strip().partition("=")
            if not equals or not re.fullmatch(r"\w+", name):
                raise DatasheetError(f"signoff sim: cannot read '{item.strip()}' in '{line.strip()}'")
            figures[name.lower()] = _number(value, f"signoff sim {bench} {match[1]} {name}")
        found[match[1]] = figures
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"signoff sim printed no {bench} figures at {', '.join(missing)}")
    return found


def cell_hysteresis(figures, instances, corner, cell):
    """Least hysteresis over the cell's instances in the bench, in V."""
    if not instances:
        raise DatasheetError(f"{BENCH_DECK} holds no instance of {cell}")
    names = [f"hysteresis_{instance}" for instance in instances]
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"signoff sim printed no {', '.join(missing)} at {corner}")
    return min(figures[name] for name in names)


def spec_hysteresis(path, row, corners):
    """{corner: V} of one spec row in the values.csv of a sign-off run, measured on the extracted netlists."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no spec values; run make signoff")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {"row", "where", "value", "unit", "netlist"}
        if not columns <= set(reader.fieldnames or ()):
            raise DatasheetError(f"{path}: header {reader.fieldnames} lacks {', '.join(sorted(columns))}")
        found = {}
        for line in reader:
            if line["row"] != row or line["where"] not in corners:
                continue
            where = f"{path}: {row} at {line['where']}"
            if line["where"] in found:
                raise DatasheetError(f"{where}: given twice")
            if line["unit"] != "V" or line["netlist"] != "layout":
                raise DatasheetError(f"{where}: in '{line['unit']}' on the '{line['netlist']}' netlist, "
                                     f"not in V on the layout")
            found[line["where"]] = _number(line["value"], where)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"{path}: no {row} at {', '.join(missing)}; run make signoff with its bench")
    return found


def run_bench(cell, folder, root=ROOT):
    """Hysteresis of the cell at every corner, in V, and the command that measured it."""
    program = shutil.which("signoff")
    if program is None:
        raise DatasheetError("signoff not found")
    deck = Path(root) / BENCH_DECK
    if not deck.is_file():
        raise DatasheetError(f"{deck}: bench not found")
    instances = bench_instances(deck.read_text(), cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "-j", "1",
               "--out", os.path.relpath(folder / BENCH, root)]
    process = subprocess.run([program] + command[1:], cwd=root, env=kit.environment(), text=True,
                             capture_output=True, stdin=subprocess.DEVNULL)
    (folder / f"{BENCH}.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} exited with {process.returncode}; see {folder / f'{BENCH}.log'}")
    figures = signoff_figures(process.stdout, BENCH, CORNERS)
    return {corner: cell_hysteresis(figures[corner], instances, corner, cell) for corner in CORNERS}, command


# NGSPICE RUNS

def _header(title, corner, netlist):
    return [f"* {title}", f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp:g}",
            f'.include "{Path(netlist).resolve()}"']


def _instance(name, logic_cell, ports, nets):
    pins = list(logic_cell.inputs) + list(logic_cell.outputs) + ["VDD", "VSS"]
    stray = [port for port in ports if port not in pins]
    if stray:
        raise DatasheetError(f"{logic_cell.name}: port {', '.join(stray)} of the netlist is no Liberty pin")
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise DatasheetError(f"{logic_cell.name}: pin {', '.join(missing)} is missing from the netlist")
    return f"{name} {' '.join(nets[port] for port in ports)} {logic_cell.name}"


def sensitised(logic_cell):
    """[(pin, output, side state, output falls as the pin rises)] of every input of the first output,
    in each side state that sensitises it."""
    output = next(iter(logic_cell.outputs))
    found = []
    for pin in logic_cell.inputs:
        for side in logic_cell.side_states(pin, output):
            found.append((pin, output, side, logic_cell.value(output, {**side, pin: 1}) == 0))
    if not found:
        raise DatasheetError(f"{logic_cell.name}: {output} depends on no input")
    return found


def swept_input(logic_cell):
    """The first input of sensitised(), in its first side state."""
    return sensitised(logic_cell)[0]


def _nets(ports, suffix=""):
    nets = {name: f"{name.lower()}{suffix}" for name in ports}
    nets.update(VDD=f"vdd{suffix}", VSS="0")
    return nets


def _side_sources(side, vdd, suffix=""):
    return [f"v{name.lower()}{suffix} {name.lower()}{suffix} 0 {vdd * value:g}" for name, value in side.items()]


def _drawn_power(side, vdd, suffix=""):
    """ngspice expression of the power drawn from the supply and from the sources of _side_sources()."""
    return f"-{vdd:g}*i(vvdd{suffix})" + "".join(f" - {vdd * value:g}*i(v{name.lower()}{suffix})"
                                                 for name, value in side.items())


def _full(slew_ns):
    """Whole ramp of an edge of that 20% to 80% slew."""
    return slew_ns / (setup.SLEW_HIGH - setup.SLEW_LOW)


def sweep_deck(logic_cell, ports, netlist, corner, sweep=None):
    pin, output, side, inverting = sweep or swept_input(logic_cell)
    vdd = corner.vdd
    nets = _nets(ports)
    lines = _header(f"ixlib.datasheet transfer curve of {logic_cell.name} at {corner.name}", corner, netlist)
    lines += [_instance("xdut", logic_cell, ports, nets), f"vvdd vdd 0 {vdd:g}", f"vin {pin.lower()} 0 0"]
    lines += _side_sources(side, vdd)
    falling, rising = ("fall", "rise") if inverting else ("rise", "fall")
    out = output.lower()
    # Each dc point starts from the last one, so each sweep stays on its own branch of the hysteresis.
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vin 0 {vdd:g} {SWEEP_STEP_V:g}",
              f"meas dc vup find v({pin.lower()}) when v({out})={vdd / 2:g} {falling}=1",
              f"wrdata up.txt v({out})",
              f"dc vin {vdd:g} 0 -{SWEEP_STEP_V:g}",
              f"meas dc vdn find v({pin.lower()}) when v({out})={vdd / 2:g} {rising}=1",
              f"wrdata down.txt v({out})",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: ngspice wrote no sweep")
    lines = path.read_text().splitlines()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DatasheetError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
        raise DatasheetError(f"{path}: expected rows of input and output voltage")
    return data


@dataclass
class Sweep:
    cell: str
    corner: str
    pin: str
    output: str
    up: object  # rows of input and output voltage
    down: object
    vup: float
    vdn: float

    @property
    def hysteresis(self):
        return self.vup - self.vdn


def run_sweep(logic_cell, ports, netlist, corner, folder, sweep=None):
    sweep = sweep or swept_input(logic_cell)
    pin, output, _, _ = sweep
    values = spice.run(sweep_deck(logic_cell, ports, netlist, corner, sweep), name="sweep.sp", cell=logic_cell.name,
                       corner=corner.name, folder=folder, expect=["vup", "vdn"])
    return Sweep(logic_cell.name, corner.name, pin, output, read_sweep(Path(folder) / "up.txt"),
                 read_sweep(Path(folder) / "down.txt"), values["vup"], values["vdn"])


def least_hysteresis(sweeps):
    """The sweep with the least hysteresis."""
    if not sweeps:
        raise DatasheetError("no sweep to choose from")
    return min(sweeps, key=lambda sweep: sweep.hysteresis)


def _output_edge(input_edge, inverting):
    return {"rise": "fall", "fall": "rise"}[input_edge] if inverting else input_edge


def transient_times(slew_ns, load_pf):
    """(input ramp, edge start, stop) of a second timing run, in ns."""
    full = _full(slew_ns)
    start = 0.5
    return full, start, start + full + 4.0 + 80.0 * load_pf


def transient_deck(logic_cell, ports, netlist, corner, slew_ns, load_pf, sweep=None, input_edge="rise"):
    """One input edge at one table point from the operating point, measured with ngspice's own .meas:
    delay, output slew, and the charge of the input source and of the supply over the run."""
    pin, output, side, inverting = sweep or swept_input(logic_cell)
    vdd = corner.vdd
    full, start, stop = transient_times(slew_ns, load_pf)
    before, after = (0, vdd) if input_edge == "rise" else (vdd, 0)
    output_edge = _output_edge(input_edge, inverting)
    points = [0, before, start, before, start + full, after, stop, after]
    wave = " ".join(f"{value:.6g}n" if index % 2 == 0 else f"{value:g}" for index, value in enumerate(points))
    nets = _nets(ports)
    low, middle, high = setup.SLEW_LOW * vdd, setup.DELAY_SHARE * vdd, setup.SLEW_HIGH * vdd
    first, second = (low, high) if output_edge == "rise" else (high, low)
    a, y = pin.lower(), output.lower()
    lines = _header(f"ixlib.datasheet second timing run of {logic_cell.name} at {corner.name}", corner, netlist)
    lines += [_instance("xdut", logic_cell, ports, nets), f"vvdd vdd 0 {vdd:g}", f"vin {a} 0 pwl({wave})",
              f"cload {y} 0 {load_pf:g}p"]
    lines += _side_sources(side, vdd)
    lines += [f".tran 1p {stop:.6g}n 0 1p",
              f".meas tran delay trig v({a}) val={middle:g} {input_edge}=1 targ v({y}) val={middle:g} {output_edge}=1",
              f".meas tran slew trig v({y}) val={first:g} {output_edge}=1 targ v({y}) val={second:g} {output_edge}=1",
              f".meas tran charge integ i(vin) from=0 to={stop:.6g}n",
              f".meas tran supply integ i(vvdd) from=0 to={stop:.6g}n",
              ".end"]
    return "\n".join(lines) + "\n"


def run_transient(logic_cell, ports, netlist, corner, folder, slew_ns, load_pf, sweep=None, input_edge="rise"):
    """{delay, slew: ns of the output edge, charge, supply: C into the input source and into the supply's
    positive terminal over the run}."""
    names = ["delay", "slew", "charge", "supply"]
    values = spice.run(transient_deck(logic_cell, ports, netlist, corner, slew_ns, load_pf, sweep, input_edge),
                       name="transient.sp", cell=logic_cell.name, corner=corner.name, folder=folder, expect=names)
    return {"delay": values["delay"] * 1e9, "slew": values["slew"] * 1e9, "charge": values["charge"],
            "supply": values["supply"]}


def edge_energy(supply_charge, vdd, load_pf, output_edge, stop, middle, power_before_pw, power_after_pw):
    """Internal energy of one output edge, in pJ: the supply's energy over the run less leakage, the start
    state's up to the middle of the input edge and the end state's after it, and on a rising output the
    load's CV2. Times are in ns from the start of the run."""
    leak = (power_before_pw * middle + power_after_pw * (stop - middle)) * 1e-21
    energy = -vdd * supply_charge - leak
    if output_edge == "rise":
        energy -= load_pf * 1e-12 * vdd ** 2
    return energy * 1e12


def second_method(logic_cell, ports, netlist, corner, folder, slew_ns, load_pf, leakage_pw):
    """Delay, slew and energy of each output edge of the first input, from the side state with the larger
    delay, as the characteriser keeps them, and its input capacitance from the larger charge of each input
    edge: {pin, output, delay_rise, ..., energy_rise, energy_fall: pJ, capacitance: pF}."""
    vdd = corner.vdd
    full, start, stop = transient_times(slew_ns, load_pf)
    first = swept_input(logic_cell)
    runs = []
    for index, sweep in enumerate(item for item in sensitised(logic_cell) if item[0] == first[0]):
        pin, output, side, inverting = sweep
        for input_edge in ("rise", "fall"):
            values = run_transient(logic_cell, ports, netlist, corner, Path(folder) / f"side{index}_{input_edge}",
                                   slew_ns, load_pf, sweep, input_edge)
            power = []
            for level in ((0, 1) if input_edge == "rise" else (1, 0)):
                state = {**side, pin: level}
                when = function.condition({name: state[name] for name in logic_cell.inputs})
                if when not in leakage_pw:
                    raise DatasheetError(f"{logic_cell.name}: no leakage in state {when}")
                power.append(leakage_pw[when])
            values["input_edge"] = input_edge
            values["output_edge"] = _output_edge(input_edge, inverting)
            values["energy"] = edge_energy(values["supply"], vdd, load_pf, values["output_edge"], stop,
                                           start + full / 2, *power)
            runs.append(values)
    found = {"pin": first[0], "output": first[1]}
    for edge in ("rise", "fall"):
        slowest = max((values for values in runs if values["output_edge"] == edge),
                      key=lambda values: values["delay"])
        for kind in ("delay", "slew", "energy"):
            found[f"{kind}_{edge}"] = slowest[kind]
    charges = [max(abs(values["charge"]) for values in runs if values["input_edge"] == edge)
               for edge in ("rise", "fall")]
    found["capacitance"] = sum(charges) / 2 / vdd * 1e12
    return found


def leakage_deck(logic_cell, ports, netlist, corner):
    vdd = corner.vdd
    lines = _header(f"ixlib.datasheet leakage of {logic_cell.name} at {corner.name}", corner, netlist)
    prints = []
    for index, state in enumerate(logic_cell.states()):
        nets = _nets(ports, index)
        lines += [_instance(f"x{index}", logic_cell, ports, nets), f"vvdd{index} vdd{index} 0 {vdd:g}"]
        lines += _side_sources(state, vdd, index)
        prints += [f"let leak{index} = ({_drawn_power(state, vdd, index)}) * 1e12", f"print leak{index}"]
        for output in logic_cell.outputs:
            prints += [f"let out{index}_{output.lower()} = v({nets[output]})", f"print out{index}_{output.lower()}"]
    lines += [".control", "op"] + prints + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_leakage(logic_cell, ports, netlist, corner, folder):
    """({when: pW}, {when: {output: V}}) from one operating point per input state."""
    states = list(logic_cell.states())
    names = [f"leak{index}" for index in range(len(states))]
    names += [f"out{index}_{output.lower()}" for index in range(len(states)) for output in logic_cell.outputs]
    values = spice.run(leakage_deck(logic_cell, ports, netlist, corner), name="leakage.sp", cell=logic_cell.name,
                       corner=corner.name, folder=folder, expect=names)
    power = {function.condition(state): values[f"leak{index}"] for index, state in enumerate(states)}
    levels = {function.condition(state): {output: values[f"out{index}_{output.lower()}"]
                                          for output in logic_cell.outputs} for index, state in enumerate(states)}
    return power, levels


def function_matches(logic_cell, levels, vdd):
    """Number of input states in which every output sits within 10% of the rail that the function gives."""
    matched = 0
    for state in logic_cell.states():
        when = function.condition(state)
        if when not in levels:
            raise DatasheetError(f"{logic_cell.name}: no output level in state {when}")
        if all(abs(levels[when][output] - vdd * logic_cell.value(output, state)) <= 0.1 * vdd
               for output in logic_cell.outputs):
            matched += 1
    return matched


# CROSS-CHECKS

@dataclass
class Check:
    figure: str
    unit: str
    sheet: float
    second: float
    method: str
    share: float = 0.0
    floor: float = 0.0

    @property
    def limit(self):
        return max(self.floor, self.share * abs(self.second))

    @property
    def passed(self):
        return abs(self.sheet - self.second) <= self.limit

    @property
    def failure(self):
        return (f"{self.figure}: {self.sheet:.6g} {self.unit} in the datasheet, {self.second:.6g} {self.unit} by "
                f"{self.method} (limit {self.limit:.3g} {self.unit})")

    @property
    def row(self):
        return [self.figure, f"{self.sheet:.4g} {self.unit}", f"{self.second:.4g} {self.unit}", self.method,
                f"{self.limit:.3g} {self.unit}"]


def judge(checks):
    """The checks, or a DatasheetError that names every one that failed."""
    failed = [check for check in checks if not check.passed]
    if failed:
        raise DatasheetError("; ".join(check.failure for check in failed))
    return checks


# PLOT

def plot(sweeps, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    colours = ("tab:red", "tab:blue")
    for sweep, colour in zip(sweeps, colours):
        axes.plot(sweep.up[:, 0], sweep.up[:, 1], color=colour, label=f"{sweep.cell}, rising input")
        axes.plot(sweep.down[:, 0], sweep.down[:, 1], color=colour, linestyle="--",
                  label=f"{sweep.cell}, falling input")
    corner = sweeps[0].corner
    axes.set_xlabel(f"{sweeps[0].pin} (V)")
    axes.set_ylabel(f"{sweeps[0].output} (V)")
    axes.set_title(f"Transfer curves at {corner}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# RUN RECORDS

def _git(*words, root=ROOT):
    try:
        return ixlib.git(*words, root=root)
    except ixlib.GitError as error:
        raise DatasheetError(str(error)) from None


def tree_state(root=ROOT):
    # The sheets themselves are outputs, so a sheet just written for another cell leaves the tree clean.
    commit = _git("rev-parse", "--short", "HEAD", root=root).strip()
    changed = [line for line in _git("status", "--porcelain", root=root).splitlines()
               if not line.startswith("??") and not line[3:].startswith("doc/datasheets/")]
    return commit + (" + uncommitted changes" if changed else "")


def file_state(paths, root=ROOT):
    """(commit, date) of the last commit that touched the paths, noting tracked changes since."""
    record = _git("log", "-1", "--format=%h %cs", "--", *paths, root=root).split()
    if len(record) != 2:
        raise DatasheetError(f"{', '.join(paths)}: never committed")
    changed = _git("status", "--porcelain", "--", *paths, root=root).strip()
    return record[0] + (" + uncommitted changes" if changed else ""), record[1]


def written_state(paths, root=ROOT, missing="Liberty file not found; run make kit-char"):
    """(commit, date) of files that are never committed: the last commit before the newest of them was written."""
    for path in paths:
        if not path.is_file():
            raise DatasheetError(f"{path}: {missing}")
    written = max(int(path.stat().st_mtime) for path in paths)
    commit = _git("log", "-1", "--format=%h", f"--before=@{written}", root=root).strip()
    if not commit:
        raise DatasheetError(f"{', '.join(map(str, paths))}: no commit precedes them")
    return commit, datetime.datetime.fromtimestamp(written).date().isoformat()


# TEXT

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _ns(value):
    return f"{value:.3f}"


def _ff(value):
    return f"{value * 1e3:.2f}"


def _pw(value):
    return f"{value:.1f}"


def _mv(value):
    return f"{value * 1e3:.1f}"


def _fj(value):
    return f"{value * 1e3:.2f}"


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def _levels(side):
    return _listed([f"{name} at {value}" for name, value in side.items()])


def _title(sheet):
    return [f"<!-- Written by {sheet['command']}; rerun it (or make datasheets) rather than edit this file -->",
            f"# {sheet['cell']}", ""]


def _size_section(sheet):
    typical = CORNERS[0]
    width, _, sites = sheet["size"]
    kit_width, _, kit_sites = sheet["kit_size"]
    return ["## Size", "",
            "Widths are the LEF SIZE of each cell, and areas come from the Liberty (runs lib and kit-char).", "",
            _table(["", sheet["cell"], sheet["kit"]], [
                ["Width (um)", f"{width:.2f}", f"{kit_width:.2f}"],
                ["Width (CoreSite sites)", sites, kit_sites],
                ["Area (um2)", f"{sheet['ours'][typical].area:.2f}", f"{sheet['theirs'][typical].area:.2f}"]]), ""]


def _checks_table(checks):
    return _table(["Figure", "Datasheet", "Second method", "Method", "Limit"], [check.row for check in checks])


def _runs_section(sheet):
    return ["## Runs", "", _table(["Run", "Command", "Commit", "Date"], sheet["runs"]), ""]


def _timing_table(timing, cell, other):
    rows = []
    for row in timing:
        if row["kind"] != "delay":
            continue
        slew = next(entry for entry in timing if entry["kind"] == "slew" and
                    all(entry[key] == row[key] for key in ("corner", "arc", "load", "edge")))
        rows.append([row["corner"], row["arc"], f"{row['load']:g}", row["edge"], _ns(row["ours"]),
                     _ns(row["theirs"]), _ns(slew["ours"]), _ns(slew["theirs"])])
    return _table(["Corner", "Arc", "Load (pF)", "Output", f"Delay {cell} (ns)", f"Delay {other} (ns)",
                   f"Slew {cell} (ns)", f"Slew {other} (ns)"], rows)


def _energy_table(energy, cell, other):
    rows = []
    for row in energy:
        if row["edge"] != "rise":
            continue
        fall = next(entry for entry in energy if entry["edge"] == "fall" and
                    all(entry[key] == row[key] for key in ("corner", "arc", "load")))
        rows.append([row["corner"], row["arc"], f"{row['load']:g}", _fj(row["ours"]), _fj(row["theirs"]),
                     _fj(fall["ours"]), _fj(fall["theirs"])])
    return _table(["Corner", "Arc", "Load (pF)", f"Rising output {cell} (fJ)", f"Rising output {other} (fJ)",
                   f"Falling output {cell} (fJ)", f"Falling output {other} (fJ)"], rows)


def render(sheet):
    cell, kit_cell = sheet["cell"], sheet["kit"]
    ours, theirs = sheet["ours"], sheet["theirs"]
    typical = CORNERS[0]
    width, height, sites = sheet["size"]
    pins = sheet["pins"]
    functions = ", ".join(f"{pin.name} = {pin.function}" for pin in ours[typical].outputs)

    text = _title(sheet)

    # summary
    capacitance_ratios = _listed([
        f"{ours[typical].capacitance(pin.name) / theirs[typical].capacitance(pins[pin.name]):.2f} times the input "
        f"capacitance on {pin.name}" if pins[pin.name] == pin.name else
        f"{ours[typical].capacitance(pin.name) / theirs[typical].capacitance(pins[pin.name]):.2f} times that of "
        f"{kit_cell}'s {pins[pin.name]} on {pin.name}" for pin in ours[typical].inputs])
    delay_ratios = [row["ours"] / row["theirs"] for row in sheet["timing"]
                    if row["corner"] == typical and row["kind"] == "delay"]
    summary = (f"{cell} is a cell of ixlib with the function {functions}. It is {sites} CoreSite sites "
               f"({width:g} um) wide on the {height:g} um row. We compare it with {kit_cell} of the kit, "
               f"characterised by the same code from its own extracted netlist. At {typical} it has "
               f"{capacitance_ratios}, and its delays at the points below are {min(delay_ratios):.2f} to "
               f"{max(delay_ratios):.2f} times those of {kit_cell}.")
    stand_ins = sorted({kit for ours_pin, kit in pins.items() if ours_pin != kit})
    if stand_ins:
        summary += (f" {kit_cell} has the single input {_listed(stand_ins)}, so its columns give that input and "
                    f"the arc {stand_ins[0]} to {theirs[typical].outputs[0].name} in every row, and its leakage "
                    f"in the states of {cell} only as the mean.")
    text += [summary, "", "Each table names the runs it comes from, which are listed under Runs at the end.", ""]

    # function
    logic_cell = sheet["logic"]
    text += ["## Function", "", "The table follows the Liberty function of each output (run lib).", ""]
    rows = [[state[name] for name in logic_cell.inputs] + [logic_cell.value(output, state)
                                                          for output in logic_cell.outputs]
            for state in logic_cell.states()]
    text += [_table(list(logic_cell.inputs) + list(logic_cell.outputs), rows), ""]

    # pins
    text += ["## Pins", "", f"Capacitance is the Liberty pin capacitance at {typical} (run lib).", ""]
    rows = []
    for pin in sorted(ours[typical].pins, key=lambda pin: pin.direction in ("power", "ground")):
        rows.append([pin.name, pin.direction, _ff(pin.capacitance) if pin.capacitance is not None else "",
                     pin.function or ""])
    text += [_table(["Pin", "Direction", "Capacitance (fF)", "Function"], rows), ""]

    # size
    text += _size_section(sheet)

    # hysteresis
    bench = sheet["bench"]
    if bench:
        text += ["## Hysteresis", "", bench["text"], ""]
        rows = [[corner, _mv(sheet["hysteresis"][corner]),
                 _mv(least_hysteresis(sheet["sweeps"][(cell, corner)]).hysteresis),
                 _mv(least_hysteresis(sheet["sweeps"][(kit_cell, corner)]).hysteresis)] for corner in CORNERS]
        text += [_table(["Corner", f"{cell}, bench (mV)", f"{cell}, sweeps (mV)", f"{kit_cell}, sweeps (mV)"],
                        rows), ""]

    # timing
    text += ["## Delay and output slew", "",
             f"Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. "
             f"Every figure is the Liberty table value at an input slew of {SLEW_NS:g} ns (runs lib and kit-char).",
             ""]
    text += [_timing_table(sheet["timing"], cell, kit_cell), ""]

    # energy
    text += ["## Internal energy", "",
             f"Internal energy is the supply energy of one output edge less leakage and, on a rising output, "
             f"the load's CV2. Every figure is the Liberty internal_power value at an input slew of {SLEW_NS:g} ns "
             f"(runs lib and kit-char).", ""]
    text += [_energy_table(sheet["energy"], cell, kit_cell), ""]

    # capacitance and leakage
    text += ["## Input capacitance and leakage", "",
             "Leakage is given for each input state and as the mean over the states, which is the Liberty "
             "cell_leakage_power (runs lib and kit-char).", ""]
    rows = []
    for corner in CORNERS:
        for pin in ours[corner].inputs:
            rows.append([corner, f"{pin.name} capacitance (fF)", _ff(pin.capacitance),
                         _ff(theirs[corner].capacitance(pins[pin.name]))])
        rows.append([corner, "Leakage, mean (pW)", _pw(ours[corner].leakage_mean), _pw(theirs[corner].leakage_mean)])
        for when, value in ours[corner].leakage.items():
            kit_value = theirs[corner].leakage.get(when)
            rows.append([corner, f"Leakage, {when} (pW)", _pw(value), _pw(kit_value) if kit_value is not None else ""])
    text += [_table(["Corner", "Figure", cell, kit_cell], rows), ""]

    # transfer curve
    plotted = sheet["sweeps"][(cell, typical)][0]
    side = f" with {_levels(sheet['plotted_side'])}" if sheet["plotted_side"] else ""
    flat = [name for name in (cell, kit_cell)
            if abs(least_hysteresis(sheet["sweeps"][(name, typical)]).hysteresis) < HYSTERESIS_V]
    overlap = f", and on {_listed(flat)} they lie on the rising ones" if flat else ""
    text += ["## Transfer curve", "",
             f"Both cells were swept at {typical} (mos_tt, .temp 25), {plotted.pin} from 0 to the supply and back"
             f"{side} (run datasheet). The dashed curves are the falling sweeps{overlap}.", "",
             f"![Transfer curves of {cell} and {kit_cell}]({sheet['plot'].name})", ""]

    if sheet.get("beside"):
        text += _beside_section(sheet["beside"])

    # cross-checks
    text += ["## Cross-checks", "",
             f"Each kind of figure above was compared at one point with a second method (run datasheet), and "
             f"the datasheet is written only when all of them agree within the limit.", ""]
    text += [_checks_table(sheet["checks"]), ""]

    # runs
    text += _runs_section(sheet)
    return "\n".join(text)


# BOTH CELLS

@dataclass
class Compared:
    cell: str
    kit_cell: str
    corners: dict  # name: setup corner
    ours: dict  # corner name: Liberty figures of the cell
    theirs: dict  # the same of the kit cell
    size: tuple  # width um, height um, sites
    kit_size: tuple
    kit_written: tuple  # commit and date of the kit Liberty

    @property
    def typical(self):
        return self.corners[CORNERS[0]]


def compared(cell, kit_cell, read, root):
    """Both cells' Liberty figures at each corner, each read by read(path, cell), and their LEF sizes; the two
    must have the same supply pins."""
    corners = {name: setup.corner(name, root / CONFIG) for name in CORNERS}
    our_paths = [root / OUR_LIBERTY.format(corner=corner) for corner in CORNERS]
    kit_paths = [root / KIT_LIBERTY.format(corner=corner) for corner in CORNERS]
    kit_written = written_state(kit_paths, root)
    ours = {corner: read(path, cell) for corner, path in zip(CORNERS, our_paths)}
    theirs = {corner: read(path, kit_cell) for corner, path in zip(CORNERS, kit_paths)}
    size = lef_width(root / OUR_LEF, cell)
    kit_size = lef_width(kit.root() / kit.KIT / KIT_LEF, kit_cell)
    for corner in CORNERS:
        supplies = [{(pin.name, pin.direction) for pin in figures.pins if pin.direction in ("power", "ground")}
                    for figures in (ours[corner], theirs[corner])]
        if supplies[0] != supplies[1]:
            raise DatasheetError(f"{kit_cell} has supply pins {sorted(supplies[1])}, {cell} has {sorted(supplies[0])}")
    return Compared(cell, kit_cell, corners, ours, theirs, size, kit_size, kit_written)


def prepare_runs(work, names, root):
    """(run folder, {cell: extracted netlist}, {cell: its ports}), the folder emptied of any earlier runs."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    netlists = {name: root / EXTRACTED.format(cell=name) for name in names}
    try:
        ports = {name: setup.netlist_ports(netlists[name], name) for name in names}
    except setup.SetupError as error:
        raise DatasheetError(str(error)) from None
    return work, netlists, ports


def area_checks(both):
    typical = both.typical.name
    return [Check(f"{name} area", "um2", figures.area, width * height, "LEF width times height", floor=AREA_UM2)
            for name, figures, (width, height, _) in ((both.cell, both.ours[typical], both.size),
                                                      (both.kit_cell, both.theirs[typical], both.kit_size))]


def liberty_runs(both, root):
    """Rows of the Runs table for our Liberty and the kit's."""
    lib_commit, lib_date = file_state([OUR_LIBERTY.format(corner=corner) for corner in CORNERS], root)
    kit_commit, kit_date = both.kit_written
    return [["lib", "`make lib`, copied into lib/ by `make views-update`", lib_commit, lib_date],
            ["kit-char", "`make kit-char`", f"{kit_commit} (the last commit before its Liberty was written)", kit_date]]


# SECOND IXLIB CELL

@dataclass
class Beside:
    cell: str
    other: str
    ours: dict  # corner name: Liberty figures of the cell
    theirs: dict  # the same of the other cell
    size: tuple  # width um, height um, sites
    other_size: tuple
    timing: list
    energy: list
    hysteresis: dict = None  # corner name: (cell V, other V), each the least over its own sweeps


def _pin_names(figures, directions):
    return sorted(pin.name for pin in figures.pins if pin.direction in directions)


def beside_cell(cell, other, ours, size, root=ROOT, read=cell_figures, slew=SLEW_NS, loads=LOADS_PF):
    """The cell beside another cell of our Liberty and LEF with the same pins, arc for arc at the same table
    points; ours holds the cell's figures at each corner."""
    if other == cell:
        raise DatasheetError(f"{cell} cannot be set beside itself")
    root = Path(root)
    theirs = {corner: read(root / OUR_LIBERTY.format(corner=corner), other) for corner in CORNERS}
    for corner in CORNERS:
        for what, directions in (("input", ("input",)), ("output", ("output",)), ("supply", ("power", "ground"))):
            mine, its = _pin_names(ours[corner], directions), _pin_names(theirs[corner], directions)
            if mine != its:
                raise DatasheetError(f"{other} has {what} pins {', '.join(its) or 'none'} at {corner}, "
                                     f"{cell} has {', '.join(mine) or 'none'}")
    arcs = {arc: arc for arc in ours[CORNERS[0]].arcs}
    return Beside(cell, other, ours, theirs, size, lef_width(root / OUR_LEF, other),
                  timing_rows(ours, theirs, arcs, slew, loads), energy_rows(ours, theirs, arcs, slew, loads))


def beside_hysteresis(sweeps, cell, other):
    """{corner: (cell V, other V)}, each the least over that cell's own sweeps at the corner."""
    found = {}
    for corner in CORNERS:
        missing = [name for name in (cell, other) if not sweeps.get((name, corner))]
        if missing:
            raise DatasheetError(f"no sweep of {_listed(missing)} at {corner}")
        found[corner] = tuple(least_hysteresis(sweeps[(name, corner)]).hysteresis for name in (cell, other))
    return found


def ratio_span(pairs, what):
    """(least, greatest) ratio of the first value of each pair to the second."""
    ratios = []
    for mine, its in pairs:
        if its <= 0 or mine < 0:
            raise DatasheetError(f"no ratio of {what} from {mine:g} and {its:g}")
        ratios.append(mine / its)
    if not ratios:
        raise DatasheetError(f"no {what} to compare")
    return min(ratios), max(ratios)


def beside_ratios(beside, corner=CORNERS[0]):
    """{figure: (least, greatest)} of the cell's figures over the other cell's at one corner. Internal energy
    is compared as the sum of a rising and a falling output, because one edge alone can be negative."""
    ours, theirs = beside.ours[corner], beside.theirs[corner]
    timing = [row for row in beside.timing if row["corner"] == corner]
    cycles = {}
    for row in beside.energy:
        if row["corner"] == corner:
            mine, its = cycles.get((row["arc"], row["load"]), (0.0, 0.0))
            cycles[(row["arc"], row["load"])] = (mine + row["ours"], its + row["theirs"])
    return {
        "capacitance": ratio_span([(pin.capacitance, theirs.capacitance(pin.name)) for pin in ours.inputs],
                                  "input capacitance"),
        "delay": ratio_span([(row["ours"], row["theirs"]) for row in timing if row["kind"] == "delay"], "delay"),
        "slew": ratio_span([(row["ours"], row["theirs"]) for row in timing if row["kind"] == "slew"], "slew"),
        "energy": ratio_span(cycles.values(), "internal energy of a rising and a falling output"),
        "leakage": ratio_span([(ours.leakage_mean, theirs.leakage_mean)], "mean leakage"),
        "area": ratio_span([(ours.area, theirs.area)], "area"),
    }


def _span(span):
    least, greatest = (f"{value:.2f}" for value in span)
    return least if least == greatest else f"{least} to {greatest}"


def beside_summary(beside, corner=CORNERS[0]):
    ratios = beside_ratios(beside, corner)
    text = (f"At {corner} the figures of {beside.cell} are {_span(ratios['capacitance'])} times those of "
            f"{beside.other} for input capacitance, {_span(ratios['delay'])} for delay, "
            f"{_span(ratios['slew'])} for output slew, {_span(ratios['energy'])} for the internal energy of a "
            f"rising and a falling output together, {_span(ratios['leakage'])} for mean leakage and "
            f"{_span(ratios['area'])} for area ({beside.size[2]} sites against {beside.other_size[2]})")
    if beside.hysteresis:
        mine, its = beside.hysteresis[corner]
        text += (f", and the least hysteresis of {beside.cell} is {_mv(mine)} mV against {_mv(its)} mV "
                 f"for {beside.other}")
    return text + "."


def beside_checks(beside):
    """Area and mean leakage of the other cell, each against a second source."""
    typical = CORNERS[0]
    figures = beside.theirs[typical]
    width, height, _ = beside.other_size
    return [Check(f"{beside.other} leakage, mean, {typical}", "pW", figures.leakage_mean,
                  sum(figures.leakage.values()) / len(figures.leakage), "mean of the Liberty states", LEAKAGE_SHARE),
            Check(f"{beside.other} area", "um2", figures.area, width * height, "LEF width times height",
                  floor=AREA_UM2)]


def _beside_section(beside):
    cell, other = beside.cell, beside.other
    typical = CORNERS[0]
    text = [f"## Beside {other}", "",
            f"We also set {cell} beside {other}, our own cell with the same pins. The two are compared arc for arc "
            f"and pin for pin from our Liberty and LEF, at the input slew and loads used above (run lib). "
            f"{beside_summary(beside)}", ""]

    width, _, sites = beside.size
    other_width, _, other_sites = beside.other_size
    text += ["### Size", "", _table(["", cell, other], [
        ["Width (um)", f"{width:.2f}", f"{other_width:.2f}"],
        ["Width (CoreSite sites)", sites, other_sites],
        ["Area (um2)", f"{beside.ours[typical].area:.2f}", f"{beside.theirs[typical].area:.2f}"]]), ""]

    if beside.hysteresis:
        rows = [[corner, _mv(mine), _mv(its)] for corner, (mine, its) in beside.hysteresis.items()]
        text += ["### Hysteresis", "",
                 f"Each figure is the least over DC sweeps up and down in {SWEEP_STEP_V * 1e3:g} mV steps of each "
                 f"input in each side state, on each cell's extracted netlist (run datasheet).", "",
                 _table(["Corner", f"{cell} (mV)", f"{other} (mV)"], rows), ""]

    text += ["### Delay and output slew", "", _timing_table(beside.timing, cell, other), ""]
    text += ["### Internal energy", "", _energy_table(beside.energy, cell, other), ""]

    rows = []
    for corner in CORNERS:
        for pin in beside.ours[corner].inputs:
            rows.append([corner, f"{pin.name} capacitance (fF)", _ff(pin.capacitance),
                         _ff(beside.theirs[corner].capacitance(pin.name))])
        rows.append([corner, "Leakage, mean (pW)", _pw(beside.ours[corner].leakage_mean),
                     _pw(beside.theirs[corner].leakage_mean)])
    text += ["### Input capacitance and leakage", "", _table(["Corner", "Figure", cell, other], rows), ""]
    return text


# MAIN

STINV_TEXT = (f"The bench figure is the switching level on a rising input less the one on a falling input, read "
              f"from the {BENCH} bench on the extracted netlist (run {BENCH}). The sweep figures come from DC sweeps "
              f"up and down in {SWEEP_STEP_V * 1e3:g} mV steps (run datasheet).")
SPEC_TEXT = ("The bench figure is the {row} row of the last sign-off run, on the extracted netlist (run signoff). "
             "The sweep figures are the least over DC sweeps up and down in {step:g} mV steps of each input in each "
             "side state (run datasheet).")


def timing_rows(ours, theirs, arcs, slew=SLEW_NS, loads=LOADS_PF):
    rows = []
    for corner in CORNERS:
        for (related, output), (kit_related, kit_output) in arcs.items():
            for load in loads:
                for edge in ("rise", "fall"):
                    for kind, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                        rows.append({"corner": corner, "arc": f"{related} to {output}", "load": load, "edge": edge,
                                     "kind": kind,
                                     "ours": ours[corner].point(related, output, table, slew, load),
                                     "theirs": theirs[corner].point(kit_related, kit_output, table, slew, load)})
    return rows


def energy_rows(ours, theirs, arcs, slew=SLEW_NS, loads=LOADS_PF):
    rows = []
    for corner in CORNERS:
        for (related, output), (kit_related, kit_output) in arcs.items():
            for load in loads:
                for edge in ("rise", "fall"):
                    rows.append({"corner": corner, "arc": f"{related} to {output}", "load": load, "edge": edge,
                                 "ours": ours[corner].energy(related, output, edge, slew, load),
                                 "theirs": theirs[corner].energy(kit_related, kit_output, edge, slew, load)})
    return rows


def build(cell, kit_cell, out, work, command, root=ROOT, beside=None):
    root = Path(root)
    today = datetime.date.today().isoformat()

    # Liberty and LEF
    both = compared(cell, kit_cell, cell_figures, root)
    corners, typical, ours, theirs = both.corners, both.typical, both.ours, both.theirs
    for corner in CORNERS:
        if len(ours[corner].outputs) != 1 or len(theirs[corner].outputs) != 1:
            raise DatasheetError(f"{cell} and {kit_cell} must have one output each")
    pins = counterparts([pin.name for pin in ours[typical.name].inputs],
                        [pin.name for pin in theirs[typical.name].inputs], "input", kit_cell)
    kit_output = theirs[typical.name].outputs[0].name
    arcs = {(related, output): (pins[related], kit_output) for related, output in ours[typical.name].arcs}
    timing = timing_rows(ours, theirs, arcs)
    energy = energy_rows(ours, theirs, arcs)
    paired = beside_cell(cell, beside, ours, both.size, root) if beside else None

    # Schmitt bench of the cell, if it has one
    spec_row = SPEC_ROWS.get(cell)
    bench_run = None
    if cell in STINV_CELLS:
        bench = {"text": STINV_TEXT}
    elif spec_row:
        values_path = root / SPEC_VALUES
        hysteresis = spec_hysteresis(values_path, spec_row, CORNERS)
        signoff_commit, signoff_date = written_state([values_path], root, "no spec values; run make signoff")
        bench = {"text": SPEC_TEXT.format(row=spec_row, step=SWEEP_STEP_V * 1e3)}
        bench_run = ["signoff", f"`make signoff`, row {spec_row}",
                     f"{signoff_commit} (the last commit before its values were written)", signoff_date]
    else:
        bench = None

    # ngspice runs
    logic_cells = {cell: logic(ours[typical.name]), kit_cell: logic(theirs[typical.name])}
    other_logic = logic(paired.theirs[typical.name]) if paired and bench else None
    work, netlists, ports = prepare_runs(work, list(logic_cells) + ([beside] if other_logic else []), root)
    sweeps = {}
    try:
        for corner in corners.values():
            if not bench and corner is not typical:
                continue
            for name, logic_cell in logic_cells.items():
                chosen = sensitised(logic_cell) if bench and name == cell else [swept_input(logic_cell)]
                sweeps[(name, corner.name)] = [
                    run_sweep(logic_cell, ports[name], netlists[name], corner,
                              work / f"sweep_{name}_{corner.name}" / f"{index}", sweep)
                    for index, sweep in enumerate(chosen)]
            if other_logic:
                sweeps[(beside, corner.name)] = [
                    run_sweep(other_logic, ports[beside], netlists[beside], corner,
                              work / f"sweep_{beside}_{corner.name}" / f"{index}", sweep)
                    for index, sweep in enumerate(sensitised(other_logic))]
        leakage, levels = {}, {}
        for name in logic_cells:
            leakage[name], levels[name] = run_leakage(logic_cells[name], ports[name], netlists[name], typical,
                                                      work / f"leakage_{name}")
        second = second_method(logic_cells[cell], ports[cell], netlists[cell], typical, work / "transient",
                               SLEW_NS, LOADS_PF[0], leakage[cell])
    except (spice.SpiceError, function.FunctionError) as error:
        raise DatasheetError(str(error)) from None
    if other_logic:
        paired.hysteresis = beside_hysteresis(sweeps, cell, beside)
    if cell in STINV_CELLS:
        hysteresis, bench_command = run_bench(cell, work, root)
        bench_run = [BENCH, f"`{' '.join(bench_command)}`", tree_state(root), today]

    # cross-checks
    pin, output = second["pin"], second["output"]
    point = f"{typical.name}, {SLEW_NS:g} ns, {LOADS_PF[0]:g} pF"
    sides = len([item for item in sensitised(logic_cells[cell]) if item[0] == pin])
    method = "ngspice transient with .meas" + (f", slower of {sides} side states" if sides > 1 else "")
    edges = "input charge of a transient of each edge over the supply" + (
        f", larger of {sides} side states" if sides > 1 else "")
    checks = []
    for edge in ("rise", "fall"):
        checks.append(Check(f"{cell} {output} {edge} delay, {point}", "ns",
                            ours[typical.name].point(pin, output, f"cell_{edge}", SLEW_NS, LOADS_PF[0]),
                            second[f"delay_{edge}"], method, TIMING_SHARE))
        checks.append(Check(f"{cell} {output} {edge} slew, {point}", "ns",
                            ours[typical.name].point(pin, output, f"{edge}_transition", SLEW_NS, LOADS_PF[0]),
                            second[f"slew_{edge}"], method, TIMING_SHARE))
    for edge in ("rise", "fall"):
        checks.append(Check(f"{cell} {pin} to {output} energy, {edge} output, {point}", "fJ",
                            ours[typical.name].energy(pin, output, edge, SLEW_NS, LOADS_PF[0]) * 1e3,
                            second[f"energy_{edge}"] * 1e3,
                            "supply current of that transient, less leakage and the load's CV2",
                            ENERGY_SHARE))
    checks.append(Check(f"{cell} {pin} capacitance, {typical.name}", "fF",
                        ours[typical.name].capacitance(pin) * 1e3, second["capacitance"] * 1e3,
                        edges, CAPACITANCE_SHARE))
    states = len(list(logic_cells[cell].states()))
    checks.append(Check(f"{cell} states whose output follows the function table, {typical.name}", "states",
                        states, function_matches(logic_cells[cell], levels[cell], typical.vdd),
                        "ngspice operating point in each state, within 10% of the rail"))
    for name, figures in ((cell, ours[typical.name]), (kit_cell, theirs[typical.name])):
        for when, value in figures.leakage.items():
            if when not in leakage[name]:
                raise DatasheetError(f"{figures.path}: {name} leakage state {when} is no input state of its pins")
            checks.append(Check(f"{name} leakage, {when}, {typical.name}", "pW", value, leakage[name][when],
                                "ngspice operating point, power of every source", LEAKAGE_SHARE))
        checks.append(Check(f"{name} leakage, mean, {typical.name}", "pW", figures.leakage_mean,
                            sum(figures.leakage.values()) / len(figures.leakage),
                            "mean of the Liberty states", LEAKAGE_SHARE))
    if bench:
        for corner in CORNERS:
            swept = least_hysteresis(sweeps[(cell, corner)])
            checks.append(Check(f"{cell} hysteresis, {corner}", "mV", hysteresis[corner] * 1e3, swept.hysteresis * 1e3,
                                "DC sweeps up and down", floor=HYSTERESIS_V * 1e3))
    checks += area_checks(both)
    if paired:
        checks += beside_checks(paired)
    judge(checks)

    # plot and text
    out = Path(out)
    plot_path = out / f"{cell}_vtc.png"
    plot([sweeps[(cell, typical.name)][0], sweeps[(kit_cell, typical.name)][0]], plot_path)
    runs = liberty_runs(both, root)
    runs += [bench_run] if bench_run else []
    runs += [["datasheet", f"`{command}`", tree_state(root), today]]
    sheet = {"cell": cell, "kit": kit_cell, "ours": ours, "theirs": theirs, "size": both.size,
             "kit_size": both.kit_size, "pins": pins, "logic": logic_cells[cell], "bench": bench,
             "hysteresis": hysteresis if bench else None, "sweeps": sweeps,
             "plotted_side": swept_input(logic_cells[cell])[2], "timing": timing, "energy": energy, "checks": checks,
             "plot": plot_path, "runs": runs, "command": command, "beside": paired}
    path = out / f"{cell}.md"
    path.write_text(render(sheet))
    return path


def require_clean(root=ROOT):
    """Stop unless the tree is at a commit, so that every sheet names the commit it was written from."""
    state = tree_state(root)
    if state.endswith("uncommitted changes"):
        raise DatasheetError(f"the tree has changes since {state.split()[0]}; commit them first so the datasheet "
                             f"can name its commit")


def main(argv=None):
    from ixlib import flopsheet

    parser = argparse.ArgumentParser(prog=COMMAND, description="Write a cell's datasheet beside a kit cell.")
    parser.add_argument("cell")
    parser.add_argument("--kit", default=None,
                        help=f"kit cell to compare with (default {KIT_CELL}, or {flopsheet.KIT_FLOP} for a flop)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheets"))
    parser.add_argument("--work", default=None, help="folder of the runs (default build/datasheet/CELL)")
    parser.add_argument("--beside", default=None, metavar="CELL",
                        help="also compare with this ixlib cell of the same pins, from our own Liberty and LEF")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    work = args.work or ROOT / "build" / "datasheet" / args.cell
    command = " ".join([COMMAND] + argv)
    try:
        require_clean()
        if flopsheet.is_flop(ROOT / OUR_LIBERTY.format(corner=CORNERS[0]), args.cell):
            if args.beside:
                raise DatasheetError(f"{args.cell} is a flop; --beside compares combinational cells only")
            path = flopsheet.build(args.cell, args.kit or flopsheet.KIT_FLOP, args.out, work, command)
        else:
            path = build(args.cell, args.kit or KIT_CELL, args.out, work, command, beside=args.beside)
    # Under python -m this module runs as __main__, so the DatasheetError that flopsheet raises is another class.
    except (DatasheetError, flopsheet.DatasheetError, setup.SetupError, function.FunctionError) as error:
        print(f"ixlib.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
