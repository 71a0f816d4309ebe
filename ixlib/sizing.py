"""Sizing table reader."""

import csv
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["cell", "instance", "model", "w_um", "l_um", "nf"]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
MIN_W_UM = 0.15  # per finger, Activ width of the kit's lv devices
MIN_L_UM = 0.13


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    instance: str
    model: str
    w_um: float
    l_um: float
    nf: int

    @property
    def finger_w_um(self):
        return self.w_um / self.nf


def _number(path, line, name, text, kind):
    try:
        value = kind(text)
    except (TypeError, ValueError):
        raise SizingError(f"{path}:{line}: {name} '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SizingError(f"{path}:{line}: {name} '{text}' is not a number")
    return value


def load(path):
    """Return {cell: [Device, ...]} in file order."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing table not found")
    cells = {}
    with path.open(newline="") as handle:
        # A comment takes a whole line (the run that chose the sizes, say), so a '#' inside a row still fails.
        rows = [(line, next(csv.reader([text]), [])) for line, text in enumerate(handle, start=1)
                if not text.startswith("#")]
        header_line, header = rows.pop(0) if rows else (1, None)
        if header != COLUMNS:
            raise SizingError(f"{path}:{header_line}: header must be {','.join(COLUMNS)}")
        for line, row in rows:
            if not row or all(not field.strip() for field in row):
                continue
            if len(row) != len(COLUMNS):
                raise SizingError(f"{path}:{line}: expected {len(COLUMNS)} fields, found {len(row)}")
            cell, instance, model = (field.strip() for field in row[:3])
            if not cell or not instance:
                raise SizingError(f"{path}:{line}: empty cell or instance name")
            if model not in MODELS:
                raise SizingError(f"{path}:{line}: model '{model}' is not one of {sorted(MODELS)}")
            w_um = _number(path, line, "w_um", row[3], float)
            l_um = _number(path, line, "l_um", row[4], float)
            nf = _number(path, line, "nf", row[5], int)
            if nf < 1:
                raise SizingError(f"{path}:{line}: nf {nf} must be at least 1")
            if w_um / nf < MIN_W_UM - 1e-9:
                raise SizingError(f"{path}:{line}: finger width {w_um / nf:g} um is below {MIN_W_UM} um")
            if l_um < MIN_L_UM - 1e-9:
                raise SizingError(f"{path}:{line}: length {l_um:g} um is below {MIN_L_UM} um")
            # Sizes must sit on the 5 nm layout grid, or the drawn device differs from the row.
            for name, value in (("w_um", w_um / nf), ("l_um", l_um)):
                if abs(value * 200 - round(value * 200)) > 1e-6:
                    raise SizingError(f"{path}:{line}: {name} {value:g} um is off the 5 nm grid")
            devices = cells.setdefault(cell, [])
            if any(device.instance == instance for device in devices):
                raise SizingError(f"{path}:{line}: {cell}/{instance} appears twice")
            devices.append(Device(cell, instance, model, w_um, l_um, nf))
    if not cells:
        raise SizingError(f"{path}: no devices")
    return cells


def cell_devices(path, cell):
    cells = load(path)
    if cell not in cells:
        raise SizingError(f"{path}: no rows for cell {cell}")
    return cells[cell]
