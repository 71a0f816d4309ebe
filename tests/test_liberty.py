import copy
import json

import pytest
from liberty.parser import parse_liberty

from ixlib import ROOT, liberty, verilog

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


# COMMITTED LIBERTY

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_reads_back(corner):
    text = (ROOT / "lib" / f"ixlib_{corner}.lib").read_text()
    library = parse_liberty(text)
    assert str(library.args[0]) == f"ixlib_{corner}"
    cell = cell_group(text, "ixst_inv_1")
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values = pins["Y"].get_groups("timing")[0].get_groups(group)[0].get_array("values")
        assert values.shape == (5, 5) and (values > 0).all()
    assert len(cell.get_groups("leakage_power")) == 2


def test_slow_corner_is_slower():
    delays = {}
    for corner in CORNERS:
        cell = cell_group((ROOT / "lib" / f"ixlib_{corner}.lib").read_text(), "ixst_inv_1")
        pin = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y"][0]
        delays[corner] = pin.get_groups("timing")[0].get_groups("cell_rise")[0].get_array("values")
    assert (delays["slow_1p08V_125C"] > delays["typ_1p20V_25C"]).all()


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
    text = verilog.library_text(["ixst_inv_1"], ROOT / "lib" / "ixlib_typ_1p20V_25C.lib")
    assert text == (ROOT / "verilog" / "ixlib.v").read_text()
