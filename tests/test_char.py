import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ixlib import ROOT, kit
from ixlib.char import combinational, function, measure, setup
from ixlib.char.__main__ import main as char_main

CASES = ROOT / "tests" / "cases"
TYP = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


# FUNCTIONS

def test_verilog_primitive_gives_inverter():
    cell = function.from_verilog(ROOT / "cells" / "ixst_inv_1" / "ixst_inv_1.v", "ixst_inv_1")
    assert cell.inputs == ["A"] and function.text(cell.outputs["Y"]) == "!A"
    assert cell.sense("A", "Y") == "negative_unate"


def test_majority_side_states_and_sense(tmp_path):
    source = tmp_path / "maj.v"
    source.write_text("// majority\nmodule maj (A, B, C, Y);\n input A, B, C;\n output Y;\n wire ab;\n"
                      " and (ab, A, B);\n assign Y = ab | (B & C) | (A & C);\nendmodule\n")
    cell = function.from_verilog(source, "maj")
    assert cell.side_states("A", "Y") == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert cell.sense("C", "Y") == "positive_unate"


@pytest.mark.parametrize("body, message", [
    ("input A; output Y; always @(A) Y = A;", "'always' is not read"),
    ("input A; output Y; assign Y = A ? 1 : 0;", "operator"),
    ("input A; output Y;", "never driven"),
    ("input A; output Y; assign Y = !B;", "no input"),
    ("input A; output Y; assign Y = (A;", "ends too early"),
    ("input A; output Y; assign Y = (A));", "unexpected"),
])
def test_garbled_verilog_fails(tmp_path, body, message):
    source = tmp_path / "bad.v"
    source.write_text(f"module bad (A, Y);\n{body}\nendmodule\n")
    with pytest.raises(function.FunctionError, match=message):
        function.from_verilog(source, "bad")


def test_missing_verilog_names_the_file(tmp_path):
    with pytest.raises(function.FunctionError, match="nowhere.v: Verilog file not found"):
        function.from_verilog(tmp_path / "nowhere.v", "bad")


def test_xor_is_refused_as_not_unate(tmp_path):
    source = tmp_path / "x.v"
    source.write_text("module x (A, B, Y);\n input A, B;\n output Y;\n xor (Y, A, B);\nendmodule\n")
    with pytest.raises(function.FunctionError, match="not unate"):
        function.from_verilog(source, "x").sense("A", "Y")


# THREE-INPUT VOTERS

VOTERS = ("ixmaj3_1", "ixstmaj3_1")
MAJORITY_SIDES = {"A": [{"B": 0, "C": 1}, {"B": 1, "C": 0}], "B": [{"A": 0, "C": 1}, {"A": 1, "C": 0}],
                  "C": [{"A": 0, "B": 1}, {"A": 1, "B": 0}]}


def voter(name="ixmaj3_1"):
    return function.from_verilog(ROOT / "cells" / name / f"{name}.v", name)


@pytest.mark.parametrize("name", VOTERS)
def test_voter_body_is_the_majority(name):
    cell = voter(name)
    assert cell.inputs == ["A", "B", "C"] and list(cell.outputs) == ["Y"]
    assert [cell.value("Y", state) for state in cell.states()] == [0, 0, 0, 1, 0, 1, 1, 1]
    assert function.text(cell.outputs["Y"]) == "(A&B)|(A&C)|(B&C)"


@pytest.mark.parametrize("name", VOTERS)
def test_voter_has_exactly_two_side_states_a_pin(name):
    cell = voter(name)
    for pin in cell.inputs:
        assert cell.side_states(pin, "Y") == MAJORITY_SIDES[pin]
        assert cell.sense(pin, "Y") == "positive_unate"


def test_voter_sessions_cover_every_side_state_and_edge(tmp_path):
    jobs = combinational.jobs_for(voter(), TYP, tmp_path / "n.spice", ["A", "B", "C", "Y", "VDD", "VSS"], tmp_path)
    assert len(jobs) == 12
    assert {(job.pin, function.condition(job.side), job.input_edge) for job in jobs} == {
        (pin, function.condition(side), edge) for pin, sides in MAJORITY_SIDES.items() for side in sides
        for edge in ("rise", "fall")}
    assert all(job.output_edge == job.input_edge for job in jobs)
    assert len({job.folder for job in jobs}) == 12


@pytest.mark.parametrize("text, expected", [
    ("!A", "!A"), ("!(A&B)", "!(A&B)"), ("(!S*A0)+(S*A1)", "(!S&A0)|(S&A1)"), ("(A|B)&C", "(A|B)&C"),
    ("A&(B&C)", "A&B&C"), ("!((A1*A2)+(B1*B2)+C1)", "!((A1&A2)|(B1&B2)|C1)"),
])
def test_liberty_text_reads_back_to_the_same_function(text, expected):
    tree = function.parse(text)
    assert function.text(tree) == expected
    again = function.parse(function.text(tree))
    for bits in range(2 ** len(function.names(tree))):
        values = {name: (bits >> index) & 1 for index, name in enumerate(sorted(function.names(tree)))}
        assert function.evaluate(again, values) == function.evaluate(tree, values)


@pytest.mark.parametrize("body", [
    "assign Y = (A & B) | (A & C) | (B & C;",
    "assign Y = (A & B) | | (B & C);",
    "assign Y = (A & B) (A & C);",
    "assign Y = (A & B) | (A & C) | (B & D);",
    "assign Y = (A && B) | (A & C) | (B & C);",
    "assign Y = (A & B) | (A & C) | (B # C);",
])
def test_garbled_voter_body_fails(tmp_path, body):
    source = tmp_path / "maj.v"
    source.write_text(f"module maj (A, B, C, Y);\n input A, B, C;\n output Y;\n {body}\nendmodule\n")
    with pytest.raises(function.FunctionError, match="maj.v: maj"):
        function.from_verilog(source, "maj")


def test_kit_liberty_function():
    path = kit.root() / kit.KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    cell = function.from_liberty(path, "sg13g2_nand2_1")
    assert sorted(cell.inputs) == ["A", "B"]
    assert [cell.value("Y", state) for state in cell.states()] == [1, 1, 1, 0]
    mux = function.parse("(!S*A0)+(S*A1)")
    assert function.evaluate(mux, {"S": 1, "A0": 0, "A1": 1}) == 1


# MEASURES

def ramp(start, end, t0, t1, stop=2e-9, points=401):
    time = np.linspace(0, stop, points)
    return time, np.interp(time, [0, t0, t1, stop], [start, start, end, end])


def test_delay_and_slew_of_straight_ramps():
    time, vin = ramp(0, 1.2, 0.1e-9, 0.2e-9)
    _, vout = ramp(1.2, 0, 0.3e-9, 0.5e-9)
    delay, slew = measure.delay_and_slew(time, vin, vout, 1.2, "rise", "fall")
    assert delay == pytest.approx(0.25e-9, rel=1e-6)
    assert slew == pytest.approx(0.6 * 0.2e-9, rel=1e-6)


def inverter_job(tmp_path, corner=TYP):
    return combinational.Job(function.Cell("ixst_inv_1", ["A"], {"Y": ("!", "A")}), corner, tmp_path / "n.spice",
                             ["A", "Y", "VDD", "VSS"], "A", "Y", {}, "rise", tmp_path / "run")


def test_output_that_never_crosses_names_cell_arc_and_corner(tmp_path):
    job = inverter_job(tmp_path)
    time, vin = ramp(0, 1.2, 0.1e-9, 0.2e-9)
    # Already low before the edge: settled, but it never falls through 50%.
    data = np.column_stack([time, vin, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)])
    with pytest.raises(combinational.CharError,
                       match=r"ixst_inv_1 A->Y input rise .* at typ_1p20V_25C.* output: never falls through 0.6 V"):
        combinational.judge_point(job, data, job.label)


def test_output_that_never_settles_stops_after_three_windows(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, **options):
        calls.append(text)
        time, vin = ramp(0, 1.2, 0.1e-9, 0.2e-9)
        for name in ("point_0_0.txt",):
            rows = "\n".join(f"{t:.6e} {a:.6e} 1.2 0 0" for t, a in zip(time, vin))
            (folder / name).write_text(" time v(a) v(y) i(va) i(vvdd)\n" + rows + "\n")
        return {}

    def mkdir_run(text, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        return fake_run(text, folder, **options)

    monkeypatch.setattr(combinational.spice, "run", mkdir_run)
    job = inverter_job(tmp_path)
    job.slews, job.loads = (0.0186,), (0.001,)
    with pytest.raises(combinational.CharError,
                       match=r"ixst_inv_1 A->Y input rise .* at typ_1p20V_25C: output never settles .* after 3 windows"):
        combinational.run_job(job)
    assert len(calls) == 3
    assert "tran 0.01n 2.171n" in calls[0] and "tran 0.01n 4.211n" in calls[1]


def test_unsettled_output_is_no_result(tmp_path):
    job = combinational.Job(function.Cell("c", ["A"], {"Y": ("!", "A")}), TYP, tmp_path / "n.spice",
                            ["A", "Y", "VDD", "VSS"], "A", "Y", {}, "rise", tmp_path)
    time, vin = ramp(0, 1.2, 0.1e-9, 0.2e-9)
    _, vout = ramp(1.2, 0.3, 0.3e-9, 1.9e-9)
    data = np.column_stack([time, vin, vout, np.zeros_like(time), np.zeros_like(time)])
    assert combinational.judge_point(job, data, "x") is None


def test_supply_energy_of_a_constant_current():
    time = np.linspace(0, 1e-9, 11)
    current = np.full_like(time, -1e-3)  # 1 mA out of the source's positive terminal
    assert measure.supply_energy(time, current, 1.2) == pytest.approx(1.2e-12)


def test_leakage_share_and_edge_outside_the_run():
    assert measure.leakage_share(0, 1e-9, 3e-9, 1e-9, 2e-9) == pytest.approx(1e-18 + 4e-18)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.leakage_share(0, 4e-9, 3e-9, 1e-9, 2e-9)


def test_capacitance_is_charge_over_swing():
    time = np.linspace(0, 1e-9, 101)
    current = np.where((time > 0.2e-9) & (time < 0.4e-9), -6e-6, 0.0)
    assert measure.input_capacitance(time, current, 1.2) == pytest.approx(1e-15, rel=0.03)


# SLOWEST SIDE STATE

@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_slowest_side_state_in_both_orders(first, second):
    jobs = []
    for delay, side in ((first, {"B": 0, "C": 1}), (second, {"B": 1, "C": 0})):
        job = combinational.Job(None, TYP, None, [], "A", "Y", side, "rise", Path("."))
        job.results[(0, 0)] = (delay, 0.1, 0.0, 0.0, 1e-9)
        jobs.append(job)
    picked = combinational.pick_slowest(jobs, (1, 1))[(0, 0)]
    assert picked.results[(0, 0)][0] == max(first, second)


def voter_jobs(tmp_path, first, second):
    """Sessions of a voter whose two side states of A give the delays first and second at (0, 0)
    and the reverse at (0, 1); every other arc takes 0.1 ns."""
    cell = voter()
    jobs = combinational.jobs_for(cell, TYP, None, [], tmp_path)
    for job in jobs:
        job.slews, job.loads = (0.05,), (0.001, 0.002)
        slow_side = job.pin == "A" and job.side == MAJORITY_SIDES["A"][1]
        for point in ((0, 0), (0, 1)):
            delay = 0.1
            if job.pin == "A":
                delay = (second if slow_side else first) if point == (0, 0) else (first if slow_side else second)
            # The slew follows the delay, so that the table shows which state was kept.
            job.results[point] = (delay, delay / 2, delay * 1e-14, 0.004, 2e-9)
    return cell, jobs


def voter_leakage(cell):
    return [{"when": function.condition(state), "value_pw": 100.0 + 10 * index}
            for index, state in enumerate(cell.states())]


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_voter_keeps_the_slower_side_state_at_each_point(tmp_path, first, second):
    cell, jobs = voter_jobs(tmp_path, first, second)
    result = combinational.assemble(cell, TYP, jobs, voter_leakage(cell))
    arc = next(arc for arc in result["arcs"] if arc["pin"] == "A")
    slower = "!B&C" if first > second else "B&!C"
    for edge in ("rise", "fall"):
        assert arc[edge]["delay_ns"] == [[0.30, 0.30]]
        assert arc[edge]["slew_ns"] == [[0.15, 0.15]]
        assert arc[edge]["side"] == [[slower, "B&!C" if slower == "!B&C" else "!B&C"]]
    assert [arc["pin"] for arc in result["arcs"]] == ["A", "B", "C"]
    assert {arc["sense"] for arc in result["arcs"]} == {"positive_unate"}
    assert result["runs"] == 8


@pytest.mark.parametrize("low_side", [0, 1])
def test_voter_capacitance_is_the_larger_side_state(tmp_path, low_side):
    cell, jobs = voter_jobs(tmp_path, 0.3, 0.2)
    for job in jobs:
        if job.pin == "B":
            charge = 0.003 if job.side["A"] == low_side else 0.005
            job.results[(0, 0)] = job.results[(0, 0)][:3] + (charge,) + job.results[(0, 0)][4:]
    result = combinational.assemble(cell, TYP, jobs, voter_leakage(cell))
    assert result["capacitance_pf"]["B"] == {"rise": 0.005, "fall": 0.005}
    assert result["capacitance_pf"]["C"] == {"rise": 0.004, "fall": 0.004}


def test_voter_energy_takes_leakage_of_its_own_start_and_end_states(tmp_path):
    cell = voter()
    job = combinational.Job(cell, TYP, None, [], "A", "Y", {"B": 0, "C": 1}, "rise", tmp_path)
    leakage = voter_leakage(cell)
    power = {state["when"]: state["value_pw"] * 1e-12 for state in leakage}
    figures = (0.2, 0.1, 50e-15, 0.004, 2e-9)
    middle = (setup.EDGE_NS + 0.05 / 0.6 / 2) * 1e-9
    expected = 50e-15 - power["!A&!B&C"] * middle - power["A&!B&C"] * (2e-9 - middle) - 0.001e-12 * 1.2 ** 2
    assert combinational.internal_energy(job, figures, 0.05, 0.001, leakage) == pytest.approx(expected * 1e12)
    job.input_edge = "fall"
    expected = 50e-15 - power["A&!B&C"] * middle - power["!A&!B&C"] * (2e-9 - middle)
    assert combinational.internal_energy(job, figures, 0.05, 0.001, leakage) == pytest.approx(expected * 1e12)
    with pytest.raises(combinational.CharError, match="no leakage for state A&!B&C"):
        combinational.internal_energy(job, figures, 0.05, 0.001, leakage[:5])


def test_no_side_state_fails():
    with pytest.raises(measure.MeasureError, match="no side state"):
        measure.slowest([])


# SET-UP

def test_corners_from_the_configuration():
    corners = setup.corners()
    assert corners["slow_1p08V_125C"] == setup.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


def test_missing_corner_names_the_configuration():
    with pytest.raises(setup.SetupError, match=r"corner nocorner is not in .*ixlib.toml"):
        setup.corner("nocorner")


def test_corner_without_temperature_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(setup.SetupError, match="c.toml: corner typ has no temp"):
        setup.corners(config)


def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(setup.SetupError, match=r"nothere.spice: extracted netlist not found"):
        setup.netlist_ports(tmp_path / "nothere.spice", "ixst_inv_1")


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt ixst_inv_1"),
    (".subckt ixst_inv_1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "has no .ends"),
    (".subckt ixst_inv_1\n.ends\n", "has no ports"),
])
def test_garbled_netlist_names_the_file(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(setup.SetupError, match=f"garbled.spice: .*{message}"):
        setup.netlist_ports(path, "ixst_inv_1")


def test_netlist_missing_a_pin_fails():
    cell = function.Cell("c", ["A", "B"], {"Y": ("&", "A", "B")})
    with pytest.raises(combinational.CharError, match="pin B is missing"):
        combinational._instance(cell, ["A", "Y", "VDD", "VSS"])


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" time v(a) v(y) i(va) i(vvdd)\n 0 0 1.2 0 x\n")
    with pytest.raises(combinational.CharError, match="point.txt: unreadable row"):
        combinational.read_wrdata(path, 4)
    with pytest.raises(combinational.CharError, match="no data"):
        combinational.read_wrdata(tmp_path / "none.txt", 4)


# LEAKAGE STATES

def test_leakage_state_at_mid_rail_is_refused():
    cell = function.Cell("c", ["A"], {"Y": ("!", "A")})
    states = list(cell.states())
    values = {"leak0": 80e-12, "out0_y": 1.2, "leak1": 90e-12, "out1_y": 0.6}
    with pytest.raises(combinational.CharError, match=r"state A Y sits at 0.6 V"):
        combinational.judge_leakage(cell, TYP, states, values, "c")


def test_leakage_state_just_inside_ten_percent_passes():
    cell = function.Cell("c", ["A"], {"Y": ("!", "A")})
    values = {"leak0": 80e-12, "out0_y": 1.2 - 0.119, "leak1": 90e-12, "out1_y": 0.119}
    found = combinational.judge_leakage(cell, TYP, list(cell.states()), values, "c")
    assert [state["when"] for state in found] == ["!A", "A"]
    values["out1_y"] = 0.121
    with pytest.raises(combinational.CharError):
        combinational.judge_leakage(cell, TYP, list(cell.states()), values, "c")


def voter_levels(cell):
    values = {}
    for index, state in enumerate(cell.states()):
        values[f"leak{index}"] = (100 + index) * 1e-12
        values[f"out{index}_y"] = 1.2 * cell.value("Y", state)
    return values


def test_voter_leakage_in_all_eight_states():
    cell = voter()
    found = combinational.judge_leakage(cell, TYP, list(cell.states()), voter_levels(cell), "maj")
    assert [state["when"] for state in found] == [
        "!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]
    assert found[3]["value_pw"] == pytest.approx(103.0)


@pytest.mark.parametrize("index, when", [(3, "!A&B&C"), (4, "A&!B&!C")])
def test_voter_output_against_the_function_in_each_state(index, when):
    cell = voter()
    values = voter_levels(cell)
    values[f"out{index}_y"] = 1.2 - values[f"out{index}_y"]
    with pytest.raises(combinational.CharError, match=f"in state {when} Y sits at"):
        combinational.judge_leakage(cell, TYP, list(cell.states()), values, "maj")
    del values[f"leak{index}"]
    with pytest.raises(combinational.CharError, match=f"no leakage printed for state {when}"):
        combinational.judge_leakage(cell, TYP, list(cell.states()), values, "maj")


def test_voter_leakage_deck_holds_every_state(tmp_path):
    cell = voter()
    text, states = combinational.leakage_deck(cell, TYP, tmp_path / "n.spice", ["A", "B", "C", "Y", "VDD", "VSS"])
    assert len(states) == 8 and text.count("xdut a b c y vdd vss ixmaj3_1") == 8
    assert "let leak5 = - 1.2 * i(v.x5.vvdd) - 1.2 * i(v.x5.va) - 0 * i(v.x5.vb) - 1.2 * i(v.x5.vc)" in text
    assert ".temp 25" in text and ".lib cornerMOSlv.lib mos_tt" in text


def test_voter_deck_holds_the_side_inputs(tmp_path):
    job = combinational.Job(voter(), TYP, tmp_path / "n.spice", ["A", "B", "C", "Y", "VDD", "VSS"], "B", "Y",
                            {"A": 1, "C": 0}, "fall", tmp_path)
    text, _ = combinational.deck(job)
    assert "va a 0 1.2" in text and "vc c 0 0" in text and "vb b 0 pwl(" in text
    assert "save v(b) v(y) i(vb) i(vvdd)" in text and text.count("\ntran ") == 25


# KIT INVERTER AGAINST THE KIT'S OWN TABLES
# A second characterisation of the same cell: our delays and slews must lie near
# the kit's, which catches a swapped edge or a factor of 2 in the measures.

def kit_table(cell, group):
    from liberty.parser import parse_liberty

    path = kit.root() / kit.KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    library = parse_liberty(path.read_text())
    found = [item for item in library.get_groups("cell") if str(item.args[0]) == cell][0]
    timing = [pin for pin in found.get_groups("pin") if str(pin.args[0]) == "Y"][0].get_groups("timing")[0]
    table = timing.get_groups(group)[0]
    return (table.get_array("index_1").ravel(), table.get_array("index_2").ravel(), table.get_array("values"))


def test_kit_inverter_near_the_kit_tables(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    done = subprocess.run(["signoff", "extract", str(ROOT / "signoff" / "ixlib.toml"), "sg13g2_inv_1"], cwd=ROOT,
                          env=kit.environment(), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    shutil.copy(ROOT / "build" / "extracted" / "sg13g2_inv_1.spice", extracted)
    assert char_main(["sg13g2_inv_1", "--corner", "typ_1p20V_25C", "--out", str(tmp_path / "char"),
                      "--extracted", str(extracted), "--jobs", "2"]) == 0
    result = json.loads((tmp_path / "char" / "typ_1p20V_25C" / "sg13g2_inv_1" / "result.json").read_text())
    arc = result["arcs"][0]
    # The kit drew its tables with another input waveform, which moves points by up to 19%
    # at large input slews, so each point gets 25% and the median 10%.
    errors = []
    for group, edge, key in (("cell_rise", "rise", "delay_ns"), ("cell_fall", "fall", "delay_ns"),
                             ("rise_transition", "rise", "slew_ns"), ("fall_transition", "fall", "slew_ns")):
        slews, loads, values = kit_table("sg13g2_inv_1", group)
        for i, slew in enumerate(result["slews_ns"]):
            for j, load in enumerate(result["loads_pf"]):
                kit_value = values[list(slews).index(slew)][list(loads).index(load)]
                ours = arc[edge][key][i][j]
                assert ours == pytest.approx(kit_value, rel=0.25), (group, slew, load)
                errors.append(abs(ours / kit_value - 1))
    assert float(np.median(errors)) < 0.10
    # Rise and fall differ by more than the tolerance at the largest load, so a swap shows.
    assert arc["rise"]["delay_ns"][0][-1] > 1.15 * arc["fall"]["delay_ns"][0][-1]


def test_failed_run_leaves_no_result(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    # Y is tied low inside, so the output never rises and the run must stop.
    (extracted / "ixst_inv_1.spice").write_text(
        ".subckt ixst_inv_1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u\nR0 Y VSS 1k\n.ends\n")
    stale = tmp_path / "char" / "typ_1p20V_25C" / "ixst_inv_1" / "result.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    status = char_main(["ixst_inv_1", "--corner", "typ_1p20V_25C", "--out", str(tmp_path / "char"),
                        "--extracted", str(extracted), "--jobs", "2"])
    assert status == 1
    assert "ixst_inv_1 A->Y" in capsys.readouterr().err
    assert not stale.exists()


def test_result_carries_the_grid_that_ran(tmp_path):
    cell = function.Cell("c", ["A"], {"Y": ("!", "A")})
    jobs = []
    for edge in ("rise", "fall"):
        job = combinational.Job(cell, TYP, None, [], "A", "Y", {}, edge, tmp_path / edge)
        job.slews, job.loads = (0.05,), (0.002,)
        job.results[(0, 0)] = (0.1, 0.05, 1e-15, 0.004, 1e-9)
        jobs.append(job)
    leakage = [{"when": "!A", "value_pw": 80.0}, {"when": "A", "value_pw": 90.0}]
    result = combinational.assemble(cell, TYP, jobs, leakage)
    assert result["slews_ns"] == [0.05] and result["loads_pf"] == [0.002]
    # The rising output is charged with the 2 fF load's CV2, not the default grid's 1 fF; leakage is
    # under 0.1 aJ here.
    assert result["arcs"][0]["rise"]["energy_pj"][0][0] == pytest.approx(1e-3 - 0.002 * 1.2 ** 2, rel=1e-4)
    jobs[1].loads = (0.003,)
    with pytest.raises(combinational.CharError, match="different grids"):
        combinational.assemble(cell, TYP, jobs, leakage)
