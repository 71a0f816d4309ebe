from pathlib import Path

import pytest

from ixlib import ROOT, cdl, sizing

SIZING = ROOT / "sizing" / "ixlib.csv"
HEADER = "cell,instance,model,w_um,l_um,nf\n"
INVERTER = """.SUBCKT tcell A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
.ENDS
"""
ROWS = "tcell,N0,sg13_lv_nmos,0.80,0.13,1\ntcell,P0,sg13_lv_pmos,1.20,0.13,1\n"


def cells_with_cdl():
    return sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.cdl"))


def write(tmp_path, rows=ROWS, netlist=INVERTER):
    table = tmp_path / "sizing.csv"
    table.write_text(HEADER + rows)
    schematic = tmp_path / "tcell.cdl"
    schematic.write_text(netlist)
    return table, schematic


# PROJECT CELLS
@pytest.mark.parametrize("cell", cells_with_cdl())
def test_cdl_matches_sizing(cell):
    schematic = ROOT / "cells" / cell / f"{cell}.cdl"
    assert cdl.compare_with_sizing(schematic, SIZING, cell) == []


def test_every_sized_cell_has_cdl():
    assert sorted(sizing.load(SIZING)) == cells_with_cdl()


# DISAGREEMENTS
def test_clean_pair(tmp_path):
    table, schematic = write(tmp_path)
    assert cdl.compare_with_sizing(schematic, table, "tcell") == []


def test_wrong_width_in_cdl(tmp_path):
    table, schematic = write(tmp_path, netlist=INVERTER.replace("w=0.80u", "w=0.81u"))
    problems = cdl.compare_with_sizing(schematic, table, "tcell")
    assert len(problems) == 1 and "MN0 w=0.81u" in problems[0]


def test_wrong_width_in_table(tmp_path):
    table, schematic = write(tmp_path, rows=ROWS.replace("1.20", "1.25"))
    problems = cdl.compare_with_sizing(schematic, table, "tcell")
    assert len(problems) == 1 and "says 1.25u" in problems[0]


def test_width_within_tolerance(tmp_path):
    table, schematic = write(tmp_path, netlist=INVERTER.replace("w=0.80u", "w=800.05n"))
    assert cdl.compare_with_sizing(schematic, table, "tcell") == []


def test_width_just_past_tolerance(tmp_path):
    table, schematic = write(tmp_path, netlist=INVERTER.replace("w=0.80u", "w=800.2n"))
    assert len(cdl.compare_with_sizing(schematic, table, "tcell")) == 1


def test_wrong_length_model_and_fingers(tmp_path):
    netlist = INVERTER.replace("l=0.13u ng=1\nMP0", "l=0.14u ng=2\nMP0").replace("VDD sg13_lv_pmos", "VDD sg13_lv_nmos")
    table, schematic = write(tmp_path, netlist=netlist)
    problems = " ".join(cdl.compare_with_sizing(schematic, table, "tcell"))
    assert "MN0 l=0.14u" in problems and "MN0 ng=2" in problems and "MP0 model sg13_lv_nmos" in problems


def test_cdl_device_without_row(tmp_path):
    netlist = INVERTER.replace(".ENDS", "MN9 Y A VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1\n.ENDS")
    table, schematic = write(tmp_path, netlist=netlist)
    problems = cdl.compare_with_sizing(schematic, table, "tcell")
    assert len(problems) == 1 and "MN9 has no row" in problems[0] and str(schematic) in problems[0]


def test_row_without_cdl_device(tmp_path):
    table, schematic = write(tmp_path, rows=ROWS + "tcell,N1,sg13_lv_nmos,0.40,0.13,1\n")
    problems = cdl.compare_with_sizing(schematic, table, "tcell")
    assert len(problems) == 1 and "tcell,N1 has no device" in problems[0]


def test_multiplier_refused(tmp_path):
    table, schematic = write(tmp_path, netlist=INVERTER.replace("m=1 w=0.80u", "m=2 w=0.80u"))
    assert "m=2" in cdl.compare_with_sizing(schematic, table, "tcell")[0]


def test_bare_number_is_metres(tmp_path):
    table, schematic = write(tmp_path, netlist=INVERTER.replace("w=0.80u", "w=0.8e-6"))
    assert cdl.compare_with_sizing(schematic, table, "tcell") == []
    table, schematic = write(tmp_path, netlist=INVERTER.replace("w=0.80u", "w=0.8"))
    assert len(cdl.compare_with_sizing(schematic, table, "tcell")) == 1


# GARBLED CDL
@pytest.mark.parametrize("netlist, message", [
    (INVERTER.replace("w=0.80u", "w=wide"), "is not a number"),
    (INVERTER.replace(".ENDS\n", ""), "has no .ENDS"),
    (INVERTER.replace(" w=0.80u", ""), "has no w="),
    (INVERTER.replace("MN0 Y A VSS VSS", "MN0 Y A VSS"), "four nodes"),
    (INVERTER.replace("MN0", "RN0"), "only MOS devices"),
    (INVERTER.replace(".ENDS", "X1\n.ENDS"), "X1 names no subcircuit"),
    (INVERTER.replace(".ENDS", "X1 Y A VDD VSS inv m=two\n.ENDS"), "is not a number"),
    (INVERTER.replace(".ENDS", "X1 Y A VDD VSS inv m=1.5\n.ENDS"), "not a whole number"),
    ("* nothing here\n", "no subcircuit"),
])
def test_garbled_cdl_names_file(tmp_path, netlist, message):
    table, schematic = write(tmp_path, netlist=netlist)
    with pytest.raises(cdl.CdlError, match=message) as error:
        cdl.compare_with_sizing(schematic, table, "tcell")
    assert str(schematic) in str(error.value)


def test_missing_cdl(tmp_path):
    with pytest.raises(cdl.CdlError, match="not found"):
        cdl.compare_with_sizing(tmp_path / "none.cdl", SIZING, "tcell")


def test_cdl_without_the_cell(tmp_path):
    table, schematic = write(tmp_path)
    with pytest.raises(cdl.CdlError, match="no .SUBCKT other"):
        cdl.compare_with_sizing(schematic, table, "other")


# SIZING TABLE LIMITS
@pytest.mark.parametrize("row, message", [
    ("tcell,N0,sg13_lv_nmos,-0.80,0.13,1", "below 0.15"),
    ("tcell,N0,sg13_lv_nmos,0.145,0.13,1", "below 0.15"),
    ("tcell,N0,sg13_lv_nmos,0.28,0.13,2", "below 0.15"),
    ("tcell,N0,sg13_lv_nmos,0.80,0.125,1", "below 0.13"),
    ("tcell,N0,sg13_lv_nmos,0.80,0.13,0", "at least 1"),
    ("tcell,N0,sg13_lv_nmos,0.802,0.13,1", "5 nm grid"),
    ("tcell,N0,sg13_hv_nmos,0.80,0.13,1", "model"),
    ("tcell,N0,sg13_lv_nmos,wide,0.13,1", "not a number"),
    ("tcell,N0,sg13_lv_nmos,nan,0.13,1", "not a number"),
    ("tcell,N0,sg13_lv_nmos,0.80,0.13", "expected 6 fields"),
    ("tcell,,sg13_lv_nmos,0.80,0.13,1", "empty"),
    ("tcell,P0,sg13_lv_pmos,1.20,0.13,1", "appears twice"),
])
def test_sizing_row_refused(tmp_path, row, message):
    table = tmp_path / "sizing.csv"
    table.write_text(HEADER + ROWS + row + "\n")
    with pytest.raises(sizing.SizingError, match=message) as error:
        sizing.load(table)
    assert str(table) in str(error.value)


def test_sizing_limits_themselves_accepted(tmp_path):
    table = tmp_path / "sizing.csv"
    table.write_text(HEADER + "tcell,N0,sg13_lv_nmos,0.15,0.13,1\ntcell,N1,sg13_lv_nmos,0.30,0.13,2\n")
    devices = sizing.load(table)["tcell"]
    assert [device.finger_w_um for device in devices] == [0.15, 0.15]


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("cell,instance,model,w,l,nf\n", "header"),
    (HEADER, "no devices"),
])
def test_sizing_table_garbled(tmp_path, text, message):
    table = tmp_path / "sizing.csv"
    table.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(table)


# COMMENTS
def test_comments_before_the_header_and_between_rows(tmp_path):
    first, second = ROWS.splitlines(keepends=True)
    table = tmp_path / "sizing.csv"
    table.write_text("# sizes from a feedback-ratio sweep\n#cell,N0,sg13_lv_nmos,9.99,0.13,1\n"
                     + HEADER + first + "# P0 wider for the rise delay\n" + second)
    plain = tmp_path / "plain.csv"
    plain.write_text(HEADER + ROWS)
    assert sizing.load(table) == sizing.load(plain)


def test_errors_count_comment_lines(tmp_path):
    table = tmp_path / "sizing.csv"
    table.write_text("# one\n# two\n" + HEADER + ROWS + "# six\ntcell,N1,sg13_lv_nmos,wide,0.13,1\n")
    with pytest.raises(sizing.SizingError, match=r"sizing\.csv:7: w_um 'wide'"):
        sizing.load(table)
    table.write_text("# one\ncell,instance,model,w,l,nf\n" + ROWS)
    with pytest.raises(sizing.SizingError, match=r"sizing\.csv:2: header"):
        sizing.load(table)


@pytest.mark.parametrize("row, message", [
    ("tcell,N1,sg13_lv_nmos,0.40,0.13,1 # from the sweep", "nf '1 # from the sweep' is not a number"),
    ("tcell,N1,sg13_lv_nmos,#0.40,0.13,1", "w_um '#0.40' is not a number"),
    ("  # indented", "expected 6 fields, found 1"),
    ("tcell,N1 # note", "expected 6 fields, found 2"),
])
def test_hash_inside_a_row_is_no_comment(tmp_path, row, message):
    table = tmp_path / "sizing.csv"
    table.write_text(HEADER + ROWS + row + "\n")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(table)


@pytest.mark.parametrize("text, message", [
    ("# only a comment\n", "header"),
    ("# a comment\n" + HEADER + "# and another\n", "no devices"),
])
def test_comments_alone_are_refused(tmp_path, text, message):
    table = tmp_path / "sizing.csv"
    table.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(table)


def test_sizing_table_missing(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.load(tmp_path / "none.csv")


def test_cell_devices_unknown_cell():
    with pytest.raises(sizing.SizingError, match="no rows for cell nocell"):
        sizing.cell_devices(SIZING, "nocell")
