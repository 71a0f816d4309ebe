import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from ixlib import ROOT, hysteresis, spice
from ixlib.hysteresis import HysteresisError

BENCH = ROOT / "benches" / "stmaj.sp"
SWEEPS_FILE = ROOT / "benches" / "majority_sweeps.inc"
CELL = ROOT / "cells" / "ixstmaj3_1" / "ixstmaj3_1.cdl"

# Rising and falling levels in volts, as ngspice prints them from the sweeps.
LEVELS = {
    "a_b1c0": (0.5616492, 0.54355),
    "a_b0c1": (0.62425, 0.6115821),
    "b_a1c0": (0.5629005, 0.54545),
    "b_a0c1": (0.61965, 0.6047634),
    "c_a1b0": (0.6019804, 0.59295),
    "c_a0b1": (0.6019804, 0.59296),
}

SEPARATE_SWEEP = """separate dc sweep of one configuration
.lib cornerMOSlv.lib mos_tt
.include cells.spice
.temp 25
vsupply vdd 0 1.2
va a 0 0
vb b 0 1.2
vc c 0 0
x1 a b c y vdd 0 ixstmaj3_1
.dc va {sweep}
.meas dc level find v(a) when v(y)=0.6 {edge}=1
.end
"""


def log(levels=LEVELS, extra=""):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "No. of Data Rows : 12001"]
    for sweep, (up, down) in levels.items():
        lines += [f"vup_{sweep}          =  {up:e}", f"vdn_{sweep}          =  {down:e}"]
    return "\n".join(lines) + "\n" + extra


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# LEAST
@pytest.mark.parametrize("values, name", [
    ({"first": 0.007, "second": 0.009, "third": 0.012}, "first"),
    ({"first": 0.012, "second": 0.009, "third": 0.007}, "third"),
])
def test_least_first_or_last(values, name):
    assert hysteresis.least(values) == (name, 0.007)


def test_least_of_negative_and_positive():
    assert hysteresis.least({"up": 0.002, "down": -0.001}) == ("down", -0.001)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.01"])
def test_least_refuses_a_garbled_value(value):
    with pytest.raises(HysteresisError, match="not a finite number"):
        hysteresis.least({"good": 0.01, "bad": value})


def test_least_of_nothing_fails():
    with pytest.raises(HysteresisError, match="no values"):
        hysteresis.least({})


# LOG READING
@pytest.mark.parametrize("smallest", ["a_b1c0", "c_a0b1"])
def test_report_picks_the_least_sweep_first_or_last(smallest):
    levels = {sweep: (up + 0.05, down) for sweep, (up, down) in LEVELS.items()}
    levels[smallest] = (0.5, 0.497)
    values = figures(hysteresis.report(log(levels)))
    assert values["hysteresis_V"] == pytest.approx(0.003, abs=1e-9)
    assert values[f"hysteresis_{smallest}"] == pytest.approx(0.003, abs=1e-9)
    assert len(values) == 7


def test_report_prints_each_sweep_and_the_least():
    values = figures(hysteresis.report(log()))
    for sweep, (up, down) in LEVELS.items():
        assert values[f"hysteresis_{sweep}"] == pytest.approx(up - down, abs=1e-9)
    assert values["hysteresis_V"] == pytest.approx(0.6019804 - 0.59296, abs=1e-9)


def test_missing_level_fails():
    text = log().replace("vdn_b_a0c1          =  6.047634e-01\n", "")
    with pytest.raises(HysteresisError, match="no value for vdn_b_a0c1"):
        hysteresis.report(text)


@pytest.mark.parametrize("printed", ["nan", "5.9e-01x", "", "failed", "5.9e-01 at=1"])
def test_garbled_level_fails(printed):
    text = re.sub(r"(?m)^vup_c_a1b0 .*$", f"vup_c_a1b0          =  {printed}", log())
    with pytest.raises(HysteresisError, match="vup_c_a1b0"):
        hysteresis.report(text)


def test_failed_measure_fails():
    extra = "Error: measure  vdn_a_b1c0  find(AT) : out of interval\n meas dc vdn_a_b1c0 find v(a) when v(y)=5 fall=1 failed!\n"
    with pytest.raises(HysteresisError, match="measure vdn_a_b1c0 failed"):
        hysteresis.report(log(extra=extra))


def test_level_printed_twice_fails():
    with pytest.raises(HysteresisError, match="printed twice"):
        hysteresis.report(log(extra="vup_a_b1c0 = 5.0e-01\n"))


# COMMAND
def test_main_reads_signoff_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hysteresis.main([]) == 0
    assert "hysteresis_V = " in capsys.readouterr().out


def test_main_without_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hysteresis.main([]) == 1
    assert "run.log not found" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert hysteresis.main([]) == 1


def test_main_with_garbled_log_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log().replace("vup_a_b0c1", "vup_a_b0c1_old"))
    assert hysteresis.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


# BENCH AGAINST SEPARATE SWEEPS
def test_bench_agrees_with_separate_dc_sweeps(tmp_path):
    netlist = {"cells.spice": re.sub(r"(?im)^m(?=\S)", "X", CELL.read_text()), "majority_sweeps.inc": SWEEPS_FILE.read_text()}
    title, body = BENCH.read_text().split("\n", 1)
    deck = f"{title}\n.include cells.spice\n.temp 25\n{body}"
    runs = {
        "bench": (deck, {}),
        "up": (SEPARATE_SWEEP.format(sweep="0 1.2 0.1m", edge="rise"), ["level"]),
        "down": (SEPARATE_SWEEP.format(sweep="1.2 0 -0.1m", edge="fall"), ["level"]),
    }

    def one(name):
        text, expect = runs[name]
        return spice.run(text, name=name, cell="ixstmaj3_1", corner="typ_1p20V_25C", files=netlist,
                         expect=expect, folder=tmp_path / name)

    with ThreadPoolExecutor(3) as pool:
        bench, up, down = pool.map(one, runs)
    values = figures(hysteresis.report((tmp_path / "bench" / "run.log").read_text()))

    assert bench["vup_a_b1c0"] == pytest.approx(up["level"], abs=2e-4)
    assert bench["vdn_a_b1c0"] == pytest.approx(down["level"], abs=2e-4)
    assert values["hysteresis_a_b1c0"] == pytest.approx(up["level"] - down["level"], abs=2e-4)
    assert up["level"] - down["level"] > 0.001
    assert values["hysteresis_V"] == min(value for name, value in values.items() if name != "hysteresis_V")


def test_level_printed_as_failed_is_a_failed_measure():
    text = re.sub(r"(?m)^vup_c_a1b0 .*$", "vup_c_a1b0          =  failed", log())
    with pytest.raises(HysteresisError, match="the measure vup_c_a1b0 failed"):
        hysteresis.report(text)
