"""Tests of ixlib.thesis, the re-run of the thesis's L and ratio steps (`make thesis`)."""

import threading
import time

import numpy as np
import pytest

from ixlib import ROOT, sizing
from ixlib.thesis import choose, measure, netlist, pool, sizes, study

CASES = ROOT / "tests" / "cases"
RING = CASES / "thesis_ring_1p2.txt"       # n0 and the supply current of the typical ring, L 0.13 um, 1.2 V
SIZING = ROOT / "sizing" / "ixlib.csv"


def square(periods, period=1e-9, vdd=1.2, low=0.0, high=None, points=200):
    """A trapezoid wave of `periods` periods with 10% edges, starting low."""
    high = vdd if high is None else high
    t = np.linspace(0, periods * period, periods * points + 1)
    phase = (t / period) % 1
    edge = 0.1
    v = np.where(phase < 0.5 - edge, low,
                 np.where(phase < 0.5, low + (high - low) * (phase - 0.5 + edge) / edge,
                          np.where(phase < 1 - edge, high, high - (high - low) * (phase - 1 + edge) / edge)))
    return t, v


# FREQUENCY EXTRACTION
def test_enough_periods_give_the_frequency():
    t, v = square(12)
    found = measure.ring_frequency(t, v, 1.2)
    assert found["f"] == pytest.approx(1e9, rel=1e-6)
    assert found["n"] >= measure.PERIODS


def test_just_enough_and_one_too_few_periods():
    # rising edges fall at 0.45, 1.45, ... periods; SKIP are dropped, PERIODS intervals are needed
    needed = measure.SKIP + measure.PERIODS + 1
    t, v = square(needed)
    assert measure.ring_frequency(t, v, 1.2)["n"] == measure.PERIODS
    t, v = square(needed - 1)
    with pytest.raises(measure.TooFewPeriods, match=f"needs {measure.PERIODS}"):
        measure.ring_frequency(t, v, 1.2)


def test_flat_line_fails():
    t = np.linspace(0, 1e-6, 1001)
    for level in (0.0, 0.6, 1.2):
        with pytest.raises(measure.TooFewPeriods):
            measure.ring_frequency(t, np.full_like(t, level), 1.2)


def test_partial_swing_fails():
    # crosses mid-rail every period but stays 0.2 V from each rail
    t, v = square(12, low=0.2, high=1.0)
    with pytest.raises(measure.NotFullSwing):
        measure.ring_frequency(t, v, 1.2)
    # just inside 10% of each rail passes
    t, v = square(12, low=0.119, high=1.081)
    assert measure.ring_frequency(t, v, 1.2)["f"] == pytest.approx(1e9, rel=1e-6)


def test_unsettled_periods_fail():
    t, v = square(12)
    warped = t ** 1.3 / t[-1] ** 0.3  # the period stretches along the run
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.ring_frequency(warped, v, 1.2)


def test_canned_ring_waveform():
    wave = measure.read_wave(RING)
    found = measure.ring_frequency(wave["time"], wave["v(n0)"], 1.2)
    tp = 1 / (2 * netlist.STAGES * found["f"])
    assert 120e-12 < tp < 150e-12
    power = -1.2 * measure.average(wave["time"], wave["i(vdd)"], found["t0"], found["t1"])
    assert 50e-6 < power < 200e-6
    # cut to its first third, the same run holds too few periods
    keep = wave["time"] < wave["time"][-1] / 3
    with pytest.raises(measure.TooFewPeriods):
        measure.ring_frequency(wave["time"][keep], wave["v(n0)"][keep], 1.2)


def test_average_is_trapezoid_over_the_window():
    t = np.linspace(0, 1, 11)
    assert measure.average(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.average(t, t, 0.5, 1.5)


def test_vtc_gain():
    vin = np.linspace(0, 0.1, 101)
    vout = 0.1 - np.clip((vin - 0.04) * 3, 0, 0.1)
    assert measure.vtc_gain(vin, vout) == pytest.approx(3.0)
    assert measure.vtc_gain(vin[::-1], vout[::-1]) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError, match="monotonic"):
        measure.vtc_gain(np.r_[vin, 0.05], np.r_[vout, 0.0])


# GARBLED OR MISSING INPUT
def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.read_wave(tmp_path / "ring.txt")


@pytest.mark.parametrize("body, message", [
    ("time v(n0)\n0 0\n1e-9 nan\n2e-9 1\n3e-9 0\n", "not finite"),
    ("time v(n0)\n0 0\n1e-9 x1\n2e-9 1\n3e-9 0\n", "not numbers"),
    ("time v(n0)\n0 0\n1e-9\n2e-9 1\n3e-9 0\n", "fields"),
    ("time v(n0)\n0 0\n", "not a waveform"),
    ("time v(n0)\n0 0\n2e-9 1\n1e-9 1\n3e-9 0\n", "monotonic"),
])
def test_garbled_waveform_fails(tmp_path, body, message):
    path = tmp_path / "ring.txt"
    path.write_text(body)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wave(path)


def test_garbled_or_missing_sizing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizes.base_widths(tmp_path / "none.csv")
    table = tmp_path / "sizing.csv"
    table.write_text(SIZING.read_text().replace("0.80", "0.8x", 1))
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizes.base_widths(table)
    table.write_text("\n".join(line for line in SIZING.read_text().splitlines() if ",P2," not in line) + "\n")
    with pytest.raises(sizes.SizeError, match="rows are"):
        sizes.base_widths(table)


def test_missing_kit_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(netlist.DeckError, match="not found"):
        netlist.kit_netlist()
    with pytest.raises(netlist.DeckError):
        netlist.ring_deck("kit", None, 1.2, 1e-8)


# SIZES AND DRAWABILITY
def test_start_is_half_of_the_rail_devices():
    base = sizes.base_widths(SIZING)
    start = sizes.point(base, 0.13, 0.5, 0.5)
    assert start.widths == (0.80, 0.40, 0.40, 1.20, 0.60, 0.60)
    assert sizes.drawable(start.w) == (True, "")


def test_row_limits_come_from_the_template():
    assert sizes.PAD_REACH_UM == pytest.approx(0.30)
    assert sizes.MAX_W_UM == {"nmos": pytest.approx(0.80), "pmos": pytest.approx(1.24)}
    assert sizes.MIN_W_UM == sizing.MIN_W_UM == 0.15


def widths(**changed):
    base = {"N0": 0.80, "N1": 0.40, "N2": 0.40, "P0": 1.20, "P1": 0.60, "P2": 0.60}
    base.update(changed)
    return base


@pytest.mark.parametrize("changed, ok", [
    ({"N1": 0.150}, True), ({"N1": 0.145}, False),
    ({"P2": 0.150}, True), ({"P2": 0.145}, False),
    ({"N0": 0.800}, True), ({"N0": 0.805}, False),
    ({"N2": 0.800}, True), ({"N2": 0.805}, False),
    ({"P0": 1.240}, True), ({"P0": 1.245}, False),
    ({"P1": 1.240}, True), ({"P1": 1.245}, False),
])
def test_drawable_just_inside_and_just_past(changed, ok):
    drawable, why = sizes.drawable(widths(**changed))
    assert drawable is ok
    if not ok:
        assert next(iter(changed)) in why


def test_widths_on_the_grid():
    base = sizes.base_widths(SIZING)
    for l_um in study.L_GRID_UM:
        for w in sizes.scaled(base, l_um).widths:
            assert abs(w * 200 - round(w * 200)) < 1e-6
    point = sizes.point(base, 0.13, 0.3, 0.35)
    assert point.w["N2"] == 0.28 and point.w["P2"] == 0.42
    assert sizes.snap(0.1175) == 0.12 and sizes.snap(0.1174) == 0.115
    assert not sizes.drawable(sizes.scaled(base, 0.15).w)[0]


# THE CHOICE
def result(tag, energy, full=0.20, n2off=0.12, p2off=0.12, drawable=True, tp=1e-10):
    return {"tag": tag, "drawable": drawable, "why": "" if drawable else "N1 0.08 um < 0.15 um",
            "chain": {"energy": energy, "tp": tp},
            "slow": {"full": (0.6, 0.6 - full, full), "n2off": (0.5, 0.5 - n2off, n2off),
                     "p2off": (0.6, 0.6 - p2off, p2off)}}


def test_lowest_energy_first_in_both_orders():
    low, high = result("low", 12e-15), result("high", 13e-15)
    assert choose.choose([low, high])[0]["tag"] == "low"
    assert choose.choose([high, low])[0]["tag"] == "low"


def test_equal_energy_goes_to_the_faster_in_both_orders():
    slow, fast = result("slow", 12e-15, tp=1.2e-10), result("fast", 12e-15, tp=1.1e-10)
    assert choose.choose([slow, fast])[0]["tag"] == "fast"
    assert choose.choose([fast, slow])[0]["tag"] == "fast"


@pytest.mark.parametrize("spoiled", [
    {"drawable": False},
    {"full": 0.0999},
])
def test_refuses_undrawable_or_under_floor(spoiled):
    cheap = result("cheap", 11e-15, **spoiled)
    dear = result("dear", 14e-15)
    for order in ([cheap, dear], [dear, cheap]):
        assert choose.choose(order)[0]["tag"] == "dear"


@pytest.mark.parametrize("full", [0.10, 0.1001])
def test_floor_and_just_above_qualify(full):
    for order in ([result("edge", 11e-15, full=full), result("dear", 14e-15)],
                  [result("dear", 14e-15), result("edge", 11e-15, full=full)]):
        assert choose.choose(order)[0]["tag"] == "edge"


@pytest.mark.parametrize("alone", [{"n2off": 0.06}, {"p2off": 0.0999}, {"n2off": 0.05, "p2off": 0.05}])
def test_one_device_alone_no_longer_gates(alone):
    # the earlier rule refused these; the whole inverter's 0.176 V now decides
    cheap = result("cheap", 10e-15, full=0.176, **alone)
    dear = result("dear", 12.8e-15, full=0.24)
    assert choose.qualifies(cheap) == (True, "")
    for order in ([cheap, dear], [dear, cheap]):
        assert choose.choose(order)[0]["tag"] == "cheap"


def test_nothing_qualifies():
    with pytest.raises(choose.ChoiceError, match="no drawable point"):
        choose.choose([result("a", 1e-15, full=0.05), result("b", 2e-15, drawable=False)])


@pytest.mark.parametrize("spoil, message", [
    (lambda p: p["slow"].pop("full"), "no figure slow/full"),
    (lambda p: p.pop("slow"), "no figure slow/full"),
    (lambda p: p["slow"].update(full=(0.6, 0.4)), "no figure slow/full/2"),
    (lambda p: p["slow"].update(full=(0.6, 0.4, float("nan"))), "not a number"),
    (lambda p: p["slow"].update(full=(0.6, 0.4, "0.2")), "not a number"),
    (lambda p: p["slow"].update(full=(0.6, 0.4, None)), "not a number"),
    (lambda p: p["chain"].pop("energy"), "no figure chain/energy"),
    (lambda p: p["chain"].update(energy=float("inf")), "not a number"),
    (lambda p: p["chain"].update(energy=0.0), "not a positive number"),
    (lambda p: p["chain"].update(tp="fast"), "not a number"),
    (lambda p: p.pop("drawable"), "not true or false"),
])
def test_missing_or_garbled_figure_fails(spoil, message):
    bad = result("bad", 20e-15)
    spoil(bad)
    for order in ([bad, result("good", 11e-15)], [result("good", 11e-15), bad]):
        with pytest.raises(choose.ChoiceError, match=message):
            choose.choose(order)


def test_generator_refusal_moves_on():
    points = [result("first", 11e-15), result("second", 12e-15), result("third", 13e-15)]
    chosen, refused = choose.choose(points, draw=lambda p: (p["tag"] != "first", "pin A has no room"))
    assert chosen["tag"] == "second"
    assert [(p["tag"], why) for p, why in refused] == [("first", "pin A has no room")]


def test_table_names_its_run(tmp_path):
    found = sizes.table_choice(SIZING)
    assert found["widths"] == sizes.base_widths(SIZING)
    assert found["run"].startswith("make thesis at commit ")
    table = tmp_path / "sizing.csv"
    table.write_text("\n".join(line for line in SIZING.read_text().splitlines()
                               if "make thesis at commit" not in line) + "\n")
    with pytest.raises(sizes.SizeError, match="names no make thesis run"):
        sizes.table_choice(table)


# THE SUPPLY SEARCH
def test_bisection_finds_the_edge_with_fixed_steps():
    calls = []

    def probe(v):
        calls.append(v)
        return v >= 0.0873

    passing, failing, log = measure.bisect(probe, 0.04, 0.40, 8, "test search")
    assert calls[:2] == [0.04, 0.40] and len(calls) == 2 + 8
    assert failing < 0.0873 <= passing and passing - failing == pytest.approx(0.36 / 256)


@pytest.mark.parametrize("edge", [0.01, 0.5])
def test_bisection_stops_when_ends_do_not_bracket(edge):
    calls = []

    def probe(v):
        calls.append(v)
        return v >= edge

    with pytest.raises(measure.BracketError, match=r"lowest supply: step 0 \(end probes\).*do not bracket"):
        measure.bisect(probe, 0.04, 0.40, 8, "lowest supply")
    assert calls == [0.04, 0.40]


# THE POOL
def test_pool_holds_at_most_four():
    with pytest.raises(ValueError):
        pool.Pool(5)
    running, most = [0], [0]
    lock = threading.Lock()

    def job():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1

    with pool.Pool(4) as jobs:
        for future in [jobs.submit(job) for _ in range(12)]:
            future.result()
    assert most[0] == 4


def test_pool_runs_urgent_jobs_first():
    order = []
    gate = threading.Event()
    with pool.Pool(1) as jobs:
        jobs.submit(gate.wait, 5)
        late = jobs.submit(order.append, "bulk", priority=5)
        soon = jobs.submit(order.append, "probe", priority=0)
        gate.set()
        late.result(), soon.result()
    assert order == ["probe", "bulk"]


# SECOND METHOD, AND A TINY RUN OF EACH DECK
def test_ring_and_chain_agree(tmp_path):
    start = sizes.point(sizes.base_widths(SIZING), 0.13, 0.5, 0.5)
    ring = study.ring("st", start, 1.2, tmp_path / "ring")
    assert ring["status"] == "ok"
    chain = study.chain("st", start, 1.2, ring["tp"], tmp_path / "chain")
    rows = study.check_crosscheck([{"l_um": 0.13, "vdd": 1.2, "ring_tp": ring["tp"], "chain_tp": chain["tp"],
                                    "ratio": ring["tp"] / chain["tp"]}])
    assert 1 / study.TP_RATIO_LIMIT <= rows[0]["ratio"] <= study.TP_RATIO_LIMIT
    # ring and chain energy per transition agree too
    assert ring["energy"] == pytest.approx(chain["energy"], rel=0.1)


def test_crosscheck_fails_past_the_limit():
    row = {"l_um": 0.13, "vdd": 1.2, "ring_tp": 2.0e-10, "chain_tp": 1.0e-10}
    for ratio in (study.TP_RATIO_LIMIT * 1.01, 1 / (study.TP_RATIO_LIMIT * 1.01)):
        with pytest.raises(study.StudyError, match="step 4"):
            study.check_crosscheck([dict(row, ratio=ratio)])
    study.check_crosscheck([dict(row, ratio=study.TP_RATIO_LIMIT * 0.99)])


def test_one_device_hysteresis_at_the_start(tmp_path):
    start = sizes.point(sizes.base_widths(SIZING), 0.13, 0.5, 0.5)
    found = study.hysteresis(start, "typ", tmp_path)
    # the stand-in run gave 0.123 V with N2 off and 0.127 V with P2 off at typical
    assert found["n2off"][2] == pytest.approx(0.123, abs=0.003)
    assert found["p2off"][2] == pytest.approx(0.127, abs=0.003)
    assert found["full"][2] > found["n2off"][2] + 0.05
