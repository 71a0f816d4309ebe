import json

import pytest

from ixlib import ROOT
from ixlib.study import qcrit
from ixlib.stmaj_sizing import choose, points, report, runs
from ixlib.stmaj_sizing.__main__ import main

FLOOR = 12.3
LOAD = ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"


def searches(least=15.0, node="yn", state="010"):
    found = [{"node": name, "state": where, "qcrit_fc": 40.0, "above_fc": None} for name, where in runs.SEARCH_ORDER]
    for entry in found:
        if (entry["node"], entry["state"]) == (node, state):
            entry["qcrit_fc"] = least
    return found


def result(tag, energy_fj, hysteresis_v=0.3, least_fc=15.0, drawable=True, charge=True):
    widths = {group: [0.32, 0.46] for group in points.GROUPS}
    return {"tag": tag, "widths": widths, "drawable": drawable, "why": "" if drawable else "output nmos 0.1 um",
            "energy": {"energy_j": energy_fj * 1e-15, "delay_s": 3e-10, "idle_a": 1e-7},
            "slow": {"least_v": hysteresis_v, "least_sweep": "c_a1b0"},
            "charge": {"searches": searches(least_fc), "halted": [], "not_started": []} if charge else None,
            "probe": None, "in_grid": True, "unsearched": ""}


# THE CHOICE
def test_least_energy_in_both_orders():
    low, high = result("low", 14.0), result("high", 15.0)
    assert choose.choose([low, high], FLOOR)[0]["tag"] == "low"
    assert choose.choose([high, low], FLOOR)[0]["tag"] == "low"


@pytest.mark.parametrize("spoiled", [
    {"hysteresis_v": 0.1199},
    {"least_fc": FLOOR - 0.01},
    {"drawable": False},
])
def test_cheap_point_refused(spoiled):
    cheap, dear = result("cheap", 14.0, **spoiled), result("dear", 15.0)
    for order in ([cheap, dear], [dear, cheap]):
        assert choose.choose(order, FLOOR)[0]["tag"] == "dear"


def test_limits_themselves_qualify():
    edge = result("edge", 14.0, hysteresis_v=0.12, least_fc=FLOOR)
    assert choose.choose([edge, result("dear", 15.0)], FLOOR)[0]["tag"] == "edge"


def test_charge_least_in_both_orders():
    entry = result("p", 14.0)
    entry["charge"]["searches"][0]["qcrit_fc"] = 13.0
    entry["charge"]["searches"][-1]["qcrit_fc"] = 12.9
    assert choose.charge_status(entry, FLOOR)[1]["qcrit_fc"] == 12.9
    entry["charge"]["searches"].reverse()
    assert choose.charge_status(entry, FLOOR)[1]["qcrit_fc"] == 12.9


def test_above_the_top_counts_as_above_the_floor():
    entry = result("p", 14.0)
    for item in entry["charge"]["searches"][3:]:
        item.update(qcrit_fc=None, above_fc=200.0)
    assert choose.charge_status(entry, FLOOR)[0] == "qualifies"


def test_draw_refusal_passes_over():
    found = [result("first", 14.0), result("second", 15.0), result("third", 16.0)]
    chosen, refused = choose.choose(found, FLOOR, draw=lambda point: (point["tag"] != "first", "no room for pin B"))
    assert chosen["tag"] == "second"
    assert [(point["tag"], why) for point, why in refused] == [("first", "no room for pin B")]


def test_nothing_qualifies():
    with pytest.raises(choose.ChoiceError, match="no drawable point"):
        choose.choose([result("a", 14.0, least_fc=6.8), result("b", 15.0, hysteresis_v=0.05)], FLOOR)


def test_draw_refusing_all_fails():
    with pytest.raises(choose.ChoiceError, match="refused all 2"):
        choose.choose([result("a", 14.0), result("b", 15.0)], FLOOR, draw=lambda point: (False, "no plan"))


def test_early_stop_fails_and_partial_search_never_qualifies():
    failing = result("failing", 13.0)
    failing["charge"] = {"searches": searches(6.8)[:1], "halted": ["yn 100"], "not_started": ["x 010"]}
    assert choose.charge_status(failing, FLOOR)[0] == "fails"
    partial = result("partial", 13.5)
    partial["charge"]["searches"].pop()
    assert choose.qualifies(partial, FLOOR) == (False, "not every search ran")


def test_unsearched_cheaper_point_stops_the_choice():
    cheaper = result("cheaper", 13.0, charge=False)
    with pytest.raises(choose.ChoiceError, match="cheaper costs less"):
        choose.choose([cheaper, result("searched", 15.0)], FLOOR)
    assert choose.choose([cheaper, result("searched", 15.0)], FLOOR, draw=lambda point: (
        point["tag"] != "cheaper", "refused"))[0]["tag"] == "searched"


@pytest.mark.parametrize("bad", [{"qcrit_fc": "12"}, {"qcrit_fc": None, "above_fc": None}, {"qcrit_fc": float("nan")}])
def test_garbled_search_fails(bad):
    entry = result("p", 14.0)
    entry["charge"]["searches"][5].update(bad)
    with pytest.raises(choose.ChoiceError, match="garbled"):
        choose.choose([entry], FLOOR)


def test_garbled_energy_fails():
    entry = result("p", 14.0)
    entry["energy"]["energy_j"] = None
    with pytest.raises(choose.ChoiceError, match="not a number"):
        choose.choose([entry], FLOOR)


# THE RESULTS FILE
def test_missing_results_file_fails(tmp_path, capsys):
    with pytest.raises(choose.ChoiceError, match="not found"):
        choose.load(tmp_path / "results.json")
    assert main(["--choose", str(tmp_path / "results.json"), "--draw", "row"]) == 1
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("{not json", "not a results file"),
    ('{"points": []}', "holds no points"),
    (json.dumps({"points": [result("p", 14.0)]}), "no charge floor"),
    (json.dumps({"points": [result("p", 14.0)], "floor": {"fc": "x"}}), "not a number"),
    (json.dumps({"points": [{"tag": "p"}], "floor": {"fc": FLOOR}}), "point 0 has no widths"),
])
def test_garbled_results_file_fails(tmp_path, text, message):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(choose.ChoiceError, match=message):
        choose.load(path)


# GRID AND ROW RULE
def test_grid_holds_the_probe_and_every_pair():
    found = {point.tag: point for point in points.grid()}
    assert len(points.grid(probes=False)) == 2 * 5 * 2 * 3
    for tag in points.probe_tags().values():
        assert tag in found
    assert found[points.probe_tags()["smallest probe"]].w["output"] == (0.16, 0.24)
    assert points.make({"rail": (0.24, 0.46), "output": (0.30, 0.66), "feedback": (0.15, 0.15),
                        "inverter": (0.96, 1.24)}).tag in found
    for pairs in points.PAIRS_UM.values():
        for pair in pairs:
            assert all(abs(value * 100 - round(value * 100)) < 1e-6 for value in pair)
    with pytest.raises(points.PointError, match="off the 5 nm grid"):
        points.make({"rail": (0.32, 0.46), "output": (0.16, 0.232), "feedback": (0.15, 0.225), "inverter": (0.4, 0.6)})


@pytest.mark.parametrize("group, pair, ok", [
    ("output", (0.15, 0.23), True),
    ("output", (0.145, 0.23), False),
    ("inverter", (0.80, 1.24), True),
    ("inverter", (0.805, 1.20), False),
    ("inverter", (0.80, 1.245), False),
])
def test_row_rule_at_and_past_each_limit(group, pair, ok):
    widths = {name: (0.32, 0.46) for name in points.GROUPS}
    widths[group] = pair
    assert points.drawable(points.make(widths))[0] is ok


# NETLIST
def test_netlist_puts_every_width_in_its_place(tmp_path):
    point = points.make({"rail": (0.48, 0.69), "output": (0.24, 0.345), "feedback": (0.3, 0.45),
                         "inverter": (0.6, 0.9)})
    written = points.read_widths(points.write_netlist(point, tmp_path / "cell.spice"))
    expected = {"MN0": 0.48, "MP0": 0.69, "MN1": 0.24, "MP1": 0.345, "MNF": 0.3, "MPF": 0.45, "MNO": 0.6, "MPO": 0.9}
    assert len(written) == 24
    for instance, width in written.items():
        assert width == expected[instance[:3]], instance
    rows = points.sizing_rows(point)
    assert rows[0] == "cell,instance,model,w_um,l_um,nf" and len(rows) == 25
    assert "ixstmaj3_1,N1C,sg13_lv_nmos,0.240,0.13,1" in rows and "ixstmaj3_1,PF,sg13_lv_pmos,0.450,0.13,1" in rows


@pytest.mark.parametrize("change, message", [
    (("MNF VDD", "MQF VDD"), "belongs to no group"),
    (("MNF VDD yn x VSS sg13_lv_nmos m=1 w=0.15u", "MNF VDD yn x VSS sg13_lv_nmos m=1 w=0.15"), "no single w="),
    (("MNO Y yn VSS VSS sg13_lv_nmos", "MNO Y yn VSS VSS sg13_lv_pmos"), "not a sg13_lv_nmos"),
])
def test_garbled_schematic_fails(tmp_path, change, message):
    schematic = tmp_path / "ixstmaj3_1.cdl"
    schematic.write_text(points.SCHEMATIC.read_text().replace(*change))
    with pytest.raises(points.PointError, match=message):
        points.devices(schematic)


def test_missing_device_fails(tmp_path):
    schematic = tmp_path / "ixstmaj3_1.cdl"
    schematic.write_text("\n".join(line for line in points.SCHEMATIC.read_text().splitlines()
                                   if not line.startswith("MP1C")))
    with pytest.raises(points.PointError, match="devices per group"):
        points.devices(schematic)
    with pytest.raises(points.PointError, match="not found"):
        points.devices(tmp_path / "none.cdl")


# ENERGY FIGURES
def printed(**changes):
    values = {}
    for name, _, _ in runs.configurations():
        values.update({f"charge_{name}": -25e-15, f"low_{name}": 0.01, f"high_{name}": 1.19, f"end_{name}": 0.01,
                       f"idlehigh_{name}": -5e-8, f"idleend_{name}": -1e-7, f"rise_{name}": 3e-10,
                       f"fall_{name}": 4e-10})
    values.update(changes)
    return values


def test_energy_is_half_the_supply_energy_mean_over_six():
    values = printed(charge_a_b1c0=-37e-15)
    found = runs.energy_of(values, 1.2, "test")
    assert found["energy_j"] == pytest.approx(1.2 * (5 * 25e-15 + 37e-15) / 6 / 2)
    assert found["delay_s"] == pytest.approx(3.5e-10)


@pytest.mark.parametrize("change, message", [
    ({"high_c_a0b1": 1.2 * 0.9 - 0.001}, "not within 10%"),
    ({"end_b_a1c0": 0.121}, "not within 10%"),
    ({"idleend_a_b0c1": -1.001e-6}, "still carries"),
    ({"charge_a_b0c1": 1e-15}, "delivers"),
    ({"rise_c_a1b0": None}, "not a number"),
])
def test_energy_run_past_a_limit_fails(change, message):
    with pytest.raises(runs.RunError, match=message):
        runs.energy_of(printed(**change), 1.2, "test")
    name, value = next(iter(change.items()))
    if message == "not within 10%":
        runs.energy_of(printed(**{name: 1.2 * 0.9 + 0.001 if name.startswith("high") else 0.119}), 1.2, "test")


def test_energy_deck_wires_each_configuration(tmp_path):
    point = points.make(points.PROBES["smallest probe"])
    netlist = points.write_netlist(point, tmp_path / "cell.spice")
    from ixlib.char import setup
    deck = runs.energy_deck(netlist, LOAD, setup.corner(runs.TYP), point.tag)
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 25" in deck
    assert "xdut_a_b1c0 in_a_b1c0 vhigh 0 y_a_b1c0 vdd_a_b1c0 0 ixstmaj3_1" in deck
    assert "xdut_c_a0b1 0 vhigh in_c_a0b1 y_c_a0b1 vdd_c_a0b1 0 ixstmaj3_1" in deck
    assert "xload_b_a1c0 out_b_a1c0 y_b_a1c0 vload 0 sg13g2_inv_1" in deck


# CHARGE SEARCH ORDER AND EARLY STOP
@pytest.fixture
def fake_strikes(monkeypatch):
    """Strikes that upset at a fixed charge for each node and state, with the runs counted."""
    thresholds = {}
    struck = []

    def baseline(job, state, counter=None):
        return {"state": qcrit.state_name(state), "upset": False, "values": {"yn": 1.2, "x": 1.0, "z": 1.2, "Y": 0.0}}

    def strike(job, state, node, charge, pre, counter=None, **options):
        struck.append((node, qcrit.state_name(state)))
        return {"charge_fc": charge, "upset": charge >= thresholds.get((node, qcrit.state_name(state)), 50.0)}

    monkeypatch.setattr(qcrit, "baseline", baseline)
    monkeypatch.setattr(qcrit, "strike", strike)
    monkeypatch.setattr(qcrit, "separation", lambda *args, **options: {})
    return thresholds, struck


def charge_run(tmp_path, **options):
    point = points.make(points.PROBES["smallest probe"])
    netlist = points.write_netlist(point, tmp_path / "cell.spice")
    nodes_path = runs.nodes_file(tmp_path / "nodes.toml", "test")
    return runs.charge(netlist, LOAD, nodes_path, tmp_path / "charge", FLOOR, runs.Counter(), **options)


def test_weak_node_first_stops_the_point(tmp_path, fake_strikes):
    thresholds, struck = fake_strikes
    thresholds[("yn", "010")] = 6.8
    found = charge_run(tmp_path, workers=1)
    assert [(entry["node"], entry["state"]) for entry in found["searches"]] == [("yn", "010")]
    assert found["searches"][0]["qcrit_fc"] == pytest.approx(6.8, abs=0.2)
    assert len(found["not_started"]) == len(runs.SEARCH_ORDER) - 1 and not found["halted"]
    assert set(struck) == {("yn", "010")}


def test_qualifying_point_runs_every_search(tmp_path, fake_strikes):
    thresholds, _ = fake_strikes
    thresholds[("z", "111")] = FLOOR + 0.5
    found = charge_run(tmp_path, workers=2)
    assert len(found["searches"]) == len(runs.SEARCH_ORDER)
    entry = {"tag": "p", "charge": found}
    status, least = choose.charge_status(entry, FLOOR)
    assert status == "qualifies" and (least["node"], least["state"]) == ("z", "111")


def test_without_early_stop_every_search_runs(tmp_path, fake_strikes):
    thresholds, _ = fake_strikes
    thresholds[("yn", "010")] = 6.8
    found = charge_run(tmp_path, workers=1, stop_early=False)
    assert len(found["searches"]) == len(runs.SEARCH_ORDER)


def test_missing_nodes_file_fails(tmp_path, fake_strikes):
    point = points.make(points.PROBES["smallest probe"])
    netlist = points.write_netlist(point, tmp_path / "cell.spice")
    with pytest.raises(Exception, match="not found"):
        runs.charge(netlist, LOAD, tmp_path / "none.toml", tmp_path / "charge", FLOOR, runs.Counter())


# THE NOTE
def test_note_names_its_command_and_every_point(tmp_path):
    found = [result("a", 13.0, least_fc=6.8), result("b", 14.0), result("c", 15.0, charge=False)]
    found[0]["charge"] = {"searches": searches(6.8)[:1], "halted": ["yn 100"], "not_started": ["x 010"] * 22}
    found[0]["probe"] = "smallest probe"
    found[2]["unsearched"] = "12 points had qualified"
    chosen = found[1]
    sweeps = {sweep: 0.3 for sweep in runs.hysteresis.SWEEPS}
    for entry in found:
        entry["slow"].update(corner=runs.SLOW, sweeps=sweeps)
    results = {
        "run": {"command": "make stmaj-sizing", "commit": "abc", "date": "d"}, "runs": 10, "wall_s": 60,
        "floor": {"cell": "ixmaj3_1", "fc": FLOOR, "where": ["yn 010"], "runs": 5, "wall_s": 1,
                  "searches": [{"node": "yn", "class": "voter", "state": "010", "qcrit_fc": FLOOR, "above_fc": None}]},
        "points": found, "qualifying_limit": 12, "searched_limit": 40,
        "provisional": {"tag": "a", "typ": {"corner": runs.TYP, "sweeps": sweeps, "least_v": 0.3},
                        "static": {runs.TYP: {state: 1e-10 for state in runs.STATE_ORDER}}},
        "choice": {"tag": chosen["tag"], "draw": choose.DRAW_NOTES["row"], "command": "python -m x --draw row",
                   "date": "d", "refused": [], "plan": False},
    }
    text = report.write(results, tmp_path / "note.md").read_text()
    assert text.splitlines()[0].startswith("*Written by `python -m x --draw row`")
    assert "fails: yn 010 6.84 fC" not in text and "fails: yn 010 6.80 fC, 1 of 24 searched" in text
    assert "not searched (12 points had qualified)" in text
    assert "row rule only" in text


# DRAW CALLBACKS
def test_layout_callback_builds_from_a_scratch_table(tmp_path, monkeypatch):
    import ixlib.layout.__main__ as layout
    from ixlib import sizing
    from ixlib.layout import LayoutError
    from ixlib.stmaj_sizing.__main__ import draw_layout, draw_row

    entry = result("p", 14.0)
    entry["widths"]["output"] = [0.48, 0.69]
    seen = {}

    def build(cell, sizing_path, build_dir):
        seen.update({device.instance: device.w_um for device in sizing.cell_devices(sizing_path, cell)})
        return build_dir / "cell.gds", 5 * 0.48

    monkeypatch.setattr(layout, "build", build)
    assert draw_layout(entry, folder=tmp_path) == (True, "drawn by the layout generator, 5 sites")
    assert seen["N1B2"] == 0.48 and seen["P1C"] == 0.69 and seen["N0A1"] == 0.32 and len(seen) == 24

    def refuse(cell, sizing_path, build_dir):
        raise LayoutError("cells/ixstmaj3_1/layout.py: cell plan not found\nmore")

    monkeypatch.setattr(layout, "build", refuse)
    assert draw_layout(entry, folder=tmp_path) == (False, "cells/ixstmaj3_1/layout.py: cell plan not found")
    entry["widths"]["inverter"] = [0.85, 1.2]
    assert draw_layout(entry, folder=tmp_path)[0] is False and draw_row(entry)[0] is False


# THE WALK
def walk_points(passes):
    """Points of rising energy whose search qualifies where passes says so."""
    found = []
    for index, qualifies in enumerate(passes):
        entry = result(f"p{index:02d}", 14.0 + index, charge=False)
        entry["fake"] = searches(15.0 if qualifies else 6.8)
        found.append(entry)
    return found


def run_walk(found, qualifying, searched, draw=lambda entry: (True, "")):
    from ixlib.stmaj_sizing.__main__ import walk

    def search_one(entry):
        return {"searches": entry["fake"], "halted": [], "not_started": []}

    shuffled = found[1::2] + found[::2]
    walk(shuffled, FLOOR, draw, search_one, qualifying, searched)
    return [entry["tag"] for entry in found if entry["charge"] is not None]


def test_walk_reaches_the_first_qualifying_point_past_the_search_limit():
    found = walk_points([False] * 5 + [True, False, False, True])
    assert run_walk(found, qualifying=12, searched=2) == [f"p{index:02d}" for index in range(8)]
    assert found[8]["unsearched"] == "2 points had been searched after the first qualifying one"


def test_walk_stops_at_the_qualifying_limit():
    found = walk_points([False, True, True, False, True, True])
    assert run_walk(found, qualifying=3, searched=40) == ["p00", "p01", "p02", "p03", "p04"]
    assert found[5]["unsearched"] == "3 points had qualified"


def test_walk_skips_points_the_draw_callback_or_hysteresis_refuse():
    found = walk_points([True, True, True])
    found[1]["slow"]["least_v"] = 0.1199
    assert run_walk(found, 12, 40, draw=lambda entry: (entry["tag"] != "p00", "no room")) == ["p02"]
    assert (found[0]["drawable"], found[0]["why"]) == (False, "no room")
    assert found[1]["unsearched"] == "hysteresis below the floor"
