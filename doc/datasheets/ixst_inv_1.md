<!-- Written by python -m ixlib.datasheet ixst_inv_1; rerun it (or make datasheets) rather than edit this file -->
# ixst_inv_1

ixst_inv_1 is a cell of ixlib with the function Y = !A. It is 7 CoreSite sites (3.36 um) wide on the 3.78 um row. We compare it with sg13g2_inv_1 of the kit, characterised by the same code from its own extracted netlist. At typ_1p20V_25C it has 1.53 times the input capacitance on A, and its delays at the points below are 2.98 to 4.95 times those of sg13g2_inv_1.

Each table names the runs it comes from, which are listed under Runs at the end.

## Function

The table follows the Liberty function of each output (run lib).

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Pins

Capacitance is the Liberty pin capacitance at typ_1p20V_25C (run lib).

| Pin | Direction | Capacitance (fF) | Function |
|---|---|---|---|
| A | input | 4.73 |  |
| Y | output |  | !A |
| VDD | power |  |  |
| VSS | ground |  |  |

## Size

Widths are the LEF SIZE of each cell, and areas come from the Liberty (runs lib and kit-char).

|  | ixst_inv_1 | sg13g2_inv_1 |
|---|---|---|
| Width (um) | 3.36 | 1.44 |
| Width (CoreSite sites) | 7 | 3 |
| Area (um2) | 12.70 | 5.44 |

## Hysteresis

The bench figure is the switching level on a rising input less the one on a falling input, read from the stinv bench on the extracted netlist (run stinv). The sweep figures come from DC sweeps up and down in 0.1 mV steps (run datasheet).

| Corner | ixst_inv_1, bench (mV) | ixst_inv_1, sweeps (mV) | sg13g2_inv_1, sweeps (mV) |
|---|---|---|---|
| typ_1p20V_25C | 197.9 | 197.7 | 0.0 |
| slow_1p08V_125C | 176.6 | 176.2 | 0.0 |

## Delay and output slew

Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. Every figure is the Liberty table value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Output | Delay ixst_inv_1 (ns) | Delay sg13g2_inv_1 (ns) | Slew ixst_inv_1 (ns) | Slew sg13g2_inv_1 (ns) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | rise | 0.470 | 0.115 | 0.528 | 0.102 |
| typ_1p20V_25C | A to Y | 0.0234 | fall | 0.306 | 0.103 | 0.312 | 0.077 |
| typ_1p20V_25C | A to Y | 0.0648 | rise | 1.137 | 0.230 | 1.407 | 0.267 |
| typ_1p20V_25C | A to Y | 0.0648 | fall | 0.710 | 0.194 | 0.831 | 0.198 |
| slow_1p08V_125C | A to Y | 0.0234 | rise | 0.740 | 0.159 | 0.858 | 0.157 |
| slow_1p08V_125C | A to Y | 0.0234 | fall | 0.483 | 0.144 | 0.526 | 0.125 |
| slow_1p08V_125C | A to Y | 0.0648 | rise | 1.834 | 0.339 | 2.286 | 0.412 |
| slow_1p08V_125C | A to Y | 0.0648 | fall | 1.163 | 0.296 | 1.400 | 0.329 |

## Internal energy

Internal energy is the supply energy of one output edge less leakage and, on a rising output, the load's CV2. Every figure is the Liberty internal_power value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Rising output ixst_inv_1 (fJ) | Rising output sg13g2_inv_1 (fJ) | Falling output ixst_inv_1 (fJ) | Falling output sg13g2_inv_1 (fJ) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | 14.72 | 3.89 | 9.63 | -0.38 |
| typ_1p20V_25C | A to Y | 0.0648 | 26.65 | 4.03 | 22.89 | -0.26 |
| slow_1p08V_125C | A to Y | 0.0234 | 11.03 | 3.16 | 6.63 | -0.17 |
| slow_1p08V_125C | A to Y | 0.0648 | 20.31 | 3.25 | 16.33 | -0.09 |

## Input capacitance and leakage

Leakage is given for each input state and as the mean over the states, which is the Liberty cell_leakage_power (runs lib and kit-char).

| Corner | Figure | ixst_inv_1 | sg13g2_inv_1 |
|---|---|---|---|
| typ_1p20V_25C | A capacitance (fF) | 4.73 | 3.09 |
| typ_1p20V_25C | Leakage, mean (pW) | 64.2 | 58.0 |
| typ_1p20V_25C | Leakage, !A (pW) | 51.2 | 37.5 |
| typ_1p20V_25C | Leakage, A (pW) | 77.3 | 78.5 |
| slow_1p08V_125C | A capacitance (fF) | 4.54 | 2.98 |
| slow_1p08V_125C | Leakage, mean (pW) | 357.7 | 303.5 |
| slow_1p08V_125C | Leakage, !A (pW) | 201.3 | 131.9 |
| slow_1p08V_125C | Leakage, A (pW) | 514.1 | 475.0 |

## Transfer curve

Both cells were swept at typ_1p20V_25C (mos_tt, .temp 25), A from 0 to the supply and back (run datasheet). The dashed curves are the falling sweeps, and on sg13g2_inv_1 they lie on the rising ones.

![Transfer curves of ixst_inv_1 and sg13g2_inv_1](ixst_inv_1_vtc.png)

## Cross-checks

Each kind of figure above was compared at one point with a second method (run datasheet), and the datasheet is written only when all of them agree within the limit.

| Figure | Datasheet | Second method | Method | Limit |
|---|---|---|---|---|
| ixst_inv_1 Y rise delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.4695 ns | 0.4695 ns | ngspice transient with .meas | 0.0141 ns |
| ixst_inv_1 Y rise slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.5281 ns | 0.5281 ns | ngspice transient with .meas | 0.0158 ns |
| ixst_inv_1 Y fall delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.3063 ns | 0.3063 ns | ngspice transient with .meas | 0.00919 ns |
| ixst_inv_1 Y fall slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.3121 ns | 0.3119 ns | ngspice transient with .meas | 0.00936 ns |
| ixst_inv_1 A to Y energy, rise output, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 14.72 fJ | 14.77 fJ | supply current of that transient, less leakage and the load's CV2 | 0.738 fJ |
| ixst_inv_1 A to Y energy, fall output, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 9.634 fJ | 9.666 fJ | supply current of that transient, less leakage and the load's CV2 | 0.483 fJ |
| ixst_inv_1 A capacitance, typ_1p20V_25C | 4.732 fF | 4.749 fF | input charge of a transient of each edge over the supply | 0.142 fF |
| ixst_inv_1 states whose output follows the function table, typ_1p20V_25C | 2 states | 2 states | ngspice operating point in each state, within 10% of the rail | 0 states |
| ixst_inv_1 leakage, !A, typ_1p20V_25C | 51.17 pW | 51.17 pW | ngspice operating point, power of every source | 1.02 pW |
| ixst_inv_1 leakage, A, typ_1p20V_25C | 77.32 pW | 77.32 pW | ngspice operating point, power of every source | 1.55 pW |
| ixst_inv_1 leakage, mean, typ_1p20V_25C | 64.25 pW | 64.25 pW | mean of the Liberty states | 1.28 pW |
| sg13g2_inv_1 leakage, !A, typ_1p20V_25C | 37.48 pW | 37.48 pW | ngspice operating point, power of every source | 0.75 pW |
| sg13g2_inv_1 leakage, A, typ_1p20V_25C | 78.51 pW | 78.51 pW | ngspice operating point, power of every source | 1.57 pW |
| sg13g2_inv_1 leakage, mean, typ_1p20V_25C | 58 pW | 58 pW | mean of the Liberty states | 1.16 pW |
| ixst_inv_1 hysteresis, typ_1p20V_25C | 197.9 mV | 197.7 mV | DC sweeps up and down | 1 mV |
| ixst_inv_1 hysteresis, slow_1p08V_125C | 176.6 mV | 176.2 mV | DC sweeps up and down | 1 mV |
| ixst_inv_1 area | 12.7 um2 | 12.7 um2 | LEF width times height | 0.001 um2 |
| sg13g2_inv_1 area | 5.443 um2 | 5.443 um2 | LEF width times height | 0.001 um2 |

## Runs

| Run | Command | Commit | Date |
|---|---|---|---|
| lib | `make lib`, copied into lib/ by `make views-update` | a31b9f6 | 2026-12-20 |
| kit-char | `make kit-char` | 545bad2 (the last commit before its Liberty was written) | 2026-12-20 |
| stinv | `signoff sim signoff/ixlib.toml stinv --corner typ_1p20V_25C,slow_1p08V_125C -j 1 --out build/datasheet/ixst_inv_1/stinv` | 545bad2 | 2026-12-20 |
| datasheet | `python -m ixlib.datasheet ixst_inv_1` | 545bad2 | 2026-12-20 |
