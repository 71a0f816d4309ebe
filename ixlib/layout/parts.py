import math

from ixlib.layout import LayoutError
from ixlib.layout import template as row

SPACE = row.METAL1_SPACE
WIRE = row.METAL1_WIDTH


def _by_name(value, name, what):
    if isinstance(value, dict):
        if name not in value:
            raise LayoutError(f"{what} gives no edge for {name}")
        return value[name]
    return value


# DIFFUSION STRIPS

def diffusion_pitch(left, right):
    """Least gate pitch of two placed devices on one diffusion contact.

    Where one Activ reaches above or below the other, it ends beside the other's
    GatPoly end cap, so the pitch grows until that corner clears GatPoly to Activ.
    Two gates of one span whose sides on the diffusion between them are both bare and
    narrowed stand a GatPoly space apart.
    """
    tight = "right" in left.narrow_sides and "left" in right.narrow_sides
    if tight and abs(left.gate.y0 - right.gate.y0) < 1e-9 and abs(left.gate.y1 - right.gate.y1) < 1e-9:
        return row.snap(left.l / 2 + row.POLY_SPACE + right.l / 2)
    pitch = left.contact_offset + right.contact_offset
    a, b = left.activ, right.activ
    if b.y0 < a.y0 - 1e-9 or b.y1 > a.y1 + 1e-9:
        pitch = max(pitch, right.gate.xc - b.x0 + left.l / 2 + row.POLY_ACTIV_SPACE)
    if a.y0 < b.y0 - 1e-9 or a.y1 > b.y1 + 1e-9:
        pitch = max(pitch, a.x1 - left.gate.xc + right.l / 2 + row.POLY_ACTIV_SPACE)
    return row.snap(pitch)


def strip(cell, names, x, *, bottom=None, top=None, pitch=None):
    """Place devices left to right, each sharing a diffusion contact with the next.

    bottom or top is the Activ edge, one value for all or a dict by device name.
    pitch maps a (left, right) pair of names to a wider gate pitch.
    """
    if (bottom is None) == (top is None):
        raise LayoutError(f"{cell.plan_path}: strip needs exactly one of bottom and top")
    pitch = dict(pitch or {})
    unknown = [pair for pair in pitch if tuple(pair) not in zip(names, names[1:])]
    if unknown:
        raise LayoutError(f"{cell.plan_path}: strip pitch names {unknown[0]}, which are not neighbours in {list(names)}")
    devices = [cell.device(name) for name in names]

    def edge(device):
        if bottom is not None:
            return {"bottom": _by_name(bottom, device.name, f"{cell.plan_path}: strip bottom")}
        return {"top": _by_name(top, device.name, f"{cell.plan_path}: strip top")}

    devices[0].place(x, **edge(devices[0]))
    for before, after in zip(devices, devices[1:]):
        after.place(before.gate.xc, **edge(after))
        least = diffusion_pitch(before, after)
        wanted = pitch.get((before.name, after.name), least)
        if wanted < least - 1e-9:
            raise LayoutError(f"{cell.plan_path}: pitch {wanted:g} um from {before.name} to {after.name} is below "
                              f"their least {least:g} um")
        after.place(before.gate.xc + wanted, **edge(after))
        fill(cell, before, after)
    return devices


def columns(cell, lower, upper, x, *, bottom, top, pitch=None):
    """Place an nMOS strip under a pMOS strip so that their gates share columns, drawing nothing.

    Each column pitch is the wider of the two rows' least pitches, or the pitch asked for
    by a pair of either row's names. Diffusions apart or at two heights are joined later
    by fill().
    """
    where = f"{cell.plan_path}: columns"
    if len(lower) != len(upper) or not lower:
        raise LayoutError(f"{where}: {len(lower)} nMOS and {len(upper)} pMOS devices do not pair up")
    pairs = list(zip(lower, lower[1:])) + list(zip(upper, upper[1:]))
    wanted = {}
    for pair, value in dict(pitch or {}).items():
        if tuple(pair) not in pairs:
            raise LayoutError(f"{where}: pitch names {pair}, which are not neighbours in either row")
        index = pairs.index(tuple(pair)) % (len(lower) - 1)
        wanted[index] = max(wanted.get(index, 0.0), value)
    n = [cell.device(name) for name in lower]
    p = [cell.device(name) for name in upper]
    wrong = [device.name for device in n if not device.nmos] + [device.name for device in p if device.nmos]
    if wrong:
        raise LayoutError(f"{where}: {', '.join(wrong)} is in the wrong row")

    def put(device, at):
        if device.nmos:
            return device.place(at, bottom=_by_name(bottom, device.name, f"{where} bottom"))
        return device.place(at, top=_by_name(top, device.name, f"{where} top"))

    put(n[0], x)
    put(p[0], x)
    for index in range(1, len(n)):
        here = n[index - 1].gate.xc
        put(n[index], here)
        put(p[index], here)
        least = max(diffusion_pitch(n[index - 1], n[index]), diffusion_pitch(p[index - 1], p[index]))
        step = wanted.get(index - 1, least)
        if step < least - 1e-9:
            raise LayoutError(f"{where}: pitch {step:g} um from {lower[index - 1]}/{upper[index - 1]} to "
                              f"{lower[index]}/{upper[index]} is below their least {least:g} um")
        put(n[index], row.snap(here + step))
        put(p[index], row.snap(here + step))
    return n, p


def fill(cell, left, right):
    """Activ across a shared diffusion whose two sides sit at different heights or apart.

    Two Activs that overlap only at a corner pinch to less than the least Activ width,
    so the diffusion between the gates is drawn as one piece over both heights. A pitch
    wider than the two Activs reach leaves a gap, which is bridged the same way.
    """
    a, b = left.activ, right.activ
    nested = (a.y0 <= b.y0 + 1e-9 and b.y1 <= a.y1 + 1e-9) or (b.y0 <= a.y0 + 1e-9 and a.y1 <= b.y1 + 1e-9)
    apart = b.x0 > a.x1 + 1e-9
    if nested and not apart:
        return None
    x0 = left.gate.x1 + row.POLY_ACTIV_SPACE
    x1 = right.gate.x0 - row.POLY_ACTIV_SPACE
    return cell.activ(x0, min(a.y0, b.y0), x1, max(a.y1, b.y1))


def slot(left, right):
    """x of the middle of the diffusion shared by two neighbours in a strip."""
    return row.snap((left.gate.xc + right.gate.xc) / 2)


def beside(space, rise):
    """Least sideways offset that keeps two shapes a (Euclidean) space apart when one is rise above the other."""
    return row.snap(math.ceil(math.sqrt(max(space * space - rise * rise, 0.0)) / row.GRID - 1e-6) * row.GRID)


def least_height(width):
    """Least Metal1 height on the grid that gives a piece of the width the least area."""
    return row.snap(max(row.METAL1_AREA / width + row.GRID, WIRE))


# RAILS

def rail(cell, contact, supply):
    """Metal1 from a diffusion contact straight to the VSS or VDD rail."""
    if supply == "VSS":
        return cell.metal(contact.x0, 0, contact.x1, contact.y1)
    if supply == "VDD":
        return cell.metal(contact.x0, contact.y0, contact.x1, row.HEIGHT)
    raise LayoutError(f"{cell.plan_path}: rail '{supply}' is not VSS or VDD")


# GATE POLY

def column(cell, lower, upper):
    """One straight GatPoly column from an nMOS gate up to the pMOS gate above it."""
    where = f"{cell.plan_path}: {lower.name} and {upper.name}"
    if not lower.nmos or upper.nmos:
        raise LayoutError(f"{where}: a column runs from an nMOS up to a pMOS")
    if abs(lower.gate.xc - upper.gate.xc) > 1e-9:
        raise LayoutError(f"{where}: gates at x {lower.gate.xc:g} and {upper.gate.xc:g} do not share a column")
    if abs(lower.l - upper.l) > 1e-9:
        raise LayoutError(f"{where}: gate lengths {lower.l:g} and {upper.l:g} um differ")
    half = lower.l / 2
    return cell.poly(lower.gate.xc - half, lower.poly.y1, lower.gate.xc + half, upper.poly.y0)


def jog(cell, lower, upper, y):
    """GatPoly from an nMOS gate up to y, across to the column of a pMOS gate, and up to that gate.

    y is the bottom of the crossing; the two gates may sit in neighbouring columns.
    """
    where = f"{cell.plan_path}: jog from {lower.name} to {upper.name}"
    if not lower.nmos or upper.nmos:
        raise LayoutError(f"{where}: a jog runs from an nMOS up to a pMOS")
    cross = y + row.POLY_WIDTH
    if y < lower.poly.y1 - 1e-9 or cross > upper.poly.y0 + 1e-9:
        raise LayoutError(f"{where}: crossing at y {y:g} is outside {lower.poly.y1:g} to {upper.poly.y0:g}")
    low, high = lower.l / 2, upper.l / 2
    return [
        cell.poly(lower.gate.xc - low, lower.poly.y1, lower.gate.xc + low, cross),
        cell.poly(min(lower.gate.xc - low, upper.gate.xc - high), y, max(lower.gate.xc + low, upper.gate.xc + high), cross),
        cell.poly(upper.gate.xc - high, y, upper.gate.xc + high, upper.poly.y0),
    ]


def gate_contact(cell, device, y):
    """A contact on the device's own gate poly at y, with GatPoly from the gate to it."""
    half = device.l / 2
    reach = row.CONT_SIZE / 2 + row.CONT_POLY_ENCLOSURE
    if device.nmos:
        cell.poly(device.gate.xc - half, device.poly.y1, device.gate.xc + half, y + reach)
    else:
        cell.poly(device.gate.xc - half, y - reach, device.gate.xc + half, device.poly.y0)
    return cell.gate_contact(device.gate.xc, y)


# BARS

def bar_span(side):
    if side == "low":
        y0 = row.TAP_HALF + row.POLY_ACTIV_SPACE
        return y0, row.snap(y0 + row.POLY_WIDTH)
    if side == "high":
        y1 = row.HEIGHT - row.TAP_HALF - row.POLY_ACTIV_SPACE
        return row.snap(y1 - row.POLY_WIDTH), y1
    raise LayoutError(f"bar side '{side}' is not low or high")


def clear_of_bar(device, side):
    """The Activ edge (bottom under a low bar, top under a high one) that keeps the gate off the bar."""
    y0, y1 = bar_span(side)
    if side == "low":
        return row.snap(y1 + row.POLY_SPACE + device.activ.y0 - device.poly.y0)
    return row.snap(y0 - row.POLY_SPACE - (device.poly.y1 - device.activ.y1))


def bar(cell, side, names, x0=None, x1=None, reach=False):
    """GatPoly under the nMOS row (low) or over the pMOS row (high) that joins the gates named.

    Every other gate over the bar's span must clear it by a GatPoly space. With reach, a
    named gate whose GatPoly ends short of the bar is drawn down (or up) to it.
    """
    y0, y1 = bar_span(side)
    devices = [cell.device(name) for name in names]
    wrong = [device.name for device in devices if device.nmos != (side == "low")]
    if wrong:
        raise LayoutError(f"{cell.plan_path}: {', '.join(wrong)} cannot reach a {side} bar")
    left = min([device.gate.x0 for device in devices] + ([x0] if x0 is not None else []))
    right = max([device.gate.x1 for device in devices] + ([x1] if x1 is not None else []))
    short = []
    for device in devices:
        touches = device.poly.y0 <= y1 + 1e-9 if side == "low" else device.poly.y1 >= y0 - 1e-9
        if not touches and not reach:
            raise LayoutError(f"{cell.plan_path}: {device.name} GatPoly ends short of the {side} bar")
        if not touches:
            short.append(device)
    for device in cell.devices.values():
        if not device.placed or device.name in names or device.nmos != (side == "low"):
            continue
        if device.poly.x1 < left - row.POLY_SPACE + 1e-9 or device.poly.x0 > right + row.POLY_SPACE - 1e-9:
            continue
        gap = device.poly.y0 - y1 if side == "low" else y0 - device.poly.y1
        if gap < row.POLY_SPACE - 1e-9:
            raise LayoutError(f"{cell.plan_path}: {device.name} GatPoly is {gap:g} um from the {side} bar of "
                              f"{', '.join(names)}; it must clear it by {row.POLY_SPACE} um")
    for device in short:
        gate = device.gate
        if side == "low":
            cell.poly(gate.x0, y0, gate.x1, device.poly.y0)
        else:
            cell.poly(gate.x0, device.poly.y1, gate.x1, y1)
    return cell.poly(left, y0, right, y1)


def riser(cell, x, side, y, upright=False):
    """GatPoly from a bar up (low) or down (high) to a contact at y, in a gap between diffusions."""
    y0, y1 = bar_span(side)
    reach = row.CONT_SIZE / 2 + row.CONT_POLY_ENCLOSURE
    half = row.POLY_WIDTH / 2
    rect = cell.poly(x - half, y0, x + half, y + reach) if side == "low" else cell.poly(x - half, y - reach, x + half, y1)
    for device in cell.devices.values():
        if device.placed and device.activ.gap(rect) < row.POLY_ACTIV_SPACE - 1e-9:
            raise LayoutError(f"{cell.plan_path}: riser at x {x:g} passes {device.activ.gap(rect):g} um from the "
                              f"Activ of {device.name}, below {row.POLY_ACTIV_SPACE} um")
    return cell.gate_contact(x, y, upright)


# MIDDLE CHANNEL

class Channel:
    """Horizontal Metal1 tracks stacked up from a floor, one Metal1 space apart, below a ceiling."""

    def __init__(self, floor, ceiling):
        if ceiling < floor:
            raise LayoutError(f"channel ceiling {ceiling:g} is below its floor {floor:g}")
        self.floor = row.snap(floor)
        self.ceiling = row.snap(ceiling)

    def stack(self, *heights):
        spans, top = [], self.floor
        for height in heights:
            if height < WIRE - 1e-9:
                raise LayoutError(f"a track of {height:g} um is narrower than Metal1's {WIRE} um")
            spans.append((row.snap(top + SPACE), row.snap(top + SPACE + height)))
            top = spans[-1][1]
        need = row.snap(top + SPACE - self.floor)
        if need > self.ceiling - self.floor + 1e-9:
            raise LayoutError(f"the middle channel has {self.ceiling - self.floor:g} um, the tracks need {need:g} um")
        return spans

    def tracks(self):
        """Every track of the least pitch that fits, bottom first."""
        count = int(math.floor((self.ceiling - self.floor - SPACE) / (WIRE + SPACE) + 1e-9))
        return self.stack(*[WIRE] * count) if count > 0 else []


# PINS

def on_track(x0, x1, margin=0.0):
    """True where x0 to x1 covers a vertical routing track (x = k * SITE) by margin on each side."""
    first = math.ceil((x0 + margin) / row.SITE - 1e-9)
    return first * row.SITE <= x1 - margin + 1e-9


def shift_to_track(x0, x1, margin=0.0):
    """Least shift on the grid, at most one site, that puts x0 to x1 over a routing track by margin."""
    for step in range(int(round(row.SITE / row.GRID)) + 1):
        shift = row.snap(step * row.GRID)
        if on_track(x0 + shift, x1 + shift, margin):
            return shift
    raise LayoutError(f"no shift up to {row.SITE} um puts x {x0:g} to {x1:g} over a track by {margin:g} um")


def track_within(x0, x1, width=WIRE):
    """x of the routing track nearest the middle of x0 to x1 on which a wire of the width fits, or None."""
    middle = (x0 + x1) / 2
    low = math.ceil((x0 + width / 2) / row.SITE - 1e-9)
    high = math.floor((x1 - width / 2) / row.SITE + 1e-9)
    if high < low:
        return None
    return row.snap(min(range(low, high + 1), key=lambda k: (abs(k * row.SITE - middle), k)) * row.SITE)


def wall(cell, x, y0, y1):
    """A vertical Metal1 wire of least width centred on x."""
    return cell.metal(x - WIRE / 2, y0, x + WIRE / 2, y1)

