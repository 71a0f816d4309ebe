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
