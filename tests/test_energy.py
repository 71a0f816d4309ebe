import re
import shutil

import numpy as np
import pytest

from ixlib import ROOT, energy, raw, spice
from ixlib.energy import EnergyError

BENCH = ROOT / "benches" / "energy.sp"
VDD = 1.2
PERIOD = 10e-9
START, STOP = 2.25 * PERIOD, 18.25 * PERIOD
STEP = 10e-12
CURRENT = 1e-6  # A drawn from each supply, all through the run
HAND_J = VDD * CURRENT * (STOP - START)  # 1.92e-13 J over the 16 cycles


# RAW FILES

def ramp(times, moments, low, high, width=50e-12):
    """A level that moves from low to high at each moment (or back, for every second one)."""
    value = np.full_like(times, low)
    for index, moment in enumerate(moments):
        start, end = (low, high) if index % 2 == 0 else (high, low)
        share = np.clip((times - moment) / width, 0, 1)
        value = np.where(times >= moment, start + (end - start) * share, value)
    return value


def waves(kind, times, q_fault=None):
    """CLK, D and Q of a flop clocked at every whole period, with D steady low or toggling."""
    clock = np.zeros_like(times)
    for edge in np.arange(1, 19) * PERIOD:
        clock = np.maximum(clock, ramp(times, [edge, edge + PERIOD / 2], 0, VDD))
    if kind == "steady":
        d = np.zeros_like(times)
        q = np.zeros_like(times)
    else:
        d = ramp(times, np.arange(0.75, 19) * PERIOD, 0, VDD)
        q = ramp(times, np.arange(1, 19) * PERIOD + 100e-12, 0, VDD)
    if q_fault is not None:
        q = q_fault(q)
    return clock, d, q


def raw_file(path, cases, drop=(), current=None, q_fault=None):
    """A binary ngspice raw file with each case's supply, supply current, CLK, D and Q."""
    times = np.arange(0, 18.5 * PERIOD + STEP / 2, STEP)
    names, columns = ["time"], [times]
    for case in cases:
        kind = case.rsplit("_", 1)[-1]
        clock, d, q = waves(kind if kind in energy.KINDS else "steady", times, q_fault)
        supply = -(current(times) if current else np.full_like(times, CURRENT))
        for name, column in ((f"v(vdd_{case})", np.full_like(times, VDD)), (f"i(v{case})", supply),
                             (f"v(clk_{case})", clock), (f"v(d_{case})", d), (f"v(q_{case})", q)):
            if name not in drop:
                names.append(name)
                columns.append(column)
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    variables = [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    head = "\n".join(["Title: energy test", "Date: Sun Dec 20 02:54:02  2026", "Plotname: Transient Analysis",
                      "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(times)}", "Variables:",
                      *variables, "Binary:"]) + "\n"
    path.write_bytes(head.encode() + np.column_stack(columns).astype("<f8").tobytes())
    return path


def log(energies, extra=""):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "No. of Data Rows : 18501", "",
             "  Measurements for Transient Analysis", ""]
    lines += [f"energy_{case:<14}=  {value:e} from=  {START:e} to=  {STOP:e}" for case, value in energies.items()]
    return "\n".join(lines) + "\n" + extra


def run_folder(tmp_path, energies, **raw_options):
    raw_file(tmp_path / energy.RAW_NAME, list(energies), **raw_options)
    (tmp_path / "run.log").write_text(log(energies))
    return tmp_path


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def evaluate(tmp_path, energies, text=None, **raw_options):
    path = raw_file(tmp_path / energy.RAW_NAME, list(energies), **raw_options)
    return figures(energy.report(text if text is not None else log(energies), raw.read(path)))


# HAND FIGURE

def test_constant_current_gives_the_hand_energy(tmp_path):
    values = evaluate(tmp_path, {"ix_steady": HAND_J, "ix_toggle": HAND_J})
    for case in ("ix_steady", "ix_toggle"):
        assert values[f"numpy_energy_{case}"] == pytest.approx(HAND_J, rel=1e-9)
        assert values[f"cycles_{case}"] == 16
        assert values[f"cycle_energy_fj_{case}"] == pytest.approx(12.0, rel=1e-6)
        assert values[f"mismatch_pct_{case}"] == pytest.approx(0, abs=1e-6)
    assert values["mismatch_pct"] == pytest.approx(0, abs=1e-6)


def test_window_ends_between_points_are_interpolated(tmp_path):
    # 1 uA until the middle of the window, then 3 uA, so the energy is twice the flat figure
    middle = (START + STOP) / 2 + STEP / 3
    values = evaluate(tmp_path, {"ix_steady": 2 * HAND_J},
                      current=lambda times: np.where(times < middle, CURRENT, 3 * CURRENT))
    assert values["numpy_energy_ix_steady"] == pytest.approx(2 * HAND_J, rel=2e-4)


# MISMATCH

@pytest.mark.parametrize("mismatch", [0.0101, -0.0101, 0.0099, -0.0099])
def test_mismatch_either_side_of_one_percent(tmp_path, mismatch):
    values = evaluate(tmp_path, {"ix_steady": HAND_J / (1 - mismatch)})
    assert values["mismatch_pct"] == pytest.approx(100 * abs(mismatch), abs=1e-4)
    assert (values["mismatch_pct"] > 1.0) == (abs(mismatch) > 0.01)


@pytest.mark.parametrize("order", [("kit_steady", "ix_toggle"), ("ix_toggle", "kit_steady")])
def test_largest_mismatch_first_or_last(tmp_path, order):
    shares = {"kit_steady": 1.003, "ix_toggle": 1.007}
    values = evaluate(tmp_path, {case: HAND_J * shares[case] for case in order})
    assert values["mismatch_pct"] == values["mismatch_pct_ix_toggle"]
    assert values["mismatch_pct"] > values["mismatch_pct_kit_steady"] > 0


def test_largest_refuses_a_garbled_value():
    with pytest.raises(EnergyError, match="not a finite number"):
        energy.largest({"a": 0.1, "b": float("nan")})
    with pytest.raises(EnergyError, match="no values"):
        energy.largest({})


# SENSE AND FUNCTION

def test_reversed_supply_current_fails(tmp_path):
    with pytest.raises(EnergyError, match="delivers no energy"):
        evaluate(tmp_path, {"ix_steady": -HAND_J})


def test_stuck_q_fails_in_the_toggling_case(tmp_path):
    with pytest.raises(EnergyError, match="does not take D"):
        evaluate(tmp_path, {"ix_toggle": HAND_J}, q_fault=np.zeros_like)


def test_inverted_q_fails_in_the_steady_case(tmp_path):
    with pytest.raises(EnergyError, match="does not take D"):
        evaluate(tmp_path, {"ix_steady": HAND_J}, q_fault=lambda q: VDD - q)


def test_q_off_both_rails_fails(tmp_path):
    with pytest.raises(EnergyError, match="off both rails"):
        evaluate(tmp_path, {"ix_steady": HAND_J}, q_fault=lambda q: q + VDD / 2)


def test_case_of_unknown_kind_fails(tmp_path):
    with pytest.raises(EnergyError, match="neither steady nor toggle"):
        evaluate(tmp_path, {"ix_idle": HAND_J})


def test_window_outside_the_run_fails(tmp_path):
    text = log({"ix_steady": HAND_J}).replace(f"to=  {STOP:e}", "to=  2.000000e-07")
    with pytest.raises(EnergyError, match="not the window"):
        evaluate(tmp_path, {"ix_steady": HAND_J}, text=text)


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("vector", ["i(vix_steady)", "v(vdd_ix_steady)", "v(q_ix_steady)", "v(d_ix_steady)",
                                    "v(clk_ix_steady)"])
def test_missing_vector_fails(tmp_path, vector):
    with pytest.raises((EnergyError, raw.RawError)):
        evaluate(tmp_path, {"ix_steady": HAND_J, "ix_toggle": HAND_J}, drop=(vector,))


def test_missing_measure_fails(tmp_path):
    with pytest.raises(EnergyError, match="no energy_ measure for kit_toggle"):
        evaluate(tmp_path, {"ix_steady": HAND_J, "kit_toggle": HAND_J}, text=log({"ix_steady": HAND_J}))


def test_log_without_measures_fails(tmp_path):
    with pytest.raises(EnergyError, match="no energy_ measure"):
        evaluate(tmp_path, {"ix_steady": HAND_J}, text="No. of Data Rows : 18501\n")


def test_failed_measure_fails(tmp_path):
    extra = ("Error: measure  energy_ix_steady  integ(TRIG) : no such vector as 'v(power_ix_steady)'\n"
             " .meas tran energy_ix_steady integ v(power_ix_steady) from= 2.25e-08 to= 1.825e-07 failed!\n")
    with pytest.raises(EnergyError, match="measure energy_ix_steady failed"):
        evaluate(tmp_path, {"ix_steady": HAND_J}, text=log({"ix_steady": HAND_J}, extra))


@pytest.mark.parametrize("line", ["energy_ix_steady = failed", "energy_ix_steady = 1.9e-13",
                                  "energy_ix_steady = nan from= 2.25e-08 to= 1.825e-07",
                                  "energy_ix_steady = 1.9e-13x from= 2.25e-08 to= 1.825e-07"])
def test_garbled_measure_fails(tmp_path, line):
    with pytest.raises(EnergyError, match="energy_ix_steady"):
        evaluate(tmp_path, {"ix_steady": HAND_J}, text=line + "\n")


@pytest.mark.parametrize("stop, refused", [(START - STEP, True), (START, True), (START + STEP, False)],
                         ids=["before", "at", "after"])
def test_window_whose_stop_is_not_after_its_start_fails(stop, refused):
    line = f"energy_ix_steady = {HAND_J:e} from= {START:e} to= {stop:e}"
    if not refused:
        assert energy.measures(line)["ix_steady"].stop == stop
        return
    with pytest.raises(EnergyError, match=f"energy_ix_steady runs from {START:g} s to {stop:g} s"):
        energy.measures(line)


def test_measure_printed_twice(tmp_path):
    # ngspice prints the measures twice when a .control block runs the analysis
    twice = log({"ix_steady": HAND_J}) + log({"ix_steady": HAND_J})
    assert evaluate(tmp_path, {"ix_steady": HAND_J}, text=twice)["mismatch_pct"] < 1e-6
    different = log({"ix_steady": HAND_J}) + log({"ix_steady": 1.1 * HAND_J})
    with pytest.raises(EnergyError, match="printed twice"):
        evaluate(tmp_path, {"ix_steady": HAND_J}, text=different)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, {"ix_steady": HAND_J})))
    assert energy.main([]) == 0
    assert "mismatch_pct = " in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["truncate", "garble", "remove", "no_log"])
def test_main_with_damaged_files_prints_no_figure(tmp_path, capsys, damage):
    folder = run_folder(tmp_path, {"ix_steady": HAND_J})
    path = folder / energy.RAW_NAME
    data = path.read_bytes()
    if damage == "truncate":
        path.write_bytes(data[:-4000])
    elif damage == "garble":
        path.write_bytes(data.replace(b"No. Points:", b"No. Pints:"))
    elif damage == "remove":
        path.unlink()
    else:
        (folder / "run.log").unlink()
    assert energy.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ixlib.energy:" in captured.err


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert energy.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# BENCH

def test_bench_window_holds_sixteen_cycles_after_two_edges():
    text = BENCH.read_text()
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", text))
    assert params["period"] == "10n"
    assert params["window_from"] == "'2.25*period'" and params["window_to"] == "'18.25*period'"
    supplies = re.findall(r"(?m)^v(\w+) vdd_(\w+) 0 \{vdd\}$", text)
    cases = [case for source, case in supplies if source == case]
    assert sorted(cases) == ["ix_steady", "ix_toggle", "kit_steady", "kit_toggle"]
    for case in cases:
        assert re.search(rf"(?m)^\.meas tran energy_{case} integ v\(power_{case}\) from=\{{window_from\}} "
                         rf"to=\{{window_to\}}$", text)
        for vector in (f"v(vdd_{case})", f"i(v{case})", f"v(q_{case})", f"v(clk_{case})", f"v(d_{case})"):
            assert vector in text


def test_integrals_of_an_ngspice_run_agree_with_a_hand_figure(tmp_path):
    """An inverter that charges 20 fF once a cycle takes about (20 fF + its own) * VDD^2 from its supply."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    load = 20e-15
    deck = "\n".join([
        "inverter energy against a hand figure",
        ".lib cornerMOSlv.lib mos_tt",
        ".include sg13g2_stdcell.spice",
        ".temp 25",
        f"vclk clk_inv_steady 0 pulse(0 {VDD} 10n 100p 100p 4.9n 10n)",
        f"vinv_steady vdd_inv_steady 0 {VDD}",
        "rinv_steady vdd_inv_steady vdut 2",
        "cinv_steady vdut 0 100p",
        "xinv q_inv_steady clk_inv_steady vdut 0 sg13g2_inv_1",
        f"cload q_inv_steady 0 {load}",
        "bpower power_inv_steady 0 v='-v(vdd_inv_steady)*i(vinv_steady)'",
        f".meas tran energy_inv_steady integ v(power_inv_steady) from={START} to={STOP}",
        ".tran 20p 185n 0 20p",
        ".control",
        "run",
        "write energy.raw",
        ".endc",
        ".end"])
    figures_run = spice.run(deck, name="energy hand figure", folder=tmp_path / "run", expect=["energy_inv_steady"])
    plot = raw.read(tmp_path / "run" / energy.RAW_NAME)
    numpy_j = energy.integral(plot, "inv_steady", START, STOP)
    ngspice_j = figures_run["energy_inv_steady"]
    assert abs(numpy_j / ngspice_j - 1) < 0.01
    per_cycle = ngspice_j / 16
    hand = load * VDD ** 2
    assert hand < per_cycle < 1.5 * hand


def test_measure_printed_as_failed_is_a_failed_measure(tmp_path):
    with pytest.raises(EnergyError, match="the measure energy_ix_steady failed"):
        evaluate(tmp_path, {"ix_steady": HAND_J}, text="energy_ix_steady = failed\n")
