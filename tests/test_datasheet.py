from pathlib import Path

import numpy as np
import pytest

from ixlib import datasheet
from ixlib.char import function, setup
from ixlib.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "datasheet_cell.lib"
LEF = CASES / "datasheet_cells.lef"
SIGNOFF_OUTPUT = (CASES / "datasheet_signoff_sim.txt").read_text()
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TYPICAL = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25)


@pytest.fixture(scope="module")
def figures():
    return datasheet.cell_figures(LIBERTY, "dsinv")


def variant(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


# TABLE POINTS

def test_point_takes_slew_as_row_and_load_as_column(figures):
    assert figures.point("A", "Y", "cell_rise", 0.01, 0.03) == pytest.approx(0.113)
    assert figures.point("A", "Y", "cell_rise", 0.03, 0.01) == pytest.approx(0.131)
    assert figures.point("A", "Y", "fall_transition", 0.02, 0.03) == pytest.approx(0.423)


def test_point_follows_a_template_with_load_first(figures):
    assert figures.point("A", "Y", "cell_fall", 0.01, 0.03) == pytest.approx(0.213)
    assert figures.point("A", "Y", "cell_fall", 0.03, 0.01) == pytest.approx(0.231)


@pytest.mark.parametrize("slew, load", [(0.015, 0.01), (0.01, 0.025), (0.0301, 0.01)])
def test_point_off_the_grid_fails(figures, slew, load):
    with pytest.raises(DatasheetError, match="not on the grid"):
        figures.point("A", "Y", "cell_rise", slew, load)


def test_missing_table_or_arc_fails(figures, tmp_path):
    with pytest.raises(DatasheetError, match="no timing arc"):
        figures.point("B", "Y", "cell_rise", 0.01, 0.01)
    path = variant(tmp_path, "cell_rise (slew_first)", "cell_rise_gone (slew_first)")
    with pytest.raises(DatasheetError, match="0 cell_rise tables"):
        datasheet.cell_figures(path, "dsinv").point("A", "Y", "cell_rise", 0.01, 0.01)


def test_energy_follows_the_power_template(figures):
    assert figures.energy("A", "Y", "rise", 0.02, 0.01) == pytest.approx(0.71)
    assert figures.energy("A", "Y", "fall", 0.01, 0.02) == pytest.approx(-0.88)
    with pytest.raises(DatasheetError, match="no internal_power group"):
        figures.energy("B", "Y", "rise", 0.01, 0.01)


def test_power_template_without_slew_fails(tmp_path):
    path = variant(tmp_path, "variable_1 : input_transition_time;", "variable_1 : related_pin_transition;")
    with pytest.raises(DatasheetError, match="has variables"):
        datasheet.cell_figures(path, "dsinv").energy("A", "Y", "rise", 0.01, 0.01)


@pytest.mark.parametrize("old, new", [
    ("variable_1 : input_net_transition;", "variable_1 : related_pin_transition;"),
    ("variable_2 : total_output_net_capacitance;", ""),
])
def test_template_without_slew_and_load_fails(tmp_path, old, new):
    path = variant(tmp_path, old, new)
    with pytest.raises(DatasheetError, match="has variables"):
        datasheet.cell_figures(path, "dsinv").point("A", "Y", "cell_rise", 0.01, 0.01)


def test_values_of_another_shape_fail(tmp_path):
    path = variant(tmp_path, '"0.131, 0.132, 0.133" \\\n', "")
    path.write_text(path.read_text().replace('"0.121, 0.122, 0.123", \\', '"0.121, 0.122, 0.123" \\'))
    with pytest.raises(DatasheetError, match="values are 2x3"):
        datasheet.cell_figures(path, "dsinv").point("A", "Y", "cell_rise", 0.01, 0.01)


# LIBERTY FILES

def test_three_input_cell_from_the_liberty():
    figures = datasheet.cell_figures(LIBERTY, "dsmaj")
    assert [pin.name for pin in figures.inputs] == ["A", "B", "C"]
    assert [figures.capacitance(name) for name in "ABC"] == [0.004, 0.005, 0.002]
    assert len(figures.leakage) == 8 and figures.leakage["A&!B&C"] == 150.0
    assert sorted(figures.arcs) == sorted(figures.powers) == [("A", "Y"), ("B", "Y"), ("C", "Y")]
    # Each arc has its own tables: C's cell_rise starts 2 ns above A's.
    assert figures.point("C", "Y", "cell_rise", 0.01, 0.01) == pytest.approx(3.11)
    assert figures.point("A", "Y", "cell_rise", 0.01, 0.01) == pytest.approx(1.11)
    assert figures.energy("B", "Y", "fall", 0.02, 0.03) == pytest.approx(7.23)
    cell = datasheet.logic(figures)
    assert [cell.value("Y", state) for state in cell.states()] == [0, 0, 0, 1, 0, 1, 1, 1]
    assert datasheet.lef_width(LEF, "dsmaj") == (1.92, 3.78, 4)


def test_two_power_groups_of_one_arc_fail(tmp_path):
    text = LIBERTY.read_text()
    path = tmp_path / "twice.lib"
    path.write_text(text.replace('related_pin : "B";\n        rise_power', 'related_pin : "A";\n        rise_power'))
    with pytest.raises(DatasheetError, match="two internal_power groups from A to Y"):
        datasheet.cell_figures(path, "dsmaj")


def test_kit_pins_pair_by_name_or_stand_in():
    assert datasheet.counterparts(["A"], ["A"], "input", "kitinv") == {"A": "A"}
    assert datasheet.counterparts(["A", "B", "C"], ["A"], "input", "kitinv") == {"A": "A", "B": "A", "C": "A"}
    assert datasheet.counterparts(["C"], ["C", "D"], "input", "kitnand") == {"C": "C"}
    with pytest.raises(DatasheetError, match="kitnand has no input A and more than one other"):
        datasheet.counterparts(["A", "C"], ["C", "D"], "input", "kitnand")

def test_pins_function_and_leakage_come_from_the_liberty(figures):
    assert [(pin.name, pin.direction) for pin in figures.pins] == [
        ("VDD", "power"), ("VSS", "ground"), ("A", "input"), ("Y", "output")]
    assert figures.capacitance("A") == pytest.approx(0.003)
    with pytest.raises(DatasheetError, match="dsinv has no input B"):
        figures.capacitance("B")
    assert figures.outputs[0].function == "!A"
    assert figures.leakage == {"!A": 40.0, "A": 80.0}
    assert figures.leakage_mean == 60.0
    assert figures.area == pytest.approx(5.4432)
    cell = datasheet.logic(figures)
    assert cell.inputs == ["A"] and cell.value("Y", {"A": 1}) == 0


def test_missing_liberty_file_is_named(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(DatasheetError, match=f"{path}: Liberty file not found"):
        datasheet.cell_figures(path, "dsinv")


def test_missing_cell_is_named_with_its_file():
    with pytest.raises(DatasheetError, match=f"{LIBERTY}: 0 cells named dsnand"):
        datasheet.cell_figures(LIBERTY, "dsnand")


def test_garbled_liberty_fails():
    garbled = CASES / "datasheet_garbled.lib"
    with pytest.raises(DatasheetError, match=f"{garbled}: cannot parse"):
        datasheet.cell_figures(garbled, "dsinv")


@pytest.mark.parametrize("old, new", [('time_unit : "1ns";', 'time_unit : "1ps";'),
                                      ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";'),
                                      ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")])
def test_other_units_fail(tmp_path, old, new):
    with pytest.raises(DatasheetError, match="not"):
        datasheet.cell_figures(variant(tmp_path, old, new), "dsinv")


@pytest.mark.parametrize("old, new", [("capacitance : 0.003;", "capacitance : small;"),
                                      ("value : 80;", "value : high;"),
                                      ('      when : "A";\n', "")])
def test_unreadable_figures_fail(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        datasheet.cell_figures(variant(tmp_path, old, new), "dsinv")


# LEF

def test_width_in_sites_from_the_lef_size():
    assert datasheet.lef_width(LEF, "dsinv") == (1.44, 3.78, 3)


def test_width_off_the_site_grid_fails():
    with pytest.raises(DatasheetError, match="no whole number of 0.48 um sites"):
        datasheet.lef_width(LEF, "dsodd")


def test_missing_lef_or_macro_fails(tmp_path):
    with pytest.raises(DatasheetError, match="LEF file not found"):
        datasheet.lef_width(tmp_path / "absent.lef", "dsinv")
    with pytest.raises(DatasheetError, match=f"{LEF}: no MACRO dsnand"):
        datasheet.lef_width(LEF, "dsnand")


# HYSTERESIS

def test_hysteresis_of_each_corner_as_signoff_prints_it():
    figures = datasheet.signoff_figures(SIGNOFF_OUTPUT, "stinv", CORNERS)
    assert datasheet.cell_hysteresis(figures["typ_1p20V_25C"], ["inv1"], "typ_1p20V_25C", "ixst_inv_1") == 0.26677
    assert datasheet.cell_hysteresis(figures["slow_1p08V_125C"], ["inv1"], "slow_1p08V_125C", "ixst_inv_1") == 0.2361


def test_missing_corner_fails():
    text = SIGNOFF_OUTPUT.replace("stinv slow_1p08V_125C:", "stinv ss_1p08V_125C:")
    with pytest.raises(DatasheetError, match="no stinv figures at slow_1p08V_125C"):
        datasheet.signoff_figures(text, "stinv", CORNERS)


def test_missing_hysteresis_figure_fails():
    text = SIGNOFF_OUTPUT.replace("hysteresis_inv1=0.26677, ", "")
    figures = datasheet.signoff_figures(text, "stinv", CORNERS)
    with pytest.raises(DatasheetError, match="no hysteresis_inv1 at typ_1p20V_25C"):
        datasheet.cell_hysteresis(figures["typ_1p20V_25C"], ["inv1"], "typ_1p20V_25C", "ixst_inv_1")


@pytest.mark.parametrize("value", ["", "failed", "nan", "0.26677V"])
def test_blank_or_unreadable_hysteresis_fails(value):
    text = SIGNOFF_OUTPUT.replace("hysteresis_inv1=0.26677", f"hysteresis_inv1={value}")
    with pytest.raises(DatasheetError):
        datasheet.signoff_figures(text, "stinv", CORNERS)


def test_printed_twice_fails():
    line = SIGNOFF_OUTPUT.splitlines()[0]
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.signoff_figures(SIGNOFF_OUTPUT + line + "\n", "stinv", CORNERS)


def test_cell_without_an_instance_fails():
    figures = datasheet.signoff_figures(SIGNOFF_OUTPUT, "stinv", CORNERS)
    with pytest.raises(DatasheetError, match="no instance of ixst_inv_2"):
        datasheet.cell_hysteresis(figures["typ_1p20V_25C"], [], "typ_1p20V_25C", "ixst_inv_2")


@pytest.mark.parametrize("first, second", [(0.25, 0.27), (0.27, 0.25)])
def test_hysteresis_is_the_least_over_the_instances(first, second):
    figures = {"hysteresis_inv1": first, "hysteresis_inv2": second}
    assert datasheet.cell_hysteresis(figures, ["inv1", "inv2"], "typ_1p20V_25C", "ixst_inv_1") == 0.25


def test_instances_of_the_cell_in_the_bench():
    text = (CASES / "datasheet_bench.sp").read_text()
    assert datasheet.bench_instances(text, "ixst_inv_1") == ["inv1", "inv2"]
    assert datasheet.bench_instances(text, "ixst_nand2_1") == ["nand"]
    assert datasheet.bench_instances(text, "ixst_inv_2") == []


# CROSS-CHECKS

def test_check_limit_just_inside_and_just_past():
    inside = datasheet.Check("delay", "ns", 0.3089, 0.3, "run", share=0.03)
    past = datasheet.Check("delay", "ns", 0.3091, 0.3, "run", share=0.03)
    assert inside.passed and not past.passed
    assert datasheet.Check("hysteresis", "mV", 266.4, 267.3, "run", floor=1.0).passed
    assert not datasheet.Check("hysteresis", "mV", 266.4, 267.5, "run", floor=1.0).passed


def test_checks_catch_a_swapped_edge_and_a_factor_of_two(figures):
    rise = figures.point("A", "Y", "cell_rise", 0.01, 0.01)
    fall = figures.point("A", "Y", "cell_fall", 0.01, 0.01)
    with pytest.raises(DatasheetError, match="delay"):
        datasheet.judge([datasheet.Check("delay", "ns", rise, fall, "run", share=datasheet.TIMING_SHARE)])
    with pytest.raises(DatasheetError, match="leakage"):
        datasheet.judge([datasheet.Check("leakage", "pW", figures.leakage["A"], figures.leakage["!A"], "run",
                                         share=datasheet.LEAKAGE_SHARE)])
    with pytest.raises(DatasheetError, match="capacitance"):
        datasheet.judge([datasheet.Check("capacitance", "fF", 3.0, 6.0, "run", share=datasheet.CAPACITANCE_SHARE)])
    assert datasheet.judge([datasheet.Check("delay", "ns", rise, rise * 1.01, "run", share=0.03)])


def test_energy_and_state_checks_catch_a_swap_and_one_state():
    majority = datasheet.cell_figures(LIBERTY, "dsmaj")
    rise = majority.energy("A", "Y", "rise", 0.01, 0.01)
    fall = majority.energy("A", "Y", "fall", 0.01, 0.01)
    share = datasheet.ENERGY_SHARE
    with pytest.raises(DatasheetError, match="energy"):
        datasheet.judge([datasheet.Check("energy", "fJ", rise, fall, "run", share=share)])
    with pytest.raises(DatasheetError, match="energy"):
        datasheet.judge([datasheet.Check("energy", "fJ", 2 * rise, rise, "run", share=share)])
    assert datasheet.Check("energy", "fJ", rise * (1 + share * 0.99), rise, "run", share=share).passed
    assert not datasheet.Check("energy", "fJ", rise * (1 + share * 1.01), rise, "run", share=share).passed
    assert datasheet.Check("states", "states", 8, 8, "run").passed
    assert not datasheet.Check("states", "states", 8, 7, "run").passed


# DECKS

def test_decks_follow_the_netlist_port_order_and_the_corner(figures):
    cell = datasheet.logic(figures)
    sweep = datasheet.sweep_deck(cell, ["Y", "A", "VDD", "VSS"], "dsinv.spice", TYPICAL)
    assert "xdut y a vdd 0 dsinv" in sweep
    assert ".temp 25" in sweep and ".lib cornerMOSlv.lib mos_tt" in sweep
    assert "meas dc vup find v(a) when v(y)=0.6 fall=1" in sweep
    assert "meas dc vdn find v(a) when v(y)=0.6 rise=1" in sweep
    rising = datasheet.transient_deck(cell, ["A", "Y", "VDD", "VSS"], "dsinv.spice", TYPICAL, 0.0966, 0.0234)
    assert "xdut a y vdd 0 dsinv" in rising
    assert ".meas tran delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in rising
    assert ".meas tran slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1" in rising
    assert "vin a 0 pwl(0n 0 0.5n 0 0.661n 1.2 6.533n 1.2)" in rising
    falling = datasheet.transient_deck(cell, ["A", "Y", "VDD", "VSS"], "dsinv.spice", TYPICAL, 0.0966, 0.0234,
                                       input_edge="fall")
    assert ".meas tran delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1" in falling
    assert ".meas tran slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1" in falling
    assert ".meas tran supply integ i(vvdd) from=0 to=6.533n" in falling


def test_netlist_ports_must_match_the_liberty_pins(figures):
    cell = datasheet.logic(figures)
    with pytest.raises(DatasheetError, match="port B of the netlist is no Liberty pin"):
        datasheet.sweep_deck(cell, ["A", "B", "Y", "VDD", "VSS"], "dsinv.spice", TYPICAL)
    with pytest.raises(DatasheetError, match="pin VSS is missing"):
        datasheet.leakage_deck(cell, ["A", "Y", "VDD"], "dsinv.spice", TYPICAL)


@pytest.fixture(scope="module")
def majority():
    return datasheet.logic(datasheet.cell_figures(LIBERTY, "dsmaj"))


def test_every_input_is_swept_in_each_side_state(majority):
    found = [(pin, function.condition(side), inverting) for pin, _, side, inverting in datasheet.sensitised(majority)]
    assert found == [("A", "!B&C", False), ("A", "B&!C", False), ("B", "!A&C", False), ("B", "A&!C", False),
                     ("C", "!A&B", False), ("C", "A&!B", False)]
    assert datasheet.swept_input(majority)[0] == "A"
    deck = datasheet.sweep_deck(majority, ["A", "B", "C", "Y", "VDD", "VSS"], "dsmaj.spice", TYPICAL,
                                datasheet.sensitised(majority)[3])
    assert "vin b 0 0" in deck and "va a 0 1.2" in deck and "vc c 0 0" in deck
    # Y rises with B here, so the rising sweep's level is where Y rises.
    assert "meas dc vup find v(b) when v(y)=0.6 rise=1" in deck


def test_leakage_deck_prints_each_state_and_its_output(majority):
    deck = datasheet.leakage_deck(majority, ["A", "B", "C", "Y", "VDD", "VSS"], "dsmaj.spice", TYPICAL)
    assert deck.count(" dsmaj\n") == 8
    assert "let leak6 = (-1.2*i(vvdd6) - 1.2*i(va6) - 1.2*i(vb6) - 0*i(vc6)) * 1e12" in deck
    assert "let out6_y = v(y6)" in deck


def states_levels(cell):
    return {function.condition(state): {"Y": 1.2 * cell.value("Y", state)} for state in cell.states()}


def test_function_table_against_the_operating_points(majority):
    levels = states_levels(majority)
    assert datasheet.function_matches(majority, levels, 1.2) == 8
    levels["!A&B&C"]["Y"] = 1.2 - 0.119
    assert datasheet.function_matches(majority, levels, 1.2) == 8
    levels["!A&B&C"]["Y"] = 1.2 - 0.121
    assert datasheet.function_matches(majority, levels, 1.2) == 7
    del levels["A&B&C"]
    with pytest.raises(DatasheetError, match="no output level in state A&B&C"):
        datasheet.function_matches(majority, levels, 1.2)


# SECOND METHOD

def test_edge_energy_by_hand():
    # 30 fC from a 1.2 V supply over a 10 ns run, 100 pW before the edge middle at 1 ns and 200 pW after.
    rising = datasheet.edge_energy(-30e-15, 1.2, 0.01, "rise", 10.0, 1.0, 100.0, 200.0)
    assert rising == pytest.approx((36e-15 - 0.1e-18 - 1.8e-18 - 0.01e-12 * 1.44) * 1e12)
    falling = datasheet.edge_energy(-30e-15, 1.2, 0.01, "fall", 10.0, 1.0, 100.0, 200.0)
    assert falling == pytest.approx((36e-15 - 0.1e-18 - 1.8e-18) * 1e12)


def fake_transients(monkeypatch, delays, charges):
    """run_transient that returns, for the n-th side state of A, the delays[n] and charges[n] of each input edge."""
    calls = []

    def run(logic_cell, ports, netlist, corner, folder, slew_ns, load_pf, sweep, input_edge):
        index = [item[2] for item in datasheet.sensitised(logic_cell) if item[0] == "A"].index(sweep[2])
        calls.append((function.condition(sweep[2]), input_edge))
        delay = delays[index][input_edge]
        # The supply charge and the slew follow the delay, so that the pick shows in all three.
        return {"delay": delay, "slew": delay / 2, "charge": charges[index][input_edge], "supply": -delay * 1e-13}

    monkeypatch.setattr(datasheet, "run_transient", run)
    return calls


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_second_method_keeps_the_slower_side_state(monkeypatch, majority, first, second):
    delays = [{"rise": first, "fall": second}, {"rise": second, "fall": first}]
    charges = [{"rise": -4e-15, "fall": 5e-15}, {"rise": -6e-15, "fall": 3e-15}]
    calls = fake_transients(monkeypatch, delays, charges)
    leakage = {function.condition(state): 100.0 for state in majority.states()}
    found = datasheet.second_method(majority, [], "dsmaj.spice", TYPICAL, "unused", 0.0966, 0.0234, leakage)
    assert len(calls) == 4 and {side for side, _ in calls} == {"!B&C", "B&!C"}
    assert (found["pin"], found["output"]) == ("A", "Y")
    assert found["delay_rise"] == found["delay_fall"] == 0.3
    assert found["slew_rise"] == found["slew_fall"] == 0.15
    full, start, stop = datasheet.transient_times(0.0966, 0.0234)
    expected = datasheet.edge_energy(-0.3e-13, 1.2, 0.0234, "rise", stop, start + full / 2, 100.0, 100.0)
    assert found["energy_rise"] == pytest.approx(expected)
    # The larger charge of each input edge, whichever side state gives it
    assert found["capacitance"] == pytest.approx((6e-15 + 5e-15) / 2 / 1.2 * 1e12)


def test_second_method_needs_leakage_of_each_state(monkeypatch, majority):
    fake_transients(monkeypatch, [{"rise": 0.1, "fall": 0.1}] * 2, [{"rise": 1e-15, "fall": 1e-15}] * 2)
    leakage = {function.condition(state): 100.0 for state in majority.states()}
    del leakage["A&B&!C"]
    with pytest.raises(DatasheetError, match="no leakage in state A&B&!C"):
        datasheet.second_method(majority, [], "dsmaj.spice", TYPICAL, "unused", 0.0966, 0.0234, leakage)


@pytest.mark.parametrize("first, second", [(0.008, 0.012), (0.012, 0.008)])
def test_least_hysteresis_in_both_orders(first, second):
    sweeps = [datasheet.Sweep("c", "typ", "A", "Y", None, None, 0.6 + value, 0.6) for value in (first, second)]
    assert datasheet.least_hysteresis(sweeps).hysteresis == pytest.approx(0.008)
    with pytest.raises(DatasheetError, match="no sweep"):
        datasheet.least_hysteresis([])


# SPEC VALUES OF A SIGN-OFF RUN

VALUES = ("row,where,value,unit,netlist\n"
          "stinv_hysteresis,typ_1p20V_25C,0.268216,V,layout\n"
          "stmaj_hysteresis,typ_1p20V_25C,0.1523,V,layout\n"
          "stmaj_hysteresis,slow_1p08V_125C,0.1311,V,layout\n")


def values_file(tmp_path, text=VALUES):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_spec_row_of_each_corner(tmp_path):
    found = datasheet.spec_hysteresis(values_file(tmp_path), "stmaj_hysteresis", CORNERS)
    assert found == {"typ_1p20V_25C": 0.1523, "slow_1p08V_125C": 0.1311}


@pytest.mark.parametrize("old, new, message", [
    ("stmaj_hysteresis,slow_1p08V_125C", "stmaj_hysteresis,fast_1p32V_m40C", "no stmaj_hysteresis at slow"),
    ("0.1311,V,layout", "0.1311,V,schematic", "on the 'schematic' netlist"),
    ("0.1311,V,layout", "0.1311,mV,layout", "in 'mV'"),
    ("0.1311,V", ",V", "is not a number"),
    ("0.1311,V", "nan,V", "not a finite number"),
    ("row,where,value", "row,corner,value", "lacks"),
])
def test_garbled_or_missing_spec_value_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.spec_hysteresis(values_file(tmp_path, VALUES.replace(old, new)), "stmaj_hysteresis", CORNERS)


def test_spec_value_given_twice_or_absent_fails(tmp_path):
    twice = VALUES + "stmaj_hysteresis,typ_1p20V_25C,0.1524,V,layout\n"
    with pytest.raises(DatasheetError, match="given twice"):
        datasheet.spec_hysteresis(values_file(tmp_path, twice), "stmaj_hysteresis", CORNERS)
    with pytest.raises(DatasheetError, match="no spec values; run make signoff"):
        datasheet.spec_hysteresis(tmp_path / "absent.csv", "stmaj_hysteresis", CORNERS)


# RUN RECORDS

@pytest.mark.parametrize("status, state", [("?? build/new.txt\n", "abc1234"),
                                           (" M ixlib/datasheet.py\n?? build/new.txt\n",
                                            "abc1234 + uncommitted changes"),
                                           (" M doc/datasheets/ixst_inv_1.md\n", "abc1234"),
                                           (" M doc/datasheets/ixst_inv_1.md\n M lib/ixlib_typ_1p20V_25C.lib\n",
                                            "abc1234 + uncommitted changes")])
def test_tree_state_notes_tracked_changes(monkeypatch, status, state):
    answers = {"rev-parse": "abc1234\n", "status": status}
    monkeypatch.setattr(datasheet, "_git", lambda *words, root=None: answers[words[0]])
    assert datasheet.tree_state() == state


# TEXT

def sheet_of(figures, kit_figures, tmp_path, bench=True):
    cell, kit_cell = figures.cell, "kitinv"
    curve = np.array([[0.0, 1.2], [0.6, 0.6], [1.2, 0.0]])
    sweeps = {(name, corner): [datasheet.Sweep(name, corner, "A", "Y", curve, curve, 0.7, falling)]
              for name, falling in ((cell, 0.5), (kit_cell, 0.7)) for corner in datasheet.CORNERS}
    pins = datasheet.counterparts([pin.name for pin in figures.inputs], ["A"], "input", kit_cell)
    arcs = [f"{related} to {output}" for related, output in figures.arcs]
    timing = [{"corner": corner, "arc": arc, "load": 0.02, "edge": edge, "kind": kind, "ours": 0.2, "theirs": 0.1}
              for corner in datasheet.CORNERS for arc in arcs for edge in ("rise", "fall")
              for kind in ("delay", "slew")]
    energy = [{"corner": corner, "arc": arc, "load": 0.02, "edge": edge, "ours": 0.004, "theirs": -0.0004}
              for corner in datasheet.CORNERS for arc in arcs for edge in ("rise", "fall")]
    logic_cell = datasheet.logic(figures)
    return {"cell": cell, "kit": kit_cell, "ours": {corner: figures for corner in datasheet.CORNERS},
            "theirs": {corner: kit_figures for corner in datasheet.CORNERS}, "size": (1.44, 3.78, 3),
            "kit_size": (1.44, 3.78, 3), "pins": pins, "logic": logic_cell,
            "bench": {"text": "Bench text (run stinv)."} if bench else None,
            "hysteresis": {corner: 0.2 for corner in datasheet.CORNERS} if bench else None,
            "sweeps": sweeps, "plotted_side": datasheet.swept_input(logic_cell)[2], "timing": timing,
            "energy": energy, "checks": [], "plot": tmp_path / f"{cell}_vtc.png",
            "runs": [["lib", "`make lib`", "abc1234", "2026-12-19"]],
            "command": f"python -m ixlib.datasheet {cell}"}


def test_sheet_names_its_command_and_each_run(figures, tmp_path):
    text = datasheet.render(sheet_of(figures, figures, tmp_path))
    assert text.splitlines()[0].startswith("<!-- Written by python -m ixlib.datasheet dsinv")
    assert "| A | input | 3.00 |  |" in text and "| Y | output |  | !A |" in text
    assert "| A | Y |\n|---|---|\n| 0 | 1 |\n| 1 | 0 |" in text
    assert "| typ_1p20V_25C | 200.0 | 200.0 | 0.0 |" in text
    assert "| typ_1p20V_25C | Leakage, A (pW) | 80.0 | 80.0 |" in text
    assert "| typ_1p20V_25C | A to Y | 0.02 | 4.00 | -0.40 | 4.00 | -0.40 |" in text
    assert "has the single input" not in text and "A from 0 to the supply and back (run" in text
    for heading in ("## Function", "## Pins", "## Size", "## Hysteresis", "## Delay and output slew",
                    "## Internal energy", "## Input capacitance and leakage", "## Transfer curve", "## Runs"):
        assert heading in text
    for section in text.split("\n## ")[1:-1]:
        if section.startswith(("Function", "Pins", "Size", "Hysteresis", "Delay", "Internal", "Input", "Transfer",
                               "Cross")):
            assert "(run" in section


def test_three_input_sheet_beside_the_kit_inverter(figures, tmp_path):
    majority = datasheet.cell_figures(LIBERTY, "dsmaj")
    text = datasheet.render(sheet_of(majority, figures, tmp_path, bench=False))
    assert "## Hysteresis" not in text
    assert "kitinv has the single input A, so its columns give that input and the arc A to Y in every row" in text
    assert ("1.33 times the input capacitance on A, 1.67 times that of kitinv's A on B and 0.67 times that of "
            "kitinv's A on C") in text
    assert text.count("\n| 0 | 1 | 1 | 1 |\n") == 1 and "| A | B | C | Y |" in text
    assert "| typ_1p20V_25C | C capacitance (fF) | 2.00 | 3.00 |" in text
    assert "| typ_1p20V_25C | Leakage, A&!B&C (pW) | 150.0 |  |" in text
    assert "| slow_1p08V_125C | C to Y | 0.02 | rise | 0.200 | 0.100 | 0.200 | 0.100 |" in text
    assert "A from 0 to the supply and back with B at 0 and C at 1 (run datasheet)" in text
    # The function's bars would split the Markdown cell.
    assert "| Y | output |  | (A&B)\\|(A&C)\\|(B&C) |" in text


# SECOND IXLIB CELL

SIZES = {"dsvote": (2.88, 3.78, 6), "dsmaj": (1.92, 3.78, 4)}


def our_root(tmp_path, slow_text=None, text=None):
    """A project root whose Liberty at both corners and LEF are the fixtures, or the text given for the
    Liberty, and slow_text for the slow corner's."""
    (tmp_path / "lib").mkdir()
    (tmp_path / "lef").mkdir()
    for corner in CORNERS:
        liberty = text or LIBERTY.read_text()
        if slow_text is not None and corner != CORNERS[0]:
            liberty = slow_text
        (tmp_path / datasheet.OUR_LIBERTY.format(corner=corner)).write_text(liberty)
    (tmp_path / datasheet.OUR_LEF).write_text(LEF.read_text())
    return tmp_path


def at_corners(cell):
    figures = datasheet.cell_figures(LIBERTY, cell)
    return {corner: figures for corner in CORNERS}


def beside(tmp_path, cell="dsvote", other="dsmaj", slow_text=None, text=None):
    return datasheet.beside_cell(cell, other, at_corners(cell), SIZES.get(cell),
                                 our_root(tmp_path, slow_text, text), slew=0.01, loads=(0.01, 0.02))


def test_beside_pairs_every_arc_pin_for_pin(tmp_path):
    found = beside(tmp_path)
    assert found.other_size == (1.92, 3.78, 4)
    rows = {(row["corner"], row["arc"], row["load"], row["edge"], row["kind"]): (row["ours"], row["theirs"])
            for row in found.timing}
    assert len(rows) == len(found.timing) == 2 * 3 * 2 * 2 * 2
    assert rows[("typ_1p20V_25C", "A to Y", 0.01, "rise", "delay")] == pytest.approx((2.22, 1.11))
    assert rows[("slow_1p08V_125C", "B to Y", 0.02, "fall", "delay")] == pytest.approx((4.68, 3.12))
    assert rows[("typ_1p20V_25C", "C to Y", 0.02, "fall", "slew")] == pytest.approx((7.344, 6.12))
    energy = {(row["arc"], row["load"], row["edge"]): (row["ours"], row["theirs"]) for row in found.energy
              if row["corner"] == "typ_1p20V_25C"}
    assert energy[("B to Y", 0.01, "fall")] == pytest.approx((5.688, 7.11))


def test_beside_ratios_by_hand(tmp_path):
    ratios = datasheet.beside_ratios(beside(tmp_path))
    # C to Y rise at 0.01 ns and 0.01 pF: 9.33 ns over 3.11 ns
    assert ratios["delay"] == pytest.approx((1.5, 3.0))
    assert ratios["slew"] == pytest.approx((1.2, 1.2))
    # B to Y: (4.888 + 5.688) fJ over (6.11 + 7.11) fJ
    assert ratios["energy"] == pytest.approx((0.8, 1.25))
    # C: 0.004 pF over 0.002 pF, B: 0.005 pF over 0.005 pF
    assert ratios["capacitance"] == pytest.approx((1.0, 2.0))
    assert ratios["leakage"] == pytest.approx((2.0, 2.0))
    assert ratios["area"] == pytest.approx((1.5, 1.5))


def test_energy_ratio_takes_both_edges_of_an_arc():
    # The other cell's falling edge is negative, as the kit inverter's is.
    energy = [{"corner": "typ_1p20V_25C", "arc": "A to Y", "load": 0.01, "edge": edge, "ours": ours,
               "theirs": theirs} for edge, ours, theirs in (("rise", 3.0, 3.89), ("fall", 1.0, -0.38))]
    figures = datasheet.cell_figures(LIBERTY, "dsinv")
    timing = [{"corner": "typ_1p20V_25C", "kind": kind, "ours": 1.0, "theirs": 1.0} for kind in ("delay", "slew")]
    found = datasheet.Beside("dsinv", "dsinv2", at_corners("dsinv"), {"typ_1p20V_25C": figures}, None, None,
                             timing, energy)
    assert datasheet.beside_ratios(found)["energy"] == pytest.approx((4.0 / 3.51, 4.0 / 3.51))


@pytest.mark.parametrize("pairs", [[(1.0, 2.0), (3.0, 1.0), (2.0, 1.0)], [(2.0, 1.0), (3.0, 1.0), (1.0, 2.0)]])
def test_ratio_span_in_both_orders(pairs):
    assert datasheet.ratio_span(pairs, "delay") == (0.5, 3.0)
    assert datasheet.ratio_span(list(reversed(pairs)), "delay") == (0.5, 3.0)


@pytest.mark.parametrize("pairs, message", [([(1.0, 0.0)], "no ratio of delay from 1 and 0"),
                                            ([(1.0, 2.0), (1.0, -0.5)], "no ratio of delay from 1 and -0.5"),
                                            ([(-1.0, 2.0)], "no ratio of delay from -1 and 2"),
                                            ([], "no delay to compare")])
def test_ratio_span_without_a_ratio_fails(pairs, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.ratio_span(pairs, "delay")


@pytest.mark.parametrize("backwards", [False, True])
def test_summary_gives_the_least_and_greatest_ratio(tmp_path, backwards):
    found = beside(tmp_path)
    if backwards:
        found.timing.reverse()
        found.energy.reverse()
        for corner in CORNERS:
            found.ours[corner] = datasheet.CellFigures(**{**vars(found.ours[corner]),
                                                          "pins": list(reversed(found.ours[corner].pins))})
    found.hysteresis = {"typ_1p20V_25C": (0.1523, 0.0001), "slow_1p08V_125C": (0.1311, -0.0001)}
    assert datasheet.beside_summary(found) == (
        "At typ_1p20V_25C the figures of dsvote are 1.00 to 2.00 times those of dsmaj for input capacitance, "
        "1.50 to 3.00 for delay, 1.20 for output slew, 0.80 to 1.25 for the internal energy of a rising and a "
        "falling output together, 2.00 for mean leakage and 1.50 for area (6 sites against 4), and the least "
        "hysteresis of dsvote is 152.3 mV against 0.1 mV for dsmaj.")


def test_beside_section_in_the_sheet(figures, tmp_path):
    vote = datasheet.cell_figures(LIBERTY, "dsvote")
    sheet = sheet_of(vote, figures, tmp_path)
    sheet["beside"] = beside(tmp_path)
    sheet["beside"].hysteresis = {"typ_1p20V_25C": (0.1523, 0.0001), "slow_1p08V_125C": (0.1311, -0.0001)}
    text = datasheet.render(sheet)
    assert text == datasheet.render({**sheet, "beside": None}).replace(
        "## Cross-checks", "\n".join(datasheet._beside_section(sheet["beside"])) + "\n## Cross-checks")
    section = text.split("## Beside dsmaj\n")[1].split("## Cross-checks")[0]
    assert "We also set dsvote beside dsmaj, our own cell with the same pins." in section and "(run lib)" in section
    assert "the figures of dsvote are 1.00 to 2.00 times those of dsmaj" in section
    assert "| Width (CoreSite sites) | 6 | 4 |" in section and "| Area (um2) | 10.89 | 7.26 |" in section
    assert "| slow_1p08V_125C | 131.1 | -0.1 |" in section
    assert "| typ_1p20V_25C | C to Y | 0.01 | rise | 9.330 | 3.110 | 6.132 | 5.110 |" in section
    assert "| typ_1p20V_25C | A to Y | 0.02 | 6400.00 | 5120.00 | 7650.00 | 6120.00 |" in section
    assert "| slow_1p08V_125C | C capacitance (fF) | 4.00 | 2.00 |" in section
    assert "| typ_1p20V_25C | Leakage, mean (pW) | 270.0 | 135.0 |" in section


def test_beside_section_without_sweeps_has_no_hysteresis(tmp_path):
    section = "\n".join(datasheet._beside_section(beside(tmp_path)))
    assert "### Hysteresis" not in section and "hysteresis" not in section
    assert "### Delay and output slew" in section


@pytest.mark.parametrize("other, message", [
    ("dsinv", "dsinv has input pins A at typ_1p20V_25C, dsvote has A, B, C"),
    ("dsvote", "dsvote cannot be set beside itself"),
    ("dsnand", "0 cells named dsnand"),
])
def test_beside_refuses_another_pin_set_itself_and_a_missing_cell(tmp_path, other, message):
    with pytest.raises(DatasheetError, match=message):
        beside(tmp_path, other=other)


def test_beside_refuses_one_input_of_another_name(tmp_path):
    text = LIBERTY.read_text()
    block = text.split("cell (dsmaj)")[1].split("cell (dsvote)")[0]
    renamed = text.replace(block, block.replace("pin (C)", "pin (D)"))
    root = our_root(tmp_path, text=renamed)
    other = datasheet.cell_figures(root / datasheet.OUR_LIBERTY.format(corner=CORNERS[0]), "dsmaj")
    assert [pin.name for pin in other.inputs] == ["A", "B", "D"]
    with pytest.raises(DatasheetError, match="dsmaj has input pins A, B, D at typ_1p20V_25C, dsvote has A, B, C"):
        datasheet.beside_cell("dsvote", "dsmaj", at_corners("dsvote"), SIZES["dsvote"], root)


def test_beside_refuses_a_cell_missing_from_the_lef(tmp_path):
    root = our_root(tmp_path)
    (root / datasheet.OUR_LEF).write_text(LEF.read_text().replace("MACRO dsmaj\n", "MACRO dsmajx\n"))
    with pytest.raises(DatasheetError, match="no MACRO dsmaj with a SIZE"):
        datasheet.beside_cell("dsvote", "dsmaj", at_corners("dsvote"), SIZES["dsvote"], root, slew=0.01,
                              loads=(0.01, 0.02))


@pytest.mark.parametrize("old, new, message", [
    ('"1.11, 1.12, 1.13"', '"1.11, 1.1z, 1.13"', "dsmaj A->Y cell_rise"),
    ("capacitance : 0.002;", "capacitance : 0.0o2;", "dsmaj pin C capacitance: '0.0o2' is not a number"),
    ("cell_leakage_power : 135;", "cell_leakage_power : lots;", "dsmaj cell_leakage_power"),
])
def test_garbled_number_in_the_second_liberty_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    assert text.count(old) == 1
    with pytest.raises(DatasheetError, match=message):
        beside(tmp_path, slow_text=text.replace(old, new))


def test_garbled_second_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot parse"):
        beside(tmp_path, slow_text=(CASES / "datasheet_garbled.lib").read_text())


@pytest.mark.parametrize("first, second", [(0.15, 0.13), (0.13, 0.15)])
def test_beside_hysteresis_is_the_least_of_each_cell(first, second):
    def sweeps_of(name, values):
        return [datasheet.Sweep(name, "c", "A", "Y", None, None, 0.6 + value, 0.6) for value in values]

    sweeps = {}
    for corner in CORNERS:
        sweeps[("dsvote", corner)] = sweeps_of("dsvote", (first, second))
        sweeps[("dsmaj", corner)] = sweeps_of("dsmaj", (second - 0.12, first - 0.12))
    found = datasheet.beside_hysteresis(sweeps, "dsvote", "dsmaj")
    assert found["slow_1p08V_125C"] == pytest.approx((0.13, 0.01))
    del sweeps[("dsmaj", "slow_1p08V_125C")]
    with pytest.raises(DatasheetError, match="no sweep of dsmaj at slow_1p08V_125C"):
        datasheet.beside_hysteresis(sweeps, "dsvote", "dsmaj")


def test_beside_is_refused_for_a_flop(monkeypatch, capsys):
    from ixlib import flopsheet

    monkeypatch.setattr(datasheet, "require_clean", lambda: None)
    monkeypatch.setattr(flopsheet, "is_flop", lambda path, cell: True)
    assert datasheet.main(["dsflop", "--beside", "dsmaj"]) == 1
    assert "dsflop is a flop; --beside compares combinational cells only" in capsys.readouterr().err
