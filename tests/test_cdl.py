import re

import pytest

from ixlib import cdl

BUFFER = """* two inverters in a row
.SUBCKT half IN OUT VDD VSS
MN0 OUT IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MP0 OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ENDS
.SUBCKT tbuf A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X0 A mid VDD VSS half
X1 mid Y VDD VSS half m=2
.ENDS
"""


def write(tmp_path, text=BUFFER):
    path = tmp_path / "tbuf.cdl"
    path.write_text(text)
    return path


# SUBCIRCUIT CALLS

def test_call_is_read(tmp_path):
    circuits = cdl.read(write(tmp_path))
    first, second = circuits["tbuf"].calls
    assert (first.name, first.nets, first.subcircuit, first.m) == ("X0", ("A", "mid", "VDD", "VSS"), "half", 1)
    assert (second.subcircuit, second.m, second.parameters, second.line) == ("half", 2, {"m": 2.0}, 9)
    assert circuits["tbuf"].devices == []
    assert circuits["tbuf"].pininfo == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}


def test_call_across_continuation_lines(tmp_path):
    text = BUFFER.replace("X1 mid Y VDD VSS half m=2", "X1 mid Y\n* supplies next\n  + VDD VSS\n+ half m=2")
    circuits = cdl.read(write(tmp_path, text))
    call = circuits["tbuf"].calls[1]
    assert (call.nets, call.subcircuit, call.m, call.line) == (("mid", "Y", "VDD", "VSS"), "half", 2, 9)


def test_call_without_subcircuit_names_file_and_line(tmp_path):
    path = write(tmp_path, BUFFER.replace("X1 mid Y VDD VSS half m=2", "X1 m=2"))
    with pytest.raises(cdl.CdlError, match=re.escape(f"{path}:9: X1 names no subcircuit")):
        cdl.read(path)


# LINES

def test_continuation_with_nothing_before(tmp_path):
    path = write(tmp_path, "+ A Y\n" + BUFFER)
    with pytest.raises(cdl.CdlError, match=re.escape(f"{path}:1: continuation with no line before it")):
        cdl.read(path)


def test_sizes_may_be_left_out(tmp_path):
    path = write(tmp_path, BUFFER.replace(" w=0.4u", ""))
    device = cdl.read(path)["half"].devices[0]
    assert (device.w_um, device.l_um) == (None, pytest.approx(0.13))
    with pytest.raises(cdl.CdlError, match=re.escape(f"{path}:3: MN0 has no w=")):
        cdl.sized(path, device)


def test_pininfo_entry_without_kind(tmp_path):
    path = write(tmp_path, BUFFER.replace("Y:O", "Y"))
    with pytest.raises(cdl.CdlError, match=re.escape(f"{path}:7: PININFO entry 'Y'")):
        cdl.read(path)
