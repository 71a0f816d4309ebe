import argparse
import math
import os
import re
import sys
from pathlib import Path

from ixlib import spice

COMMAND = "python -m ixlib.hysteresis"
SWEEPS = ("a_b1c0", "a_b0c1", "b_a1c0", "b_a0c1", "c_a1b0", "c_a0b1")  # swept input, then the side inputs
LEVEL = re.compile(r"\s*(v(?:up|dn)_[a-c]_[a-c][01][a-c][01])\b(.*)$", re.I)
VALUE = re.compile(r"\s*=\s*(\S+)\s*$")


class HysteresisError(ValueError):
    pass


def levels(text):
    """{name: volts} of the switching levels that the majority sweeps print."""
    found = {}
    for line in text.splitlines():
        failed = spice.failed_measure(line)
        if failed:
            raise HysteresisError(f"the measure {failed} failed")
        match = LEVEL.match(line)
        if not match:
            continue
        name, value = match[1].lower(), VALUE.match(match[2])
        try:
            volts = float(value[1]) if value else math.nan
        except ValueError:
            volts = math.nan
        if not math.isfinite(volts):
            raise HysteresisError(f"'{line.strip()}' holds no number")
        if name in found:
            raise HysteresisError(f"{name} is printed twice")
        found[name] = volts
    return found


def hystereses(found):
    """{sweep: rising level less falling level}, in the order of SWEEPS."""
    missing = [f"{edge}_{sweep}" for sweep in SWEEPS for edge in ("vup", "vdn") if f"{edge}_{sweep}" not in found]
    if missing:
        raise HysteresisError(f"no value for {', '.join(missing)}")
    return {sweep: found[f"vup_{sweep}"] - found[f"vdn_{sweep}"] for sweep in SWEEPS}


def least(values):
    """(name, value) of the smallest value; the first one on a tie."""
    if not values:
        raise HysteresisError("no values to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HysteresisError(f"{name} is {value!r}, not a finite number")
    return min(values.items(), key=lambda item: item[1])


def report(text):
    """The lines that the bench adds to its figures."""
    values = hystereses(levels(text))
    _, smallest = least(values)
    return [f"hysteresis_{sweep} = {value:.6e}" for sweep, value in values.items()] + [f"hysteresis_V = {smallest:.6e}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Print the six hystereses of a majority sweep run and their least.")
    parser.add_argument("log", nargs="?", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        if args.log:
            path = Path(args.log)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise HysteresisError("give the ngspice output, or run under signoff, which sets SIGNOFF_DIR")
        if not path.is_file():
            raise HysteresisError(f"{path} not found")
        lines = report(path.read_text(errors="replace"))
    except HysteresisError as error:
        print(f"ixlib.hysteresis: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
