<!-- Written by python -m ixlib.datasheet ixmaj3_1; rerun it (or make datasheets) rather than edit this file -->
# ixmaj3_1

ixmaj3_1 is a cell of ixlib with the function Y = (A&B)|(A&C)|(B&C). It is 10 CoreSite sites (4.8 um) wide on the 3.78 um row. We compare it with sg13g2_inv_1 of the kit, characterised by the same code from its own extracted netlist. At typ_1p20V_25C it has 1.29 times the input capacitance on A, 1.11 times that of sg13g2_inv_1's A on B and 0.53 times that of sg13g2_inv_1's A on C, and its delays at the points below are 2.15 to 3.10 times those of sg13g2_inv_1. sg13g2_inv_1 has the single input A, so its columns give that input and the arc A to Y in every row, and its leakage in the states of ixmaj3_1 only as the mean.

Each table names the runs it comes from, which are listed under Runs at the end.

## Function

The table follows the Liberty function of each output (run lib).

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

Capacitance is the Liberty pin capacitance at typ_1p20V_25C (run lib).

| Pin | Direction | Capacitance (fF) | Function |
|---|---|---|---|
| A | input | 4.01 |  |
| B | input | 3.44 |  |
| C | input | 1.64 |  |
| Y | output |  | (A&B)\|(A&C)\|(B&C) |
| VDD | power |  |  |
| VSS | ground |  |  |

## Size

Widths are the LEF SIZE of each cell, and areas come from the Liberty (runs lib and kit-char).

|  | ixmaj3_1 | sg13g2_inv_1 |
|---|---|---|
| Width (um) | 4.80 | 1.44 |
| Width (CoreSite sites) | 10 | 3 |
| Area (um2) | 18.14 | 5.44 |

## Delay and output slew

Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. Every figure is the Liberty table value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Output | Delay ixmaj3_1 (ns) | Delay sg13g2_inv_1 (ns) | Slew ixmaj3_1 (ns) | Slew sg13g2_inv_1 (ns) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | rise | 0.286 | 0.115 | 0.187 | 0.102 |
| typ_1p20V_25C | A to Y | 0.0234 | fall | 0.319 | 0.103 | 0.163 | 0.077 |
| typ_1p20V_25C | A to Y | 0.0648 | rise | 0.498 | 0.230 | 0.489 | 0.267 |
| typ_1p20V_25C | A to Y | 0.0648 | fall | 0.497 | 0.194 | 0.388 | 0.198 |
| typ_1p20V_25C | B to Y | 0.0234 | rise | 0.283 | 0.115 | 0.188 | 0.102 |
| typ_1p20V_25C | B to Y | 0.0234 | fall | 0.309 | 0.103 | 0.162 | 0.077 |
| typ_1p20V_25C | B to Y | 0.0648 | rise | 0.494 | 0.230 | 0.488 | 0.267 |
| typ_1p20V_25C | B to Y | 0.0648 | fall | 0.487 | 0.194 | 0.387 | 0.198 |
| typ_1p20V_25C | C to Y | 0.0234 | rise | 0.286 | 0.115 | 0.187 | 0.102 |
| typ_1p20V_25C | C to Y | 0.0234 | fall | 0.314 | 0.103 | 0.158 | 0.077 |
| typ_1p20V_25C | C to Y | 0.0648 | rise | 0.498 | 0.230 | 0.489 | 0.267 |
| typ_1p20V_25C | C to Y | 0.0648 | fall | 0.490 | 0.194 | 0.387 | 0.198 |
| slow_1p08V_125C | A to Y | 0.0234 | rise | 0.448 | 0.159 | 0.291 | 0.157 |
| slow_1p08V_125C | A to Y | 0.0234 | fall | 0.505 | 0.144 | 0.269 | 0.125 |
| slow_1p08V_125C | A to Y | 0.0648 | rise | 0.781 | 0.339 | 0.761 | 0.412 |
| slow_1p08V_125C | A to Y | 0.0648 | fall | 0.804 | 0.296 | 0.650 | 0.329 |
| slow_1p08V_125C | B to Y | 0.0234 | rise | 0.442 | 0.159 | 0.293 | 0.157 |
| slow_1p08V_125C | B to Y | 0.0234 | fall | 0.486 | 0.144 | 0.267 | 0.125 |
| slow_1p08V_125C | B to Y | 0.0648 | rise | 0.774 | 0.339 | 0.759 | 0.412 |
| slow_1p08V_125C | B to Y | 0.0648 | fall | 0.785 | 0.296 | 0.650 | 0.329 |
| slow_1p08V_125C | C to Y | 0.0234 | rise | 0.448 | 0.159 | 0.292 | 0.157 |
| slow_1p08V_125C | C to Y | 0.0234 | fall | 0.492 | 0.144 | 0.262 | 0.125 |
| slow_1p08V_125C | C to Y | 0.0648 | rise | 0.781 | 0.339 | 0.760 | 0.412 |
| slow_1p08V_125C | C to Y | 0.0648 | fall | 0.790 | 0.296 | 0.650 | 0.329 |

## Internal energy

Internal energy is the supply energy of one output edge less leakage and, on a rising output, the load's CV2. Every figure is the Liberty internal_power value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Rising output ixmaj3_1 (fJ) | Rising output sg13g2_inv_1 (fJ) | Falling output ixmaj3_1 (fJ) | Falling output sg13g2_inv_1 (fJ) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | 3.36 | 3.89 | 9.46 | -0.38 |
| typ_1p20V_25C | A to Y | 0.0648 | 3.44 | 4.03 | 9.50 | -0.26 |
| typ_1p20V_25C | B to Y | 0.0234 | 3.10 | 3.89 | 8.52 | -0.38 |
| typ_1p20V_25C | B to Y | 0.0648 | 3.15 | 4.03 | 8.57 | -0.26 |
| typ_1p20V_25C | C to Y | 0.0234 | 3.68 | 3.89 | 9.30 | -0.38 |
| typ_1p20V_25C | C to Y | 0.0648 | 3.75 | 4.03 | 9.37 | -0.26 |
| slow_1p08V_125C | A to Y | 0.0234 | 2.92 | 3.16 | 7.58 | -0.17 |
| slow_1p08V_125C | A to Y | 0.0648 | 2.98 | 3.25 | 7.61 | -0.09 |
| slow_1p08V_125C | B to Y | 0.0234 | 2.62 | 3.16 | 6.85 | -0.17 |
| slow_1p08V_125C | B to Y | 0.0648 | 2.65 | 3.25 | 6.88 | -0.09 |
| slow_1p08V_125C | C to Y | 0.0234 | 3.08 | 3.16 | 7.42 | -0.17 |
| slow_1p08V_125C | C to Y | 0.0648 | 3.13 | 3.25 | 7.48 | -0.09 |

## Input capacitance and leakage

Leakage is given for each input state and as the mean over the states, which is the Liberty cell_leakage_power (runs lib and kit-char).

| Corner | Figure | ixmaj3_1 | sg13g2_inv_1 |
|---|---|---|---|
| typ_1p20V_25C | A capacitance (fF) | 4.01 | 3.09 |
| typ_1p20V_25C | B capacitance (fF) | 3.44 | 3.09 |
| typ_1p20V_25C | C capacitance (fF) | 1.64 | 3.09 |
| typ_1p20V_25C | Leakage, mean (pW) | 85.0 | 58.0 |
| typ_1p20V_25C | Leakage, !A&!B&!C (pW) | 79.1 |  |
| typ_1p20V_25C | Leakage, !A&!B&C (pW) | 90.3 |  |
| typ_1p20V_25C | Leakage, !A&B&!C (pW) | 74.3 |  |
| typ_1p20V_25C | Leakage, !A&B&C (pW) | 93.2 |  |
| typ_1p20V_25C | Leakage, A&!B&!C (pW) | 81.8 |  |
| typ_1p20V_25C | Leakage, A&!B&C (pW) | 82.7 |  |
| typ_1p20V_25C | Leakage, A&B&!C (pW) | 110.8 |  |
| typ_1p20V_25C | Leakage, A&B&C (pW) | 67.8 |  |
| slow_1p08V_125C | A capacitance (fF) | 3.89 | 2.98 |
| slow_1p08V_125C | B capacitance (fF) | 3.33 | 2.98 |
| slow_1p08V_125C | C capacitance (fF) | 1.58 | 2.98 |
| slow_1p08V_125C | Leakage, mean (pW) | 421.2 | 303.5 |
| slow_1p08V_125C | Leakage, !A&!B&!C (pW) | 285.4 |  |
| slow_1p08V_125C | Leakage, !A&!B&C (pW) | 351.9 |  |
| slow_1p08V_125C | Leakage, !A&B&!C (pW) | 331.1 |  |
| slow_1p08V_125C | Leakage, !A&B&C (pW) | 579.9 |  |
| slow_1p08V_125C | Leakage, A&!B&!C (pW) | 335.8 |  |
| slow_1p08V_125C | Leakage, A&!B&C (pW) | 638.6 |  |
| slow_1p08V_125C | Leakage, A&B&!C (pW) | 530.4 |  |
| slow_1p08V_125C | Leakage, A&B&C (pW) | 316.8 |  |

## Transfer curve

Both cells were swept at typ_1p20V_25C (mos_tt, .temp 25), A from 0 to the supply and back with B at 0 and C at 1 (run datasheet). The dashed curves are the falling sweeps, and on ixmaj3_1 and sg13g2_inv_1 they lie on the rising ones.

![Transfer curves of ixmaj3_1 and sg13g2_inv_1](ixmaj3_1_vtc.png)

## Cross-checks

Each kind of figure above was compared at one point with a second method (run datasheet), and the datasheet is written only when all of them agree within the limit.

| Figure | Datasheet | Second method | Method | Limit |
|---|---|---|---|---|
| ixmaj3_1 Y rise delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.2855 ns | 0.2853 ns | ngspice transient with .meas, slower of 2 side states | 0.00856 ns |
| ixmaj3_1 Y rise slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.1866 ns | 0.1865 ns | ngspice transient with .meas, slower of 2 side states | 0.0056 ns |
| ixmaj3_1 Y fall delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.319 ns | 0.3188 ns | ngspice transient with .meas, slower of 2 side states | 0.00956 ns |
| ixmaj3_1 Y fall slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.1626 ns | 0.1623 ns | ngspice transient with .meas, slower of 2 side states | 0.00487 ns |
| ixmaj3_1 A to Y energy, rise output, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 3.365 fJ | 3.369 fJ | supply current of that transient, less leakage and the load's CV2 | 0.168 fJ |
| ixmaj3_1 A to Y energy, fall output, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 9.455 fJ | 9.46 fJ | supply current of that transient, less leakage and the load's CV2 | 0.473 fJ |
| ixmaj3_1 A capacitance, typ_1p20V_25C | 4.006 fF | 4.02 fF | input charge of a transient of each edge over the supply, larger of 2 side states | 0.121 fF |
| ixmaj3_1 states whose output follows the function table, typ_1p20V_25C | 8 states | 8 states | ngspice operating point in each state, within 10% of the rail | 0 states |
| ixmaj3_1 leakage, !A&!B&!C, typ_1p20V_25C | 79.11 pW | 79.11 pW | ngspice operating point, power of every source | 1.58 pW |
| ixmaj3_1 leakage, !A&!B&C, typ_1p20V_25C | 90.31 pW | 90.31 pW | ngspice operating point, power of every source | 1.81 pW |
| ixmaj3_1 leakage, !A&B&!C, typ_1p20V_25C | 74.31 pW | 74.31 pW | ngspice operating point, power of every source | 1.49 pW |
| ixmaj3_1 leakage, !A&B&C, typ_1p20V_25C | 93.17 pW | 93.17 pW | ngspice operating point, power of every source | 1.86 pW |
| ixmaj3_1 leakage, A&!B&!C, typ_1p20V_25C | 81.85 pW | 81.85 pW | ngspice operating point, power of every source | 1.64 pW |
| ixmaj3_1 leakage, A&!B&C, typ_1p20V_25C | 82.72 pW | 82.72 pW | ngspice operating point, power of every source | 1.65 pW |
| ixmaj3_1 leakage, A&B&!C, typ_1p20V_25C | 110.8 pW | 110.8 pW | ngspice operating point, power of every source | 2.22 pW |
| ixmaj3_1 leakage, A&B&C, typ_1p20V_25C | 67.85 pW | 67.85 pW | ngspice operating point, power of every source | 1.36 pW |
| ixmaj3_1 leakage, mean, typ_1p20V_25C | 85.02 pW | 85.02 pW | mean of the Liberty states | 1.7 pW |
| sg13g2_inv_1 leakage, !A, typ_1p20V_25C | 37.48 pW | 37.48 pW | ngspice operating point, power of every source | 0.75 pW |
| sg13g2_inv_1 leakage, A, typ_1p20V_25C | 78.51 pW | 78.51 pW | ngspice operating point, power of every source | 1.57 pW |
| sg13g2_inv_1 leakage, mean, typ_1p20V_25C | 58 pW | 58 pW | mean of the Liberty states | 1.16 pW |
| ixmaj3_1 area | 18.14 um2 | 18.14 um2 | LEF width times height | 0.001 um2 |
| sg13g2_inv_1 area | 5.443 um2 | 5.443 um2 | LEF width times height | 0.001 um2 |

## Runs

| Run | Command | Commit | Date |
|---|---|---|---|
| lib | `make lib`, copied into lib/ by `make views-update` | 9a38073 | 2026-12-20 |
| kit-char | `make kit-char` | a0ec415 (the last commit before its Liberty was written) | 2026-12-20 |
| datasheet | `python -m ixlib.datasheet ixmaj3_1` | a0ec415 | 2026-12-20 |
