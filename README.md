# ixlib

ixlib is a small cell library for IHP SG13G2 at 1.2 V. It exists to choose a voter and filter style for triple-redundant registers, lowest energy first, and holds Schmitt-trigger gates, three majority voters, a transient filter, a flip-flop and two TMR flip-flops. The cells sit on the kit's 3.78 um row with the 0.48 um CoreSite and abut sg13g2_stdcell.

Four cells are drawn and characterised so far: ixst_inv_1, the six-transistor Schmitt inverter, ixmaj3_1, the mirror majority voter, ixstmaj3_1, the Schmitt voter built by the ST logic family thesis's construction (two copies of the mirror's network a side, with the feedback pair on the nodes between them), and ixdff_1, the transmission-gate flip-flop without reset that the TMR flip-flops will be built from. Their datasheets are in doc/datasheets. Everything still to come stands in signoff/pending.

## Set-up

On a fresh machine, from the repository root:

```
make        # builds every cell and view from source and runs the sign-off
make test   # the test command: builds, runs pytest, then the whole sign-off
```

Both create a Python 3.11 virtual environment in build/venv from requirements.txt. The commands need the tools that the machine image provides: Magic 8.3, KLayout, netgen, ngspice 45, and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). They also need `signoff`, the sign-off command installed on the machine.

The last step of both is `signoff run signoff/ixlib.toml`, and its verdict line sets the exit status of make:

| verdict | meaning | make |
|---|---|---|
| SIGNOFF PASS | every check passed or had nothing to judge | exits 0 |
| SIGNOFF OPEN | everything that failed is listed in signoff/pending | exits 0 |
| SIGNOFF FAIL | a check failed that signoff/pending does not list | fails |
| SIGNOFF ERROR | the configuration could not be read | fails |

A cell or view is signed off only on SIGNOFF PASS, so an exit status of 0 alone is not a sign-off. After the verdict, make prints the specification table that signoff leaves in build/signoff/ixlib/spec/table.md, with each row's limit, worst value, corner and status. If that table is missing, make fails even on SIGNOFF PASS or OPEN.

## Layout

| path | contents |
|---|---|
| sizing/ixlib.csv | device sizes, one row a device, citing the run that chose them |
| cells/CELL/CELL.cdl | schematic, written by hand |
| cells/CELL/CELL.v | functional Verilog body, written by hand |
| cells/CELL/layout.py | device order, shared diffusions and wiring of the cell |
| ixlib/layout | Magic Tcl writer, KLayout placement, the parts that cell plans share (parts.py) and the LEF writer |
| ixlib/char | characteriser: combinational arcs, and flip-flop clock-to-Q, setup, hold, pulse width and leakage |
| ixlib/liberty.py, ixlib/verilog.py | Liberty writer, and the Verilog writer that adds specify delays |
| ixlib/thesis | the re-run of the thesis's L and ratio steps (`make thesis`) |
| ixlib/stmaj_sizing | the sizing sweep of ixstmaj3_1 on its schematic (`make stmaj-sizing`), written to doc/stmaj_sizing.md |
| ixlib/datasheet.py | datasheet generator (`make datasheets`), which with `--beside CELL` also compares a cell with another ixlib cell of the same pins |
| ixlib/study, ixlib/raw.py | critical-charge study and ngspice raw-file reader (`make study`) |
| cells/CELL/nodes.toml | the nodes a strike may hit, with their class, clock phase and level |
| tests/faults | deliberate faults that signoff plants in a copy of the project |
| lef/ixlib.lef | LEF, generated from the GDS and committed |
| lib/ixlib_CORNER.lib | Liberty at typ_1p20V_25C and slow_1p08V_125C, generated and committed |
| verilog/ixlib.v | Verilog models with specify delays, generated and committed |
| benches | spec benches run by signoff |
| signoff | sign-off configuration, limits and the open list |
| doc | design review, CI budget, thesis re-run, datasheets, study |

The layout flow runs `python -m ixlib.layout CELL`, which writes build/magic/CELL.tcl, draws each device with Magic's `sg13g2::sg13_lv_nmos` and `sg13_lv_pmos` generators, and places and wires them with klayout.db into build/gds/CELL.gds. After a layout change, `make lef-update` copies the rebuilt LEF into lef/ixlib.lef, which sign-off compares with the one that CI rebuilds.

## Characterisation

`make char` runs `python -m ixlib.char` on build/extracted/CELL.spice, the netlist that `signoff extract` writes, at both CI corners. Every combinational arc is simulated in every side state that sensitises it, on a 5 x 5 grid of input slew (0.0186 to 2.5074 ns) and load (1 to 300 fF) with a straight input ramp, and each table point keeps the slowest side state. Pin capacitance is the input charge over the swing, internal energy is the supply energy less leakage and, on a rising output, the load's CV2, and leakage is read from an operating point in every input state after each output is checked against the function. Sessions run single-threaded in build/char/CORNER/CELL, from one pool sized by IXLIB_JOBS (default: every core), and the run count and wall time of each cell and corner are printed. `make lib` and `make verilog` write build/lib and build/verilog, and `make views-update` copies them over the committed files after a design change, as `make lef-update` does for the LEF.

A flip-flop (ixdff_1) is characterised from saved states: one clocked transient sets every combination of CLK, D and Q, and each later run starts from one of them and simulates one clock edge. Clock-to-Q uses the 5 x 5 grid of CLK slew and Q load. Setup and hold for each D edge are searched on a 3 x 3 grid of D and CLK slews (0.0186, 0.0966 and 2.5074 ns), and the minimum pulse width of CLK high and low over the three clock slews, each to a 10% push-out of clock-to-Q. Inside a search a flop that does not capture is an outcome, not an error, and a search whose two ends do not bracket the answer stops with the cell, corner and step named. Leakage of both stored states is read only after the clocked transient has set the state and every node of cells/CELL/nodes.toml is within 10% of its rail and at its level.

Every ngspice run is bounded by counts rather than by time. ixlib/spice.py stops an analysis past 1,000,000 rows and a session past 200 commands, and it sets ngspice's default iteration limits (itl1=100, itl2=50, itl4=10) on every deck. A deck that sets them itself, holds a shell, while, dowhile or goto line, or starts a transient after time 0 (ngspice does not count the steps before the start) is refused, and a run that meets a limit fails with its deck named.

Kit cells go through the same code outside CI: `make kit-char` (also run by `make study` and `make datasheets`) characterises sg13g2_inv_1 and sg13g2_dfrbp_1 into build/study.

## Benches and the study

The spec benches in benches/ run inside `signoff run`. stinv.sp measures the hysteresis of ixst_inv_1 and stmaj.sp the six sweeps of ixstmaj3_1, whose least ixlib/hysteresis.py picks. energy.sp runs ixdff_1 and the kit's sg13g2_dfrbp_1 for 16 cycles of a 100 MHz clock, with D steady and with D toggling, and ixlib/energy.py checks ngspice's integral of each supply's power against its own trapezoid integral of the raw file. The leak bench is a command, `python -m ixlib.leak`, which signoff runs at each corner on the extracted netlists of every drawn cell. It reads the supply current from VDD at an operating point in every input state, after each output is checked against the function as for Liberty leakage. ixdff_1 goes through the characteriser's clocked transient and node checks and is read in all eight states of CLK, D and Q. The bench prints each cell's largest current and leak.max_nA, the largest of all, which spec:static_current holds to 10 nA. Current that an input held high drives into the gates comes from the driving cell's supply and is not in the figure. maj.sp runs the same sweeps on ixmaj3_1 for comparison, and because no row uses it, only `signoff sim signoff/ixlib.toml maj` prints it.

`make study` runs outside CI. It searches the critical charge of every node of the voters in every input state and of every storage node of ixdff_1 in the clock phase in which it stores (ixlib/study, with our own raw-file reader ixlib/raw.py), runs ixdff_1 beside sg13g2_dfrbp_1 for energy, leakage, clock-to-Q and area, and writes doc/study.md, where each figure names its run. It reads the LVS area from the last `signoff run`, so run that first.

The Makefile exports PDK=ihp-sg13g2, because the machine points PDK at another kit and the kit's .spiceinit and magicrc read it.
