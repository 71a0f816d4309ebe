<!-- Written by python -m ixlib.datasheet ixst_inv_1; rerun it (or make datasheets) rather than edit this file -->
# ixst_inv_1

ixst_inv_1 is a cell of ixlib with the function Y = !A. It is 7 CoreSite sites (3.36 um) wide on the 3.78 um row. We compare it with sg13g2_inv_1 of the kit, characterised by the same code from its own extracted netlist. At typ_1p20V_25C it has 1.88 times the input capacitance on A, and its delays at the points below are 2.30 to 2.92 times those of sg13g2_inv_1.

Each table names the runs it comes from, which are listed under Runs at the end.

## Pins

Capacitance is the Liberty pin capacitance at typ_1p20V_25C (run lib).

| Pin | Direction | Capacitance (fF) | Function |
|---|---|---|---|
| A | input | 5.81 |  |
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
| typ_1p20V_25C | 266.8 | 266.4 | 0.0 |
| slow_1p08V_125C | 236.1 | 235.8 | 0.0 |

## Delay and output slew

Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. Every figure is the Liberty table value at an input slew of 0.0966 ns (runs lib and kit-char).

| Corner | Arc | Load (pF) | Output | Delay ixst_inv_1 (ns) | Delay sg13g2_inv_1 (ns) | Slew ixst_inv_1 (ns) | Slew sg13g2_inv_1 (ns) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y | 0.0234 | rise | 0.302 | 0.115 | 0.292 | 0.102 |
| typ_1p20V_25C | A to Y | 0.0234 | fall | 0.236 | 0.103 | 0.206 | 0.077 |
| typ_1p20V_25C | A to Y | 0.0648 | rise | 0.672 | 0.230 | 0.762 | 0.267 |
| typ_1p20V_25C | A to Y | 0.0648 | fall | 0.504 | 0.194 | 0.538 | 0.198 |
| slow_1p08V_125C | A to Y | 0.0234 | rise | 0.447 | 0.159 | 0.453 | 0.157 |
| slow_1p08V_125C | A to Y | 0.0234 | fall | 0.360 | 0.144 | 0.344 | 0.125 |
| slow_1p08V_125C | A to Y | 0.0648 | rise | 1.026 | 0.339 | 1.184 | 0.412 |
| slow_1p08V_125C | A to Y | 0.0648 | fall | 0.808 | 0.296 | 0.898 | 0.329 |

## Input capacitance and leakage

Leakage is given for each input state and as the mean over the states, which is the Liberty cell_leakage_power (runs lib and kit-char).

| Corner | Figure | ixst_inv_1 | sg13g2_inv_1 |
|---|---|---|---|
| typ_1p20V_25C | A capacitance (fF) | 5.81 | 3.09 |
| typ_1p20V_25C | Leakage, mean (pW) | 86.9 | 58.0 |
| typ_1p20V_25C | Leakage, !A (pW) | 80.7 | 37.5 |
| typ_1p20V_25C | Leakage, A (pW) | 93.1 | 78.5 |
| slow_1p08V_125C | A capacitance (fF) | 5.58 | 2.98 |
| slow_1p08V_125C | Leakage, mean (pW) | 545.6 | 303.5 |
| slow_1p08V_125C | Leakage, !A (pW) | 381.9 | 131.9 |
| slow_1p08V_125C | Leakage, A (pW) | 709.2 | 475.0 |

## Transfer curve

Both cells were swept at typ_1p20V_25C (mos_tt, .temp 25), A from 0 to the supply and back (run datasheet). The dashed curves are the falling sweeps, and on sg13g2_inv_1 they lie on the rising ones.

![Transfer curves of ixst_inv_1 and sg13g2_inv_1](ixst_inv_1_vtc.png)

## Cross-checks

Each kind of figure above was compared at one point with a second method (run datasheet), and the datasheet is written only when all of them agree within the limit.

| Figure | Datasheet | Second method | Method | Limit |
|---|---|---|---|---|
| ixst_inv_1 Y rise delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.3022 ns | 0.3029 ns | ngspice transient with .meas | 0.00909 ns |
| ixst_inv_1 Y rise slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.2921 ns | 0.2918 ns | ngspice transient with .meas | 0.00876 ns |
| ixst_inv_1 Y fall delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.2362 ns | 0.2361 ns | ngspice transient with .meas | 0.00708 ns |
| ixst_inv_1 Y fall slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.2062 ns | 0.206 ns | ngspice transient with .meas | 0.00618 ns |
| ixst_inv_1 A capacitance, typ_1p20V_25C | 5.808 fF | 5.782 fF | input charge of both edges of that transient over the supply | 0.173 fF |
| ixst_inv_1 leakage, !A, typ_1p20V_25C | 80.66 pW | 80.66 pW | ngspice operating point, power of every source | 1.61 pW |
| ixst_inv_1 leakage, A, typ_1p20V_25C | 93.1 pW | 93.1 pW | ngspice operating point, power of every source | 1.86 pW |
| ixst_inv_1 leakage, mean, typ_1p20V_25C | 86.88 pW | 86.88 pW | mean of the Liberty states | 1.74 pW |
| sg13g2_inv_1 leakage, !A, typ_1p20V_25C | 37.48 pW | 37.48 pW | ngspice operating point, power of every source | 0.75 pW |
| sg13g2_inv_1 leakage, A, typ_1p20V_25C | 78.51 pW | 78.51 pW | ngspice operating point, power of every source | 1.57 pW |
| sg13g2_inv_1 leakage, mean, typ_1p20V_25C | 58 pW | 58 pW | mean of the Liberty states | 1.16 pW |
| ixst_inv_1 hysteresis, typ_1p20V_25C | 266.8 mV | 266.4 mV | DC sweeps up and down | 1 mV |
| ixst_inv_1 hysteresis, slow_1p08V_125C | 236.1 mV | 235.8 mV | DC sweeps up and down | 1 mV |
| ixst_inv_1 area | 12.7 um2 | 12.7 um2 | LEF width times height | 0.001 um2 |
| sg13g2_inv_1 area | 5.443 um2 | 5.443 um2 | LEF width times height | 0.001 um2 |

## Runs

| Run | Command | Commit | Date |
|---|---|---|---|
| lib | `make lib`, copied into lib/ by `make views-update` | c68ac27 | 2026-12-19 |
| kit-char | `make kit-char` | db5dfae (the last commit before its Liberty was written) | 2026-12-19 |
| stinv | `signoff sim signoff/ixlib.toml stinv --corner typ_1p20V_25C,slow_1p08V_125C -j 1 --out build/datasheet/ixst_inv_1/stinv` | db5dfae + uncommitted changes | 2026-12-19 |
| datasheet | `python -m ixlib.datasheet ixst_inv_1` | db5dfae + uncommitted changes | 2026-12-19 |
