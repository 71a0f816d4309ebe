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
    assemble.check_inside(CELL, 3.36, shape_at(layer, margin, 1.0), PLAN)
    assemble.check_inside(CELL, 3.36, shape_at(layer, 2.0, 3.36 - margin), PLAN)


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
