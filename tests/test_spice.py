import re

import pytest

from ixlib import ROOT, kit, spice

CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "stinv.sp"
INVERTER = ROOT / "cells" / "ixst_inv_1" / "ixst_inv_1.cdl"


def template(name, **fields):
    text = (CASES / name).read_text()
    for field, value in fields.items():
        text = text.replace(field, value)
    return text


def schematic_netlist(path):
    """The CDL with every M device made an X instance, because the kit's MOS models are subcircuits."""
    return re.sub(r"(?im)^m(?=\S)", "X", path.read_text())


# KIT SELECTION
@pytest.mark.parametrize("pdk", ["nokit", None])
def test_nmos_current_whatever_pdk_says(monkeypatch, tmp_path, pdk):
    if pdk is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", pdk)
    values = spice.run(CASES / "spice_nmos.sp", expect=["id"], folder=tmp_path / "run")
    # Typical is near 400 uA for 1 um at 27 C, and ss and ff stay inside this range.
    assert 300e-6 < values["id"] < 500e-6
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_pdk_root_without_kit_falls_back(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.root() == kit.DEFAULT_ROOT
    assert "id" in spice.run(CASES / "spice_nmos.sp", expect=["id"], folder=tmp_path / "run")


def test_default_folder_is_under_build(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    spice.run(CASES / "spice_nmos.sp", expect=["id"])
    newest = max(spice.RUNS.glob("spice_nmos-*"), key=lambda path: path.stat().st_mtime)
    assert (newest / ".spiceinit").is_file() and (newest / "run.log").is_file()
    assert not (ROOT / ".spiceinit").exists()


# FAILURES
def test_garbled_deck_fails_with_its_name(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"spice_garbled\.sp \(ixst_inv_1, typ_1p20V_25C\)"):
        spice.run(CASES / "spice_garbled.sp", cell="ixst_inv_1", corner="typ_1p20V_25C", folder=tmp_path)


def test_error_line_fails_despite_exit_zero(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such variable"):
        spice.run(CASES / "spice_undefined.sp", folder=tmp_path)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value for fall_time"):
        spice.run(CASES / "spice_measures.sp", expect=["rise_time", "fall_time"], may_fail=["never"], folder=tmp_path)


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure never failed"):
        spice.run(CASES / "spice_measures.sp", expect=["rise_time"], folder=tmp_path)


def test_allowed_failure_comes_back_as_none(tmp_path):
    values = spice.run(CASES / "spice_measures.sp", expect=["rise_time"], may_fail=["never"], folder=tmp_path)
    assert values["never"] is None
    # RC of 1 ns after a 1 ns input ramp
    assert 2.0e-9 < values["rise_time"] < 2.8e-9


@pytest.mark.parametrize("value", ["1.2.3", "nan", "1.2v"])
def test_unparsed_value_fails(tmp_path, value):
    deck = template("spice_unparsed.sp", VALUE=value)
    with pytest.raises(spice.SpiceError, match="spice_unparsed.sp: .* is not a number"):
        spice.run(deck, name="spice_unparsed.sp", folder=tmp_path)


def test_figure_with_two_values_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.run(CASES / "spice_twice.sp", folder=tmp_path)


def test_ngspice_not_on_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(CASES / "spice_nmos.sp", folder=tmp_path / "run")


def test_missing_executable_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(CASES / "spice_nmos.sp", folder=tmp_path / "run", program=str(tmp_path / "ngspice"))


def test_used_folder_is_refused(tmp_path):
    spice.run(CASES / "spice_nmos.sp", expect=["id"], folder=tmp_path)
    with pytest.raises(spice.SpiceError, match="not empty"):
        spice.run(CASES / "spice_nmos.sp", expect=["id"], folder=tmp_path)


# LIMITS
def most_rows(log):
    counts = [int(count) for count in re.findall(r"No\. of Data Rows : (\d+)", log.read_text())]
    assert counts, f"no row count in {log}"
    return max(counts)


@pytest.mark.parametrize("case, expect, may_fail", [
    ("spice_rows.sp", ["b_end"], []),  # .control block, DC sweep longest
    ("spice_measures.sp", ["rise_time"], ["never"]),  # analysis cards only
])
def test_row_limit(tmp_path, case, expect, may_fail):
    spice.run(CASES / case, expect=expect, may_fail=may_fail, folder=tmp_path / "free")
    rows = most_rows(tmp_path / "free" / "run.log")
    assert rows > 100
    spice.run(CASES / case, expect=expect, may_fail=may_fail, folder=tmp_path / "inside", rows=rows)
    with pytest.raises(spice.SpiceError, match=rf"{case} \(c\): an analysis reached the limit of {rows - 1} rows"):
        spice.run(CASES / case, expect=expect, may_fail=may_fail, cell="c", folder=tmp_path / "past", rows=rows - 1)


def test_row_limit_holds_after_a_reset(tmp_path):
    assert spice.run(CASES / "spice_reset.sp", expect=["b_end"], folder=tmp_path / "inside", rows=511)["b_end"] > 0.9
    with pytest.raises(spice.SpiceError, match="spice_reset.sp: an analysis reached the limit of 510 rows"):
        spice.run(CASES / "spice_reset.sp", expect=["b_end"], folder=tmp_path / "past", rows=510)


@pytest.mark.parametrize("line", ["* shell, stop and itl4 in a comment", "tran 10p 1n 0 10p", "tran 10p 1n 0n",
                                  "tran 10p 1n uic", "tran 10p 1n"])
def test_lines_that_the_limits_allow(tmp_path, line):
    deck = template("spice_refused.sp", CARD=".option reltol=1e-3", LINE=line)
    assert spice.run(deck, name="spice_refused.sp", expect=["v(a)"], folder=tmp_path)["v(a)"] == 1.0


@pytest.mark.parametrize("card, line, message", [
    (".option itl4=20", "", r"'\.option itl4=20': the iteration limits are set by ixlib\.spice"),
    (".options reltol=1e-4 ITL1=500", "", r"'\.options reltol=1e-4 ITL1=500': the iteration limits"),
    ("", "option itl2=100", r"'option itl2=100': the iteration limits"),
    ("", "shell sleep 2", r"'shell sleep 2': no count bounds a shell line"),
    ("", "while 1", r"'while 1': no count bounds a while line"),
    ("", "dowhile 1", r"'dowhile 1': no count bounds a dowhile line"),
    ("", "goto top", r"'goto top': no count bounds a goto line"),
    ("", "stop after 5", r"'stop after 5': the row limit is set by ixlib\.spice"),
    ("", "delete all", r"'delete all': the row limit"),
    ("", "resume", r"'resume': the row limit"),
    ("", "tran 10p 1n 1p", r"'tran 10p 1n 1p': a transient must start at 0"),
    (".tran 10p 1n 0.5n 10p", "", r"'\.tran 10p 1n 0\.5n 10p': a transient must start at 0"),
])
def test_refused_line_fails_with_the_deck_named(tmp_path, card, line, message):
    deck = template("spice_refused.sp", CARD=card, LINE=line)
    with pytest.raises(spice.SpiceError, match=rf"spice_refused\.sp \(c, typ\): {message}"):
        spice.run(deck, name="spice_refused.sp", cell="c", corner="typ", folder=tmp_path)
    assert not (tmp_path / "run.log").exists()


@pytest.mark.parametrize("threads, allowed", [("1", True), ("2", False)])
def test_thread_count(tmp_path, threads, allowed):
    deck = template("spice_threads.sp", THREADS=threads)
    if allowed:
        assert spice.run(deck, name="spice_threads.sp", expect=["v(a)"], folder=tmp_path)["v(a)"] == 1.0
    else:
        with pytest.raises(spice.SpiceError, match="single-threaded"):
            spice.run(deck, name="spice_threads.sp", folder=tmp_path)


# STINV BENCH
def test_stinv_bench_agrees_with_dc_sweeps(tmp_path):
    netlist = {"cells.spice": schematic_netlist(INVERTER)}
    title, body = BENCH.read_text().split("\n", 1)
    deck = f"{title}\n.include cells.spice\n.temp 25\n{body}"
    bench = spice.run(deck, name="stinv.sp", cell="ixst_inv_1", corner="typ_1p20V_25C", files=netlist,
                      expect=["vup_inv1", "vdn_inv1", "hysteresis_v"], folder=tmp_path / "bench")
    sweeps = spice.run(CASES / "spice_stinv_dc.sp", cell="ixst_inv_1", corner="typ_1p20V_25C", files=netlist,
                       expect=["vup", "vdn"], folder=tmp_path / "sweeps")

    assert bench["hysteresis_v"] == pytest.approx(bench["vup_inv1"] - bench["vdn_inv1"], abs=1e-5)
    # The 100 us ramp read within 0.4 mV of separate DC sweeps on the extracted cell.
    assert bench["vup_inv1"] == pytest.approx(sweeps["vup"], abs=0.002)
    assert bench["vdn_inv1"] == pytest.approx(sweeps["vdn"], abs=0.002)
    assert bench["hysteresis_v"] == pytest.approx(sweeps["vup"] - sweeps["vdn"], abs=0.002)
    assert sweeps["vup"] - sweeps["vdn"] > 0.05


def test_magic_and_ngspice_find_the_same_kit(monkeypatch, tmp_path):
    from ixlib.layout import magic

    (tmp_path / kit.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert magic.rcfile().parent.parent.parent == tmp_path / kit.KIT
    assert kit.environment()["PDK_ROOT"] == str(tmp_path)
    assert kit.environment()["PDK"] == kit.KIT


@pytest.mark.parametrize("line, name", [
    ("Error: measure  vdn_a  find(AT) : out of interval", "vdn_a"),
    (" meas dc VDN_A find v(a) when v(y)=5 fall=1 failed!", "vdn_a"),
    (" .measure tran energy_x integ v(p) from= 1e-09 to= 2e-09 failed!", "energy_x"),
    ("energy_x = failed", "energy_x"),
    ("energy_x = 1.9e-13 from= 1e-09 to= 2e-09", None),
    ("measurement of nothing", None),
])
def test_failed_measure_is_named(line, name):
    assert spice.failed_measure(line) == name
