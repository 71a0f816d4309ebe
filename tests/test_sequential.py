import json
import re
import shutil

import numpy as np
import pytest

from ixlib import ROOT, kit, spice
from ixlib.char import combinational, function, sequential, setup
from ixlib.study import qcrit

TYP = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
KIT_LIBERTY = kit.root() / kit.KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def dff():
    return function.from_verilog(ROOT / "cells" / "ixdff_1" / "ixdff_1.v", "ixdff_1")


def flop(tmp_path, cell=None, nodes=()):
    cell = cell or dff()
    return sequential.Flop(cell, TYP, tmp_path / "n.spice", ["CLK", "D", "Q", "VDD", "VSS"], tmp_path, nodes,
                           cell.held())


# FUNCTIONS

def test_flop_body_is_read():
    cell = dff()
    assert cell.inputs == ["CLK", "D"] and cell.outputs == {"Q": function.STATE}
    assert cell.flop == function.Flop("CLK", "D")
    assert cell.held() == {}
    assert cell.value("Q", {"IQ": 1}) == 1


def test_flop_body_with_begin_end_and_an_inverted_output(tmp_path):
    source = tmp_path / "f.v"
    source.write_text("module f (CK, D, Q, QN);\n input CK, D;\n output Q, QN;\n reg Q;\n"
                      " always @(posedge CK) begin\n  Q <= D;\n end\n assign QN = ~Q;\nendmodule\n")
    cell = function.from_verilog(source, "f")
    assert cell.flop.clock == "CK" and cell.outputs == {"Q": "IQ", "QN": ("!", "IQ")}
    assert cell.value("QN", {"IQ": 1}) == 0


@pytest.mark.parametrize("body, message", [
    ("input C, D; output reg Q; always @(negedge C) Q <= D;", "only rising-edge flops"),
    ("input C, D; output reg Q, P; always @(posedge C) begin Q <= D; P <= D; end", "sets 2 registers"),
    ("input C, D; output reg Q; always @(posedge C) Q <= D; always @(posedge D) Q <= C;", "2 always blocks"),
    ("input C, D; output Q; reg P; always @(posedge C) Q <= D;", "reg P is set by no always block"),
    ("input C, D; output reg Q; always @(posedge C) Q <= E;", "reads E, which is no input"),
    ("input C, D; output reg Q; always @(posedge C) Q <= C;", "clock C is also its data"),
    ("input C, D; output Q, Y; reg Q; always @(posedge C) Q <= D; assign Y = Q & D;", "mixes inputs"),
    ("input C, D; output reg Q; always @(posedge C) Q = D;", "cannot read 'Q = D'"),
])
def test_garbled_flop_body_fails(tmp_path, body, message):
    source = tmp_path / "bad.v"
    source.write_text(f"module bad (C, D, Q);\n{body}\nendmodule\n")
    with pytest.raises(function.FunctionError, match=message):
        function.from_verilog(source, "bad")


def test_kit_flop_from_its_liberty():
    cell = function.from_liberty(KIT_LIBERTY, "sg13g2_dfrbp_1")
    assert cell.flop.clock == "CLK" and cell.flop.next_state == "D"
    assert function.text(cell.flop.clear) == "!RESET_B"
    assert cell.outputs == {"Q": "IQ", "Q_N": "IQN"}
    assert cell.held() == {"RESET_B": 1}
    assert cell.value("Q_N", {"IQ": 0}) == 1


def test_kit_latch_is_refused():
    with pytest.raises(function.FunctionError, match="latch group"):
        function.from_liberty(KIT_LIBERTY, "sg13g2_dlhq_1")


def test_scan_flop_is_refused(tmp_path):
    cell = function.from_liberty(KIT_LIBERTY, "sg13g2_sdfrbp_1")
    with pytest.raises(combinational.CharError, match="is not one pin"):
        sequential.plan_for(cell, TYP, tmp_path / "n.spice", [], tmp_path)


@pytest.mark.parametrize("clear, preset, held", [
    (("!", "R"), None, {"R": 1, "S": 0}),
    (None, "S", {"R": 0, "S": 0}),
    (("!", "R"), ("!", "S"), {"R": 1, "S": 1}),
])
def test_held_levels_keep_clear_and_preset_off(clear, preset, held):
    cell = function.Cell("f", ["C", "D", "R", "S"], {"Q": "IQ"}, function.Flop("C", "D", clear, preset))
    assert cell.held() == held


def test_clear_that_the_data_pin_can_set_has_no_held_level():
    cell = function.Cell("f", ["C", "D", "R"], {"Q": "IQ"}, function.Flop("C", "D", ("&", "R", "D")))
    assert cell.held() == {"R": 0}
    cell = function.Cell("f", ["C", "D"], {"Q": "IQ"}, function.Flop("C", "D", "D"))
    with pytest.raises(function.FunctionError, match="keeps clear and preset inactive"):
        cell.held()


@pytest.mark.parametrize("outputs, observed", [({"Q": "IQ", "QN": "IQN"}, "Q"), ({"QN": "IQN", "Q": "IQ"}, "Q"),
                                               ({"QN": "IQN"}, "QN")])
def test_observed_output_follows_the_stored_bit(tmp_path, outputs, observed):
    cell = function.Cell("f", ["CLK", "D"], outputs, function.Flop("CLK", "D"))
    assert flop(tmp_path, cell).observed == observed


def test_flop_whose_output_is_neither_iq_nor_iqn_fails(tmp_path):
    cell = function.Cell("f", ["CLK", "D"], {"Y": "D"}, function.Flop("CLK", "D"))
    with pytest.raises(combinational.CharError, match="f: no output is IQ or IQN"):
        flop(tmp_path, cell).observed


# STATES AND LEAKAGE

def node_list(tmp_path):
    text = (ROOT / "cells" / "ixdff_1" / "nodes.toml").read_text()
    (tmp_path / "cells" / "ixdff_1").mkdir(parents=True)
    (tmp_path / "cells" / "ixdff_1" / "nodes.toml").write_text(text)
    return sequential.checked_nodes("ixdff_1", tmp_path)


def netlist(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(qcrit.standin("ixdff_1", folder=tmp_path).read_text())
    return path


def settled_levels(item):
    """The operating point of every saved state as a clean flop would print it."""
    vdd = item.corner.vdd
    values = {}
    for index, state in enumerate(sequential.STATES):
        master = state.data if state.clock == 0 else state.stored
        levels = {"m": 1 - master, "mb": master, "s": state.stored, "sb": 1 - state.stored, "q": state.stored,
                  "clkn": 1 - state.clock, "clkp": state.clock, "db": 1 - state.data, "nf": 0, "pf": 1,
                  "ng": 0, "pg": 1}
        for net in sequential.nets(item):
            name = f"v({net}_{index})" if net == "q" else f"v(xdut_{index}.{net})"
            values[name] = vdd * levels[net]
        values[f"leak_{index}"] = (100 + index) * 1e-12
        values[f"supply_{index}"] = (200 + index) * 1e-12
    return values


def test_every_state_is_saved_once_in_the_state_run(tmp_path):
    item = flop(tmp_path)
    item.netlist = netlist(tmp_path)
    text = sequential.state_deck(item)
    assert len(sequential.STATES) == 8 and text.count(" ixdff_1\n") == 8
    assert ".temp 25" in text and ".lib cornerMOSlv.lib mos_tt" in text
    # clk1_d0_q1: D at 1, a clock pulse, the clock high again, then D to 0
    assert "vclk_5 clk_5 0 pwl(0n 0 0.2n 0 0.25n 1.2 1n 1.2 1.05n 0 1.8n 0 1.85n 1.2 1e+06n 1.2)" in text
    assert "vd_5 d_5 0 pwl(0n 1.2 2.6n 1.2 2.65n 0 1e+06n 0)" in text


def test_clean_states_give_leakage_with_d_equal_to_q_and_the_clock_low(tmp_path):
    item = flop(tmp_path, nodes=node_list(tmp_path))
    item.netlist = netlist(tmp_path)
    item.power = sequential.judge_states(item, settled_levels(item), "ixdff_1")
    assert sequential.leakage_states(item) == [{"when": "!CLK&!D&!Q", "value_pw": pytest.approx(100.0)},
                                               {"when": "!CLK&D&Q", "value_pw": pytest.approx(103.0)}]
    saved = sequential.check_levels(item, 5, settled_levels(item), "ixdff_1")
    assert saved["m"] == pytest.approx(0.0) and saved["q"] == pytest.approx(1.2)


@pytest.mark.parametrize("index, node", [(0, "m"), (3, "sb"), (7, "q")])
def test_storage_node_at_half_supply_is_refused(tmp_path, index, node):
    item = flop(tmp_path, nodes=node_list(tmp_path))
    item.netlist = netlist(tmp_path)
    values = settled_levels(item)
    name = f"v({node}_{index})" if node == "q" else f"v(xdut_{index}.{node})"
    values[name] = 0.6
    state = sequential.STATES[index]
    with pytest.raises(combinational.CharError, match=f"in state {re.escape(item.when(state))} node {node} sits at 0.6 V"):
        sequential.judge_states(item, values, "ixdff_1")


def test_node_level_just_inside_ten_percent_passes(tmp_path):
    item = flop(tmp_path, nodes=node_list(tmp_path))
    item.netlist = netlist(tmp_path)
    values = settled_levels(item)
    values["v(xdut_0.m)"] = 1.2 - 0.119
    sequential.judge_states(item, values, "ixdff_1")
    values["v(xdut_0.m)"] = 1.2 - 0.121
    with pytest.raises(combinational.CharError, match="node m sits at 1.079 V"):
        sequential.judge_states(item, values, "ixdff_1")


def test_master_is_not_checked_where_d_differs_from_q(tmp_path):
    # With D and Q apart the node list gives no level for the master, which then follows D.
    item = flop(tmp_path, nodes=node_list(tmp_path))
    item.netlist = netlist(tmp_path)
    values = settled_levels(item)
    index = sequential.STATES.index(sequential.State(0, 1, 0))
    values[f"v(xdut_{index}.m)"] = 0.6
    sequential.judge_states(item, values, "ixdff_1")
    values[f"v(q_{index})"] = 0.6
    with pytest.raises(combinational.CharError, match="node q sits at 0.6 V"):
        sequential.judge_states(item, values, "ixdff_1")


@pytest.mark.parametrize("damage, message", [
    (lambda values: values.pop("leak_2"), "no leakage printed for state clk0_d1_q0"),
    (lambda values: values.pop("v(xdut_4.s)"), "no level printed for s in state clk1_d0_q0"),
    (lambda values: values.update(leak_1=-1e-12), "gives leakage -1e-12 W"),
])
def test_missing_or_wrong_state_figures_fail(tmp_path, damage, message):
    item = flop(tmp_path, nodes=node_list(tmp_path))
    item.netlist = netlist(tmp_path)
    values = settled_levels(item)
    damage(values)
    with pytest.raises(combinational.CharError, match=message):
        sequential.judge_states(item, values, "ixdff_1")


def test_node_list_naming_a_net_the_netlist_lacks_fails(tmp_path):
    nodes = node_list(tmp_path)
    path = tmp_path / "cells" / "ixdff_1" / "nodes.toml"
    path.write_text(path.read_text().replace("sb = {", "sbx = {"))
    item = flop(tmp_path, nodes=sequential.checked_nodes("ixdff_1", tmp_path))
    item.netlist = netlist(tmp_path)
    with pytest.raises(combinational.CharError, match="node sbx is not in"):
        sequential.judge_states(item, settled_levels(item), "ixdff_1")
    assert nodes


def test_own_flop_without_a_node_list_fails(tmp_path):
    with pytest.raises(combinational.CharError, match="no node list"):
        sequential.checked_nodes("ixdff_1", tmp_path)
    assert sequential.checked_nodes("sg13g2_dfrbp_1", tmp_path) == ()


def test_node_without_a_level_fails(tmp_path):
    folder = tmp_path / "cells" / "ixdff_1"
    folder.mkdir(parents=True)
    (folder / "nodes.toml").write_text('output = "Q"\n[nodes]\nm = { class = "storage", phase = "clock high" }\n')
    with pytest.raises(combinational.CharError, match="node m has no value"):
        sequential.checked_nodes("ixdff_1", tmp_path)


def test_garbled_line_outside_a_search_stops_the_run(tmp_path, monkeypatch):
    item = flop(tmp_path, nodes=node_list(tmp_path))
    item.netlist = netlist(tmp_path)
    values = settled_levels(item)
    lines = [f"{name} = {value:.6e}" for name, value in values.items()]
    lines[3] = lines[3].replace("e+00", "e+0O")

    def canned(deck, *, name, cell, corner, folder, expect=()):
        return spice.read_log(lines, expect=expect, label=f"{name} ({cell}, {corner})")

    monkeypatch.setattr(sequential.spice, "run", canned)
    start = {state.name: {net: 0.0 for net in sequential.nets(item)} for state in sequential.STATES}
    with pytest.raises(combinational.CharError, match=r"leakage.sp \(ixdff_1, typ_1p20V_25C\): .* is not a number"):
        sequential.settle(item, start)
    lines[3] = lines[3].replace("e+0O", "e+00")
    assert sequential.settle(item, start)["clk0_d0_q0"] == pytest.approx(100e-12)


# SEARCHES

class CannedSession:
    """Stands in for an ngspice session: each transient prints the next canned Q, each meas the next delay."""

    def __init__(self, ends, delays=()):
        self.ends = list(ends)
        self.delays = list(delays)
        self.commands = []

    def command(self, text, expect=(), may_fail=()):
        self.commands.append(text)
        if "\ntran " in f"\n{text}":
            lines = [f"ngspice 12 -> print q_end", f"q_end = {self.ends.pop(0)}"]
        elif text.startswith("meas"):
            lines = [f"clock_to_q          =  {self.delays.pop(0)} targ=  1.3e-09 trig=  1.18e-09"]
        else:
            lines = []
        return spice.read_log(lines, expect=expect, may_fail=may_fail, label="search.sp (ixdff_1, typ_1p20V_25C)")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def search(tmp_path, kind="setup", window=(-1.0, 1.0), steps=3, reference=(0.2, 0.05)):
    item = flop(tmp_path)
    item.ic = {state.name: {"q": 0.0, "m": 1.2} for state in sequential.STATES}
    return sequential.Search(item, kind, "rise", 0, (1, 1), window, steps, tmp_path / "search", reference)


def run_canned(found, ends, delays=()):
    session = CannedSession(ends, delays)
    sequential.run_search(found, session_factory=lambda deck: session)
    return session


def test_failed_capture_at_a_midpoint_lets_the_search_go_on(tmp_path):
    found = search(tmp_path)
    # ends -1 (no capture) and 1; then 0 fails to capture, 0.5 captures, 0.25 captures
    session = run_canned(found, ["1.2e-07", "1.2e+00", "3.0e-07", "1.19e+00", "1.2e+00"],
                         ["2.0e-10", "2.05e-10", "2.1e-10"])
    assert found.value == pytest.approx(0.25)
    assert [probe[0] for probe in found.probes] == [-1.0, 1.0, 0.0, 0.5, 0.25]
    assert [probe[3] for probe in found.probes] == [False, True, False, True, True]
    assert sum(text.startswith("meas") for text in session.commands) == 3
    assert json.loads((found.folder / "probes.json").read_text())[2]["clock_to_q_ns"] is None


def test_push_out_past_ten_percent_fails_the_probe(tmp_path):
    found = search(tmp_path, steps=2)
    # the middle captures 10% late and passes; the next is just past 10% and fails
    run_canned(found, ["0", "1.2", "1.2", "1.2"], ["2.0e-10", "2.2e-10", "2.2001e-10"])
    assert [probe[3] for probe in found.probes] == [False, True, True, False]
    assert found.value == pytest.approx(0.0)


def test_q_just_inside_ten_percent_of_its_rail_counts_as_captured(tmp_path):
    found = search(tmp_path, steps=1)
    run_canned(found, ["0", "1.2", "1.081"], ["2.0e-10", "2.0e-10"])
    assert found.probes[2][3] is True
    found = search(tmp_path, steps=1)
    run_canned(found, ["0", "1.2", "1.079"], ["2.0e-10"])
    assert found.probes[2][3] is False and found.probes[2][2] is None


@pytest.mark.parametrize("ends, says", [(["0", "0"], "-1 ns fails, 1 ns fails"),
                                        (["1.2", "1.2"], "-1 ns passes, 1 ns passes")])
def test_ends_that_do_not_bracket_stop_the_search(tmp_path, ends, says):
    found = search(tmp_path)
    with pytest.raises(sequential.SearchError,
                       match=rf"ixdff_1 setup for D rise, D slew 0.0966 ns, clock slew 0.0966 ns at typ_1p20V_25C: "
                             rf"the ends do not bracket the answer \({says}\)"):
        run_canned(found, ends, ["2.0e-10", "2.0e-10"])
    assert len(found.probes) == 2


def test_garbled_line_inside_a_search_stops_it(tmp_path):
    found = search(tmp_path)
    with pytest.raises(combinational.CharError, match="setup for D rise.*'q_end = 1.2.3': 1.2.3 is not a number"):
        run_canned(found, ["0", "1.2.3"])


def test_failed_clock_to_q_measure_after_capture_stops_the_search(tmp_path):
    class Failing(CannedSession):
        def command(self, text, expect=(), may_fail=()):
            if text.startswith("meas"):
                lines = ["Error: measure  clock_to_q  trig(TRIG) : out of interval",
                         " meas tran clock_to_q trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1 failed!"]
                return spice.read_log(lines, expect=expect, label="search.sp")
            return super().command(text, expect, may_fail)

    found = search(tmp_path)
    session = Failing(["0", "1.2"])
    with pytest.raises(combinational.CharError, match="measure clock_to_q failed"):
        sequential.run_search(found, session_factory=lambda deck: session)


# stop: the capture, then 1.1 x 0.2 ns of clock-to-Q, three Q slews of 0.05 ns and 0.05 ns to settle
@pytest.mark.parametrize("kind, value, stop_ns", [("setup", 0.07, 2.6795), ("setup", -0.2, 2.4095),
                                                  ("hold", -0.035, 2.6445), ("hold", 0.3, 2.3095)])
def test_probe_edges_lie_the_constraint_apart(tmp_path, kind, value, stop_ns):
    found = search(tmp_path, kind)
    found.point = (2, 0)
    clock, data, capture, stop = sequential.waveforms(found, value)
    clock_middle = clock[0][0] + sequential.full(setup.SLEWS_NS[0]) / 2
    data_middle = data[0][0] + sequential.full(setup.SLEWS_NS[-1]) / 2
    assert capture == pytest.approx(clock_middle)
    assert (clock_middle - data_middle if kind == "setup" else data_middle - clock_middle) == pytest.approx(value)
    assert min(clock[0][0], data[0][0]) == pytest.approx(setup.EDGE_NS)
    assert stop == pytest.approx(stop_ns)
    # setup moves D to the new value, hold moves it away from it
    assert [level for _, level in data] == ([0, 1] if kind == "setup" else [1, 0])


@pytest.mark.parametrize("edge", ["high", "low"])
@pytest.mark.parametrize("point, value", [((2,), 0.05), ((2,), 1.5), ((0,), 0.05), ((0,), 1.5)])
def test_pulse_middles_lie_the_width_apart(tmp_path, edge, point, value):
    found = search(tmp_path, "width")
    found.edge, found.point = edge, point
    clock, data, capture, stop = sequential.waveforms(found, value)
    time = np.linspace(0, 10, 200001)
    level = np.interp(time, [point[0] for point in clock], [point[1] for point in clock])
    above = level >= 0.5
    crossings = time[1:][above[1:] != above[:-1]]
    assert len(crossings) == 2 and crossings[1] - crossings[0] == pytest.approx(value, abs=1e-4)
    assert capture == pytest.approx(crossings[0] if edge == "high" else crossings[1], abs=1e-4)
    assert level[0] == (0 if edge == "high" else 1) and data == [(0, 1)]


def test_neighbours_start_from_the_parent_and_widen_with_the_slew_change(tmp_path):
    found = search(tmp_path)
    found.value = 0.07
    points = sequential.children(found)
    assert points == [(0, 1), (2, 1), (1, 0), (1, 2)]
    near = sequential.neighbour(found, (0, 1))
    far = sequential.neighbour(found, (2, 1))
    assert near.steps == 6 and near.reference == found.reference
    half = 0.1 + (0.0966 - 0.0186)
    assert near.window == pytest.approx((0.07 - half, 0.07 + half))
    assert far.window == pytest.approx((0.07 - 0.1 - (2.5074 - 0.0966), 0.07 + 0.1 + (2.5074 - 0.0966)))
    assert sequential.children(near) == [(0, 0), (0, 2)] and sequential.children(sequential.neighbour(found, (1, 2))) == []


def test_width_window_stays_above_zero(tmp_path):
    found = search(tmp_path, "width", window=(0.0, 2.0))
    found.point, found.value = (1,), 0.12
    assert sequential.children(found) == [(0,), (2,)]
    assert sequential.neighbour(found, (0,)).window == pytest.approx((0.0, 0.12 + 0.1 + 0.078))
    assert sequential.neighbour(found, (2,)).window == pytest.approx((0.0, 0.12 + 0.1 + 2.4108))


# ASSEMBLY

def finished(tmp_path, high=(0.10, 0.12), low=(0.15, 0.13), clock_charge=(0.0020, 0.0024)):
    """Sweeps and searches of a made-up flop, with two values wherever the result takes the worst."""
    item = flop(tmp_path)
    item.power = {state.name: 1e-7 for state in sequential.STATES}
    sweeps = sequential.clock_sweeps(item) + sequential.passive_sweeps(item)
    for sweep in sweeps:
        charge = 0.0015
        if sweep.pin == "CLK" and sweep.output is None and sweep.input_edge == "rise":
            charge = clock_charge[sweep.start.stored]
        for i in range(len(sweep.slews)):
            for j in range(len(sweep.loads)):
                delay = 0.2 + 0.01 * i + (0.05 if sweep.output_edge == "fall" else 0)
                sweep.results[(i, j)] = ((delay, delay / 2) if sweep.output else (None, None)) + \
                    (20e-15, charge, 3e-9)
    searches = []
    for stored in (0, 1):
        for kind, edge in (("setup", "rise" if stored == 0 else "fall"), ("hold", "fall" if stored == 0 else "rise")):
            for i in range(3):
                for j in range(3):
                    found = sequential.Search(item, kind, edge, stored, (i, j), (-1, 1), 6, tmp_path)
                    found.value = (0.05 if kind == "setup" else -0.03) + 0.01 * i - 0.001 * j + 0.1 * stored
                    searches.append(found)
        for edge, values in (("high", high), ("low", low)):
            for index in range(3):
                found = sequential.Search(item, "width", edge, stored, (index,), (0, 2), 6, tmp_path)
                found.value = values[stored] + index
                searches.append(found)
    return item, sweeps, searches


@pytest.mark.parametrize("high, low", [((0.10, 0.12), (0.15, 0.13)), ((0.12, 0.10), (0.13, 0.15))])
def test_pulse_width_is_the_worse_q_edge(tmp_path, high, low):
    item, sweeps, searches = finished(tmp_path, high, low)
    result = sequential.assemble(item, sweeps, searches)
    assert result["min_pulse_width"]["high"] == pytest.approx([0.12, 1.12, 2.12])
    assert result["min_pulse_width"]["low"] == pytest.approx([0.15, 1.15, 2.15])


@pytest.mark.parametrize("clock_charge", [(0.0020, 0.0024), (0.0024, 0.0020)])
def test_pin_capacitance_is_the_larger_state(tmp_path, clock_charge):
    item, sweeps, searches = finished(tmp_path, clock_charge=clock_charge)
    result = sequential.assemble(item, sweeps, searches)
    assert result["capacitance_pf"]["CLK"] == {"rise": 0.0024, "fall": 0.0015}
    assert result["capacitance_pf"]["D"] == {"rise": 0.0015, "fall": 0.0015}


def test_result_tables_follow_the_edges(tmp_path):
    item, sweeps, searches = finished(tmp_path)
    result = sequential.assemble(item, sweeps, searches, runs=2)
    arc = result["arcs"][0]
    assert (arc["pin"], arc["output"], arc["type"], arc["sense"]) == ("CLK", "Q", "rising_edge", "non_unate")
    assert arc["rise"]["delay_ns"][1][0] == pytest.approx(0.21) and arc["fall"]["delay_ns"][1][0] == pytest.approx(0.26)
    setup_table = next(entry for entry in result["constraints"] if entry["type"] == "setup_rising")
    hold_table = next(entry for entry in result["constraints"] if entry["type"] == "hold_rising")
    # D rise is the Q = 0 run, D fall the Q = 1 run; the hold for D rise leaves a captured 0
    assert setup_table["rise"][2][1] == pytest.approx(0.069) and setup_table["fall"][2][1] == pytest.approx(0.169)
    assert hold_table["fall"][0][0] == pytest.approx(-0.03) and hold_table["rise"][0][0] == pytest.approx(0.07)
    assert result["flop"] == {"clocked_on": "CLK", "next_state": "D", "clear": None, "preset": None, "held": {}}
    assert [group["when"] for group in result["passive_energy"]["CLK"]] == ["!D&!Q", "D&Q"]
    assert [group["when"] for group in result["passive_energy"]["D"]] == ["!CLK", "CLK"]
    # 20 fJ from the supply, less 100 nW over 3 ns and, for Q rising into 1 fF, 1.44 fJ
    assert arc["rise"]["energy_pj"][0][0] == pytest.approx(0.020 - 0.0003 - 0.00144)
    assert result["runs"] == 2 + sum(sweep.runs for sweep in sweeps)


def test_missing_table_entry_fails(tmp_path):
    item, sweeps, searches = finished(tmp_path)
    searches = [found for found in searches if not (found.kind == "hold" and found.point == (2, 2)
                                                    and found.stored == 0)]
    with pytest.raises(combinational.CharError, match=r"hold.*D fall has no value at \(2, 2\)"):
        sequential.assemble(item, sweeps, searches)
    item, sweeps, searches = finished(tmp_path)
    searches = [found for found in searches if not (found.kind == "width" and found.point == (0,)
                                                    and found.stored == 1 and found.edge == "low")]
    with pytest.raises(combinational.CharError, match="low at clock slew 0.0186 ns has 1 of 2 Q edges"):
        sequential.assemble(item, sweeps, searches)


def test_passive_edge_that_moves_q_fails(tmp_path):
    item = flop(tmp_path)
    sweep = sequential.passive_sweeps(item)[0]
    time = np.linspace(0, 3e-9, 301)
    data = np.column_stack([time, np.interp(time, [0, 1e-10, 2e-10], [0, 0, 1.2]), np.interp(time, [0, 1e-9, 2e-9],
                                                                                              [0, 0, 0.2]),
                            np.zeros_like(time), np.zeros_like(time)])
    with pytest.raises(combinational.CharError, match="Q leaves 0 V on an edge that must not move it"):
        sequential.judge_sweep_point(sweep, data, "x")


def test_passive_edge_energy_is_the_supply_current_over_time(tmp_path):
    # -1 mA into VDD for 1 ns at 1.2 V delivers 1.2 pJ
    sweep = sequential.passive_sweeps(flop(tmp_path))[0]
    time = np.linspace(0, 1e-9, 101)
    data = np.column_stack([time, np.interp(time, [0, 1e-10, 2e-10], [0, 0, 1.2]), np.zeros_like(time),
                            np.zeros_like(time), np.full_like(time, -1e-3)])
    delay, slew, energy, capacitance, end = sequential.judge_sweep_point(sweep, data, "x")
    assert energy == pytest.approx(1.2e-12) and end == pytest.approx(1e-9)


# HELD PINS

def held_flop(tmp_path, which):
    """A kit flop whose RESET_B is held at 1, or a made-up one whose clear R is held at 0."""
    if which == "RESET_B":
        cell = function.from_liberty(KIT_LIBERTY, "sg13g2_dfrbp_1")
        ports = ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"]
    else:
        cell = function.Cell("f", ["CLK", "D", "R"], {"Q": "IQ"}, function.Flop("CLK", "D", "R"))
        ports = ["CLK", "D", "R", "Q", "VDD", "VSS"]
    item = sequential.Flop(cell, TYP, tmp_path / "n.spice", ports, tmp_path, (), cell.held())
    item.ic = {state.name: {"q": 0.0} for state in sequential.STATES}
    return item


@pytest.mark.parametrize("pin, level, edges", [("RESET_B", 1, {"fall": 0.002, "rise": 0.003}),
                                               ("R", 0, {"rise": 0.002, "fall": 0.003})])
def test_held_pin_capacitance_of_each_edge(tmp_path, monkeypatch, pin, level, edges):
    item = held_flop(tmp_path, pin)
    assert item.held[pin] == level
    decks = []

    def canned(deck, *, name, cell, corner, folder, expect=()):
        decks.append(deck)
        # the first pulse edge moves 2.4 fC, the second 3.6 fC, and the clear leaves Q at 0
        return {"first": -2.4e-15, "second": 3.6e-15, "q_end": 0.01}

    monkeypatch.setattr(sequential.spice, "run", canned)
    found = sequential.held_capacitance(item, pin)
    assert found == pytest.approx(edges)
    assert f"v{pin.lower()} {pin.lower()} 0 pwl(0n {1.2 * level:g} 0.1n {1.2 * level:g}" in decks[0]


# A SECOND SIMULATION
# The saved-state searches against plain decks that set the state with clock edges of
# their own: at the table's setup, hold or pulse width the flop captures with at most 10%
# push-out, and 30% short of it (at least 10 ps) it does not. The rise and fall tables of
# ixdff_1 differ by more than that, so a swap shows. Its high and low pulse widths differ
# by about 6 ps, which these runs do not resolve.

PLAIN = """* second simulation of ixdff_1
.lib cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
{options}
xdut clk d q vdd vss ixdff_1
vvdd vdd 0 1.2
vvss vss 0 0
vclk clk 0 pwl({clock})
vd d 0 pwl({data})
cq q 0 {load}p
.control
tran 10p 9n 0 10p
meas tran clock_to_q trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 {q_edge}=1 from={after}n
let q_end = v(q)[length(v(q)) - 1]
print q_end
.endc
.end
"""
SLEW = 0.0966
RAMP = SLEW / 0.6
MIDDLE = 6.0  # the judged clock rise


def plain_deck(folder, name, clock, data, new):
    """(captured, clock-to-Q ns or None) of the clock rise after 5 ns, with points in ns and shares of VDD."""
    deck = PLAIN.format(netlist=folder / "n.spice", options=setup.OPTIONS, load=sequential.CONSTRAINT_LOAD_PF,
                        clock=" ".join(f"{time:.6g}n {level * 1.2:g}" for time, level in clock),
                        data=" ".join(f"{time:.6g}n {level * 1.2:g}" for time, level in data),
                        q_edge="rise" if new else "fall", after=5)
    values = spice.run(deck, name=f"{name}.sp", folder=folder / name, expect=["q_end"], may_fail=["clock_to_q"])
    captured = abs(values["q_end"] - 1.2 * new) <= 0.12
    return captured, values["clock_to_q"] * 1e9 if captured else None


def plain_constraint(folder, name, kind, data_edge, value):
    """A clock pulse at 1 ns stores the opposite value; D and the rise at 6 ns then lie value apart."""
    new = 1 if (kind == "setup") == (data_edge == "rise") else 0
    old = 1 - new
    if kind == "setup":
        data = [(0, old), (MIDDLE - value - RAMP / 2, old), (MIDDLE - value + RAMP / 2, new)]
    else:
        data = [(0, old), (3.5, old), (3.6, new), (MIDDLE + value - RAMP / 2, new), (MIDDLE + value + RAMP / 2, old)]
    clock = [(0, 0), (1, 0), (1.05, 1), (3, 1), (3.05, 0), (MIDDLE - RAMP / 2, 0), (MIDDLE + RAMP / 2, 1)]
    return plain_deck(folder, name, clock, data, new)


def plain_width(folder, name, edge, new, width):
    """A high pulse from 6 ns, or a low pulse that ends at 6 ns, after D has moved to the new value."""
    old = 1 - new
    clock = [(0, 0), (1, 0), (1.05, 1), (3, 1), (3.05, 0)]
    if edge == "high":
        data = [(0, old), (3.5, old), (3.6, new)]
        clock += sequential.pulse(MIDDLE - RAMP / 2, RAMP, width, 0, 1)
    else:
        # the clock rises at 4 ns with D still old, and D moves while it is high
        data = [(0, old), (4.5, old), (4.6, new)]
        clock += [(4, 0), (4.05, 1)] + sequential.pulse(MIDDLE - width - RAMP / 2, RAMP, width, 1, 0)
    return plain_deck(folder, name, clock, data, new)


@pytest.fixture(scope="module")
def dff_typical(tmp_path_factory):
    """Saved states, clock-to-Q at the centre slew, and the centre searches of the ixdff_1 schematic:
    all four constraint tables and the two pulse widths for Q rising."""
    folder = tmp_path_factory.mktemp("dff")
    shutil.copy(qcrit.standin("ixdff_1", folder=folder), folder / "n.spice")
    plan = sequential.plan_for(dff(), TYP, folder / "n.spice", ["CLK", "D", "Q", "VDD", "VSS"], folder / "run")
    item = plan.flop
    item.ic = sequential.set_states(item)
    item.power = sequential.settle(item, item.ic)
    found = []
    for sweep in sequential.clock_sweeps(item):
        sweep.slews, sweep.loads = (sequential.CONSTRAINT_SLEWS_NS[1],), (sequential.CONSTRAINT_LOAD_PF,)
        sequential.run_sweep(sweep)
        for centre in sequential.first_searches(item, sweep.start.stored):
            if centre.kind != "width" or centre.stored == 0:
                centre.reference = sweep.results[(0, 0)][:2]
                found.append(sequential.run_search(centre))
    return folder, item, found


def short_of(value):
    return value - max(0.3 * abs(value), 0.01)


@pytest.mark.parametrize("kind, data_edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_searched_constraints_hold_in_a_plain_deck(dff_typical, kind, data_edge):
    folder, item, found = dff_typical
    tables = {(entry.kind, entry.data_edge): entry for entry in found if entry.kind != "width"}
    mine = tables[(kind, data_edge)]
    other = tables[(kind, "fall" if data_edge == "rise" else "rise")]
    limit = (1 + sequential.PUSH_OUT) * mine.reference[0]
    captured, delay = plain_constraint(folder, f"{kind}_{data_edge}_at", kind, data_edge, mine.value)
    assert captured and delay <= limit + 0.001
    captured, delay = plain_constraint(folder, f"{kind}_{data_edge}_short", kind, data_edge, short_of(mine.value))
    assert not captured or delay > limit
    # a swapped table would put the other edge's value here
    if other.value < mine.value - 0.01:
        captured, delay = plain_constraint(folder, f"{kind}_{data_edge}_swapped", kind, data_edge, other.value)
        assert not captured or delay > limit


@pytest.mark.parametrize("edge", ["high", "low"])
def test_searched_pulse_widths_hold_in_a_plain_deck(dff_typical, edge):
    folder, item, found = dff_typical
    widths = {entry.edge: entry for entry in found if entry.kind == "width"}
    mine, other = widths[edge], widths["low" if edge == "high" else "high"]
    limit = (1 + sequential.PUSH_OUT) * mine.reference[0]
    captured, delay = plain_width(folder, f"width_{edge}_at", edge, 1, mine.value)
    assert captured and delay <= limit + 0.001
    captured, delay = plain_width(folder, f"width_{edge}_short", edge, 1, short_of(mine.value))
    assert not captured or delay > limit
    if other.value < mine.value - 0.01:
        captured, delay = plain_width(folder, f"width_{edge}_swapped", edge, 1, other.value)
        assert not captured or delay > limit


def test_state_run_and_leakage_of_the_schematic(dff_typical):
    folder, item, found = dff_typical
    states = {state["when"]: state["value_pw"] for state in sequential.leakage_states(item)}
    assert set(states) == {"!CLK&!D&!Q", "!CLK&D&Q"}
    assert all(50 < value < 1000 for value in states.values())
    assert item.ic["clk0_d0_q1"]["q"] == pytest.approx(1.2, abs=0.01)
    assert item.ic["clk1_d1_q0"]["m"] == pytest.approx(1.2, abs=0.05)


# SESSIONS

RC = "* rc\n.temp 25\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n"


def test_session_runs_commands_on_one_loaded_deck(tmp_path):
    with spice.Session(RC, name="rc.sp", cell="c", corner="typ", folder=tmp_path / "s") as session:
        first = session.command("tran 10p 5n\nlet b_end = v(b)[length(v(b)) - 1]\nprint b_end", expect=["b_end"])
        second = session.command("alter r1 = 2k\ntran 10p 5n\nlet b_end = v(b)[length(v(b)) - 1]\nprint b_end",
                                 expect=["b_end"])
    # an RC of 1 ns and then 2 ns after a 1 ns ramp, read 4 ns after it
    assert first["b_end"] == pytest.approx(1 - (np.exp(-4) - np.exp(-5)), abs=0.002)
    assert second["b_end"] == pytest.approx(1 - 2 * (np.exp(-2) - np.exp(-2.5)), abs=0.002)
    assert "@@ixlib-3@@" in (tmp_path / "s" / "run.log").read_text()


@pytest.mark.parametrize("text, message", [
    ("bogus", "rc.sp \\(c, typ\\): ngspice: bogus: no such command"),
    ("tran 10p 2n\nmeas tran x find v(zz) at=1n", "measure x failed"),
    ("print 1", "no value for b_end"),
])
def test_session_error_stops_with_the_deck_named(tmp_path, text, message):
    with spice.Session(RC, name="rc.sp", cell="c", corner="typ", folder=tmp_path / "s") as session:
        with pytest.raises(spice.SpiceError, match=message):
            session.command(text, expect=["b_end"])


def test_session_takes_commands_up_to_its_limit(tmp_path):
    with spice.Session(RC, name="rc.sp", cell="c", folder=tmp_path / "s", commands=3) as session:
        for index in range(3):
            session.command(f"let x = {index}")
        with pytest.raises(spice.SpiceError, match=r"rc\.sp \(c\): 'let x = 3' is past the limit of 3 commands"):
            session.command("let x = 3")


def test_session_row_limit_holds_after_destroy(tmp_path):
    # 5 ns at 10 ps gives 511 rows and 6 ns gives 611
    with spice.Session(RC, name="rc.sp", folder=tmp_path / "s", rows=511) as session:
        session.command("tran 10p 5n")
        session.command("destroy all")
        with pytest.raises(spice.SpiceError, match=r"rc\.sp: an analysis reached the limit of 511 rows"):
            session.command("tran 10p 6n")
    with spice.Session(RC, name="rc.sp", folder=tmp_path / "t", rows=510) as session:
        with pytest.raises(spice.SpiceError, match="the limit of 510 rows"):
            session.command("tran 10p 5n")


@pytest.mark.parametrize("text, message", [
    ("shell sleep 5", "'shell sleep 5': no count bounds a shell line"),
    ("tran 10p 1n\ndelete all", "'delete all': the row limit is set by ixlib.spice"),
    ("option itl4=50", "'option itl4=50': the iteration limits are set by ixlib.spice"),
])
def test_session_refuses_lines_without_a_count(tmp_path, text, message):
    with spice.Session(RC, name="rc.sp", folder=tmp_path / "s") as session:
        with pytest.raises(spice.SpiceError, match=f"rc.sp: {message}"):
            session.command(text)
        assert "@@ixlib-2@@" not in (tmp_path / "s" / "run.log").read_text()


def test_session_reset_keeps_the_row_limit(tmp_path):
    with spice.Session(RC, name="rc.sp", folder=tmp_path / "s", rows=511) as session:
        session.command("reset")
        with pytest.raises(spice.SpiceError, match="the limit of 511 rows"):
            session.command("tran 10p 6n")


def test_session_that_ngspice_leaves_fails(tmp_path):
    with spice.Session(RC, name="rc.sp", folder=tmp_path / "t") as session:
        with pytest.raises(spice.SpiceError, match="ended before 'quit' was done"):
            session.command("quit")


def test_session_with_a_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="broken.sp"):
        spice.Session("* broken\n.temp 25\nr1 a\n.end\n", name="broken.sp", folder=tmp_path / "s")


# SCHEDULING

class StagedPlan:
    """A flop plan whose first session hands on two more, the second of which fails where told."""

    def __init__(self, failing):
        self.failing = failing
        self.done = []

    def first(self):
        return [self.start]

    def start(self):
        self.done.append("start")
        return [lambda: self.step("sweep"), lambda: self.step("search")]

    def step(self, name):
        if name == self.failing:
            raise combinational.CharError(f"ixdff_1 {name} at typ_1p20V_25C: made to fail")
        self.done.append(name)
        return []

    def assemble(self):
        return {"cell": "ixdff_1", "runs": len(self.done)}


@pytest.mark.parametrize("failing", [None, "search"])
def test_sessions_handed_on_run_and_a_failure_leaves_no_result(tmp_path, monkeypatch, capsys, failing):
    from ixlib.char import __main__ as entry

    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(qcrit.standin("ixdff_1", folder=tmp_path), extracted / "ixdff_1.spice")
    plans = []
    monkeypatch.setattr(entry.sequential, "plan_for", lambda *args: plans.append(StagedPlan(failing)) or plans[-1])
    stale = tmp_path / "char" / "typ_1p20V_25C" / "ixdff_1" / "result.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    status = entry.main(["ixdff_1", "--corner", "typ_1p20V_25C", "--out", str(tmp_path / "char"),
                         "--extracted", str(extracted), "--jobs", "2"])
    printed = capsys.readouterr()
    if failing:
        assert status == 1 and "ixdff_1 search at typ_1p20V_25C: made to fail" in printed.err
        assert not stale.exists()
    else:
        assert status == 0 and sorted(plans[0].done) == ["search", "start", "sweep"]
        assert json.loads(stale.read_text())["runs"] == 3
        assert "ixdff_1 typ_1p20V_25C: 3 runs in" in printed.out and "(3 sessions)" in printed.out


def test_reference_is_the_clock_to_q_of_the_searched_q_edge(tmp_path):
    item = flop(tmp_path)
    plan = sequential.Plan(item)
    plan.sweeps = sequential.clock_sweeps(item)
    row, column = setup.SLEWS_NS.index(0.0966), setup.LOADS_PF.index(sequential.CONSTRAINT_LOAD_PF)
    for sweep in plan.sweeps:
        sweep.results[(row, column)] = (0.2 if sweep.output_edge == "rise" else 0.25, 0.04, 0, 0, 0)
    # setup for D rise leaves Q = 0 and makes it rise; hold for D rise leaves Q = 1 and makes it fall
    rising = sequential.Search(item, "setup", "rise", 0, (1, 1), (-1, 1), 10, tmp_path)
    falling = sequential.Search(item, "hold", "rise", 1, (0, 1), (-1, 1), 6, tmp_path)
    assert plan.reference(rising) == (0.2, 0.04) and plan.reference(falling) == (0.25, 0.04)
    off_grid = sequential.Search(item, "width", "high", 0, (2,), (0, 2), 6, tmp_path)
    with pytest.raises(combinational.CharError, match="high pulse width .* no clock-to-Q to judge push-out against"):
        plan.reference(off_grid)
