import copy
import json
import re

import numpy as np
import pytest

from ixlib import ROOT, raw, spice
from ixlib.study import flop, nodes, qcrit, report

LOAD = ROOT / "tests" / "cases" / "qcrit_inv_load.spice"
VDD = 1.2
RESOLUTION = qcrit.TOP_FC / 2 ** qcrit.STEPS
HELD_LEVELS = {0: {"m": 1, "mb": 0, "s": 0, "sb": 1, "Q": 0}, 1: {"m": 0, "mb": 1, "s": 1, "sb": 0, "Q": 1}}


def prepared(tmp_path, nodes_path=None):
    netlist = qcrit.standin("ixdff_1", tmp_path / "standin")
    return flop.prepare("ixdff_1", netlist, load_netlist=LOAD, folder=tmp_path / "ixdff_1", nodes_path=nodes_path,
                        kind="stand-in")


def levels(held, **changes):
    values = {name: VDD * level for name, level in HELD_LEVELS[held].items()}
    values.update(changes)
    return values


# STATE CHECK

@pytest.mark.parametrize("held", [0, 1])
def test_state_at_its_levels_passes(held):
    flop.check_levels(levels(held), nodes.load("ixdff_1"), held, VDD, "ixdff_1")


@pytest.mark.parametrize("held", [0, 1])
def test_node_at_half_supply_stops_the_run(held):
    with pytest.raises(qcrit.StudyError, match=r"node s is at 0.600 V before the strike, 0.600 V off its rail"):
        flop.check_levels(levels(held, s=VDD / 2), nodes.load("ixdff_1"), held, VDD, "ixdff_1")


@pytest.mark.parametrize("held, node", [(0, "m"), (1, "m"), (0, "Q"), (1, "sb")])
def test_node_at_the_wrong_level_stops_the_run(held, node):
    values = levels(held, **{node: VDD * (1 - HELD_LEVELS[held][node])})
    with pytest.raises(qcrit.StudyError, match=f"node {node} .* the wrong level .* with Q={held}"):
        flop.check_levels(values, nodes.load("ixdff_1"), held, VDD, "ixdff_1")


@pytest.mark.parametrize("value, passes", [(0.119, True), (0.121, False), (1.081, True), (1.079, False)])
def test_state_limit_is_a_tenth_of_the_supply(value, passes):
    held = 0 if value < VDD / 2 else 1
    values = levels(held, mb=value)
    if passes:
        flop.check_levels(values, nodes.load("ixdff_1"), held, VDD, "ixdff_1")
    else:
        with pytest.raises(qcrit.StudyError, match="node mb .* off its rail"):
            flop.check_levels(values, nodes.load("ixdff_1"), held, VDD, "ixdff_1")


@pytest.mark.parametrize("bad", [None, float("nan"), "1.2"])
def test_missing_or_garbled_node_value_stops_the_run(bad):
    values = levels(1, sb=bad)
    if bad is None:
        del values["sb"]
    with pytest.raises(qcrit.StudyError, match="no value of node sb"):
        flop.check_levels(values, nodes.load("ixdff_1"), 1, VDD, "ixdff_1")


# LATCHES AND SET-UP

def test_flop_and_voters_are_told_apart():
    assert flop.is_flop("ixdff_1") and not flop.is_flop("ixmaj3_1")


def test_latches_pair_by_phase(tmp_path):
    job = prepared(tmp_path)
    assert job.partners == {"m": "mb", "mb": "m", "s": "sb", "sb": "s"}
    assert job.ports == ["CLK", "D", "Q", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    ('m = { class = "storage", phase = "clock high", value = "!Q" }\n'
     'mb = { class = "storage", phase = "clock high", value = "!Q" }\n'
     's = { class = "storage", phase = "clock low", value = "Q" }\n'
     'sb = { class = "storage", phase = "clock low", value = "!Q" }\nQ = { class = "output", value = "Q" }\n',
     "both at 1 with Q=0"),
    ('m = { class = "storage", phase = "clock high", value = "!Q" }\n'
     'mb = { class = "storage", phase = "clock high", value = "Q" }\n'
     's = { class = "storage", phase = "clock high", value = "Q" }\n'
     'sb = { class = "storage", phase = "clock low", value = "!Q" }\nQ = { class = "output", value = "Q" }\n',
     "3 storage nodes store in the clock high phase"),
    ('m = { class = "storage", phase = "clock high", value = "!Q" }\nQ = { class = "output" }\n',
     "node Q has no value"),
    ('m = { class = "storage", phase = "clock high", value = "!Q" }\nmb = { class = "voter", value = "Q" }\n',
     "node mb is of class voter"),
    ('m = { class = "storage", phase = "clock high", value = "!Q" }\n'
     'mb = { class = "storage", phase = "clock high", value = "Q" }\n',
     "does not list the output Q"),
    ('m = { class = "storage", phase = "clock high", value = "!Q" }\nnx = { class = "output", value = "Q" }\n',
     "has no net nx"),
])
def test_node_lists_the_flop_study_refuses(tmp_path, text, message):
    path = tmp_path / "nodes.toml"
    path.write_text('output = "Q"\n[nodes]\n' + text)
    with pytest.raises(qcrit.StudyError, match=message):
        prepared(tmp_path, path)


def test_flop_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "ixdff_1.spice"
    netlist.write_text(".subckt ixdff_1 CLK D Q QN VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(qcrit.StudyError, match="ixdff_1 has ports CLK D Q QN VDD VSS, the flop study needs"):
        flop.prepare("ixdff_1", netlist, load_netlist=LOAD, folder=tmp_path / "run")


@pytest.mark.parametrize("phase, last", [("clock high", VDD), ("clock low", 0.0)])
def test_deck_clocks_the_state_in_and_holds_the_phase(tmp_path, phase, last):
    job = prepared(tmp_path)
    text = flop.deck(job, 1, phase, ("m", "gain", 90.0))
    points = flop.clock_points(phase, VDD)
    assert points[-1][1] == last and points[-1][0] < flop.STRIKE_AT - 2e-9
    assert sum(1 for first, second in zip(points, points[1:]) if second[1] > first[1]) == (2 if last else 1)
    assert "xdut clk d q vdd vss ixdff_1" in text and "xload load_out q vdd vss sg13g2_inv_1" in text
    assert "vd d 0 1.2\n" in text and ".temp 25\n" in text and ".lib cornerMOSlv.lib mos_tt\n" in text
    assert "istrike 0 xdut.m exp(0 1.000000000e-03 4.5e-09 1e-11 4.5e-09 1e-10)" in text
    assert "vd d 0 0\n" in flop.deck(job, 0, phase)
    with pytest.raises(qcrit.StudyError, match="neither clock high nor clock low"):
        flop.deck(job, 1, "clock rise")


@pytest.mark.parametrize("run", ["baseline", "strike"])
def test_one_word_phase_stops_the_run_before_ngspice(tmp_path, monkeypatch, run):
    job = prepared(tmp_path)
    monkeypatch.setattr(spice, "run", lambda *words, **options: pytest.fail("ngspice ran"))
    with pytest.raises(qcrit.StudyError, match="phase 'high' is neither clock high nor clock low"):
        if run == "baseline":
            flop.baseline(job, 1, "high")
        else:
            flop.strike(job, 1, "high", "m", 10.0, 0.0)


def test_one_word_phase_in_the_node_list_is_refused(tmp_path):
    path = tmp_path / "nodes.toml"
    path.write_text((ROOT / "cells" / "ixdff_1" / "nodes.toml").read_text().replace('"clock high"', '"high"', 1))
    with pytest.raises(nodes.NodesError, match=f"{re.escape(str(path))}: storage node m has phase 'high'"):
        prepared(tmp_path, path)


# JUDGEMENT ON CANNED WAVEFORMS

def canned_plot(job, held, ends, path="canned.raw", before=None, q_peak=None):
    """Each node flat at its level, then ramping from STRIKE_AT to its end value by STRIKE_AT + 1 ns."""
    time_points = np.linspace(0, flop.STRIKE_AT + qcrit.WINDOW, 651)
    names, vectors = ["time"], [time_points]
    for node in job.targets.nodes:
        start = (before or {}).get(node.name, VDD * node.level({"Q": held}))
        end = ends.get(node.name, start)
        ramp = np.clip((time_points - flop.STRIKE_AT) / 1e-9, 0, 1)
        vector = start + (end - start) * ramp
        if node.name == "Q" and q_peak is not None:
            vector = vector + q_peak * np.exp(-((time_points - flop.STRIKE_AT - 1e-10) / 5e-11) ** 2)
        names.append(f"v({job.net(node.name)})")
        vectors.append(vector)
    header = {"title": "canned", "date": "", "plotname": "Transient Analysis", "flags": "real"}
    return raw.Plot(path, header, names, ["time"] + ["voltage"] * (len(names) - 1), vectors)


def test_flipped_latch_with_q_following_is_an_upset(tmp_path):
    job = prepared(tmp_path)
    plot = canned_plot(job, 1, {"s": 0.0, "sb": VDD, "Q": 0.0})
    verdict = flop.judge(job, plot, "s", 1, "canned")
    assert verdict["upset"] and verdict["flipped"] == ["Q", "s", "sb"]
    assert not flop.judge(job, canned_plot(job, 1, {}), "s", 1, "canned")["upset"]


def test_glitch_on_q_that_dies_away_upsets_the_output_but_not_a_latch(tmp_path):
    job = prepared(tmp_path)
    plot = canned_plot(job, 0, {}, q_peak=0.9)
    assert not flop.judge(job, plot, "sb", 0, "canned")["upset"]
    assert flop.judge(job, plot, "Q", 0, "canned")["upset"]
    assert not flop.judge(job, canned_plot(job, 0, {}, q_peak=0.5), "Q", 0, "canned")["upset"]


@pytest.mark.parametrize("ends, message", [
    ({"s": 0.6}, "node s ends at 0.600 V"),
    ({"s": 0.0}, "node s ends flipped and its partner sb held"),
    ({"s": 0.0, "sb": VDD}, "the latch of s ends flipped but Q held"),
    ({"Q": 0.0}, "the latch of s ends held but Q flipped"),
])
def test_undecided_end_of_a_storage_strike_stops_the_run(tmp_path, ends, message):
    job = prepared(tmp_path)
    with pytest.raises(qcrit.StudyError, match=message):
        flop.judge(job, canned_plot(job, 1, ends), "s", 1, "canned")


def test_latch_flipped_by_an_output_strike_stops_the_run(tmp_path):
    job = prepared(tmp_path)
    with pytest.raises(qcrit.StudyError, match="m, mb end flipped after a strike on the output"):
        flop.judge(job, canned_plot(job, 1, {"m": VDD, "mb": 0.0}), "Q", 1, "canned")


def test_short_run_stops(tmp_path):
    job = prepared(tmp_path)
    plot = canned_plot(job, 1, {})
    header = {"title": "canned", "date": "", "plotname": "Transient Analysis", "flags": "real"}
    cut = [plot[name][:300] for name in plot.names]
    short = raw.Plot("short.raw", header, plot.names, plot.kinds, cut)
    with pytest.raises(qcrit.StudyError, match="short.raw: the run stops at"):
        flop.judge(job, short, "s", 1, "canned")


# SEARCHES WITHOUT NGSPICE

def fake_base(held, phase, upset_node=None):
    upsets = {name: name == upset_node for name in HELD_LEVELS[held]}
    return {"state": flop.state_name(held, phase), "held": held, "phase": phase, "upset": bool(upset_node),
            "upsets": upsets, "values": levels(held), "drift_v": 1e-6}


def fake_strike(threshold):
    def run(job, held, phase, node, charge, pre, counter=None, sense=None, keep=False, tag=""):
        if sense is not None and sense != qcrit.sense_of(pre, VDD):
            raise qcrit.SenseError(f"{node}: reversed", -0.004)
        return {"charge_fc": charge, "upset": charge >= threshold(node, held, phase), "movement_v": 0.01,
                "charge_error": 1e-5, "upset_after_s": None, "recovery_s": None, "peak_v": 0.0, "flipped": []}
    return run


def test_search_whose_zero_end_upsets_stops_the_cell(tmp_path, monkeypatch):
    job = prepared(tmp_path)
    monkeypatch.setattr(flop, "baseline", lambda job, held, phase, counter=None:
                        fake_base(held, phase, "s" if (held, phase) == (1, "clock low") else None))
    monkeypatch.setattr(flop, "strike", fake_strike(lambda node, held, phase: 50.0))
    with pytest.raises(qcrit.StudyError, match="ixdff_1 node s Q=1, clock low: upsets with no strike"):
        flop.run_cell(job, 2)


def test_cell_where_no_storage_node_upsets_stops(tmp_path, monkeypatch):
    job = prepared(tmp_path)
    monkeypatch.setattr(flop, "baseline", lambda job, held, phase, counter=None: fake_base(held, phase))
    monkeypatch.setattr(flop, "strike", fake_strike(lambda node, held, phase: 30.0 if node == "Q" else 500.0))
    with pytest.raises(qcrit.StudyError, match="no storage node upsets up to 200 fC"):
        flop.run_cell(job, 2)


def test_cell_searches_storage_in_its_phase_and_reverses_the_least(tmp_path, monkeypatch):
    job = prepared(tmp_path)
    thresholds = {("sb", 0, "clock low"): 21.0, ("m", 1, "clock high"): 17.0, ("Q", 1, "clock high"): 26.0}
    monkeypatch.setattr(flop, "baseline", lambda job, held, phase, counter=None: fake_base(held, phase))
    monkeypatch.setattr(flop, "strike", fake_strike(lambda node, held, phase: thresholds.get((node, held, phase),
                                                                                              40.0)))
    result = flop.run_cell(job, 2)
    struck = {(entry["node"], entry["state"]) for entry in result["searches"]}
    assert len(struck) == 12 and ("m", "Q=0, clock low") not in struck and ("Q", "Q=0, clock low") in struck
    assert result["least"]["node"] == "m" and 17.0 <= result["least"]["qcrit_fc"] < 17.0 + RESOLUTION
    assert result["least_by_node"]["sb"]["state"] == "Q=0, clock low"
    assert result["reversed"]["node"] == "m" and result["reversed"]["outcome"] == "sense error"
    assert result["reversed"]["sense"] == "lose" and result["reversed"]["movement_v"] == -0.004


def test_reversed_search_that_passes_the_sense_check_stops(tmp_path, monkeypatch):
    job = prepared(tmp_path)
    monkeypatch.setattr(flop, "strike", lambda *words, **options: {"upset": True})
    entry = {"node": "m", "held": 1, "phase": "clock high", "state": "Q=1, clock high", "sense": "gain",
             "pre_v": 0.0, "qcrit_fc": 17.0, "above_fc": None}
    with pytest.raises(qcrit.StudyError, match="ran to 0.20 fC without a sense error"):
        flop.reversed_search(job, entry, fake_base(1, "clock high"))


# LEAST

def flop_entry(node, value, state="Q=1, clock high", kind="storage"):
    return {"node": node, "class": kind, "state": state, "qcrit_fc": value,
            "above_fc": None if value is not None else qcrit.TOP_FC}


@pytest.mark.parametrize("flip", [False, True])
def test_least_over_storage_nodes_in_either_order(flip):
    entries = [flop_entry("m", 17.2), flop_entry("s", 16.8, "Q=0, clock low"), flop_entry("m", 16.9, "Q=0, clock high"),
               flop_entry("s", None, "Q=1, clock low")]
    if flip:
        entries.reverse()
    assert qcrit.least(entries)["node"] == "s" and qcrit.least(entries)["qcrit_fc"] == 16.8
    by_node = flop.least_by_node(entries)
    assert by_node["m"]["qcrit_fc"] == 16.9 and by_node["s"]["qcrit_fc"] == 16.8


def test_least_of_a_node_that_never_upsets_is_above():
    by_node = flop.least_by_node([flop_entry("sb", None), flop_entry("sb", None, "Q=0, clock low")])
    assert qcrit.label(by_node["sb"]) == "above 200 fC"


@pytest.mark.parametrize("bad", [None, {"qcrit_fc": 12.0}, "m"])
def test_garbled_entry_fails_the_least_by_node(bad):
    with pytest.raises(qcrit.StudyError, match="garbled search result"):
        flop.least_by_node([flop_entry("m", 12.0), bad])


# RAW FILES

def test_missing_or_garbled_raw_stops_the_flop_run(tmp_path, qcrit_raw_fault):
    job = prepared(tmp_path)
    with pytest.raises(raw.RawError, match=qcrit_raw_fault):
        flop.baseline(job, 1, "clock high")
    with pytest.raises(raw.RawError, match=qcrit_raw_fault):
        flop.strike(job, 1, "clock high", "m", 10.0, 0.0)


# NGSPICE

def test_clocked_state_and_both_senses_on_the_schematic(tmp_path):
    job = prepared(tmp_path)
    base = flop.baseline(job, 1, "clock high")
    assert base["values"]["m"] < 0.01 and base["values"]["s"] > 1.19 and not base["upset"]
    assert qcrit.sense_of(base["values"]["m"], job.vdd) == "gain"
    correct = flop.strike(job, 1, "clock high", "m", RESOLUTION, base["values"]["m"])
    assert correct["movement_v"] >= qcrit.SENSE_MIN_V and not correct["upset"]
    with pytest.raises(qcrit.SenseError, match="ixdff_1 node m Q=1, clock high at 0.1953 fC: the node moved"):
        flop.strike(job, 1, "clock high", "m", RESOLUTION, base["values"]["m"], sense="lose")


# REPORT

def canned_flop(kind="extracted", flip=False):
    searches = []
    values = {("m", 1, "clock high"): 17.0, ("m", 0, "clock high"): 18.0, ("mb", 1, "clock high"): 19.0,
              ("s", 0, "clock low"): 16.5, ("Q", 1, "clock low"): 25.0, ("Q", 0, "clock high"): None}
    for position, ((node, held, phase), value) in enumerate(values.items()):
        probes = [{"charge_fc": 0.0, "upset": False},
                  {"charge_fc": 200.0, "upset": value is not None, "movement_v": 0.3 + 0.1 * position,
                   "charge_error": 2e-5 * (position + 1), "upset_after_s": 1e-10, "recovery_s": 2e-9,
                   "peak_v": 1.2, "flipped": []}]
        searches.append({"node": node, "class": "output" if node == "Q" else "storage",
                         "state": flop.state_name(held, phase), "held": held, "phase": phase,
                         "pre_v": 1.2 * HELD_LEVELS[held][node], "sense": "lose" if HELD_LEVELS[held][node] else "gain",
                         "qcrit_fc": value, "above_fc": None if value is not None else 200.0, "low_fc": 0.0,
                         "probes": probes, "separation": {"charge_fc": RESOLUTION, "correct_v": 3e-3 + 1e-3 * position,
                                                          "reversed_v": -1e-5 * (position + 1)}})
    if flip:
        searches.reverse()
    bases = {flop.state_name(held, phase): fake_base(held, phase) for held in (0, 1) for phase in flop.PHASES}
    return {"cell": "ixdff_1", "corner": "typ_1p20V_25C", "netlist": "build/extracted/ixdff_1.spice",
            "netlist_sha256": "fedcba9876543210", "netlist_kind": kind,
            "load": "sg13g2_inv_1 (build/extracted/sg13g2_inv_1.spice)", "vdd": 1.2, "runs": 170, "wall_s": 480.0,
            "settings": flop.settings(), "baselines": bases, "searches": searches, "least": qcrit.least(searches),
            "least_by_node": flop.least_by_node(searches),
            "reversed": {"node": "s", "state": "Q=0, clock low", "sense": "lose", "outcome": "sense error",
                         "movement_v": -0.0041, "message": "reversed", "correct": "16.50 fC"},
            "run": {"command": "python -m ixlib.study --no-report ixdff_1", "commit": "abc1234",
                    "date": "2026-12-21 02:00 UTC"}}


@pytest.mark.parametrize("flip", [False, True])
def test_flop_section_in_either_order(flip):
    text = "\n".join(report.flop_section([canned_flop(flip=flip)]))
    assert "| ixdff_1 | s | storage | not struck | not struck | **16.5** | not struck | **16.5** |" in text
    assert "| ixdff_1 | m | storage | 18.0 | 17.0 | not struck | not struck | 17.0 |" in text
    assert "| ixdff_1 | Q | output | > 200 | not struck | not struck | 25.0 | 25.0 |" in text
    assert "| ixdff_1 | 16.5 | s with Q=0, clock low | extracted |" in text
    assert "With the correct source it gives 16.5 fC. With the reversed one the node moved -4.10 mV toward" in text
    assert "least movement toward the opposite rail in the first 20 ps was 300.00 mV (ixdff_1 m with Q=1, " \
           "clock high at 200.00 fC)" in text
    assert "within 0.012% of the charge asked for (ixdff_1 Q with Q=0, clock high at 200.00 fC)" in text
    assert "moved the node by 3.00 mV at least (ixdff_1 m with Q=1, clock high)" in text
    assert "-0.010 mV at most (ixdff_1 m with Q=1, clock high, where a negative" in text


def test_flop_section_shows_schematic_beside_extracted(tmp_path):
    for result in (canned_flop(), canned_flop("stand-in")):
        (tmp_path / f"{qcrit.result_name('ixdff_1', result['netlist_kind'])}.json").write_text(json.dumps(result))
    found = report.gather_flops(tmp_path)
    assert [result["netlist_kind"] for result in found] == ["extracted", "stand-in"]
    text = "\n".join(report.flop_section(found))
    assert "| ixdff_1 (schematic) | 16.5 |" in text and "| ixdff_1 | 16.5 |" in text


@pytest.mark.parametrize("change, message", [
    (lambda result: result.pop("reversed"), "flop result has no reversed"),
    (lambda result: result["reversed"].update(outcome="upset"), "did not end in the sense error"),
    (lambda result: result["searches"][0].pop("phase"), "garbled flop search entry"),
    (lambda result: result["searches"][0].update(phase="clock rise"), "garbled flop search entry"),
])
def test_garbled_flop_result_fails_the_report(tmp_path, change, message):
    result = copy.deepcopy(canned_flop())
    change(result)
    (tmp_path / "ixdff_1.json").write_text(json.dumps(result))
    with pytest.raises(report.ReportError, match=message):
        report.gather_flops(tmp_path)
    (tmp_path / "ixdff_1.json").write_text(json.dumps(canned_flop())[:-30])
    with pytest.raises(report.ReportError, match="garbled result"):
        report.gather_flops(tmp_path)
