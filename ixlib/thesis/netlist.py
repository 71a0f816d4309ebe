"""Schematic netlists and decks written from the swept sizes."""

from pathlib import Path

from ixlib import kit
from ixlib.thesis.sizes import NAMES

STAGES = 11
LOAD_F = 1e-15  # wiring load on every stage output
KIT_CELL = "sg13g2_inv_1"

# corner: (section of cornerMOSlv.lib, supply at 1.2 V nominal, temperature)
CORNERS = {
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
}


class DeckError(RuntimeError):
    pass


def kit_netlist():
    """The kit's schematic netlist of its standard cells, included as it is."""
    path = kit.root() / kit.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise DeckError(f"kit standard-cell netlist {path} not found")
    if f".subckt {KIT_CELL} " not in path.read_text(errors="replace").lower():
        raise DeckError(f"{path} holds no .subckt {KIT_CELL}")
    return path


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def st_subckt(name, point, off=None):
    """ixst_inv_1 (ports A Y VDD VSS) at the point's sizes.

    off="N2" holds the gate of the nMOS feedback device at VSS and off="P2" holds the gate
    of the pMOS feedback device at VDD, so that device stays in the netlist (with its
    capacitance and leakage) but never conducts.
    """
    if off not in (None, "N2", "P2"):
        raise DeckError(f"feedback device to hold off must be N2 or P2, not {off}")
    w = point.w
    l = _um(point.l_um)
    gate_n2 = "VSS" if off == "N2" else "Y"
    gate_p2 = "VDD" if off == "P2" else "Y"
    lines = [
        f".subckt {name} A Y VDD VSS",
        f"XN0 xn A VSS VSS sg13_lv_nmos w={_um(w['N0'])} l={l} ng=1 m=1",
        f"XN1 Y A xn VSS sg13_lv_nmos w={_um(w['N1'])} l={l} ng=1 m=1",
        f"XN2 VDD {gate_n2} xn VSS sg13_lv_nmos w={_um(w['N2'])} l={l} ng=1 m=1",
        f"XP0 xp A VDD VDD sg13_lv_pmos w={_um(w['P0'])} l={l} ng=1 m=1",
        f"XP1 Y A xp VDD sg13_lv_pmos w={_um(w['P1'])} l={l} ng=1 m=1",
        f"XP2 VSS {gate_p2} xp VDD sg13_lv_pmos w={_um(w['P2'])} l={l} ng=1 m=1",
        ".ends",
    ]
    assert len(NAMES) == 6
    return "\n".join(lines)


def _head(title, corner):
    section, _, temp = CORNERS[corner]
    return [f"* {title}", f".lib cornerMOSlv.lib {section}", f".temp {temp}"]


def _stage(kind, index, a, y, vdd):
    """One inverter stage: ixst_inv_1 ports are A Y VDD VSS, the kit's are Y A VDD VSS."""
    if kind == "st":
        return f"x{index} {a} {y} {vdd} 0 stage"
    return f"x{index} {y} {a} {vdd} 0 {KIT_CELL}"


def _cells(kind, point):
    if kind == "st":
        return [st_subckt("stage", point)]
    if kind == "kit":
        return [f".include {kit_netlist()}"]
    raise DeckError(f"ring kind {kind} is not st or kit")


def ring_deck(kind, point, vdd, window, wave="ring.txt", points=4000):
    """11-stage ring, 1 fF on every node, started from alternate rails (one conflict at n0)."""
    lines = _head(f"{STAGES}-stage ring of {kind} stages, L {point.l_um if point else 0.13:g} um, {vdd:g} V", "typ")
    lines += _cells(kind, point)
    lines.append(f"vdd vdd 0 {vdd:.6g}")
    for i in range(STAGES):
        out = (i + 1) % STAGES
        lines.append(_stage(kind, i, f"n{i}", f"n{out}", "vdd"))
        lines.append(f"c{i} n{out} 0 {LOAD_F:g}")
    lines.append(".ic " + " ".join(f"v(n{i})={vdd if i % 2 else 0:.6g}" for i in range(STAGES)))
    nodes = " ".join(f"v(n{i})" for i in range(STAGES))
    lines += [
        ".control",
        f"tran {window / points:.6g} {window:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} {nodes} i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chain_lines(kind, vdd, t_rise, t_fall, slew, prefix="c"):
    """Three stages from one source; the middle one (the DUT) on its own supply vdut.

    Every output carries 1 fF. The input rises at t_rise and falls at t_fall, so the DUT
    output rises after the first stage falls and falls after it rises.
    """
    return [
        f"v{prefix}dd {prefix}vdd 0 {vdd:.6g}",
        f"v{prefix}dut {prefix}vdut 0 {vdd:.6g}",
        f"v{prefix}in {prefix}in 0 pwl(0 0 {t_rise:.6g} 0 {t_rise + slew:.6g} {vdd:.6g} "
        f"{t_fall:.6g} {vdd:.6g} {t_fall + slew:.6g} 0)",
        _stage(kind, f"{prefix}1", f"{prefix}in", f"{prefix}o1", f"{prefix}vdd"),
        f"c{prefix}1 {prefix}o1 0 {LOAD_F:g}",
        _stage(kind, f"{prefix}2", f"{prefix}o1", f"{prefix}o2", f"{prefix}vdut"),
        f"c{prefix}2 {prefix}o2 0 {LOAD_F:g}",
        _stage(kind, f"{prefix}3", f"{prefix}o2", f"{prefix}o3", f"{prefix}vdd"),
        f"c{prefix}3 {prefix}o3 0 {LOAD_F:g}",
    ]


def chain_measures(vdd, t_start, t_fall, t_stop, prefix="c"):
    """tp of the DUT both ways and its supply charge over both transitions."""
    half = f"{vdd / 2:.6g}"
    return [
        f"meas tran tplh trig v({prefix}o1) val={half} fall=1 targ v({prefix}o2) val={half} rise=1",
        f"meas tran tphl trig v({prefix}o1) val={half} rise=1 targ v({prefix}o2) val={half} fall=1",
        f"meas tran qdut integ i(v{prefix}dut) from={t_start:.6g} to={t_stop:.6g}",
        # the DUT output before each input edge, to show it reached its rails
        f"meas tran vhigh find v({prefix}o2) at={t_fall:.6g}",
        f"meas tran vlow find v({prefix}o2) at={0.99 * t_stop:.6g}",
    ]


def chain_times(tp):
    """Edges far enough apart for the chain to settle, from a stage-delay scale tp."""
    slew = 2 * tp
    t_rise = 10 * tp
    t_fall = t_rise + 40 * tp
    t_stop = t_fall + 40 * tp
    return {"slew": slew, "t_rise": t_rise, "t_fall": t_fall, "t_stop": t_stop, "t_start": t_rise / 2,
            "step": tp / 20}


def chain_deck(kind, point, vdd, tp_scale):
    times = chain_times(tp_scale)
    lines = _head(f"three-stage chain of {kind} stages, DUT in the middle, {vdd:g} V", "typ")
    lines += _cells(kind, point)
    lines += chain_lines(kind, vdd, times["t_rise"], times["t_fall"], times["slew"])
    lines += [".control", f"tran {times['step']:.6g} {times['t_stop']:.6g}"]
    lines += chain_measures(vdd, times["t_start"], times["t_fall"], times["t_stop"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


VARIANTS = (("full", None), ("n2off", "N2"), ("p2off", "P2"))
RAMP_S = 1e-6  # input ramp each way of the transient hysteresis check


def dc_deck(point, corner, variant, step=1e-3):
    """Hysteresis of one variant (full, n2off, p2off) at a corner: DC sweep up, then down.

    Each DC point starts from the last, so the sweep stays on its branch until the branch
    ends. One variant a run: with several in one matrix, one of them snapping made the
    solver restart and put another on its other branch early.
    """
    offs = dict(VARIANTS)
    if variant not in offs:
        raise DeckError(f"variant {variant} is not one of {list(offs)}")
    _, vdd, _ = CORNERS[corner]
    half = f"{vdd / 2:.6g}"
    lines = _head(f"ixst_inv_1 {point.tag} ({variant}): DC hysteresis, {corner} corner", corner)
    lines += [st_subckt("stage", point, offs[variant]), f"vdd vdd 0 {vdd:.6g}", "vin in 0 0",
              "x1 in y vdd 0 stage"]
    lines += [
        ".control",
        f"dc vin 0 {vdd:.6g} {step:g}",
        f"meas dc vup find v(in) when v(y)={half} fall=1",
        f"dc vin {vdd:.6g} 0 {-step:g}",
        f"meas dc vdn find v(in) when v(y)={half} rise=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_deck(point, corner, ramp=RAMP_S):
    """The three variants under one slow transient ramp up and down: the second method of
    the hysteresis, whose remaining shift shrinks as the ramp slows."""
    _, vdd, _ = CORNERS[corner]
    half = f"{vdd / 2:.6g}"
    lines = _head(f"ixst_inv_1 {point.tag}: ramp hysteresis, {ramp:g} s each way, {corner} corner", corner)
    lines += [st_subckt(f"st_{name}", point, off) for name, off in VARIANTS]
    lines += [f"vdd vdd 0 {vdd:.6g}", f"vin in 0 pwl(0 0 {ramp:.6g} {vdd:.6g} {2 * ramp:.6g} 0)"]
    lines += [f"x{name} in y_{name} vdd 0 st_{name}" for name, _ in VARIANTS]
    lines += [".control", f"tran {ramp / 2000:.6g} {2 * ramp:.6g} 0 {ramp / 2000:.6g}"]
    lines += [f"meas tran vup_{name} find v(in) when v(y_{name})={half} fall=1" for name, _ in VARIANTS]
    lines += [f"meas tran vdn_{name} find v(in) when v(y_{name})={half} rise=1" for name, _ in VARIANTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_deck(point, vdd, points=1000):
    """VTC of the whole inverter at a low supply, DC up and down, written for numpy."""
    lines = _head(f"ixst_inv_1 {point.tag}: VTC at {vdd:g} V", "typ")
    lines += [st_subckt("stage", point), f"vdd vdd 0 {vdd:.6g}", "vin in 0 0", "x1 in y vdd 0 stage"]
    step = vdd / points
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vin 0 {vdd:.6g} {step:.6g}",
        "wrdata vtc_up.txt v(y)",
        f"dc vin {vdd:.6g} 0 {-step:.6g}",
        "wrdata vtc_down.txt v(y)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
