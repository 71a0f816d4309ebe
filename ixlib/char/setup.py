"""Corners, grids and netlists that every characterisation run shares."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ixlib import ROOT


class SetupError(ValueError):
    pass


# GRIDS
# Five points each, taken from the kit's seven so that tables line up with
# sg13g2_stdcell and span its end points.
SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)

# Kit thresholds, in shares of the supply
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

STEP_NS = 0.01  # largest transient step
EDGE_NS = 0.1  # the measured input edge starts here
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

# Simulator options of signoff's arcs decks, so that both see the same numbers
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: str = None  # signoff's model and corner lines, in place of our own

    @property
    def section(self):
        return PROCESSES[self.process]


def _read_toml(path, seen):
    path = Path(path)
    if path in seen:
        raise SetupError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise SetupError(f"{path}: configuration not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None
    tables = [data]
    if "include" in data:
        tables = _read_toml(ROOT / data["include"] if not Path(data["include"]).is_absolute() else data["include"],
                            seen) + tables
    return tables


def corners(config=ROOT / "signoff" / "ixlib.toml"):
    """{name: Corner} from the sign-off configuration and the files it includes."""
    fields = {}
    for table in _read_toml(config, set()):
        for entry in table.get("corner", []):
            if "name" not in entry:
                raise SetupError(f"{config}: a [[corner]] has no name")
            merged = fields.setdefault(entry["name"], {})
            for key in ("process", "vdd", "temp"):
                if key in entry:
                    merged[key] = entry[key]
    found = {}
    for name, merged in fields.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in merged]
        if missing:
            raise SetupError(f"{config}: corner {name} has no {', '.join(missing)}")
        if merged["process"] not in PROCESSES:
            raise SetupError(f"{config}: corner {name} has process {merged['process']}")
        found[name] = Corner(name, merged["process"], float(merged["vdd"]), float(merged["temp"]))
    if not found:
        raise SetupError(f"{config}: no corner")
    return found


def corner(name, config=ROOT / "signoff" / "ixlib.toml"):
    known = corners(config)
    if name not in known:
        raise SetupError(f"corner {name} is not in {config} (known: {', '.join(known)})")
    return known[name]


# NETLISTS

SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)[ \t]*(.*)$", re.I | re.M)


def netlist_ports(path, cell):
    """Port order of the cell's .subckt line in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"{path}: extracted netlist not found; run `signoff extract signoff/ixlib.toml {cell}`")
    text = path.read_text(errors="replace")
    for match in SUBCKT.finditer(text):
        if match[1] == cell:
            ports = [word for word in match[2].split() if "=" not in word]
            if not ports:
                raise SetupError(f"{path}: .subckt {cell} has no ports")
            if not re.search(rf"^\s*\.ends\b", text[match.end():], re.I | re.M):
                raise SetupError(f"{path}: .subckt {cell} has no .ends")
            return ports
    raise SetupError(f"{path}: no .subckt {cell}")
