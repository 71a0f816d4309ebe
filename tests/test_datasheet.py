from pathlib import Path

import numpy as np
import pytest

from ixlib import datasheet
from ixlib.char import setup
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


def test_template_without_slew_and_load_fails(tmp_path):
    path = variant(tmp_path, "variable_1 : input_net_transition;", "variable_1 : related_pin_transition;")
    with pytest.raises(DatasheetError, match="has variables"):
        datasheet.cell_figures(path, "dsinv").point("A", "Y", "cell_rise", 0.01, 0.01)


def test_values_of_another_shape_fail(tmp_path):
    path = variant(tmp_path, '"0.131, 0.132, 0.133" \\\n', "")
    path.write_text(path.read_text().replace('"0.121, 0.122, 0.123", \\', '"0.121, 0.122, 0.123" \\'))
    with pytest.raises(DatasheetError, match="values are 2x3"):
        datasheet.cell_figures(path, "dsinv").point("A", "Y", "cell_rise", 0.01, 0.01)


# LIBERTY FILES

def test_pins_function_and_leakage_come_from_the_liberty(figures):
    assert [(pin.name, pin.direction) for pin in figures.pins] == [
        ("VDD", "power"), ("VSS", "ground"), ("A", "input"), ("Y", "output")]
    assert figures.capacitance("A") == pytest.approx(0.003)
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


# DECKS

def test_decks_follow_the_netlist_port_order_and_the_corner(figures):
    cell = datasheet.logic(figures)
    sweep = datasheet.sweep_deck(cell, ["Y", "A", "VDD", "VSS"], "dsinv.spice", TYPICAL)
    assert "xdut y a vdd 0 dsinv" in sweep
    assert ".temp 25" in sweep and ".lib cornerMOSlv.lib mos_tt" in sweep
    assert "meas dc vup find v(a) when v(y)=0.6 fall=1" in sweep
    assert "meas dc vdn find v(a) when v(y)=0.6 rise=1" in sweep
    transient = datasheet.transient_deck(cell, ["A", "Y", "VDD", "VSS"], "dsinv.spice", TYPICAL, 0.0966, 0.0234)
    assert "xdut a y vdd 0 dsinv" in transient
    assert ".meas tran delay_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in transient
    assert ".meas tran delay_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1" in transient
    assert ".meas tran slew_rise trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1" in transient


def test_netlist_ports_must_match_the_liberty_pins(figures):
    cell = datasheet.logic(figures)
    with pytest.raises(DatasheetError, match="port B of the netlist is no Liberty pin"):
        datasheet.sweep_deck(cell, ["A", "B", "Y", "VDD", "VSS"], "dsinv.spice", TYPICAL)
    with pytest.raises(DatasheetError, match="pin VSS is missing"):
        datasheet.leakage_deck(cell, ["A", "Y", "VDD"], "dsinv.spice", TYPICAL)


# RUN RECORDS

@pytest.mark.parametrize("status, state", [("?? build/new.txt\n", "abc1234"),
                                           (" M ixlib/datasheet.py\n?? build/new.txt\n",
                                            "abc1234 + uncommitted changes")])
def test_tree_state_notes_tracked_changes(monkeypatch, status, state):
    answers = {"rev-parse": "abc1234\n", "status": status}
    monkeypatch.setattr(datasheet, "_git", lambda *words, root=None: answers[words[0]])
    assert datasheet.tree_state() == state


# TEXT

def test_sheet_names_its_command_and_each_run(figures, tmp_path):
    curve = np.array([[0.0, 1.2], [0.6, 0.6], [1.2, 0.0]])
    sweeps = {(cell, corner): datasheet.Sweep(cell, corner, "A", "Y", curve, curve, 0.7, falling)
              for cell, falling in (("dsinv", 0.5), ("kitinv", 0.7)) for corner in datasheet.CORNERS}
    timing = [{"corner": corner, "arc": "A to Y", "load": 0.02, "edge": edge, "kind": kind, "ours": 0.2, "theirs": 0.1}
              for corner in datasheet.CORNERS for edge in ("rise", "fall") for kind in ("delay", "slew")]
    sheet = {"cell": "dsinv", "kit": "kitinv", "ours": {corner: figures for corner in datasheet.CORNERS},
             "theirs": {corner: figures for corner in datasheet.CORNERS}, "size": (1.44, 3.78, 3),
             "kit_size": (1.44, 3.78, 3), "hysteresis": {corner: 0.2 for corner in datasheet.CORNERS},
             "sweeps": sweeps, "timing": timing, "checks": [], "plot": tmp_path / "dsinv_vtc.png",
             "runs": [["lib", "`make lib`", "abc1234", "2026-12-19"]], "command": "python -m ixlib.datasheet dsinv"}
    text = datasheet.render(sheet)
    assert text.splitlines()[0].startswith("<!-- Written by python -m ixlib.datasheet dsinv")
    assert "| A | input | 3.00 |  |" in text and "| Y | output |  | !A |" in text
    assert "| typ_1p20V_25C | 200.0 | 200.0 | 0.0 |" in text
    assert "| typ_1p20V_25C | Leakage, A (pW) | 80.0 | 80.0 |" in text
    for heading in ("## Pins", "## Size", "## Hysteresis", "## Delay and output slew",
                    "## Input capacitance and leakage", "## Transfer curve", "## Runs"):
        assert heading in text
    for section in text.split("\n## ")[1:-1]:
        if section.startswith(("Pins", "Size", "Hysteresis", "Delay", "Input", "Transfer", "Cross")):
            assert "(run" in section
