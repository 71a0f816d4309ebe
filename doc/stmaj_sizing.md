*Written by `python -m ixlib.stmaj_sizing --qualifying 3 --searched 6` from the sweep `python -m ixlib.stmaj_sizing --qualifying 3 --searched 6`. Do not edit.*

# Sizing of ixstmaj3_1 on its schematic

Sweep: `python -m ixlib.stmaj_sizing --qualifying 3 --searched 6`, commit 4e9fedf6a5, 2026-12-20 12:35 UTC, 3103 ngspice runs on at most 4 at a time, 31 min. Run folders are in build/stmaj_sizing. Choice: `python -m ixlib.stmaj_sizing --qualifying 3 --searched 6`, 2026-12-20 13:06 UTC, with the row rule and the layout generator as the draw callback.

ixstmaj3_1 is the ST construction of the mirror majority (cells/ixstmaj3_1/ixstmaj3_1.cdl). An nMOS rail copy of the mirror's pull-down network runs from VSS to x and an nMOS output copy from x to yn, and the pMOS copies run from VDD to z and from z to yn. The feedback devices NF (VDD to x) and PF (VSS to z) are gated by yn, and the inverter NO/PO drives Y. We swept these nMOS/pMOS width pairs of four groups. The network pairs follow what the layout plan draws: both copies share the middle channel, so the tallest nMOS and pMOS of the two copies together must leave it four tracks.

| group | devices | nMOS/pMOS widths (um) |
|---|---|---|
| rail copy | N0*, P0* | 0.24/0.46, 0.32/0.46 |
| output copy | N1*, P1* | 0.30/0.46, 0.30/0.56, 0.38/0.56, 0.32/0.64, 0.30/0.66 |
| feedback | NF, PF | 0.15/0.15, 0.15/0.22 |
| output inverter | NO, PO | 0.40/0.60, 0.80/1.20, 0.96/1.24 |

Every width lies on a 10 nm step, and every device has L 0.13 um and one finger. The grid holds 60 points. The plan's smallest probe is added, because its output copy pair 0.16/0.24 um is not swept and its feedback pair 0.20/0.30 um is not swept.

## Result

The chosen point has the least energy per transition of the qualifying points, with the row rule and the layout generator deciding what is drawable.

| group | nMOS (um) | pMOS (um) |
|---|---:|---:|
| rail | 0.32 | 0.460 |
| output | 0.32 | 0.640 |
| feedback | 0.15 | 0.220 |
| inverter | 0.80 | 1.200 |

It takes 22.55 fJ per transition at typ_1p20V_25C with a mean delay of 466 ps. Its least hysteresis at slow_1p08V_125C is 264.3 mV (a_b0c1), and its least critical charge is 12.30 fC (yn in 010) against the floor of 12.30 fC.

3 points qualified. The ten of least energy:

| rank | rail n/p | output n/p | feedback n/p | inverter n/p | energy (fJ) | delay (ps) | least hysteresis slow (mV) | least charge |
|---:|---|---|---|---|---:|---:|---:|---|
| 1 | 0.32 / 0.460 | 0.32 / 0.640 | 0.15 / 0.220 | 0.80 / 1.200 | 22.55 | 466 | 264.3 | 12.30 fC (yn 010) |
| 2 | 0.24 / 0.460 | 0.32 / 0.640 | 0.15 / 0.220 | 0.80 / 1.200 | 22.65 | 507 | 272.8 | 12.30 fC (yn 010) |
| 3 | 0.32 / 0.460 | 0.32 / 0.640 | 0.15 / 0.150 | 0.80 / 1.200 | 22.68 | 468 | 260.4 | 12.30 fC (yn 010) |

## Figures

- Energy per transition is taken at typ_1p20V_25C (mos_tt, .temp 25, 1.2 V). Six copies of the cell run in one deck, one for each configuration of the hysteresis sweeps (each input toggled with the other two at 1,0 and at 0,1), each on its own supply. The toggled input is driven by the extracted sg13g2_inv_1 from a source with 50 ps edges, and the input rises at 0.5 ns and falls at 2.5 ns, so Y rises once and falls once. Y drives one extracted sg13g2_inv_1. The energy is half the supply energy of the copy from 0.25 to 4.5 ns, and the figure is the mean over the six configurations. The driver, the load and the side inputs have their own supplies, so the charge of the input gates is not in the figure.
- Each run checks Y within 10% of its rail before each edge and at 4.4 ns, and the copy's supply current below 1000 nA just before the falling edge and at 4.4 ns. The supply current left there was at most 214 nA (r320-460_o380-560_f150-150_i960-1240), so a tail of the internal nodes' settling lies outside the window.
- Delay is the mean of the rise and fall delays from the toggled input to Y at half the supply, over the six configurations. It plays no part in the choice.
- Hysteresis is read at slow_1p08V_125C (mos_ss, .temp 125, 1.08 V) with benches/majority_sweeps.inc, the sweeps of the stmaj bench, and ixlib.hysteresis gives the six hystereses and their least. A point qualifies with a least of at least 120 mV.
- Critical charge is searched with ixlib.study.qcrit at typ_1p20V_25C with the study's strike, sense checks and bisection (doc/study.md), on yn, x and z in every input state, with Y loaded by the extracted sg13g2_inv_1. A point qualifies when every one of the 24 searches reads at least the floor.
- The searches of a point run in the order yn, x, z, each in the states 010, 100, 001, 101, 110, 011, 000, 111, four at a time. The first search that reads below the floor halts the others of the point at their next strike, and the searches not yet begun are left out. A table entry that starts with "fails" names that search and says how many searches finished.
- The searches walk the drawable points with the hysteresis in order of rising energy. The walk stops once 3 of its points have qualified, or once it has searched 6 points after its first qualifying one. The two plan probes are searched in full whatever their energy.
- A point is drawable when every width is at least 0.15 um and fits the row as one finger (0.80 um nMOS, 1.24 um pMOS) and the draw callback accepts it.

## Charge floor

The floor is the least critical charge of ixmaj3_1 on its schematic over its voter nodes in every input state, searched in the same run by the same code: **12.30 fC**, at nab 010, nc 010, yn 010. It took 452 ngspice runs and 76 s, and the run folder is build/stmaj_sizing/floor.

| node | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| yn | 20.1 | 12.7 | 12.3 | 15.6 | 12.7 | 15.6 | 15.2 | 26.0 |
| nab | > 200 | > 200 | 12.3 | > 200 | > 200 | > 200 | 143.4 | > 200 |
| pab | 84.4 | 35.9 | > 200 | > 200 | 23.2 | 15.4 | > 200 | > 200 |
| nc | > 200 | > 200 | 12.3 | > 200 | 12.7 | > 200 | > 200 | > 200 |
| pc | 57.0 | 20.7 | 38.1 | 15.6 | 38.5 | 15.6 | > 200 | > 200 |
| Y | 21.9 | 22.3 | 22.5 | 18.2 | 22.5 | 18.2 | 18.2 | 17.8 |

Y is the output and is searched with the rest, but it is not a voter node and is left out of the floor.

## The plan's probes

| probe | rail n/p | output n/p | feedback n/p | inverter n/p | least hysteresis slow (mV) | least charge | plan | yn in 010 |
|---|---|---|---|---|---:|---|---|---:|
| smallest probe | 0.32 / 0.460 | 0.16 / 0.240 | 0.20 / 0.300 | 0.40 / 0.600 | 293.9 | 6.64 fC (yn 010) | 6.8 fC at yn | 6.6 |

The plan read 294 to 354 mV of hysteresis at slow for every probe size, and this run reads 293.9 mV for the smallest probe.

Every search of the smallest probe (r320-460_o160-240_f200-300_i400-600), in fC:

| node | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| yn | 10.0 | 6.8 | 6.6 | 9.2 | 7.0 | 9.0 | 9.0 | 14.3 |
| x | 61.9 | 46.9 | 45.7 | > 200 | 46.5 | > 200 | > 200 | > 200 |
| z | > 200 | > 200 | > 200 | 63.5 | > 200 | 57.4 | 69.3 | > 200 |

## The provisional point

The provisional sizes of sizing/ixlib.csv are the smallest probe (r320-460_o160-240_f200-300_i400-600). Their six hystereses, in mV, from the same sweeps at both corners:

| corner | a_b1c0 | a_b0c1 | b_a1c0 | b_a0c1 | c_a1b0 | c_a0b1 | least |
|---|---:|---:|---:|---:|---:|---:|---:|
| slow_1p08V_125C | 298.9 | 295.9 | 300.9 | 300.9 | 293.9 | 293.9 | 293.9 |
| typ_1p20V_25C | 347.0 | 345.5 | 353.1 | 353.1 | 339.3 | 339.3 | 339.3 |

The static supply current from VDD at the operating point of each input state (ABC), in nA, read as the leak bench reads it, with Y checked against the function:

| corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | largest |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| typ_1p20V_25C | 0.097 | 0.096 | 0.086 | 0.061 | 0.087 | 0.054 | 0.066 | 0.032 | 0.097 |
| slow_1p08V_125C | 0.370 | 0.420 | 0.409 | 0.726 | 0.409 | 0.794 | 0.636 | 0.440 | 0.794 |

Both corners are well under the 10 nA of spec:static_current.

## Every point

The least hysteresis at slow_1p08V_125C runs from 258.9 mV (r320-460_o380-560_f150-150_i400-600) to 293.9 mV (r320-460_o160-240_f200-300_i400-600), so it refused no point. Of the 34 points searched, 3 were searched in full and 31 failed the floor. The table runs in order of rising energy, widths in um.

| rail n/p | output n/p | feedback n/p | inverter n/p | energy (fJ) | delay (ps) | least hysteresis slow (mV) | sweep | least charge | drawable |
|---|---|---|---|---:|---:|---:|---|---|---|
| 0.32 / 0.460 | 0.16 / 0.240 | 0.20 / 0.300 | 0.40 / 0.600 | 14.83 (smallest probe) | 374 | 293.9 | c_a1b0 | fails: yn 010 6.64 fC | yes |
| 0.32 / 0.460 | 0.30 / 0.460 | 0.15 / 0.220 | 0.40 / 0.600 | 18.24 | 419 | 269.2 | a_b0c1 | fails: yn 100 9.96 fC, 2 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.460 | 0.15 / 0.220 | 0.40 / 0.600 | 18.32 | 453 | 277.8 | a_b0c1 | fails: yn 010 9.57 fC, 4 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.460 | 0.15 / 0.150 | 0.40 / 0.600 | 18.39 | 420 | 265.2 | a_b0c1 | fails: yn 001 9.77 fC, 3 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.460 | 0.15 / 0.150 | 0.40 / 0.600 | 18.47 | 455 | 273.9 | a_b0c1 | fails: yn 010 9.57 fC, 2 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.560 | 0.15 / 0.220 | 0.40 / 0.600 | 19.18 | 430 | 266.8 | a_b0c1 | fails: yn 001 11.13 fC, 1 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.560 | 0.15 / 0.150 | 0.40 / 0.600 | 19.31 | 431 | 262.9 | a_b0c1 | fails: yn 001 10.94 fC, 1 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.560 | 0.15 / 0.220 | 0.40 / 0.600 | 19.34 | 469 | 275.6 | a_b0c1 | fails: yn 010 10.55 fC, 1 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.560 | 0.15 / 0.150 | 0.40 / 0.600 | 19.48 | 470 | 271.7 | a_b0c1 | fails: yn 010 10.55 fC, 2 of 24 searched | yes |
| 0.32 / 0.460 | 0.38 / 0.560 | 0.15 / 0.220 | 0.40 / 0.600 | 19.52 | 437 | 262.8 | a_b0c1 | fails: yn 001 11.13 fC, 2 of 24 searched | yes |
| 0.24 / 0.460 | 0.38 / 0.560 | 0.15 / 0.220 | 0.40 / 0.600 | 19.66 | 476 | 271.0 | a_b0c1 | fails: yn 001 11.13 fC, 3 of 24 searched | yes |
| 0.32 / 0.460 | 0.38 / 0.560 | 0.15 / 0.150 | 0.40 / 0.600 | 19.68 | 439 | 258.9 | a_b0c1 | fails: yn 010 10.94 fC, 2 of 24 searched | yes |
| 0.24 / 0.460 | 0.38 / 0.560 | 0.15 / 0.150 | 0.40 / 0.600 | 19.82 | 478 | 267.1 | a_b0c1 | fails: yn 010 10.94 fC, 4 of 24 searched | yes |
| 0.32 / 0.460 | 0.32 / 0.640 | 0.15 / 0.220 | 0.40 / 0.600 | 20.02 | 442 | 264.3 | a_b0c1 | fails: yn 010 11.33 fC, 3 of 24 searched | yes |
| 0.32 / 0.460 | 0.32 / 0.640 | 0.15 / 0.150 | 0.40 / 0.600 | 20.15 | 443 | 260.4 | a_b0c1 | fails: yn 010 11.33 fC, 4 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.660 | 0.15 / 0.220 | 0.40 / 0.600 | 20.16 | 444 | 264.9 | a_b0c1 | not searched (refused by the draw callback) | no: /work/wt-sz2/cells/ixstmaj3_1/layout.py: the middle channel has 1.52 um, the tracks need 1.54 um; narrow the network copies |
| 0.24 / 0.460 | 0.32 / 0.640 | 0.15 / 0.220 | 0.40 / 0.600 | 20.23 | 484 | 272.8 | a_b0c1 | fails: yn 100 11.91 fC, 2 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.660 | 0.15 / 0.150 | 0.40 / 0.600 | 20.29 | 445 | 261.0 | a_b0c1 | not searched (refused by the draw callback) | no: /work/wt-sz2/cells/ixstmaj3_1/layout.py: the middle channel has 1.52 um, the tracks need 1.54 um; narrow the network copies |
| 0.24 / 0.460 | 0.32 / 0.640 | 0.15 / 0.150 | 0.40 / 0.600 | 20.37 | 486 | 268.9 | a_b0c1 | fails: yn 100 11.91 fC, 2 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.660 | 0.15 / 0.220 | 0.40 / 0.600 | 20.41 | 487 | 273.6 | a_b0c1 | fails: yn 010 11.33 fC, 2 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.660 | 0.15 / 0.150 | 0.40 / 0.600 | 20.54 | 489 | 269.7 | a_b0c1 | fails: yn 010 11.33 fC, 4 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.460 | 0.15 / 0.220 | 0.80 / 1.200 | 20.85 | 483 | 277.8 | a_b0c1 | fails: yn 010 10.55 fC, 4 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.460 | 0.15 / 0.220 | 0.80 / 1.200 | 20.88 | 450 | 269.2 | a_b0c1 | fails: yn 100 10.94 fC, 2 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.460 | 0.15 / 0.150 | 0.80 / 1.200 | 20.99 | 485 | 273.9 | a_b0c1 | fails: yn 010 10.55 fC, 4 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.460 | 0.15 / 0.150 | 0.80 / 1.200 | 21.01 | 452 | 265.2 | a_b0c1 | fails: yn 010 10.55 fC, 4 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.460 | 0.15 / 0.220 | 0.96 / 1.240 | 21.53 | 491 | 277.8 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.30 / 0.460 | 0.15 / 0.220 | 0.96 / 1.240 | 21.57 | 458 | 269.2 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.30 / 0.460 | 0.15 / 0.150 | 0.96 / 1.240 | 21.67 | 493 | 273.9 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.30 / 0.460 | 0.15 / 0.150 | 0.96 / 1.240 | 21.71 | 460 | 265.2 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.30 / 0.560 | 0.15 / 0.220 | 0.80 / 1.200 | 21.75 | 457 | 266.8 | a_b0c1 | fails: yn 010 11.52 fC, 4 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.560 | 0.15 / 0.220 | 0.80 / 1.200 | 21.80 | 495 | 275.6 | a_b0c1 | fails: yn 010 11.52 fC, 2 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.560 | 0.15 / 0.150 | 0.80 / 1.200 | 21.88 | 459 | 262.9 | a_b0c1 | fails: yn 001 12.11 fC, 1 of 24 searched | yes |
| 0.24 / 0.460 | 0.30 / 0.560 | 0.15 / 0.150 | 0.80 / 1.200 | 21.92 | 496 | 271.7 | a_b0c1 | fails: yn 010 11.52 fC, 2 of 24 searched | yes |
| 0.32 / 0.460 | 0.38 / 0.560 | 0.15 / 0.220 | 0.80 / 1.200 | 22.03 | 462 | 262.8 | a_b0c1 | fails: yn 010 11.91 fC, 4 of 24 searched | yes |
| 0.24 / 0.460 | 0.38 / 0.560 | 0.15 / 0.220 | 0.80 / 1.200 | 22.06 | 499 | 271.0 | a_b0c1 | fails: yn 010 11.91 fC, 4 of 24 searched | yes |
| 0.32 / 0.460 | 0.38 / 0.560 | 0.15 / 0.150 | 0.80 / 1.200 | 22.18 | 464 | 258.9 | a_b0c1 | fails: yn 010 11.91 fC, 4 of 24 searched | yes |
| 0.24 / 0.460 | 0.38 / 0.560 | 0.15 / 0.150 | 0.80 / 1.200 | 22.21 | 501 | 267.1 | a_b0c1 | fails: yn 010 11.91 fC, 4 of 24 searched | yes |
| 0.32 / 0.460 | 0.30 / 0.560 | 0.15 / 0.220 | 0.96 / 1.240 | 22.43 | 464 | 266.8 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.30 / 0.560 | 0.15 / 0.220 | 0.96 / 1.240 | 22.45 | 502 | 275.6 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.30 / 0.560 | 0.15 / 0.150 | 0.96 / 1.240 | 22.55 | 466 | 262.9 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.32 / 0.640 | 0.15 / 0.220 | 0.80 / 1.200 | 22.55 (chosen) | 466 | 264.3 | a_b0c1 | 12.30 fC (yn 010) | yes |
| 0.24 / 0.460 | 0.30 / 0.560 | 0.15 / 0.150 | 0.96 / 1.240 | 22.58 | 504 | 271.7 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.32 / 0.640 | 0.15 / 0.220 | 0.80 / 1.200 | 22.65 | 507 | 272.8 | a_b0c1 | 12.30 fC (yn 010) | yes |
| 0.32 / 0.460 | 0.32 / 0.640 | 0.15 / 0.150 | 0.80 / 1.200 | 22.68 | 468 | 260.4 | a_b0c1 | 12.30 fC (yn 010) | yes |
| 0.32 / 0.460 | 0.38 / 0.560 | 0.15 / 0.220 | 0.96 / 1.240 | 22.68 | 468 | 262.8 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.38 / 0.560 | 0.15 / 0.220 | 0.96 / 1.240 | 22.70 | 505 | 271.0 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.30 / 0.660 | 0.15 / 0.220 | 0.80 / 1.200 | 22.72 | 469 | 264.9 | a_b0c1 | not searched (3 points had qualified) | yes |
| 0.24 / 0.460 | 0.32 / 0.640 | 0.15 / 0.150 | 0.80 / 1.200 | 22.78 | 509 | 268.9 | a_b0c1 | not searched (3 points had qualified) | yes |
| 0.32 / 0.460 | 0.38 / 0.560 | 0.15 / 0.150 | 0.96 / 1.240 | 22.83 | 470 | 258.9 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.30 / 0.660 | 0.15 / 0.220 | 0.80 / 1.200 | 22.83 | 511 | 273.6 | a_b0c1 | not searched (3 points had qualified) | yes |
| 0.32 / 0.460 | 0.30 / 0.660 | 0.15 / 0.150 | 0.80 / 1.200 | 22.84 | 470 | 261.0 | a_b0c1 | not searched (3 points had qualified) | yes |
| 0.24 / 0.460 | 0.38 / 0.560 | 0.15 / 0.150 | 0.96 / 1.240 | 22.85 | 507 | 267.1 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.30 / 0.660 | 0.15 / 0.150 | 0.80 / 1.200 | 22.96 | 512 | 269.7 | a_b0c1 | not searched (3 points had qualified) | yes |
| 0.32 / 0.460 | 0.32 / 0.640 | 0.15 / 0.220 | 0.96 / 1.240 | 23.20 | 472 | 264.3 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.32 / 0.640 | 0.15 / 0.220 | 0.96 / 1.240 | 23.29 | 513 | 272.8 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.32 / 0.640 | 0.15 / 0.150 | 0.96 / 1.240 | 23.33 | 474 | 260.4 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.30 / 0.660 | 0.15 / 0.220 | 0.96 / 1.240 | 23.37 | 475 | 264.9 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.32 / 0.640 | 0.15 / 0.150 | 0.96 / 1.240 | 23.41 | 515 | 268.9 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.30 / 0.660 | 0.15 / 0.220 | 0.96 / 1.240 | 23.47 | 517 | 273.6 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.32 / 0.460 | 0.30 / 0.660 | 0.15 / 0.150 | 0.96 / 1.240 | 23.49 | 477 | 261.0 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
| 0.24 / 0.460 | 0.30 / 0.660 | 0.15 / 0.150 | 0.96 / 1.240 | 23.59 | 519 | 269.7 | a_b0c1 | not searched (not drawable) | no: inverter nmos 0.96 um is over the row's 0.80 um |
