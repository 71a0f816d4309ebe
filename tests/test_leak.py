import math
import shutil
import tomllib

import pytest

from ixlib import ROOT, datasheet, leak
from ixlib.char import combinational, function, sequential, setup
from ixlib.study import qcrit
from test_sequential import settled_levels

TYP = setup.corner("typ_1p20V_25C")
LIMITS = ROOT / "signoff" / "ixlib.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"


def row_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == "static_current")["max"]


# PICKS

@pytest.mark.parametrize("cells", [["a", "b"], ["b", "a"]])
def test_largest_current_is_picked_in_either_order(cells):
    currents = {"a": {"!A": 2e-9, "A": 5e-9}, "b": {"!A": 7e-9, "A": 1e-9}}
    assert leak.largest(currents, cells) == ("b", "!A", 7e-9)
    currents = {"a": {"A": 5e-9, "!A": 2e-9}, "b": {"A": 1e-9, "!A": 4e-9}}
    assert leak.largest(currents, cells) == ("a", "A", 5e-9)


@pytest.mark.parametrize("currents", [{"a": {"!A": 1e-9}}, {"a": {"!A": 1e-9}, "b": {}}])
def test_cell_with_no_current_fails(currents):
    with pytest.raises(leak.LeakError, match="b: no supply current"):
        leak.largest(currents, ["a", "b"])


@pytest.mark.parametrize("value, message", [
    (None, "no supply current printed for state A"),
    ("0.3n", "is not a number"),
    (math.nan, "is not a number"),
    (0.0, "draws 0 A"),
    (-2e-12, "draws -2e-12 A"),
])
def test_missing_garbled_or_impossible_current_fails(value, message):
    values = {"supply0": 1e-10, "supply1": value}
    with pytest.raises(leak.LeakError, match=f"inv: .*{message}"):
        leak.supply_currents(values, {"!A": "supply0", "A": "supply1"}, "inv")


# CHECKED STATES

def test_flop_node_just_past_ten_percent_is_refused(tmp_path, monkeypatch, capsys):
    netlist = qcrit.standin("ixdff_1", folder=tmp_path)
    item = sequential.plan_for(function.from_verilog(ROOT / "cells" / "ixdff_1" / "ixdff_1.v", "ixdff_1"),
                               TYP, netlist, setup.netlist_ports(netlist, "ixdff_1"), tmp_path).flop
    values = settled_levels(item)
    monkeypatch.setattr(sequential, "set_states", lambda flop: {})
    monkeypatch.setattr(sequential, "settle_values", lambda flop, start: (values, "ixdff_1 leakage"))

    values["v(xdut_0.m)"] = 1.2 - 0.119
    assert leak.measure(["ixdff_1"], TYP, netlist, tmp_path) == pytest.approx(207e-12)
    assert "max_nA = 0.207" in capsys.readouterr().out
    values["v(xdut_0.m)"] = 1.2 - 0.121
    with pytest.raises(leak.LeakError, match="node m sits at 1.079 V"):
        leak.measure(["ixdff_1"], TYP, netlist, tmp_path)


def test_output_just_past_ten_percent_is_refused(tmp_path, monkeypatch):
    netlist = qcrit.standin("ixst_inv_1", folder=tmp_path)
    cell = function.from_verilog(ROOT / "cells" / "ixst_inv_1" / "ixst_inv_1.v", "ixst_inv_1")
    states = list(cell.states())
    values = {"leak0": 70e-12, "leak1": 80e-12, "supply0": 60e-12, "supply1": 45e-12,
              "out0_y": 1.2 - 0.119, "out1_y": 0.0}
    monkeypatch.setattr(combinational, "leakage_values", lambda *arguments: (states, values, "ixst_inv_1 leakage"))
    assert leak.cell_currents("ixst_inv_1", TYP, netlist, tmp_path) == {"!A": 60e-12, "A": 45e-12}
    values["out0_y"] = 1.2 - 0.121
    with pytest.raises(leak.LeakError, match="in state !A Y sits at 1.079 V"):
        leak.measure(["ixst_inv_1"], TYP, netlist, tmp_path)


# SIGNOFF'S ENVIRONMENT

def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.temp 25\n.param vdd=1.2\n")
    found = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
             "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
             "SIGNOFF_DIR": str(tmp_path)}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_corner_comes_from_signoff(tmp_path):
    corner = leak.corner_from(environment(tmp_path, SIGNOFF_VDD="1.08", SIGNOFF_TEMP="125", SIGNOFF_PROCESS="ss",
                                          SIGNOFF_CORNER="slow_1p08V_125C"))
    assert (corner.name, corner.section, corner.vdd, corner.temp) == ("slow_1p08V_125C", "mos_ss", 1.08, 125.0)
    text = combinational._header("t", corner, tmp_path / "cells.spice")
    assert f'.include "{tmp_path / "header.spice"}"' in text and "cornerMOSlv" not in text


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_VDD": "1.2V"}, "is not a number"),
    ({"SIGNOFF_PROCESS": "nokit"}, "SIGNOFF_PROCESS 'nokit'"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "signoff's header not found"),
])
def test_missing_or_garbled_environment_fails(tmp_path, changes, message):
    with pytest.raises(leak.LeakError, match=message):
        leak.corner_from(environment(tmp_path, **changes))


def test_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for key in leak.ENVIRONMENT:
        monkeypatch.delenv(key, raising=False)
    assert leak.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_netlist_without_cells_fails(tmp_path):
    with pytest.raises(leak.LeakError, match="netlist not found"):
        leak.cells_of(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text("* nothing\n.end\n")
    with pytest.raises(leak.LeakError, match="no .subckt"):
        leak.cells_of(tmp_path / "cells.spice")


# NGSPICE RUNS

def test_first_voter_structure_fails_the_row(tmp_path, capsys):
    # The first ixstmaj3_1, with its feedback pair on the C-branch nodes, fights a rail
    # device in two input states (design review, U2).
    (tmp_path / "cells" / "ixstmaj3_1").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "ixstmaj3_1_first.cdl", tmp_path / "cells" / "ixstmaj3_1" / "ixstmaj3_1.cdl")
    shutil.copy(ROOT / "cells" / "ixstmaj3_1" / "ixstmaj3_1.v", tmp_path / "cells" / "ixstmaj3_1" / "ixstmaj3_1.v")
    netlist = qcrit.standin("ixstmaj3_1", folder=tmp_path / "netlist", root=tmp_path)
    current = leak.measure(["ixstmaj3_1"], TYP, netlist, tmp_path / "runs", root=tmp_path)
    assert current * 1e9 > row_limit()
    assert 90e-6 < current < 110e-6
    assert "largest in state !A&!B&C" in capsys.readouterr().out


def test_inverter_figure_is_its_liberty_leakage_over_vdd(tmp_path):
    # Every input is low in the state of the largest current, so no input source adds to
    # the Liberty power there and the two must agree.
    netlist = EXTRACTED / "ixst_inv_1.spice"
    currents = leak.cell_currents("ixst_inv_1", TYP, netlist, tmp_path)
    state, current = max(currents.items(), key=lambda item: item[1])
    assert state == "!A"
    _, group = datasheet.liberty_cell(ROOT / "lib" / "ixlib_typ_1p20V_25C.lib", "ixst_inv_1")
    power_pw = datasheet.leakage_states(group, "ixst_inv_1")[state]
    assert current * TYP.vdd * 1e12 == pytest.approx(power_pw, rel=0.01)
