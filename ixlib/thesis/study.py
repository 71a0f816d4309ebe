"""The runs of the re-run: rings, the supply search, the ratio grid and the cross-check."""

import math
import shutil
import threading
import time
from pathlib import Path

import numpy as np

from ixlib import ROOT, spice
from ixlib.thesis import measure, netlist, sizes

RUNS = ROOT / "build" / "thesis"
VDD = 1.2

# GRIDS
L_GRID_UM = (0.13, 0.15, 0.18, 0.22, 0.26, 0.30, 0.36, 0.42, 0.50, 0.60, 0.75, 1.00)
R1_GRID = tuple(round(0.1 * i, 2) for i in range(1, 11))          # I1/I0, 0.1 to 1.0 in 0.1
R2_GRID = tuple(round(0.05 * i, 2) for i in range(2, 21))         # I2/I0, 0.1 to 1.0 in 0.05
START = (0.5, 0.5)

# SUPPLY SEARCH
SEARCH_LOW_V = 0.04
SEARCH_HIGH_V = 0.40
SEARCH_STEPS = 8          # 0.36 V / 2^8 = 1.4 mV

# DC STEPS
DC_STEP_TYP_V = 1e-3
DC_STEP_SLOW_V = 0.2e-3   # the deciding figures: 0.2 mV, within 0.05 mV of a 0.05 mV step
GAIN_POINTS = 1000

# CROSS-CHECK
TP_RATIO_LIMIT = 1.25     # ring tp over chain tp must lie within 1/1.25 and 1.25
RAMPS_S = (1e-6, 4e-6, 16e-6)

# RING WINDOWS
MAX_ATTEMPTS = 4
WINDOW_POINTS = 4000
# Stage delay of the typical ixst_inv_1 ring at the starting sizes against supply, from trial
# runs; it only sizes the first window, which a retry corrects from the edges it saw.
TP_GUESS = ((0.04, 1.2e-4), (0.08, 4e-5), (0.10, 2.8e-5), (0.15, 1.1e-5), (0.20, 3.7e-6),
            (0.40, 3.5e-8), (1.20, 1.4e-10))
KIT_FACTOR = 0.25


class StudyError(RuntimeError):
    pass


def tp_guess(kind, vdd, l_um=sizes.L0_UM):
    volts = [v for v, _ in TP_GUESS]
    logs = [math.log(tp) for _, tp in TP_GUESS]
    tp = math.exp(float(np.interp(vdd, volts, logs)))
    tp *= (l_um / sizes.L0_UM) ** 1.5
    return tp * (KIT_FACTOR if kind == "kit" else 1.0)


def window_for(tp):
    return 1.3 * 2 * netlist.STAGES * tp * (measure.SKIP + measure.PERIODS + 3)


def shown(path):
    """A run folder as the report shows it: relative to the repository where it lies inside."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    return folder


# RINGS

def ring(kind, point, vdd, folder):
    """Run one ring, lengthening the window until it holds enough full periods.

    Returns {'status': 'ok', f, tp, power, energy, ...} or a status naming why no figure
    exists: 'not full swing', 'no oscillation' (every node settled), 'too few periods'
    (still too few after the last window) or 'not settled'.
    """
    folder = _fresh(folder)
    l_um = point.l_um if point else sizes.L0_UM
    window = window_for(tp_guess(kind, vdd, l_um))
    tries = []
    for attempt in range(1, MAX_ATTEMPTS + 1):
        where = folder / f"try{attempt}"
        deck = netlist.ring_deck(kind, point, vdd, window, points=WINDOW_POINTS)
        spice.run(deck, name=f"ring_{kind}", cell=f"L {l_um:g} um", corner=f"typ {vdd:.4g} V", folder=where)
        wave = measure.read_wave(where / "ring.txt")
        t = wave["time"]
        nodes = [wave[f"v(n{i})"] for i in range(netlist.STAGES)]
        tries.append({"window": window, "folder": shown(where)})
        base = {"kind": kind, "l_um": l_um, "vdd": vdd, "tries": tries}
        try:
            found = measure.ring_frequency(t, nodes[0], vdd)
        except measure.TooFewPeriods as error:
            estimate = measure.stage_delay_estimate(t, nodes, vdd, after=0.1 * t[-1])
            if estimate is None:
                if measure.settled(t, nodes, vdd):
                    levels = sorted(float(v[-1]) for v in nodes)
                    return dict(base, status="no oscillation",
                                detail=f"every node settled, {levels[0]:.3g} to {levels[-1]:.3g} V")
                window *= 10
            else:
                window = min(max(window_for(estimate), 1.5 * window), 30 * window)
            tries[-1]["why"] = str(error)
            continue
        except measure.NotFullSwing as error:
            return dict(base, status="not full swing", detail=str(error))
        except measure.MeasureError as error:
            return dict(base, status="not settled", detail=str(error))
        current = measure.average(t, wave["i(vdd)"], found["t0"], found["t1"])
        power = -vdd * current
        if not power > 0:
            raise StudyError(f"ring {kind} L {l_um:g} um {vdd:g} V: supply power {power:g} W is not positive")
        tp = 1 / (2 * netlist.STAGES * found["f"])
        return dict(base, status="ok", f=found["f"], tp=tp, power=power, power_stage=power / netlist.STAGES,
                    energy=power * tp, periods=found["n"], vmin=found["vmin"], vmax=found["vmax"])
    return dict(base, status="too few periods", detail=tries[-1].get("why", ""))


def oscillates(result):
    return result["status"] == "ok"


# SINGLE-STAGE DECKS

def chain(kind, point, vdd, tp_scale, folder):
    folder = _fresh(folder)
    values = spice.run(netlist.chain_deck(kind, point, vdd, tp_scale), name="chain", cell=point.tag,
                       corner=f"typ {vdd:.4g} V", folder=folder,
                       expect=["tplh", "tphl", "qdut", "vhigh", "vlow"])
    if values["vhigh"] < 0.9 * vdd or values["vlow"] > 0.1 * vdd:
        raise StudyError(f"chain {point.tag} at {vdd:g} V: the DUT output reached {values['vlow']:.3g} and "
                         f"{values['vhigh']:.3g} V, not its rails; see {folder}")
    if not (values["tplh"] > 0 and values["tphl"] > 0):
        raise StudyError(f"chain {point.tag} at {vdd:g} V: tplh {values['tplh']:g} s, tphl {values['tphl']:g} s")
    energy = -vdd * values["qdut"] / 2
    if not energy > 0:
        raise StudyError(f"chain {point.tag} at {vdd:g} V: energy {energy:g} J is not positive")
    return {"tp": (values["tplh"] + values["tphl"]) / 2, "tplh": values["tplh"], "tphl": values["tphl"],
            "energy": energy, "folder": shown(folder)}


def hysteresis(point, corner, folder):
    """Hysteresis of the whole inverter and with N2, then P2, held off: {variant: (vup, vdn, h)}."""
    folder = _fresh(folder)
    step = DC_STEP_SLOW_V if corner == "slow" else DC_STEP_TYP_V
    out = {}
    for variant, _ in netlist.VARIANTS:
        values = spice.run(netlist.dc_deck(point, corner, variant, step=step), name=f"dc_{variant}",
                           cell=point.tag, corner=corner, folder=folder / variant, expect=["vup", "vdn"])
        out[variant] = (values["vup"], values["vdn"], values["vup"] - values["vdn"])
    # Where the held-off device is off anyway, the variant must switch where the whole
    # inverter does: the rising input with P2 off, the falling one with N2 off. A sweep
    # that jumped branch early breaks this.
    tolerance = 3 * step
    if abs(out["full"][0] - out["p2off"][0]) > tolerance or abs(out["full"][1] - out["n2off"][1]) > tolerance:
        raise StudyError(f"hysteresis {point.tag} ({corner}): the whole inverter switches at {out['full'][0]:.4f} "
                         f"and {out['full'][1]:.4f} V, but P2 off at {out['p2off'][0]:.4f} V rising and N2 off at "
                         f"{out['n2off'][1]:.4f} V falling; a DC sweep left its branch; see {folder}")
    for variant, (_, _, h) in out.items():
        if not h > 0:
            raise StudyError(f"hysteresis {point.tag} ({corner}, {variant}) is {h:g} V; see {folder / variant}")
    return out


def gain(point, vdd, folder):
    folder = _fresh(folder)
    spice.run(netlist.gain_deck(point, vdd, GAIN_POINTS), name="vtc", cell=point.tag, corner=f"typ {vdd:.4g} V",
              folder=folder)
    up = measure.read_wave(folder / "vtc_up.txt")
    down = measure.read_wave(folder / "vtc_down.txt")
    g = max(measure.vtc_gain(up["v-sweep"], up["v(y)"]), measure.vtc_gain(down["v-sweep"], down["v(y)"]))
    try:
        rising = measure.switching_level(up["v-sweep"], up["v(y)"], vdd)
        falling = measure.switching_level(down["v-sweep"], down["v(y)"], vdd)
        levels = rising - falling
    except measure.MeasureError:
        levels = None  # the output never reaches mid-rail: no switching level, the gain stands
    return {"gain": g, "hysteresis": levels, "step": vdd / GAIN_POINTS,
            "high": float(up["v(y)"].max()), "low": float(up["v(y)"].min()), "folder": shown(folder)}


def ramp(point, corner, seconds, folder):
    folder = _fresh(folder)
    values = spice.run(netlist.ramp_deck(point, corner, seconds), name="ramp", cell=point.tag, corner=corner,
                       folder=folder)
    return {variant: values[f"vup_{variant}"] - values[f"vdn_{variant}"] for variant, _ in netlist.VARIANTS}


# THE WHOLE RE-RUN

def run(pool, sizing_path, log=print):
    """Every run of `make thesis`; returns the results as plain data."""
    started = time.time()
    if RUNS.exists():
        shutil.rmtree(RUNS)
    RUNS.mkdir(parents=True)
    netlist.kit_netlist()  # fail now, not after the sweeps, when the kit netlist is missing
    # The thesis starts from I1/I0 = I2/I0 = 0.5 on the table's rail devices, whatever
    # ratios the table holds now, so that a re-run after the choice starts where this one did.
    table = sizes.table_choice(sizing_path)
    start = sizes.point(table["widths"], sizes.L0_UM, *START)
    base = start.w

    # points: the L sweep at the starting W/L, the ratio grid at L0
    l_points = [sizes.scaled(base, l_um) for l_um in L_GRID_UM]
    grid = {}
    for r1 in R1_GRID:
        for r2 in R2_GRID:
            p = sizes.point(base, sizes.L0_UM, r1, r2)
            grid[p.tag] = p
    every = dict(grid)
    for p in l_points:
        every.setdefault(p.tag, p)
    log(f"thesis: {len(L_GRID_UM)} lengths, {len(R1_GRID)} x {len(R2_GRID)} ratio points, "
        f"{len(every)} distinct sizings")

    # 1.2 V rings, then every single-stage figure that needs no low supply
    futures = {"rings": {}, "chain": {}, "typ": {}, "slow": {}, "gain": {}, "ramp": {}}
    for p in l_points:
        futures["rings"][("st", p.l_um, "high")] = pool.submit(ring, "st", p, VDD, RUNS / "ring" / f"st_{p.tag}_1p2",
                                                               priority=2)
    futures["rings"][("kit", sizes.L0_UM, "high")] = pool.submit(ring, "kit", None, VDD, RUNS / "ring" / "kit_1p2",
                                                                 priority=2)
    for tag, p in every.items():
        scale = 200e-12 * (p.l_um / sizes.L0_UM) ** 2
        futures["chain"][tag] = pool.submit(chain, "st", p, VDD, scale, RUNS / "chain" / tag, priority=5)
        futures["typ"][tag] = pool.submit(hysteresis, p, "typ", RUNS / "dc_typ" / tag, priority=5)
        futures["slow"][tag] = pool.submit(hysteresis, p, "slow", RUNS / "dc_slow" / tag, priority=4)
    for corner in ("typ", "slow"):
        for seconds in RAMPS_S:
            futures["ramp"][(corner, seconds)] = pool.submit(ramp, start, corner, seconds,
                                                             RUNS / "ramp" / f"{corner}_{seconds:g}", priority=6)

    # the lowest supply where the typical ring at the starting sizes still oscillates at full swing,
    # and beside it (for context) the same search for the ring of the kit's inverter
    probes = {"st": [], "kit": []}

    def prober(kind):
        def probe(vdd):
            count = len(probes[kind]) + 1
            result = pool.submit(ring, kind, start if kind == "st" else None, vdd,
                                 RUNS / "search" / f"{kind}_probe{count}_{vdd:.5f}V", priority=0).result()
            probes[kind].append({"vdd": vdd, "status": result["status"], "tp": result.get("tp"),
                                 "detail": result.get("detail", ""), "vmin": result.get("vmin"),
                                 "vmax": result.get("vmax")})
            log(f"thesis: {kind} supply search probe {count}: {vdd:.5f} V {result['status']}")
            return oscillates(result)
        return probe

    kit_search = {}

    def search_kit():
        try:
            kit_search["result"] = measure.bisect(prober("kit"), SEARCH_LOW_V, SEARCH_HIGH_V, SEARCH_STEPS,
                                                  "step 1, lowest full-swing supply of the sg13g2_inv_1 ring")
        except BaseException as error:  # raised again below, in the main thread
            kit_search["error"] = error

    kit_thread = threading.Thread(target=search_kit, name="kit-search")
    kit_thread.start()
    try:
        v_low, v_fail, steps = measure.bisect(prober("st"), SEARCH_LOW_V, SEARCH_HIGH_V, SEARCH_STEPS,
                                              "step 1, lowest full-swing supply of the ixst_inv_1 ring")
    finally:
        kit_thread.join()
    if "error" in kit_search:
        raise kit_search["error"]
    log(f"thesis: lowest full-swing supply {v_low:.4f} V (fails at {v_fail:.4f} V); "
        f"kit ring {kit_search['result'][0]:.4f} V")

    for p in l_points:
        futures["rings"][("st", p.l_um, "low")] = pool.submit(ring, "st", p, v_low, RUNS / "ring" / f"st_{p.tag}_low",
                                                              priority=1)
    futures["rings"][("kit", sizes.L0_UM, "low")] = pool.submit(ring, "kit", None, v_low, RUNS / "ring" / "kit_low",
                                                                priority=1)
    for tag, p in every.items():
        futures["gain"][tag] = pool.submit(gain, p, v_low, RUNS / "gain" / tag, priority=3)

    rings = {key: future.result() for key, future in futures["rings"].items()}
    log(f"thesis: rings done at {time.time() - started:.0f} s")

    # second method: tp of a three-stage chain beside the ring's
    checks = []
    longest = l_points[-1]
    for p, vdd, label in ((start, VDD, "high"), (longest, VDD, "high"), (start, v_low, "low")):
        found = rings[("st", p.l_um, label)]
        if not oscillates(found):
            raise StudyError(f"step 4: the ring at L {p.l_um:g} um, {vdd:g} V has no figure ({found['status']})")
        folder = RUNS / "crosscheck" / f"{p.tag}_{label}"
        checks.append((p, vdd, found, pool.submit(chain, "st", p, vdd, found["tp"], folder, priority=1)))
    crosscheck = []
    for p, vdd, found, future in checks:
        other = future.result()
        crosscheck.append({"l_um": p.l_um, "vdd": vdd, "ring_tp": found["tp"], "chain_tp": other["tp"],
                           "ratio": found["tp"] / other["tp"], "ring_energy": found["energy"],
                           "chain_energy": other["energy"], "folder": other["folder"]})

    points = {}
    for tag, p in every.items():
        ok, why = sizes.drawable(p.w)
        points[tag] = {
            "tag": tag, "l_um": p.l_um, "r1": p.r1, "r2": p.r2, "widths": dict(zip(sizes.NAMES, p.widths)),
            "drawable": ok, "why": why, "in_grid": tag in grid, "in_l_sweep": any(q.tag == tag for q in l_points),
            "chain": futures["chain"][tag].result(), "typ": futures["typ"][tag].result(),
            "slow": futures["slow"][tag].result(), "gain": futures["gain"][tag].result(),
        }
    ramps = {f"{corner}_{seconds:g}": future.result() for (corner, seconds), future in futures["ramp"].items()}
    log(f"thesis: {pool.count} jobs done at {time.time() - started:.0f} s")

    return {
        "grids": {"l_um": list(L_GRID_UM), "r1": list(R1_GRID), "r2": list(R2_GRID), "start": list(START)},
        "search": {"low": SEARCH_LOW_V, "high": SEARCH_HIGH_V, "steps": SEARCH_STEPS, "v_low": v_low,
                   "v_fail": v_fail, "probes": probes["st"], "log": [list(item) for item in steps],
                   "kit": {"v_low": kit_search["result"][0], "v_fail": kit_search["result"][1],
                           "probes": probes["kit"]}},
        "rings": [dict(value, supply=key[2]) for key, value in rings.items()],
        "points": points,
        "start": start.tag,
        "table": table,
        "crosscheck": crosscheck,
        "ramps": ramps,
        "dc_steps": {"typ": DC_STEP_TYP_V, "slow": DC_STEP_SLOW_V},
        "jobs": pool.count,
        "ngspice_runs": sum(1 for _ in RUNS.rglob("run.log")),
        "seconds": time.time() - started,
    }


def check_crosscheck(rows, limit=TP_RATIO_LIMIT):
    """Raise when a ring tp and its chain tp differ by more than the limit either way."""
    for row in rows:
        if not (1 / limit <= row["ratio"] <= limit):
            raise StudyError(f"step 4: ring tp {row['ring_tp']:.4g} s against chain tp {row['chain_tp']:.4g} s "
                             f"at L {row['l_um']:g} um, {row['vdd']:.4g} V: ratio {row['ratio']:.3f} is outside "
                             f"1/{limit} to {limit}")
    return rows
