"""The choice of L and ratios: lowest energy per transition first, among the drawable points
whose whole inverter gives at least 0.10 V of hysteresis at the slow corner."""

import math

MIN_HYSTERESIS_V = 0.10


class ChoiceError(RuntimeError):
    pass


def figure(point, *keys):
    """point[keys[0]][keys[1]]... as a finite float, or ChoiceError naming the point and the figure."""
    value = point
    try:
        for key in keys:
            value = value[key]
    except (KeyError, IndexError, TypeError):
        raise ChoiceError(f"{point.get('tag', '?')}: no figure {'/'.join(map(str, keys))}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChoiceError(f"{point.get('tag', '?')}: {'/'.join(map(str, keys))} is {value!r}, not a number")
    return float(value)


def qualifies(point, floor=MIN_HYSTERESIS_V):
    """(True, '') or (False, reason) for one point of the results."""
    hysteresis = figure(point, "slow", "full", 2)
    energy = figure(point, "chain", "energy")
    figure(point, "chain", "tp")
    if not energy > 0:
        raise ChoiceError(f"{point['tag']}: energy {energy!r} is not a positive number")
    drawable = point.get("drawable")
    if not isinstance(drawable, bool):
        raise ChoiceError(f"{point.get('tag', '?')}: drawable is {drawable!r}, not true or false")
    if not drawable:
        return False, f"not drawable ({point['why']})"
    if not hysteresis >= floor:
        return False, f"hysteresis {hysteresis:.4f} V at the slow corner is below {floor:.2f} V"
    return True, ""


def first_drawn(candidates, draw=None):
    """The first candidate that draw accepts (None when it accepts none), and [(point, reason)] of
    those it refused before it. draw(point) returns (True, '') or (False, reason)."""
    refused = []
    for point in candidates:
        if draw is not None:
            ok, why = draw(point)
            if not ok:
                refused.append((point, why))
                continue
        return point, refused
    return None, refused


def choose(points, draw=None, floor=MIN_HYSTERESIS_V):
    """The lowest-energy qualifying point, and the points refused on the way.

    points is a list of result points; draw, when given, is called on a point and returns
    (True, '') when the layout generator draws it, or (False, reason), so a point that the
    row rule lets through but the cell's own plan cannot draw is never chosen either.
    Returns (chosen, refused) where refused lists (point, reason) of every qualifying point
    of lower energy that the generator refused.
    """
    candidates = [point for point in points if qualifies(point, floor)[0]]
    if not candidates:
        raise ChoiceError(f"no drawable point gives {floor:.2f} V of hysteresis at the slow corner")
    candidates.sort(key=lambda point: (point["chain"]["energy"], point["chain"]["tp"], point["tag"]))
    chosen, refused = first_drawn(candidates, draw)
    if chosen is not None:
        return chosen, refused
    raise ChoiceError(f"the layout generator refused all {len(candidates)} qualifying points; the first: "
                      f"{refused[0][1]}")
