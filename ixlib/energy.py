import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ixlib import raw, spice

COMMAND = "python -m ixlib.energy"
RAW_NAME = "energy.raw"
KINDS = ("steady", "toggle")
RAIL_SHARE = 0.1  # Q sampled within this share of VDD of a rail
Q_SAMPLE = 0.25  # share of a period before each rising clock edge
D_SAMPLE = 0.1

MEASURE = re.compile(r"\s*(energy_(\w+))\s*=\s*(.*)$", re.I)
WINDOW = re.compile(r"(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", re.I)


class EnergyError(ValueError):
    pass


@dataclass
class Measure:
    case: str
    joules: float
    start: float
    stop: float


@dataclass
class Case:
    case: str
    ngspice_j: float
    numpy_j: float
    cycles: int
    q: list

    @property
    def mismatch_pct(self):
        return 100.0 * abs(self.numpy_j - self.ngspice_j) / abs(self.ngspice_j)

    @property
    def per_cycle_j(self):
        return self.ngspice_j / self.cycles


def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise EnergyError(f"{what}: '{text}' is not a number")
    return value


def measures(text):
    """{case: Measure} from the energy_CASE measures in the ngspice output."""
    found = {}
    for line in text.splitlines():
        failed = spice.failed_measure(line)
        if failed:
            raise EnergyError(f"the measure {failed} failed")
        match = MEASURE.match(line)
        if not match:
            continue
        name, case = match[1].lower(), match[2].lower()
        window = WINDOW.fullmatch(match[3].strip())
        if not window:
            raise EnergyError(f"'{line.strip()}' is not a measure with a from= and to= window")
        measure = Measure(case, _finite(window[1], name), _finite(window[2], f"{name} from"),
                          _finite(window[3], f"{name} to"))
        # ngspice prints the measures again when a .control block runs the analysis
        if case in found and found[case] != measure:
            raise EnergyError(f"{name} is printed twice with different values")
        if not measure.stop > measure.start:
            raise EnergyError(f"{name} runs from {measure.start:g} s to {measure.stop:g} s")
        found[case] = measure
    if not found:
        raise EnergyError("no energy_ measure in the ngspice output")
    return found


def cases_in(plot):
    """Cases whose supply voltage the raw file holds, from the vectors v(vdd_CASE)."""
    found = []
    for name in plot.names:
        match = re.fullmatch(r"v\(vdd_(\w+)\)", raw.canonical(name))
        if match:
            found.append(match[1])
    return found


def integral(plot, case, start, stop):
    """Energy in J that the supply of the case delivers from start to stop, by the trapezoid rule."""
    time_points = plot["time"]
    if time_points[0] > start or time_points[-1] < stop:
        raise EnergyError(f"{plot.path}: the run covers {time_points[0]:g} to {time_points[-1]:g} s, "
                          f"not the window {start:g} to {stop:g} s")
    power = -plot[f"v(vdd_{case})"] * plot[f"i(v{case})"]
    inside = (time_points > start) & (time_points < stop)
    times = np.concatenate(([start], time_points[inside], [stop]))
    values = np.concatenate(([np.interp(start, time_points, power)], power[inside],
                             [np.interp(stop, time_points, power)]))
    return float(np.trapezoid(values, times))


def rising_edges(times, vector, level):
    """Times at which the vector rises through the level, by linear interpolation."""
    above = vector >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - vector[index]) / (vector[index + 1] - vector[index])
    return times[index] + share * (times[index + 1] - times[index])


def level(plot, case, pin, moment, vdd):
    """0 or 1 of a pin of the case at a moment; a value off both rails raises."""
    value = float(np.interp(moment, plot["time"], plot[f"v({pin}_{case})"]))
    if abs(value) <= RAIL_SHARE * vdd:
        return 0
    if abs(value - vdd) <= RAIL_SHARE * vdd:
        return 1
    raise EnergyError(f"{plot.path}: {pin.upper()} of {case} is at {value:.3f} V at {moment:.4g} s, off both rails")


def levels(plot, case, start, stop):
    """Rising clock edges in the window, Q before the first of them and after each, and D at each."""
    vdd = float(np.median(plot[f"v(vdd_{case})"]))
    if not vdd > 0:
        raise EnergyError(f"{plot.path}: the supply of {case} is at {vdd:g} V")
    edges = rising_edges(plot["time"], plot[f"v(clk_{case})"], vdd / 2)
    if len(edges) < 2:
        raise EnergyError(f"{plot.path}: CLK of {case} rises {len(edges)} times in the run, too few for a period")
    period = float(np.median(np.diff(edges)))
    inside = edges[(edges > start) & (edges < stop)]
    if not len(inside):
        raise EnergyError(f"{plot.path}: CLK of {case} does not rise in the window {start:g} to {stop:g} s")
    q_times = list(inside - Q_SAMPLE * period) + [stop]
    q = [level(plot, case, "q", moment, vdd) for moment in q_times]
    d = [level(plot, case, "d", moment, vdd) for moment in inside - D_SAMPLE * period]
    return len(inside), q, d


def check_levels(case, q, d):
    """Q after each edge holds the D before it, and moves as the case's kind says."""
    kind = case.rsplit("_", 1)[-1]
    if kind not in KINDS:
        raise EnergyError(f"case {case} ends in neither {' nor '.join(KINDS)}")
    shown = f"Q {''.join(map(str, q))}, D {''.join(map(str, d))}"
    if len(q) != len(d) + 1 or q[1:] != d:
        raise EnergyError(f"Q of {case} does not take D at every rising edge ({shown})")
    if kind == "steady" and len(set(q)) != 1:
        raise EnergyError(f"Q of {case} moves while D is steady ({shown})")
    if kind == "toggle" and any(first == second for first, second in zip(q, q[1:])):
        raise EnergyError(f"Q of {case} does not flip at every edge ({shown})")


def evaluate(text, plot):
    """[Case] for every energy measure of the log, checked against the raw file."""
    found = measures(text)
    in_raw = cases_in(plot)
    unmeasured = [case for case in in_raw if case not in found]
    if unmeasured:
        raise EnergyError(f"no energy_ measure for {', '.join(unmeasured)}, whose supply is in {plot.path}")
    results = []
    for case, measure in found.items():
        if not measure.joules > 0:
            raise EnergyError(f"energy_{case} is {measure.joules:g} J: the supply delivers no energy, so the "
                              "current's sense or the supply is wrong")
        numpy_j = integral(plot, case, measure.start, measure.stop)
        cycles, q, d = levels(plot, case, measure.start, measure.stop)
        check_levels(case, q, d)
        results.append(Case(case, measure.joules, numpy_j, cycles, q))
    return results


def largest(values):
    """(name, value) of the greatest value; the first one on a tie."""
    if not values:
        raise EnergyError("no values to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EnergyError(f"{name} is {value!r}, not a finite number")
    return max(values.items(), key=lambda item: item[1])


def report(text, plot):
    """The lines that the bench adds to its figures."""
    results = evaluate(text, plot)
    lines = []
    for result in results:
        lines += [f"cycles_{result.case} = {result.cycles}",
                  f"cycle_energy_fj_{result.case} = {result.per_cycle_j * 1e15:.6g}",
                  f"numpy_energy_{result.case} = {result.numpy_j:.6e}",
                  f"mismatch_pct_{result.case} = {result.mismatch_pct:.6g}"]
    _, worst = largest({result.case: result.mismatch_pct for result in results})
    return lines + [f"mismatch_pct = {worst:.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Check the energy measures of an ngspice run against "
                                     "the trapezoid integral of its raw supply current, and print the energy per cycle.")
    parser.add_argument("folder", nargs="?", help=f"run folder with run.log and {RAW_NAME} (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if args.folder:
            folder = Path(args.folder)
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise EnergyError("give the run folder, or run under signoff, which sets SIGNOFF_DIR")
        log = folder / "run.log"
        if not log.is_file():
            raise EnergyError(f"{log} not found")
        lines = report(log.read_text(errors="replace"), raw.read(folder / RAW_NAME))
    except (EnergyError, raw.RawError) as error:
        print(f"ixlib.energy: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
