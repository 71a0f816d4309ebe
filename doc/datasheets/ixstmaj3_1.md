<!-- Written by python -m ixlib.datasheet ixstmaj3_1 --beside ixmaj3_1; rerun it (or make datasheets) rather than edit this file -->
# ixstmaj3_1

ixstmaj3_1 is a cell of ixlib with the function Y = (A&B)|(A&C)|(B&C). It is 19 CoreSite sites (9.12 um) wide on the 3.78 um row. We compare it with sg13g2_inv_1 of the kit, characterised by the same code from its own extracted netlist. At typ_1p20V_25C it has 2.49 times the input capacitance on A, 2.54 times that of sg13g2_inv_1's A on B and 1.91 times that of sg13g2_inv_1's A on C, and its delays at the points below are 3.43 to 6.38 times those of sg13g2_inv_1. sg13g2_inv_1 has the single input A, so its columns give that input and the arc A to Y in every row, and its leakage in the states of ixstmaj3_1 only as the mean.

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
| A | input | 7.69 |  |
| B | input | 7.85 |  |
| C | input | 5.90 |  |
| Y | output |  | (A&B)\|(A&C)\|(B&C) |
| VDD | power |  |  |
| VSS | ground |  |  |

## Size

Widths are the LEF SIZE of each cell, and areas come from the Liberty (runs lib and kit-char).

|  | ixstmaj3_1 | sg13g2_inv_1 |
|---|---|---|
| Width (um) | 9.12 | 1.44 |
| Width (CoreSite sites) | 19 | 3 |
| Area (um2) | 34.47 | 5.44 |

## Hysteresis

The bench figure is the stmaj_hysteresis row of the last sign-off run, on the extracted netlist (run signoff). The sweep figures are the least over DC sweeps up and down in 0.1 mV steps of each input in each side state (run datasheet).

| Corner | ixstmaj3_1, bench (mV) | ixstmaj3_1, sweeps (mV) | sg13g2_inv_1, sweeps (mV) |
|---|---|---|---|
| typ_1p20V_25C | 315.8 | 315.8 | 0.0 |
| slow_1p08V_125C | 264.3 | 264.3 | 0.0 |

## Delay and output slew

Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. Every figure is the Liberty table value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Output | Delay ixstmaj3_1 (ns) | Delay sg13g2_inv_1 (ns) | Slew ixstmaj3_1 (ns) | Slew sg13g2_inv_1 (ns) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | rise | 0.674 | 0.115 | 0.143 | 0.102 |
| typ_1p20V_25C | A to Y | 0.0234 | fall | 0.635 | 0.103 | 0.141 | 0.077 |
| typ_1p20V_25C | A to Y | 0.0648 | rise | 0.799 | 0.230 | 0.281 | 0.267 |
| typ_1p20V_25C | A to Y | 0.0648 | fall | 0.755 | 0.194 | 0.247 | 0.198 |
| typ_1p20V_25C | B to Y | 0.0234 | rise | 0.680 | 0.115 | 0.145 | 0.102 |
| typ_1p20V_25C | B to Y | 0.0234 | fall | 0.640 | 0.103 | 0.145 | 0.077 |
| typ_1p20V_25C | B to Y | 0.0648 | rise | 0.807 | 0.230 | 0.283 | 0.267 |
| typ_1p20V_25C | B to Y | 0.0648 | fall | 0.763 | 0.194 | 0.252 | 0.198 |
| typ_1p20V_25C | C to Y | 0.0234 | rise | 0.662 | 0.115 | 0.143 | 0.102 |
| typ_1p20V_25C | C to Y | 0.0234 | fall | 0.657 | 0.103 | 0.140 | 0.077 |
| typ_1p20V_25C | C to Y | 0.0648 | rise | 0.788 | 0.230 | 0.281 | 0.267 |
| typ_1p20V_25C | C to Y | 0.0648 | fall | 0.778 | 0.194 | 0.252 | 0.198 |
| slow_1p08V_125C | A to Y | 0.0234 | rise | 1.105 | 0.159 | 0.228 | 0.157 |
| slow_1p08V_125C | A to Y | 0.0234 | fall | 0.984 | 0.144 | 0.226 | 0.125 |
| slow_1p08V_125C | A to Y | 0.0648 | rise | 1.303 | 0.339 | 0.440 | 0.412 |
| slow_1p08V_125C | A to Y | 0.0648 | fall | 1.178 | 0.296 | 0.400 | 0.329 |
| slow_1p08V_125C | B to Y | 0.0234 | rise | 1.117 | 0.159 | 0.232 | 0.157 |
| slow_1p08V_125C | B to Y | 0.0234 | fall | 0.988 | 0.144 | 0.234 | 0.125 |
| slow_1p08V_125C | B to Y | 0.0648 | rise | 1.318 | 0.339 | 0.444 | 0.412 |
| slow_1p08V_125C | B to Y | 0.0648 | fall | 1.189 | 0.296 | 0.418 | 0.329 |
| slow_1p08V_125C | C to Y | 0.0234 | rise | 1.101 | 0.159 | 0.229 | 0.157 |
| slow_1p08V_125C | C to Y | 0.0234 | fall | 1.021 | 0.144 | 0.226 | 0.125 |
| slow_1p08V_125C | C to Y | 0.0648 | rise | 1.300 | 0.339 | 0.441 | 0.412 |
| slow_1p08V_125C | C to Y | 0.0648 | fall | 1.216 | 0.296 | 0.409 | 0.329 |

## Internal energy

Internal energy is the supply energy of one output edge less leakage and, on a rising output, the load's CV2. Every figure is the Liberty internal_power value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Rising output ixstmaj3_1 (fJ) | Rising output sg13g2_inv_1 (fJ) | Falling output ixstmaj3_1 (fJ) | Falling output sg13g2_inv_1 (fJ) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | 17.28 | 3.89 | 25.28 | -0.38 |
| typ_1p20V_25C | A to Y | 0.0648 | 17.39 | 4.03 | 25.43 | -0.26 |
| typ_1p20V_25C | B to Y | 0.0234 | 19.11 | 3.89 | 24.25 | -0.38 |
| typ_1p20V_25C | B to Y | 0.0648 | 19.23 | 4.03 | 24.39 | -0.26 |
| typ_1p20V_25C | C to Y | 0.0234 | 16.86 | 3.89 | 24.51 | -0.38 |
| typ_1p20V_25C | C to Y | 0.0648 | 16.96 | 4.03 | 24.65 | -0.26 |
| slow_1p08V_125C | A to Y | 0.0234 | 13.49 | 3.16 | 19.70 | -0.17 |
| slow_1p08V_125C | A to Y | 0.0648 | 13.64 | 3.25 | 19.89 | -0.09 |
| slow_1p08V_125C | B to Y | 0.0234 | 15.02 | 3.16 | 18.80 | -0.17 |
| slow_1p08V_125C | B to Y | 0.0648 | 15.18 | 3.25 | 18.34 | -0.09 |
| slow_1p08V_125C | C to Y | 0.0234 | 13.42 | 3.16 | 19.10 | -0.17 |
| slow_1p08V_125C | C to Y | 0.0648 | 13.57 | 3.25 | 19.26 | -0.09 |

## Input capacitance and leakage

Leakage is given for each input state and as the mean over the states, which is the Liberty cell_leakage_power (runs lib and kit-char).

| Corner | Figure | ixstmaj3_1 | sg13g2_inv_1 |
|---|---|---|---|
| typ_1p20V_25C | A capacitance (fF) | 7.69 | 3.09 |
| typ_1p20V_25C | B capacitance (fF) | 7.85 | 3.09 |
| typ_1p20V_25C | C capacitance (fF) | 5.90 | 3.09 |
| typ_1p20V_25C | Leakage, mean (pW) | 153.1 | 58.0 |
| typ_1p20V_25C | Leakage, !A&!B&!C (pW) | 178.1 |  |
| typ_1p20V_25C | Leakage, !A&!B&C (pW) | 178.3 |  |
| typ_1p20V_25C | Leakage, !A&B&!C (pW) | 154.0 |  |
| typ_1p20V_25C | Leakage, !A&B&C (pW) | 136.6 |  |
| typ_1p20V_25C | Leakage, A&!B&!C (pW) | 160.9 |  |
| typ_1p20V_25C | Leakage, A&!B&C (pW) | 130.0 |  |
| typ_1p20V_25C | Leakage, A&B&!C (pW) | 156.5 |  |
| typ_1p20V_25C | Leakage, A&B&C (pW) | 130.2 |  |
| slow_1p08V_125C | A capacitance (fF) | 7.37 | 2.98 |
| slow_1p08V_125C | B capacitance (fF) | 7.53 | 2.98 |
| slow_1p08V_125C | C capacitance (fF) | 5.70 | 2.98 |
| slow_1p08V_125C | Leakage, mean (pW) | 877.7 | 303.5 |
| slow_1p08V_125C | Leakage, !A&!B&!C (pW) | 621.3 |  |
| slow_1p08V_125C | Leakage, !A&!B&C (pW) | 675.7 |  |
| slow_1p08V_125C | Leakage, !A&B&!C (pW) | 660.2 |  |
| slow_1p08V_125C | Leakage, !A&B&C (pW) | 1231.3 |  |
| slow_1p08V_125C | Leakage, A&!B&!C (pW) | 661.3 |  |
| slow_1p08V_125C | Leakage, A&!B&C (pW) | 1316.3 |  |
| slow_1p08V_125C | Leakage, A&B&!C (pW) | 1068.4 |  |
| slow_1p08V_125C | Leakage, A&B&C (pW) | 786.8 |  |

## Transfer curve

Both cells were swept at typ_1p20V_25C (mos_tt, .temp 25), A from 0 to the supply and back with B at 0 and C at 1 (run datasheet). The dashed curves are the falling sweeps, and on sg13g2_inv_1 they lie on the rising ones.

![Transfer curves of ixstmaj3_1 and sg13g2_inv_1](ixstmaj3_1_vtc.png)

## Beside ixmaj3_1

We also set ixstmaj3_1 beside ixmaj3_1, our own cell with the same pins. The two are compared arc for arc and pin for pin from our Liberty and LEF, at the input slew and loads used above (run lib). At typ_1p20V_25C the figures of ixstmaj3_1 are 1.92 to 3.60 times those of ixmaj3_1 for input capacitance, 1.52 to 2.41 for delay, 0.57 to 0.90 for output slew, 3.17 to 3.73 for the internal energy of a rising and a falling output together, 1.80 for mean leakage and 1.90 for area (19 sites against 10), and the least hysteresis of ixstmaj3_1 is 315.8 mV against 0.0 mV for ixmaj3_1.

### Size

|  | ixstmaj3_1 | ixmaj3_1 |
|---|---|---|
| Width (um) | 9.12 | 4.80 |
| Width (CoreSite sites) | 19 | 10 |
| Area (um2) | 34.47 | 18.14 |

### Hysteresis

Each figure is the least over DC sweeps up and down in 0.1 mV steps of each input in each side state, on each cell's extracted netlist (run datasheet).

| Corner | ixstmaj3_1 (mV) | ixmaj3_1 (mV) |
|---|---|---|
| typ_1p20V_25C | 315.8 | 0.0 |
| slow_1p08V_125C | 264.3 | 0.0 |

### Delay and output slew

| Corner | Arc | Load (pF) | Output | Delay ixstmaj3_1 (ns) | Delay ixmaj3_1 (ns) | Slew ixstmaj3_1 (ns) | Slew ixmaj3_1 (ns) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | rise | 0.674 | 0.286 | 0.143 | 0.187 |
| typ_1p20V_25C | A to Y | 0.0234 | fall | 0.635 | 0.319 | 0.141 | 0.163 |
| typ_1p20V_25C | A to Y | 0.0648 | rise | 0.799 | 0.498 | 0.281 | 0.489 |
| typ_1p20V_25C | A to Y | 0.0648 | fall | 0.755 | 0.497 | 0.247 | 0.388 |
| typ_1p20V_25C | B to Y | 0.0234 | rise | 0.680 | 0.283 | 0.145 | 0.188 |
| typ_1p20V_25C | B to Y | 0.0234 | fall | 0.640 | 0.309 | 0.145 | 0.162 |
| typ_1p20V_25C | B to Y | 0.0648 | rise | 0.807 | 0.494 | 0.283 | 0.488 |
| typ_1p20V_25C | B to Y | 0.0648 | fall | 0.763 | 0.487 | 0.252 | 0.387 |
| typ_1p20V_25C | C to Y | 0.0234 | rise | 0.662 | 0.286 | 0.143 | 0.187 |
| typ_1p20V_25C | C to Y | 0.0234 | fall | 0.657 | 0.314 | 0.140 | 0.158 |
| typ_1p20V_25C | C to Y | 0.0648 | rise | 0.788 | 0.498 | 0.281 | 0.489 |
| typ_1p20V_25C | C to Y | 0.0648 | fall | 0.778 | 0.490 | 0.252 | 0.387 |
| slow_1p08V_125C | A to Y | 0.0234 | rise | 1.105 | 0.448 | 0.228 | 0.291 |
| slow_1p08V_125C | A to Y | 0.0234 | fall | 0.984 | 0.505 | 0.226 | 0.269 |
| slow_1p08V_125C | A to Y | 0.0648 | rise | 1.303 | 0.781 | 0.440 | 0.761 |
| slow_1p08V_125C | A to Y | 0.0648 | fall | 1.178 | 0.804 | 0.400 | 0.650 |
| slow_1p08V_125C | B to Y | 0.0234 | rise | 1.117 | 0.442 | 0.232 | 0.293 |
| slow_1p08V_125C | B to Y | 0.0234 | fall | 0.988 | 0.486 | 0.234 | 0.267 |
| slow_1p08V_125C | B to Y | 0.0648 | rise | 1.318 | 0.774 | 0.444 | 0.759 |
| slow_1p08V_125C | B to Y | 0.0648 | fall | 1.189 | 0.785 | 0.418 | 0.650 |
| slow_1p08V_125C | C to Y | 0.0234 | rise | 1.101 | 0.448 | 0.229 | 0.292 |
| slow_1p08V_125C | C to Y | 0.0234 | fall | 1.021 | 0.492 | 0.226 | 0.262 |
| slow_1p08V_125C | C to Y | 0.0648 | rise | 1.300 | 0.781 | 0.441 | 0.760 |
| slow_1p08V_125C | C to Y | 0.0648 | fall | 1.216 | 0.790 | 0.409 | 0.650 |

### Internal energy

| Corner | Arc | Load (pF) | Rising output ixstmaj3_1 (fJ) | Rising output ixmaj3_1 (fJ) | Falling output ixstmaj3_1 (fJ) | Falling output ixmaj3_1 (fJ) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | 17.28 | 3.36 | 25.28 | 9.46 |
| typ_1p20V_25C | A to Y | 0.0648 | 17.39 | 3.44 | 25.43 | 9.50 |
| typ_1p20V_25C | B to Y | 0.0234 | 19.11 | 3.10 | 24.25 | 8.52 |
| typ_1p20V_25C | B to Y | 0.0648 | 19.23 | 3.15 | 24.39 | 8.57 |
| typ_1p20V_25C | C to Y | 0.0234 | 16.86 | 3.68 | 24.51 | 9.30 |
| typ_1p20V_25C | C to Y | 0.0648 | 16.96 | 3.75 | 24.65 | 9.37 |
| slow_1p08V_125C | A to Y | 0.0234 | 13.49 | 2.92 | 19.70 | 7.58 |
| slow_1p08V_125C | A to Y | 0.0648 | 13.64 | 2.98 | 19.89 | 7.61 |
| slow_1p08V_125C | B to Y | 0.0234 | 15.02 | 2.62 | 18.80 | 6.85 |
| slow_1p08V_125C | B to Y | 0.0648 | 15.18 | 2.65 | 18.34 | 6.88 |
| slow_1p08V_125C | C to Y | 0.0234 | 13.42 | 3.08 | 19.10 | 7.42 |
| slow_1p08V_125C | C to Y | 0.0648 | 13.57 | 3.13 | 19.26 | 7.48 |

### Input capacitance and leakage

| Corner | Figure | ixstmaj3_1 | ixmaj3_1 |
|---|---|---|---|
| typ_1p20V_25C | A capacitance (fF) | 7.69 | 4.01 |
| typ_1p20V_25C | B capacitance (fF) | 7.85 | 3.44 |
| typ_1p20V_25C | C capacitance (fF) | 5.90 | 1.64 |
| typ_1p20V_25C | Leakage, mean (pW) | 153.1 | 85.0 |
| slow_1p08V_125C | A capacitance (fF) | 7.37 | 3.89 |
| slow_1p08V_125C | B capacitance (fF) | 7.53 | 3.33 |
| slow_1p08V_125C | C capacitance (fF) | 5.70 | 1.58 |
| slow_1p08V_125C | Leakage, mean (pW) | 877.7 | 421.2 |

## Cross-checks

Each kind of figure above was compared at one point with a second method (run datasheet), and the datasheet is written only when all of them agree within the limit.

| Figure | Datasheet | Second method | Method | Limit |
|---|---|---|---|---|
| ixstmaj3_1 Y rise delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.6741 ns | 0.6739 ns | ngspice transient with .meas, slower of 2 side states | 0.0202 ns |
| ixstmaj3_1 Y rise slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.1427 ns | 0.1421 ns | ngspice transient with .meas, slower of 2 side states | 0.00426 ns |
| ixstmaj3_1 Y fall delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.6351 ns | 0.6349 ns | ngspice transient with .meas, slower of 2 side states | 0.019 ns |
| ixstmaj3_1 Y fall slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.1405 ns | 0.14 ns | ngspice transient with .meas, slower of 2 side states | 0.0042 ns |
| ixstmaj3_1 A to Y energy, rise output, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 17.28 fJ | 17.35 fJ | supply current of that transient, less leakage and the load's CV2 | 0.867 fJ |
| ixstmaj3_1 A to Y energy, fall output, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 25.28 fJ | 25.42 fJ | supply current of that transient, less leakage and the load's CV2 | 1.27 fJ |
| ixstmaj3_1 A capacitance, typ_1p20V_25C | 7.694 fF | 7.733 fF | input charge of a transient of each edge over the supply, larger of 2 side states | 0.232 fF |
| ixstmaj3_1 states whose output follows the function table, typ_1p20V_25C | 8 states | 8 states | ngspice operating point in each state, within 10% of the rail | 0 states |
| ixstmaj3_1 leakage, !A&!B&!C, typ_1p20V_25C | 178.1 pW | 178.1 pW | ngspice operating point, power of every source | 3.56 pW |
| ixstmaj3_1 leakage, !A&!B&C, typ_1p20V_25C | 178.3 pW | 178.3 pW | ngspice operating point, power of every source | 3.57 pW |
| ixstmaj3_1 leakage, !A&B&!C, typ_1p20V_25C | 154 pW | 154 pW | ngspice operating point, power of every source | 3.08 pW |
| ixstmaj3_1 leakage, !A&B&C, typ_1p20V_25C | 136.6 pW | 136.6 pW | ngspice operating point, power of every source | 2.73 pW |
| ixstmaj3_1 leakage, A&!B&!C, typ_1p20V_25C | 160.9 pW | 160.9 pW | ngspice operating point, power of every source | 3.22 pW |
| ixstmaj3_1 leakage, A&!B&C, typ_1p20V_25C | 130 pW | 130 pW | ngspice operating point, power of every source | 2.6 pW |
| ixstmaj3_1 leakage, A&B&!C, typ_1p20V_25C | 156.5 pW | 156.5 pW | ngspice operating point, power of every source | 3.13 pW |
| ixstmaj3_1 leakage, A&B&C, typ_1p20V_25C | 130.2 pW | 130.2 pW | ngspice operating point, power of every source | 2.6 pW |
| ixstmaj3_1 leakage, mean, typ_1p20V_25C | 153.1 pW | 153.1 pW | mean of the Liberty states | 3.06 pW |
| sg13g2_inv_1 leakage, !A, typ_1p20V_25C | 37.48 pW | 37.48 pW | ngspice operating point, power of every source | 0.75 pW |
| sg13g2_inv_1 leakage, A, typ_1p20V_25C | 78.51 pW | 78.51 pW | ngspice operating point, power of every source | 1.57 pW |
| sg13g2_inv_1 leakage, mean, typ_1p20V_25C | 58 pW | 58 pW | mean of the Liberty states | 1.16 pW |
| ixstmaj3_1 hysteresis, typ_1p20V_25C | 315.8 mV | 315.8 mV | DC sweeps up and down | 1 mV |
| ixstmaj3_1 hysteresis, slow_1p08V_125C | 264.3 mV | 264.3 mV | DC sweeps up and down | 1 mV |
| ixstmaj3_1 area | 34.47 um2 | 34.47 um2 | LEF width times height | 0.001 um2 |
| sg13g2_inv_1 area | 5.443 um2 | 5.443 um2 | LEF width times height | 0.001 um2 |
| ixmaj3_1 leakage, mean, typ_1p20V_25C | 85.02 pW | 85.02 pW | mean of the Liberty states | 1.7 pW |
| ixmaj3_1 area | 18.14 um2 | 18.14 um2 | LEF width times height | 0.001 um2 |

## Runs

| Run | Command | Commit | Date |
|---|---|---|---|
| lib | `make lib`, copied into lib/ by `make views-update` | a31b9f6 | 2026-12-20 |
| kit-char | `make kit-char` | 545bad2 (the last commit before its Liberty was written) | 2026-12-20 |
| signoff | `make signoff`, row stmaj_hysteresis | a31b9f6 (the last commit before its values were written) | 2026-12-20 |
| datasheet | `python -m ixlib.datasheet ixstmaj3_1 --beside ixmaj3_1` | 545bad2 + uncommitted changes | 2026-12-20 |
