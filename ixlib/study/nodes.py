"""Strike targets of a cell, from cells/CELL/nodes.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ixlib import ROOT
from ixlib.char import function

CLASSES = ("storage", "voter", "filter", "output")
KEYS = {"class", "phase", "value"}
PHASES = ("clock high", "clock low")


class NodesError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    name: str
    kind: str
    phase: str | None = None  # clock phase in which a storage node holds its value
    value: str | None = None  # level as a function of the cell's pins, where the list gives one

    def level(self, pins):
        """0 or 1 that the node must hold with the pins at these values."""
        if self.value is None:
            raise NodesError(f"node {self.name} has no value")
        tree = function.parse(self.value, f"node {self.name}")
        missing = sorted(set(function.names(tree)) - set(pins))
        if missing:
            raise NodesError(f"node {self.name}: value {self.value!r} needs {', '.join(missing)}")
        return int(bool(function.evaluate(tree, pins)))


@dataclass(frozen=True)
class Targets:
    cell: str
    output: str
    nodes: tuple


def path_of(cell, root=ROOT):
    return Path(root) / "cells" / cell / "nodes.toml"


def load(cell, path=None):
    path = Path(path) if path else path_of(cell)
    if not path.is_file():
        raise NodesError(f"{path}: node list of {cell} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NodesError(f"{path}: {error}") from None
    unknown = set(data) - {"output", "nodes"}
    if unknown:
        raise NodesError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    output = data.get("output")
    if not isinstance(output, str) or not output:
        raise NodesError(f"{path}: no output named")
    table = data.get("nodes")
    if not isinstance(table, dict) or not table:
        raise NodesError(f"{path}: no [nodes]")

    nodes = []
    lowered = set()
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise NodesError(f"{path}: node {name} is not a table")
        if name.lower() in lowered:
            raise NodesError(f"{path}: node {name} is listed twice")
        lowered.add(name.lower())
        if set(entry) - KEYS:
            raise NodesError(f"{path}: node {name} has unknown key {', '.join(sorted(set(entry) - KEYS))}")
        kind = entry.get("class")
        if kind not in CLASSES:
            raise NodesError(f"{path}: node {name} has class {kind!r}, not one of {', '.join(CLASSES)}")
        phase = entry.get("phase")
        if kind == "storage" and not (isinstance(phase, str) and phase):
            raise NodesError(f"{path}: storage node {name} names no clock phase")
        if kind == "storage" and phase not in PHASES:
            raise NodesError(f"{path}: storage node {name} has phase {phase!r}, not one of {', '.join(PHASES)}")
        if kind != "storage" and phase is not None:
            raise NodesError(f"{path}: node {name} of class {kind} has a phase")
        value = entry.get("value")
        if value is not None:
            if not isinstance(value, str):
                raise NodesError(f"{path}: node {name} has a value that is not a function")
            try:
                function.parse(value, f"{path}: node {name}")
            except function.FunctionError as error:
                raise NodesError(str(error)) from None
        nodes.append(Node(name, kind, phase, value))
    return Targets(cell, output, tuple(nodes))
