from ixlib.layout import LayoutError
from ixlib.layout import template as row

WIDTH = 7 * row.SITE

# nMOS gate contacts face up and pMOS ones face down, into the gap between rows.
GATES = {
    "N0": "top",
    "N1": "top",
    "N2": "top",
    "P0": "bottom",
    "P1": "bottom",
    "P2": "bottom",
}

# Device order, left to right:
#   pMOS  VSS |P2| xp   .   Y |P1| xp |P0| VDD
#   nMOS  VSS |N0| xn |N1| Y   .   xn |N2| VDD
# P2 takes VSS down the left side and N2 takes VDD up the right side, so the
# two feedback paths never cross. xn runs under the nMOS row and xp over the
# pMOS row. A crosses the Y wire in GatPoly, from the N1 contact to the P1 one.

SPACE = row.METAL1_SPACE
WIRE = row.METAL1_WIDTH


def half_left(device):
    return device.gate.xc - device.activ.x0


def pad_half(device):
    return device.gate.xc - device.pad.x0


def place(cell, origin):
    n0, n1, n2 = (cell.device(name) for name in ("N0", "N1", "N2"))
    p0, p1, p2 = (cell.device(name) for name in ("P0", "P1", "P2"))

    # rows
    n0.place(origin, bottom=row.NMOS_FLOOR)
    n1.place(origin + n0.shared_pitch(n1), top=n0.activ.y1)
    y_left = n1.pad.x1 + SPACE
    p1.place(y_left + WIRE + SPACE + pad_half(p1), bottom=row.PMOS_FLOOR)
    p0.place(p1.gate.xc + p1.shared_pitch(p0), bottom=row.PMOS_FLOOR)
    p2.place(origin, top=row.PMOS_CEILING)
    n2.place(n1.activ.x1 + row.ACTIV_SPACE + half_left(n2), bottom=row.NMOS_FLOOR)

    vss_right = min(n0.pad.x0, p2.pad.x0) - SPACE
    vdd_left = max(p0.pad.x1, n2.pad.x1) + SPACE
    return {
        "y": (y_left, y_left + WIRE),
        "vss": (vss_right - WIRE, vss_right),
        "vdd": (vdd_left, vdd_left + WIRE),
    }


def check(cell, columns):
    n0, n1, n2 = (cell.device(name) for name in ("N0", "N1", "N2"))
    p0, p1, p2 = (cell.device(name) for name in ("P0", "P1", "P2"))
    where = f"{cell.plan_path}"

    low_pads = max(n0.pad.y1, n1.pad.y1)
    high_pads = min(p0.pad.y0, p1.pad.y0)
    if high_pads - low_pads < SPACE - 1e-9:
        raise LayoutError(f"{where}: N0/N1 and P0/P1 gate contacts are {high_pads - low_pads:g} um apart; "
                          f"the devices are too wide for the row")
    if n2.pad.y1 + SPACE > min(p0.pad.y0, p1.pad.y0) + 1e-9:
        raise LayoutError(f"{where}: N2 is too wide to keep its gate contact under the pMOS contacts")
    if p2.pad.y0 - SPACE - n0.pad.y0 < row.PIN_LENGTH - 1e-9:
        raise LayoutError(f"{where}: P2 is too wide to leave room for pin A under its gate contact")
    if p2.activ.x1 + row.ACTIV_SPACE > p1.activ.x0 + 1e-9:
        raise LayoutError(f"{where}: P2 and P1 diffusions are closer than {row.ACTIV_SPACE} um")
    y0, y1 = columns["y"]
    if n1.right.x1 < y0 or p1.left.x0 > y1:
        raise LayoutError(f"{where}: the Y wire misses a Y contact")
    if n0.left.x0 > columns["vss"][1] or p2.left.x0 > columns["vss"][1] or p0.right.x1 < columns["vdd"][0]:
        raise LayoutError(f"{where}: a supply wire misses its contact")


def extent(cell, columns):
    devices = [cell.device(name) for name in GATES]
    left = min([device.activ.x0 - row.ACTIV_SPACE / 2 for device in devices] + [columns["vss"][0] - row.EDGE_MARGIN])
    right = max([device.activ.x1 + row.ACTIV_SPACE / 2 for device in devices] + [columns["vdd"][1] + row.EDGE_MARGIN])
    return left, right


def draw(cell):
    # Place once at x = 0, then shift so that the contents sit near the middle
    # and the Y wire covers a routing track.
    columns = place(cell, 0.0)
    left, right = extent(cell, columns)
    lowest, highest = -left, cell.width - right
    if highest < lowest - 1e-9:
        raise LayoutError(f"{cell.plan_path}: needs {right - left:g} um, the cell is {cell.width:g} um wide")
    y0, y1 = columns["y"]
    middle = (lowest + highest) / 2
    choices = []
    for step in range(1, int(round(cell.width / row.SITE))):
        track = step * row.SITE
        low, high = max(track - y1, lowest), min(track - y0, highest)
        if low <= high + 1e-9:
            choices.append(min(max(middle, low), high))
    if not choices:
        raise LayoutError(f"{cell.plan_path}: no placement puts the Y wire on a track")
    origin = row.snap(min(choices, key=lambda value: abs(value - middle)))
    columns = place(cell, origin)
    check(cell, columns)

    n0, n1, n2 = (cell.device(name) for name in ("N0", "N1", "N2"))
    p0, p1, p2 = (cell.device(name) for name in ("P0", "P1", "P2"))
    low0, low1 = row.LOW_CHANNEL
    high0, high1 = row.HIGH_CHANNEL

    # VSS down the left side
    vss0, vss1 = columns["vss"]
    cell.metal(vss0, 0, vss1, p2.left.y1)
    cell.metal(vss0, n0.left.y0, n0.left.x1, n0.left.y1)
    cell.metal(vss0, p2.left.y0, p2.left.x1, p2.left.y1)

    # VDD up the right side
    vdd0, vdd1 = columns["vdd"]
    cell.metal(vdd0, n2.right.y0, vdd1, row.HEIGHT)
    cell.metal(n2.right.x0, n2.right.y0, vdd1, n2.right.y1)
    cell.metal(p0.right.x0, p0.right.y0, vdd1, p0.right.y1)

    # xn under the nMOS row
    xn = n0.right
    cell.metal(xn.x0, low0, xn.x1, xn.y1)
    cell.metal(n2.left.x0, low0, n2.left.x1, n2.left.y1)
    cell.metal(xn.x0, low0, n2.left.x1, low1)

    # xp over the pMOS row
    cell.metal(p2.right.x0, p2.right.y0, p2.right.x1, high1)
    cell.metal(p1.right.x0, p1.right.y0, p1.right.x1, high1)
    cell.metal(p2.right.x0, high0, p1.right.x1, high1)

    # Y: output column and both feedback gates
    y0, y1 = columns["y"]
    bottom = min(n1.right.y0, n2.pad.y0)
    cell.metal(y0, bottom, y1, p2.pad.y1)
    cell.metal(n1.right.x0, n1.right.y0, y1, n1.right.y1)
    cell.metal(y0, p1.left.y0, p1.left.x1, p1.left.y1)
    cell.metal(p2.pad.x0, p2.pad.y0, y1, p2.pad.y1)
    cell.metal(y0, n2.pad.y0, n2.pad.x1, n2.pad.y1)
    cell.pin("Y", y0, bottom, y1, p2.pad.y1)

    # A: nMOS gate contacts, GatPoly bridge under Y, pMOS gate contacts
    cell.metal(n0.pad.x0, n0.pad.y0, n1.pad.x1, max(n0.pad.y1, n1.pad.y1))
    cell.metal(p1.pad.x0, min(p1.pad.y0, p0.pad.y0), p0.pad.x1, p1.pad.y1)
    bridge_low = n1.pad_poly.y1 - row.POLY_WIDTH
    bridge_high = p1.pad_poly.y0 + row.POLY_WIDTH
    cell.poly(n1.pad_poly.x0, bridge_low, p1.pad_poly.x1, bridge_high)

    a_track = round((n0.pad.x0 + n1.pad.x1) / 2 / row.SITE) * row.SITE
    if a_track - WIRE / 2 < n0.pad.x0 - 1e-9 or a_track + WIRE / 2 > n1.pad.x1 + 1e-9:
        raise LayoutError(f"{cell.plan_path}: no track for pin A between x {n0.pad.x0:g} and {n1.pad.x1:g}")
    a_top = p2.pad.y0 - SPACE
    cell.pin("A", a_track - WIRE / 2, n0.pad.y0, a_track + WIRE / 2, a_top)
