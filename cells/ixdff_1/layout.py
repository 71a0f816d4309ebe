from ixlib.layout import LayoutError
from ixlib.layout import template as row
from ixlib.layout.parts import (
    Channel, bar, beside, clear_of_bar, column, gate_contact, jog, least_height, on_track, rail, riser, slot, strip, wall,
)

WIDTH = 20 * row.SITE

# Every gate contact is drawn by the plan, on straight columns, jogs or bars.
GATES = {name: "none" for name in (
    "NC1", "NC2", "ND", "NT1", "NF2", "NF1", "NM", "NT2", "NG2", "NG1", "NS", "NQ",
    "PC1", "PC2", "PD", "PT1", "PF2", "PF1", "PM", "PT2", "PG2", "PG1", "PS", "PQ",
)}

# A TMR cell joins three of these on horizontal Metal1 in the middle channel.
CORRIDORS = {"CLK": "left", "D": "left", "Q": "right"}

# Gates left to right, with the diffusion nets between them (| a gap):
#   nMOS  VSS CLK clkn | VSS clkn clkp | riser | VSS D db clkn m clkp nf mb VSS m mb clkp s clkn ng sb VSS s sb | VSS sb Q
#   pMOS  VDD CLK clkn | VDD clkn clkp | riser | VDD D db clkp m clkn pf mb VDD m mb clkn s clkp pg sb VDD s sb | VDD sb Q
# No Metal1 wire crosses a latch. The clocks reach TG1 and TG2 on GatPoly bars under
# the nMOS row and over the pMOS row, and a gate under a bar that it must not join is
# raised or lowered off it. In each crossed pair (TG1 with the master feedback, TG2
# with the slave feedback) one clock crosses in a GatPoly jog and the other in a Metal1
# link. The link parts the pair's middle diffusion (m or s), so its nMOS side leaves
# under the link, its pMOS side over it, and a wall in the next slot joins the two.
# db, mb, sb and Q are joined by walls as well.
NMOS = ("ND", "NT1", "NF2", "NF1", "NM", "NT2", "NG2", "NG1", "NS")
PMOS = ("PD", "PT1", "PF2", "PF1", "PM", "PT2", "PG2", "PG1", "PS")
RAISED = ("ND", "NF1", "NM")
LOWERED = ("PD", "PF1", "PM")
SPLIT = ("NT1", "NF2", "NT2", "NG2")                 # columns of the crossed pairs
WALLED = (("ND", "NT1"), ("NF2", "NF1"), ("NM", "NT2"), ("NG2", "NG1"))

SPACE = row.METAL1_SPACE
WIRE = row.METAL1_WIDTH
PAD_HALF = row.CONT_SIZE / 2 + row.METAL1_CONT_END  # half width of a gate contact's Metal1
PAD_POLY = row.CONT_SIZE / 2 + row.CONT_POLY_ENCLOSURE
TRACK_MARGIN = 0.02                                 # a pin covers its track by at least this
WALL_PITCH = row.snap(2 * (PAD_HALF + SPACE + WIRE / 2))  # room for a wall between two gate contacts
SIDE_MARGIN = row.METAL1_RAIL_SPACE - row.EDGE_MARGIN     # a long wire clears a neighbour's wide Metal1 (M1.e)


def levels(cell):
    """Metal1 tracks of the middle channel, and the heights of the crossed pairs."""
    nc2, pc2 = cell.device("NC2"), cell.device("PC2")
    try:
        tracks = Channel(nc2.left.y1, pc2.left.y0).stack(*[WIRE] * 5)
    except LayoutError as error:
        raise LayoutError(f"{cell.plan_path}: {error}; the plan needs five tracks") from None

    # A sixth track sits 0.01 um short of a Metal1 space under the pMOS contacts, so it
    # runs only beside contacts of its own net.
    tracks.append((row.snap(tracks[-1][1] + SPACE), row.snap(tracks[-1][1] + SPACE + WIRE)))
    centre = [row.snap((y0 + y1) / 2) for y0, y1 in tracks]

    # crossed pair: nMOS contact on track 1, jog a GatPoly space over its pad, pMOS
    # contact a GatPoly space over the jog, and the pMOS stub a Metal1 space over that
    jog_y = row.snap(centre[1] + PAD_POLY + row.POLY_SPACE)
    high = row.snap(jog_y + row.POLY_WIDTH + row.POLY_SPACE + PAD_POLY)
    stub = row.snap(high + row.CONT_SIZE / 2 + SPACE)
    return {"tracks": tracks, "centre": centre, "jog": jog_y, "high": high, "stub": (stub, stub + WIRE)}


def place(cell, x0):
    n_bottom = {name: clear_of_bar(cell.device(name), "low") if name in RAISED else row.NMOS_FLOOR for name in NMOS}
    p_top = {name: clear_of_bar(cell.device(name), "high") if name in LOWERED else row.PMOS_CEILING for name in PMOS}
    nd = cell.device("ND")
    pitch_n = {pair: WALL_PITCH for pair in WALLED}
    pitch_p = {("P" + a[1:], "P" + b[1:]): WALL_PITCH for a, b in WALLED}

    # clock inverters, each on its own diffusion
    nc1, pc1 = strip(cell, ["NC1"], x0, bottom=row.NMOS_FLOOR)[0], strip(cell, ["PC1"], x0, top=row.PMOS_CEILING)[0]
    x_c2 = row.snap(nc1.activ.x1 + row.ACTIV_SPACE + nc1.gate.xc - nc1.activ.x0)
    nc2, pc2 = strip(cell, ["NC2"], x_c2, bottom=row.NMOS_FLOOR)[0], strip(cell, ["PC2"], x_c2, top=row.PMOS_CEILING)[0]

    # riser of the clkp bar, then the main strips: its pads clear C2's Activ and its
    # upright contacts clear the D inverter's rail contacts
    y = levels(cell)["centre"]
    rise = min(y[0] - PAD_POLY - nc2.activ.y1, pc2.activ.y0 - y[5] - PAD_POLY)
    x_riser = row.snap(nc2.activ.x1 + PAD_POLY + beside(row.POLY_ACTIV_SPACE, max(rise, 0.0)))
    x_d = row.snap(x_riser + WIRE / 2 + SPACE + nd.gate.xc - nd.left.x0)
    n = strip(cell, NMOS, x_d, bottom=n_bottom, pitch=pitch_n)
    p = strip(cell, PMOS, x_d, top=p_top, pitch=pitch_p)
    for a, b in zip(n, p):
        if abs(a.gate.xc - b.gate.xc) > 1e-9:
            raise LayoutError(f"{cell.plan_path}: {a.name} and {b.name} do not share a gate column")

    # output inverter past the sb wall
    ns = cell.device("NS")
    sb_wall = row.snap(ns.gate.xc + PAD_HALF + SPACE + WIRE / 2)
    nq = cell.device("NQ")
    nq.place(0.0, bottom=row.NMOS_FLOOR)
    x_q = row.snap(sb_wall + WIRE / 2 + SPACE + nq.gate.xc - nq.left.x0)
    x_q = max(x_q, row.snap(ns.activ.x1 + row.ACTIV_SPACE + nq.gate.xc - nq.activ.x0))
    nq.place(x_q, bottom=row.NMOS_FLOOR)
    cell.device("PQ").place(x_q, top=row.PMOS_CEILING)
    q_wall = row.snap(x_q + PAD_HALF + SPACE + WIRE / 2)
    return {"riser": x_riser, "sb_wall": sb_wall, "q_wall": q_wall}


def q_pin(q_wall, wall_span, block_floor):
    """Pin Q: the Q wall where it covers a routing track, else a block from the wall left to one."""
    x0, x1 = q_wall - WIRE / 2, q_wall + WIRE / 2
    if on_track(x0, x1, TRACK_MARGIN):
        return x0, wall_span[0], x1, wall_span[1]
    track = int((x0 + TRACK_MARGIN) / row.SITE) * row.SITE
    return row.snap(track - TRACK_MARGIN), block_floor, x1, row.snap(block_floor + row.PIN_LENGTH)


def choose(cell):
    """Least origin that puts CLK and D on tracks and keeps pin Q inside the cell."""
    steps = int(round(row.SITE / row.GRID))
    start = row.snap(cell.device("NC1").gate.xc - cell.device("NC1").activ.x0 + row.ACTIV_SPACE / 2)
    for step in range(steps):
        x0 = row.snap(start + step * row.GRID)
        spots = place(cell, x0)
        c1, d = cell.device("NC1").gate.xc, cell.device("ND").gate.xc
        if not (on_track(c1 - PAD_HALF, c1 + PAD_HALF, TRACK_MARGIN) and on_track(d - PAD_HALF, d + PAD_HALF, TRACK_MARGIN)):
            continue
        right = max(spots["q_wall"] + WIRE / 2 + SIDE_MARGIN, cell.device("PQ").activ.x1 + row.ACTIV_SPACE / 2)
        if right <= cell.width + 1e-9:
            return spots
    raise LayoutError(f"{cell.plan_path}: no origin puts pins CLK and D on tracks within {cell.width:g} um")


def draw(cell):
    spots = choose(cell)
    lv = levels(cell)
    t = lv["tracks"]
    y = lv["centre"]
    high, jog_y = lv["high"], lv["jog"]
    stub0, stub1 = lv["stub"]
    d = {name: cell.device(name) for name in GATES}

    # STRAIGHT COLUMNS
    for lower, upper in zip(("NC1", "NC2") + NMOS + ("NQ",), ("PC1", "PC2") + PMOS + ("PQ",)):
        if lower not in SPLIT:
            column(cell, d[lower], d[upper])

    # CLOCK BARS
    bar(cell, "low", ["NC2", "NT1"])
    bar(cell, "low", ["NF2", "NT2"])
    bar(cell, "high", ["PT1"], x0=spots["riser"] - row.POLY_WIDTH / 2)
    bar(cell, "high", ["PF2", "PT2"])

    # CROSSED PAIRS
    # TG1 and the master feedback: clkp jogs from NF2 to PT1, clkn links NT1 to PF2
    # in Metal1. TG2 and the slave feedback: clkn jogs from NG2 to PT2, clkp links NT2
    # to PG2.
    for n_link, p_link, n_jog, p_jog in (("NT1", "PF2", "NF2", "PT1"), ("NT2", "PG2", "NG2", "PT2")):
        jog(cell, d[n_jog], d[p_jog], jog_y)
        low = gate_contact(cell, d[n_link], y[1])
        top = gate_contact(cell, d[p_link], high)
        cell.metal(low.x0, low.y0, top.xc + WIRE / 2, low.y1)
        cell.metal(top.xc - WIRE / 2, low.y0, top.xc + WIRE / 2, top.y1)

    # SUPPLIES
    for name in ("NC1", "NC2", "ND", "NM", "NS", "NQ"):
        rail(cell, d[name].left, "VSS")
    for name in ("PC1", "PC2", "PD", "PM", "PS", "PQ"):
        rail(cell, d[name].left, "VDD")

    # INTERNAL NODES OF THE FEEDBACK STACKS
    for left, right in (("NF2", "NF1"), ("PF2", "PF1"), ("NG2", "NG1"), ("PG2", "PG1")):
        d[left].bare("right")
        d[right].bare("left")

    # CLOCK INVERTERS
    # clkn: the nMOS drain climbs beside C2 to its lower contact, the pMOS drain drops to
    # its upper one
    nc1, pc1, nc2, pc2 = d["NC1"], d["PC1"], d["NC2"], d["PC2"]
    cell.gate_contact(nc2.gate.xc, y[1])
    cell.gate_contact(nc2.gate.xc, y[4])
    climb = nc2.left.xc
    cell.metal(nc1.right.x0, nc1.right.y0, nc1.right.x1, t[0][1])
    cell.metal(nc1.right.x0, t[0][0], climb + WIRE / 2, t[0][1])
    cell.metal(climb - WIRE / 2, t[0][0], climb + WIRE / 2, t[1][1])
    cell.metal(climb - WIRE / 2, t[1][0], nc2.gate.xc, t[1][1])
    cell.metal(pc1.right.x0, t[4][0], pc1.right.x1, pc1.right.y1)
    cell.metal(pc1.right.x0, t[4][0], nc2.gate.xc, t[4][1])

    # clkp: both drains to the riser of the clkp bar over TG1
    x_r = spots["riser"]
    low = riser(cell, x_r, "high", y[0], upright=True)
    top = cell.gate_contact(x_r, y[5], upright=True)
    cell.metal(nc2.right.x0, nc2.right.y0, nc2.right.x1, t[0][1])
    cell.metal(nc2.right.x1, low.y0, x_r, low.y1)
    cell.metal(pc2.right.x0, t[5][0], pc2.right.x1, pc2.right.y1)
    cell.metal(pc2.right.x1, top.y0, x_r, top.y1)

    # INPUTS
    clk = cell.gate_contact(nc1.gate.xc, y[1])
    cell.pin("CLK", clk.x0, t[1][0], clk.x1, t[2][1])
    nd = d["ND"]
    din = cell.gate_contact(nd.gate.xc, y[3])
    cell.pin("D", din.x0, din.y0, din.x1, din.y0 + max(row.PIN_LENGTH, least_height(din.width)))

    # WALLS
    # db and mb on their shared diffusions
    for left, right in (("D", "T1"), ("M", "T2")):
        n_left, n_right, p_left, p_right = (d[row_ + name] for row_ in "NP" for name in (left, right))
        low = min(n_left.right.y0, n_right.left.y0)
        wall(cell, slot(n_left, n_right), low, max(p_left.right.y1, p_right.left.y1))

    # m and s: nMOS part under the link, pMOS part over it, wall in the next slot
    for n_side, p_side, left, right, target in (("NT1", "PT1", "NF2", "NF1", "NM"), ("NT2", "PT2", "NG2", "NG1", "NS")):
        x = slot(d[left], d[right])
        n_side, p_side = d[n_side].right, d[p_side].right
        cell.metal(n_side.x0, n_side.y0, n_side.x1, t[0][1])
        cell.metal(n_side.x0, t[0][0], x + WIRE / 2, t[0][1])
        cell.metal(p_side.x0, stub0, p_side.x1, p_side.y1)
        cell.metal(p_side.x0, stub0, x + WIRE / 2, stub1)
        wall(cell, x, t[0][0], stub1)
        cell.gate_contact(d[target].gate.xc, y[2])
        cell.metal(x - WIRE / 2, t[2][0], d[target].gate.xc, t[2][1])

    # mb to the master feedback gate, sb to the slave feedback gate and the output inverter
    mb_wall = slot(d["NM"], d["NT2"])
    cell.gate_contact(d["NF1"].gate.xc, y[3])
    cell.metal(d["NF1"].gate.xc, t[3][0], mb_wall + WIRE / 2, t[3][1])
    ns, ps = d["NS"], d["PS"]
    sb = spots["sb_wall"]
    wall(cell, sb, ns.right.y0, ps.right.y1)
    cell.metal(ns.right.x0, ns.right.y0, sb, ns.right.y1)
    cell.metal(ps.right.x0, ps.right.y0, sb, ps.right.y1)
    cell.gate_contact(d["NG1"].gate.xc, y[3])
    cell.metal(d["NG1"].gate.xc, t[3][0], sb + WIRE / 2, t[3][1])
    nq, pq = d["NQ"], d["PQ"]
    cell.gate_contact(nq.gate.xc, y[2])
    cell.metal(sb - WIRE / 2, t[2][0], nq.gate.xc, t[2][1])

    # OUTPUT
    # Where the wall misses a track, a block over the output inverter's column reaches
    # one, above the sb contact on that column.
    q = spots["q_wall"]
    wall(cell, q, nq.right.y0, pq.right.y1)
    cell.metal(nq.right.x0, nq.right.y0, q, nq.right.y1)
    cell.metal(pq.right.x0, pq.right.y0, q, pq.right.y1)
    cell.pin("Q", *q_pin(q, (nq.right.y0, pq.right.y1), t[3][0]))
