import importlib.util
from pathlib import Path

import klayout.db as db

from ixlib import cdl
from ixlib.layout import LayoutError
from ixlib.layout import template as row

DBU = 0.001
SUPPLIES = ("VDD", "VSS")


def units(value):
    return int(round(row.snap(value) / DBU))


def box(x0, y0, x1, y1):
    return db.Box(units(min(x0, x1)), units(min(y0, y1)), units(max(x0, x1)), units(max(y0, y1)))


class Rect:
    """Axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((row.snap(x0), row.snap(x1)))
        self.y0, self.y1 = sorted((row.snap(y0), row.snap(y1)))

    @classmethod
    def of(cls, dbox):
        return cls(dbox.left, dbox.bottom, dbox.right, dbox.top)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def xc(self):
        return row.snap((self.x0 + self.x1) / 2)

    @property
    def yc(self):
        return row.snap((self.y0 + self.y1) / 2)

    @property
    def width(self):
        return row.snap(self.x1 - self.x0)

    @property
    def height(self):
        return row.snap(self.y1 - self.y0)

    def gap(self, other):
        """Euclidean distance between two rectangles; 0 where they touch or overlap."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return row.snap((dx * dx + dy * dy) ** 0.5)

    def __repr__(self):
        return f"Rect({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"


# DEVICE GEOMETRY

class Device:
    """One Magic-drawn transistor, read back from its GDS and placed by the cell plan."""

    def __init__(self, cell, sizing, gate_side, path):
        self.cell = cell
        self.sizing = sizing
        self.name = sizing.instance
        self.model = sizing.model
        self.gate_side = gate_side
        self.path = Path(path)
        self.dx = None
        self.dy = None
        self.bare_sides = set()
        self.narrow_sides = set()
        self.regions = self._read()
        self._measure()

    @property
    def nmos(self):
        return self.model.endswith("nmos")

    def _read(self):
        layout = db.Layout()
        try:
            layout.read(str(self.path))
        except RuntimeError as error:
            raise LayoutError(f"{self.cell}: klayout: cannot read {self.path}: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{self.cell}: klayout: {self.path} holds {len(tops)} top cells, expected one")
        scale = db.ICplxTrans(layout.dbu / DBU)
        regions = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = (info.layer, info.datatype)
            region = db.Region(tops[0].begin_shapes_rec(index)).transformed(scale)
            regions[key] = regions.get(key, db.Region()) + region
        for key in regions:
            regions[key].merge()
        allowed = {row.ACTIV, row.GATPOLY, row.CONT, row.METAL1, row.PSD, row.NWELL}
        extra = sorted(key for key, region in regions.items() if key not in allowed and not region.is_empty())
        if extra:
            layers = ", ".join(f"{layer}/{datatype}" for layer, datatype in extra)
            raise LayoutError(f"{self.cell}: {self.name}: {self.path} draws layers the row does not allow ({layers})")
        return regions

    def _layer(self, key):
        return self.regions.get(key, db.Region())

    def _measure(self):
        activ = self._layer(row.ACTIV)
        poly = self._layer(row.GATPOLY)
        cont = self._layer(row.CONT)
        metal = self._layer(row.METAL1)
        gates = (activ & poly).merged()
        where = f"{self.cell}: {self.name}: {self.path}"
        if activ.count() != 1 or gates.count() != 1:
            raise LayoutError(f"{where}: expected one Activ and one gate, found {activ.count()} and {gates.count()}")

        gate = Rect.of(gates.bbox().to_dtype(DBU))
        # Magic may round or clip a size in its own checks, so compare what it drew.
        if abs(gate.height - self.sizing.finger_w_um) > 1e-6 or abs(gate.width - self.sizing.l_um) > 1e-6:
            raise LayoutError(
                f"{where}: gate drawn {gate.height:g} x {gate.width:g} um, sizing table asks "
                f"w {self.sizing.finger_w_um:g} l {self.sizing.l_um:g}"
            )

        pad_cont = cont.outside(activ)
        wanted = 0 if self.gate_side == "none" else 1
        if pad_cont.count() != wanted:
            raise LayoutError(f"{where}: expected {'one' if wanted else 'no'} gate contact, found {pad_cont.count()}")
        self._gate = gate
        self._activ = Rect.of(activ.bbox().to_dtype(DBU))
        self._poly = Rect.of(poly.bbox().to_dtype(DBU))
        if wanted:
            self._pad_cont = Rect.of(pad_cont.bbox().to_dtype(DBU))
            pad_metal = metal.interacting(pad_cont)
            self._pad = Rect.of(pad_metal.bbox().to_dtype(DBU))
            self._pad_poly = Rect.of((poly & pad_cont.sized(units(row.CONT_POLY_ENCLOSURE))).bbox().to_dtype(DBU))
            if (self._pad_cont.yc > gate.yc) != (self.gate_side == "top"):
                raise LayoutError(f"{where}: gate contact is not on the {self.gate_side} side")
        else:
            self._pad = self._pad_poly = None

        sides = {}
        self._side_shapes = {}
        for side, keep in (("left", lambda r: r.xc < gate.xc), ("right", lambda r: r.xc > gate.xc)):
            contacts = db.Region([
                contact for contact in cont.inside(activ).each() if keep(Rect.of(contact.bbox().to_dtype(DBU)))
            ])
            if contacts.is_empty():
                raise LayoutError(f"{where}: no {side} diffusion contact")
            sides[side] = Rect.of(metal.interacting(contacts).bbox().to_dtype(DBU))
            self._side_shapes[side] = (contacts, metal.interacting(contacts))
        self._left = sides["left"]
        self._right = sides["right"]

    # PLACEMENT

    def place(self, x, bottom=None, top=None):
        """Put the gate centre on x and the Activ bottom (or top) on the given y."""
        if (bottom is None) == (top is None):
            raise LayoutError(f"{self.cell}: {self.name}: place needs exactly one of bottom and top")
        self.dx = row.snap(x - self._gate.xc)
        y = bottom if bottom is not None else top - self._activ.height
        self.dy = row.snap(y - self._activ.y0)
        return self

    @property
    def placed(self):
        return self.dx is not None

    def bare(self, side, narrow=False):
        """Leave one side's diffusion without contacts or Metal1, as a node inside a series stack.

        With narrow, the side's Activ is also cut back to the gate's span. That drops the
        wide ends that Magic draws around the contacts of a narrow device, so a neighbour
        whose gate has the same span can stand a GatPoly space away.
        """
        if side not in ("left", "right"):
            raise LayoutError(f"{self.cell}: {self.name}: diffusion side '{side}' is not left or right")
        self.bare_sides.add(side)
        if narrow:
            self.narrow_sides.add(side)
        return self

    def _at(self, rect):
        if not self.placed:
            return rect
        return rect.moved(self.dx, self.dy)

    @property
    def w(self):
        return self._gate.height

    @property
    def l(self):
        return self._gate.width

    @property
    def activ(self):
        return self._at(self._activ)

    @property
    def gate(self):
        return self._at(self._gate)

    @property
    def poly(self):
        """The device's whole GatPoly, end caps included."""
        return self._at(self._poly)

    @property
    def pad(self):
        return self._at(self._pad) if self._pad else None

    @property
    def pad_poly(self):
        return self._at(self._pad_poly) if self._pad_poly else None

    @property
    def left(self):
        return self._at(self._left)

    @property
    def right(self):
        return self._at(self._right)

    @property
    def contact_offset(self):
        """Gate centre to diffusion contact centre."""
        return row.snap(self._right.xc - self._gate.xc)

    @property
    def pad_reach(self):
        """Activ edge to the far edge of the gate contact's Metal1."""
        if self._pad is None:
            return 0.0
        if self.gate_side == "top":
            return row.snap(self._pad.y1 - self._activ.y1)
        return row.snap(self._activ.y0 - self._pad.y0)

    def shapes(self):
        trans = db.Trans(units(self.dx), units(self.dy))
        regions = dict(self.regions)
        for side in sorted(self.bare_sides):
            contacts, metal = self._side_shapes[side]
            regions[row.CONT] = regions[row.CONT] - contacts
            regions[row.METAL1] = regions[row.METAL1] - metal
        gate, activ = self._gate, self._activ
        for side in sorted(self.narrow_sides):
            x0, x1 = (activ.x0, gate.x0) if side == "left" else (gate.x1, activ.x1)
            beside = db.Region([box(x0, activ.y0, x1, gate.y0), box(x0, gate.y1, x1, activ.y1)])
            regions[row.ACTIV] = regions[row.ACTIV] - beside
        return {key: region.transformed(trans) for key, region in regions.items()}


# CELL

class Cell:
    """The canvas a cell plan draws on."""

    def __init__(self, name, devices, plan_path):
        self.name = name
        self.devices = devices
        self.plan_path = plan_path
        self.width = None
        self.layers = {}
        self.pins = []

    def device(self, name):
        if name not in self.devices:
            raise LayoutError(f"{self.plan_path}: no device {name} in the sizing table for {self.name}")
        return self.devices[name]

    def _add(self, layer, rect):
        self.layers.setdefault(layer, db.Region()).insert(box(rect.x0, rect.y0, rect.x1, rect.y1))
        return rect

    def metal(self, x0, y0, x1, y1):
        rect = Rect(x0, y0, x1, y1)
        if rect.width < row.METAL1_WIDTH - 1e-9 or rect.height < row.METAL1_WIDTH - 1e-9:
            raise LayoutError(f"{self.plan_path}: Metal1 {rect} is narrower than {row.METAL1_WIDTH} um")
        return self._add(row.METAL1, rect)

    def activ(self, x0, y0, x1, y1):
        rect = Rect(x0, y0, x1, y1)
        if rect.width < row.ACTIV_WIDTH - 1e-9 or rect.height < row.ACTIV_WIDTH - 1e-9:
            raise LayoutError(f"{self.plan_path}: Activ {rect} is narrower than {row.ACTIV_WIDTH} um")
        return self._add(row.ACTIV, rect)

    def poly(self, x0, y0, x1, y1):
        rect = Rect(x0, y0, x1, y1)
        if rect.width < row.POLY_WIDTH - 1e-9 or rect.height < row.POLY_WIDTH - 1e-9:
            raise LayoutError(f"{self.plan_path}: GatPoly {rect} is narrower than {row.POLY_WIDTH} um")
        return self._add(row.GATPOLY, rect)

    def gate_contact(self, x, y, upright=False):
        """A GatPoly contact centred on (x, y) with the Metal1 that Magic draws on its own.

        Upright, the Metal1 runs past the contact above and below it instead of to its sides.
        """
        half = row.CONT_SIZE / 2
        reach = half + row.CONT_POLY_ENCLOSURE
        contact = Rect(x - half, y - half, x + half, y + half)
        for device in self.devices.values():
            if device.placed and device.activ.gap(contact) < row.CONT_POLY_ACTIV_SPACE - 1e-9:
                raise LayoutError(f"{self.plan_path}: gate contact at ({x:g}, {y:g}) is {device.activ.gap(contact):g} um "
                                  f"from the Activ of {device.name}, below {row.CONT_POLY_ACTIV_SPACE} um")
        self._add(row.GATPOLY, Rect(x - reach, y - reach, x + reach, y + reach))
        self._add(row.CONT, Rect(x - half, y - half, x + half, y + half))
        end = row.METAL1_CONT_END
        if upright:
            return self._add(row.METAL1, Rect(x - half, y - half - end, x + half, y + half + end))
        return self._add(row.METAL1, Rect(x - half - end, y - half, x + half + end, y + half))

    def pin(self, net, x0, y0, x1, y1):
        rect = self.metal(x0, y0, x1, y1)
        self.pins.append((net, rect))
        return rect


# PLAN LOADING

def load_plan(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: cell plan not found")
    spec = importlib.util.spec_from_file_location(f"ixlib_plan_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise LayoutError(f"{path}: cannot be read: {type(error).__name__}: {error}") from None
    for name, kind, wanted in (("WIDTH", (int, float), "a number"), ("GATES", dict, "a dict")):
        if not isinstance(getattr(module, name, None), kind):
            raise LayoutError(f"{path}: {name} is missing or is not {wanted}")
    if not callable(getattr(module, "draw", None)):
        raise LayoutError(f"{path}: draw(cell) is missing")
    return module


def match_devices(cell, plan, plan_path, sizing_devices, sizing_path):
    """Pair the plan's devices with the sizing rows; each side must name every device of the other."""
    rows = {device.instance: device for device in sizing_devices}
    unsized = [name for name in plan.GATES if name not in rows]
    if unsized:
        raise LayoutError(f"{plan_path}: {', '.join(unsized)} not in {sizing_path} for {cell}")
    unplaced = [name for name in rows if name not in plan.GATES]
    if unplaced:
        raise LayoutError(f"{plan_path}: does not place {', '.join(unplaced)} from {sizing_path}")
    for name, device in rows.items():
        if device.nf != 1:
            raise LayoutError(f"{plan_path}: {name} has nf {device.nf}; only single-finger devices are placed")
    return [(rows[name], plan.GATES[name]) for name in rows]


def schematic_ports(path, cell):
    try:
        subcircuits = cdl.read(path)
    except cdl.CdlError as error:
        raise LayoutError(str(error)) from None
    if cell not in subcircuits:
        raise LayoutError(f"{path}: no .SUBCKT {cell}")
    return subcircuits[cell].ports


# CHECKS

def check_width(cell, width, plan_path):
    if width <= 0 or not row.on_grid(width, row.SITE):
        raise LayoutError(f"{plan_path}: width {width:g} um of {cell} is not a positive multiple of {row.SITE} um")


def check_pin(cell, net, rect, width, plan_path):
    track = round(rect.xc / row.SITE) * row.SITE
    tracks = [k * row.SITE for k in range(1, int(round(width / row.SITE)))]
    covered = [x for x in tracks if rect.x0 - 1e-9 <= x <= rect.x1 + 1e-9]
    if not covered:
        raise LayoutError(
            f"{plan_path}: pin {net} of {cell} at x {rect.x0:g} to {rect.x1:g} covers no track "
            f"(nearest {track:g}, tracks every {row.SITE} um)"
        )
    if rect.height < row.PIN_LENGTH - 1e-9:
        raise LayoutError(f"{plan_path}: pin {net} of {cell} is {rect.height:g} um long, below {row.PIN_LENGTH} um")


def check_inside(cell, width, layers, plan_path):
    """Inner shapes keep half their spacing from the cell's sides, so any two cells abut."""
    rails = db.Region()
    rails.insert(box(0, -row.RAIL_HALF, width, row.RAIL_HALF))
    rails.insert(box(0, row.HEIGHT - row.RAIL_HALF, width, row.HEIGHT + row.RAIL_HALF))
    metal = layers.get(row.METAL1, db.Region()).merged()
    pieces = {
        "Metal1": (metal.not_interacting(rails) + (metal.interacting(rails) - rails)).merged(),
        "Activ": layers.get(row.ACTIV, db.Region()),
        "GatPoly": layers.get(row.GATPOLY, db.Region()),
    }
    margins = {"Metal1": row.EDGE_MARGIN, "Activ": row.ACTIV_SPACE / 2, "GatPoly": row.POLY_SPACE / 2}
    # M1.e asks more room beside wide Metal1, and a neighbour's wire may lie half a space from its side
    half_wide = units(row.METAL1_WIDE / 2)
    pieces["wide Metal1"] = pieces["Metal1"].sized(-half_wide).sized(half_wide)
    margins["wide Metal1"] = row.METAL1_RAIL_SPACE / 2
    for name, region in pieces.items():
        if region.is_empty():
            continue
        extent = region.bbox().to_dtype(DBU)
        margin = margins[name]
        if extent.left < margin - 1e-9 or extent.right > width - margin + 1e-9:
            raise LayoutError(
                f"{plan_path}: {name} of {cell} reaches x {extent.left:g} to {extent.right:g}; "
                f"inner shapes must stay {margin:g} um inside 0 to {width:g}"
            )


def check_bands(cell, devices, plan_path):
    for device in devices.values():
        low, high = (row.NMOS_FLOOR, row.NMOS_CEILING) if device.nmos else (row.PMOS_FLOOR, row.PMOS_CEILING)
        gate = device.gate
        if gate.y0 < low - 1e-9 or gate.y1 > high + 1e-9:
            raise LayoutError(
                f"{plan_path}: {device.name} gate spans y {gate.y0:g} to {gate.y1:g}, outside its row "
                f"band {low:g} to {high:g} (w {device.w:g} um)"
            )


SIDES = ("left", "right")


def corridors(metal, pin, side, width):
    """Free bands (y0, y1) for a horizontal Metal1 wire from the cell's side to the pin.

    The wire is one Metal1 width high, lies within the pin's height, and stays a Metal1
    space clear of every Metal1 shape that is not joined to the pin.
    """
    if side not in SIDES:
        raise LayoutError(f"corridor side '{side}' is not left or right")
    if not 0 <= pin.x0 <= pin.x1 <= width:
        raise LayoutError(f"pin {pin} lies outside the cell's width {width:g} um")
    metal = metal.merged()
    own = db.Region(box(pin.x0, pin.y0, pin.x1, pin.y1))
    others = metal.not_interacting(own)
    clear = units(row.METAL1_SPACE) - 1
    free = []
    steps = int(round((pin.height - row.METAL1_WIDTH) / row.GRID))
    for step in range(steps + 1):
        y = row.snap(pin.y0 + step * row.GRID)
        x0, x1 = (0.0, pin.x0) if side == "left" else (pin.x1, width)
        wire = db.Region(box(x0, y, x1, y + row.METAL1_WIDTH)).sized(clear, clear, 0)
        if not others.interacting(wire).is_empty():
            continue
        if free and abs(free[-1][1] - (y + row.METAL1_WIDTH - row.GRID)) < 1e-9:
            free[-1] = (free[-1][0], row.snap(y + row.METAL1_WIDTH))
        else:
            free.append((y, row.snap(y + row.METAL1_WIDTH)))
    return free


def check_corridors(cell, wanted, layers, pins, width, plan_path):
    """Each pin named in wanted can be reached from its side by a wire that crosses no other net."""
    metal = layers.get(row.METAL1, db.Region())
    for net, side in wanted.items():
        if side not in SIDES:
            raise LayoutError(f"{plan_path}: corridor of {net} goes to '{side}', not left or right")
        rects = [rect for name, rect in pins if name == net]
        if not rects:
            raise LayoutError(f"{plan_path}: corridor names {net}, which has no pin")
        if not any(corridors(metal, rect, side, width) for rect in rects):
            raise LayoutError(f"{plan_path}: pin {net} of {cell} has no free Metal1 corridor to the {side} side")


# ROW FURNITURE

def add_row(layers, width):
    def add(layer, *coords):
        layers.setdefault(layer, db.Region()).insert(box(*coords))

    top = row.HEIGHT
    add(row.BOUNDARY, 0, 0, width, top)

    # rails
    add(row.METAL1, 0, -row.RAIL_HALF, width, row.RAIL_HALF)
    add(row.METAL1, 0, top - row.RAIL_HALF, width, top + row.RAIL_HALF)

    # substrate and well taps
    add(row.ACTIV, 0, -row.TAP_HALF, width, row.TAP_HALF)
    add(row.PSD, -row.IMPLANT_OVERHANG, -row.TAP_PSD_HALF, width + row.IMPLANT_OVERHANG, row.TAP_PSD_HALF)
    add(row.ACTIV, 0, top - row.TAP_HALF, width, top + row.TAP_HALF)
    half = row.CONT_SIZE / 2
    sites = int(round(width / row.SITE))
    for site in range(sites):
        x = (site + 0.5) * row.SITE
        add(row.CONT, x - half, -half, x + half, half)
        add(row.CONT, x - half, top - half, x + half, top + half)

    # well and pMOS implant
    add(row.NWELL, -row.NWELL_OVERHANG, row.NWELL_BOTTOM, width + row.NWELL_OVERHANG, row.NWELL_TOP)
    add(row.PSD, -row.IMPLANT_OVERHANG, row.PSD_BOTTOM, width + row.IMPLANT_OVERHANG, row.PSD_TOP)


def drop_shared_contacts(devices):
    """Keep one set of diffusion contacts where two devices share a contact column.

    Magic spaces each device's contacts over its own width, so on a shared
    diffusion of two widths the two sets overlap; the wider device's set is kept.
    """
    kept = db.Region()
    shapes = {}
    for device in sorted(devices.values(), key=lambda d: -d.w):
        layers = device.shapes()
        activ = layers[row.ACTIV]
        cont = layers.get(row.CONT, db.Region())
        diffusion = cont.inside(activ)
        spaced = db.Region()
        for contact in diffusion.each():
            near = kept.interacting(db.Region(contact.sized(units(row.CONT_SPACE) - 1)))
            if near.is_empty():
                spaced.insert(contact)
        kept += spaced
        layers[row.CONT] = cont.outside(activ) + spaced
        shapes[device.name] = layers
    return shapes


def assemble(cell, plan, devices, plan_path, ports):
    canvas = Cell(cell, devices, plan_path)
    check_width(cell, plan.WIDTH, plan_path)
    canvas.width = row.snap(plan.WIDTH)
    try:
        plan.draw(canvas)
    except LayoutError:
        raise
    except Exception as error:
        raise LayoutError(f"{plan_path}: draw failed: {type(error).__name__}: {error}") from None

    unplaced = [name for name, device in devices.items() if not device.placed]
    if unplaced:
        raise LayoutError(f"{plan_path}: draw left {', '.join(unplaced)} unplaced")
    check_bands(cell, devices, plan_path)

    layers = {}
    for shapes in drop_shared_contacts(devices).values():
        for key, region in shapes.items():
            layers[key] = layers.get(key, db.Region()) + region
    for key, region in canvas.layers.items():
        layers[key] = layers.get(key, db.Region()) + region
    check_inside(cell, canvas.width, layers, plan_path)
    add_row(layers, canvas.width)

    signals = [port for port in ports if port not in SUPPLIES]
    named = [net for net, _ in canvas.pins]
    missing = [port for port in signals if port not in named]
    if missing:
        raise LayoutError(f"{plan_path}: no pin for {', '.join(missing)}")
    for net, rect in canvas.pins:
        if net not in signals:
            raise LayoutError(f"{plan_path}: pin {net} is not a signal port of {cell}")
        check_pin(cell, net, rect, canvas.width, plan_path)

    wanted = getattr(plan, "CORRIDORS", {})
    if not isinstance(wanted, dict):
        raise LayoutError(f"{plan_path}: CORRIDORS is not a dict")
    check_corridors(cell, wanted, layers, canvas.pins, canvas.width, plan_path)

    pins = [(net, rect) for net, rect in canvas.pins]
    pins.append(("VSS", Rect(0, -row.RAIL_HALF, canvas.width, row.RAIL_HALF)))
    pins.append(("VDD", Rect(0, row.HEIGHT - row.RAIL_HALF, canvas.width, row.HEIGHT + row.RAIL_HALF)))
    return layers, pins, canvas.width


def write_gds(cell, layers, pins, path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for (layer, datatype), region in sorted(layers.items()):
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(region.merged())
    pin_index = layout.layer(*row.METAL1_PIN)
    label_index = layout.layer(*row.METAL1_LABEL)
    for net, rect in pins:
        top.shapes(pin_index).insert(box(rect.x0, rect.y0, rect.x1, rect.y1))
        top.shapes(label_index).insert(db.Text(net, db.Trans(units(rect.xc), units(rect.yc))))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        layout.write(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{cell}: klayout: cannot write {path}: {error}") from None
    return path
