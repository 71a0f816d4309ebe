"""Waveform reading and the figures taken from waveforms: ring frequency, supply power, VTC gain."""

import math
from pathlib import Path

import numpy as np

PERIODS = 5        # full periods the frequency is measured over
SKIP = 2           # rising edges dropped as start-up
SWING = 0.10       # full swing: within 10% of each rail
SPREAD = 0.05      # the measured periods may differ by 5% at most


class MeasureError(RuntimeError):
    pass


class TooFewPeriods(MeasureError):
    """The window holds fewer full periods than the measure needs."""


class NotFullSwing(MeasureError):
    """The ring oscillates, but a measured period does not reach within SWING of both rails."""


def read_wave(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 4:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} data rows; not a waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()[:60]}' is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) == 0) or not (np.all(np.diff(scale) > 0) or np.all(np.diff(scale) < 0)):
        raise MeasureError(f"{path}: the scale {names[0]} is not monotonic")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("waveform: time and value must be equal 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform: time does not increase")
    return t, v


def crossings(t, v, level, direction=+1):
    """Times where v crosses level upward (+1), downward (-1) or either way (0), interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(above[:-1] != above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def ring_frequency(t, v, vdd, periods=PERIODS, skip=SKIP, swing=SWING, spread=SPREAD):
    """Frequency of a ring node from its rising mid-rail edges.

    The first `skip` rising edges are start-up and dropped. Every period after them must
    reach within `swing` of both rails and the periods must agree within `spread`; at least
    `periods` full periods are needed, or the measure fails. Returns a dict with f, the
    window t0 to t1 (whole periods), the number of periods n, and the node's range in it.
    """
    t, v = _check(t, v)
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    edges = crossings(t, v, vdd / 2, +1)[skip:]
    if len(edges) - 1 < periods:
        raise TooFewPeriods(f"{max(len(edges) - 1, 0)} full periods after {skip} start-up edges, "
                            f"the measure needs {periods}")
    low, high = swing * vdd, (1 - swing) * vdd
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t >= first) & (t <= last)
        if v[inside].min() > low or v[inside].max() < high:
            raise NotFullSwing(f"a period from {first:.4g} s swings {v[inside].min():.4g} V to "
                               f"{v[inside].max():.4g} V, not within {swing:.0%} of 0 and {vdd:g} V")
    lengths = np.diff(edges)
    if lengths.max() > (1 + spread) * lengths.min():
        raise MeasureError(f"periods from {lengths.min():.4g} s to {lengths.max():.4g} s differ by more "
                           f"than {spread:.0%}: the ring has not settled")
    inside = (t >= edges[0]) & (t <= edges[-1])
    n = len(edges) - 1
    return {"f": n / (edges[-1] - edges[0]), "t0": edges[0], "t1": edges[-1], "n": n,
            "vmin": float(v[inside].min()), "vmax": float(v[inside].max())}


def average(t, y, t0, t1):
    """Mean of y over t0 to t1 by the trapezoid rule, with the ends interpolated."""
    t, y = _check(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g} to {t1:g} s is outside the waveform {t[0]:g} to {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) / 2 * np.diff(ts)) / (t1 - t0))


def stage_delay_estimate(t, nodes, vdd, after=0.0):
    """Stage delay from the rate of mid-rail crossings of all ring nodes after `after`, or None.

    In a running ring one node crosses mid-rail every stage delay, so the rate is 1/tp
    whatever the swing; it sizes the next window when a run held too few periods.
    """
    count = 0
    for v in nodes:
        times = crossings(t, v, vdd / 2, 0)
        count += int(np.sum(times > after))
    if count < 4:
        return None
    return (t[-1] - after) / count


def settled(t, nodes, vdd, tail=0.5, tolerance=0.02):
    """True when every node moved less than tolerance x vdd over the last `tail` of the window."""
    start = t[0] + (1 - tail) * (t[-1] - t[0])
    inside = t >= start
    return all(np.ptp(np.asarray(v)[inside]) < tolerance * vdd for v in nodes)


def vtc_gain(vin, vout):
    """The largest |dVout/dVin| between neighbouring points of a DC sweep."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 3:
        raise MeasureError("VTC: input and output must be equal 1-D arrays of 3 points or more")
    step = np.diff(vin)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("VTC: the input sweep is not monotonic")
    return float(np.max(np.abs(np.diff(vout) / step)))


def switching_level(vin, vout, vdd):
    """Input where the output first crosses vdd/2 along the sweep (either direction)."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    above = vout >= vdd / 2
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) == 0:
        raise MeasureError("VTC: the output never crosses mid-rail")
    i = index[0]
    return float(vin[i] + (vdd / 2 - vout[i]) / (vout[i + 1] - vout[i]) * (vin[i + 1] - vin[i]))


class BracketError(RuntimeError):
    pass


def bisect(probe, low, high, steps, name):
    """Lowest passing value of probe between low (must fail) and high (must pass).

    Both ends are probed first; `steps` halvings follow. Returns (passing, failing, log)
    where log is [(step, value, passed)]. Ends that do not bracket stop with BracketError
    naming the search and the step.
    """
    log = []
    passed_low = bool(probe(low))
    log.append(("end low", low, passed_low))
    passed_high = bool(probe(high))
    log.append(("end high", high, passed_high))
    if passed_low or not passed_high:
        raise BracketError(
            f"{name}: step 0 (end probes): the ends do not bracket: {low:g} "
            f"{'passes' if passed_low else 'fails'} and {high:g} {'passes' if passed_high else 'fails'}; "
            f"the low end must fail and the high end pass")
    failing, passing = low, high
    for step in range(1, steps + 1):
        middle = (failing + passing) / 2
        passed = bool(probe(middle))
        log.append((f"step {step}", middle, passed))
        if passed:
            passing = middle
        else:
            failing = middle
    return passing, failing, log
