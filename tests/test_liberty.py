import copy
import json

import pytest
from liberty.parser import parse_liberty

from ixlib import ROOT, liberty, verilog
from ixlib.char import function

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def result(cell="ixst_inv_1", corner="typ_1p20V_25C"):
    table = [[0.1 * (i + 1) + 0.01 * j for j in range(2)] for i in range(2)]
    edge = {"delay_ns": table, "slew_ns": [[0.01, 0.02], [0.03, 0.04]], "energy_pj": table,
            "side": [["", ""], ["", ""]]}
    return {
        "cell": cell, "corner": corner, "vdd": 1.2, "temp": 25.0,
        "inputs": ["A"], "outputs": {"Y": "!A"},
        "slews_ns": [0.0186, 0.0966], "loads_pf": [0.001, 0.0234],
        "arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate",
                  "rise": copy.deepcopy(edge), "fall": {**copy.deepcopy(edge), "delay_ns": [[0.5, 0.6], [0.7, 0.8]]}}],
        "capacitance_pf": {"A": {"rise": 0.006, "fall": 0.004}},
        "leakage": [{"when": "!A", "value_pw": 80.0}, {"when": "A", "value_pw": 100.0}],
    }


def write_result(folder, data):
    path = folder / data["corner"] / data["cell"] / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def lef(folder, width="3.360"):
    path = folder / "cells.lef"
    path.write_text(f"MACRO ixst_inv_1\n  CLASS CORE ;\n  SIZE {width} BY 3.780 ;\nEND ixst_inv_1\n")
    return path


def cell_group(text, cell):
    library = parse_liberty(text)
    return [group for group in library.get_groups("cell") if str(group.args[0]) == cell][0]


# WRITER

def test_written_library_reads_back(tmp_path):
    text = liberty.library_text("ixlib_typ_1p20V_25C", [result()], liberty.lef_sizes([lef(tmp_path)]))
    assert text.splitlines()[0].startswith("/* Written by python -m ixlib.liberty")
    cell = cell_group(text, "ixst_inv_1")
    assert float(cell["area"]) == pytest.approx(3.36 * 3.78, abs=1e-4)
    assert float(cell["cell_leakage_power"]) == pytest.approx(90.0)
    states = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert states == {"!A": 80.0, "A": 100.0}
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(0.006)
    assert float(pins["A"]["capacitance"]) == pytest.approx(0.005)
    assert str(pins["Y"]["function"]).strip('"') == "!A"
    timing = pins["Y"].get_groups("timing")[0]
    fall = timing.get_groups("cell_fall")[0]
    # Rows run over input slew and columns over load.
    assert fall.get_array("values")[1][0] == pytest.approx(0.7)
    assert list(fall.get_array("index_1").ravel()) == [0.0186, 0.0966]
    assert [str(group.args[0]) for group in cell.get_groups("pg_pin")] == ["VDD", "VSS"]


@pytest.mark.parametrize("damage", [
    lambda data: data["arcs"][0]["rise"].update(delay_ns=[[0.1, 0.2]]),
    lambda data: data["arcs"][0]["fall"].update(slew_ns=[[0.1, "x"], [0.1, 0.2]]),
    lambda data: data["arcs"][0]["rise"].pop("energy_pj"),
    lambda data: data.pop("leakage"),
    lambda data: data["outputs"].update(Y="(A&B"),
    lambda data: data["outputs"].update(Y="A # B"),
    lambda data: data.update(outputs={}),
])
def test_garbled_result_names_the_file(tmp_path, damage):
    data = result()
    damage(data)
    path = write_result(tmp_path, data)
    with pytest.raises(liberty.LibertyError, match=str(path)):
        liberty.read_result(path)


def test_missing_corner_names_the_file(tmp_path, capsys):
    write_result(tmp_path, result())
    status = liberty.main(["ixst_inv_1", "--corner", "nocorner", "--library", "x", "--lef", str(lef(tmp_path)),
                           "--results", str(tmp_path), "-o", str(tmp_path / "out.lib")])
    assert status == 1
    assert "nocorner/ixst_inv_1/result.json: no characterisation result" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_missing_macro_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no MACRO"):
        liberty.library_text("x", [result(cell="ixother_1")], liberty.lef_sizes([lef(tmp_path)]))


def test_garbled_lef_size_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read 'SIZE 3.360 BY ;'"):
        liberty.lef_sizes([lef(tmp_path, width="3.360 BY ;\n  SIZE 3.360")])


def test_cells_of_two_corners_do_not_mix(tmp_path):
    with pytest.raises(liberty.LibertyError, match="has vdd"):
        liberty.library_text("x", [result(), {**result(), "vdd": 1.08}], liberty.lef_sizes([lef(tmp_path)]))


def slewed(rise, fall):
    data = result()
    data["slews_ns"] = [0.0186, 1.0]
    data["arcs"][0]["rise"]["slew_ns"] = [[0.1, 0.2], rise]
    data["arcs"][0]["fall"]["slew_ns"] = [[0.1, 0.2], fall]
    return data


@pytest.mark.parametrize("rise, fall", [([0.5, 1.5], [0.4, 0.8]), ([0.4, 0.8], [0.5, 1.5])])
def test_max_capacitance_follows_the_slower_edge(rise, fall):
    # The slower edge crosses 1.0 ns halfway between the two loads.
    assert liberty.max_capacitance(slewed(rise, fall), "Y") == pytest.approx(0.001 + 0.5 * 0.0224)


def test_max_capacitance_just_inside_takes_the_largest_load():
    assert liberty.max_capacitance(slewed([0.5, 1.0], [0.4, 0.999]), "Y") == pytest.approx(0.0234)


def test_output_too_slow_at_the_smallest_load_fails():
    with pytest.raises(liberty.LibertyError, match="beyond the 1 ns"):
        liberty.max_capacitance(slewed([1.001, 2.0], [0.4, 0.8]), "Y")


# THREE-INPUT CELLS

MAJORITY = "(A&B)|(A&C)|(B&C)"
STATES = ["!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]


def voter_result(corner="typ_1p20V_25C"):
    data = result(cell="ixmaj3_1", corner=corner)
    data["inputs"] = ["A", "B", "C"]
    data["outputs"] = {"Y": MAJORITY}
    data["arcs"] = []
    for number, pin in enumerate(("A", "B", "C")):
        arc = {"pin": pin, "output": "Y", "sense": "positive_unate"}
        for edge, offset in (("rise", 0.0), ("fall", 0.5)):
            table = [[offset + number + 0.1 * (i + 1) + 0.01 * j for j in range(2)] for i in range(2)]
            arc[edge] = {"delay_ns": table, "slew_ns": [[0.01, 0.02], [0.03, 0.04]],
                         "energy_pj": [[0.001 * (number + 1)] * 2] * 2, "side": [["", ""], ["", ""]]}
        data["arcs"].append(arc)
    data["capacitance_pf"] = {"A": {"rise": 0.005, "fall": 0.004}, "B": {"rise": 0.006, "fall": 0.006},
                              "C": {"rise": 0.002, "fall": 0.003}}
    data["leakage"] = [{"when": when, "value_pw": 100.0 + 10 * index} for index, when in enumerate(STATES)]
    return data


def voter_lef(folder):
    path = folder / "voter.lef"
    path.write_text("MACRO ixmaj3_1\n  CLASS CORE ;\n  SIZE 4.800 BY 3.780 ;\nEND ixmaj3_1\n")
    return path


def voter_library(tmp_path):
    text = liberty.library_text("x", [voter_result()], liberty.lef_sizes([voter_lef(tmp_path)]))
    path = tmp_path / "voter.lib"
    path.write_text(text)
    return path


def test_voter_arcs_leakage_and_capacitance_read_back(tmp_path):
    cell = cell_group(voter_library(tmp_path).read_text(), "ixmaj3_1")
    states = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert list(states) == STATES and states["A&!B&C"] == 150.0
    assert float(cell["cell_leakage_power"]) == pytest.approx(135.0)
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert list(pins) == ["A", "B", "C", "Y"]
    assert [float(pins[name]["capacitance"]) for name in "ABC"] == pytest.approx([0.0045, 0.006, 0.0025])
    assert float(pins["C"]["fall_capacitance"]) == pytest.approx(0.003)
    assert str(pins["Y"]["function"]).strip('"') == MAJORITY
    timings = pins["Y"].get_groups("timing")
    assert [str(timing["related_pin"]).strip('"') for timing in timings] == ["A", "B", "C"]
    assert {str(timing["timing_sense"]) for timing in timings} == {"positive_unate"}
    # Each pin keeps its own tables: C's rise is 2 ns above A's.
    assert timings[2].get_groups("cell_rise")[0].get_array("values")[0][0] == pytest.approx(2.1)
    assert timings[0].get_groups("cell_fall")[0].get_array("values")[1][1] == pytest.approx(0.71)
    powers = pins["Y"].get_groups("internal_power")
    assert [str(power["related_pin"]).strip('"') for power in powers] == ["A", "B", "C"]
    assert powers[1].get_groups("rise_power")[0].get_array("values")[0][0] == pytest.approx(0.002)


def test_nested_function_of_an_older_result_is_written_flat(tmp_path):
    data = voter_result()
    data["outputs"]["Y"] = "(((A&B)|(A&C))|(B&C))"
    path = write_result(tmp_path, data)
    text = liberty.library_text("x", [liberty.read_result(path)], liberty.lef_sizes([voter_lef(tmp_path)]))
    assert f'function : "{MAJORITY}";' in text


def test_voter_function_reads_back_as_the_majority(tmp_path):
    from ixlib.char import function

    cell = function.from_liberty(voter_library(tmp_path), "ixmaj3_1")
    assert cell.inputs == ["A", "B", "C"]
    assert [cell.value("Y", state) for state in cell.states()] == [0, 0, 0, 1, 0, 1, 1, 1]


def test_voter_pin_without_capacitance_fails(tmp_path):
    data = voter_result()
    del data["capacitance_pf"]["C"]
    with pytest.raises(liberty.LibertyError, match="no rise and fall capacitance for C"):
        liberty.library_text("x", [data], liberty.lef_sizes([voter_lef(tmp_path)]))


@pytest.mark.parametrize("slow, fast", [(0, 2), (2, 0)])
def test_voter_max_capacitance_follows_the_slowest_arc(slow, fast):
    data = voter_result()
    data["slews_ns"] = [0.0186, 1.0]
    for arc in data["arcs"]:
        for edge in ("rise", "fall"):
            arc[edge]["slew_ns"] = [[0.1, 0.2], [0.4, 0.8]]
    data["arcs"][slow]["fall"]["slew_ns"] = [[0.1, 0.2], [0.5, 1.5]]
    data["arcs"][fast]["rise"]["slew_ns"] = [[0.1, 0.2], [0.3, 0.6]]
    assert liberty.max_capacitance(data, "Y") == pytest.approx(0.001 + 0.5 * 0.0224)


def test_voter_specify_lines_for_each_pin(tmp_path):
    path = voter_library(tmp_path)
    arcs = verilog.delays(path, "ixmaj3_1")
    # Slew 0.0966 ns is row 1 and load 0.0234 pF column 1.
    assert arcs == [("A", "Y", pytest.approx(0.21), pytest.approx(0.71)),
                    ("B", "Y", pytest.approx(1.21), pytest.approx(1.71)),
                    ("C", "Y", pytest.approx(2.21), pytest.approx(2.71))]
    text = verilog.module_text(ROOT / "cells" / "ixmaj3_1" / "ixmaj3_1.v", "ixmaj3_1", arcs)
    lines = [line.strip() for line in text.splitlines() if "=>" in line]
    assert lines == ["(A => Y) = (0.210, 0.710);", "(B => Y) = (1.210, 1.710);", "(C => Y) = (2.210, 2.710);"]
    assert text.index("assign Y") < text.index("specify") < text.index("endmodule")


def test_voter_arc_missing_from_the_liberty_is_not_invented(tmp_path):
    data = voter_result()
    data["arcs"] = data["arcs"][:2]
    path = tmp_path / "two.lib"
    path.write_text(liberty.library_text("x", [data], liberty.lef_sizes([voter_lef(tmp_path)])))
    assert [arc[0] for arc in verilog.delays(path, "ixmaj3_1")] == ["A", "B"]


# FLOPS

def flop_result(corner="typ_1p20V_25C", clear=None):
    data = result("ixdff_1", corner)
    arc = data["arcs"][0]
    arc.update(pin="CLK", output="Q", sense="non_unate", type="rising_edge")
    setup_table = [[0.07 + 0.1 * i - 0.01 * j for j in range(3)] for i in range(3)]
    hold_table = [[-0.04 - 0.1 * i + 0.05 * j for j in range(3)] for i in range(3)]
    data.update(
        inputs=["CLK", "D"] + (["RESET_B"] if clear else []), outputs={"Q": "IQ"},
        flop={"clocked_on": "CLK", "next_state": "D", "clear": clear, "preset": None, "held": {}},
        constraint_slews_ns=[0.0186, 0.0966, 2.5074], constraint_load_pf=0.001,
        constraints=[{"pin": "D", "related": "CLK", "type": "setup_rising", "rise": setup_table,
                      "fall": [[value - 0.02 for value in row] for row in setup_table]},
                     {"pin": "D", "related": "CLK", "type": "hold_rising", "rise": hold_table,
                      "fall": [[value + 0.03 for value in row] for row in hold_table]}],
        min_pulse_width={"pin": "CLK", "high": [0.10, 0.13, 0.60], "low": [0.12, 0.14, 0.50]},
        passive_energy={"CLK": [{"when": "!D&!Q", "rise_pj": [0.009, 0.0093], "fall_pj": [0.013, 0.0131]}],
                        "D": [{"when": "!CLK", "rise_pj": [0.013, 0.0134], "fall_pj": [0.012, 0.0127]},
                              {"when": "CLK", "rise_pj": [0.0025, 0.0026], "fall_pj": [0.005, 0.0051]}]},
        capacitance_pf={"CLK": {"rise": 0.0015, "fall": 0.0016}, "D": {"rise": 0.0014, "fall": 0.0013},
                        **({"RESET_B": {"rise": 0.005, "fall": 0.0055}} if clear else {})},
        leakage=[{"when": "!CLK&!D&!Q", "value_pw": 200.0}, {"when": "!CLK&D&Q", "value_pw": 180.0}])
    return data


def flop_lef(folder):
    path = folder / "dff.lef"
    path.write_text("MACRO ixdff_1\n  CLASS CORE ;\n  SIZE 8.640 BY 3.780 ;\nEND ixdff_1\n")
    return path


def flop_library(tmp_path, data=None):
    text = liberty.library_text("ixlib_typ_1p20V_25C", [data or flop_result()], liberty.lef_sizes([flop_lef(tmp_path)]))
    path = tmp_path / "dff.lib"
    path.write_text(text)
    return path


def timing_of(pin, kind):
    found = [timing for timing in pin.get_groups("timing") if str(timing["timing_type"]).strip('"') == kind]
    assert len(found) == 1, kind
    return found[0]


def test_flop_reads_back(tmp_path):
    text = flop_library(tmp_path).read_text()
    cell = cell_group(text, "ixdff_1")
    flop = cell.get_groups("ff")[0]
    assert [str(name) for name in flop.args] == ["IQ", "IQN"]
    assert str(flop["clocked_on"]).strip('"') == "CLK" and str(flop["next_state"]).strip('"') == "D"
    assert flop["clear"] is None
    states = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert states == {"!CLK&!D&!Q": 200.0, "!CLK&D&Q": 180.0}
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert str(pins["Q"]["function"]).strip('"') == "IQ"
    assert str(pins["CLK"]["clock"]) == "true" and pins["D"]["clock"] is None
    assert float(pins["CLK"]["rise_capacitance"]) == pytest.approx(0.0015)

    arc = timing_of(pins["Q"], "rising_edge")
    assert str(arc["related_pin"]).strip('"') == "CLK" and str(arc["timing_sense"]) == "non_unate"
    assert arc.get_groups("cell_fall")[0].get_array("values")[1][1] == pytest.approx(0.8)
    power = pins["Q"].get_groups("internal_power")[0]
    assert str(power["related_pin"]).strip('"') == "CLK"

    setup_group = timing_of(pins["D"], "setup_rising")
    assert str(setup_group["related_pin"]).strip('"') == "CLK"
    table = setup_group.get_groups("rise_constraint")[0]
    assert list(table.get_array("index_1").ravel()) == [0.0186, 0.0966, 2.5074]
    assert table.get_array("values")[2][1] == pytest.approx(0.26)
    assert setup_group.get_groups("fall_constraint")[0].get_array("values")[2][1] == pytest.approx(0.24)
    hold_group = timing_of(pins["D"], "hold_rising")
    assert hold_group.get_groups("rise_constraint")[0].get_array("values")[0][0] == pytest.approx(-0.04)
    assert hold_group.get_groups("fall_constraint")[0].get_array("values")[0][0] == pytest.approx(-0.01)

    width = timing_of(pins["CLK"], "min_pulse_width")
    assert list(width.get_groups("rise_constraint")[0].get_array("values").ravel()) == [0.10, 0.13, 0.60]
    assert list(width.get_groups("fall_constraint")[0].get_array("values").ravel()) == [0.12, 0.14, 0.50]
    passive = {str(group["when"]).strip('"'): group for group in pins["D"].get_groups("internal_power")}
    assert set(passive) == {"!CLK", "CLK"}
    assert list(passive["CLK"].get_groups("fall_power")[0].get_array("values").ravel()) == [0.005, 0.0051]
    for template in ("lu_table_template (constraint_3x3)", "lu_table_template (width_3)",
                     "power_lut_template (passive_2)"):
        assert template in text


def test_combinational_library_has_no_flop_templates(tmp_path):
    text = liberty.library_text("x", [result()], liberty.lef_sizes([lef(tmp_path)]))
    assert "constraint_" not in text and "passive_" not in text


def test_kit_flop_keeps_its_clear(tmp_path):
    text = flop_library(tmp_path, flop_result(clear="!RESET_B")).read_text()
    cell = cell_group(text, "ixdff_1")
    assert str(cell.get_groups("ff")[0]["clear"]).strip('"') == "!RESET_B"
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert float(pins["RESET_B"]["fall_capacitance"]) == pytest.approx(0.0055)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data.pop("constraints"), "no 'constraints'"),
    (lambda data: data["constraints"].pop(1), "not setup_rising and hold_rising"),
    (lambda data: data["constraints"][0]["rise"].pop(), "setup_rising rise is not a 3 x 3 table"),
    (lambda data: data["constraints"][1]["fall"][0].__setitem__(1, "x"), "hold_rising fall is not a 3 x 3 table"),
    (lambda data: data["min_pulse_width"]["low"].pop(), "low pulse width is not a list of 3 numbers"),
    (lambda data: data["passive_energy"]["D"][1]["rise_pj"].pop(), "D energy rise when CLK"),
    (lambda data: data["flop"].pop("next_state"), "names no clocked_on or next_state"),
])
def test_garbled_flop_result_names_the_file(tmp_path, damage, message):
    data = flop_result()
    damage(data)
    path = write_result(tmp_path, data)
    with pytest.raises(liberty.LibertyError, match=f"{path}: .*{message}"):
        liberty.read_result(path)


def test_flop_specify_and_timing_checks_from_the_stated_point(tmp_path):
    path = flop_library(tmp_path)
    assert verilog.delays(path, "ixdff_1") == [("posedge CLK", "(Q : D)", pytest.approx(0.21), pytest.approx(0.8))]
    # 0.0966 ns is the middle index of the constraint tables
    assert verilog.checks(path, "ixdff_1") == [
        "$setuphold(posedge CLK, posedge D, 0.160, -0.090);",
        "$setuphold(posedge CLK, negedge D, 0.140, -0.060);",
        "$width(posedge CLK, 0.130);",
        "$width(negedge CLK, 0.140);",
    ]


def test_flop_module_reads_back_as_the_flop(tmp_path):
    path = flop_library(tmp_path)
    source = ROOT / "cells" / "ixdff_1" / "ixdff_1.v"
    text = verilog.module_text(source, "ixdff_1", verilog.delays(path, "ixdff_1"), verilog.checks(path, "ixdff_1"))
    assert "(posedge CLK => (Q : D)) = (0.210, 0.800);" in text
    assert text.index("$width(negedge CLK, 0.140);") < text.index("endspecify") < text.index("endmodule")
    written = tmp_path / "ixdff_1.v"
    written.write_text(text)
    cell = function.from_verilog(written, "ixdff_1")
    assert cell.flop == function.Flop("CLK", "D") and cell.outputs == {"Q": "IQ"}


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("timing_type : hold_rising;", "timing_type : hold_falling;"), "D rise has setup only"),
    (lambda text: text[:text.index("hold_rising;")] + text[text.index("hold_rising;"):].replace(
        "rise_constraint", "rise_ignored", 1), "D hold_rising: 0 rise_constraint tables"),
])
def test_flop_without_its_hold_fails(tmp_path, damage, message):
    path = flop_library(tmp_path)
    path.write_text(damage(path.read_text()))
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.checks(path, "ixdff_1")


def test_flop_constraint_off_the_specify_slew_fails(tmp_path):
    data = flop_result()
    data["constraint_slews_ns"] = [0.0186, 0.3294, 2.5074]
    path = flop_library(tmp_path, data)
    with pytest.raises(verilog.VerilogError, match="CLK min_pulse_width rise_constraint: the table has no slew of 0.0966"):
        verilog.checks(path, "ixdff_1")


# COMMITTED LIBERTY

def committed_cells(corner="typ_1p20V_25C"):
    library = parse_liberty((ROOT / "lib" / f"ixlib_{corner}.lib").read_text())
    return [str(group.args[0]) for group in library.get_groups("cell")]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_reads_back(corner):
    text = (ROOT / "lib" / f"ixlib_{corner}.lib").read_text()
    library = parse_liberty(text)
    assert str(library.args[0]) == f"ixlib_{corner}"
    assert committed_cells(corner)[0] == "ixst_inv_1"
    for name in committed_cells(corner):
        cell = cell_group(text, name)
        pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
        inputs = [pin for pin, group in pins.items() if str(group["direction"]).strip('"') == "input"]
        outputs = [pin for pin, group in pins.items() if str(group["direction"]).strip('"') == "output"]
        flop = cell.get_groups("ff")
        for output in outputs:
            timings = pins[output].get_groups("timing")
            related = sorted(str(timing["related_pin"]).strip('"') for timing in timings)
            assert related == ([str(flop[0]["clocked_on"]).strip('"')] if flop else sorted(inputs))
            for timing in timings:
                for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    values = timing.get_groups(group)[0].get_array("values")
                    assert values.shape == (5, 5) and (values > 0).all(), (name, group)
        assert len(cell.get_groups("leakage_power")) == (2 if flop else 2 ** len(inputs))


@pytest.mark.parametrize("name", committed_cells())
def test_slow_corner_is_slower(name):
    delays = {}
    for corner in CORNERS:
        cell = cell_group((ROOT / "lib" / f"ixlib_{corner}.lib").read_text(), name)
        pins = [pin for pin in cell.get_groups("pin") if str(pin["direction"]).strip('"') == "output"]
        delays[corner] = [timing.get_groups(group)[0].get_array("values") for pin in pins
                          for timing in pin.get_groups("timing") for group in ("cell_rise", "cell_fall")]
    for slow, typical in zip(delays["slow_1p08V_125C"], delays["typ_1p20V_25C"]):
        assert (slow > typical).all()


# VERILOG

def library_file(tmp_path, loads="0.001, 0.0234"):
    text = liberty.library_text("x", [result()], liberty.lef_sizes([lef(tmp_path)]))
    text = text.replace('index_2 ("0.001, 0.0234");', f'index_2 ("{loads}");')
    path = tmp_path / "x.lib"
    path.write_text(text)
    return path


def test_specify_delay_from_the_stated_point(tmp_path):
    arcs = verilog.delays(library_file(tmp_path), "ixst_inv_1")
    # Slew 0.0966 ns is row 1 and load 0.0234 pF column 1 of the made-up tables.
    assert arcs == [("A", "Y", pytest.approx(0.21), pytest.approx(0.8))]


def test_point_off_the_grid_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no load of 0.0234"):
        verilog.delays(library_file(tmp_path, loads="0.001, 0.03"), "ixst_inv_1")


def test_garbled_liberty_table_names_the_file(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace('"0.5, 0.6", \\', '"0.5", \\', 1))
    with pytest.raises(verilog.VerilogError, match=f"{path}: ixst_inv_1 A->Y cell_fall"):
        verilog.delays(path, "ixst_inv_1")


def test_unreadable_liberty_names_the_file(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) { cell (ixst_inv_1) { area : ; ")
    with pytest.raises(verilog.VerilogError, match="broken.lib: cannot parse"):
        verilog.delays(path, "ixst_inv_1")


def test_body_gets_its_specify_block(tmp_path):
    source = tmp_path / "ixst_inv_1.v"
    source.write_text("// inverter\n`timescale 1ns / 1ps\nmodule ixst_inv_1 (A, Y);\n input A;\n output Y;\n"
                      " not (Y, A);\nendmodule\n")
    text = verilog.module_text(source, "ixst_inv_1", [("A", "Y", 0.2104, 0.8)])
    assert "(A => Y) = (0.210, 0.800);" in text
    assert text.index("endspecify") < text.index("endmodule") and "`timescale" not in text


def test_committed_verilog_matches_the_typical_liberty():
    text = verilog.library_text(committed_cells(), ROOT / "lib" / "ixlib_typ_1p20V_25C.lib")
    assert text == (ROOT / "verilog" / "ixlib.v").read_text()
