"""Device sizes of the swept ixst_inv_1, their 5 nm grid, and the drawability rule."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ixlib import sizing
from ixlib.layout import template as row

CELL = "ixst_inv_1"
NAMES = ("N0", "N1", "N2", "P0", "P1", "P2")
L0_UM = 0.13  # the length of the table's widths
GRID_UM = row.GRID  # 5 nm

# ROW LIMITS OF ONE FINGER
# The generator draws one finger a device, and every gate must lie inside its band of the
# row template. The gate contacts of N0, N1, P0 and P1 face each other across the gap
# between the rows (cells/ixst_inv_1/layout.py), so the top of the nMOS row is not
# NMOS_CEILING but the line that leaves, under PMOS_FLOOR, a pMOS gate-contact reach,
# one Metal1 space and an nMOS gate-contact reach. A reach (Activ edge to the far edge of
# the gate contact's Metal1) is the contact's distance from Activ plus the contact, as the
# kit's generator draws it: 0.14 + 0.16 = 0.30 um. The pMOS contacts hang below
# PMOS_FLOOR, into that gap, so the pMOS band is whole.
PAD_REACH_UM = row.CONT_POLY_ACTIV_SPACE + row.CONT_SIZE
NMOS_TOP_UM = min(row.NMOS_CEILING, row.PMOS_FLOOR - PAD_REACH_UM - row.METAL1_SPACE - PAD_REACH_UM)
MAX_W_UM = {
    "nmos": round(NMOS_TOP_UM - row.NMOS_FLOOR, 6),        # 1.28 - 0.48 = 0.80 um
    "pmos": round(row.PMOS_CEILING - row.PMOS_FLOOR, 6),   # 3.30 - 2.06 = 1.24 um
}
MIN_W_UM = sizing.MIN_W_UM


class SizeError(ValueError):
    pass


def snap(value_um):
    """Round to the 5 nm grid, halves away from zero."""
    steps = value_um / GRID_UM
    return round(math.floor(steps + 0.5 + 1e-9) * GRID_UM, 6)


def kind(name):
    return "nmos" if name.startswith("N") else "pmos"


def base_widths(path):
    """Widths of ixst_inv_1 in the sizing table, {name: w_um}, all at L0_UM."""
    devices = {device.instance: device for device in sizing.cell_devices(path, CELL)}
    if sorted(devices) != sorted(NAMES):
        raise SizeError(f"{path}: {CELL} rows are {sorted(devices)}, expected {list(NAMES)}")
    for name, device in devices.items():
        if abs(device.l_um - L0_UM) > 1e-9 or device.nf != 1:
            raise SizeError(f"{path}: {CELL}/{name} has l {device.l_um:g} um and nf {device.nf}; "
                            f"the sweeps start from l {L0_UM} um and one finger")
        if (device.model == "sg13_lv_nmos") != name.startswith("N"):
            raise SizeError(f"{path}: {CELL}/{name} is {device.model}")
    return {name: devices[name].w_um for name in NAMES}


def table_choice(path):
    """The six widths of the table and the run named in the comment above its rows.

    Returns {'widths': {name: w_um}, 'run': 'make thesis at commit C on D'}; a table whose
    comment block names no such run fails.
    """
    widths = base_widths(path)
    block = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            block.append(line.lstrip("#").strip())
        elif line.startswith(f"{CELL},"):
            break
        else:
            block = []
    found = re.search(r"make thesis at commit (\w+) on (\d{4}-\d{2}-\d{2})", " ".join(block))
    if not found:
        raise SizeError(f"{path}: the comment above the {CELL} rows names no make thesis run "
                        f"('make thesis at commit C on YYYY-MM-DD')")
    return {"widths": widths, "run": found.group(0)}


@dataclass(frozen=True)
class Point:
    """One sweep point: L and the two ratios, with the rail devices at the starting W/L."""
    l_um: float
    r1: float
    r2: float
    widths: tuple  # W of N0, N1, N2, P0, P1, P2 in um, on the grid

    @property
    def w(self):
        return dict(zip(NAMES, self.widths))

    @property
    def tag(self):
        return f"L{self.l_um * 1000:.0f}_r1_{self.r1:.2f}_r2_{self.r2:.2f}".replace(".", "p")


def point(base, l_um, r1, r2):
    """Widths at length l_um: the rail devices N0 and P0 at the starting W/L, the series devices at
    r1 times theirs and the feedback devices at r2 times theirs (I1/I0 and I2/I0 as width
    ratios at equal L), each rounded to the 5 nm grid."""
    l_um = snap(l_um)
    if l_um < sizing.MIN_L_UM - 1e-9:
        raise SizeError(f"L {l_um:g} um is below {sizing.MIN_L_UM} um")
    scale = l_um / L0_UM
    n0, p0 = base["N0"] * scale, base["P0"] * scale
    widths = (n0, r1 * n0, r2 * n0, p0, r1 * p0, r2 * p0)
    return Point(l_um, r1, r2, tuple(snap(w) for w in widths))


def scaled(base, l_um):
    """Six widths scaled by L/L0 (equal W/L), on the grid."""
    l_um = snap(l_um)
    return Point(l_um, base["N1"] / base["N0"], base["N2"] / base["N0"],
                 tuple(snap(base[name] * l_um / L0_UM) for name in NAMES))


def drawable(widths):
    """(True, '') or (False, reason) for {name: w_um} drawn as one finger each."""
    small = [f"{name} {w:g}" for name, w in widths.items() if w < MIN_W_UM - 1e-9]
    large = [f"{name} {w:g}" for name, w in widths.items() if w > MAX_W_UM[kind(name)] + 1e-9]
    problems = []
    if small:
        problems.append(f"below {MIN_W_UM:g} um: {', '.join(small)}")
    if large:
        problems.append(f"over the row ({MAX_W_UM['nmos']:.2f} um n, {MAX_W_UM['pmos']:.2f} um p): {', '.join(large)}")
    return (not problems, "; ".join(problems))
