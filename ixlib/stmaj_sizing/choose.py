"""The choice of ixstmaj3_1 sizes from the sweep's results."""

import json
import math
from pathlib import Path

from ixlib.study import qcrit
from ixlib.stmaj_sizing import runs
from ixlib.thesis.choose import first_drawn

MIN_HYSTERESIS_V = 0.12  # least of the six sweeps at slow, margin for extraction over the row
DRAW_NOTES = {"layout": "the row rule and the layout generator", "row": "the row rule only"}
KEYS = ("tag", "widths", "drawable", "why", "energy", "slow", "charge")


class ChoiceError(RuntimeError):
    pass


def number(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ChoiceError(f"{what} is {value!r}, not a number")
    return float(value)


def charge_status(point, floor_fc):
    """('qualifies', least entry), ('fails', first entry below the floor) or ('incomplete', None).

    A point qualifies only when every node was searched in every state and none read below the floor.
    """
    charge = point.get("charge")
    if charge is None:
        return "incomplete", None
    if not isinstance(charge, dict) or not isinstance(charge.get("searches"), list):
        raise ChoiceError(f"{point['tag']}: garbled charge results {charge!r}")
    try:
        searches = charge["searches"]
        for entry in searches:
            qcrit.order(entry)
        low = [entry for entry in searches if runs.below(entry, floor_fc)]
        if low:
            return "fails", qcrit.least(low)
        done = {(entry.get("node"), entry.get("state")) for entry in searches}
        if done != set(runs.SEARCH_ORDER) or len(searches) != len(runs.SEARCH_ORDER):
            return "incomplete", None
        return "qualifies", qcrit.least(searches)
    except qcrit.StudyError as error:
        raise ChoiceError(f"{point['tag']}: {error}") from None


def qualifies(point, floor_fc, floor_v=MIN_HYSTERESIS_V):
    """(True, '') or (False, reason) for one point of the results."""
    if not point["drawable"]:
        return False, f"not drawable ({point['why']})"
    least = number(point["slow"]["least_v"], f"{point['tag']}: least hysteresis")
    if not least >= floor_v:
        return False, (f"least hysteresis {least * 1e3:.1f} mV ({point['slow']['least_sweep']}) at slow is below "
                       f"{floor_v * 1e3:.0f} mV")
    status, entry = charge_status(point, floor_fc)
    if status == "fails":
        return False, (f"{entry['node']} in {entry['state']} reads {qcrit.label(entry)}, below the floor "
                       f"{floor_fc:.2f} fC")
    if status == "incomplete":
        return False, "not every search ran"
    energy = number(point["energy"]["energy_j"], f"{point['tag']}: energy")
    if not energy > 0:
        raise ChoiceError(f"{point['tag']}: energy {energy!r} is not a positive number")
    return True, ""


def ranked(points, floor_fc):
    """The qualifying points, least energy first (ties by tag)."""
    found = [point for point in points if qualifies(point, floor_fc)[0]]
    return sorted(found, key=lambda point: (point["energy"]["energy_j"], point["tag"]))


def choose(points, floor_fc, draw=None):
    """The least-energy qualifying point that draw accepts, and [(point, reason)] of those it refused
    on the way. draw(point) returns (True, '') or (False, reason)."""
    floor_fc = number(floor_fc, "charge floor")
    candidates = ranked(points, floor_fc)
    if not candidates:
        raise ChoiceError(f"no drawable point has {MIN_HYSTERESIS_V * 1e3:.0f} mV of hysteresis at slow and every "
                          f"critical charge at least {floor_fc:.2f} fC")
    chosen, refused = first_drawn(candidates, draw)
    if chosen is not None:
        check_searched_below(points, chosen, floor_fc, draw)
        return chosen, refused
    unsearched = [point["tag"] for point in points if point["drawable"] and point.get("charge") is None
                  and point["slow"]["least_v"] >= MIN_HYSTERESIS_V]
    raise ChoiceError(f"the draw callback refused all {len(candidates)} qualifying points (the first: "
                      f"{refused[0][1]}); {len(unsearched)} points with the hysteresis were not searched")


def check_searched_below(points, chosen, floor_fc, draw):
    """Every drawable point of less energy with the hysteresis must have been searched to a verdict."""
    energy = chosen["energy"]["energy_j"]
    for point in points:
        if point is chosen or not point["drawable"] or not point["energy"]["energy_j"] < energy:
            continue
        if not number(point["slow"]["least_v"], f"{point['tag']}: least hysteresis") >= MIN_HYSTERESIS_V:
            continue
        if charge_status(point, floor_fc)[0] != "incomplete":
            continue
        if draw is None or draw(point)[0]:
            raise ChoiceError(f"{point['tag']} costs less than {chosen['tag']} ({point['energy']['energy_j'] * 1e15:.2f} "
                              f"against {energy * 1e15:.2f} fJ) and was not searched in full")


def load(path):
    """The results file of a sweep, with the figures the choice reads checked for presence."""
    path = Path(path)
    if not path.is_file():
        raise ChoiceError(f"{path}: results file not found")
    try:
        results = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ChoiceError(f"{path}: not a results file ({error})") from None
    if not isinstance(results, dict) or not isinstance(results.get("points"), list) or not results["points"]:
        raise ChoiceError(f"{path}: holds no points")
    floor = results.get("floor")
    if not isinstance(floor, dict):
        raise ChoiceError(f"{path}: holds no charge floor")
    number(floor.get("fc"), f"{path}: charge floor")
    for index, point in enumerate(results["points"]):
        missing = [key for key in KEYS if not isinstance(point, dict) or key not in point]
        if missing:
            raise ChoiceError(f"{path}: point {index} has no {', '.join(missing)}")
        for key in ("energy", "slow"):
            if not isinstance(point[key], dict):
                raise ChoiceError(f"{path}: point {point['tag']} has {key} {point[key]!r}")
    return results
