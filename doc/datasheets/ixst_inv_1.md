<!-- Written by python -m ixlib.datasheet ixst_inv_1; rerun it (or make datasheets) rather than edit this file -->
# ixst_inv_1

ixst_inv_1 is a cell of ixlib with the function Y = !A. It is 7 CoreSite sites (3.36 um) wide on the 3.78 um row. We compare it with sg13g2_inv_1 of the kit, characterised by the same code from its own extracted netlist. At typ_1p20V_25C it has 1.52 times the input capacitance on A, and its delays at the points below are 3.09 to 5.40 times those of sg13g2_inv_1.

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
| A | input | 4.71 |  |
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
| typ_1p20V_25C | 268.3 | 267.9 | 0.0 |
| slow_1p08V_125C | 241.2 | 240.5 | 0.0 |

## Delay and output slew

Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. Every figure is the Liberty table value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Output | Delay ixst_inv_1 (ns) | Delay sg13g2_inv_1 (ns) | Slew ixst_inv_1 (ns) | Slew sg13g2_inv_1 (ns) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | rise | 0.514 | 0.115 | 0.546 | 0.102 |
| typ_1p20V_25C | A to Y | 0.0234 | fall | 0.318 | 0.103 | 0.317 | 0.077 |
| typ_1p20V_25C | A to Y | 0.0648 | rise | 1.241 | 0.230 | 1.445 | 0.267 |
| typ_1p20V_25C | A to Y | 0.0648 | fall | 0.733 | 0.194 | 0.839 | 0.198 |
| slow_1p08V_125C | A to Y | 0.0234 | rise | 0.813 | 0.159 | 0.887 | 0.157 |
| slow_1p08V_125C | A to Y | 0.0234 | fall | 0.503 | 0.144 | 0.536 | 0.125 |
| slow_1p08V_125C | A to Y | 0.0648 | rise | 2.008 | 0.339 | 2.346 | 0.412 |
| slow_1p08V_125C | A to Y | 0.0648 | fall | 1.206 | 0.296 | 1.416 | 0.329 |

## Internal energy

Internal energy is the supply energy of one output edge less leakage and, on a rising output, the load's CV2. Every figure is the Liberty internal_power value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Rising output ixst_inv_1 (fJ) | Rising output sg13g2_inv_1 (fJ) | Falling output ixst_inv_1 (fJ) | Falling output sg13g2_inv_1 (fJ) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | 25.18 | 3.89 | 13.99 | -0.38 |
| typ_1p20V_25C | A to Y | 0.0648 | 52.08 | 4.03 | 32.85 | -0.26 |
| slow_1p08V_125C | A to Y | 0.0234 | 19.76 | 3.16 | 10.32 | -0.17 |
| slow_1p08V_125C | A to Y | 0.0648 | 41.98 | 3.25 | 25.13 | -0.09 |

## Input capacitance and leakage

Leakage is given for each input state and as the mean over the states, which is the Liberty cell_leakage_power (runs lib and kit-char).

| Corner | Figure | ixst_inv_1 | sg13g2_inv_1 |
|---|---|---|---|
| typ_1p20V_25C | A capacitance (fF) | 4.71 | 3.09 |
| typ_1p20V_25C | Leakage, mean (pW) | 76.9 | 58.0 |
| typ_1p20V_25C | Leakage, !A (pW) | 70.9 | 37.5 |
| typ_1p20V_25C | Leakage, A (pW) | 82.8 | 78.5 |
| slow_1p08V_125C | A capacitance (fF) | 4.53 | 2.98 |
| slow_1p08V_125C | Leakage, mean (pW) | 483.8 | 303.5 |
| slow_1p08V_125C | Leakage, !A (pW) | 352.2 | 131.9 |
| slow_1p08V_125C | Leakage, A (pW) | 615.3 | 475.0 |

## Transfer curve

Both cells were swept at typ_1p20V_25C (mos_tt, .temp 25), A from 0 to the supply and back (run datasheet). The dashed curves are the falling sweeps, and on sg13g2_inv_1 they lie on the rising ones.

![Transfer curves of ixst_inv_1 and sg13g2_inv_1](ixst_inv_1_vtc.png)

## Cross-checks

Each kind of figure above was compared at one point with a second method (run datasheet), and the datasheet is written only when all of them agree within the limit.

| Figure | Datasheet | Second method | Method | Limit |
|---|---|---|---|---|
| ixst_inv_1 Y rise delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.5138 ns | 0.5139 ns | ngspice transient with .meas | 0.0154 ns |
| ixst_inv_1 Y rise slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.5461 ns | 0.5461 ns | ngspice transient with .meas | 0.0164 ns |
| ixst_inv_1 Y fall delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.3176 ns | 0.3176 ns | ngspice transient with .meas | 0.00953 ns |
| ixst_inv_1 Y fall slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.3173 ns | 0.3171 ns | ngspice transient with .meas | 0.00951 ns |
| ixst_inv_1 A to Y energy, rise output, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 25.18 fJ | 25.24 fJ | supply current of that transient, less leakage and the load's CV2 | 1.26 fJ |
| ixst_inv_1 A to Y energy, fall output, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 13.99 fJ | 14.02 fJ | supply current of that transient, less leakage and the load's CV2 | 0.701 fJ |
| ixst_inv_1 A capacitance, typ_1p20V_25C | 4.711 fF | 4.728 fF | input charge of a transient of each edge over the supply | 0.142 fF |
| ixst_inv_1 states whose output follows the function table, typ_1p20V_25C | 2 states | 2 states | ngspice operating point in each state, within 10% of the rail | 0 states |
| ixst_inv_1 leakage, !A, typ_1p20V_25C | 70.88 pW | 70.88 pW | ngspice operating point, power of every source | 1.42 pW |
| ixst_inv_1 leakage, A, typ_1p20V_25C | 82.83 pW | 82.83 pW | ngspice operating point, power of every source | 1.66 pW |
| ixst_inv_1 leakage, mean, typ_1p20V_25C | 76.86 pW | 76.86 pW | mean of the Liberty states | 1.54 pW |
| sg13g2_inv_1 leakage, !A, typ_1p20V_25C | 37.48 pW | 37.48 pW | ngspice operating point, power of every source | 0.75 pW |
| sg13g2_inv_1 leakage, A, typ_1p20V_25C | 78.51 pW | 78.51 pW | ngspice operating point, power of every source | 1.57 pW |
| sg13g2_inv_1 leakage, mean, typ_1p20V_25C | 58 pW | 58 pW | mean of the Liberty states | 1.16 pW |
| ixst_inv_1 hysteresis, typ_1p20V_25C | 268.3 mV | 267.9 mV | DC sweeps up and down | 1 mV |
| ixst_inv_1 hysteresis, slow_1p08V_125C | 241.2 mV | 240.5 mV | DC sweeps up and down | 1 mV |
| ixst_inv_1 area | 12.7 um2 | 12.7 um2 | LEF width times height | 0.001 um2 |
| sg13g2_inv_1 area | 5.443 um2 | 5.443 um2 | LEF width times height | 0.001 um2 |

## Runs

| Run | Command | Commit | Date |
|---|---|---|---|
| lib | `make lib`, copied into lib/ by `make views-update` | 74b8ae0 | 2026-12-20 |
| kit-char | `make kit-char` | 520f1bf (the last commit before its Liberty was written) | 2026-12-20 |
| stinv | `signoff sim signoff/ixlib.toml stinv --corner typ_1p20V_25C,slow_1p08V_125C -j 1 --out build/datasheet/ixst_inv_1/stinv` | 520f1bf | 2026-12-20 |
| datasheet | `python -m ixlib.datasheet ixst_inv_1` | 520f1bf | 2026-12-20 |
