"""Sweep points of ixstmaj3_1, their schematic netlists and the row rule."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from ixlib import ROOT
from ixlib.thesis import sizes

CELL = "ixstmaj3_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
L_UM = 0.13
GROUPS = ("rail", "output", "feedback", "inverter")

# GRID
# (nMOS, pMOS) widths in um, on a 10 nm step because Magic draws a width on an odd 5 nm step
# 5 nm wider. The network pairs follow the layout's envelope: the copies share the middle
# channel, so the tallest nMOS and the tallest pMOS of both copies together must leave it four
# tracks (nMOS + pMOS at most 0.96 um, or a pMOS up to 0.66 um beside nMOS under 0.30 um).
PAIRS_UM = {
    "rail": ((0.24, 0.46), (0.32, 0.46)),
    "output": ((0.30, 0.46), (0.30, 0.56), (0.38, 0.56), (0.32, 0.64), (0.30, 0.66)),
    "feedback": ((0.15, 0.15), (0.15, 0.22)),
    "inverter": ((0.40, 0.60), (0.80, 1.20), (0.96, 1.24)),
}

# PLAN PROBE
# The plan's smallest probe, which is also the provisional sizing. Its output-copy pMOS (0.24 um)
# is 1.5 times the nMOS width.
PROBES = {
    "smallest probe": {"rail": (0.32, 0.46), "output": (0.16, 0.24), "feedback": (0.20, 0.30),
                       "inverter": (0.40, 0.60)},
}

DEVICE = re.compile(r"^M([NP])(0|1|F|O)\w*$")
GROUP_OF = {"0": "rail", "1": "output", "F": "feedback", "O": "inverter"}
MODELS = {"N": "sg13_lv_nmos", "P": "sg13_lv_pmos"}
WIDTH = re.compile(r"\bw=([0-9.]+)u\b", re.I)


class PointError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    widths: tuple  # (nMOS, pMOS) width in um of each group, in the order of GROUPS

    @property
    def w(self):
        return dict(zip(GROUPS, self.widths))

    @property
    def tag(self):
        return "_".join(f"{group[0]}{round(n * 1000)}-{round(p * 1000)}" for group, (n, p) in self.w.items())

    def as_dict(self):
        return {group: list(pair) for group, pair in self.w.items()}


def make(widths):
    """Point from {group: (nMOS, pMOS)} in um; every group must be there and every width on the 5 nm grid."""
    if set(widths) != set(GROUPS):
        raise PointError(f"widths name {sorted(widths)}, not the groups {list(GROUPS)}")
    pairs = []
    for group in GROUPS:
        pair = tuple(widths[group])
        if len(pair) != 2:
            raise PointError(f"{group}: {pair} is not an nMOS and a pMOS width")
        for value in pair:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise PointError(f"{group}: width {value!r} is not a positive number")
            if abs(value / sizes.GRID_UM - round(value / sizes.GRID_UM)) > 1e-6:
                raise PointError(f"{group}: width {value:g} um is off the 5 nm grid")
        pairs.append((round(pair[0], 6), round(pair[1], 6)))
    return Point(tuple(pairs))


def grid(probes=True):
    """Every point of the grid, then the plan's probes that the grid does not hold."""
    found = {}
    for choice in itertools.product(*(PAIRS_UM[group] for group in GROUPS)):
        point = make(dict(zip(GROUPS, choice)))
        found[point.tag] = point
    for widths in PROBES.values() if probes else ():
        point = make(widths)
        found.setdefault(point.tag, point)
    return list(found.values())


def probe_tags():
    return {name: make(widths).tag for name, widths in PROBES.items()}


# ROW RULE
def drawable(point):
    """(True, '') or (False, reason): each width at least the kit's least and within the row as one finger."""
    problems = []
    for group, pair in point.w.items():
        for kind, value in zip(("nmos", "pmos"), pair):
            if value < sizes.MIN_W_UM - 1e-9:
                problems.append(f"{group} {kind} {value:g} um is below {sizes.MIN_W_UM:g} um")
            elif value > sizes.MAX_W_UM[kind] + 1e-9:
                problems.append(f"{group} {kind} {value:g} um is over the row's {sizes.MAX_W_UM[kind]:.2f} um")
    return not problems, "; ".join(problems)


# NETLISTS
def devices(schematic=SCHEMATIC):
    """[(instance, group, kind)] of every device of the schematic, kind N or P."""
    path = Path(schematic)
    if not path.is_file():
        raise PointError(f"{path}: schematic not found")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][:1] not in "Mm":
            continue
        match = DEVICE.match(words[0])
        if not match:
            raise PointError(f"{path}: device {words[0]} belongs to no group")
        kind, group = match[1], GROUP_OF[match[2]]
        if MODELS[kind] not in words:
            raise PointError(f"{path}: {words[0]} is not a {MODELS[kind]}")
        if len(WIDTH.findall(line)) != 1:
            raise PointError(f"{path}: {words[0]} has no single w= in um")
        found.append((words[0], group, kind))
    counts = {group: sum(1 for _, owner, _ in found if owner == group) for group in GROUPS}
    expected = {"rail": 10, "output": 10, "feedback": 2, "inverter": 2}
    if counts != expected:
        raise PointError(f"{path}: devices per group are {counts}, expected {expected}")
    return found


def width_of(point, group, kind):
    return point.w[group][0 if kind == "N" else 1]


def write_netlist(point, path, schematic=SCHEMATIC, command="python -m ixlib.stmaj_sizing"):
    """The schematic at the point's widths, each M device as an X line as the study's stand-in has it."""
    schematic = Path(schematic)
    groups = {instance: (group, kind) for instance, group, kind in devices(schematic)}
    lines = [f"* {CELL} at {point.tag}, written by {command} from {schematic.name}"]
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0] in groups:
            value = width_of(point, *groups[words[0]])
            line = "X" + WIDTH.sub(f"w={value:.3f}u", line)
        lines.append(line)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_widths(path):
    """{instance: w in um} of the X device lines of a written netlist, instance without its X."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][:1] not in "Xx":
            continue
        widths = WIDTH.findall(line)
        if len(widths) != 1:
            raise PointError(f"{path}: {words[0]} has no single w=")
        found[words[0][1:]] = float(widths[0])
    return found


def sizing_rows(point, schematic=SCHEMATIC):
    """Rows of a sizing table for the point, instances named as in sizing/ixlib.csv."""
    rows = ["cell,instance,model,w_um,l_um,nf"]
    for instance, group, kind in devices(schematic):
        rows.append(f"{CELL},{instance[1:]},{MODELS[kind]},{width_of(point, group, kind):.3f},{L_UM:.2f},1")
    return rows
