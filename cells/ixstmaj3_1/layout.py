from ixlib.layout import LayoutError
from ixlib.layout import template as row
from ixlib.layout.parts import (
    Channel, bar, column, columns, diffusion_pitch, fill, jog, least_height, on_track, rail, riser, shift_to_track,
)

WIDTH = 19 * row.SITE

# Every gate is drawn by the plan: straight columns, the feedback pair's jog and two bars.
GATES = {name: "none" for name in (
    "N0A1", "N0B1", "N0C", "N0A2", "N0B2", "N1A1", "N1B1", "N1C", "N1A2", "N1B2", "NF", "NO",
    "P0A1", "P0B1", "P0C", "P0A2", "P0B2", "P1A1", "P1B1", "P1C", "P1A2", "P1B2", "PF", "PO",
)}

# Gates left to right, with the diffusion nets between them (~ a diffusion under a wall,
# . a break in the diffusion, | the riser column of the A and B bars):
#   pMOS  VSS PF z ~~~~~~ z B pab0 A VDD C pc0 B z A pc0 . pc1 C z A pab1 B yn B pc1 A yn | VDD yn Y
#   nMOS           VDD NF x B nab0 A VSS C nc0 B x A nc0 . nc1 C x A nab1 B yn B nc1 A yn | VSS yn Y
# The first group of five is the rail copy and the second the output copy. The VDD wall
# of NF crosses PF's z diffusion, and PF takes VSS down the left side, so neither supply
# wall crosses a signal wire.
# nc and pc run under the nMOS row and over the pMOS row. The middle channel holds, from
# the bottom, x, C, the yn link to the feedback gates, and z. A is joined on a bar over
# the pMOS row and B on one under the nMOS row; both bars rise into the middle channel
# past the output copy, where their pins stand one over the other.
RAIL_N = ("N0B1", "N0A1", "N0C", "N0B2", "N0A2")
RAIL_P = ("P0B1", "P0A1", "P0C", "P0B2", "P0A2")
OUT_N = ("N1C", "N1A1", "N1B1", "N1B2", "N1A2")
OUT_P = ("P1C", "P1A1", "P1B1", "P1B2", "P1A2")

SPACE = row.METAL1_SPACE
WIRE = row.METAL1_WIDTH
PAD_HALF = row.CONT_SIZE / 2 + row.METAL1_CONT_END  # half the long side of a gate contact's Metal1
PAD_POLY = row.CONT_SIZE / 2 + row.CONT_POLY_ENCLOSURE
TRACK_MARGIN = 0.02                                 # a pin covers its track by at least this
PIN_TALL = least_height(WIRE)                       # a pin one wire wide needs this height for its area
STEPS = int(round(row.SITE / row.GRID))


def edges(cell):
    """Activ bottom of the nMOS copies and top of the pMOS ones, clear of the wires under and over them."""
    lowest, highest = [], []
    for name in RAIL_N + OUT_N + ("NF",):
        device = cell.device(name).place(0.0, bottom=row.NMOS_FLOOR)
        lowest.append(min(device.left.y0, device.right.y0))
    for name in RAIL_P + OUT_P + ("PF",):
        device = cell.device(name).place(0.0, top=row.PMOS_CEILING)
        highest.append(max(device.left.y1, device.right.y1))
    lift = max(row.LOW_CHANNEL[1] + SPACE - min(lowest), 0.0)
    drop = max(max(highest) - (row.HIGH_CHANNEL[0] - SPACE), 0.0)
    return row.snap(row.NMOS_FLOOR + lift), row.snap(row.PMOS_CEILING - drop)


def layout(cell, origin):
    """Place every device with the first rail-copy gate at x = origin and return the wiring plan."""
    where = cell.plan_path
    bottom, top = edges(cell)

    # NETWORK COPIES
    # nab0 and pab0 carry no wire, so the gates on them close up to a GatPoly space.
    for first, second in (("N0B1", "N0A1"), ("P0B1", "P0A1")):
        cell.device(first).bare("right", narrow=True)
        cell.device(second).bare("left", narrow=True)
    n, p = columns(cell, RAIL_N, RAIL_P, origin, bottom=bottom, top=top)
    n_out, p_out = columns(cell, OUT_N, OUT_P, 0.0, bottom=bottom, top=top)
    start = max(
        n[-1].activ.x1 + row.ACTIV_SPACE - n_out[0].activ.x0,
        p[-1].activ.x1 + row.ACTIV_SPACE - p_out[0].activ.x0,
        n[-1].right.x1 + SPACE - n_out[0].left.x0,
        p[-1].right.x1 + SPACE - p_out[0].left.x0,
    )
    n_out, p_out = columns(cell, OUT_N, OUT_P, row.snap(start), bottom=bottom, top=top)

    # FEEDBACK PAIR
    # NF shares x with the rail copy. Its gate contact sits right of its VDD wall and a
    # GatPoly space left of the first rail-copy column, which sets NF's pitch.
    nf, pf = cell.device("NF"), cell.device("PF")
    nf.place(0.0, bottom=bottom)
    wall_right = nf.left.x1 - nf.gate.xc
    clear = n[0].gate.x0 - row.POLY_SPACE - PAD_POLY - (wall_right + SPACE + PAD_HALF)
    nf.place(n[0].gate.xc, bottom=bottom)
    pitch = max(diffusion_pitch(nf, n[0]), n[0].gate.xc - clear)
    nf.place(row.snap(n[0].gate.xc - pitch), bottom=bottom)
    feedback_x = row.snap(nf.left.x1 + SPACE + PAD_HALF)
    if p[0].left.x0 - nf.left.x1 < SPACE - 1e-9:
        raise LayoutError(f"{where}: the VDD wall of NF is closer than {SPACE} um to the z contact of P0B1")

    # PF takes the column left of NF whose VSS contact clears the VDD wall.
    pf.place(0.0, top=top)
    pf.place(row.snap(nf.left.x0 - SPACE - (pf.left.x1 - pf.gate.xc)), top=top)
    if pf.activ.x1 > p[0].activ.x0 + 1e-9 or diffusion_pitch(pf, p[0]) > p[0].gate.xc - pf.gate.xc + 1e-9:
        raise LayoutError(f"{where}: PF does not fit left of the rail copy")

    # TRACKS
    floor = max(max(device.left.y1, device.right.y1) for device in n + n_out)
    ceiling = min(min(device.left.y0, device.right.y0) for device in p + p_out)
    try:
        x_track, c_track, yn_track, z_track = Channel(floor, ceiling).stack(WIRE, WIRE, WIRE, WIRE)
    except LayoutError as error:
        raise LayoutError(f"{where}: {error}; narrow the network copies") from None
    # The feedback gate contact sits at the height of the C track, which starts further right.
    feedback_y = row.snap((c_track[0] + c_track[1]) / 2)
    bridge = min(pf.activ.y0, p[0].activ.y0)
    if feedback_y + row.POLY_WIDTH / 2 > pf.poly.y0 + 1e-9 or feedback_y + PAD_POLY + row.POLY_ACTIV_SPACE > bridge + 1e-9:
        raise LayoutError(f"{where}: PF (w {pf.w:g} um) reaches down into the feedback gate contact; narrow PF")
    if feedback_y - row.POLY_WIDTH / 2 < nf.poly.y1 - 1e-9:
        raise LayoutError(f"{where}: NF (w {nf.w:g} um) reaches up into the feedback gate contact; narrow NF")

    # C PIN
    # Between the x and yn contacts of the output copy, over the bare nab1 diffusion, the
    # pin runs down from the C track across the x track's height.
    c_pin = (n_out[0].right.x1 + SPACE, n_out[2].right.x0 - SPACE)
    if c_pin[1] - c_pin[0] < least_height(c_track[1] - x_track[0]) - 1e-9 or not on_track(*c_pin, TRACK_MARGIN):
        c_pin = None

    # A AND B PINS
    # A riser from each bar meets the middle channel past the output copy, A's from the
    # top and B's from the bottom, one over the other on a routing track.
    wall = n_out[-1].right
    riser_x = max(
        wall.x1 + SPACE + WIRE / 2,
        max(n_out[-1].activ.x1, p_out[-1].activ.x1) + row.CONT_POLY_ACTIV_SPACE + row.CONT_SIZE / 2,
    )
    riser_x = row.snap(riser_x + shift_to_track(riser_x - WIRE / 2, riser_x + WIRE / 2, TRACK_MARGIN))

    # OUTPUT INVERTER
    # The gate contact sits left of the gate, so the Y wire runs straight over the drain contacts.
    no, po = cell.device("NO"), cell.device("PO")
    no.place(0.0, bottom=row.NMOS_FLOOR)
    po.place(0.0, top=row.PMOS_CEILING)
    inverter_x = max(
        riser_x + WIRE / 2 + SPACE - min(no.left.x0, po.left.x0),
        riser_x + row.CONT_SIZE / 2 + row.CONT_POLY_ACTIV_SPACE - min(no.activ.x0, po.activ.x0),
    )
    no.place(inverter_x, bottom=row.NMOS_FLOOR)
    po.place(inverter_x, top=row.PMOS_CEILING)
    y_wire = (min(no.right.x0, po.right.x0), max(no.right.x1, po.right.x1))
    inverter_x = row.snap(inverter_x + shift_to_track(*y_wire, TRACK_MARGIN))
    no.place(inverter_x, bottom=row.NMOS_FLOOR)
    po.place(inverter_x, top=row.PMOS_CEILING)
    y_wire = (min(no.right.x0, po.right.x0), max(no.right.x1, po.right.x1))
    inverter_gate_x = row.snap(y_wire[0] - SPACE - PAD_HALF)
    if inverter_gate_x + PAD_POLY < no.gate.x0 - 1e-9:
        raise LayoutError(f"{where}: the output inverter's gate contact misses its gate")

    return {
        "n": n, "p": p, "n_out": n_out, "p_out": p_out,
        "x": x_track, "c": c_track, "yn": yn_track, "z": z_track,
        "feedback": (feedback_x, feedback_y), "c_pin": c_pin,
        "riser": riser_x, "y": y_wire, "inverter_gate": inverter_gate_x,
    }


def extent(cell, plan):
    pf, nf = cell.device("PF"), cell.device("NF")
    no, po = cell.device("NO"), cell.device("PO")
    left = min(pf.activ.x0 - row.ACTIV_SPACE / 2, nf.activ.x0 - row.ACTIV_SPACE / 2, pf.left.x0 - row.EDGE_MARGIN)
    right = max(no.activ.x1 + row.ACTIV_SPACE / 2, po.activ.x1 + row.ACTIV_SPACE / 2, plan["y"][1] + row.EDGE_MARGIN)
    return left, right


def choose(cell):
    """Least origin that puts pin C on a track; the layout puts A, B and Y on theirs."""
    plan = layout(cell, 0.0)
    start = row.snap(-extent(cell, plan)[0])
    for step in range(STEPS):
        plan = layout(cell, row.snap(start + step * row.GRID))
        if plan["c_pin"] is not None:
            return plan
    raise LayoutError(f"{cell.plan_path}: no placement puts pin C on a track")


def levels(cell, plan):
    """Heights of the output inverter's gate contact, and of the B and A contacts under and over it."""
    no, po = cell.device("NO"), cell.device("PO")
    where = cell.plan_path
    low = max(no.activ.y1 + row.CONT_POLY_ACTIV_SPACE + row.CONT_SIZE / 2, no.left.y1 + SPACE + WIRE / 2)
    high = min(po.activ.y0 - row.CONT_POLY_ACTIV_SPACE - row.CONT_SIZE / 2, po.left.y0 - SPACE - WIRE / 2)
    if high < low - 1e-9:
        raise LayoutError(f"{where}: NO (w {no.w:g} um) and PO (w {po.w:g} um) leave no room for their "
                          f"gate contact; narrow NO or PO")

    # The B pin hangs under its contact and the A pin stands over its own.
    apart = row.snap(WIRE / 2 + SPACE + PAD_HALF)
    low = max(low, row.LOW_CHANNEL[0] + PIN_TALL - PAD_HALF + apart)
    high = min(high, row.HIGH_CHANNEL[1] - PIN_TALL + PAD_HALF - apart)
    if high < low - 1e-9:
        raise LayoutError(f"{where}: no room for pins A and B over and under the output inverter's gate wire")
    gate_y = row.snap((low + high) / 2)
    return gate_y, row.snap(gate_y - apart), row.snap(gate_y + apart)


def draw(cell):
    plan = choose(cell)
    where = cell.plan_path
    n, p, n_out, p_out = plan["n"], plan["p"], plan["n_out"], plan["p_out"]
    nf, pf, no, po = (cell.device(name) for name in ("NF", "PF", "NO", "PO"))
    left, right = extent(cell, plan)
    if left < -1e-9 or right > cell.width + 1e-9:
        raise LayoutError(f"{where}: needs {right - left:g} um, the cell is {cell.width:g} um wide")

    # DIFFUSIONS
    for row_devices in (n, p, n_out, p_out):
        for before, after in zip(row_devices, row_devices[1:]):
            fill(cell, before, after)
    fill(cell, nf, n[0])
    fill(cell, pf, p[0])
    pf.bare("right")
    for first, second in ((n_out[1], n_out[2]), (p_out[1], p_out[2])):
        first.bare("right")
        second.bare("left")

    # GATE POLY
    for lower, upper in list(zip(n + n_out, p + p_out)) + [(no, po)]:
        column(cell, lower, upper)
    feedback_x, feedback_y = plan["feedback"]
    jog(cell, nf, pf, row.snap(feedback_y - row.POLY_WIDTH / 2))
    riser_x = plan["riser"]
    bar(cell, "low", ["N0B1", "N0B2", "N1B1", "N1B2"], x1=riser_x + row.POLY_WIDTH / 2, reach=True)
    bar(cell, "high", ["P0A1", "P0A2", "P1A1", "P1A2"], x1=riser_x + row.POLY_WIDTH / 2, reach=True)

    # SUPPLIES
    rail(cell, n[1].right, "VSS")
    rail(cell, p[1].right, "VDD")
    rail(cell, no.left, "VSS")
    rail(cell, po.left, "VDD")
    rail(cell, pf.left, "VSS")
    rail(cell, nf.left, "VDD")

    # NC AND PC UNDER AND OVER THE ROWS
    low0, low1 = row.LOW_CHANNEL
    high0, high1 = row.HIGH_CHANNEL
    for first, second in ((n[2].right, n[4].right), (n_out[0].left, n_out[3].right)):
        for contact in (first, second):
            cell.metal(contact.x0, low0, contact.x1, contact.y1)
        cell.metal(first.x0, low0, second.x1, low1)
    for first, second in ((p[2].right, p[4].right), (p_out[0].left, p_out[3].right)):
        for contact in (first, second):
            cell.metal(contact.x0, contact.y0, contact.x1, high1)
        cell.metal(first.x0, high0, second.x1, high1)

    # X AND Z
    x0, x1 = plan["x"]
    shared = (min(nf.right.x0, n[0].left.x0), max(nf.right.x1, n[0].left.x1))
    for contact in (n[0].left, n[3].right, n_out[0].right):
        cell.metal(contact.x0, contact.y0, contact.x1, x1)
    cell.metal(shared[0], min(nf.right.y0, n[0].left.y0), shared[1], x1)
    cell.metal(shared[0], x0, n_out[0].right.x1, x1)
    z0, z1 = plan["z"]
    for contact in (p[0].left, p[3].right, p_out[0].right):
        cell.metal(contact.x0, z0, contact.x1, contact.y1)
    cell.metal(p[0].left.x0, z0, p_out[0].right.x1, z1)

    # YN
    # Both yn contact pairs join on the bottom and top tracks, and the last pair is one wall.
    wall_n, wall_p = n_out[4].right, p_out[4].right
    for contact in (n_out[2].right, wall_n):
        cell.metal(contact.x0, contact.y0, contact.x1, x1)
    for contact in (p_out[2].right, wall_p):
        cell.metal(contact.x0, z0, contact.x1, contact.y1)
    cell.metal(n_out[2].right.x0, x0, wall_n.x1, x1)
    cell.metal(p_out[2].right.x0, z0, wall_p.x1, z1)
    cell.metal(wall_n.x0, wall_n.y0, wall_n.x1, wall_p.y1)

    # feedback gates on the yn link
    yn0, yn1 = plan["yn"]
    pad = cell.gate_contact(feedback_x, feedback_y)
    cell.metal(pad.x0, pad.y0, pad.x1, yn1)
    cell.metal(pad.x0, yn0, wall_n.x1, yn1)

    # output inverter
    gate_y, b_y, a_y = levels(cell, plan)
    pad = cell.gate_contact(plan["inverter_gate"], gate_y)
    cell.metal(wall_n.x0, pad.y0, pad.x1, pad.y1)
    y0, y1 = plan["y"]
    cell.metal(y0, no.right.y0, y1, po.right.y1)
    cell.pin("Y", y0, no.right.y0, y1, po.right.y1)

    # INPUTS
    # C: both gates on the C track, pin down across the x track's height
    c0, c1 = plan["c"]
    c_y = row.snap((c0 + c1) / 2)
    pin0, pin1 = plan["c_pin"]
    c_rail = cell.gate_contact(n[2].gate.xc, c_y)
    cell.gate_contact(n_out[0].gate.xc, c_y)
    cell.metal(c_rail.x0, c0, pin1, c1)
    cell.pin("C", pin0, x0, pin1, c1)

    # B under the inverter's gate wire and A over it, on the risers of their bars
    riser(cell, riser_x, "low", b_y, upright=True)
    riser(cell, riser_x, "high", a_y, upright=True)
    cell.pin("B", riser_x - WIRE / 2, b_y + PAD_HALF - PIN_TALL, riser_x + WIRE / 2, b_y + PAD_HALF)
    cell.pin("A", riser_x - WIRE / 2, a_y - PAD_HALF, riser_x + WIRE / 2, a_y - PAD_HALF + PIN_TALL)
