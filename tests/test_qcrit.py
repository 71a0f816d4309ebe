import copy
import json
import math

import numpy as np
import pytest

import ixlib

from ixlib import ROOT, raw
from ixlib.study import nodes, qcrit, report
from ixlib.study.__main__ import main as study_main

CASES = ROOT / "tests" / "cases"
LOAD = CASES / "qcrit_inv_load.spice"
RESOLUTION = qcrit.TOP_FC / 2 ** qcrit.STEPS


def threshold_probe(threshold, charges=None):
    def probe(charge):
        if charges is not None:
            charges.append(charge)
        return {"charge_fc": charge, "upset": charge >= threshold}
    return probe


def entry(value, node="yn", state="010"):
    above = qcrit.TOP_FC if value is None else None
    return {"node": node, "class": "voter", "state": state, "qcrit_fc": value, "above_fc": above}


# SEARCH

def test_search_from_zero_runs_to_a_number():
    charges = []
    found = qcrit.search(threshold_probe(37.3, charges))
    assert charges[:2] == [0.0, qcrit.TOP_FC] and len(charges) == 2 + qcrit.STEPS
    assert 37.3 <= found["qcrit_fc"] < 37.3 + RESOLUTION
    assert found["low_fc"] < 37.3 and found["qcrit_fc"] - found["low_fc"] == pytest.approx(RESOLUTION)
    assert found["above_fc"] is None


def test_top_that_does_not_upset_gives_above():
    found = qcrit.search(threshold_probe(math.inf))
    assert found["qcrit_fc"] is None and found["above_fc"] == qcrit.TOP_FC and len(found["probes"]) == 2
    assert qcrit.label(found) == "above 200 fC"


def test_threshold_just_below_and_just_above_the_top():
    assert qcrit.search(threshold_probe(199.99))["qcrit_fc"] == qcrit.TOP_FC
    assert qcrit.search(threshold_probe(200.01))["qcrit_fc"] is None


def test_upset_with_no_strike_stops_the_search():
    with pytest.raises(qcrit.StudyError, match="yn 010: upsets with no strike"):
        qcrit.search(threshold_probe(0.0), where="yn 010")


@pytest.mark.parametrize("bad", [None, {}, {"upset": "yes"}, {"upset": 1}, "upset"])
def test_garbled_or_missing_result_stops_the_search(bad):
    def probe(charge):
        return bad if charge == qcrit.TOP_FC else {"upset": False}
    with pytest.raises(qcrit.StudyError, match="(no result|garbled result) at 200 fC"):
        qcrit.search(probe)


# LEAST

@pytest.mark.parametrize("values", [(12.3, 11.3), (11.3, 12.3)])
def test_least_picks_the_smaller_in_either_order(values):
    assert qcrit.least([entry(value) for value in values])["qcrit_fc"] == 11.3


@pytest.mark.parametrize("values", [(None, 150.0), (150.0, None)])
def test_above_is_greater_than_any_number_in_either_position(values):
    assert qcrit.least([entry(value) for value in values])["qcrit_fc"] == 150.0


def test_least_of_above_results_is_above():
    assert qcrit.label(qcrit.least([entry(None), entry(None, node="nab")])) == "above 200 fC"


@pytest.mark.parametrize("bad", [
    {"qcrit_fc": "12", "above_fc": None},
    {"qcrit_fc": True, "above_fc": None},
    {"qcrit_fc": None, "above_fc": None},
    {"qcrit_fc": 12.0, "above_fc": 200.0},
    {"qcrit_fc": float("nan"), "above_fc": None},
    {"above_fc": None},
    None,
])
def test_garbled_search_result_fails_the_pick(bad):
    with pytest.raises(qcrit.StudyError, match="garbled search result"):
        qcrit.least([entry(12.0), bad])


def test_least_of_nothing_fails():
    with pytest.raises(qcrit.StudyError, match="no search results"):
        qcrit.least([])


# NODE LISTS

MIRROR_NODES = ("yn", "nab", "pab", "nc", "pc")
SCHMITT_NODES = ("yn", "x", "z", "nab0", "nc0", "nab1", "nc1", "pab0", "pc0", "pab1", "pc1")


@pytest.mark.parametrize("cell, voter_nodes", [("ixmaj3_1", MIRROR_NODES), ("ixstmaj3_1", SCHMITT_NODES)])
def test_voter_node_lists(cell, voter_nodes):
    targets = nodes.load(cell)
    assert targets.output == "Y"
    assert {node.name: node.kind for node in targets.nodes} == {**{name: "voter" for name in voter_nodes}, "Y": "output"}


def test_storage_node_keeps_its_phase(tmp_path):
    path = tmp_path / "nodes.toml"
    path.write_text('output = "Q"\n[nodes]\nm1 = { class = "storage", phase = "clock low" }\n')
    assert nodes.load("ixdff_1", path).nodes == (nodes.Node("m1", "storage", "clock low"),)


def test_flop_node_list():
    targets = nodes.load("ixdff_1")
    assert targets.output == "Q"
    phases = {node.name: node.phase for node in targets.nodes if node.kind == "storage"}
    assert phases == {"m": "clock high", "mb": "clock high", "s": "clock low", "sb": "clock low"}


@pytest.mark.parametrize("q, expected", [(0, {"m": 1, "mb": 0, "s": 0, "sb": 1, "Q": 0}),
                                         (1, {"m": 0, "mb": 1, "s": 1, "sb": 0, "Q": 1})])
def test_node_levels_follow_q(q, expected):
    targets = nodes.load("ixdff_1")
    assert {node.name: node.level({"Q": q}) for node in targets.nodes} == expected


def test_node_level_needs_its_pins():
    node = nodes.Node("m", "storage", "clock high", "!Q & D")
    with pytest.raises(nodes.NodesError, match="needs D"):
        node.level({"Q": 1})
    with pytest.raises(nodes.NodesError, match="has no value"):
        nodes.Node("yn", "voter").level({"A": 1})


@pytest.mark.parametrize("text, message", [
    ('output = "Y"\n[nodes]\nyn = { class = "latch" }\n', "class 'latch'"),
    ('output = "Q"\n[nodes]\nm = { class = "storage", phase = "clock rise" }\n', "phase 'clock rise'"),
    ('output = "Q"\n[nodes]\nm = { class = "storage", phase = "clock high", value = "!(Q" }\n', "ends too early"),
    ('output = "Q"\n[nodes]\nm = { class = "storage", phase = "clock high", value = 1 }\n', "not a function"),
    ('output = "Y"\n[nodes]\nm1 = { class = "storage" }\n', "names no clock phase"),
    ('output = "Y"\n[nodes]\nyn = { class = "voter", phase = "high" }\n', "has a phase"),
    ('output = "Y"\n[nodes]\nyn = { class = "voter", weight = 2 }\n', "unknown key weight"),
    ('output = "Y"\n[nodes]\nyn = "voter"\n', "not a table"),
    ('output = "Y"\n[nodes]\nyn = { class = "voter" }\nYN = { class = "voter" }\n', "listed twice"),
    ('[nodes]\nyn = { class = "voter" }\n', "no output named"),
    ('output = "Y"\n', r"no \[nodes\]"),
    ('output = "Y"\nextra = 1\n[nodes]\nyn = { class = "voter" }\n', "unknown key extra"),
    ('output = "Y"\n[nodes\n', "nodes.toml: "),
])
def test_garbled_node_list_fails(tmp_path, text, message):
    path = tmp_path / "nodes.toml"
    path.write_text(text)
    with pytest.raises(nodes.NodesError, match=message):
        nodes.load("ixmaj3_1", path)


def test_missing_node_list_fails(tmp_path):
    with pytest.raises(nodes.NodesError, match="node list of ixmaj3_1 not found"):
        nodes.load("ixmaj3_1", tmp_path / "nodes.toml")


# NETLISTS AND SET-UP

def test_stand_in_nets_and_extracted_form(tmp_path):
    path = qcrit.standin("ixmaj3_1", tmp_path)
    assert sum(line.startswith("XM") for line in path.read_text().splitlines()) == 12
    assert qcrit.nets(path, "ixmaj3_1") == {"a", "b", "c", "y", "vdd", "vss", "yn", "nab", "pab", "nc", "pc"}
    extracted = tmp_path / "x.spice"
    extracted.write_text("* x\n.subckt x A Y VDD VSS\nX0 Y A mid VSS sg13_lv_nmos ad=0.1p\n+ w=0.5u l=0.13u\n"
                         "X1 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nCw0 mid\n+ VDD 1e-16\n.ends x\n")
    assert qcrit.nets(extracted, "x") == {"a", "y", "vdd", "vss", "mid"}


def prepared(tmp_path, cell="ixmaj3_1", nodes_path=None):
    return qcrit.prepare(cell, qcrit.standin(cell, tmp_path / "standin"), load_netlist=LOAD,
                         folder=tmp_path / cell, nodes_path=nodes_path, kind="stand-in")


def test_node_missing_from_the_netlist_fails(tmp_path):
    path = tmp_path / "nodes.toml"
    path.write_text('output = "Y"\n[nodes]\nyn = { class = "voter" }\nnx = { class = "voter" }\n')
    with pytest.raises(qcrit.StudyError, match="ixmaj3_1 has no net nx"):
        prepared(tmp_path, nodes_path=path)


def test_class_without_upset_rule_fails(tmp_path):
    path = tmp_path / "nodes.toml"
    path.write_text('output = "Y"\n[nodes]\nyn = { class = "filter" }\n')
    with pytest.raises(qcrit.StudyError, match="class filter, which has no upset rule"):
        prepared(tmp_path, nodes_path=path)


def test_load_with_other_ports_fails(tmp_path):
    load = tmp_path / "load.spice"
    load.write_text(".subckt sg13g2_inv_1 Y A VDD\n.ends\n")
    with pytest.raises(qcrit.StudyError, match="sg13g2_inv_1 has ports Y A VDD, not A Y VDD VSS"):
        qcrit.prepare("ixmaj3_1", qcrit.standin("ixmaj3_1", tmp_path), load_netlist=load, folder=tmp_path)


def test_deck_sets_sense_charge_corner_and_load(tmp_path):
    job = prepared(tmp_path)
    state = {"A": 0, "B": 1, "C": 0}
    lose = qcrit.deck(job, state, ("yn", "lose", 90.0))
    gain = qcrit.deck(job, state, ("Y", "gain", 90.0))
    assert "istrike xdut.yn 0 exp(0 1.000000000e-03 2e-10 1e-11 2e-10 1e-10)" in lose
    assert "istrike 0 y exp(0 1.000000000e-03" in gain
    assert "xload load_out y vdd vss sg13g2_inv_1" in lose
    assert ".lib cornerMOSlv.lib mos_tt\n.temp 25\n" in lose
    assert "va a 0 0\nvb b 0 1.2\nvc c 0 0\n" in lose
    assert "istrike" not in qcrit.deck(job, state)
    with pytest.raises(qcrit.StudyError, match="neither lose nor gain"):
        qcrit.deck(job, state, ("yn", "up", 1.0))


# BASELINE WITHOUT NGSPICE

def flat_plot(job, output_v):
    """A run with no strike: every node flat, the output at output_v."""
    time_points = np.linspace(0, qcrit.STRIKE_AT + qcrit.WINDOW, 101)
    names, vectors = ["time"], [time_points]
    for node in job.targets.nodes:
        names.append(f"v({job.net(node.name)})")
        vectors.append(np.full_like(time_points, output_v if node.name == job.targets.output else 0.6))
    header = {"title": "flat", "date": "", "plotname": "Transient Analysis", "flags": "real"}
    return raw.Plot("flat.raw", header, names, ["time"] + ["voltage"] * (len(names) - 1), vectors)


@pytest.mark.parametrize("state", [{"A": 0, "B": 1, "C": 0}, {"A": 1, "B": 1, "C": 0}])
@pytest.mark.parametrize("off, refused", [(0.059, False), (0.061, True), (0.119, True)])
def test_output_off_its_rail_before_the_strike_stops_the_baseline(tmp_path, monkeypatch, state, off, refused):
    job = prepared(tmp_path)
    rail = 1.2 * job.expected(state)
    monkeypatch.setattr(qcrit, "simulate", lambda *words, **options: flat_plot(job, abs(rail - off)))
    if not refused:
        assert not qcrit.baseline(job, state)["upset"]
        return
    with pytest.raises(qcrit.StudyError, match=f"Y is {off:.3f} V off its rail {rail:g} V before the strike"):
        qcrit.baseline(job, state)


# NGSPICE

def test_injected_charge_matches_the_integral_of_the_raw_current(tmp_path):
    job = prepared(tmp_path)
    state = {"A": 0, "B": 1, "C": 0}
    base = qcrit.baseline(job, state)
    assert base["values"]["yn"] > 1.1 and not base["upset"]
    qcrit.strike(job, state, "yn", 50.0, base["values"]["yn"], keep=True)
    plot = raw.read(job.folder / "runs" / "010" / "yn_0050.0000" / "qcrit.raw")
    current = plot["i(@istrike[current])"]
    assert np.trapezoid(current, plot["time"]) == pytest.approx(50e-15, rel=0.01)
    # hand value: the peak of exp(-t/100p) - exp(-t/10p) is at t = ln(10) x 1000/90 ps
    peak_time = math.log(10) * 1000 / 90
    peak = qcrit.current_of(50.0) * (math.exp(-peak_time / 100) - math.exp(-peak_time / 10))
    assert current.max() == pytest.approx(peak, rel=0.01)


def test_reversed_source_ends_in_the_sense_error(tmp_path):
    job = prepared(tmp_path, "ixstmaj3_1")
    state = {"A": 0, "B": 1, "C": 1}
    pre = qcrit.baseline(job, state)["values"]["nc0"]
    assert qcrit.sense_of(pre, job.vdd) == "gain"
    correct = qcrit.strike(job, state, "nc0", RESOLUTION, pre)
    assert correct["movement_v"] >= qcrit.SENSE_MIN_V
    with pytest.raises(qcrit.SenseError, match="ixstmaj3_1 node nc0 state 011 at 0.1953 fC: the node moved") as error:
        qcrit.strike(job, state, "nc0", RESOLUTION, pre, sense="lose")
    assert error.value.movement < qcrit.SENSE_MIN_V / 10


def test_missing_or_garbled_raw_stops_the_search(tmp_path, qcrit_raw_fault):
    job = prepared(tmp_path)
    state = {"A": 0, "B": 0, "C": 0}

    def probe(charge):
        return {"upset": False} if charge == 0 else qcrit.strike(job, state, "yn", charge, 1.2)

    with pytest.raises(raw.RawError, match=qcrit_raw_fault):
        qcrit.search(probe)


# REPORT

def canned(cell, least_value, netlist_kind="extracted"):
    searches = []
    other = None if least_value is None else least_value + 8.0
    middle = "x" if cell == "ixstmaj3_1" else "nab"
    for position, (node, value) in enumerate((("yn", least_value), (middle, None), ("Y", other))):
        probes = [{"charge_fc": 0.0, "upset": False}]
        probes.append({"charge_fc": 200.0, "upset": value is not None, "movement_v": 0.5 + position,
                       "charge_error": 1e-5 * (position + 1), "peak_v": 1.2, "upset_after_s": 30e-12,
                       "recovery_s": 100e-12})
        searches.append({"node": node, "class": "output" if node == "Y" else "voter", "state": "010",
                         "pre_v": 0.6 if node == "nab" else 1.2, "sense": "lose", "qcrit_fc": value,
                         "above_fc": None if value is not None else 200.0, "low_fc": 0.0, "probes": probes,
                         "separation": {"charge_fc": RESOLUTION, "correct_v": 2e-3 + position * 1e-3,
                                        "reversed_v": -1e-6 * (position + 1)}})
    if cell == "ixstmaj3_1":
        z_value = None if least_value is None else least_value + 50.0
        searches.insert(2, dict(searches[1], node="z", qcrit_fc=z_value, above_fc=None if z_value else 200.0))
    return {"cell": cell, "corner": "typ_1p20V_25C", "netlist": f"build/extracted/{cell}.spice",
            "netlist_sha256": "0123456789abcdef",
            "netlist_kind": netlist_kind, "load": "sg13g2_inv_1 (build/extracted/sg13g2_inv_1.spice)", "vdd": 1.2,
            "runs": 10, "wall_s": 5.0, "settings": qcrit.settings(),
            "baselines": {"010": {"state": "010", "upset": False, "drift_v": 1e-9, "values": {}}},
            "searches": searches, "least": qcrit.least(searches),
            "run": {"command": "python -m ixlib.study", "commit": "abc1234", "date": "2026-12-20 01:00 UTC"}}


def results_of(mirror, schmitt):
    return {"ixmaj3_1": canned("ixmaj3_1", mirror), "ixstmaj3_1": canned("ixstmaj3_1", schmitt)}


def test_report_table_least_and_shortfall():
    text = report.render(results_of(12.0, 15.0), "python -m ixlib.study")
    assert text.splitlines()[0].startswith("*Written by `python -m ixlib.study`")
    assert "| ixmaj3_1 | yn | voter | **12.0** |" in text and "| ixmaj3_1 | nab | voter | > 200 |" in text
    assert "**1.25 times**" in text and "that is 18.0 fC, so ixstmaj3_1 falls short of the aim by 3.0 fC" in text
    assert "| ixmaj3_1 | nab | 010 | 0.600 | lose |" in text
    assert "stand-in" not in text


def test_report_meets_the_aim_and_bounds_an_above_result():
    assert "this meets the aim" in report.render(results_of(10.0, 15.0), "python -m ixlib.study")
    text = report.render(results_of(100.0, None), "python -m ixlib.study")
    assert "more than 2.00 times that of ixmaj3_1" in text and "it meets the aim" in text
    text = report.render(results_of(150.0, None), "python -m ixlib.study")
    assert "more than 1.33 times that of ixmaj3_1" in text and "cannot tell whether it meets the aim" in text
    text = report.render(results_of(None, 12.0), "python -m ixlib.study")
    assert "No strike up to 200 fC upsets ixmaj3_1, so the runs give no ratio" in text


def test_report_marks_a_stand_in():
    results = results_of(12.0, 15.0)
    results["ixstmaj3_1"]["netlist_kind"] = "stand-in"
    text = report.render(results, "python -m ixlib.study --standin")
    assert "There is no extracted result of ixstmaj3_1, so its figures come from the schematic" in text
    assert "| ixstmaj3_1 (schematic) | yn | voter | **15.0** |" in text
    assert "| ixstmaj3_1 (schematic) | `python -m ixlib.study`" in text


def write_results(folder, *results):
    for result in results:
        name = qcrit.result_name(result["cell"], result["netlist_kind"])
        (folder / f"{name}.json").write_text(json.dumps(result))


def test_extracted_result_goes_first_and_schematics_compare_like_for_like(tmp_path):
    mirror_schematic = canned("ixmaj3_1", 11.0, "stand-in")
    write_results(tmp_path, canned("ixmaj3_1", 12.0), mirror_schematic, canned("ixstmaj3_1", 17.0, "stand-in"))
    text = report.write("python -m ixlib.study --report", folder=tmp_path, doc=tmp_path / "study.md").read_text()
    assert "| ixmaj3_1 | 12.0 |" in text and "| ixstmaj3_1 (schematic) | 17.0 |" in text
    assert "**1.42 times**" in text and "falls short of the aim" in text
    assert "On the schematics of both cells the ratio is 1.55 (ixstmaj3_1 17.0 fC over ixmaj3_1 11.0 fC), " \
           "which meets the aim of 1.5." in text
    assert "| ixmaj3_1 (schematic) | `python -m ixlib.study`" in text

    (tmp_path / "ixmaj3_1.standin.json").write_text(json.dumps(canned("ixmaj3_1", 11.0)))
    with pytest.raises(report.ReportError, match=r"holds ixmaj3_1 \(extracted\), not ixmaj3_1 \(stand-in\)"):
        report.gather(tmp_path)
    (tmp_path / "ixmaj3_1.standin.json").unlink()
    (tmp_path / "ixstmaj3_1.standin.json").unlink()
    with pytest.raises(report.ReportError, match="no result of ixstmaj3_1; run `python -m ixlib.study ixstmaj3_1`"):
        report.gather(tmp_path)


@pytest.mark.parametrize("flip", [False, True])
def test_report_gives_the_least_of_each_class_in_either_order(flip):
    results = results_of(12.0, 15.0)
    results["ixstmaj3_1"]["searches"][0]["qcrit_fc"] = 30.0  # yn above Y (23 fC)
    results["ixstmaj3_1"]["least"] = qcrit.least(results["ixstmaj3_1"]["searches"])
    if flip:
        for result in results.values():
            result["searches"].reverse()
    text = report.render(results, "python -m ixlib.study")
    assert "| ixmaj3_1 | 12.0 | yn in 010 | 20.0 | Y in 010 |" in text
    assert "| ixstmaj3_1 | 30.0 | yn in 010 | 23.0 | Y in 010 |" in text
    assert "The least of ixmaj3_1 is set by a voter node (yn in 010, 12.0 fC)" in text
    assert "The least of ixstmaj3_1 is set by its output node (Y in 010, 23.0 fC)" in text
    assert "Over the voter nodes alone, ixstmaj3_1 reads 2.50 times ixmaj3_1." in text
    assert ("In ixstmaj3_1 the feedback pair holds x and z, which read 65.0 fC at least (z in 010), while yn, "
            "which no feedback device holds, reads 30.0 fC at least (yn in 010).") in text


def test_report_without_the_feedback_nodes_fails():
    results = results_of(12.0, 15.0)
    results["ixstmaj3_1"]["searches"] = [entry for entry in results["ixstmaj3_1"]["searches"] if entry["node"] != "z"]
    with pytest.raises(report.ReportError, match="ixstmaj3_1: no searches of the feedback nodes x and z"):
        report.render(results, "python -m ixlib.study")


def test_report_without_an_output_node_fails():
    results = results_of(12.0, 15.0)
    results["ixstmaj3_1"]["searches"] = results["ixstmaj3_1"]["searches"][:2]
    with pytest.raises(report.ReportError, match="ixstmaj3_1: the searches need both voter and output nodes"):
        report.render(results, "python -m ixlib.study")


@pytest.mark.parametrize("flip", [False, True])
def test_report_picks_least_movement_and_worst_charge_in_either_order(flip):
    results = results_of(12.0, 15.0)
    if flip:
        for result in results.values():
            result["searches"].reverse()
    text = report.render(results, "python -m ixlib.study")
    assert "in the first 20 ps was 500.00 mV (ixmaj3_1 yn in 010 at 200.00 fC)" in text
    assert "within 0.003% of the charge asked for (ixmaj3_1 Y in 010 at 200.00 fC)" in text
    assert "by 2.00 mV at least (ixmaj3_1 yn in 010)" in text
    assert "moved it -0.001 mV at most toward that rail (ixmaj3_1 yn in 010," in text


def test_report_from_result_files_and_their_failures(tmp_path):
    results = results_of(12.0, 15.0)
    for cell, result in results.items():
        (tmp_path / f"{cell}.json").write_text(json.dumps(result))
    doc = report.write("python -m ixlib.study --report", folder=tmp_path, doc=tmp_path / "study.md")
    assert "**1.25 times**" in doc.read_text()

    garbled = copy.deepcopy(results["ixmaj3_1"])
    garbled["least"] = garbled["searches"][2]
    (tmp_path / "ixmaj3_1.json").write_text(json.dumps(garbled))
    with pytest.raises(report.ReportError, match="stored least .* is not the least"):
        report.load("ixmaj3_1", tmp_path)
    del garbled["searches"][0]["separation"]
    (tmp_path / "ixmaj3_1.json").write_text(json.dumps(garbled))
    with pytest.raises(report.ReportError, match="garbled search entry"):
        report.load("ixmaj3_1", tmp_path)
    (tmp_path / "ixmaj3_1.json").write_text(json.dumps(results["ixmaj3_1"])[:-20])
    with pytest.raises(report.ReportError, match="ixmaj3_1.json: garbled result"):
        report.load("ixmaj3_1", tmp_path)
    (tmp_path / "ixmaj3_1.json").unlink()
    with pytest.raises(report.ReportError, match="no result of ixmaj3_1"):
        report.load("ixmaj3_1", tmp_path)


def test_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    assert study_main(["ixmaj3_1", "--extracted", str(tmp_path)]) == 1
    assert "ixmaj3_1.spice: extracted netlist not found" in capsys.readouterr().err


def test_run_that_git_cannot_stamp_fails(monkeypatch):
    from ixlib import GitError
    from ixlib.study import __main__ as entry

    def broken(*words, root=None):
        raise GitError("git rev-parse --short HEAD: not a git repository")

    monkeypatch.setattr(ixlib, "git", broken)
    with pytest.raises(qcrit.StudyError, match="cannot be stamped"):
        entry.run_info("python -m ixlib.study", "ixmaj3_1")


@pytest.mark.parametrize("status, commit", [("", "abc1234"), (" M ixlib/study/qcrit.py\n", "abc1234 with uncommitted changes")])
def test_run_stamp_marks_changes_in_the_watched_paths(monkeypatch, status, commit):
    asked = []

    def fake(*words, root=None):
        asked.append(words)
        return "abc1234\n" if words[0] == "rev-parse" else status

    monkeypatch.setattr(ixlib, "git", fake)
    stamp = ixlib.run_stamp("python -m ixlib.study", ["ixlib/study", "cells/ixmaj3_1"])
    assert stamp["command"] == "python -m ixlib.study" and stamp["commit"] == commit
    assert asked == [("rev-parse", "--short=7", "HEAD"), ("status", "--porcelain", "--", "ixlib/study", "cells/ixmaj3_1")]
