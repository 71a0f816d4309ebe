import copy
import hashlib
import json
import shutil
from pathlib import Path

import pytest

from ixlib import raw
from ixlib.char import setup
from ixlib.study import energy as study
from ixlib.study import qcrit, report
from ixlib.study.energy import EnergyStudyError

SLEWS = "0.0186, 0.0966, 0.3294, 1.263, 2.5074"
LOADS = "0.001, 0.0234, 0.0648, 0.18, 0.3"
OUR_LEAKAGE = {"!CLK&!D&!Q": 200.0, "!CLK&D&Q": 176.0, "CLK&!D&!Q": 150.0, "CLK&D&Q": 160.0}
THEIR_LEAKAGE = {"!CLK&!D&RESET_B&!Q*Q_N": 460.0, "!CLK&D&RESET_B&Q&!Q_N": 560.0, "CLK&D&RESET_B&Q&!Q_N": 600.0,
                 "!CLK&!D&!RESET_B&!Q&Q_N": 480.0}
CENTRE = {"ixdff_1": (0.1, 0.12), "sg13g2_dfrbp_1": (0.2, 0.16)}  # clock-to-Q in ns, Q rising and falling


# FIXTURES

def table(name, centre):
    rows = []
    for row in range(5):
        values = [centre + 0.001 * (row - 2) * 7 + 0.0001 * (column - 2) * 3 for column in range(5)]
        rows.append('"' + ", ".join(f"{value:.5f}" for value in values) + '"')
    body = ", \\\n            ".join(rows)
    return (f"        {name} (delay_5x5) {{\n          index_1 (\"{SLEWS}\");\n          index_2 (\"{LOADS}\");\n"
            f"          values ( \\\n            {body});\n        }}\n")


def cell_text(cell, leakage, centre, inputs):
    lines = [f"  cell ({cell}) {{", "    area : 20;", f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):g};"]
    for when, value in leakage.items():
        lines += ["    leakage_power () {", f"      value : {value:g};", f'      when : "{when}";', "    }"]
    lines += ['    ff (IQ,IQN) {', '      clocked_on : "CLK";', '      next_state : "D";', "    }"]
    for pin in inputs:
        lines += [f"    pin ({pin}) {{", '      direction : "input";', "      capacitance : 0.002;", "    }"]
    lines += ["    pin (Q) {", '      direction : "output";', '      function : "IQ";', "      timing () {",
              '        related_pin : "CLK";', "        timing_type : rising_edge;"]
    lines.append(table("cell_rise", centre[0]) + table("cell_fall", centre[1]).rstrip("\n"))
    lines += ["      }", "    }", "  }"]
    return "\n".join(lines)


def liberty_file(path, cell, leakage, centre, inputs=("CLK", "D"), slews=SLEWS):
    text = "\n".join([
        "/* Written by python -m ixlib.liberty for a test */", f"library ({path.stem}) {{",
        "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";', '  voltage_unit : "1V";', "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{SLEWS}");', f'    index_2 ("{LOADS}");', "  }",
        cell_text(cell, leakage, centre, inputs), "}", ""])
    path.write_text(text.replace(SLEWS, slews))
    return path


def lef_file(path, cell, width, height=3.78):
    path.write_text(f"# Generated for a test\nVERSION 5.7 ;\nMACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\n"
                    f"END {cell}\nEND LIBRARY\n")
    return path


def leakage_result(ours=(200.0, 176.0), theirs=(460.0, 560.0)):
    def states(values):
        return {str(stored): {"pw": value, "early_pw": value, "nodes": {}} for stored, value in enumerate(values)}
    return {"ixdff_1": states(ours), "sg13g2_dfrbp_1": states(theirs)}


def bench_result():
    cases = {"ix_steady": ("ixdff_1", 10.0), "ix_toggle": ("ixdff_1", 25.0), "kit_steady": ("sg13g2_dfrbp_1", 20.0),
             "kit_toggle": ("sg13g2_dfrbp_1", 50.0)}
    return {case: {"cell": cell, "kind": case.split("_")[1], "cycles": 16, "ngspice_j": 16 * value * 1e-15,
                   "numpy_j": 16 * value * 1e-15 * 0.999, "mismatch_pct": 0.1 + index / 10, "cycle_fj": value}
            for index, (case, (cell, value)) in enumerate(cases.items())}


def result():
    extracted = {"path": "build/extracted/x.spice", "sha256": "0" * 64, "kind": "extracted"}
    return {"corner": "typ_1p20V_25C", "vdd": 1.2, "mismatch_limit_pct": 1.0,
            "run": {"command": "python -m ixlib.study.energy", "commit": "abc1234", "date": "2026-12-20 03:00 UTC"},
            "netlists": {cell: dict(extracted) for cell in ("ixdff_1", "sg13g2_dfrbp_1", "sg13g2_inv_1")},
            "bench": bench_result(), "leakage": leakage_result()}


@pytest.fixture
def files(tmp_path):
    kit_root = tmp_path / "kit"
    (kit_root / study.KIT_LEF).parent.mkdir(parents=True)
    (kit_root / study.KIT_SHIPPED_LIBERTY).parent.mkdir(parents=True)
    lef_file(kit_root / study.KIT_LEF, "sg13g2_dfrbp_1", 13.92)
    shipped = liberty_file(kit_root / study.KIT_SHIPPED_LIBERTY, "sg13g2_dfrbp_1", THEIR_LEAKAGE,
                           CENTRE["sg13g2_dfrbp_1"], ("CLK", "D", "RESET_B"))
    shipped.write_text(shipped.read_text().replace("area : 20;", "area : 52.6176;"))
    our_lef = lef_file(tmp_path / "ixlib.lef", "ixdff_1", 5.76)
    report_path = tmp_path / "report.json"
    report_path.write_text(json.dumps({"figures": {"ixdff_1.area_um2": 5.76 * 3.78},
                                       "inputs": {str(our_lef): hashlib.sha256(our_lef.read_bytes()).hexdigest()}}))
    return {
        "our_liberty": liberty_file(tmp_path / "ixlib_typ.lib", "ixdff_1", OUR_LEAKAGE, CENTRE["ixdff_1"]),
        "their_liberty": liberty_file(tmp_path / "kit_typ.lib", "sg13g2_dfrbp_1", THEIR_LEAKAGE,
                                      CENTRE["sg13g2_dfrbp_1"], ("CLK", "D", "RESET_B")),
        "our_lef": our_lef, "report": report_path, "kit_root": kit_root}


# LEAKAGE STATES

def test_when_that_fixes_the_state():
    state = study.stored_state("sg13g2_dfrbp_1", 0)
    assert state == {"CLK": 0, "D": 0, "Q": 0, "Q_N": 1, "RESET_B": 1}
    assert study.fixes("!CLK&!D&RESET_B&!Q*Q_N", state, "test")
    assert not study.fixes("!CLK&!D&RESET_B&Q&!Q_N", state, "test")
    assert not study.fixes("!CLK&!Q&RESET_B", state, "test")  # D left open
    assert not study.fixes("!D&!Q&RESET_B", state, "test")  # CLK left open
    assert not study.fixes("!CLK&!D&!Q", state, "test")  # RESET_B left open


def test_when_naming_an_unknown_pin_fails():
    with pytest.raises(EnergyStudyError, match="names IQ"):
        study.fixes("!CLK&!D&!IQ", study.stored_state("ixdff_1", 0), "test")
    with pytest.raises(EnergyStudyError):
        study.fixes("!CLK&&D", study.stored_state("ixdff_1", 0), "test")


def test_liberty_figures_at_the_central_point(files):
    figures = study.liberty_figures(files["their_liberty"], "sg13g2_dfrbp_1")
    assert figures["rise_ps"] == pytest.approx(200.0) and figures["fall_ps"] == pytest.approx(160.0)
    assert figures["leakage"][0] == {"when": "!CLK&!D&RESET_B&!Q*Q_N", "pw": 460.0}
    assert figures["leakage"][1] == {"when": "!CLK&D&RESET_B&Q&!Q_N", "pw": 560.0}
    assert figures["stamp"]["writer"] == "python -m ixlib.liberty for a test"


def test_missing_or_doubled_leakage_state_fails(tmp_path):
    leakage = {"!Q": 200.0, "Q": 176.0}
    path = liberty_file(tmp_path / "open.lib", "ixdff_1", leakage, CENTRE["ixdff_1"])
    with pytest.raises(EnergyStudyError, match="0 leakage states fix CLK=0&D=0&Q=0"):
        study.liberty_figures(path, "ixdff_1")
    twice = dict(OUR_LEAKAGE, **{"!D&!CLK&!Q": 201.0})
    path = liberty_file(tmp_path / "twice.lib", "ixdff_1", twice, CENTRE["ixdff_1"])
    with pytest.raises(EnergyStudyError, match="2 leakage states fix"):
        study.liberty_figures(path, "ixdff_1")


def test_clock_to_q_off_the_grid_fails(tmp_path):
    path = liberty_file(tmp_path / "grid.lib", "ixdff_1", OUR_LEAKAGE, CENTRE["ixdff_1"],
                        slews="0.0186, 0.0966, 0.3, 1.263, 2.5074")
    with pytest.raises(EnergyStudyError, match="0.3294 is not on the grid"):
        study.liberty_figures(path, "ixdff_1")


def test_liberty_without_the_cell_or_file_fails(files, tmp_path):
    with pytest.raises(EnergyStudyError, match="0 cells named ixdff_1"):
        study.liberty_figures(files["their_liberty"], "ixdff_1")
    with pytest.raises(EnergyStudyError, match="Liberty file not found"):
        study.liberty_figures(tmp_path / "none.lib", "ixdff_1")


# RUN STAMPS

@pytest.mark.parametrize("first, writer", [
    ("/* Written by python -m ixlib.liberty, from ngspice runs */", "python -m ixlib.liberty"),
    ("# Generated by python -m ixlib.layout.lef; do not edit", "python -m ixlib.layout.lef"),
    ("#####################", None), ("{", None)])
def test_file_stamp_names_the_writer_and_date(tmp_path, first, writer):
    path = tmp_path / "view.txt"
    path.write_text(first + "\nbody\n")
    stamp = study.file_stamp(path, kit_root=tmp_path / "kit")
    assert stamp.get("writer") == writer and stamp["date"].endswith("UTC") and "commit" not in stamp


def test_file_stamp_of_committed_and_kit_files(tmp_path):
    stamp = study.file_stamp(study.BENCH)
    assert stamp["path"] == "benches/energy.sp" and len(stamp["commit"].split()[0]) >= 7
    kit_file = tmp_path / "kit" / "cells.lef"
    kit_file.parent.mkdir()
    kit_file.write_text("VERSION 5.7 ;\n")
    assert study.file_stamp(kit_file, kit_root=tmp_path / "kit") == {"path": str(kit_file), "kit": True}
    with pytest.raises(EnergyStudyError, match="not found"):
        study.file_stamp(tmp_path / "none.lib")


# SECTION

def test_section_holds_every_figure_and_ratio(files):
    figures = study.gather(result(), **files)
    text = "\n".join(study.section(result(), figures))
    assert "| 100 MHz, D steady | 10.00 | 20.00 | 0.50 |" in text
    assert "| 100 MHz, D toggling | 25.00 | 50.00 | 0.50 |" in text
    steady_watch = 10.0 - 200e-12 * 10e-9 * 1e15 + 200e-12 / 32768 * 1e15
    assert f"| 32.768 kHz, D steady | {steady_watch:.2f} |" in text
    assert "| Q = 0, CLK low, D = 0 | 200.0 | 460.0 | 0.43 |" in text
    assert "| Q = 1, CLK low, D = 1 | 176.0 | 560.0 | 0.31 |" in text
    assert "| rising | 100.0 | 200.0 | 0.50 |" in text and "| falling | 120.0 | 160.0 | 0.75 |" in text
    assert "| area (um2) | 21.77 | 52.62 | 0.41 |" in text
    assert "within 0.400% in every case (largest in kit_toggle)" in text
    assert "`python -m ixlib.study.energy`, commit abc1234, 2026-12-20 03:00 UTC" in text
    assert "nan" not in text and "None" not in text


def test_watch_energy_by_hand():
    assert study.watch_energy(10.0, 200.0, 10e-9) == pytest.approx(10.0 - 0.002 + 6.103516, abs=1e-6)


@pytest.mark.parametrize("share, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_leakage_against_liberty_either_side_of_one_percent(files, share, passes):
    measured = result()
    measured["leakage"] = leakage_result(theirs=(460.0, 560.0 * share))
    if passes:
        assert study.gather(measured, **files)["leakage_checks"][("sg13g2_dfrbp_1", 1)] == pytest.approx(share - 1)
    else:
        with pytest.raises(EnergyStudyError, match="sg13g2_dfrbp_1 Q=1: leakage"):
            study.gather(measured, **files)


@pytest.mark.parametrize("first", ["ixdff_1", "sg13g2_dfrbp_1"])
def test_largest_leakage_difference_is_reported_in_either_order(files, first):
    measured = result()
    ours, theirs = (201.8, 176.0), (460.0, 560.0 * 1.004)
    if first == "sg13g2_dfrbp_1":
        ours, theirs = (200.0, 176.0 * 1.004), (460.0 * 1.009, 560.0)
    measured["leakage"] = leakage_result(ours, theirs)
    text = "\n".join(study.section(measured, study.gather(measured, **files)))
    assert f"within 0.900% (largest for {first} with Q = 0)" in text


def test_area_figures_that_disagree_fail(files):
    data = json.loads(files["report"].read_text())
    data["figures"]["ixdff_1.area_um2"] = 5.76 * 3.78 + 0.0011
    files["report"].write_text(json.dumps(data))
    with pytest.raises(EnergyStudyError, match="LVS area figure"):
        study.gather(result(), **files)


@pytest.mark.parametrize("damage, message", [
    ("remove", "no sign-off report"), ("figure", "no figure ixdff_1.area_um2"), ("garble", "garbled report"),
    ("stale", "read another")])
def test_missing_or_stale_signoff_report_fails(files, damage, message):
    if damage == "remove":
        files["report"].unlink()
    elif damage == "garble":
        files["report"].write_text("{")
    else:
        data = json.loads(files["report"].read_text())
        if damage == "figure":
            del data["figures"]["ixdff_1.area_um2"]
        else:
            data["inputs"][str(files["our_lef"])] = "0" * 64
        files["report"].write_text(json.dumps(data))
    with pytest.raises(EnergyStudyError, match=message):
        study.gather(result(), **files)


def test_kit_flop_not_characterised_fails_plainly(files):
    files["their_liberty"].unlink()
    with pytest.raises(EnergyStudyError, match="kit_typ.lib: Liberty file not found"):
        study.gather(result(), **files)


def test_flop_missing_from_our_liberty_fails_plainly(files):
    liberty_file(files["our_liberty"], "ixst_inv_1", {"!A": 1.0, "A": 2.0}, (0.1, 0.1))
    with pytest.raises(EnergyStudyError, match="0 cells named ixdff_1"):
        study.gather(result(), **files)


def test_schematic_run_is_not_reported(files):
    measured = result()
    measured["netlists"]["ixdff_1"]["kind"] = "schematic"
    with pytest.raises(EnergyStudyError, match="from a schematic netlist"):
        study.gather(measured, **files)


@pytest.mark.parametrize("ours, theirs", [(0.0, 1.0), (1.0, 0.0), (None, 1.0), (1.0, float("nan"))])
def test_ratio_of_nothing_fails(ours, theirs):
    with pytest.raises(EnergyStudyError, match="no ratio"):
        study.ratio(ours, theirs, "test")


# RESULT FILE AND REPORT

def test_result_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(EnergyStudyError, match="no energy result"):
        study.load(tmp_path)
    study.result_path(tmp_path).write_text("{")
    with pytest.raises(EnergyStudyError, match="garbled result"):
        study.load(tmp_path)
    partial = result()
    del partial["leakage"]
    study.result_path(tmp_path).write_text(json.dumps(partial))
    with pytest.raises(EnergyStudyError, match="lacks leakage"):
        study.load(tmp_path)


def test_report_stops_without_the_flop_figures(tmp_path):
    with pytest.raises(report.ReportError, match="ixdff_1 beside sg13g2_dfrbp_1: .*no energy result"):
        report.flop_section(tmp_path)


# LEAKAGE RUN

def test_leakage_deck_sets_each_state_on_its_own_supply():
    corner = setup.corner("typ_1p20V_25C")
    deck, probes = study.leakage_deck("sg13g2_dfrbp_1", Path("kit.spice"), corner)
    assert "x0 q0 qn0 clk d0 vdd0 vdd0 0 sg13g2_dfrbp_1" in deck and "vd0 d0 0 0\n" in deck
    assert "x1 q1 qn1 clk d1 vdd1 vdd1 0 sg13g2_dfrbp_1" in deck and "vd1 d1 0 1.2\n" in deck
    assert {probe[1:] for probe in probes.values()} == {("Q", 0), ("Q_N", 1), ("Q", 1), ("Q_N", 0)}
    deck, probes = study.leakage_deck("ixdff_1", Path("ixdff_1.spice"), corner)
    assert "x1 clk d1 q1 vdd1 0 ixdff_1" in deck and "find v(x1.mb) at=0.001" in deck
    assert {(stored, node): level for stored, node, level in probes.values()}[(1, "sb")] == 0


def canned_leakage(probes, early=(-166e-12, -147e-12), end=(-166.1e-12, -147.1e-12), data=-2e-12, shift=None):
    values = {"early_supply0": early[0], "early_supply1": early[1], "supply0": end[0], "supply1": end[1],
              "early_data0": 5e-15, "data0": 5e-15, "early_data1": data, "data1": data}
    for name, (stored, node, level) in probes.items():
        values[name] = 1.2 * level + (shift[2] if shift and node == shift[0] and stored == shift[1] else 0)
    return values


def test_judge_leakage_checks_settling_nodes_and_sense():
    corner = setup.corner("typ_1p20V_25C")
    _, probes = study.leakage_deck("ixdff_1", Path("ixdff_1.spice"), corner)
    found = study.judge_leakage("ixdff_1", canned_leakage(probes), probes, 1.2)
    # the D source counts only where it is high
    assert found[0]["pw"] == pytest.approx(199.32) and found[1]["pw"] == pytest.approx(178.92)
    assert found[1]["nodes"]["sb"] == 0
    with pytest.raises(EnergyStudyError, match="has not settled"):
        study.judge_leakage("ixdff_1", canned_leakage(probes, early=(-170e-12, -147e-12)), probes, 1.2)
    with pytest.raises(EnergyStudyError, match="node s is at 0.840 V"):
        study.judge_leakage("ixdff_1", canned_leakage(probes, shift=("s", 1, -0.36)), probes, 1.2)
    with pytest.raises(EnergyStudyError, match="delivers"):
        study.judge_leakage("ixdff_1", canned_leakage(probes, early=(1e-12, -1e-12), end=(1e-12, -1e-12)), probes, 1.2)


def test_leakage_run_of_the_schematic(tmp_path):
    """The state-setting run on the schematic holds every listed node and settles."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    netlist = qcrit.standin("ixdff_1", folder=tmp_path)
    found = study.run_leakage("ixdff_1", netlist, tmp_path / "run", setup.corner("typ_1p20V_25C"))
    for stored in (0, 1):
        assert 50 < found[stored]["pw"] < 2000
        assert set(found[stored]["nodes"]) == {"m", "mb", "s", "sb", "Q"}


# NETLISTS AND BENCH

def test_netlist_with_other_ports_fails(tmp_path):
    for cell, ports in study.PORTS.items():
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(ports)}\n.ends\n")
    assert set(study.netlists(tmp_path)) == set(study.PORTS)
    (tmp_path / "ixdff_1.spice").write_text(".subckt ixdff_1 D CLK Q VDD VSS\n.ends\n")
    with pytest.raises(EnergyStudyError, match="the bench expects CLK D Q VDD VSS"):
        study.netlists(tmp_path)
    (tmp_path / "ixdff_1.spice").write_text(".subckt ixdff_1 CLK D Q VDD VSS\n.ends\n")
    (tmp_path / "sg13g2_inv_1.spice").unlink()
    with pytest.raises(EnergyStudyError, match="not found"):
        study.netlists(tmp_path)


def test_bench_deck_is_for_the_typical_corner_only():
    deck = study.bench_deck(setup.corner("typ_1p20V_25C"))
    assert deck.splitlines()[1:3] == [".include cells.spice", ".temp 25"]
    with pytest.raises(EnergyStudyError, match="not written for slow_1p08V_125C"):
        study.bench_deck(setup.corner("slow_1p08V_125C"))


def test_mismatch_limit_comes_from_the_energy_check_row(tmp_path):
    assert study.mismatch_limit() == 1.0
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "energy_check"\nfigure = "energy.mismatch_pct"\n')
    with pytest.raises(EnergyStudyError, match="no energy_check row with a max"):
        study.mismatch_limit(path)
