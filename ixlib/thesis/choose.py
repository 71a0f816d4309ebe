"""The choice of L and ratios: lowest energy per transition first, among the drawable points
where each feedback device alone gives at least 0.10 V of hysteresis at the slow corner."""

MIN_HYSTERESIS_V = 0.10


class ChoiceError(RuntimeError):
    pass


def qualifies(point, floor=MIN_HYSTERESIS_V):
    """(True, '') or (False, reason) for one point of the results."""
    if not point["drawable"]:
        return False, f"not drawable ({point['why']})"
    for variant, label in (("n2off", "N2 off"), ("p2off", "P2 off")):
        h = point["slow"][variant][2]
        if not h >= floor:
            return False, f"{label} hysteresis {h:.4f} V at the slow corner is below {floor:.2f} V"
    energy = point["chain"]["energy"]
    if not energy > 0:
        raise ChoiceError(f"{point['tag']}: energy {energy!r} is not a positive number")
    return True, ""


def choose(points, draw=None, floor=MIN_HYSTERESIS_V):
    """The lowest-energy qualifying point, and the points refused on the way.

    points is a list of result points; draw, when given, is called on a point and returns
    (True, '') when the layout generator draws it, or (False, reason), so a point that the
    row rule lets through but the cell's own plan cannot draw is never chosen either.
    Returns (chosen, refused) where refused lists (point, reason) of every qualifying point
    of lower energy that the generator refused.
    """
    candidates = []
    for point in points:
        ok, _ = qualifies(point, floor)
        if ok:
            candidates.append(point)
    if not candidates:
        raise ChoiceError(f"no drawable point gives {floor:.2f} V with each feedback device alone at the slow corner")
    candidates.sort(key=lambda point: (point["chain"]["energy"], point["chain"]["tp"], point["tag"]))
    refused = []
    for point in candidates:
        if draw is not None:
            ok, why = draw(point)
            if not ok:
                refused.append((point, why))
                continue
        return point, refused
    raise ChoiceError(f"the layout generator refused all {len(candidates)} qualifying points; the first: "
                      f"{refused[0][1]}")
