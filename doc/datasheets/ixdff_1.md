<!-- Written by python -m ixlib.datasheet ixdff_1; rerun it (or make datasheets) rather than edit this file -->
# ixdff_1

ixdff_1 is a flip-flop of ixlib that takes D at the rising edge of CLK. It has no reset. It is 20 CoreSite sites (9.6 um) wide on the 3.78 um row. We compare it with sg13g2_dfrbp_1 of the kit, whose RESET_B is held high in every run. Both flops are characterised by our own code from their extracted netlists, so the sg13g2_dfrbp_1 columns are not the figures of the kit's shipped Liberty. At typ_1p20V_25C the clock-to-Q delay of ixdff_1 into 0.0234 pF (the larger of rise and fall) is 1.48 times that of sg13g2_dfrbp_1, and its area is 0.69 times.

Internal energy is not given on this page. Each table names the runs it comes from, which are listed under Runs at the end.

## Function

Q takes the value of D at the rising edge of CLK and holds it otherwise, as the ff group of each Liberty cell gives with next_state D and clocked_on CLK (runs lib and kit-char). In sg13g2_dfrbp_1, RESET_B clears Q while low, so it is held inactive throughout.

| CLK | D | Q after |
|---|---|---|
| rising edge | 0 | 0 |
| rising edge | 1 | 1 |
| no rising edge | any | Q |

## Pins

Capacitance is the Liberty pin capacitance at typ_1p20V_25C (runs lib and kit-char). In a function, IQ is the stored state and IQN its inverse.

| Pin | Direction | ixdff_1 (fF) | sg13g2_dfrbp_1 (fF) | Function or use |
|---|---|---|---|---|
| CLK | input | 1.52 | 3.32 | clock |
| D | input | 1.55 | 2.06 | data |
| Q | output |  |  | IQ |
| VDD | power |  |  |  |
| VSS | ground |  |  |  |
| RESET_B | input, sg13g2_dfrbp_1 only |  | 5.71 | held high |
| Q_N | output, sg13g2_dfrbp_1 only |  |  | IQN |

## Size

Widths are the LEF SIZE of each cell, and areas come from the Liberty (runs lib and kit-char).

|  | ixdff_1 | sg13g2_dfrbp_1 |
|---|---|---|
| Width (um) | 9.60 | 13.92 |
| Width (CoreSite sites) | 20 | 29 |
| Area (um2) | 36.29 | 52.62 |

## Clock to Q

Delay runs from 50% of the rising CLK to 50% of Q, and slew is Q's 20% to 80% time. Every figure is the Liberty value of the rising_edge arc at a CLK slew of 0.0966 ns (runs lib and kit-char).

| Corner | Load (pF) | Q | Delay ixdff_1 (ns) | Delay sg13g2_dfrbp_1 (ns) | Slew ixdff_1 (ns) | Slew sg13g2_dfrbp_1 (ns) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.0234 | rise | 0.349 | 0.259 | 0.183 | 0.104 |
| typ_1p20V_25C | 0.0234 | fall | 0.383 | 0.247 | 0.146 | 0.079 |
| typ_1p20V_25C | 0.0648 | rise | 0.560 | 0.373 | 0.487 | 0.268 |
| typ_1p20V_25C | 0.0648 | fall | 0.556 | 0.338 | 0.381 | 0.201 |
| slow_1p08V_125C | 0.0234 | rise | 0.544 | 0.390 | 0.285 | 0.160 |
| slow_1p08V_125C | 0.0234 | fall | 0.612 | 0.381 | 0.244 | 0.130 |
| slow_1p08V_125C | 0.0648 | rise | 0.875 | 0.569 | 0.756 | 0.415 |
| slow_1p08V_125C | 0.0648 | fall | 0.906 | 0.533 | 0.641 | 0.333 |

## Setup, hold and pulse width

Each figure is the Liberty constraint at the centre of its grid, which is a D slew of 0.0966 ns and a CLK slew of 0.0966 ns for setup and hold, and a CLK slew of 0.0966 ns for the pulse widths (runs lib and kit-char). Setup and hold run from 50% of D to 50% of the rising CLK, and the characteriser takes each at a 10% push-out of the clock-to-Q delay.

| Corner | Constraint | ixdff_1 (ns) | sg13g2_dfrbp_1 (ns) |
|---|---|---|---|
| typ_1p20V_25C | Setup, D rising | 0.084 | 0.164 |
| typ_1p20V_25C | Setup, D falling | 0.059 | 0.148 |
| typ_1p20V_25C | Hold, D rising | -0.041 | -0.020 |
| typ_1p20V_25C | Hold, D falling | 0.014 | -0.039 |
| typ_1p20V_25C | Pulse width, CLK high | 0.154 | 0.133 |
| typ_1p20V_25C | Pulse width, CLK low | 0.170 | 0.164 |
| slow_1p08V_125C | Setup, D rising | 0.139 | 0.277 |
| slow_1p08V_125C | Setup, D falling | 0.100 | 0.246 |
| slow_1p08V_125C | Hold, D rising | -0.062 | -0.016 |
| slow_1p08V_125C | Hold, D falling | 0.027 | -0.049 |
| slow_1p08V_125C | Pulse width, CLK high | 0.215 | 0.180 |
| slow_1p08V_125C | Pulse width, CLK low | 0.248 | 0.268 |

## Leakage

Leakage is the Liberty leakage_power of each stored state (runs lib and kit-char).

| Corner | Stored Q | ixdff_1 (pW) | sg13g2_dfrbp_1 (pW) |
|---|---|---|---|
| typ_1p20V_25C | 0 | 191.5 | 462.2 |
| typ_1p20V_25C | 1 | 174.7 | 567.9 |
| slow_1p08V_125C | 0 | 1082.1 | 2357.8 |
| slow_1p08V_125C | 1 | 907.9 | 2895.6 |

## Cross-checks

Each kind of figure above was compared at one point with a second method on the extracted netlists at typ_1p20V_25C (run datasheet), and the datasheet is written only when all of them agree within the limit. Clock-to-Q runs take D settled 1.5 ns before the edge. Each leakage state is set by a clock edge, then solved as an operating point steered to the levels the transient left, and every output and every net at a rail must stay there. Hold and pulse width have no probe here, and signoff's arcs check simulates those of ixdff_1 again.

| Figure | Datasheet | Second method | Method | Limit |
|---|---|---|---|---|
| ixdff_1 Q rise delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.3494 ns | 0.3493 ns | ngspice transient with .meas, D settled | 0.0105 ns |
| ixdff_1 Q rise slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.1834 ns | 0.1832 ns | ngspice transient with .meas, D settled | 0.0055 ns |
| ixdff_1 Q fall delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.3826 ns | 0.3825 ns | ngspice transient with .meas, D settled | 0.0115 ns |
| ixdff_1 Q fall slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.1455 ns | 0.1454 ns | ngspice transient with .meas, D settled | 0.00436 ns |
| sg13g2_dfrbp_1 Q rise delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.2585 ns | 0.2585 ns | ngspice transient with .meas, D settled | 0.00776 ns |
| sg13g2_dfrbp_1 Q rise slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.1035 ns | 0.1033 ns | ngspice transient with .meas, D settled | 0.0031 ns |
| sg13g2_dfrbp_1 Q fall delay, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.2471 ns | 0.247 ns | ngspice transient with .meas, D settled | 0.00741 ns |
| sg13g2_dfrbp_1 Q fall slew, typ_1p20V_25C, 0.0966 ns, 0.0234 pF | 0.07869 ns | 0.07846 ns | ngspice transient with .meas, D settled | 0.00235 ns |
| ixdff_1 setup, D rising, typ_1p20V_25C, D 0.0966 ns, CLK 0.0966 ns | 0.08398 ns | push-out 6.2% at 0.08398 ns, no capture at 0.05879 ns | ngspice transient, D at the setup and 30% or 10 ps later, whichever is more | push-out at most 10% at the setup, above it or no capture short of it |
| ixdff_1 setup, D falling, typ_1p20V_25C, D 0.0966 ns, CLK 0.0966 ns | 0.05859 ns | push-out 6.8% at 0.05859 ns, push-out 31.3% at 0.04102 ns | ngspice transient, D at the setup and 30% or 10 ps later, whichever is more | push-out at most 10% at the setup, above it or no capture short of it |
| sg13g2_dfrbp_1 setup, D rising, typ_1p20V_25C, D 0.0966 ns, CLK 0.0966 ns | 0.1641 ns | push-out 7.2% at 0.1641 ns, no capture at 0.1148 ns | ngspice transient, D at the setup and 30% or 10 ps later, whichever is more | push-out at most 10% at the setup, above it or no capture short of it |
| sg13g2_dfrbp_1 setup, D falling, typ_1p20V_25C, D 0.0966 ns, CLK 0.0966 ns | 0.1484 ns | push-out 7.5% at 0.1484 ns, no capture at 0.1039 ns | ngspice transient, D at the setup and 30% or 10 ps later, whichever is more | push-out at most 10% at the setup, above it or no capture short of it |
| ixdff_1 D capacitance, typ_1p20V_25C | 1.549 fF | 1.55 fF | input charge of a transient of each edge over the supply, CLK low | 0.0465 fF |
| sg13g2_dfrbp_1 D capacitance, typ_1p20V_25C | 2.055 fF | 2.055 fF | input charge of a transient of each edge over the supply, CLK low | 0.0617 fF |
| ixdff_1 leakage, stored Q 0 (!CLK&!D&!Q), typ_1p20V_25C | 191.5 pW | 191.5 pW | operating point after a clocked transient | 3.83 pW |
| ixdff_1 leakage, stored Q 1 (!CLK&D&Q), typ_1p20V_25C | 174.7 pW | 174.7 pW | operating point after a clocked transient | 3.49 pW |
| sg13g2_dfrbp_1 leakage, stored Q 0 (!CLK&!D&RESET_B&!Q&Q_N), typ_1p20V_25C | 462.2 pW | 462.2 pW | operating point after a clocked transient | 9.24 pW |
| sg13g2_dfrbp_1 leakage, stored Q 1 (!CLK&D&RESET_B&Q&!Q_N), typ_1p20V_25C | 567.9 pW | 567.9 pW | operating point after a clocked transient | 11.4 pW |
| ixdff_1 area | 36.29 um2 | 36.29 um2 | LEF width times height | 0.001 um2 |
| sg13g2_dfrbp_1 area | 52.62 um2 | 52.62 um2 | LEF width times height | 0.001 um2 |

## Runs

| Run | Command | Commit | Date |
|---|---|---|---|
| lib | `make lib`, copied into lib/ by `make views-update` | 74b8ae0 | 2026-12-20 |
| kit-char | `make kit-char` | 520f1bf (the last commit before its Liberty was written) | 2026-12-20 |
| datasheet | `python -m ixlib.datasheet ixdff_1` | a65280e | 2026-12-20 |
