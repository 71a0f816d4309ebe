from ixlib.layout import LayoutError
from ixlib.layout import template as row
from ixlib.layout.parts import Channel, column, least_height, on_track, rail, strip

WIDTH = 10 * row.SITE

# Every gate is one straight GatPoly column from the nMOS to the pMOS row, so the
# devices are drawn without contacts and the plan places its own.
GATES = {name: "none" for name in (
    "NC", "NA1", "NB1", "NB2", "NA2", "NO",
    "PC", "PA1", "PB1", "PB2", "PA2", "PO",
)}

# Columns, left to right, the pMOS row being the mirror of the nMOS one:
#   nMOS  nc |C| VSS |A| nab |B| yn |B| nc |A| yn   jog   VSS |yn| Y
#   pMOS  pc |C| VDD |A| pab |B| yn |B| pc |A| yn   jog   VDD |yn| Y
# yn runs under the nMOS row and over the pMOS row, and the jog at the right joins
# the two. nc and pc take the lowest and highest tracks of the middle channel,
# and the inputs use the band between them: A on one track, B from a GatPoly
# bridge over the yn column, C at the left end.
NMOS = ("NC", "NA1", "NB1", "NB2", "NA2")
PMOS = ("PC", "PA1", "PB1", "PB2", "PA2")

SPACE = row.METAL1_SPACE
WIRE = row.METAL1_WIDTH
PAD_HALF = row.CONT_SIZE / 2 + row.METAL1_CONT_END  # half width of a gate contact's Metal1
TRACK_MARGIN = 0.02                                 # a pin covers its track by at least this


def layout(cell, origin, inverter_shift):
    """Place every device with the C gate at x = origin and return the wiring plan."""
    n = strip(cell, NMOS, origin, bottom=row.NMOS_FLOOR)
    p = strip(cell, PMOS, origin, top=row.PMOS_CEILING)
    where = cell.plan_path

    # Lift the nMOS row off the yn wire under it and drop the pMOS row under the one over it.
    lift = row.LOW_CHANNEL[1] + SPACE - min(device.left.y0 for device in n)
    drop = max(device.left.y1 for device in p) - (row.HIGH_CHANNEL[0] - SPACE)
    n = strip(cell, NMOS, origin, bottom=row.NMOS_FLOOR + max(lift, 0.0))
    p = strip(cell, PMOS, origin, top=row.PMOS_CEILING - max(drop, 0.0))
    for a, b in zip(n, p):
        if abs(a.gate.xc - b.gate.xc) > 1e-9:
            raise LayoutError(f"{where}: {a.name} and {b.name} do not share a gate column")

    # TRACKS
    channel = Channel(max(device.left.y1 for device in n), min(device.left.y0 for device in p))
    try:
        nc_track, band, a_track, pc_track = channel.stack(WIRE, row.PIN_LENGTH, WIRE, WIRE)
    except LayoutError as error:
        raise LayoutError(f"{where}: {error}; narrow the mirror devices") from None

    # OUTPUT INVERTER
    jog_x = max(n[-1].right.x1, p[-1].gate.xc + PAD_HALF + SPACE)
    jog = (jog_x, jog_x + WIRE)
    no, po = cell.device("NO"), cell.device("PO")
    no.place(0.0, bottom=row.NMOS_FLOOR)
    inverter_x = max(jog[1] + SPACE - no.left.x0, n[-1].activ.x1 + row.ACTIV_SPACE - no.activ.x0)
    inverter_x = row.snap(inverter_x + inverter_shift)
    no.place(inverter_x, bottom=row.NMOS_FLOOR)
    po.place(inverter_x, top=row.PMOS_CEILING)
    y_x0 = max(inverter_x + PAD_HALF + SPACE, no.right.x0)
    y_wire = (y_x0, y_x0 + WIRE)

    return {
        "n": n, "p": p, "nc": nc_track, "band": band, "a": a_track, "pc": pc_track,
        "jog": jog, "y": y_wire,
    }


def pins(plan):
    n = plan["n"]
    c_gate, a_gate = n[0].gate.xc, n[4].gate.xc
    b_left, b_right = n[2].gate.xc - PAD_HALF, n[3].gate.xc + PAD_HALF
    return {
        "C": (c_gate - PAD_HALF, c_gate + PAD_HALF),
        "B": (b_left, b_right),
        "A": (b_right + SPACE, a_gate + PAD_HALF),
        "Y": plan["y"],
    }


def choose(cell):
    """Least origin and inverter shift that put every pin on a track."""
    steps = int(round(row.SITE / row.GRID))
    for step in range(steps * 3):
        origin = row.snap(step * row.GRID)
        plan = layout(cell, origin, 0.0)
        if cell_left(plan) < -1e-9:
            continue
        spans = pins(plan)
        if not all(on_track(*spans[net], TRACK_MARGIN) for net in ("A", "B", "C")):
            continue
        for shift_step in range(steps):
            shift = row.snap(shift_step * row.GRID)
            plan = layout(cell, origin, shift)
            if on_track(*pins(plan)["Y"], TRACK_MARGIN):
                return plan
    raise LayoutError(f"{cell.plan_path}: no placement puts pins A, B, C and Y on tracks")


def cell_left(plan):
    n, p = plan["n"], plan["p"]
    return min(n[0].activ.x0, p[0].activ.x0) - row.ACTIV_SPACE / 2


def draw(cell):
    plan = choose(cell)
    n, p = plan["n"], plan["p"]
    no, po = cell.device("NO"), cell.device("PO")
    right = max(no.activ.x1 + row.ACTIV_SPACE / 2, plan["y"][1] + row.EDGE_MARGIN)
    if right > cell.width + 1e-9:
        raise LayoutError(f"{cell.plan_path}: needs {right:g} um, the cell is {cell.width:g} um wide")

    # gate columns
    for bottom, top in list(zip(n, p)) + [(no, po)]:
        column(cell, bottom, top)

    # VSS and VDD
    rail(cell, n[0].right, "VSS")
    rail(cell, p[0].right, "VDD")
    rail(cell, no.left, "VSS")
    rail(cell, po.left, "VDD")

    # nab and pab have no wire, so their contact Metal1 is grown to the least area
    for contact, sense in ((n[1].right, -1), (p[1].right, 1)):
        height = least_height(contact.width)
        if contact.height < height:
            if sense < 0:
                cell.metal(contact.x0, contact.y1 - height, contact.x1, contact.y1)
            else:
                cell.metal(contact.x0, contact.y0, contact.x1, contact.y0 + height)

    # nc and pc on the outer tracks of the middle channel
    nc0, nc1 = plan["nc"]
    for contact in (n[0].left, n[3].right):
        cell.metal(contact.x0, contact.y0, contact.x1, nc1)
    cell.metal(n[0].left.x0, nc0, n[3].right.x1, nc1)
    pc0, pc1 = plan["pc"]
    for contact in (p[0].left, p[3].right):
        cell.metal(contact.x0, pc0, contact.x1, contact.y1)
    cell.metal(p[0].left.x0, pc0, p[3].right.x1, pc1)

    # yn under the nMOS row, over the pMOS row, and up the jog
    low0, low1 = row.LOW_CHANNEL
    high0, high1 = row.HIGH_CHANNEL
    jog0, jog1 = plan["jog"]
    for contact in (n[2].right, n[4].right):
        cell.metal(contact.x0, low0, contact.x1, contact.y1)
    for contact in (p[2].right, p[4].right):
        cell.metal(contact.x0, contact.y0, contact.x1, high1)
    cell.metal(n[2].right.x0, low0, jog1, low1)
    cell.metal(p[2].right.x0, high0, jog1, high1)
    cell.metal(jog0, low0, jog1, high1)

    # output inverter: gate from the jog, Y up the right side
    band0, band1 = plan["band"]
    gate_y = row.snap((band0 + band1) / 2)
    contact = cell.gate_contact(no.gate.xc, gate_y)
    cell.metal(jog0, contact.y0, contact.x1, contact.y1)
    y0, y1 = plan["y"]
    cell.metal(no.right.x0, no.right.y0, y1, no.right.y1)
    cell.metal(po.right.x0, po.right.y0, y1, po.right.y1)
    cell.metal(y0, no.right.y0, y1, po.right.y1)
    cell.pin("Y", y0, no.right.y0, y1, po.right.y1)

    spans = pins(plan)

    # C at the left end, over the whole band and the A track
    c_x = n[0].gate.xc
    a0, a1 = plan["a"]
    cell.gate_contact(c_x, gate_y)
    cell.pin("C", spans["C"][0], band0, spans["C"][1], a1)

    # B: GatPoly bridge over the yn column, contact and pin in the band
    b2, b3 = n[2], n[3]
    reach = row.CONT_SIZE / 2 + row.CONT_POLY_ENCLOSURE
    cell.poly(b2.gate.x0, gate_y - reach, b3.gate.x1, gate_y + reach)
    cell.gate_contact(b2.right.xc, gate_y)
    cell.pin("B", spans["B"][0], band0, spans["B"][1], band1)

    # A on its track, pin down into the band at the right
    a_y = row.snap((a0 + a1) / 2)
    cell.gate_contact(n[1].gate.xc, a_y)
    cell.gate_contact(n[4].gate.xc, a_y)
    cell.metal(n[1].gate.xc - PAD_HALF, a0, n[4].gate.xc + PAD_HALF, a1)
    cell.pin("A", spans["A"][0], band0, spans["A"][1], a1)
