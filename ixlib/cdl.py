"""CDL reader and the check of CDL devices against the sizing table."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import sizing

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
PIN_KINDS = ("I", "O", "B")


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
    w_um: float  # None where the line gives no w=
    l_um: float  # None where the line gives no l=
    nf: int
    m: int
    line: int


@dataclass(frozen=True)
class Call:
    name: str
    nets: tuple
    subcircuit: str
    parameters: dict  # SI units
    m: int
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    pininfo: dict
    devices: list
    calls: list = field(default_factory=list)


# LINES AND NUMBERS

def _logical_lines(path):
    # Comments are dropped before joining, so a '+' line continues the last real line.
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.strip()
        if text.startswith("+"):
            if not lines:
                raise CdlError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and (not text.startswith("*") or text.upper().startswith("*.PININFO")):
            lines.append((number, text))
    return lines


def _parameters(path, number, name, words):
    """{key: value in SI units} of the key=value words of a device line."""
    found = {}
    for word in words:
        key, _, text = word.partition("=")
        match = NUMBER.fullmatch(text)
        if not match:
            raise CdlError(f"{path}:{number}: {name} {key}='{text}' is not a number")
        found[key.lower()] = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return found


def _whole(path, number, name, parameters, keys):
    for key in keys:
        if key in parameters:
            value = parameters[key]
            if value != int(value):
                raise CdlError(f"{path}:{number}: {name} has {key}={value:g}, not a whole number")
            return int(value)
    return 1


# READER

def read(path):
    """{name: Subcircuit} of a CDL file."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: CDL file not found")
    circuits = {}
    current = None
    for number, text in _logical_lines(path):
        words = text.split("$")[0].split()
        if not words:
            continue
        head = words[0].upper()
        if head == "*.PININFO":
            if current is None:
                raise CdlError(f"{path}:{number}: PININFO outside a subcircuit")
            for word in words[1:]:
                pin, _, kind = word.rpartition(":")
                if not pin or kind.upper() not in PIN_KINDS:
                    raise CdlError(f"{path}:{number}: PININFO entry '{word}' is not NAME:I, NAME:O or NAME:B")
                current.pininfo[pin] = kind.upper()
        elif head == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{path}:{number}: nested .SUBCKT")
            if len(words) < 2:
                raise CdlError(f"{path}:{number}: .SUBCKT without a name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], {}, [])
        elif head == ".ENDS":
            if current is None:
                raise CdlError(f"{path}:{number}: .ENDS without .SUBCKT")
            circuits[current.name] = current
            current = None
        elif current is None:
            raise CdlError(f"{path}:{number}: line outside a subcircuit: {text}")
        elif head.startswith("M"):
            current.devices.append(_transistor(path, number, words))
        elif head.startswith("X"):
            current.calls.append(_call(path, number, words))
        else:
            raise CdlError(f"{path}:{number}: only MOS devices and subcircuit calls are expected, found: {text}")
    if current is not None:
        raise CdlError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    if not circuits:
        raise CdlError(f"{path}: no subcircuit")
    return circuits


def _transistor(path, number, words):
    name = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5:
        raise CdlError(f"{path}:{number}: {name} needs four nodes and a model")
    parameters = _parameters(path, number, name, [word for word in words[1:] if "=" in word])
    sizes = [parameters[key] * 1e6 if key in parameters else None for key in ("w", "l")]
    return Transistor(name, *nodes, *sizes, _whole(path, number, name, parameters, ("ng", "nf")),
                      _whole(path, number, name, parameters, ("m",)), number)


def _call(path, number, words):
    name = words[0]
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) < 2:
        raise CdlError(f"{path}:{number}: {name} names no subcircuit")
    parameters = _parameters(path, number, name, [word for word in words[1:] if "=" in word])
    return Call(name, tuple(nets[:-1]), nets[-1], parameters, _whole(path, number, name, parameters, ("m",)), number)


def sized(path, device):
    """Raise CdlError where a transistor has no w= or l=."""
    for key, value in (("w", device.w_um), ("l", device.l_um)):
        if value is None:
            raise CdlError(f"{path}:{device.line}: {device.name} has no {key}=")


def compare_with_sizing(cdl_path, sizing_path, cell, tolerance_um=1e-4):
    """List every disagreement between the cell's CDL devices and its sizing rows."""
    circuits = read(cdl_path)
    if cell not in circuits:
        raise CdlError(f"{cdl_path}: no .SUBCKT {cell}")
    rows = {device.instance: device for device in sizing.load(sizing_path).get(cell, [])}
    problems = []
    seen = set()
    for device in circuits[cell].devices:
        sized(cdl_path, device)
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
