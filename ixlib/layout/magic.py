import shutil
import subprocess
from pathlib import Path

from ixlib import kit
from ixlib.layout import LayoutError

GENERATORS = {"sg13_lv_nmos": "sg13g2::sg13_lv_nmos", "sg13_lv_pmos": "sg13g2::sg13_lv_pmos"}

# Metal1 only and at most one gate contact: the assembler owns everything above
# Metal1, and a second contact would block the wiring on the far side. A device
# drawn with no gate contact takes its gate from poly drawn by the cell plan.
FIXED_OPTIONS = {
    "m": 1,
    "viasrc": 0,
    "viadrn": 0,
    "viagate": 0,
    "guard": 0,
    "full_metal": 0,
    "conn_gates": 0,
    "doports": 0,
}


def _number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device_options(device, gate):
    if gate not in ("top", "bottom", "none"):
        raise LayoutError(f"{device.cell}: {device.instance}: gate contact side '{gate}' is not top, bottom or none")
    options = {"w": _number(device.finger_w_um), "l": _number(device.l_um), "nf": device.nf}
    options.update(FIXED_OPTIONS)
    options["topc"] = 1 if gate == "top" else 0
    options["botc"] = 1 if gate == "bottom" else 0
    return options


def device_gds(out_dir, instance):
    return Path(out_dir) / f"{instance}.gds"


def write_tcl(cell, drawn, tcl_path, out_dir):
    """drawn is a list of (Device, gate side); returns {instance: gds path}."""
    tcl_path = Path(tcl_path)
    out_dir = Path(out_dir)
    lines = [
        f"# {cell}: one gencell per device, each written as its own GDS",
        "if {[catch {",
    ]
    outputs = {}
    for device, gate in drawn:
        if device.model not in GENERATORS:
            raise LayoutError(f"{cell}: {device.instance}: no Magic generator for model {device.model}")
        options = device_options(device, gate)
        words = " ".join(f"{key} {value}" for key, value in options.items())
        path = device_gds(out_dir, device.instance)
        outputs[device.instance] = path
        lines += [
            f"    load ixlib_{cell}_{device.instance}",
            "    box values 0 0 0 0",
            f"    magic::gencell {GENERATORS[device.model]} {device.instance} {words}",
            f"    load [instance list celldef {device.instance}]",
            f"    gds write {{{path.resolve()}}}",
        ]
    lines += [
        "} message]} {",
        f'    puts stderr "ixlib: {cell}: $message"',
        "    exit 1",
        "}",
        "quit -noprompt",
        "",
    ]
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl_path.write_text("\n".join(lines))
    return outputs


def rcfile(pdk_root=None):
    return Path(pdk_root or kit.root()) / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}.magicrc"


def run(cell, tcl_path, outputs, magic="magic", pdk_root=None, log_path=None):
    """Run Magic on tcl_path and check that every device GDS was written."""
    tcl_path = Path(tcl_path)
    executable = shutil.which(magic) or magic
    rc = rcfile(pdk_root)
    if not rc.is_file():
        raise LayoutError(f"{cell}: magic: rcfile {rc} not found")

    # Stale files would hide a run that wrote nothing.
    for path in outputs.values():
        Path(path).unlink(missing_ok=True)

    environment = kit.environment(pdk_root)
    command = [executable, "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl_path)]
    try:
        result = subprocess.run(
            command,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError:
        raise LayoutError(f"{cell}: magic: executable '{magic}' not found") from None
    if log_path is not None:
        Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stderr or result.stdout).strip().splitlines()[-5:])
        raise LayoutError(f"{cell}: magic: exit {result.returncode} on {tcl_path}\n{tail}")

    for instance, path in outputs.items():
        path = Path(path)
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"{cell}: magic: {instance} was not written to {path}")
    return outputs
