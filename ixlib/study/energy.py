"""Energy, leakage, clock-to-Q and area of ixdff_1 beside the kit's sg13g2_dfrbp_1."""

import argparse
import datetime
import hashlib
import json
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

from ixlib import ROOT, GitError, datasheet, energy, git, kit, liberty, raw, spice
from ixlib.char import function, setup
from ixlib.study import nodes as node_list

COMMAND = "python -m ixlib.study.energy"
CORNER = "typ_1p20V_25C"
OURS, THEIRS = "ixdff_1", "sg13g2_dfrbp_1"
LOAD_CELL = "sg13g2_inv_1"
PREFIXES = {"ix": OURS, "kit": THEIRS}  # case names of the energy bench
PORTS = {OURS: ["CLK", "D", "Q", "VDD", "VSS"], THEIRS: ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
         LOAD_CELL: ["Y", "A", "VDD", "VSS"]}  # the order that benches/energy.sp instantiates
TIED_HIGH = {THEIRS: ["RESET_B"]}

BENCH = ROOT / "benches" / "energy.sp"
EXTRACTED = ROOT / "build" / "extracted"
RESULTS = ROOT / "build" / "study" / "energy"
LIMITS = ROOT / "signoff" / "ixlib.limits.toml"
OUR_LIBERTY = ROOT / "lib" / f"ixlib_{CORNER}.lib"
THEIR_LIBERTY = ROOT / "build" / "study" / "lib" / f"kit_{CORNER}.lib"
OUR_LEF = ROOT / "lef" / "ixlib.lef"
KIT_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
KIT_SHIPPED_LIBERTY = Path("libs.ref") / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{CORNER}.lib"
SIGNOFF_REPORT = ROOT / "build" / "signoff" / "ixlib" / "report.json"
WATCHED = ["benches/energy.sp", "ixlib/energy.py", "ixlib/study/energy.py", "ixlib/raw.py", "ixlib/spice.py",
           f"cells/{OURS}"]

# FIGURES
SLEW_NS = 0.3294  # the central point of the 5 x 5 delay grid
LOAD_PF = 0.0648
WATCH_HZ = 32768.0
LEAKAGE_SHARE = 0.01  # measured leakage against Liberty
AREA_UM2 = 0.001  # LEF size against the LVS area figure

# LEAKAGE RUN
# The run sets the state with one rising clock edge, then holds CLK low for 1 ms with Gear
# integration and tight tolerances. The supply current still falls by a third between 20 ns
# and 1 us, as the nodes between series devices settle, and it is read at 0.5 ms and at 1 ms,
# which must agree.
LEAKAGE_OPTIONS = ".option method=gear abstol=1e-16 reltol=1e-6"
LEAKAGE_END = 1e-3
LEAKAGE_EARLY = 0.5e-3
SETTLED_SHARE = 0.002
RAIL_SHARE = 0.1


class EnergyStudyError(RuntimeError):
    pass


# RUN STAMPS

def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def run_stamp(command):
    try:
        commit = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--", *WATCHED).strip()
    except GitError as error:
        raise EnergyStudyError(f"the run cannot be stamped: {error}") from None
    if changed:
        commit += " with uncommitted changes"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"command": command, "commit": commit, "date": date}


def _under(path, folder):
    try:
        return Path(path).resolve().relative_to(Path(folder).resolve())
    except ValueError:
        return None


def file_stamp(path, root=ROOT, kit_root=None):
    """Which command wrote a file (from its first line), and the commit or date it comes from."""
    path = Path(path)
    if not path.is_file():
        raise EnergyStudyError(f"{path}: not found")
    stamp = {"path": shown(path)}
    first = path.read_text(errors="replace").split("\n", 1)[0]
    writer = re.search(r"\b(?:Written|Generated) by (.+?)\s*(?:[;,]|\*/|$)", first)
    if writer:
        stamp["writer"] = writer[1]
    inside = _under(path, root)
    if inside is None and _under(path, kit_root or kit.root() / kit.KIT) is not None:
        stamp["kit"] = True  # the kit's own files, whose dates say nothing
        return stamp
    try:
        if inside is not None and git("ls-files", "--", str(inside), root=root).strip():
            stamp["commit"] = git("log", "-1", "--format=%h", "--", str(inside), root=root).strip()
            stamp["date"] = git("log", "-1", "--format=%cd", "--date=format:%Y-%m-%d", "--", str(inside),
                                root=root).strip()
            if git("status", "--porcelain", "--", str(inside), root=root).strip():
                stamp["commit"] += " with uncommitted changes"
            return stamp
    except GitError as error:
        raise EnergyStudyError(f"{path}: cannot be stamped: {error}") from None
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    stamp["date"] = moment.strftime("%Y-%m-%d %H:%M UTC")
    return stamp


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def netlist_kind(path):
    first = Path(path).read_text(errors="replace").split("\n", 1)[0]
    return "extracted" if "extracted by Magic" in first else "schematic"


def mismatch_limit(path=LIMITS):
    """The most that ngspice's energy integral may differ from the trapezoid rule, from the energy_check row."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EnergyStudyError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == "energy_check"]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise EnergyStudyError(f"{path}: no energy_check row with a max")
    return float(found[0]["max"])


# NETLISTS

def netlists(folder=EXTRACTED):
    """{cell: Path} of the three cells that the bench and the leakage runs use, with the ports they expect."""
    found = {}
    for cell, ports in PORTS.items():
        path = Path(folder) / f"{cell}.spice"
        try:
            actual = setup.netlist_ports(path, cell)
        except setup.SetupError as error:
            raise EnergyStudyError(str(error)) from None
        if [port.upper() for port in actual] != ports:
            raise EnergyStudyError(f"{path}: {cell} has ports {' '.join(actual)}, the bench expects {' '.join(ports)}")
        found[cell] = path
    return found


# ENERGY BENCH

def bench_deck(corner, path=BENCH):
    """The bench as signoff runs it at the typical corner, with the netlists from cells.spice."""
    text = Path(path).read_text()
    if f".lib cornerMOSlv.lib {corner.section}" not in text or not re.search(
            rf"(?m)^\.param vdd={corner.vdd:g}$", text):
        raise EnergyStudyError(f"{path}: the deck is not written for {corner.name} ({corner.section}, "
                               f"{corner.vdd:g} V)")
    title, body = text.split("\n", 1)
    return f"{title}\n.include cells.spice\n.temp {corner.temp:g}\n{body}"


def run_bench(paths, folder, corner, limit):
    """{case: figures} of the energy bench, checked as its post script checks it under signoff."""
    cells = "".join(Path(paths[cell]).read_text() + "\n" for cell in PORTS)
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(bench_deck(corner), name="energy bench", corner=corner.name, files={"cells.spice": cells},
              folder=folder)
    try:
        cases = energy.evaluate((folder / "run.log").read_text(errors="replace"), raw.read(folder / energy.RAW_NAME))
    except energy.EnergyError as error:
        raise EnergyStudyError(f"energy bench: {error}") from None
    results = {}
    for case in cases:
        prefix, kind = case.case.rsplit("_", 1)
        if prefix not in PREFIXES:
            raise EnergyStudyError(f"energy bench: case {case.case} is of no known cell")
        if not case.mismatch_pct <= limit:
            raise EnergyStudyError(f"energy bench: {case.case} integrals differ by {case.mismatch_pct:.3f}% "
                                   f"(at most {limit:g}%)")
        results[case.case] = {"cell": PREFIXES[prefix], "kind": kind, "cycles": case.cycles,
                              "ngspice_j": case.ngspice_j, "numpy_j": case.numpy_j,
                              "mismatch_pct": case.mismatch_pct, "cycle_fj": case.per_cycle_j * 1e15}
    missing = [f"{prefix}_{kind}" for prefix in PREFIXES for kind in energy.KINDS
               if f"{prefix}_{kind}" not in results]
    if missing:
        raise EnergyStudyError(f"energy bench: no case {', '.join(missing)}")
    return results


# LEAKAGE RUN

def stored_state(cell, stored):
    """Pins of the state in which the leakage of a stored value is compared: CLK low, D equal to Q."""
    state = {"CLK": 0, "D": stored, "Q": stored}
    if "Q_N" in PORTS[cell]:
        state["Q_N"] = 1 - stored
    for pin in TIED_HIGH.get(cell, []):
        state[pin] = 1
    return state


def checked_nodes(cell, stored):
    """{node: level} that the leakage run must see: the node list's levels for ixdff_1, Q and Q_N otherwise."""
    state = stored_state(cell, stored)
    path = node_list.path_of(cell)
    if path.is_file():
        targets = node_list.load(cell, path)
        return {node.name: node.level(state) for node in targets.nodes}
    return {pin: state[pin] for pin in ("Q", "Q_N") if pin in state}


def leakage_deck(cell, netlist, corner):
    lines = [f"* ixlib.study leakage {cell}", f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp:g}",
             f'.include "{Path(netlist).resolve()}"', LEAKAGE_OPTIONS,
             f"vclk clk 0 pulse(0 {corner.vdd:g} 1n 50p 50p 2n 1)"]
    probes = {}
    for stored in (0, 1):
        state = stored_state(cell, stored)
        nets = {"CLK": "clk", "D": f"d{stored}", "Q": f"q{stored}", "Q_N": f"qn{stored}", "VDD": f"vdd{stored}",
                "VSS": "0"}
        for pin in TIED_HIGH.get(cell, []):
            nets[pin] = f"vdd{stored}"
        lines += [f"vsupply{stored} vdd{stored} 0 {corner.vdd:g}", f"vd{stored} d{stored} 0 {corner.vdd * state['D']:g}",
                  f"x{stored} {' '.join(nets[port] for port in PORTS[cell])} {cell}"]
        for source, name in ((f"vsupply{stored}", "supply"), (f"vd{stored}", "data")):
            lines += [f".meas tran {name}{stored} find i({source}) at={LEAKAGE_END:g}",
                      f".meas tran early_{name}{stored} find i({source}) at={LEAKAGE_EARLY:g}"]
        for index, (node, level) in enumerate(checked_nodes(cell, stored).items()):
            net = nets[node] if node in nets else f"x{stored}.{node}"
            name = f"node{stored}_{index}"
            probes[name] = (stored, node, level)
            lines.append(f".meas tran {name} find v({net.lower()}) at={LEAKAGE_END:g}")
    lines += [f".tran 10p {LEAKAGE_END:g} 0 10u", ".end"]
    return "\n".join(lines) + "\n", probes


def judge_leakage(cell, values, probes, vdd):
    """{stored: {pw, early_pw, nodes}} from the run's measures; a state not held or not settled raises.

    Leakage is the power that the supply and the D source deliver, as the characteriser counts it.
    """
    found = {}
    for stored in (0, 1):
        data_v = vdd * stored_state(cell, stored)["D"]
        power = -(vdd * values[f"supply{stored}"] + data_v * values[f"data{stored}"]) * 1e12
        early = -(vdd * values[f"early_supply{stored}"] + data_v * values[f"early_data{stored}"]) * 1e12
        if not power > 0:
            raise EnergyStudyError(f"{cell} Q={stored}: the supply delivers {power:g} pW")
        if abs(early / power - 1) > SETTLED_SHARE:
            raise EnergyStudyError(f"{cell} Q={stored}: leakage {early:.2f} pW at {LEAKAGE_EARLY:g} s and "
                                   f"{power:.2f} pW at {LEAKAGE_END:g} s, so it has not settled")
        found[stored] = {"pw": power, "early_pw": early, "nodes": {}}
    for name, (stored, node, level) in probes.items():
        value = values[name]
        if abs(value - level * vdd) > RAIL_SHARE * vdd:
            raise EnergyStudyError(f"{cell} Q={stored}: node {node} is at {value:.3f} V, not within "
                                   f"{RAIL_SHARE:g} VDD of {level}")
        found[stored]["nodes"][node] = value
    return found


def run_leakage(cell, netlist, folder, corner):
    deck, probes = leakage_deck(cell, netlist, corner)
    if folder.exists():
        shutil.rmtree(folder)
    expect = [f"{kind}{name}{stored}" for kind in ("", "early_") for name in ("supply", "data") for stored in (0, 1)]
    expect += list(probes)
    values = spice.run(deck, name=f"leakage {cell}", cell=cell, corner=corner.name, folder=folder, expect=expect)
    return judge_leakage(cell, values, probes, corner.vdd)


# LIBERTY, LEF AND SIGN-OFF FIGURES

def fixes(when, state, where):
    """Whether a Liberty `when` holds in the state and in no state that differs from it in one pin."""
    try:
        tree = function.parse(when, where)
    except function.FunctionError as error:
        raise EnergyStudyError(str(error)) from None
    unknown = function.names(tree) - set(state)
    if unknown:
        raise EnergyStudyError(f"{where}: when '{when}' names {', '.join(sorted(unknown))}")
    if not function.evaluate(tree, state):
        return False
    for pin in ("CLK", "D", "Q", *[pin for pin in state if pin not in ("CLK", "D", "Q", "Q_N")]):
        flipped = dict(state, **{pin: 1 - state[pin]})
        if pin == "Q" and "Q_N" in state:
            flipped["Q_N"] = 1 - flipped["Q"]
        if function.evaluate(tree, flipped):
            return False
    return True


def leakage_state(figures, cell, stored):
    """(when, pW) of the one Liberty leakage state that fixes CLK low, D and Q at the stored value."""
    state = stored_state(cell, stored)
    where = f"{figures.path}: {cell}"
    matches = [(when, value) for when, value in figures.leakage.items() if fixes(when, state, where)]
    if len(matches) != 1:
        wanted = "&".join(f"{pin}={level}" for pin, level in state.items())
        raise EnergyStudyError(f"{where}: {len(matches)} leakage states fix {wanted} "
                               f"(it has {', '.join(figures.leakage) or 'none'})")
    return matches[0]


def liberty_figures(path, cell):
    """Leakage of both stored states (pW) and clock-to-Q at the central point (ps) from a Liberty file."""
    try:
        figures = datasheet.cell_figures(path, cell)
        rise = figures.point("CLK", "Q", "cell_rise", SLEW_NS, LOAD_PF) * 1e3
        fall = figures.point("CLK", "Q", "cell_fall", SLEW_NS, LOAD_PF) * 1e3
    except datasheet.DatasheetError as error:
        raise EnergyStudyError(str(error)) from None
    leakage = {}
    for stored in (0, 1):
        when, value = leakage_state(figures, cell, stored)
        leakage[stored] = {"when": when, "pw": value}
    for name, value in (("clock-to-Q rising", rise), ("clock-to-Q falling", fall)):
        if not (math.isfinite(value) and value > 0):
            raise EnergyStudyError(f"{path}: {cell} {name} is {value:g} ps")
    return {"leakage": leakage, "rise_ps": rise, "fall_ps": fall, "stamp": file_stamp(path)}


def lef_area(path, cell):
    try:
        sizes = liberty.lef_sizes([path])
    except liberty.LibertyError as error:
        raise EnergyStudyError(str(error)) from None
    if cell not in sizes:
        raise EnergyStudyError(f"{path}: no MACRO {cell} with a SIZE")
    width, height = sizes[cell]
    return width * height, width, height


def signoff_area(cell, lef, report=SIGNOFF_REPORT):
    """CELL.area_um2 from the last sign-off run, which must have read the LEF as it is now."""
    report = Path(report)
    if not report.is_file():
        raise EnergyStudyError(f"{report}: no sign-off report; run `signoff run signoff/ixlib.toml --only lvs`")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise EnergyStudyError(f"{report}: garbled report ({error})") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict) or f"{cell}.area_um2" not in figures:
        raise EnergyStudyError(f"{report}: no figure {cell}.area_um2; run `signoff run signoff/ixlib.toml --only lvs`")
    value = figures[f"{cell}.area_um2"]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EnergyStudyError(f"{report}: {cell}.area_um2 is {value!r}")
    inputs = data.get("inputs", {})
    key = shown(lef)
    if key in inputs and inputs[key] != sha256(lef):
        raise EnergyStudyError(f"{report}: the sign-off run read another {key}; run signoff again")
    return float(value)


def kit_liberty_area(cell, path):
    try:
        figures = datasheet.cell_figures(path, cell)
    except datasheet.DatasheetError as error:
        raise EnergyStudyError(str(error)) from None
    return figures.area


# FIGURES

def watch_energy(cycle_fj, leakage_pw, period_s):
    """Energy per cycle in fJ at WATCH_HZ: the bench's energy less its leakage over its period, plus a slow period of leakage."""
    return cycle_fj - leakage_pw * 1e-12 * period_s * 1e15 + leakage_pw * 1e-12 / WATCH_HZ * 1e15


def ratio(ours, theirs, what):
    if not (isinstance(theirs, (int, float)) and theirs > 0 and isinstance(ours, (int, float)) and ours > 0):
        raise EnergyStudyError(f"{what}: no ratio of {ours!r} over {theirs!r}")
    return ours / theirs


def bench_period(path=BENCH):
    match = re.search(r"(?m)^\.param period=(\d+(?:\.\d+)?)n$", Path(path).read_text())
    if not match:
        raise EnergyStudyError(f"{path}: no .param period in ns")
    return float(match[1]) * 1e-9


def gather(result, our_liberty=OUR_LIBERTY, their_liberty=THEIR_LIBERTY, our_lef=OUR_LEF, report=SIGNOFF_REPORT,
           kit_root=None):
    """Every figure of the section, from the result of a run, the Liberty, LEF and sign-off files."""
    kit_root = Path(kit_root) if kit_root else kit.root() / kit.KIT
    for cell in (OURS, THEIRS):
        if result["netlists"][cell]["kind"] != "extracted":
            raise EnergyStudyError(f"the energy run simulated {cell} from a {result['netlists'][cell]['kind']} "
                                   f"netlist; the study reports extracted netlists only")
    libraries = {OURS: liberty_figures(our_liberty, OURS), THEIRS: liberty_figures(their_liberty, THEIRS)}
    period = bench_period()

    # LEAKAGE AGAINST LIBERTY
    checks = {}
    for cell in (OURS, THEIRS):
        for stored in (0, 1):
            measured = result["leakage"][cell][str(stored)]["pw"]
            listed = libraries[cell]["leakage"][stored]["pw"]
            share = measured / listed - 1
            if not abs(share) <= LEAKAGE_SHARE:
                raise EnergyStudyError(f"{cell} Q={stored}: leakage {measured:.2f} pW in the study's run and "
                                       f"{listed:.2f} pW in {libraries[cell]['stamp']['path']} "
                                       f"({libraries[cell]['leakage'][stored]['when']}) differ by {share:+.2%}")
            checks[(cell, stored)] = share

    # AREA
    our_area, our_width, our_height = lef_area(our_lef, OURS)
    lvs_area = signoff_area(OURS, our_lef, report)
    if abs(our_area - lvs_area) > AREA_UM2:
        raise EnergyStudyError(f"{OURS}: LEF size {our_width:g} x {our_height:g} um is {our_area:.4f} um2, the LVS "
                               f"area figure {lvs_area:.4f} um2")
    kit_lef = kit_root / KIT_LEF
    their_area, their_width, their_height = lef_area(kit_lef, THEIRS)
    shipped = kit_root / KIT_SHIPPED_LIBERTY
    shipped_area = kit_liberty_area(THEIRS, shipped)
    if abs(their_area - shipped_area) > AREA_UM2:
        raise EnergyStudyError(f"{THEIRS}: LEF size {their_area:.4f} um2, the kit's Liberty area {shipped_area:.4f} um2")

    # ENERGY
    bench = result["bench"]
    energies = {}
    for kind in energy.KINDS:
        for cell, prefix in ((OURS, "ix"), (THEIRS, "kit")):
            states = (0,) if kind == "steady" else (0, 1)
            leakage_pw = sum(libraries[cell]["leakage"][stored]["pw"] for stored in states) / len(states)
            cycle = bench[f"{prefix}_{kind}"]["cycle_fj"]
            energies[(kind, cell)] = {"cycle_fj": cycle, "watch_fj": watch_energy(cycle, leakage_pw, period),
                                      "leakage_pw": leakage_pw}
    return {"libraries": libraries, "leakage_checks": checks, "energies": energies, "period_s": period,
            "area": {OURS: (our_area, our_width, our_height), THEIRS: (their_area, their_width, their_height)},
            "lvs_area": lvs_area, "shipped_area": shipped_area,
            "lef_stamps": {OURS: file_stamp(our_lef), THEIRS: file_stamp(kit_lef, kit_root=kit_root)},
            "report_stamp": file_stamp(report), "shipped_stamp": file_stamp(shipped, kit_root=kit_root)}


def _stamp(stamp):
    if "command" in stamp:
        return f"`{stamp['command']}`, commit {stamp['commit']}, {stamp['date']}"
    writer = f" (written by `{stamp['writer']}`)" if stamp.get("writer") else ""
    if stamp.get("kit"):
        return f"{stamp['path']}{writer}, as the kit installs it"
    where = f"commit {stamp['commit']}" if "commit" in stamp else "not committed"
    return f"{stamp['path']}{writer}, {where}, {stamp['date']}"


def section(result, figures):
    """Lines of doc/study.md for the flip-flop beside the kit's."""
    libraries, energies = figures["libraries"], figures["energies"]
    run = _stamp(result["run"])
    lines = [f"## {OURS} beside {THEIRS}", ""]
    lines.append(
        f"{OURS} and the kit's {THEIRS} were extracted by `signoff extract` and run through the energy bench and "
        f"the study's leakage runs at {result['corner']}. Clock-to-Q and leakage are read from the Liberty files "
        f"that the characteriser wrote for both cells from the same netlists. Every ratio is {OURS} over {THEIRS}.")

    # ENERGY
    lines += ["", "### Energy per clock cycle", "",
              f"| clock, D | {OURS} (fJ) | {THEIRS} (fJ) | ratio |", "|---|---:|---:|---:|"]
    frequency = f"{1 / figures['period_s'] / 1e6:g} MHz"
    for key, label in (("cycle_fj", frequency), ("watch_fj", f"{WATCH_HZ / 1e3:g} kHz")):
        for kind, words in (("steady", "D steady"), ("toggle", "D toggling")):
            ours, theirs = energies[(kind, OURS)][key], energies[(kind, THEIRS)][key]
            lines.append(f"| {label}, {words} | {ours:.2f} | {theirs:.2f} | "
                         f"{ratio(ours, theirs, f'energy {label} {words}'):.2f} |")
    lines += ["",
              f"Run: {run}. Each device has its own supply, CLK and D come through two sg13g2_inv_1 each, and Q "
              f"drives one sg13g2_inv_1. The energy is taken over 16 cycles after two clock edges that set the "
              f"state, and divided by 16. With D steady, D is low, so Q stays 0. The {WATCH_HZ / 1e3:g} kHz rows "
              f"take the bench's energy less its leakage over the {figures['period_s'] * 1e9:g} ns period, and add "
              f"the Liberty leakage over the {1e6 / WATCH_HZ:.1f} us period: the Q = 0 state with D steady and the "
              f"mean of both states with D toggling."]

    # LEAKAGE
    lines += ["", "### Leakage", "", f"| stored state | {OURS} (pW) | {THEIRS} (pW) | ratio |", "|---|---:|---:|---:|"]
    for stored in (0, 1):
        ours, theirs = libraries[OURS]["leakage"][stored]["pw"], libraries[THEIRS]["leakage"][stored]["pw"]
        lines.append(f"| Q = {stored}, CLK low, D = {stored} | {ours:.1f} | {theirs:.1f} | "
                     f"{ratio(ours, theirs, f'leakage Q={stored}'):.2f} |")
    whens = "; ".join(f"{cell} " + " and ".join(f"`{libraries[cell]['leakage'][stored]['when']}`" for stored in (0, 1))
                      for cell in (OURS, THEIRS))
    lines += ["", f"Liberty states: {whens}. Runs: {OURS} from {_stamp(libraries[OURS]['stamp'])}; {THEIRS} from "
                  f"{_stamp(libraries[THEIRS]['stamp'])}."]

    # CLOCK-TO-Q
    lines += ["", "### Clock-to-Q", "", f"| Q edge | {OURS} (ps) | {THEIRS} (ps) | ratio |", "|---|---:|---:|---:|"]
    for key, label in (("rise_ps", "rising"), ("fall_ps", "falling")):
        ours, theirs = libraries[OURS][key], libraries[THEIRS][key]
        lines.append(f"| {label} | {ours:.1f} | {theirs:.1f} | {ratio(ours, theirs, f'clock-to-Q {label}'):.2f} |")
    lines += ["", f"Liberty tables at a CLK slew of {SLEW_NS:g} ns and a load of {LOAD_PF * 1e3:g} fF, the central "
                  f"point of the 5 x 5 grid, from the same Liberty files as the leakage. signoff's arcs check "
                  f"simulates {OURS}'s tables again."]

    # AREA
    (ours, our_width, our_height), (theirs, their_width, their_height) = (figures["area"][OURS],
                                                                          figures["area"][THEIRS])
    lines += ["", "### Area", "", f"| | {OURS} | {THEIRS} | ratio |", "|---|---:|---:|---:|",
              f"| LEF size (um) | {our_width:g} x {our_height:g} | {their_width:g} x {their_height:g} | |",
              f"| area (um2) | {ours:.2f} | {theirs:.2f} | {ratio(ours, theirs, 'area'):.2f} |", "",
              f"Runs: {_stamp(figures['lef_stamps'][OURS])}; {_stamp(figures['lef_stamps'][THEIRS])}."]

    # CHECKS
    bench = result["bench"]
    worst_case, worst = energy.largest({case: entry["mismatch_pct"] for case, entry in bench.items()})
    leak_case, leak_share = max(figures["leakage_checks"].items(), key=lambda item: abs(item[1]))
    lines += ["", "### Checks", "",
              f"- The trapezoid integral of the raw supply current agreed with ngspice's integral within "
              f"{worst:.3f}% in every case (largest in {worst_case}), against the {result['mismatch_limit_pct']:g}% "
              f"that the energy_check row allows. In every case Q took D at each of the "
              f"{bench[worst_case]['cycles']} rising edges.",
              f"- The study's own leakage runs (state set by one clock edge, then CLK low for "
              f"{LEAKAGE_END * 1e3:g} ms, every listed node within {RAIL_SHARE:g} VDD of its level) agreed with the "
              f"Liberty leakage within {abs(leak_share):.3%} (largest for {leak_case[0]} with Q = {leak_case[1]}); "
              f"{LEAKAGE_SHARE:.0%} is allowed.",
              f"- The LEF size of {OURS} equals the LVS area figure ({figures['lvs_area']:.4f} um2) of the last "
              f"sign-off run ({_stamp(figures['report_stamp'])}). The kit's LEF size of {THEIRS} equals the area "
              f"{figures['shipped_area']:.4f} um2 in the kit's own Liberty ({_stamp(figures['shipped_stamp'])}), "
              f"because signoff runs LVS on our cells only."]
    return lines


# RESULTS

def result_path(folder=RESULTS):
    return Path(folder) / "result.json"


RESULT_KEYS = ("corner", "vdd", "run", "netlists", "bench", "leakage", "mismatch_limit_pct")


def load(folder=RESULTS):
    path = result_path(folder)
    if not path.is_file():
        raise EnergyStudyError(f"{path}: no energy result; run `{COMMAND}`")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise EnergyStudyError(f"{path}: garbled result ({error})") from None
    if not isinstance(result, dict) or any(key not in result for key in RESULT_KEYS):
        raise EnergyStudyError(f"{path}: result lacks {', '.join(key for key in RESULT_KEYS if key not in result)}")
    return result


def render(folder=RESULTS, **paths):
    result = load(folder)
    return section(result, gather(result, **paths))


def run(command, netlist_folder=EXTRACTED, folder=RESULTS):
    corner = setup.corner(CORNER)
    paths = netlists(netlist_folder)
    limit = mismatch_limit()
    stamp = run_stamp(command)
    folder = Path(folder)
    copies = folder / "netlists"
    if copies.exists():
        shutil.rmtree(copies)
    copies.mkdir(parents=True)
    # Runs read copies, because another make can rewrite build/extracted meanwhile.
    copied = {cell: Path(shutil.copyfile(path, copies / path.name)) for cell, path in paths.items()}
    bench = run_bench(copied, folder / "bench", corner, limit)
    leakage = {cell: {str(stored): figures for stored, figures in
                      run_leakage(cell, copied[cell], folder / f"leakage_{cell}", corner).items()}
               for cell in (OURS, THEIRS)}
    result = {"corner": corner.name, "vdd": corner.vdd, "run": stamp, "mismatch_limit_pct": limit,
              "netlists": {cell: {"path": shown(paths[cell]), "sha256": sha256(copied[cell]),
                                  "kind": netlist_kind(copied[cell])} for cell in paths},
              "bench": bench, "leakage": leakage}
    result_path(folder).write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the CELL.spice netlists")
    args = parser.parse_args(argv)
    command = COMMAND + "".join(f" {word}" for word in (argv if argv is not None else sys.argv[1:]))
    try:
        result = run(command, Path(args.extracted))
    except (EnergyStudyError, setup.SetupError, node_list.NodesError, spice.SpiceError, raw.RawError,
            OSError) as error:
        print(f"ixlib.study.energy: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for case, entry in result["bench"].items():
        print(f"energy: {case} {entry['cycle_fj']:.2f} fJ a cycle, integrals within {entry['mismatch_pct']:.3f}%")
    for cell, states in result["leakage"].items():
        print(f"leakage: {cell} " + ", ".join(f"Q={stored} {entry['pw']:.1f} pW" for stored, entry in states.items()))
    print(f"study: wrote {shown(result_path())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
