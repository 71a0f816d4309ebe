from ixlib.layout import LayoutError
from ixlib.layout import template as row
from ixlib.layout.assemble import Rect
from ixlib.layout.parts import strip, track_within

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
GATE_NETS = {"N0": "A", "N1": "A", "P0": "A", "P1": "A", "N2": "Y", "P2": "Y"}

# Device order, left to right:
#   pMOS  VSS |P2| xp   .   Y |P1| xp |P0| VDD
#   nMOS  VSS |N0| xn |N1| Y   .   xn |N2| VDD
# P2 takes VSS down the left side and N2 takes VDD up the right side, so the
# two feedback paths never cross. xn runs under the nMOS row and xp over the
# pMOS row. A crosses the Y wire in GatPoly, from the N1 contact to the P1 one.

SPACE = row.METAL1_SPACE
WIRE = row.METAL1_WIDTH


def devices(cell):
    return [cell.device(name) for name in ("N0", "N1", "N2", "P0", "P1", "P2")]


def half_left(device):
    return device.gate.xc - device.activ.x0


def pad_half(device):
    return device.gate.xc - device.pad.x0


def place(cell, origin):
    n0, n1, n2, p0, p1, p2 = devices(cell)

    # N0 and N1 hang from the line that leaves one Metal1 space between their
    # gate contacts and those of P0 and P1, whatever the widths.
    pad_line = row.PMOS_FLOOR - max(p0.pad_reach, p1.pad_reach) - SPACE - max(n0.pad_reach, n1.pad_reach)
    nmos_top = min(row.NMOS_CEILING, pad_line)

    # rows
    strip(cell, ["N0", "N1"], origin, top=nmos_top)
    y_left = n1.pad.x1 + SPACE
    strip(cell, ["P1", "P0"], y_left + WIRE + SPACE + pad_half(p1), bottom=row.PMOS_FLOOR)
    p2.place(origin, top=row.PMOS_CEILING)
    n2_x = max(n1.activ.x1 + row.ACTIV_SPACE + half_left(n2), y_left + WIRE + SPACE + n2.gate.xc - n2.left.x0)
    n2.place(n2_x, bottom=row.NMOS_FLOOR)

    vss_right = min(n0.pad.x0, p2.pad.x0) - SPACE
    vdd_left = max(p0.pad.x1, n2.pad.x1) + SPACE
    return {
        "y": (y_left, y_left + WIRE),
        "vss": (vss_right - WIRE, vss_right),
        "vdd": (vdd_left, vdd_left + WIRE),
    }


def bridge(cell):
    """GatPoly from the N1 gate contact up to a strip along the foot of the P1 one."""
    n1, p1 = cell.device("N1"), cell.device("P1")
    strip = Rect(n1.pad_poly.x0, p1.pad_poly.y0, p1.pad_poly.x1, p1.pad_poly.y0 + row.POLY_WIDTH)
    riser = Rect(n1.pad_poly.x0, n1.pad_poly.y0, n1.pad_poly.x1, strip.y1)
    return [riser, strip]


def check(cell, columns):
    n0, n1, n2, p0, p1, p2 = devices(cell)
    where = cell.plan_path

    if n0.activ.y0 < row.NMOS_FLOOR - 1e-9:
        raise LayoutError(f"{where}: N0 (w {n0.w:g} um) does not fit under the gate contacts of P0 and P1")
    if n1.right.y0 - row.LOW_CHANNEL[1] < SPACE - 1e-9:
        raise LayoutError(f"{where}: N1 (w {n1.w:g} um) reaches down into the xn wire under it")
    if row.HIGH_CHANNEL[0] - p1.left.y1 < SPACE - 1e-9:
        raise LayoutError(f"{where}: P1 (w {p1.w:g} um) reaches up into the xp wire over it")
    if p2.pad.y0 - SPACE - n0.pad.y0 < row.PIN_LENGTH - 1e-9:
        raise LayoutError(f"{where}: P2 (w {p2.w:g} um) leaves no room for pin A under its gate contact")
    if p2.activ.x1 + row.ACTIV_SPACE > p1.activ.x0 + 1e-9:
        raise LayoutError(f"{where}: P2 and P1 diffusions are closer than {row.ACTIV_SPACE} um")

    # gate contacts of A and Y, and the A bridge
    polys = {name: [cell.device(name).pad_poly] for name in GATE_NETS}
    polys["bridge"] = bridge(cell)
    nets = dict(GATE_NETS, bridge="A")
    for first in polys:
        for second in polys:
            if nets[first] == "A" and nets[second] == "Y":
                gap = min(a.gap(b) for a in polys[first] for b in polys[second])
                if gap < row.POLY_SPACE - 1e-9:
                    raise LayoutError(f"{where}: GatPoly of {first} and {second} is {gap:g} um apart; "
                                      f"the widths do not fit this arrangement")
                pads = cell.device(second).pad
                if first in GATES and cell.device(first).pad.gap(pads) < SPACE - 1e-9:
                    raise LayoutError(f"{where}: gate contacts of {first} and {second} are closer than {SPACE} um")

    y0, y1 = columns["y"]
    if n1.right.x1 < y0 or p1.left.x0 > y1:
        raise LayoutError(f"{where}: the Y wire misses a Y contact")
    if n0.left.x0 > columns["vss"][1] or p2.left.x0 > columns["vss"][1] or p0.right.x1 < columns["vdd"][0]:
        raise LayoutError(f"{where}: a supply wire misses its contact")


def extent(cell, columns):
    # The supply columns merge with contact Metal1 into pieces wider than 0.3 um, which need the
    # wide-metal margin from the sides.
    margin = row.METAL1_RAIL_SPACE / 2
    left = min([device.activ.x0 - row.ACTIV_SPACE / 2 for device in devices(cell)] + [columns["vss"][0] - margin])
    right = max([device.activ.x1 + row.ACTIV_SPACE / 2 for device in devices(cell)] + [columns["vdd"][1] + margin])
    return left, right


def draw(cell):
    # Place once at x = 0, then shift so that the Y wire covers a routing
    # track, as near its centre line as the cell's sides allow.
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
        centred = track - (y0 + y1) / 2
        low, high = max(track - y1, lowest), min(track - y0, highest)
        if low <= high + 1e-9:
            origin = min(max(centred, low), high)
            choices.append((abs(origin - centred), abs(origin - middle), origin))
    if not choices:
        raise LayoutError(f"{cell.plan_path}: no placement puts the Y wire on a track")
    origin = row.snap(min(choices)[2])
    columns = place(cell, origin)
    check(cell, columns)

    n0, n1, n2, p0, p1, p2 = devices(cell)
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
    for rect in bridge(cell):
        cell.poly(rect.x0, rect.y0, rect.x1, rect.y1)

    a_track = track_within(n0.pad.x0, n1.pad.x1)
    if a_track is None:
        raise LayoutError(f"{cell.plan_path}: no track for pin A between x {n0.pad.x0:g} and {n1.pad.x1:g}")
    a_top = p2.pad.y0 - SPACE
    cell.pin("A", a_track - WIRE / 2, n0.pad.y0, a_track + WIRE / 2, a_top)
