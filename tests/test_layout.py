import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from ixlib import ROOT
from ixlib import sizing
from ixlib.layout import LayoutError
from ixlib.layout import assemble
from ixlib.layout import magic
from ixlib.layout import parts
from ixlib.layout import template as row
from ixlib.layout.__main__ import build

CASES = Path(__file__).resolve().parent / "cases"
CELL = "ixst_inv_1"
PLAN = ROOT / "cells" / CELL / "layout.py"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
CSV = ROOT / "sizing" / "ixlib.csv"


def project(tmp_path, plan=None, table=None):
    """A throw-away project root holding the cell's plan, schematic and sizing table."""
    cell_dir = tmp_path / "cells" / CELL
    cell_dir.mkdir(parents=True)
    shutil.copy(CDL, cell_dir)
    if plan is not False:
        (cell_dir / "layout.py").write_text(plan if plan is not None else PLAN.read_text())
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "ixlib.csv").write_text(table if table is not None else CSV.read_text())
    return tmp_path


def resized(instance, width):
    lines = []
    for line in CSV.read_text().splitlines():
        fields = line.split(",")
        if fields[:2] == [CELL, instance]:
            fields[3] = f"{width:.3f}"
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def run_build(root, **options):
    return build(CELL, root=root, build_dir=root / "build", **options)


# ROW LIMITS

def test_width_on_the_site_grid_passes():
    assemble.check_width(CELL, 7 * row.SITE, PLAN)


@pytest.mark.parametrize("width", [7 * row.SITE + 0.005, 7 * row.SITE - 0.005, 0.0])
def test_width_off_the_site_grid_is_rejected(width):
    with pytest.raises(LayoutError, match="multiple of 0.48"):
        assemble.check_width(CELL, width, PLAN)


def test_pin_on_a_track_passes():
    assemble.check_pin(CELL, "A", assemble.Rect(1.44, 1.0, 1.60, 1.33), 3.36, PLAN)


def test_pin_just_off_a_track_is_rejected():
    with pytest.raises(LayoutError, match="covers no track"):
        assemble.check_pin(CELL, "A", assemble.Rect(1.445, 1.0, 1.605, 1.33), 3.36, PLAN)


def test_pin_on_the_cell_side_is_rejected():
    with pytest.raises(LayoutError, match="covers no track"):
        assemble.check_pin(CELL, "A", assemble.Rect(3.30, 1.0, 3.46, 1.5), 3.36, PLAN)


def test_pin_just_short_is_rejected():
    with pytest.raises(LayoutError, match="below 0.33"):
        assemble.check_pin(CELL, "A", assemble.Rect(1.44, 1.0, 1.60, 1.325), 3.36, PLAN)


def shape_at(layer, x0, x1, y0=1.0, y1=1.5):
    return {layer: db.Region(assemble.box(x0, y0, x1, y1))}


@pytest.mark.parametrize("layer, margin", [(row.METAL1, 0.09), (row.ACTIV, 0.105), (row.GATPOLY, 0.09)])
def test_inner_shapes_at_half_spacing_pass(layer, margin):
    assemble.check_inside(CELL, 3.36, shape_at(layer, margin, margin + 0.2), PLAN)
    assemble.check_inside(CELL, 3.36, shape_at(layer, 3.16 - margin, 3.36 - margin), PLAN)


@pytest.mark.parametrize("layer, margin", [(row.METAL1, 0.09), (row.ACTIV, 0.105), (row.GATPOLY, 0.09)])
def test_inner_shapes_past_half_spacing_are_rejected(layer, margin):
    with pytest.raises(LayoutError, match="inside 0 to 3.36"):
        assemble.check_inside(CELL, 3.36, shape_at(layer, margin - 0.005, 1.0), PLAN)
    with pytest.raises(LayoutError, match="inside 0 to 3.36"):
        assemble.check_inside(CELL, 3.36, shape_at(layer, 2.0, 3.36 - margin + 0.005), PLAN)


def test_wire_leaving_a_rail_keeps_half_spacing():
    assemble.check_inside(CELL, 3.36, shape_at(row.METAL1, 0.09, 0.25, 0.0, 1.0), PLAN)
    with pytest.raises(LayoutError, match="Metal1 of ixst_inv_1 reaches x 0.085"):
        assemble.check_inside(CELL, 3.36, shape_at(row.METAL1, 0.085, 0.245, 0.0, 1.0), PLAN)


@pytest.mark.parametrize("width", [0.305, 0.40])
def test_wide_metal_keeps_the_wide_spacing_margin(width):
    assemble.check_inside(CELL, 3.36, shape_at(row.METAL1, 0.11, 0.11 + width), PLAN)
    assemble.check_inside(CELL, 3.36, shape_at(row.METAL1, 3.25 - width, 3.25), PLAN)
    with pytest.raises(LayoutError, match="wide Metal1 of ixst_inv_1 reaches x 0.105"):
        assemble.check_inside(CELL, 3.36, shape_at(row.METAL1, 0.105, 0.105 + width), PLAN)
    with pytest.raises(LayoutError, match="wide Metal1"):
        assemble.check_inside(CELL, 3.36, shape_at(row.METAL1, 3.255 - width, 3.255), PLAN)


def test_metal_of_exactly_the_wide_width_keeps_the_narrow_margin():
    assemble.check_inside(CELL, 3.36, shape_at(row.METAL1, 0.09, 0.39), PLAN)


def gate_at(model, y0, y1):
    device = SimpleNamespace(name="N0", model=model, nmos=model.endswith("nmos"), w=y1 - y0,
                             gate=assemble.Rect(0.0, y0, 0.13, y1))
    return {"N0": device}


def test_gates_inside_their_bands_pass():
    assemble.check_bands(CELL, gate_at("sg13_lv_nmos", row.NMOS_FLOOR, row.NMOS_CEILING), PLAN)
    assemble.check_bands(CELL, gate_at("sg13_lv_pmos", row.PMOS_FLOOR, row.PMOS_CEILING), PLAN)


@pytest.mark.parametrize("model, y0, y1", [
    ("sg13_lv_nmos", row.NMOS_FLOOR - 0.005, 1.0),
    ("sg13_lv_nmos", 1.0, row.NMOS_CEILING + 0.005),
    ("sg13_lv_pmos", row.PMOS_FLOOR - 0.005, 2.6),
    ("sg13_lv_pmos", 2.6, row.PMOS_CEILING + 0.005),
])
def test_gates_past_their_bands_are_rejected(model, y0, y1):
    with pytest.raises(LayoutError, match="outside its row band"):
        assemble.check_bands(CELL, gate_at(model, y0, y1), PLAN)


def test_gate_contact_side_must_be_top_or_bottom():
    device = sizing.Device(CELL, "N0", "sg13_lv_nmos", 0.8, 0.13, 1)
    with pytest.raises(LayoutError, match="N0: gate contact side 'left'"):
        magic.device_options(device, "left")


# PLAN AND SIZING GUARDS

def test_missing_plan_names_the_file(tmp_path):
    root = project(tmp_path, plan=False)
    with pytest.raises(LayoutError, match=r"cells/ixst_inv_1/layout\.py: cell plan not found"):
        run_build(root)


def test_garbled_plan_names_the_file(tmp_path):
    root = project(tmp_path, plan=(CASES / "layout_garbled.py").read_text())
    with pytest.raises(LayoutError, match=r"cells/ixst_inv_1/layout\.py: cannot be read: SyntaxError"):
        run_build(root)


def test_plan_without_draw_names_the_file(tmp_path):
    root = project(tmp_path, plan='WIDTH = 3.36\nGATES = {"N0": "top"}\n')
    with pytest.raises(LayoutError, match=r"layout\.py: draw\(cell\) is missing"):
        run_build(root)


def test_plan_device_without_sizing_row_names_the_file(tmp_path):
    plan = PLAN.read_text().replace('    "P2": "bottom",\n', '    "P2": "bottom",\n    "P3": "bottom",\n')
    assert '"P3"' in plan
    root = project(tmp_path, plan=plan)
    with pytest.raises(LayoutError, match=r"layout\.py: P3 not in .*ixlib\.csv"):
        run_build(root)


def test_sizing_row_the_plan_does_not_place_names_the_file(tmp_path):
    table = CSV.read_text() + f"{CELL},N3,sg13_lv_nmos,0.40,0.13,1\n"
    root = project(tmp_path, table=table)
    with pytest.raises(LayoutError, match=r"layout\.py: does not place N3 from .*ixlib\.csv"):
        run_build(root)


def test_cell_without_sizing_rows_is_rejected(tmp_path):
    table = "\n".join(line for line in CSV.read_text().splitlines() if not line.startswith(CELL)) + "\n"
    table += "other_cell,N0,sg13_lv_nmos,0.40,0.13,1\n"
    root = project(tmp_path, table=table)
    with pytest.raises(LayoutError, match="no rows for cell ixst_inv_1"):
        run_build(root)


def test_schematic_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT other X Y\n.ENDS\n.SUBCKT ixst_inv_1 A\n+ Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos\n.ENDS\n")
    assert assemble.schematic_ports(path, CELL) == ["A", "Y", "VDD", "VSS"]


def test_schematic_without_the_cell_names_the_file(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT ixst_inv_2 A Y VDD VSS\n.ENDS\n")
    with pytest.raises(LayoutError, match=r"cell\.cdl: no \.SUBCKT ixst_inv_1"):
        assemble.schematic_ports(path, CELL)


# MAGIC STEP

def drawn():
    return [(device, assemble.load_plan(PLAN).GATES[device.instance]) for device in sizing.cell_devices(CSV, CELL)]


def test_tcl_carries_the_width_from_the_sizing_table(tmp_path):
    table = tmp_path / "ixlib.csv"
    table.write_text(resized("N0", 0.85))
    devices = [(device, "top") for device in sizing.cell_devices(table, CELL) if device.instance == "N0"]
    magic.write_tcl(CELL, devices, tmp_path / "cell.tcl", tmp_path / "devices")
    lines = [line for line in (tmp_path / "cell.tcl").read_text().splitlines() if "magic::gencell" in line]
    assert len(lines) == 1
    assert "sg13g2::sg13_lv_nmos N0 w 0.85 l 0.13 nf 1" in lines[0]
    assert "viasrc 0 viadrn 0 viagate 0" in lines[0]
    assert "topc 1 botc 0" in lines[0]


def test_magic_that_writes_no_gds_names_the_file(tmp_path):
    outputs = magic.write_tcl(CELL, drawn()[:1], tmp_path / "cell.tcl", tmp_path / "devices")
    with pytest.raises(LayoutError, match=r"ixst_inv_1: magic: N0 was not written to .*devices/N0\.gds"):
        magic.run(CELL, tmp_path / "cell.tcl", outputs, magic=str(CASES / "layout_silent_magic.sh"))


def test_magic_that_fails_names_the_cell_and_step(tmp_path):
    outputs = magic.write_tcl(CELL, drawn()[:1], tmp_path / "cell.tcl", tmp_path / "devices")
    with pytest.raises(LayoutError, match=r"ixst_inv_1: magic: exit 2 .*\n.*no such generator"):
        magic.run(CELL, tmp_path / "cell.tcl", outputs, magic=str(CASES / "layout_failing_magic.sh"))


def test_missing_magic_executable_is_named(tmp_path):
    outputs = magic.write_tcl(CELL, drawn()[:1], tmp_path / "cell.tcl", tmp_path / "devices")
    with pytest.raises(LayoutError, match="magic: executable '.*no-magic-here' not found"):
        magic.run(CELL, tmp_path / "cell.tcl", outputs, magic=str(tmp_path / "no-magic-here"))


def test_magic_draws_one_device_as_the_table_asks(tmp_path):
    device = next(device for device in sizing.cell_devices(CSV, CELL) if device.instance == "P1")
    outputs = magic.write_tcl(CELL, [(device, "bottom")], tmp_path / "cell.tcl", tmp_path / "devices")
    magic.run(CELL, tmp_path / "cell.tcl", outputs)

    drawn_device = assemble.Device(CELL, device, "bottom", outputs["P1"])
    assert drawn_device.w == pytest.approx(device.w_um)
    assert drawn_device.pad.yc < drawn_device.gate.y0

    # A table row that Magic's drawing does not match stops the build.
    wider = sizing.Device(CELL, "P1", device.model, device.w_um + 0.05 * device.nf, device.l_um, device.nf)
    message = (f"gate drawn {device.finger_w_um:g} x {device.l_um:g} um, "
               f"sizing table asks w {wider.finger_w_um:g}")
    with pytest.raises(LayoutError, match=r"P1: .*P1\.gds: " + re.escape(message)):
        assemble.Device(CELL, wider, "bottom", outputs["P1"])
    with pytest.raises(LayoutError, match="gate contact is not on the top side"):
        assemble.Device(CELL, device, "top", outputs["P1"])


def test_device_without_gate_contact(tmp_path):
    device = next(device for device in sizing.cell_devices(CSV, CELL) if device.instance == "N1")
    assert "topc 0 botc 0" in " ".join(f"{key} {value}" for key, value in magic.device_options(device, "none").items())
    outputs = magic.write_tcl(CELL, [(device, "none")], tmp_path / "cell.tcl", tmp_path / "devices")
    magic.run(CELL, tmp_path / "cell.tcl", outputs)

    bare = assemble.Device(CELL, device, "none", outputs["N1"])
    assert bare.pad is None and bare.pad_poly is None and bare.pad_reach == 0.0
    assert bare.poly.y0 < bare.activ.y0 and bare.poly.y1 > bare.activ.y1

    # A device drawn with a contact is refused where the plan asked for none, and the reverse.
    with pytest.raises(LayoutError, match="expected one gate contact, found 0"):
        assemble.Device(CELL, device, "top", outputs["N1"])
    outputs = magic.write_tcl(CELL, [(device, "top")], tmp_path / "cell.tcl", tmp_path / "devices")
    magic.run(CELL, tmp_path / "cell.tcl", outputs)
    with pytest.raises(LayoutError, match="expected no gate contact, found 1"):
        assemble.Device(CELL, device, "none", outputs["N1"])


def test_gate_contact_drawn_by_the_plan():
    canvas = assemble.Cell(CELL, {}, PLAN)
    metal = canvas.gate_contact(1.0, 1.5)
    assert (metal.width, metal.height) == pytest.approx((row.CONT_SIZE + 2 * row.METAL1_CONT_END, row.CONT_SIZE))
    poly = canvas.layers[row.GATPOLY].bbox()
    reach = row.CONT_SIZE + 2 * row.CONT_POLY_ENCLOSURE
    assert (poly.width() * assemble.DBU, poly.height() * assemble.DBU) == pytest.approx((reach, reach))
    assert canvas.layers[row.CONT].count() == 1


def test_device_gds_that_cannot_be_read_names_the_file(tmp_path):
    path = tmp_path / "N0.gds"
    path.write_text("not a stream file")
    device = sizing.Device(CELL, "N0", "sg13_lv_nmos", 0.8, 0.13, 1)
    with pytest.raises(LayoutError, match=r"ixst_inv_1: klayout: cannot read .*N0\.gds"):
        assemble.Device(CELL, device, "top", path)


# WHOLE CELL

def gate_heights(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*row.ACTIV)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*row.GATPOLY)))
    return sorted(round(gate.bbox().height() * layout.dbu, 3) for gate in (activ & poly).merged().each())


def finger_widths(table):
    return sorted(round(device.finger_w_um, 3) for device in sizing.cell_devices(table, CELL) for _ in range(device.nf))


def test_new_width_in_the_table_gives_a_new_layout(tmp_path):
    n0 = next(device for device in sizing.cell_devices(CSV, CELL) if device.instance == "N0")
    narrower = n0.w_um - 0.1 * n0.nf
    root = project(tmp_path, table=resized("N0", narrower))
    expected = finger_widths(root / "sizing" / "ixlib.csv")
    assert round(n0.finger_w_um - 0.1, 3) in expected and expected != finger_widths(CSV)

    gds, width = run_build(root)
    assert width == pytest.approx(7 * row.SITE)
    assert gate_heights(gds) == expected


def test_plan_without_a_pin_for_a_port_is_rejected(tmp_path):
    plan = PLAN.read_text().replace('cell.pin("A", ', 'cell.metal(')
    assert 'cell.pin("A"' not in plan
    root = project(tmp_path, plan=plan)
    with pytest.raises(LayoutError, match=r"layout\.py: no pin for A"):
        run_build(root)


def test_device_too_wide_for_its_wire_channel_is_rejected(tmp_path):
    root = project(tmp_path, table=resized("N1", 0.80))
    with pytest.raises(LayoutError, match=r"layout\.py: N1 \(w 0\.8 um\) reaches down into the xn wire"):
        run_build(root)


def test_device_too_wide_for_the_row_is_rejected(tmp_path):
    root = project(tmp_path, table=resized("P0", 1.30))
    with pytest.raises(LayoutError, match=r"layout\.py: P0 gate spans .* outside its row band"):
        run_build(root)


def test_command_line_exits_nonzero_and_names_the_plan(capsys):
    from ixlib.layout.__main__ import main

    assert main(["ixno_such_cell_1"]) == 1
    assert "cells/ixno_such_cell_1/layout.py: cell plan not found" in capsys.readouterr().err


def test_magic_and_rcfile_present():
    # The device tests above need Magic; a machine without it must fail here, not skip.
    assert shutil.which("magic") is not None, "magic is not on PATH"
    assert magic.rcfile().is_file(), f"{magic.rcfile()} is missing"


# PARTS SHARED BY PLANS
# Devices for these tests are drawn as Magic draws them, without Magic: one Activ, a
# gate of GatPoly with 0.18 um end caps, and a contact column on each side.

def synthetic_device(tmp_path, name, model="sg13_lv_nmos", w=0.30, l=0.13):
    layout = db.Layout()
    layout.dbu = assemble.DBU
    top = layout.create_cell(name)

    def put(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    half = w / 2
    put(row.ACTIV, -0.405, -half, 0.405, half)
    put(row.GATPOLY, -l / 2, -half - 0.18, l / 2, half + 0.18)
    for side in (-1, 1):
        x = side * 0.255
        put(row.CONT, x - 0.08, -0.08, x + 0.08, 0.08)
        put(row.METAL1, x - 0.13, -half + 0.07, x + 0.13, half - 0.07)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    size = sizing.Device("ixpart_1", name, model, w, l, 1)
    return assemble.Device("ixpart_1", size, "none", path)


def canvas(tmp_path, *specs, width=9.6):
    devices = {}
    for spec in specs:
        name, model, w = spec if len(spec) == 3 else (*spec, 0.30)
        devices[name] = synthetic_device(tmp_path, name, model, w)
    cell = assemble.Cell("ixpart_1", devices, tmp_path / "layout.py")
    cell.width = width
    return cell


def rects(cell, layer):
    region = cell.layers.get(layer, db.Region())
    return [assemble.Rect.of(polygon.bbox().to_dtype(assemble.DBU)) for polygon in region.each()]


def test_strip_shares_contacts_at_the_least_pitch(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("NB", "sg13_lv_nmos"))
    a, b = parts.strip(cell, ["NA", "NB"], 1.0, bottom=row.NMOS_FLOOR)
    assert b.gate.xc - a.gate.xc == pytest.approx(0.51)
    assert parts.slot(a, b) == pytest.approx(1.255)
    assert not rects(cell, row.ACTIV)


@pytest.mark.parametrize("order", [("NA", "NB"), ("NB", "NA")])
def test_strip_pitch_grows_for_a_raised_neighbour_in_either_order(tmp_path, order):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("NB", "sg13_lv_nmos"))
    left, right = parts.strip(cell, list(order), 1.0, bottom={"NA": row.NMOS_FLOOR, "NB": 0.71})
    assert right.gate.xc - left.gate.xc == pytest.approx(0.405 + 0.065 + row.POLY_ACTIV_SPACE)

    # the two heights meet at a corner, so one Activ is drawn across both
    fill, = rects(cell, row.ACTIV)
    assert (fill.x0, fill.x1) == pytest.approx((left.gate.x1 + 0.07, right.gate.x0 - 0.07))
    assert (fill.y0, fill.y1) == pytest.approx((row.NMOS_FLOOR, 1.01))


@pytest.mark.parametrize("widths", [(0.80, 0.30), (0.30, 0.80)])
def test_strip_of_two_widths_on_one_edge_needs_no_fill(tmp_path, widths):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos", widths[0]), ("NB", "sg13_lv_nmos", widths[1]))
    left, right = parts.strip(cell, ["NA", "NB"], 1.0, top=1.2)
    assert right.gate.xc - left.gate.xc == pytest.approx(0.54)
    assert not rects(cell, row.ACTIV)


def test_strip_takes_a_wider_pitch_and_refuses_one_just_below_the_least(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("NB", "sg13_lv_nmos"))
    a, b = parts.strip(cell, ["NA", "NB"], 1.0, bottom=row.NMOS_FLOOR, pitch={("NA", "NB"): 0.51})
    assert b.gate.xc - a.gate.xc == pytest.approx(0.51)
    a, b = parts.strip(cell, ["NA", "NB"], 1.0, bottom=row.NMOS_FLOOR, pitch={("NA", "NB"): 0.78})
    assert b.gate.xc - a.gate.xc == pytest.approx(0.78)
    with pytest.raises(LayoutError, match="pitch 0.505 um from NA to NB is below their least 0.51 um"):
        parts.strip(cell, ["NA", "NB"], 1.0, bottom=row.NMOS_FLOOR, pitch={("NA", "NB"): 0.505})


@pytest.mark.parametrize("widths", [(0.30, 0.30), (0.45, 0.30), (0.30, 0.45)])
def test_fill_bridges_two_activs_just_apart(tmp_path, widths):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos", widths[0]), ("NB", "sg13_lv_nmos", widths[1]))
    parts.strip(cell, ["NA", "NB"], 1.0, bottom=row.NMOS_FLOOR, pitch={("NA", "NB"): 0.81})
    assert not rects(cell, row.ACTIV)

    a, b = parts.strip(cell, ["NA", "NB"], 1.0, bottom=row.NMOS_FLOOR, pitch={("NA", "NB"): 0.815})
    fill, = rects(cell, row.ACTIV)
    assert (fill.x0, fill.x1) == pytest.approx((a.gate.x1 + 0.07, b.gate.x0 - 0.07))
    assert (fill.y0, fill.y1) == pytest.approx((row.NMOS_FLOOR, row.NMOS_FLOOR + max(widths)))


def column_case(tmp_path):
    return canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("NB", "sg13_lv_nmos"),
                  ("PA", "sg13_lv_pmos", 0.45), ("PB", "sg13_lv_pmos", 0.45))


@pytest.mark.parametrize("bottom, top", [
    ({"NA": 0.48, "NB": 0.71}, 3.30),
    (0.48, {"PA": 3.30, "PB": 3.07}),
])
def test_columns_take_the_wider_pitch_of_either_row(tmp_path, bottom, top):
    cell = column_case(tmp_path)
    n, p = parts.columns(cell, ["NA", "NB"], ["PA", "PB"], 1.0, bottom=bottom, top=top)
    assert n[1].gate.xc - n[0].gate.xc == pytest.approx(0.405 + 0.065 + row.POLY_ACTIV_SPACE)
    assert (p[0].gate.xc, p[1].gate.xc) == pytest.approx((n[0].gate.xc, n[1].gate.xc))
    assert not rects(cell, row.ACTIV) and not rects(cell, row.GATPOLY)


def test_columns_take_a_wider_pitch_and_refuse_one_just_below_the_least(tmp_path):
    cell = column_case(tmp_path)
    bottom = {"NA": 0.48, "NB": 0.71}
    n, p = parts.columns(cell, ["NA", "NB"], ["PA", "PB"], 1.0, bottom=bottom, top=3.30, pitch={("PA", "PB"): 0.54})
    assert p[1].gate.xc - p[0].gate.xc == pytest.approx(0.54)
    with pytest.raises(LayoutError, match="pitch 0.535 um from NA/PA to NB/PB is below their least 0.54 um"):
        parts.columns(cell, ["NA", "NB"], ["PA", "PB"], 1.0, bottom=bottom, top=3.30, pitch={("PA", "PB"): 0.535})


@pytest.mark.parametrize("lower, upper, options, message", [
    (["NA", "NB"], ["PA"], {}, "2 nMOS and 1 pMOS devices do not pair up"),
    (["NA", "PB"], ["PA", "NB"], {}, "PB, NB is in the wrong row"),
    (["NA", "NB"], ["PA", "PB"], {"pitch": {("NB", "NA"): 0.6}}, r"pitch names \('NB', 'NA'\), which are not neighbours"),
    (["NA", "NB"], ["PA", "PB"], {"top": {"PA": 3.30}}, "columns top gives no edge for PB"),
])
def test_columns_with_garbled_input_fail(tmp_path, lower, upper, options, message):
    cell = column_case(tmp_path)
    options = dict({"bottom": 0.48, "top": 3.30}, **options)
    with pytest.raises(LayoutError, match=message):
        parts.columns(cell, lower, upper, 1.0, **options)


@pytest.mark.parametrize("options, message", [
    ({"bottom": 0.48, "top": 1.2}, "exactly one of bottom and top"),
    ({}, "exactly one of bottom and top"),
    ({"bottom": {"NA": 0.48}}, "strip bottom gives no edge for NB"),
    ({"bottom": 0.48, "pitch": {("NB", "NA"): 0.6}}, r"pitch names \('NB', 'NA'\), which are not neighbours"),
])
def test_strip_with_garbled_options_fails(tmp_path, options, message):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("NB", "sg13_lv_nmos"))
    with pytest.raises(LayoutError, match=message):
        parts.strip(cell, ["NA", "NB"], 1.0, **options)


def test_rail_straps_reach_the_rails_and_an_unknown_supply_fails(tmp_path):
    cell = canvas(tmp_path)
    contact = assemble.Rect(1.0, 0.55, 1.26, 0.71)
    vss = parts.rail(cell, contact, "VSS")
    assert (vss.y0, vss.y1) == pytest.approx((0.0, 0.71))
    vdd = parts.rail(cell, assemble.Rect(1.0, 2.92, 1.26, 3.23), "VDD")
    assert (vdd.y0, vdd.y1) == pytest.approx((2.92, row.HEIGHT))
    with pytest.raises(LayoutError, match="rail 'VCC' is not VSS or VDD"):
        parts.rail(cell, contact, "VCC")


def test_column_joins_the_gates_of_one_column(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("PA", "sg13_lv_pmos", 0.45))
    n, p = cell.device("NA").place(1.0, bottom=0.48), cell.device("PA").place(1.0, top=3.30)
    poly = parts.column(cell, n, p)
    assert (poly.x0, poly.y0, poly.x1, poly.y1) == pytest.approx((0.935, n.poly.y1, 1.065, p.poly.y0))


@pytest.mark.parametrize("offset, message", [
    (0.005, "gates at x 1 and 1.005 do not share a column"),
    (-0.005, "gates at x 1 and 0.995 do not share a column"),
])
def test_column_of_gates_just_apart_fails(tmp_path, offset, message):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("PA", "sg13_lv_pmos", 0.45))
    n, p = cell.device("NA").place(1.0, bottom=0.48), cell.device("PA").place(1.0 + offset, top=3.30)
    with pytest.raises(LayoutError, match=message):
        parts.column(cell, n, p)


def test_column_needs_an_nmos_under_a_pmos(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("NB", "sg13_lv_nmos"))
    n, other = cell.device("NA").place(1.0, bottom=0.48), cell.device("NB").place(1.0, top=3.30)
    with pytest.raises(LayoutError, match="a column runs from an nMOS up to a pMOS"):
        parts.column(cell, n, other)


def test_column_of_two_gate_lengths_fails(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"))
    cell.devices["PA"] = synthetic_device(tmp_path, "PA", "sg13_lv_pmos", 0.45, 0.15)
    n, p = cell.device("NA").place(1.0, bottom=0.48), cell.device("PA").place(1.0, top=3.30)
    with pytest.raises(LayoutError, match="gate lengths 0.13 and 0.15 um differ"):
        parts.column(cell, n, p)


def test_jog_crosses_between_neighbouring_columns(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("PB", "sg13_lv_pmos", 0.45))
    n, p = cell.device("NA").place(1.51, bottom=0.48), cell.device("PB").place(1.0, top=3.30)
    low, cross, high = parts.jog(cell, n, p, 1.64)
    assert (low.y0, low.y1) == pytest.approx((n.poly.y1, 1.77))
    assert (cross.x0, cross.x1, cross.y0, cross.y1) == pytest.approx((0.935, 1.575, 1.64, 1.77))
    assert (high.y0, high.y1) == pytest.approx((1.64, p.poly.y0))


@pytest.mark.parametrize("y, message", [(0.955, "crossing at y 0.955 is outside"), (2.545, "crossing at y 2.545 is outside")])
def test_jog_just_past_either_gate_fails(tmp_path, y, message):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("PB", "sg13_lv_pmos", 0.45))
    n, p = cell.device("NA").place(1.51, bottom=0.48), cell.device("PB").place(1.0, top=3.30)
    assert n.poly.y1 == pytest.approx(0.96) and p.poly.y0 == pytest.approx(2.67)
    parts.jog(cell, n, p, 0.96)
    parts.jog(cell, n, p, 2.54)
    with pytest.raises(LayoutError, match=message):
        parts.jog(cell, n, p, y)


def test_jog_needs_an_nmos_under_a_pmos(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("PB", "sg13_lv_pmos", 0.45))
    n, p = cell.device("NA").place(1.51, bottom=0.48), cell.device("PB").place(1.0, top=3.30)
    with pytest.raises(LayoutError, match="a jog runs from an nMOS up to a pMOS"):
        parts.jog(cell, p, n, 1.64)


def test_gate_contact_keeps_its_distance_from_activ(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("PA", "sg13_lv_pmos", 0.45))
    n = cell.device("NA").place(1.0, bottom=0.48)
    cell.device("PA").place(1.0, top=3.30)
    lowest = 0.78 + row.CONT_POLY_ACTIV_SPACE + row.CONT_SIZE / 2
    metal = parts.gate_contact(cell, n, lowest)
    assert metal.yc == pytest.approx(lowest)
    poly = [rect for rect in rects(cell, row.GATPOLY) if rect.width == pytest.approx(0.13)]
    assert poly[0].y0 == pytest.approx(n.poly.y1)
    with pytest.raises(LayoutError, match=r"is 0.135 um from the Activ of NA, below 0.14 um"):
        parts.gate_contact(cell, n, lowest - 0.005)


def test_upright_gate_contact_turns_its_metal(tmp_path):
    cell = canvas(tmp_path)
    flat = cell.gate_contact(1.0, 1.5)
    upright = cell.gate_contact(2.0, 1.5, upright=True)
    assert (flat.width, flat.height) == pytest.approx((0.26, 0.16))
    assert (upright.width, upright.height) == pytest.approx((0.16, 0.26))


def test_bars_sit_between_the_taps_and_the_rows():
    assert parts.bar_span("low") == pytest.approx((row.TAP_HALF + row.POLY_ACTIV_SPACE, 0.35))
    assert parts.bar_span("high") == pytest.approx((3.43, row.HEIGHT - row.TAP_HALF - row.POLY_ACTIV_SPACE))
    with pytest.raises(LayoutError, match="bar side 'middle' is not low or high"):
        parts.bar_span("middle")


def test_clear_of_bar_gives_the_raised_and_lowered_edges(tmp_path):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("PA", "sg13_lv_pmos", 0.45))
    assert parts.clear_of_bar(cell.device("NA"), "low") == pytest.approx(0.35 + 0.18 + 0.18)
    assert parts.clear_of_bar(cell.device("PA"), "high") == pytest.approx(3.43 - 0.18 - 0.18)


def bar_case(tmp_path, other_bottom):
    cell = canvas(tmp_path, ("NA", "sg13_lv_nmos"), ("NB", "sg13_lv_nmos"), ("NC", "sg13_lv_nmos"))
    parts.strip(cell, ["NA", "NB", "NC"], 1.0, bottom={"NA": 0.48, "NB": other_bottom, "NC": 0.48})
    return cell


def test_bar_passes_a_gate_lifted_a_poly_space_clear(tmp_path):
    cell = bar_case(tmp_path, 0.71)
    bar = parts.bar(cell, "low", ["NA", "NC"])
    assert (bar.y0, bar.y1) == pytest.approx((0.22, 0.35))
    assert (bar.x0, bar.x1) == pytest.approx((cell.device("NA").gate.x0, cell.device("NC").gate.x1))


def test_bar_under_a_gate_just_short_of_a_poly_space_fails(tmp_path):
    cell = bar_case(tmp_path, 0.705)
    with pytest.raises(LayoutError, match=r"NB GatPoly is 0.175 um from the low bar of NA, NC"):
        parts.bar(cell, "low", ["NA", "NC"])


def test_bar_refuses_gates_that_cannot_reach_it(tmp_path):
    cell = bar_case(tmp_path, 0.71)
    with pytest.raises(LayoutError, match="NB GatPoly ends short of the low bar"):
        parts.bar(cell, "low", ["NA", "NB"])
    with pytest.raises(LayoutError, match="NA cannot reach a high bar"):
        parts.bar(cell, "high", ["NA"])


def test_bar_with_reach_draws_a_short_gate_down_to_it(tmp_path):
    cell = bar_case(tmp_path, 0.71)
    parts.bar(cell, "low", ["NA", "NB"], reach=True)
    nb = cell.device("NB")
    stub = [rect for rect in rects(cell, row.GATPOLY) if rect.width == pytest.approx(0.13)]
    assert len(stub) == 1
    assert (stub[0].x0, stub[0].y0, stub[0].y1) == pytest.approx((nb.gate.x0, 0.22, nb.poly.y0))


def test_bar_with_reach_leaves_a_gate_that_just_reaches(tmp_path):
    cell = bar_case(tmp_path, 0.53)
    assert cell.device("NB").poly.y0 == pytest.approx(0.35)
    parts.bar(cell, "low", ["NA", "NB"], reach=True)
    assert len(rects(cell, row.GATPOLY)) == 1


def test_riser_keeps_a_poly_space_from_activ(tmp_path):
    cell = canvas(tmp_path, ("PA", "sg13_lv_pmos", 0.45))
    p = cell.device("PA").place(1.0, top=3.30)
    x = p.activ.x1 + row.POLY_ACTIV_SPACE + row.POLY_WIDTH / 2
    metal = parts.riser(cell, x, "high", 1.2)
    assert metal.yc == pytest.approx(1.2)
    with pytest.raises(LayoutError, match=r"riser at x .* passes 0.065 um from the Activ of PA, below 0.07 um"):
        parts.riser(cell, x - 0.005, "high", 1.2)


def test_channel_stacks_tracks_a_metal1_space_apart():
    assert parts.Channel(0.71, 2.92).stack(0.16, 0.33) == [pytest.approx((0.89, 1.05)), pytest.approx((1.23, 1.56))]
    assert len(parts.Channel(0.71, 2.92).tracks()) == 5
    assert len(parts.Channel(0.71, 2.93).tracks()) == 6


def test_channel_just_too_low_for_its_tracks_fails():
    parts.Channel(0.71, 2.25).stack(*[0.16] * 4)
    with pytest.raises(LayoutError, match=r"the middle channel has 1.535 um, the tracks need 1.54 um"):
        parts.Channel(0.71, 2.245).stack(*[0.16] * 4)


def test_channel_refuses_garbled_tracks():
    with pytest.raises(LayoutError, match="narrower than Metal1"):
        parts.Channel(0.71, 2.92).stack(0.155)
    with pytest.raises(LayoutError, match="ceiling 0.5 is below its floor 0.71"):
        parts.Channel(0.71, 0.5)


def test_on_track_with_a_margin_just_in_and_just_out():
    assert parts.on_track(0.46, 0.62, 0.02)
    assert not parts.on_track(0.465, 0.62, 0.02)
    assert not parts.on_track(0.34, 0.495, 0.02)
    assert parts.on_track(0.48, 0.48)


@pytest.mark.parametrize("span, track", [((0.30, 1.10), 0.48), ((0.40, 1.20), 0.96), ((0.40, 0.56), 0.48)])
def test_track_within_takes_the_track_nearest_the_middle(span, track):
    assert parts.track_within(*span) == pytest.approx(track)


def test_track_within_a_span_just_too_narrow_finds_none():
    assert parts.track_within(0.40, 0.555) is None
    assert parts.track_within(0.405, 0.56) is None


def test_shift_to_track_is_the_least_grid_step():
    assert parts.shift_to_track(0.46, 0.62, 0.02) == pytest.approx(0.0)
    assert parts.shift_to_track(0.465, 0.625, 0.02) == pytest.approx(0.355)


def test_shift_to_track_of_a_span_narrower_than_its_margins_fails():
    assert parts.shift_to_track(0.50, 0.54, 0.02) == pytest.approx(0.44)
    with pytest.raises(LayoutError, match="no shift up to 0.48 um puts x 0.5 to 0.535 over a track"):
        parts.shift_to_track(0.50, 0.535, 0.02)


def test_beside_rounds_the_sideways_offset_up_to_the_grid():
    assert parts.beside(0.07, 0.0) == pytest.approx(0.07)
    assert parts.beside(0.07, 0.03) == pytest.approx(0.065)
    assert parts.beside(0.07, 0.07) == pytest.approx(0.0)
    assert parts.beside(0.07, 0.2) == pytest.approx(0.0)


def test_least_height_meets_the_least_metal1_area():
    height = parts.least_height(0.26)
    assert height == pytest.approx(0.35)
    assert 0.26 * height >= row.METAL1_AREA
    assert 0.26 * (height - row.GRID) < row.METAL1_AREA


def test_wall_is_one_wire_wide(tmp_path):
    rect = parts.wall(canvas(tmp_path), 2.0, 0.5, 3.0)
    assert (rect.x0, rect.x1, rect.y0, rect.y1) == pytest.approx((1.92, 2.08, 0.5, 3.0))


def test_bare_side_loses_its_contacts_and_metal(tmp_path):
    device = synthetic_device(tmp_path, "NA").place(1.0, bottom=0.48)
    before = device.shapes()
    device.bare("right")
    after = device.shapes()
    assert before[row.CONT].count() == 2 and after[row.CONT].count() == 1
    assert after[row.METAL1].bbox().right < before[row.METAL1].bbox().right
    assert (after[row.ACTIV] ^ before[row.ACTIV]).is_empty()
    with pytest.raises(LayoutError, match="diffusion side 'middle' is not left or right"):
        device.bare("middle")


def dogbone_device(tmp_path, name, w=0.16):
    """A narrow device as Magic draws it: Activ wider than the gate around each contact."""
    layout = db.Layout()
    layout.dbu = assemble.DBU
    top = layout.create_cell(name)

    def put(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    put(row.ACTIV, -0.435, -0.15, -0.135, 0.15)
    put(row.ACTIV, -0.135, -w / 2, 0.135, w / 2)
    put(row.ACTIV, 0.135, -0.15, 0.435, 0.15)
    put(row.GATPOLY, -0.065, -w / 2 - 0.18, 0.065, w / 2 + 0.18)
    for side in (-1, 1):
        x = side * 0.285
        put(row.CONT, x - 0.08, -0.08, x + 0.08, 0.08)
        put(row.METAL1, x - 0.13, -0.08, x + 0.13, 0.08)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return assemble.Device("ixpart_1", sizing.Device("ixpart_1", name, "sg13_lv_nmos", w, 0.13, 1), "none", path)


def test_narrow_bare_side_drops_the_wide_activ_of_that_side_only(tmp_path):
    device = dogbone_device(tmp_path, "NA").place(1.0, bottom=0.71)
    device.bare("right", narrow=True)
    activ = device.shapes()[row.ACTIV]
    right = activ & db.Region(assemble.box(device.gate.x1, 0.0, 2.0, 2.0))
    left = activ & db.Region(assemble.box(0.0, 0.0, device.gate.x0, 2.0))
    assert assemble.Rect.of(right.bbox().to_dtype(assemble.DBU)).height == pytest.approx(0.16)
    assert assemble.Rect.of(left.bbox().to_dtype(assemble.DBU)).height == pytest.approx(0.30)
    assert device.shapes()[row.CONT].count() == 1


def test_narrow_bare_side_of_a_plain_device_keeps_its_activ(tmp_path):
    device = synthetic_device(tmp_path, "NA").place(1.0, bottom=0.48)
    before = device.shapes()[row.ACTIV]
    device.bare("left", narrow=True)
    assert (device.shapes()[row.ACTIV] ^ before).is_empty()


def tight_pair(tmp_path, second_bottom, narrow=("right", "left")):
    first, second = dogbone_device(tmp_path, "NA"), dogbone_device(tmp_path, "NB")
    if narrow[0]:
        first.bare(narrow[0], narrow=True)
    if narrow[1]:
        second.bare(narrow[1], narrow=True)
    first.place(1.0, bottom=0.71)
    second.place(1.0, bottom=second_bottom)
    return first, second


def test_gates_of_one_span_on_a_narrow_bare_diffusion_stand_a_poly_space_apart(tmp_path):
    assert parts.diffusion_pitch(*tight_pair(tmp_path, 0.71)) == pytest.approx(0.13 + row.POLY_SPACE)


@pytest.mark.parametrize("second_bottom, narrow", [
    (0.715, ("right", "left")),
    (0.705, ("right", "left")),
    (0.71, ("right", None)),
    (0.71, (None, "left")),
])
def test_gates_just_off_one_span_or_one_side_with_contacts_keep_the_contact_pitch(tmp_path, second_bottom, narrow):
    assert parts.diffusion_pitch(*tight_pair(tmp_path, second_bottom, narrow)) >= 0.57 - 1e-9


def test_activ_narrower_than_the_least_width_fails(tmp_path):
    cell = canvas(tmp_path)
    cell.activ(1.0, 1.0, 1.15, 1.5)
    with pytest.raises(LayoutError, match="narrower than 0.15"):
        cell.activ(1.0, 1.0, 1.145, 1.5)


# CORRIDORS

def wires(*boxes):
    return db.Region([assemble.box(*coords) for coords in boxes])


PIN_D = assemble.Rect(2.0, 1.5, 2.26, 1.85)


def test_corridor_is_free_beside_a_wire_one_space_away():
    metal = wires((2.0, 1.5, 2.26, 1.85), (1.0, 1.0, 1.2, 1.32))
    assert assemble.corridors(metal, PIN_D, "left", 9.6) == [pytest.approx((1.5, 1.85))]


def test_corridor_narrows_by_a_wire_just_inside_a_space():
    metal = wires((2.0, 1.5, 2.26, 1.85), (1.0, 1.0, 1.2, 1.325))
    assert assemble.corridors(metal, PIN_D, "left", 9.6) == [pytest.approx((1.505, 1.85))]


def test_corridor_blocked_across_the_pin_is_empty():
    metal = wires((2.0, 1.5, 2.26, 1.85), (1.0, 1.0, 1.2, 2.5))
    assert assemble.corridors(metal, PIN_D, "left", 9.6) == []
    assert assemble.corridors(metal, PIN_D, "right", 9.6) == [pytest.approx((1.5, 1.85))]


def test_corridor_ignores_metal_of_the_pin_itself():
    metal = wires((2.0, 1.5, 2.26, 1.85), (1.0, 1.6, 2.0, 1.76))
    assert assemble.corridors(metal, PIN_D, "left", 9.6) == [pytest.approx((1.5, 1.85))]


@pytest.mark.parametrize("side, pin, message", [
    ("up", PIN_D, "corridor side 'up' is not left or right"),
    ("left", assemble.Rect(9.5, 1.5, 9.7, 1.85), "lies outside the cell's width 9.6 um"),
])
def test_corridor_with_garbled_input_fails(side, pin, message):
    with pytest.raises(LayoutError, match=message):
        assemble.corridors(wires((2.0, 1.5, 2.26, 1.85)), pin, side, 9.6)


@pytest.mark.parametrize("wanted, message", [
    ({"D": "up"}, "corridor of D goes to 'up', not left or right"),
    ({"E": "left"}, "corridor names E, which has no pin"),
    ({"D": "left"}, "pin D of ixpart_1 has no free Metal1 corridor to the left side"),
])
def test_corridor_check_fails_on_a_bad_plan_or_a_blocked_pin(wanted, message):
    layers = {row.METAL1: wires((2.0, 1.5, 2.26, 1.85), (1.0, 1.0, 1.2, 2.5))}
    with pytest.raises(LayoutError, match=message):
        assemble.check_corridors("ixpart_1", wanted, layers, [("D", PIN_D)], 9.6, PLAN)


# IXDFF_1

DFF = "ixdff_1"


def dff_project(tmp_path, plan=None):
    cell_dir = tmp_path / "cells" / DFF
    cell_dir.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / DFF / f"{DFF}.cdl", cell_dir)
    source = (ROOT / "cells" / DFF / "layout.py").read_text()
    (cell_dir / "layout.py").write_text(plan(source) if plan else source)
    (tmp_path / "sizing").mkdir()
    shutil.copy(CSV, tmp_path / "sizing" / "ixlib.csv")
    return tmp_path


def gds_pins(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*row.METAL1)))
    shapes = list(db.Region(top.begin_shapes_rec(layout.layer(*row.METAL1_PIN))).each())
    pins = {}
    for text in top.shapes(layout.layer(*row.METAL1_LABEL)).each():
        if text.is_text():
            for shape in shapes:
                if shape.bbox().contains(text.text.trans.disp):
                    pins[text.text.string] = assemble.Rect.of(shape.bbox().to_dtype(assemble.DBU))
    return metal, pins, row.snap(db.Region(top.begin_shapes_rec(layout.layer(*row.BOUNDARY))).bbox().width() * layout.dbu)


@pytest.fixture(scope="module")
def dff_gds(tmp_path_factory):
    root = dff_project(tmp_path_factory.mktemp("dff"))
    gds, width = build(DFF, root=root, build_dir=root / "build")
    return gds


@pytest.mark.parametrize("net, side", [("CLK", "left"), ("D", "left"), ("Q", "right")])
def test_dff_pin_has_a_free_corridor_to_its_side(dff_gds, net, side):
    metal, pins, width = gds_pins(dff_gds)
    assert width == pytest.approx(20 * row.SITE)
    free = assemble.corridors(metal, pins[net], side, width)
    assert free, f"{net} has no corridor"
    assert all(pins[net].y0 - 1e-9 <= y0 and y1 <= pins[net].y1 + 1e-9 for y0, y1 in free)


@pytest.mark.parametrize("net, side", [("CLK", "left"), ("D", "left"), ("Q", "right")])
def test_dff_corridor_closes_under_a_blocking_wire(dff_gds, net, side):
    metal, pins, width = gds_pins(dff_gds)
    pin = pins[net]
    x0, x1 = (0.0, pin.x0 - 0.2) if side == "left" else (pin.x1 + 0.2, width)
    block = db.Region(assemble.box(x0, pin.y0 - 0.2, x1, pin.y1 + 0.2))
    assert assemble.corridors(metal + block, pin, side, width) == []


def test_dff_plan_with_a_wire_across_the_d_corridor_is_refused(tmp_path):
    def block(source):
        marker = "    # WALLS\n"
        assert marker in source
        return source.replace(marker, "    cell.metal(1.15, 1.85, 1.31, 2.15)\n" + marker)

    root = dff_project(tmp_path, block)
    with pytest.raises(LayoutError, match="pin D of ixdff_1 has no free Metal1 corridor to the left side"):
        build(DFF, root=root, build_dir=root / "build")


def test_dff_corridors_must_be_a_dict(tmp_path):
    root = dff_project(tmp_path, lambda source: source.replace(
        'CORRIDORS = {"CLK": "left", "D": "left", "Q": "right"}', 'CORRIDORS = ["CLK", "D", "Q"]'))
    with pytest.raises(LayoutError, match="CORRIDORS is not a dict"):
        build(DFF, root=root, build_dir=root / "build")


# IXSTMAJ3_1

STMAJ = "ixstmaj3_1"


def stmaj_project(tmp_path, widths=None):
    """A project root holding the voter's plan and schematic, and the sizing table with some widths changed."""
    cell_dir = tmp_path / "cells" / STMAJ
    cell_dir.mkdir(parents=True)
    for name in (f"{STMAJ}.cdl", "layout.py"):
        shutil.copy(ROOT / "cells" / STMAJ / name, cell_dir)
    lines = []
    for line in CSV.read_text().splitlines():
        fields = line.split(",")
        if fields[0] == STMAJ and fields[1] in (widths or {}):
            fields[3] = f"{widths[fields[1]]:.3f}"
        lines.append(",".join(fields))
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "ixlib.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def stmaj_build(root):
    return build(STMAJ, root=root, build_dir=root / "build")


OUTPUT_PMOS = ("P1A1", "P1B1", "P1C", "P1A2", "P1B2")


def test_stmaj_draws_its_sizes_with_every_pin_on_a_track(tmp_path):
    gds, width = stmaj_build(stmaj_project(tmp_path))
    assert width == pytest.approx(19 * row.SITE)
    expected = sorted(round(device.w_um, 3) for device in sizing.cell_devices(CSV, STMAJ))
    assert gate_heights(gds) == expected
    metal, pins, _ = gds_pins(gds)
    assert sorted(pins) == ["A", "B", "C", "VDD", "VSS", "Y"]
    for net in ("A", "B", "C", "Y"):
        assert parts.on_track(pins[net].x0, pins[net].x1, 0.02), net
        assert pins[net].height >= row.PIN_LENGTH - 1e-9, net


def test_stmaj_output_copy_pmos_at_its_limit_draws_and_just_past_is_refused(tmp_path):
    stmaj_build(stmaj_project(tmp_path / "limit", {name: 0.64 for name in OUTPUT_PMOS}))
    with pytest.raises(LayoutError, match=r"layout\.py: the middle channel has 1\.53 um, the tracks need 1\.54 um; "
                                          r"narrow the network copies"):
        stmaj_build(stmaj_project(tmp_path / "past", {name: 0.65 for name in OUTPUT_PMOS}))
