"""Liberty writer for characterised cells."""

import argparse
import json
import re
import sys
from pathlib import Path

from ixlib import ROOT, write_output
from ixlib.char import function

COMMAND = "python -m ixlib.liberty"
LEAKAGE_UNIT_PW = 1.0


class LibertyError(ValueError):
    pass


# READING

def parse(path, error=LibertyError):
    """The library group of a Liberty file, read by liberty-parser."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: Liberty file not found")
    try:
        return parse_liberty(path.read_text())
    except Exception as problem:
        raise error(f"{path}: cannot parse: {problem}") from None


def find_cell(library, cell, path, error=LibertyError):
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not groups:
        raise error(f"{path}: no cell {cell}")
    return groups[0]


# INPUTS

def lef_sizes(paths):
    """{macro: (width, height)} in um from LEF files."""
    sizes = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise LibertyError(f"{path}: LEF file not found")
        macro = None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) >= 2:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro:
                match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
                if not match:
                    raise LibertyError(f"{path}: cannot read '{line.strip()}' of {macro}")
                sizes[macro] = (float(match[1]), float(match[2]))
            elif words[:1] == ["END"] and words[1:2] == [macro]:
                macro = None
    return sizes


def read_result(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no characterisation result; run python -m ixlib.char first")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    for key in ("cell", "corner", "vdd", "temp", "inputs", "outputs", "slews_ns", "loads_pf", "arcs",
                "capacitance_pf", "leakage"):
        if key not in result:
            raise LibertyError(f"{path}: no '{key}'")
    if not isinstance(result["outputs"], dict) or not result["outputs"]:
        raise LibertyError(f"{path}: no output functions")
    for output, text in result["outputs"].items():
        try:
            result["outputs"][output] = function.text(function.parse(str(text), f"{path}: {output}"))
        except function.FunctionError as error:
            raise LibertyError(str(error)) from None
    shape = (len(result["slews_ns"]), len(result["loads_pf"]))
    for arc in result["arcs"]:
        for edge in ("rise", "fall"):
            for table in ("delay_ns", "slew_ns", "energy_pj"):
                values = arc.get(edge, {}).get(table)
                if not _table_ok(values, shape):
                    raise LibertyError(f"{path}: {arc.get('pin')}->{arc.get('output')} {edge} {table} "
                                       f"is not a {shape[0]} x {shape[1]} table of numbers")
    if "flop" in result:
        _check_flop(result, path)
    return result


def _check_flop(result, path):
    for key in ("constraint_slews_ns", "constraints", "min_pulse_width", "passive_energy"):
        if key not in result:
            raise LibertyError(f"{path}: a flop's result has no '{key}'")
    flop = result["flop"]
    if not isinstance(flop, dict) or not flop.get("clocked_on") or not flop.get("next_state"):
        raise LibertyError(f"{path}: the flop names no clocked_on or next_state")
    size = len(result["constraint_slews_ns"])
    types = [entry.get("type") for entry in result["constraints"]]
    if sorted(types) != ["hold_rising", "setup_rising"]:
        raise LibertyError(f"{path}: constraints are {', '.join(map(str, types))}, not setup_rising and hold_rising")
    for entry in result["constraints"]:
        for edge in ("rise", "fall"):
            if not _table_ok(entry.get(edge), (size, size)):
                raise LibertyError(f"{path}: {entry['type']} {edge} is not a {size} x {size} table of numbers")
    for edge in ("high", "low"):
        if not _table_ok([result["min_pulse_width"].get(edge)], (1, size)):
            raise LibertyError(f"{path}: {edge} pulse width is not a list of {size} numbers")
    slews = len(result["slews_ns"])
    for pin, groups in result["passive_energy"].items():
        for group in groups:
            for edge in ("rise_pj", "fall_pj"):
                if not _table_ok([group.get(edge)], (1, slews)):
                    raise LibertyError(f"{path}: {pin} energy {edge[:4]} when {group.get('when')} "
                                       f"is not a list of {slews} numbers")


def _table_ok(values, shape):
    if not isinstance(values, list) or len(values) != shape[0]:
        return False
    return all(isinstance(row, list) and len(row) == shape[1]
               and all(isinstance(value, (int, float)) and value == value for value in row) for row in values)


def max_capacitance(result, output):
    """The load at which the slowest output edge reaches the library's largest input slew.

    A cell may drive no more than this, so that the pin it drives never sees a slew
    beyond the tables. Interpolated linearly between grid loads.
    """
    slews, loads = result["slews_ns"], result["loads_pf"]
    limit = slews[-1]
    worst = [max(row[j] for arc in result["arcs"] if arc["output"] == output
                 for edge in ("rise", "fall") for row in arc[edge]["slew_ns"]) for j in range(len(loads))]
    if worst[0] > limit:
        raise LibertyError(f"{result['cell']}: {output} slew is {worst[0]:g} ns at the smallest load, "
                           f"beyond the {limit:g} ns that the tables span")
    for j in range(1, len(loads)):
        if worst[j] > limit:
            share = (limit - worst[j - 1]) / (worst[j] - worst[j - 1])
            return loads[j - 1] + share * (loads[j] - loads[j - 1])
    return loads[-1]


# TEXT

def _list(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _table(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_list(row)}"' for row in values)
    index_2 = f'{pad}  index_2 ("{_list(loads)}");\n' if loads is not None else ""
    return (f"{pad}{name} ({template}) {{\n"
            f'{pad}  index_1 ("{_list(slews)}");\n'
            f"{index_2}"
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n"
            f"{pad}}}\n")


def header(library, corner, vdd, temp, slews, loads, constraint_slews=None):
    size = f"{len(slews)}x{len(loads)}"
    return f"""/* Written by {COMMAND}, from ngspice runs of python -m ixlib.char on extracted netlists */
library ({library}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : {loads[-1]:g};
  default_max_transition : {slews[-1]:g};
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  voltage_map (VDD, {vdd:g});
  voltage_map (VSS, 0);
  operating_conditions ({corner}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
  }}
  default_operating_conditions : {corner};
  lu_table_template (delay_{size}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_list(slews)}");
    index_2 ("{_list(loads)}");
  }}
  power_lut_template (energy_{size}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_list(slews)}");
    index_2 ("{_list(loads)}");
  }}
""" + (_flop_templates(slews, constraint_slews) if constraint_slews else "")


def _flop_templates(slews, constraint_slews):
    count = len(constraint_slews)
    return f"""  lu_table_template (constraint_{count}x{count}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{_list(constraint_slews)}");
    index_2 ("{_list(constraint_slews)}");
  }}
  lu_table_template (width_{count}) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{_list(constraint_slews)}");
  }}
  power_lut_template (passive_{len(slews)}) {{
    variable_1 : input_transition_time;
    index_1 ("{_list(slews)}");
  }}
"""


def cell_text(result, area):
    slews, loads = result["slews_ns"], result["loads_pf"]
    size = f"{len(slews)}x{len(loads)}"
    leakage = result["leakage"]
    if not leakage:
        raise LibertyError(f"{result['cell']}: no leakage state")
    mean = sum(state["value_pw"] for state in leakage) / len(leakage)
    lines = [f"  cell ({result['cell']}) {{",
             f"    area : {area:.4f};",
             f"    cell_leakage_power : {mean / LEAKAGE_UNIT_PW:.6g};"]
    for state in leakage:
        lines += ["    leakage_power () {",
                  f"      value : {state['value_pw'] / LEAKAGE_UNIT_PW:.6g};",
                  f'      when : "{state["when"]}";',
                  "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    text = "\n".join(lines) + "\n"

    flop = result.get("flop")
    if flop:
        text += "    ff (IQ,IQN) {\n"
        for key in ("clocked_on", "next_state", "clear", "preset"):
            if flop.get(key):
                text += f'      {key} : "{flop[key]}";\n'
        text += "    }\n"

    for pin in result["inputs"]:
        capacitance = result["capacitance_pf"].get(pin)
        if not capacitance or set(capacitance) != {"rise", "fall"}:
            raise LibertyError(f"{result['cell']}: no rise and fall capacitance for {pin}")
        text += (f"    pin ({pin}) {{\n"
                 f'      direction : "input";\n'
                 + ("      clock : true;\n" if flop and pin == flop["clocked_on"] else "") +
                 f"      related_power_pin : VDD;\n"
                 f"      related_ground_pin : VSS;\n"
                 f"      max_transition : {slews[-1]:g};\n"
                 f"      capacitance : {(capacitance['rise'] + capacitance['fall']) / 2:.6g};\n"
                 f"      rise_capacitance : {capacitance['rise']:.6g};\n"
                 f"      fall_capacitance : {capacitance['fall']:.6g};\n")
        if flop:
            text += _flop_pin_text(result, pin)
        text += "    }\n"

    for output, function in result["outputs"].items():
        text += (f"    pin ({output}) {{\n"
                 f'      direction : "output";\n'
                 f'      function : "{function}";\n'
                 f"      related_power_pin : VDD;\n"
                 f"      related_ground_pin : VSS;\n"
                 f"      max_capacitance : {max_capacitance(result, output):.4g};\n")
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        if not arcs:
            raise LibertyError(f"{result['cell']}: output {output} has no arc")
        for arc in arcs:
            text += (f"      timing () {{\n"
                     f'        related_pin : "{arc["pin"]}";\n'
                     f"        timing_sense : {arc['sense']};\n"
                     f"        timing_type : {arc.get('type', 'combinational')};\n")
            text += _table("cell_rise", f"delay_{size}", slews, loads, arc["rise"]["delay_ns"], 8)
            text += _table("rise_transition", f"delay_{size}", slews, loads, arc["rise"]["slew_ns"], 8)
            text += _table("cell_fall", f"delay_{size}", slews, loads, arc["fall"]["delay_ns"], 8)
            text += _table("fall_transition", f"delay_{size}", slews, loads, arc["fall"]["slew_ns"], 8)
            text += "      }\n"
        for arc in arcs:
            text += (f"      internal_power () {{\n"
                     f'        related_pin : "{arc["pin"]}";\n')
            text += _table("rise_power", f"energy_{size}", slews, loads, arc["rise"]["energy_pj"], 8)
            text += _table("fall_power", f"energy_{size}", slews, loads, arc["fall"]["energy_pj"], 8)
            text += "      }\n"
        text += "    }\n"
    return text + "  }\n"


def _flop_pin_text(result, pin):
    """Constraints, pulse widths and the energy of edges that move no output, on a flop's input pin."""
    flop = result["flop"]
    slews, constraint_slews = result["slews_ns"], result["constraint_slews_ns"]
    count = len(constraint_slews)
    text = ""
    for entry in result["constraints"]:
        if entry["pin"] != pin:
            continue
        text += (f"      timing () {{\n"
                 f'        related_pin : "{entry["related"]}";\n'
                 f"        timing_type : {entry['type']};\n")
        for edge in ("rise", "fall"):
            text += _table(f"{edge}_constraint", f"constraint_{count}x{count}", constraint_slews, constraint_slews,
                           entry[edge], 8)
        text += "      }\n"
    width = result["min_pulse_width"]
    if width["pin"] == pin:
        text += (f"      timing () {{\n"
                 f'        related_pin : "{pin}";\n'
                 f"        timing_type : min_pulse_width;\n")
        for name, edge in (("rise_constraint", "high"), ("fall_constraint", "low")):
            text += _table(name, f"width_{count}", constraint_slews, None, [width[edge]], 8)
        text += "      }\n"
    for group in result["passive_energy"].get(pin, []):
        text += (f"      internal_power () {{\n"
                 f'        when : "{group["when"]}";\n')
        text += _table("rise_power", f"passive_{len(slews)}", slews, None, [group["rise_pj"]], 8)
        text += _table("fall_power", f"passive_{len(slews)}", slews, None, [group["fall_pj"]], 8)
        text += "      }\n"
    if pin == flop["clocked_on"] and width["pin"] != pin:
        raise LibertyError(f"{result['cell']}: the pulse widths are on {width['pin']}, not on the clock {pin}")
    return text


def library_text(library, results, sizes):
    if not results:
        raise LibertyError(f"{library}: no cells")
    first = results[0]
    for result in results[1:]:
        for key in ("corner", "vdd", "temp", "slews_ns", "loads_pf"):
            if result[key] != first[key]:
                raise LibertyError(f"{library}: {result['cell']} has {key} {result[key]}, "
                                   f"{first['cell']} has {first[key]}")
    grids = {tuple(result["constraint_slews_ns"]) for result in results if "flop" in result}
    if len(grids) > 1:
        raise LibertyError(f"{library}: the flops' constraint slews differ ({', '.join(map(str, sorted(grids)))})")
    text = header(library, first["corner"], first["vdd"], first["temp"], first["slews_ns"], first["loads_pf"],
                  next(iter(grids)) if grids else None)
    for result in results:
        if result["cell"] not in sizes:
            raise LibertyError(f"{result['cell']}: no MACRO in the LEF files, so no area")
        width, height = sizes[result["cell"]]
        text += cell_text(result, width * height)
    return text + "}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write a Liberty file from characterisation results.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--library", required=True, help="library name")
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--results", default=str(ROOT / "build" / "char"))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        results = [read_result(Path(args.results) / args.corner / cell / "result.json") for cell in args.cells]
        for cell, result in zip(args.cells, results):
            if result["cell"] != cell or result["corner"] != args.corner:
                raise LibertyError(f"result for {cell} at {args.corner} names {result['cell']} at {result['corner']}")
        text = library_text(args.library, results, lef_sizes(args.lef))
    except LibertyError as error:
        print(f"ixlib.liberty: {error}", file=sys.stderr)
        return 1
    write_output(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
