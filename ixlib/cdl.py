"""CDL reader and the check of CDL devices against the sizing table."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import sizing

SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([unpm]?)$")


class CdlError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    nf: int
    m: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    pininfo: dict
    devices: list


def _length_um(path, line, text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise CdlError(f"{path}:{line}: size '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.rstrip()
        if text.startswith("+"):
            if not lines:
                raise CdlError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def read(path):
    """Return {name: Subcircuit} of a CDL file."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: CDL file not found")
    circuits = {}
    current = None
    for number, text in _logical_lines(path):
        stripped = text.strip()
        if not stripped:
            continue
        upper = stripped.upper()
        if upper.startswith("*.PININFO"):
            if current is None:
                raise CdlError(f"{path}:{number}: PININFO outside a subcircuit")
            for item in stripped.split()[1:]:
                pin, _, kind = item.partition(":")
                current.pininfo[pin] = kind
            continue
        if stripped.startswith("*"):
            continue
        if upper.startswith(".SUBCKT"):
            if current is not None:
                raise CdlError(f"{path}:{number}: nested .SUBCKT")
            fields = stripped.split()
            if len(fields) < 2:
                raise CdlError(f"{path}:{number}: .SUBCKT without a name")
            current = Subcircuit(fields[1], fields[2:], {}, [])
            continue
        if upper.startswith(".ENDS"):
            if current is None:
                raise CdlError(f"{path}:{number}: .ENDS without .SUBCKT")
            circuits[current.name] = current
            current = None
            continue
        if current is None:
            raise CdlError(f"{path}:{number}: line outside a subcircuit: {stripped}")
        if upper[0] != "M":
            raise CdlError(f"{path}:{number}: only MOS devices are expected, found: {stripped}")
        current.devices.append(_transistor(path, number, stripped))
    if current is not None:
        raise CdlError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    if not circuits:
        raise CdlError(f"{path}: no subcircuit")
    return circuits


def _transistor(path, number, text):
    fields = text.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    if len(nodes) != 5:
        raise CdlError(f"{path}:{number}: {fields[0]} needs four nodes and a model")
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{path}:{number}: {fields[0]} has no {key}=")
    try:
        nf = int(params.get("ng", params.get("nf", "1")))
        multiplier = int(params.get("m", "1"))
    except ValueError:
        raise CdlError(f"{path}:{number}: {fields[0]} has a garbled ng or m") from None
    return Transistor(fields[0], *nodes[:4], nodes[4],
                      _length_um(path, number, params["w"]),
                      _length_um(path, number, params["l"]), nf, multiplier)


def compare_with_sizing(cdl_path, sizing_path, cell, tolerance_um=1e-4):
    """List every disagreement between the cell's CDL devices and its sizing rows."""
    circuits = read(cdl_path)
    if cell not in circuits:
        raise CdlError(f"{cdl_path}: no .SUBCKT {cell}")
    rows = {device.instance: device for device in sizing.load(sizing_path).get(cell, [])}
    problems = []
    seen = set()
    for device in circuits[cell].devices:
        instance = device.name[1:]
        seen.add(instance)
        row = rows.get(instance)
        if row is None:
            problems.append(f"{cdl_path}: {device.name} has no row {cell},{instance} in {sizing_path}")
            continue
        if device.m != 1:
            problems.append(f"{cdl_path}: {device.name} has m={device.m}; fingers go in nf")
        if device.model != row.model:
            problems.append(f"{cdl_path}: {device.name} model {device.model}, {sizing_path} says {row.model}")
        if abs(device.w_um - row.w_um) > tolerance_um:
            problems.append(f"{cdl_path}: {device.name} w={device.w_um:g}u, {sizing_path} says {row.w_um:g}u")
        if abs(device.l_um - row.l_um) > tolerance_um:
            problems.append(f"{cdl_path}: {device.name} l={device.l_um:g}u, {sizing_path} says {row.l_um:g}u")
        if device.nf != row.nf:
            problems.append(f"{cdl_path}: {device.name} ng={device.nf}, {sizing_path} says nf={row.nf}")
    for instance in rows:
        if instance not in seen:
            problems.append(f"{sizing_path}: row {cell},{instance} has no device M{instance} in {cdl_path}")
    return problems
