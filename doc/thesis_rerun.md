*Written by `make thesis`; every figure below is from the run named under the title. Do not edit.*

# Re-run of the thesis's L and ratio steps on SG13G2

Run: make thesis, commit c7f4ca17e2, 2026-12-20 10:53 UTC, 1663 ngspice runs (859 jobs) on a pool of at most 4 ngspice processes, 6.4 min. Run folders: build/thesis/.

This re-runs two steps of the ST logic family thesis on IHP SG13G2: the choice of channel length from an 11-stage ring (the ST logic family thesis, section 3.3) and the choice of the current ratios I1/I0 and I2/I0 (section 3.4, with the gain of section 2.4). I0 is the device at the rail (N0, P0), I1 the series device at the output (N1, P1) and I2 the feedback device (N2, P2); the ratios are taken as width ratios at equal L. The thesis's 130 nm figures (L = 300 nm, 60 mV) are context only.

## Result

Chosen for the ST cells at 1.2 V: **L = 0.13 um, I1/I0 = 0.2, I2/I0 = 0.2**, that is N0 0.800, N1 0.160, N2 0.160, P0 1.200, P1 0.240, P2 0.240 um, one finger each. Energy per transition at 1.2 V 10 fJ (starting sizes 13.6 fJ), tp 150 ps (start 131 ps). Hysteresis at the slow corner is 0.1762 V for the whole inverter (floor 0.10 V), and 0.0599 V with N2 held off and 0.1041 V with P2 held off. The reason is in section 6. The lowest full-swing supply of the typical ixst_inv_1 ring is 0.0822 V; the kit's sg13g2_inv_1 ring needs 0.1005 V.

The rule is the least energy per transition at 1.2 V among the drawable points whose hysteresis at the slow corner, with both feedback devices acting, is at least 0.10 V. An earlier rule also asked 0.10 V of each feedback device alone. That clause served the first voter structure, in which four of the six sweeps had one feedback device alone on the switching path. In the ST majority (ixstmaj3_1) both feedback devices act on every sweep, NF setting the rising level and PF the falling one, so the clause was dropped and the choice made again. The one-device figures are still reported below but do not gate the choice.

When this run started, sizing/ixlib.csv held the point chosen by make thesis at commit 377c95b on 2026-12-20 under the earlier rule: L 0.13 um, I1/I0 = 0.2, I2/I0 = 0.45 (N0 0.80, N1 0.16, N2 0.36, P0 1.20, P1 0.24, P2 0.54 um). This run chose a different point, given above, and the table takes it after this run.

## Set-up

- Typical corner (mos_tt, .temp 25) on schematic netlists written from the swept sizes, 1 fF of wiring load on every stage output. Slow corner: mos_ss, 1.08 V, .temp 125.
- Sizes: N0 and P0 keep the W/L of the sizing table (0.80 and 1.20 um at L 0.13 um, read from sizing/ixlib.csv), and the start is I1/I0 = I2/I0 = 0.5; N1 and P1 are I1/I0 times those, N2 and P2 are I2/I0 times those. Every width is rounded to the 5 nm grid (halves up), and the tables give the rounded widths that ran.
- L sweep: 12 lengths, 0.13, 0.15, 0.18, 0.22, 0.26, 0.3, 0.36, 0.42, 0.5, 0.6, 0.75, 1 um, every width scaled by L/0.13. Ratio grid at L 0.13 um: I1/I0 from 0.1 to 1.0 in steps of 0.1 (10 values), I2/I0 from 0.1 to 1.0 in steps of 0.05 (19 values), a full grid of 190 points through the start (0.5, 0.5). I2/I0 has the finer step because the hysteresis, which bounds the choice, depends mostly on it.
- Ring: 11 stages, started from alternate rails (.ic, one conflict at n0). The frequency is taken from the rising mid-rail edges of n0 after 2 start-up edges, over at least 5 full periods; each period must reach within 10% of both rails (full swing) and the periods must agree within 5%, or the run gives no number. tp = 1/(2 x 11 x f). Power is the supply's average over those whole periods; energy per stage transition = power x tp (22 stage transitions a period). The window is about 290 stage delays from a first guess and is lengthened from the edges seen, at most 4 runs.
- Delay and energy of single points: a three-stage chain from one source, the middle stage on its own supply, 1 fF on each output; tp is the mean of its rise and fall 50% delays, energy per transition is half its supply energy over one rise and one fall.
- Hysteresis: DC sweep up then down (each point starting from the last), one variant a run, 1 mV steps at typical and 0.2 mV at slow; switching levels where the output crosses mid-rail. A feedback device is held off by tying its gate to its off rail (N2 gate to VSS, P2 gate to VDD); it stays in the netlist with its capacitance and leakage. Each run is checked against the whole inverter: with P2 off the rising level, and with N2 off the falling level, must match the whole inverter's within 3 steps (the held-off device is off on that branch anyway); with several circuits in one DC sweep, one snapping moved another to its other branch early, which is why each variant runs alone.
- Gain: the largest |dVout/dVin| between neighbouring points of DC sweeps up and down at the low supply, in steps of 1/1000 of the supply.

## 1. Lowest supply and the L sweep

The lowest supply at which the typical ring of ixst_inv_1 at the starting sizes still oscillates at full swing was found by bisection between 0.04 V and 0.4 V, both ends probed first, 8 steps: **0.0822 V** (the lowest passing probe; 0.0808 V fails). All low-supply runs below use 0.0822 V.

| probe | supply (V) | outcome | tp | node range |
|---|---|---|---|---|
| 1 | 0.04000 | no oscillation | n/a | every node settled, 0.0255 to 0.0255 V |
| 2 | 0.40000 | ok | 34 ns | -0.0292 to 0.4343 V |
| 3 | 0.22000 | ok | 2.36 us | -0.0081 to 0.2327 V |
| 4 | 0.13000 | ok | 16.2 us | -0.0002 to 0.1309 V |
| 5 | 0.08500 | ok | 36.9 us | 0.0068 to 0.0821 V |
| 6 | 0.06250 | not full swing | n/a | a period from 0.002193 s swings 0.02581 V to 0.05196 V, not within 10% |
| 7 | 0.07375 | not full swing | n/a | a period from 0.001945 s swings 0.012 V to 0.06913 V, not within 10% o |
| 8 | 0.07938 | not full swing | n/a | a period from 0.001783 s swings 0.008935 V to 0.07577 V, not within 10 |
| 9 | 0.08219 | ok | 38.7 us | 0.0078 to 0.0790 V |
| 10 | 0.08078 | not full swing | n/a | a period from 0.001743 s swings 0.008331 V to 0.07737 V, not within 10 |

The same search on the ring of the kit's sg13g2_inv_1 (context, not used below) gives **0.1005 V** (0.0991 V fails): 0.04000 V no oscillation, 0.40000 V ok, 0.22000 V ok, 0.13000 V ok, 0.08500 V not full swing, 0.10750 V ok, 0.09625 V not full swing, 0.10188 V ok, 0.09906 V not full swing, 0.10047 V ok.

![L sweep](thesis/l_sweep.png)

*Figure 1: both rings against L at 1.2 V and 0.0822 V; open markers are not drawable. make thesis, commit c7f4ca17e2, 2026-12-20 10:53 UTC.*

| L (um) | N0 / P0 W (um) | drawable | tp 1.2 V | P/stage 1.2 V | E/transition 1.2 V | tp 0.0822 V | P/stage 0.0822 V | E/transition 0.0822 V |
|---|---|---|---|---|---|---|---|---|
| 0.13 | 0.800 / 1.200 | yes | 136 ps | 9.16 uW | 13.7 fJ | 38.7 us | 1.27 pW | 0.54 fJ |
| 0.15 | 0.925 / 1.385 | not drawable: over the row (0.80 um n, 1.24 um p): N0 0.925, P0 1.385 | 158 ps | 9.73 uW | 16.9 fJ | 31.8 us | 1.4 pW | 0.49 fJ |
| 0.18 | 1.110 / 1.660 | not drawable: over the row (0.80 um n, 1.24 um p): N0 1.11, P0 1.66 | 193 ps | 10.7 uW | 22.7 fJ | 24.7 us | 1.87 pW | 0.508 fJ |
| 0.22 | 1.355 / 2.030 | not drawable: over the row (0.80 um n, 1.24 um p): N0 1.355, P0 2.03 | 245 ps | 11.7 uW | 31.7 fJ | 21.2 us | 2.88 pW | 0.671 fJ |
| 0.26 | 1.600 / 2.400 | not drawable: over the row (0.80 um n, 1.24 um p): N0 1.6, P0 2.4 | 305 ps | 12.6 uW | 42.3 fJ | 20.2 us | 4.31 pW | 0.957 fJ |
| 0.3 | 1.845 / 2.770 | not drawable: over the row (0.80 um n, 1.24 um p): N0 1.845, N1 0.925, N2 0.925, P0 2.77, P1 1.385, P2 1.385 | 371 ps | 13.4 uW | 54.6 fJ | 20.1 us | 6.07 pW | 1.34 fJ |
| 0.36 | 2.215 / 3.325 | not drawable: over the row (0.80 um n, 1.24 um p): N0 2.215, N1 1.11, N2 1.11, P0 3.325, P1 1.66, P2 1.66 | 486 ps | 14.2 uW | 75.9 fJ | not full swing | |  |
| 0.42 | 2.585 / 3.875 | not drawable: over the row (0.80 um n, 1.24 um p): N0 2.585, N1 1.29, N2 1.29, P0 3.875, P1 1.94, P2 1.94 | 618 ps | 14.8 uW | 101 fJ | not full swing | |  |
| 0.5 | 3.075 / 4.615 | not drawable: over the row (0.80 um n, 1.24 um p): N0 3.075, N1 1.54, N2 1.54, P0 4.615, P1 2.31, P2 2.31 | 820 ps | 15.5 uW | 139 fJ | not full swing | |  |
| 0.6 | 3.690 / 5.540 | not drawable: over the row (0.80 um n, 1.24 um p): N0 3.69, N1 1.845, N2 1.845, P0 5.54, P1 2.77, P2 2.77 | 1.12 ns | 16 uW | 197 fJ | no oscillation | |  |
| 0.75 | 4.615 / 6.925 | not drawable: over the row (0.80 um n, 1.24 um p): N0 4.615, N1 2.31, N2 2.31, P0 6.925, P1 3.46, P2 3.46 | 1.65 ns | 16.7 uW | 302 fJ | no oscillation | |  |
| 1 | 6.155 / 9.230 | not drawable: over the row (0.80 um n, 1.24 um p): N0 6.155, N1 3.075, N2 3.075, P0 9.23, P1 4.615, P2 4.615 | 2.77 ns | 17.4 uW | 530 fJ | no oscillation | |  |
| sg13g2_inv_1 (kit, 0.13) | 0.74 / 1.12 | kit cell | 31 ps | 14.9 uW | 5.09 fJ | not full swing | |  |

- st ring, L 0.36 um, 0.08219 V: not full swing: a period from 0.0009534 s swings 0.001425 V to 0.07322 V, not within 10% of 0 and 0.0821875 V
- st ring, L 0.42 um, 0.08219 V: not full swing: a period from 0.001012 s swings 0.001574 V to 0.06835 V, not within 10% of 0 and 0.0821875 V
- st ring, L 0.5 um, 0.08219 V: not full swing: a period from 0.001071 s swings 0.003589 V to 0.04422 V, not within 10% of 0 and 0.0821875 V
- st ring, L 0.6 um, 0.08219 V: no oscillation: every node settled, 0.0137 to 0.0137 V
- st ring, L 0.75 um, 0.08219 V: no oscillation: every node settled, 0.0121 to 0.0121 V
- st ring, L 1 um, 0.08219 V: no oscillation: every node settled, 0.0105 to 0.0105 V
- kit ring, L 0.13 um, 0.08219 V: not full swing: a period from 0.0004116 s swings 0.01768 V to 0.07963 V, not within 10% of 0 and 0.0821875 V

At 1.2 V the stage delay and the energy per transition grow with L all the way (136 ps and 13.7 fJ at L 0.13 um, 2.77 ns and 530 fJ at L 1 um). At 0.0822 V the delay first falls with L, to 20.1 us at L 0.3 um (from 38.7 us at L 0.13 um), as in the thesis's figure 13, while the energy per transition is least at L 0.15 um; from L 0.36 um the ring no longer swings within 10% of both rails at this supply.

## 2. Ratio sweep at L 0.13 um

![ratio sweep](thesis/ratio_sweep.png)

*Figure 2: gain at 0.0822 V, hysteresis, delay and energy at 1.2 V, and the hysteresis at the slow corner of the whole inverter and with each feedback device held off, over the ratio grid. make thesis, commit c7f4ca17e2, 2026-12-20 10:53 UTC.*

![ratio cuts](thesis/ratio_cuts.png)

*Figure 3: the same figures one ratio at a time through the start. make thesis, commit c7f4ca17e2, 2026-12-20 10:53 UTC.*

Cuts through the start (n.d. = not drawable):

| I1/I0 | I2/I0 | N0 N1 N2 P0 P1 P2 W (um) | drawable | gain at 0.0822 V | hysteresis typ 1.2 V | N2 off typ | P2 off typ | tp 1.2 V | E 1.2 V | hysteresis slow | N2 off slow | P2 off slow |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.50 | 0.10 | 0.800 0.400 0.080 1.200 0.600 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.31 | 0.1560 | 0.0536 | 0.0887 | 114 ps | 10.3 fJ | 0.1344 | 0.0449 | 0.0815 |
| 0.50 | 0.15 | 0.800 0.400 0.120 1.200 0.600 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.78 | 0.1820 | 0.0617 | 0.1067 | 116 ps | 10.9 fJ | 0.1582 | 0.0531 | 0.0949 |
| 0.50 | 0.20 | 0.800 0.400 0.160 1.200 0.600 0.240 | yes | 2.94 | 0.1830 | 0.0687 | 0.1007 | 118 ps | 11 fJ | 0.1610 | 0.0625 | 0.0879 |
| 0.50 | 0.25 | 0.800 0.400 0.200 1.200 0.600 0.300 | yes | 3.06 | 0.1940 | 0.0807 | 0.0997 | 119 ps | 11.2 fJ | 0.1714 | 0.0733 | 0.0867 |
| 0.50 | 0.30 | 0.800 0.400 0.240 1.200 0.600 0.360 | yes | 3.15 | 0.2090 | 0.0907 | 0.1037 | 121 ps | 11.6 fJ | 0.1858 | 0.0827 | 0.0907 |
| 0.50 | 0.35 | 0.800 0.400 0.280 1.200 0.600 0.420 | yes | 3.23 | 0.2250 | 0.1007 | 0.1097 | 124 ps | 12.1 fJ | 0.1998 | 0.0905 | 0.0959 |
| 0.50 | 0.40 | 0.800 0.400 0.320 1.200 0.600 0.480 | yes | 3.29 | 0.2400 | 0.1088 | 0.1147 | 126 ps | 12.6 fJ | 0.2128 | 0.0973 | 0.1013 |
| 0.50 | 0.45 | 0.800 0.400 0.360 1.200 0.600 0.540 | yes | 3.33 | 0.2540 | 0.1167 | 0.1207 | 128 ps | 13 fJ | 0.2248 | 0.1035 | 0.1067 |
| 0.50 | 0.50 | 0.800 0.400 0.400 1.200 0.600 0.600 | yes | 3.37 | 0.2660 | 0.1227 | 0.1267 | 131 ps | 13.6 fJ | 0.2358 | 0.1087 | 0.1115 |
| 0.50 | 0.55 | 0.800 0.400 0.440 1.200 0.600 0.660 | yes | 3.39 | 0.2790 | 0.1297 | 0.1327 | 133 ps | 14.1 fJ | 0.2456 | 0.1133 | 0.1163 |
| 0.50 | 0.60 | 0.800 0.400 0.480 1.200 0.600 0.720 | yes | 3.40 | 0.2890 | 0.1338 | 0.1368 | 136 ps | 14.6 fJ | 0.2548 | 0.1177 | 0.1207 |
| 0.50 | 0.65 | 0.800 0.400 0.520 1.200 0.600 0.780 | yes | 3.40 | 0.2990 | 0.1388 | 0.1418 | 138 ps | 15.1 fJ | 0.2632 | 0.1215 | 0.1247 |
| 0.50 | 0.70 | 0.800 0.400 0.560 1.200 0.600 0.840 | yes | 3.40 | 0.3080 | 0.1438 | 0.1458 | 141 ps | 15.6 fJ | 0.2708 | 0.1250 | 0.1287 |
| 0.50 | 0.75 | 0.800 0.400 0.600 1.200 0.600 0.900 | yes | 3.39 | 0.3170 | 0.1478 | 0.1507 | 143 ps | 16.1 fJ | 0.2780 | 0.1283 | 0.1323 |
| 0.50 | 0.80 | 0.800 0.400 0.640 1.200 0.600 0.960 | yes | 3.37 | 0.3250 | 0.1518 | 0.1547 | 146 ps | 16.5 fJ | 0.2848 | 0.1314 | 0.1355 |
| 0.50 | 0.85 | 0.800 0.400 0.680 1.200 0.600 1.020 | yes | 3.34 | 0.3330 | 0.1558 | 0.1587 | 148 ps | 17 fJ | 0.2910 | 0.1340 | 0.1387 |
| 0.50 | 0.90 | 0.800 0.400 0.720 1.200 0.600 1.080 | yes | 3.30 | 0.3390 | 0.1588 | 0.1608 | 151 ps | 17.5 fJ | 0.2970 | 0.1368 | 0.1419 |
| 0.50 | 0.95 | 0.800 0.400 0.760 1.200 0.600 1.140 | yes | 3.26 | 0.3460 | 0.1618 | 0.1648 | 153 ps | 18 fJ | 0.3026 | 0.1392 | 0.1447 |
| 0.50 | 1.00 | 0.800 0.400 0.800 1.200 0.600 1.200 | yes | 3.22 | 0.3520 | 0.1638 | 0.1678 | 156 ps | 18.5 fJ | 0.3078 | 0.1416 | 0.1473 |
| 0.10 | 0.50 | 0.800 0.080 0.400 1.200 0.120 0.600 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 8.36 | 0.2860 | 0.1137 | 0.1547 | 196 ps | 13.7 fJ | 0.2626 | 0.1089 | 0.1367 |
| 0.20 | 0.50 | 0.800 0.160 0.400 1.200 0.240 0.600 | yes | 4.02 | 0.2800 | 0.1137 | 0.1478 | 172 ps | 13.5 fJ | 0.2516 | 0.1065 | 0.1281 |
| 0.30 | 0.50 | 0.800 0.240 0.400 1.200 0.360 0.600 | yes | 3.60 | 0.2740 | 0.1218 | 0.1327 | 156 ps | 13.5 fJ | 0.2444 | 0.1101 | 0.1169 |
| 0.40 | 0.50 | 0.800 0.320 0.400 1.200 0.480 0.600 | yes | 3.46 | 0.2700 | 0.1228 | 0.1287 | 140 ps | 13.4 fJ | 0.2396 | 0.1097 | 0.1133 |
| 0.60 | 0.50 | 0.800 0.480 0.400 1.200 0.720 0.600 | yes | 3.29 | 0.2630 | 0.1218 | 0.1247 | 125 ps | 13.9 fJ | 0.2326 | 0.1077 | 0.1105 |
| 0.70 | 0.50 | 0.800 0.560 0.400 1.200 0.840 0.600 | yes | 3.22 | 0.2610 | 0.1217 | 0.1247 | 122 ps | 14.3 fJ | 0.2298 | 0.1069 | 0.1095 |
| 0.80 | 0.50 | 0.800 0.640 0.400 1.200 0.960 0.600 | yes | 3.16 | 0.2590 | 0.1207 | 0.1247 | 121 ps | 14.8 fJ | 0.2272 | 0.1061 | 0.1085 |
| 0.90 | 0.50 | 0.800 0.720 0.400 1.200 1.080 0.600 | yes | 3.10 | 0.2570 | 0.1207 | 0.1237 | 120 ps | 15.4 fJ | 0.2250 | 0.1057 | 0.1077 |
| 1.00 | 0.50 | 0.800 0.800 0.400 1.200 1.200 0.600 | yes | 3.04 | 0.2550 | 0.1197 | 0.1227 | 121 ps | 16 fJ | 0.2228 | 0.1049 | 0.1069 |

Energy per transition at 1.2 V (fJ) over the whole grid:

| I1/I0 \ I2/I0 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 8.90 n.d. | 9.77 n.d. | 9.86 n.d. | 10.24 n.d. | 10.85 n.d. | 11.53 n.d. | 12.24 n.d. | 12.96 n.d. | 13.68 n.d. | 14.40 n.d. | 15.12 n.d. | 15.84 n.d. | 16.56 n.d. | 17.27 n.d. | 17.97 n.d. | 18.67 n.d. | 19.37 n.d. | 20.06 n.d. | 20.76 n.d. |
| 0.2 | 9.11 n.d. | 9.92 n.d. | 10.02 | 10.35 | 10.90 | 11.52 | 12.16 | 12.82 | 13.49 | 14.16 | 14.82 | 15.48 | 16.14 | 16.80 | 17.46 | 18.12 | 18.77 | 19.41 | 20.05 |
| 0.3 | 9.51 n.d. | 10.28 n.d. | 10.36 | 10.65 | 11.15 | 11.72 | 12.32 | 12.92 | 13.53 | 14.14 | 14.75 | 15.36 | 15.97 | 16.59 | 17.19 | 17.80 | 18.39 | 18.98 | 19.56 |
| 0.4 | 9.86 n.d. | 10.55 n.d. | 10.62 | 10.87 | 11.30 | 11.80 | 12.33 | 12.88 | 13.43 | 13.98 | 14.52 | 15.06 | 15.60 | 16.14 | 16.67 | 17.20 | 17.74 | 18.27 | 18.80 |
| 0.5 | 10.30 n.d. | 10.94 n.d. | 11.00 | 11.23 | 11.63 | 12.08 | 12.56 | 13.05 | 13.56 | 14.06 | 14.56 | 15.07 | 15.57 | 16.06 | 16.54 | 17.03 | 17.51 | 17.99 | 18.46 |
| 0.6 | 10.82 n.d. | 11.42 n.d. | 11.47 | 11.69 | 12.07 | 12.49 | 12.94 | 13.39 | 13.86 | 14.34 | 14.82 | 15.29 | 15.76 | 16.23 | 16.69 | 17.14 | 17.59 | 18.04 | 18.49 |
| 0.7 | 11.39 n.d. | 11.96 n.d. | 12.01 | 12.22 | 12.58 | 12.99 | 13.41 | 13.85 | 14.29 | 14.74 | 15.21 | 15.67 | 16.11 | 16.56 | 17.00 | 17.44 | 17.87 | 18.29 | 18.72 |
| 0.8 | 11.98 n.d. | 12.54 n.d. | 12.59 | 12.79 | 13.14 | 13.54 | 13.95 | 14.38 | 14.81 | 15.24 | 15.69 | 16.14 | 16.57 | 17.00 | 17.43 | 17.86 | 18.28 | 18.70 | 19.11 |
| 0.9 | 12.61 n.d. | 13.16 n.d. | 13.20 | 13.40 | 13.74 | 14.13 | 14.53 | 14.95 | 15.37 | 15.79 | 16.23 | 16.68 | 17.11 | 17.53 | 17.95 | 18.37 | 18.79 | 19.19 | 19.59 |
| 1.0 | 13.24 n.d. | 13.79 n.d. | 13.83 | 14.02 | 14.36 | 14.74 | 15.14 | 15.55 | 15.97 | 16.39 | 16.83 | 17.27 | 17.70 | 18.11 | 18.53 | 18.94 | 19.35 | 19.75 | 20.15 |

Gain at 0.0822 V (V/V):

| I1/I0 \ I2/I0 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 4.28 n.d. | 6.28 n.d. | 6.40 n.d. | 6.71 n.d. | 7.18 n.d. | 7.61 n.d. | 7.97 n.d. | 8.22 n.d. | 8.36 n.d. | 8.38 n.d. | 8.30 n.d. | 8.13 n.d. | 7.88 n.d. | 7.58 n.d. | 7.24 n.d. | 6.89 n.d. | 6.52 n.d. | 6.17 n.d. | 5.81 n.d. |
| 0.2 | 2.42 n.d. | 3.07 n.d. | 3.29 | 3.46 | 3.62 | 3.75 | 3.86 | 3.95 | 4.02 | 4.08 | 4.12 | 4.14 | 4.14 | 4.13 | 4.11 | 4.07 | 4.03 | 3.97 | 3.90 |
| 0.3 | 2.32 n.d. | 2.89 n.d. | 3.09 | 3.22 | 3.34 | 3.43 | 3.51 | 3.56 | 3.60 | 3.63 | 3.65 | 3.66 | 3.65 | 3.63 | 3.61 | 3.57 | 3.53 | 3.49 | 3.43 |
| 0.4 | 2.31 n.d. | 2.82 n.d. | 3.00 | 3.12 | 3.23 | 3.31 | 3.37 | 3.42 | 3.46 | 3.48 | 3.50 | 3.50 | 3.49 | 3.48 | 3.46 | 3.43 | 3.39 | 3.35 | 3.30 |
| 0.5 | 2.31 n.d. | 2.78 n.d. | 2.94 | 3.06 | 3.15 | 3.23 | 3.29 | 3.33 | 3.37 | 3.39 | 3.40 | 3.40 | 3.40 | 3.39 | 3.37 | 3.34 | 3.30 | 3.26 | 3.22 |
| 0.6 | 2.31 n.d. | 2.74 n.d. | 2.90 | 3.00 | 3.09 | 3.16 | 3.22 | 3.26 | 3.29 | 3.31 | 3.32 | 3.33 | 3.32 | 3.31 | 3.29 | 3.26 | 3.23 | 3.20 | 3.15 |
| 0.7 | 2.31 n.d. | 2.71 n.d. | 2.85 | 2.95 | 3.04 | 3.10 | 3.15 | 3.19 | 3.22 | 3.24 | 3.25 | 3.26 | 3.25 | 3.24 | 3.22 | 3.20 | 3.17 | 3.13 | 3.09 |
| 0.8 | 2.31 n.d. | 2.68 n.d. | 2.81 | 2.91 | 2.99 | 3.05 | 3.10 | 3.13 | 3.16 | 3.18 | 3.19 | 3.19 | 3.18 | 3.17 | 3.15 | 3.13 | 3.10 | 3.07 | 3.03 |
| 0.9 | 2.30 n.d. | 2.65 n.d. | 2.78 | 2.87 | 2.94 | 3.00 | 3.04 | 3.07 | 3.10 | 3.11 | 3.12 | 3.12 | 3.12 | 3.11 | 3.09 | 3.07 | 3.04 | 3.01 | 2.98 |
| 1.0 | 2.30 n.d. | 2.63 n.d. | 2.74 | 2.83 | 2.90 | 2.95 | 2.99 | 3.02 | 3.04 | 3.06 | 3.06 | 3.07 | 3.06 | 3.05 | 3.03 | 3.01 | 2.98 | 2.95 | 2.92 |

tp at 1.2 V (ps):

| I1/I0 \ I2/I0 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 164 n.d. | 169 n.d. | 172 n.d. | 175 n.d. | 179 n.d. | 183 n.d. | 188 n.d. | 192 n.d. | 196 n.d. | 201 n.d. | 205 n.d. | 209 n.d. | 214 n.d. | 218 n.d. | 222 n.d. | 226 n.d. | 230 n.d. | 235 n.d. | 239 n.d. |
| 0.2 | 144 n.d. | 148 n.d. | 150 | 153 | 157 | 160 | 164 | 168 | 172 | 175 | 179 | 183 | 187 | 191 | 194 | 198 | 202 | 205 | 209 |
| 0.3 | 132 n.d. | 135 n.d. | 137 | 140 | 143 | 146 | 149 | 152 | 156 | 159 | 162 | 166 | 169 | 172 | 175 | 178 | 182 | 185 | 188 |
| 0.4 | 121 n.d. | 123 n.d. | 125 | 127 | 129 | 132 | 135 | 138 | 140 | 143 | 146 | 149 | 152 | 155 | 157 | 160 | 163 | 166 | 168 |
| 0.5 | 114 n.d. | 116 n.d. | 118 | 119 | 121 | 124 | 126 | 128 | 131 | 133 | 136 | 138 | 141 | 143 | 146 | 148 | 151 | 153 | 156 |
| 0.6 | 110 n.d. | 113 n.d. | 114 | 115 | 117 | 119 | 121 | 123 | 125 | 128 | 130 | 132 | 134 | 137 | 139 | 141 | 143 | 146 | 148 |
| 0.7 | 108 n.d. | 111 n.d. | 111 | 113 | 114 | 116 | 118 | 120 | 122 | 124 | 126 | 129 | 131 | 133 | 135 | 137 | 139 | 141 | 143 |
| 0.8 | 108 n.d. | 110 n.d. | 111 | 112 | 113 | 115 | 117 | 119 | 121 | 123 | 125 | 127 | 129 | 131 | 133 | 135 | 137 | 139 | 141 |
| 0.9 | 108 n.d. | 110 n.d. | 111 | 112 | 113 | 115 | 116 | 118 | 120 | 122 | 124 | 126 | 128 | 130 | 132 | 134 | 136 | 137 | 139 |
| 1.0 | 109 n.d. | 110 n.d. | 111 | 112 | 114 | 115 | 117 | 119 | 121 | 122 | 124 | 126 | 128 | 130 | 132 | 134 | 135 | 137 | 139 |

At 0.0822 V the largest difference between the up and down switching levels over the grid is 0.00 mV against a sweep step of 0.082 mV, so the gain is read from a VTC without hysteresis, as in the thesis's low-supply operation.
- L750_r1_0p50_r2_0p50: at 0.0822 V the output only spans 0.8 to 29.9 mV and never crosses mid-rail.
- L1000_r1_0p50_r2_0p50: at 0.0822 V the output only spans 0.7 to 19.8 mV and never crosses mid-rail.

## 3. Hysteresis at the slow corner

Every point's hysteresis is taken at mos_ss, 1.08 V, 125 C for the whole inverter, which gates the choice, and with N2 held off and with P2 held off, which show what each feedback device adds on its own and do not gate it.

Whole inverter, slow (mV); 100 mV is the floor:

| I1/I0 \ I2/I0 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 158.0 n.d. | 182.8 n.d. | 186.0 n.d. | 196.8 n.d. | 211.6 n.d. | 226.0 n.d. | 239.2 n.d. | 251.6 n.d. | 262.6 n.d. | 272.8 n.d. | 282.2 n.d. | 290.8 n.d. | 298.6 n.d. | 305.8 n.d. | 312.6 n.d. | 319.2 n.d. | 325.2 n.d. | 330.8 n.d. | 336.2 n.d. |
| 0.2 | 149.0 n.d. | 173.4 n.d. | 176.2 | 186.8 | 201.0 | 215.2 | 228.6 | 240.6 | 251.6 | 261.6 | 270.6 | 279.2 | 287.0 | 294.2 | 301.0 | 307.4 | 313.4 | 318.8 | 324.2 |
| 0.3 | 141.8 n.d. | 166.0 n.d. | 169.0 | 179.6 | 194.0 | 208.2 | 221.2 | 233.4 | 244.4 | 254.4 | 263.4 | 272.0 | 279.8 | 287.0 | 293.8 | 300.0 | 306.0 | 311.6 | 316.8 |
| 0.4 | 137.6 n.d. | 161.6 n.d. | 164.6 | 175.0 | 189.4 | 203.4 | 216.6 | 228.6 | 239.6 | 249.6 | 258.6 | 267.0 | 274.8 | 282.0 | 288.6 | 295.0 | 300.8 | 306.4 | 311.8 |
| 0.5 | 134.4 n.d. | 158.2 n.d. | 161.0 | 171.4 | 185.8 | 199.8 | 212.8 | 224.8 | 235.8 | 245.6 | 254.8 | 263.2 | 270.8 | 278.0 | 284.8 | 291.0 | 297.0 | 302.6 | 307.8 |
| 0.6 | 132.0 n.d. | 155.4 n.d. | 158.0 | 168.6 | 182.6 | 196.8 | 209.8 | 221.6 | 232.6 | 242.6 | 251.6 | 260.0 | 267.8 | 275.0 | 281.6 | 287.8 | 293.6 | 299.2 | 304.4 |
| 0.7 | 129.6 n.d. | 153.0 n.d. | 155.6 | 166.0 | 180.0 | 194.0 | 207.2 | 219.0 | 229.8 | 239.6 | 248.8 | 257.2 | 264.8 | 272.0 | 278.8 | 284.8 | 290.8 | 296.4 | 301.6 |
| 0.8 | 127.6 n.d. | 150.8 n.d. | 153.4 | 163.6 | 177.8 | 191.8 | 204.6 | 216.4 | 227.2 | 237.2 | 246.2 | 254.6 | 262.2 | 269.4 | 276.2 | 282.4 | 288.2 | 293.8 | 299.0 |
| 0.9 | 125.8 n.d. | 149.0 n.d. | 151.4 | 161.6 | 175.6 | 189.6 | 202.4 | 214.2 | 225.0 | 234.8 | 243.8 | 252.4 | 260.0 | 267.0 | 273.6 | 280.0 | 285.8 | 291.2 | 296.4 |
| 1.0 | 124.2 n.d. | 147.2 n.d. | 149.4 | 159.6 | 173.6 | 187.6 | 200.2 | 212.2 | 222.8 | 232.8 | 241.8 | 250.0 | 257.8 | 265.0 | 271.4 | 277.8 | 283.6 | 289.0 | 294.2 |

N2 held off, slow (mV):

| I1/I0 \ I2/I0 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 40.7 n.d. | 50.1 n.d. | 59.9 n.d. | 71.1 n.d. | 80.9 n.d. | 89.5 n.d. | 96.7 n.d. | 103.1 n.d. | 108.9 n.d. | 114.1 n.d. | 118.8 n.d. | 123.0 n.d. | 126.8 n.d. | 130.4 n.d. | 133.6 n.d. | 136.6 n.d. | 139.6 n.d. | 142.2 n.d. | 144.8 n.d. |
| 0.2 | 41.9 n.d. | 50.5 n.d. | 59.9 | 70.7 | 79.9 | 88.1 | 95.1 | 101.1 | 106.5 | 111.3 | 115.5 | 119.5 | 123.2 | 126.4 | 129.5 | 132.4 | 135.0 | 137.6 | 139.8 |
| 0.3 | 45.9 n.d. | 54.5 n.d. | 63.9 | 74.7 | 84.1 | 91.9 | 98.7 | 104.9 | 110.1 | 114.9 | 119.1 | 123.1 | 126.5 | 129.8 | 132.8 | 135.7 | 138.2 | 140.6 | 143.0 |
| 0.4 | 45.7 n.d. | 54.1 n.d. | 63.5 | 74.3 | 83.7 | 91.5 | 98.3 | 104.3 | 109.7 | 114.5 | 118.7 | 122.5 | 126.1 | 129.4 | 132.2 | 135.2 | 137.6 | 140.0 | 142.4 |
| 0.5 | 44.9 n.d. | 53.1 n.d. | 62.5 | 73.3 | 82.7 | 90.5 | 97.3 | 103.5 | 108.7 | 113.3 | 117.7 | 121.5 | 125.0 | 128.3 | 131.4 | 134.0 | 136.8 | 139.2 | 141.6 |
| 0.6 | 44.1 n.d. | 52.1 n.d. | 61.5 | 72.3 | 81.5 | 89.7 | 96.5 | 102.3 | 107.7 | 112.5 | 116.7 | 120.5 | 124.1 | 127.5 | 130.3 | 133.2 | 135.8 | 138.2 | 140.6 |
| 0.7 | 43.3 n.d. | 51.3 n.d. | 60.7 | 71.3 | 80.7 | 88.5 | 95.7 | 101.5 | 106.9 | 111.5 | 115.9 | 119.7 | 123.3 | 126.5 | 129.6 | 132.3 | 135.0 | 137.6 | 139.8 |
| 0.8 | 42.7 n.d. | 50.5 n.d. | 59.9 | 70.7 | 79.9 | 87.9 | 94.9 | 100.7 | 106.1 | 110.9 | 115.3 | 119.1 | 122.5 | 125.8 | 128.9 | 131.8 | 134.4 | 136.8 | 139.2 |
| 0.9 | 42.1 n.d. | 50.1 n.d. | 59.3 | 70.1 | 79.3 | 87.5 | 94.3 | 100.3 | 105.7 | 110.3 | 114.5 | 118.5 | 122.1 | 125.3 | 128.3 | 131.2 | 133.9 | 136.2 | 138.6 |
| 1.0 | 41.5 n.d. | 49.5 n.d. | 58.7 | 69.5 | 78.9 | 86.9 | 93.5 | 99.7 | 104.9 | 109.7 | 114.1 | 117.9 | 121.5 | 124.9 | 127.8 | 130.7 | 133.3 | 135.8 | 138.2 |

P2 held off, slow (mV):

| I1/I0 \ I2/I0 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 107.3 n.d. | 120.9 n.d. | 113.9 n.d. | 112.5 n.d. | 116.5 n.d. | 121.5 n.d. | 126.7 n.d. | 132.1 n.d. | 136.7 n.d. | 141.3 n.d. | 145.6 n.d. | 149.6 n.d. | 153.2 n.d. | 156.6 n.d. | 160.0 n.d. | 163.0 n.d. | 165.8 n.d. | 168.4 n.d. | 171.2 n.d. |
| 0.2 | 97.5 n.d. | 111.5 n.d. | 104.1 | 103.1 | 107.1 | 112.3 | 117.9 | 123.1 | 128.1 | 132.9 | 137.3 | 141.5 | 145.2 | 149.0 | 152.2 | 155.6 | 158.6 | 161.4 | 164.0 |
| 0.3 | 86.3 n.d. | 100.1 n.d. | 93.1 | 91.7 | 95.7 | 101.1 | 106.5 | 111.9 | 116.9 | 121.7 | 125.9 | 130.1 | 134.1 | 137.7 | 141.1 | 144.3 | 147.3 | 150.2 | 152.8 |
| 0.4 | 82.9 n.d. | 96.7 n.d. | 89.7 | 88.3 | 92.3 | 97.5 | 103.1 | 108.3 | 113.3 | 118.1 | 122.5 | 126.5 | 130.3 | 134.1 | 137.3 | 140.5 | 143.5 | 146.4 | 149.3 |
| 0.5 | 81.5 n.d. | 94.9 n.d. | 87.9 | 86.7 | 90.7 | 95.9 | 101.3 | 106.7 | 111.5 | 116.3 | 120.7 | 124.7 | 128.7 | 132.3 | 135.5 | 138.7 | 141.9 | 144.7 | 147.3 |
| 0.6 | 80.5 n.d. | 94.1 n.d. | 86.7 | 85.7 | 89.5 | 94.7 | 100.1 | 105.3 | 110.5 | 115.3 | 119.5 | 123.7 | 127.5 | 131.1 | 134.5 | 137.5 | 140.7 | 143.5 | 146.1 |
| 0.7 | 79.5 n.d. | 93.1 n.d. | 85.9 | 84.7 | 88.5 | 93.9 | 99.3 | 104.5 | 109.5 | 114.3 | 118.5 | 122.7 | 126.5 | 130.1 | 133.5 | 136.7 | 139.7 | 142.5 | 145.3 |
| 0.8 | 78.7 n.d. | 92.3 n.d. | 85.1 | 83.7 | 87.7 | 93.1 | 98.3 | 103.7 | 108.5 | 113.3 | 117.7 | 121.9 | 125.7 | 129.3 | 132.7 | 135.7 | 138.9 | 141.7 | 144.3 |
| 0.9 | 77.9 n.d. | 91.7 n.d. | 84.3 | 82.9 | 86.9 | 92.1 | 97.5 | 102.7 | 107.7 | 112.5 | 116.9 | 121.1 | 124.9 | 128.5 | 131.7 | 135.1 | 138.1 | 140.7 | 143.5 |
| 1.0 | 77.3 n.d. | 90.9 n.d. | 83.5 | 82.1 | 86.1 | 91.3 | 96.7 | 101.9 | 106.9 | 111.7 | 116.1 | 120.1 | 123.9 | 127.7 | 130.9 | 134.1 | 137.1 | 140.1 | 142.7 |

At the start (0.5, 0.5) this run gives 0.1227 V (N2 off) and 0.1267 V (P2 off) at typical and 0.1087 V and 0.1115 V at slow; the stand-in run had 0.123, 0.127, 0.109 and 0.112 V.

Second method, a slow transient ramp up and down (the three variants in one deck, start point): the ramp's remaining shift shrinks toward the DC figure as the ramp slows.

| corner | variant | ramp 1 us | ramp 4 us | ramp 16 us | DC |
|---|---|---|---|---|---|
| typ | whole | 0.2726 V | 0.2688 V | 0.2673 V | 0.2660 V |
| typ | N2 off | 0.1276 V | 0.1246 V | 0.1230 V | 0.1227 V |
| typ | P2 off | 0.1308 V | 0.1278 V | 0.1272 V | 0.1267 V |
| slow | whole | 0.2450 V | 0.2388 V | 0.2368 V | 0.2358 V |
| slow | N2 off | 0.1160 V | 0.1111 V | 0.1096 V | 0.1087 V |
| slow | P2 off | 0.1177 V | 0.1138 V | 0.1124 V | 0.1115 V |

## 4. Second method for tp

tp from the ring against tp from the three-stage chain (its middle stage driven by a stage and loaded by one, 1 fF each). `make thesis` stops if a ratio leaves 1/1.25 to 1.25; tests/test_thesis.py repeats the 1.2 V point at L 0.13 um with the same limit.

| L (um) | supply | ring tp | chain tp | ring / chain | ring E/transition | chain E/transition |
|---|---|---|---|---|---|---|
| 0.13 | 1.2 V | 136 ps | 131 ps | 1.037 | 13.7 fJ | 13.7 fJ |
| 1 | 1.2 V | 2.77 ns | 2.7 ns | 1.024 | 530 fJ | 524 fJ |
| 0.13 | 0.08219 V | 38.7 us | 35.3 us | 1.096 | 0.54 fJ | 1.95 fJ |

The energies agree at 1.2 V, where switching dominates. At the low supply leakage dominates, and the chain's figure holds its stage's leakage over the whole 80-stage-delay window, so only its tp compares there.

## 5. Drawability

A point is not drawable when a width is below the model's 0.15 um (ixlib.sizing.MIN_W_UM) or when a device does not fit its row as one finger (the generator has no fingers). The row limits come from ixlib/layout/template.py. The pMOS band is PMOS_FLOOR to PMOS_CEILING, 2.06 to 3.30 um, so a pMOS finger holds at most **1.24 um**; its gate contacts hang below PMOS_FLOOR into the gap between the rows. The nMOS band is NMOS_FLOOR to NMOS_CEILING, 0.48 to 1.44 um, but the nMOS gate contacts face up into the same gap, so the top of the nMOS row is PMOS_FLOOR less a pMOS gate-contact reach, one Metal1 space (0.18) and an nMOS gate-contact reach, where a reach is the contact's distance from Activ (CONT_POLY_ACTIV_SPACE, 0.14) plus the contact (CONT_SIZE, 0.16) = 0.30 um, as the kit's generator draws it: 2.06 - 0.30 - 0.18 - 0.30 = 1.28 um, so an nMOS finger holds at most **0.80 um** (the table's N0). This is the placement of cells/ixst_inv_1/layout.py. Hence no L above 0.13 um is drawable at the starting W/L: N0 grows past 0.80 um at once. The row rule does not see every constraint of the cell's own plan (P2's room for pin A, N1 above the xn wire), so the chosen point is also drawn by the layout generator (python -m ixlib.layout's build, into build/thesis/layout/) before it is taken.

37 of the 190 grid points are not drawable (I1/I0 = 0.1 gives N1 0.08 um; I2/I0 of 0.1 and 0.15 give N2 0.08 and 0.12 um), and 11 of the 12 L points.

## 6. The choice

Under the rule in the Result section 153 points qualify, and among them the least energy per transition at 1.2 V decides, with the shorter tp breaking a tie.

| device | W (um) | L (um) | nf |
|---|---|---|---|
| N0 | 0.800 | 0.13 | 1 |
| N1 | 0.160 | 0.13 | 1 |
| N2 | 0.160 | 0.13 | 1 |
| P0 | 1.200 | 0.13 | 1 |
| P1 | 0.240 | 0.13 | 1 |
| P2 | 0.240 | 0.13 | 1 |

I1/I0 = 0.2, I2/I0 = 0.2, L = 0.13 um. Chosen by make thesis, commit c7f4ca17e2, 2026-12-20 10:53 UTC.

Why: Every L above 0.13 um at the starting W/L is not drawable (N0 passes the 0.80 um that the nMOS row holds as one finger), and the ring's energy per stage transition at 1.2 V rises from 13.7 fJ at L 0.13 um to 530 fJ at L 1 um, so L stays at 0.13 um. At L 0.13 um the energy per transition at 1.2 V grows mostly with I2/I0 (the feedback devices fight the series stack on every edge), and so does the hysteresis. Every drawable point of the grid gives at least 0.10 V at the slow corner (the least, I1/I0 1 and I2/I0 0.2, gives 0.1494 V), so the floor does not bind and the choice is the cheapest point that the layout generator draws. 7 grid points that cost less are not drawable. Among the 153 qualifying points, I1/I0 = 0.2 with I2/I0 = 0.2 costs the least, 10.02 fJ per transition, with 0.1762 V of hysteresis at the slow corner; the next is I1/I0 = 0.2, I2/I0 = 0.25 at 10.35 fJ and tp 153 ps. Against the starting sizes (0.5, 0.5: 13.56 fJ, tp 131 ps) it saves 26.1% of the energy, and its tp is 150 ps (+15%); its margin over the 0.10 V floor is 76.2 mV. With one feedback device held off it gives 0.0599 V (N2 off) and 0.1041 V (P2 off) at the slow corner, figures that no longer gate the choice.

Note that tp and energy here come from a chain with 1 fF a stage. The series devices N1 and P1 set the output drive, so at the loads of a routed block a small I1/I0 costs more delay than these figures show, while the energy, by then mostly the load's, barely moves. The Liberty and the datasheet of ixst_inv_1 give the delays at those loads.

The chosen point beside the starting sizes and the next qualifying points by energy:

| I1/I0 | I2/I0 | N0 N1 N2 P0 P1 P2 W (um) | drawable | gain | hyst. typ | N2 off typ | P2 off typ | tp 1.2 V | E 1.2 V | hyst. slow | N2 off slow | P2 off slow |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.20 | 0.20 | 0.800 0.160 0.160 1.200 0.240 0.240 | yes | 3.29 | 0.1970 | 0.0597 | 0.1217 | 150 ps | 10 fJ | 0.1762 | 0.0599 | 0.1041 |
| 0.20 | 0.25 | 0.800 0.160 0.200 1.200 0.240 0.300 | yes | 3.46 | 0.2070 | 0.0717 | 0.1207 | 153 ps | 10.4 fJ | 0.1868 | 0.0707 | 0.1031 |
| 0.30 | 0.20 | 0.800 0.240 0.160 1.200 0.360 0.240 | yes | 3.09 | 0.1900 | 0.0677 | 0.1077 | 137 ps | 10.4 fJ | 0.1690 | 0.0639 | 0.0931 |
| 0.40 | 0.20 | 0.800 0.320 0.160 1.200 0.480 0.240 | yes | 3.00 | 0.1860 | 0.0687 | 0.1037 | 125 ps | 10.6 fJ | 0.1646 | 0.0635 | 0.0897 |
| 0.30 | 0.25 | 0.800 0.240 0.200 1.200 0.360 0.300 | yes | 3.22 | 0.2010 | 0.0797 | 0.1057 | 140 ps | 10.6 fJ | 0.1796 | 0.0747 | 0.0917 |
| 0.50 | 0.50 | 0.800 0.400 0.400 1.200 0.600 0.600 | yes | 3.37 | 0.2660 | 0.1227 | 0.1267 | 131 ps | 13.6 fJ | 0.2358 | 0.1087 | 0.1115 |

Layout check of the chosen sizes: drawn, 7 sites (build/thesis/layout/L130_r1_0p20_r2_0p20/build/gds/ixst_inv_1.gds).

## Context from the thesis

The thesis chose L = 300 nm (section 3.3) and I1/I0 = I2/I0 = 0.5 (section 3.4) at 130 nm with a 60 mV lowest supply; it ran the ST as an amplifier below the supply where hysteresis appears. Here the library runs at 1.2 V, where hysteresis is the point, and the rows of the kit's template bound the widths, so the figures differ and the thesis's values are not pass marks.

<details><summary>Every point of the run</summary>

| I1/I0 | I2/I0 | N0 N1 N2 P0 P1 P2 W (um) | drawable | gain at 0.0822 V | hysteresis typ 1.2 V | N2 off typ | P2 off typ | tp 1.2 V | E 1.2 V | hysteresis slow | N2 off slow | P2 off slow |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.10 | 0.10 | 0.800 0.080 0.080 1.200 0.120 0.120 | not drawable: below 0.15 um: N1 0.08, N2 0.08, P1 0.12, P2 0.12 | 4.28 | 0.1720 | 0.0407 | 0.1158 | 164 ps | 8.9 fJ | 0.1580 | 0.0407 | 0.1073 |
| 0.10 | 0.15 | 0.800 0.080 0.120 1.200 0.120 0.180 | not drawable: below 0.15 um: N1 0.08, N2 0.12, P1 0.12 | 6.28 | 0.2000 | 0.0506 | 0.1347 | 169 ps | 9.77 fJ | 0.1828 | 0.0501 | 0.1209 |
| 0.10 | 0.20 | 0.800 0.080 0.160 1.200 0.120 0.240 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 6.40 | 0.2010 | 0.0577 | 0.1287 | 172 ps | 9.86 fJ | 0.1860 | 0.0599 | 0.1139 |
| 0.10 | 0.25 | 0.800 0.080 0.200 1.200 0.120 0.300 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 6.71 | 0.2110 | 0.0687 | 0.1267 | 175 ps | 10.2 fJ | 0.1968 | 0.0711 | 0.1125 |
| 0.10 | 0.30 | 0.800 0.080 0.240 1.200 0.120 0.360 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 7.18 | 0.2270 | 0.0807 | 0.1307 | 179 ps | 10.9 fJ | 0.2116 | 0.0809 | 0.1165 |
| 0.10 | 0.35 | 0.800 0.080 0.280 1.200 0.120 0.420 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 7.61 | 0.2430 | 0.0898 | 0.1367 | 183 ps | 11.5 fJ | 0.2260 | 0.0895 | 0.1215 |
| 0.10 | 0.40 | 0.800 0.080 0.320 1.200 0.120 0.480 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 7.97 | 0.2580 | 0.0988 | 0.1417 | 188 ps | 12.2 fJ | 0.2392 | 0.0967 | 0.1267 |
| 0.10 | 0.45 | 0.800 0.080 0.360 1.200 0.120 0.540 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 8.22 | 0.2730 | 0.1067 | 0.1487 | 192 ps | 13 fJ | 0.2516 | 0.1031 | 0.1321 |
| 0.10 | 0.50 | 0.800 0.080 0.400 1.200 0.120 0.600 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 8.36 | 0.2860 | 0.1137 | 0.1547 | 196 ps | 13.7 fJ | 0.2626 | 0.1089 | 0.1367 |
| 0.10 | 0.55 | 0.800 0.080 0.440 1.200 0.120 0.660 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 8.38 | 0.2980 | 0.1198 | 0.1597 | 201 ps | 14.4 fJ | 0.2728 | 0.1141 | 0.1413 |
| 0.10 | 0.60 | 0.800 0.080 0.480 1.200 0.120 0.720 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 8.30 | 0.3090 | 0.1258 | 0.1638 | 205 ps | 15.1 fJ | 0.2822 | 0.1188 | 0.1456 |
| 0.10 | 0.65 | 0.800 0.080 0.520 1.200 0.120 0.780 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 8.13 | 0.3190 | 0.1308 | 0.1688 | 209 ps | 15.8 fJ | 0.2908 | 0.1230 | 0.1496 |
| 0.10 | 0.70 | 0.800 0.080 0.560 1.200 0.120 0.840 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 7.88 | 0.3290 | 0.1358 | 0.1738 | 214 ps | 16.6 fJ | 0.2986 | 0.1268 | 0.1532 |
| 0.10 | 0.75 | 0.800 0.080 0.600 1.200 0.120 0.900 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 7.58 | 0.3380 | 0.1408 | 0.1778 | 218 ps | 17.3 fJ | 0.3058 | 0.1304 | 0.1566 |
| 0.10 | 0.80 | 0.800 0.080 0.640 1.200 0.120 0.960 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 7.24 | 0.3460 | 0.1448 | 0.1817 | 222 ps | 18 fJ | 0.3126 | 0.1336 | 0.1600 |
| 0.10 | 0.85 | 0.800 0.080 0.680 1.200 0.120 1.020 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 6.89 | 0.3540 | 0.1488 | 0.1848 | 226 ps | 18.7 fJ | 0.3192 | 0.1366 | 0.1630 |
| 0.10 | 0.90 | 0.800 0.080 0.720 1.200 0.120 1.080 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 6.52 | 0.3610 | 0.1518 | 0.1878 | 230 ps | 19.4 fJ | 0.3252 | 0.1396 | 0.1658 |
| 0.10 | 0.95 | 0.800 0.080 0.760 1.200 0.120 1.140 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 6.17 | 0.3680 | 0.1548 | 0.1918 | 235 ps | 20.1 fJ | 0.3308 | 0.1422 | 0.1684 |
| 0.10 | 1.00 | 0.800 0.080 0.800 1.200 0.120 1.200 | not drawable: below 0.15 um: N1 0.08, P1 0.12 | 5.81 | 0.3740 | 0.1578 | 0.1948 | 239 ps | 20.8 fJ | 0.3362 | 0.1448 | 0.1712 |
| 0.20 | 0.10 | 0.800 0.160 0.080 1.200 0.240 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.42 | 0.1700 | 0.0437 | 0.1107 | 144 ps | 9.11 fJ | 0.1490 | 0.0419 | 0.0975 |
| 0.20 | 0.15 | 0.800 0.160 0.120 1.200 0.240 0.180 | not drawable: below 0.15 um: N2 0.12 | 3.07 | 0.1970 | 0.0537 | 0.1287 | 148 ps | 9.92 fJ | 0.1734 | 0.0505 | 0.1115 |
| 0.20 | 0.20 | 0.800 0.160 0.160 1.200 0.240 0.240 | yes | 3.29 | 0.1970 | 0.0597 | 0.1217 | 150 ps | 10 fJ | 0.1762 | 0.0599 | 0.1041 |
| 0.20 | 0.25 | 0.800 0.160 0.200 1.200 0.240 0.300 | yes | 3.46 | 0.2070 | 0.0717 | 0.1207 | 153 ps | 10.4 fJ | 0.1868 | 0.0707 | 0.1031 |
| 0.20 | 0.30 | 0.800 0.160 0.240 1.200 0.240 0.360 | yes | 3.62 | 0.2230 | 0.0817 | 0.1247 | 157 ps | 10.9 fJ | 0.2010 | 0.0799 | 0.1071 |
| 0.20 | 0.35 | 0.800 0.160 0.280 1.200 0.240 0.420 | yes | 3.75 | 0.2390 | 0.0917 | 0.1307 | 160 ps | 11.5 fJ | 0.2152 | 0.0881 | 0.1123 |
| 0.20 | 0.40 | 0.800 0.160 0.320 1.200 0.240 0.480 | yes | 3.86 | 0.2540 | 0.0998 | 0.1367 | 164 ps | 12.2 fJ | 0.2286 | 0.0951 | 0.1179 |
| 0.20 | 0.45 | 0.800 0.160 0.360 1.200 0.240 0.540 | yes | 3.95 | 0.2680 | 0.1077 | 0.1418 | 168 ps | 12.8 fJ | 0.2406 | 0.1011 | 0.1231 |
| 0.20 | 0.50 | 0.800 0.160 0.400 1.200 0.240 0.600 | yes | 4.02 | 0.2800 | 0.1137 | 0.1478 | 172 ps | 13.5 fJ | 0.2516 | 0.1065 | 0.1281 |
| 0.20 | 0.55 | 0.800 0.160 0.440 1.200 0.240 0.660 | yes | 4.08 | 0.2920 | 0.1188 | 0.1538 | 175 ps | 14.2 fJ | 0.2616 | 0.1113 | 0.1329 |
| 0.20 | 0.60 | 0.800 0.160 0.480 1.200 0.240 0.720 | yes | 4.12 | 0.3030 | 0.1248 | 0.1587 | 179 ps | 14.8 fJ | 0.2706 | 0.1155 | 0.1373 |
| 0.20 | 0.65 | 0.800 0.160 0.520 1.200 0.240 0.780 | yes | 4.14 | 0.3130 | 0.1298 | 0.1637 | 183 ps | 15.5 fJ | 0.2792 | 0.1195 | 0.1415 |
| 0.20 | 0.70 | 0.800 0.160 0.560 1.200 0.240 0.840 | yes | 4.14 | 0.3230 | 0.1348 | 0.1678 | 187 ps | 16.1 fJ | 0.2870 | 0.1232 | 0.1452 |
| 0.20 | 0.75 | 0.800 0.160 0.600 1.200 0.240 0.900 | yes | 4.13 | 0.3310 | 0.1388 | 0.1718 | 191 ps | 16.8 fJ | 0.2942 | 0.1264 | 0.1490 |
| 0.20 | 0.80 | 0.800 0.160 0.640 1.200 0.240 0.960 | yes | 4.11 | 0.3390 | 0.1428 | 0.1758 | 194 ps | 17.5 fJ | 0.3010 | 0.1295 | 0.1522 |
| 0.20 | 0.85 | 0.800 0.160 0.680 1.200 0.240 1.020 | yes | 4.07 | 0.3460 | 0.1458 | 0.1798 | 198 ps | 18.1 fJ | 0.3074 | 0.1324 | 0.1556 |
| 0.20 | 0.90 | 0.800 0.160 0.720 1.200 0.240 1.080 | yes | 4.03 | 0.3540 | 0.1488 | 0.1838 | 202 ps | 18.8 fJ | 0.3134 | 0.1350 | 0.1586 |
| 0.20 | 0.95 | 0.800 0.160 0.760 1.200 0.240 1.140 | yes | 3.97 | 0.3600 | 0.1518 | 0.1868 | 205 ps | 19.4 fJ | 0.3188 | 0.1376 | 0.1614 |
| 0.20 | 1.00 | 0.800 0.160 0.800 1.200 0.240 1.200 | yes | 3.90 | 0.3670 | 0.1548 | 0.1898 | 209 ps | 20.1 fJ | 0.3242 | 0.1398 | 0.1640 |
| 0.30 | 0.10 | 0.800 0.240 0.080 1.200 0.360 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.32 | 0.1620 | 0.0517 | 0.0947 | 132 ps | 9.51 fJ | 0.1418 | 0.0459 | 0.0863 |
| 0.30 | 0.15 | 0.800 0.240 0.120 1.200 0.360 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.89 | 0.1890 | 0.0606 | 0.1137 | 135 ps | 10.3 fJ | 0.1660 | 0.0545 | 0.1001 |
| 0.30 | 0.20 | 0.800 0.240 0.160 1.200 0.360 0.240 | yes | 3.09 | 0.1900 | 0.0677 | 0.1077 | 137 ps | 10.4 fJ | 0.1690 | 0.0639 | 0.0931 |
| 0.30 | 0.25 | 0.800 0.240 0.200 1.200 0.360 0.300 | yes | 3.22 | 0.2010 | 0.0797 | 0.1057 | 140 ps | 10.6 fJ | 0.1796 | 0.0747 | 0.0917 |
| 0.30 | 0.30 | 0.800 0.240 0.240 1.200 0.360 0.360 | yes | 3.34 | 0.2170 | 0.0907 | 0.1107 | 143 ps | 11.2 fJ | 0.1940 | 0.0841 | 0.0957 |
| 0.30 | 0.35 | 0.800 0.240 0.280 1.200 0.360 0.420 | yes | 3.43 | 0.2330 | 0.0997 | 0.1157 | 146 ps | 11.7 fJ | 0.2082 | 0.0919 | 0.1011 |
| 0.30 | 0.40 | 0.800 0.240 0.320 1.200 0.360 0.480 | yes | 3.51 | 0.2480 | 0.1087 | 0.1217 | 149 ps | 12.3 fJ | 0.2212 | 0.0987 | 0.1065 |
| 0.30 | 0.45 | 0.800 0.240 0.360 1.200 0.360 0.540 | yes | 3.56 | 0.2610 | 0.1148 | 0.1277 | 152 ps | 12.9 fJ | 0.2334 | 0.1049 | 0.1119 |
| 0.30 | 0.50 | 0.800 0.240 0.400 1.200 0.360 0.600 | yes | 3.60 | 0.2740 | 0.1218 | 0.1327 | 156 ps | 13.5 fJ | 0.2444 | 0.1101 | 0.1169 |
| 0.30 | 0.55 | 0.800 0.240 0.440 1.200 0.360 0.660 | yes | 3.63 | 0.2860 | 0.1278 | 0.1387 | 159 ps | 14.1 fJ | 0.2544 | 0.1149 | 0.1217 |
| 0.30 | 0.60 | 0.800 0.240 0.480 1.200 0.360 0.720 | yes | 3.65 | 0.2970 | 0.1338 | 0.1437 | 162 ps | 14.7 fJ | 0.2634 | 0.1191 | 0.1259 |
| 0.30 | 0.65 | 0.800 0.240 0.520 1.200 0.360 0.780 | yes | 3.66 | 0.3070 | 0.1387 | 0.1487 | 166 ps | 15.4 fJ | 0.2720 | 0.1231 | 0.1301 |
| 0.30 | 0.70 | 0.800 0.240 0.560 1.200 0.360 0.840 | yes | 3.65 | 0.3160 | 0.1418 | 0.1528 | 169 ps | 16 fJ | 0.2798 | 0.1265 | 0.1341 |
| 0.30 | 0.75 | 0.800 0.240 0.600 1.200 0.360 0.900 | yes | 3.63 | 0.3250 | 0.1468 | 0.1568 | 172 ps | 16.6 fJ | 0.2870 | 0.1298 | 0.1377 |
| 0.30 | 0.80 | 0.800 0.240 0.640 1.200 0.360 0.960 | yes | 3.61 | 0.3330 | 0.1508 | 0.1608 | 175 ps | 17.2 fJ | 0.2938 | 0.1328 | 0.1411 |
| 0.30 | 0.85 | 0.800 0.240 0.680 1.200 0.360 1.020 | yes | 3.57 | 0.3400 | 0.1538 | 0.1648 | 178 ps | 17.8 fJ | 0.3000 | 0.1357 | 0.1443 |
| 0.30 | 0.90 | 0.800 0.240 0.720 1.200 0.360 1.080 | yes | 3.53 | 0.3480 | 0.1578 | 0.1688 | 182 ps | 18.4 fJ | 0.3060 | 0.1382 | 0.1473 |
| 0.30 | 0.95 | 0.800 0.240 0.760 1.200 0.360 1.140 | yes | 3.49 | 0.3540 | 0.1608 | 0.1718 | 185 ps | 19 fJ | 0.3116 | 0.1406 | 0.1502 |
| 0.30 | 1.00 | 0.800 0.240 0.800 1.200 0.360 1.200 | yes | 3.43 | 0.3600 | 0.1638 | 0.1738 | 188 ps | 19.6 fJ | 0.3168 | 0.1430 | 0.1528 |
| 0.40 | 0.10 | 0.800 0.320 0.080 1.200 0.480 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.31 | 0.1590 | 0.0537 | 0.0907 | 121 ps | 9.86 fJ | 0.1376 | 0.0457 | 0.0829 |
| 0.40 | 0.15 | 0.800 0.320 0.120 1.200 0.480 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.82 | 0.1850 | 0.0607 | 0.1097 | 123 ps | 10.6 fJ | 0.1616 | 0.0541 | 0.0967 |
| 0.40 | 0.20 | 0.800 0.320 0.160 1.200 0.480 0.240 | yes | 3.00 | 0.1860 | 0.0687 | 0.1037 | 125 ps | 10.6 fJ | 0.1646 | 0.0635 | 0.0897 |
| 0.40 | 0.25 | 0.800 0.320 0.200 1.200 0.480 0.300 | yes | 3.12 | 0.1970 | 0.0807 | 0.1017 | 127 ps | 10.9 fJ | 0.1750 | 0.0743 | 0.0883 |
| 0.40 | 0.30 | 0.800 0.320 0.240 1.200 0.480 0.360 | yes | 3.23 | 0.2120 | 0.0907 | 0.1057 | 129 ps | 11.3 fJ | 0.1894 | 0.0837 | 0.0923 |
| 0.40 | 0.35 | 0.800 0.320 0.280 1.200 0.480 0.420 | yes | 3.31 | 0.2280 | 0.1007 | 0.1107 | 132 ps | 11.8 fJ | 0.2034 | 0.0915 | 0.0975 |
| 0.40 | 0.40 | 0.800 0.320 0.320 1.200 0.480 0.480 | yes | 3.37 | 0.2430 | 0.1097 | 0.1167 | 135 ps | 12.3 fJ | 0.2166 | 0.0983 | 0.1031 |
| 0.40 | 0.45 | 0.800 0.320 0.360 1.200 0.480 0.540 | yes | 3.42 | 0.2580 | 0.1168 | 0.1237 | 138 ps | 12.9 fJ | 0.2286 | 0.1043 | 0.1083 |
| 0.40 | 0.50 | 0.800 0.320 0.400 1.200 0.480 0.600 | yes | 3.46 | 0.2700 | 0.1228 | 0.1287 | 140 ps | 13.4 fJ | 0.2396 | 0.1097 | 0.1133 |
| 0.40 | 0.55 | 0.800 0.320 0.440 1.200 0.480 0.660 | yes | 3.48 | 0.2810 | 0.1288 | 0.1337 | 143 ps | 14 fJ | 0.2496 | 0.1145 | 0.1181 |
| 0.40 | 0.60 | 0.800 0.320 0.480 1.200 0.480 0.720 | yes | 3.50 | 0.2920 | 0.1348 | 0.1387 | 146 ps | 14.5 fJ | 0.2586 | 0.1187 | 0.1225 |
| 0.40 | 0.65 | 0.800 0.320 0.520 1.200 0.480 0.780 | yes | 3.50 | 0.3020 | 0.1397 | 0.1437 | 149 ps | 15.1 fJ | 0.2670 | 0.1225 | 0.1265 |
| 0.40 | 0.70 | 0.800 0.320 0.560 1.200 0.480 0.840 | yes | 3.49 | 0.3120 | 0.1438 | 0.1487 | 152 ps | 15.6 fJ | 0.2748 | 0.1261 | 0.1303 |
| 0.40 | 0.75 | 0.800 0.320 0.600 1.200 0.480 0.900 | yes | 3.48 | 0.3200 | 0.1478 | 0.1518 | 155 ps | 16.1 fJ | 0.2820 | 0.1294 | 0.1341 |
| 0.40 | 0.80 | 0.800 0.320 0.640 1.200 0.480 0.960 | yes | 3.46 | 0.3280 | 0.1518 | 0.1558 | 157 ps | 16.7 fJ | 0.2886 | 0.1322 | 0.1373 |
| 0.40 | 0.85 | 0.800 0.320 0.680 1.200 0.480 1.020 | yes | 3.43 | 0.3360 | 0.1558 | 0.1598 | 160 ps | 17.2 fJ | 0.2950 | 0.1352 | 0.1405 |
| 0.40 | 0.90 | 0.800 0.320 0.720 1.200 0.480 1.080 | yes | 3.39 | 0.3430 | 0.1588 | 0.1638 | 163 ps | 17.7 fJ | 0.3008 | 0.1376 | 0.1435 |
| 0.40 | 0.95 | 0.800 0.320 0.760 1.200 0.480 1.140 | yes | 3.35 | 0.3490 | 0.1618 | 0.1668 | 166 ps | 18.3 fJ | 0.3064 | 0.1400 | 0.1464 |
| 0.40 | 1.00 | 0.800 0.320 0.800 1.200 0.480 1.200 | yes | 3.30 | 0.3560 | 0.1648 | 0.1708 | 168 ps | 18.8 fJ | 0.3118 | 0.1424 | 0.1493 |
| 0.50 | 0.10 | 0.800 0.400 0.080 1.200 0.600 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.31 | 0.1560 | 0.0536 | 0.0887 | 114 ps | 10.3 fJ | 0.1344 | 0.0449 | 0.0815 |
| 0.50 | 0.15 | 0.800 0.400 0.120 1.200 0.600 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.78 | 0.1820 | 0.0617 | 0.1067 | 116 ps | 10.9 fJ | 0.1582 | 0.0531 | 0.0949 |
| 0.50 | 0.20 | 0.800 0.400 0.160 1.200 0.600 0.240 | yes | 2.94 | 0.1830 | 0.0687 | 0.1007 | 118 ps | 11 fJ | 0.1610 | 0.0625 | 0.0879 |
| 0.50 | 0.25 | 0.800 0.400 0.200 1.200 0.600 0.300 | yes | 3.06 | 0.1940 | 0.0807 | 0.0997 | 119 ps | 11.2 fJ | 0.1714 | 0.0733 | 0.0867 |
| 0.50 | 0.30 | 0.800 0.400 0.240 1.200 0.600 0.360 | yes | 3.15 | 0.2090 | 0.0907 | 0.1037 | 121 ps | 11.6 fJ | 0.1858 | 0.0827 | 0.0907 |
| 0.50 | 0.35 | 0.800 0.400 0.280 1.200 0.600 0.420 | yes | 3.23 | 0.2250 | 0.1007 | 0.1097 | 124 ps | 12.1 fJ | 0.1998 | 0.0905 | 0.0959 |
| 0.50 | 0.40 | 0.800 0.400 0.320 1.200 0.600 0.480 | yes | 3.29 | 0.2400 | 0.1088 | 0.1147 | 126 ps | 12.6 fJ | 0.2128 | 0.0973 | 0.1013 |
| 0.50 | 0.45 | 0.800 0.400 0.360 1.200 0.600 0.540 | yes | 3.33 | 0.2540 | 0.1167 | 0.1207 | 128 ps | 13 fJ | 0.2248 | 0.1035 | 0.1067 |
| 0.50 | 0.50 | 0.800 0.400 0.400 1.200 0.600 0.600 | yes | 3.37 | 0.2660 | 0.1227 | 0.1267 | 131 ps | 13.6 fJ | 0.2358 | 0.1087 | 0.1115 |
| 0.50 | 0.55 | 0.800 0.400 0.440 1.200 0.600 0.660 | yes | 3.39 | 0.2790 | 0.1297 | 0.1327 | 133 ps | 14.1 fJ | 0.2456 | 0.1133 | 0.1163 |
| 0.50 | 0.60 | 0.800 0.400 0.480 1.200 0.600 0.720 | yes | 3.40 | 0.2890 | 0.1338 | 0.1368 | 136 ps | 14.6 fJ | 0.2548 | 0.1177 | 0.1207 |
| 0.50 | 0.65 | 0.800 0.400 0.520 1.200 0.600 0.780 | yes | 3.40 | 0.2990 | 0.1388 | 0.1418 | 138 ps | 15.1 fJ | 0.2632 | 0.1215 | 0.1247 |
| 0.50 | 0.70 | 0.800 0.400 0.560 1.200 0.600 0.840 | yes | 3.40 | 0.3080 | 0.1438 | 0.1458 | 141 ps | 15.6 fJ | 0.2708 | 0.1250 | 0.1287 |
| 0.50 | 0.75 | 0.800 0.400 0.600 1.200 0.600 0.900 | yes | 3.39 | 0.3170 | 0.1478 | 0.1507 | 143 ps | 16.1 fJ | 0.2780 | 0.1283 | 0.1323 |
| 0.50 | 0.80 | 0.800 0.400 0.640 1.200 0.600 0.960 | yes | 3.37 | 0.3250 | 0.1518 | 0.1547 | 146 ps | 16.5 fJ | 0.2848 | 0.1314 | 0.1355 |
| 0.50 | 0.85 | 0.800 0.400 0.680 1.200 0.600 1.020 | yes | 3.34 | 0.3330 | 0.1558 | 0.1587 | 148 ps | 17 fJ | 0.2910 | 0.1340 | 0.1387 |
| 0.50 | 0.90 | 0.800 0.400 0.720 1.200 0.600 1.080 | yes | 3.30 | 0.3390 | 0.1588 | 0.1608 | 151 ps | 17.5 fJ | 0.2970 | 0.1368 | 0.1419 |
| 0.50 | 0.95 | 0.800 0.400 0.760 1.200 0.600 1.140 | yes | 3.26 | 0.3460 | 0.1618 | 0.1648 | 153 ps | 18 fJ | 0.3026 | 0.1392 | 0.1447 |
| 0.50 | 1.00 | 0.800 0.400 0.800 1.200 0.600 1.200 | yes | 3.22 | 0.3520 | 0.1638 | 0.1678 | 156 ps | 18.5 fJ | 0.3078 | 0.1416 | 0.1473 |
| 0.60 | 0.10 | 0.800 0.480 0.080 1.200 0.720 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.31 | 0.1540 | 0.0527 | 0.0887 | 110 ps | 10.8 fJ | 0.1320 | 0.0441 | 0.0805 |
| 0.60 | 0.15 | 0.800 0.480 0.120 1.200 0.720 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.74 | 0.1790 | 0.0597 | 0.1067 | 113 ps | 11.4 fJ | 0.1554 | 0.0521 | 0.0941 |
| 0.60 | 0.20 | 0.800 0.480 0.160 1.200 0.720 0.240 | yes | 2.90 | 0.1800 | 0.0677 | 0.1007 | 114 ps | 11.5 fJ | 0.1580 | 0.0615 | 0.0867 |
| 0.60 | 0.25 | 0.800 0.480 0.200 1.200 0.720 0.300 | yes | 3.00 | 0.1910 | 0.0797 | 0.0987 | 115 ps | 11.7 fJ | 0.1686 | 0.0723 | 0.0857 |
| 0.60 | 0.30 | 0.800 0.480 0.240 1.200 0.720 0.360 | yes | 3.09 | 0.2060 | 0.0907 | 0.1017 | 117 ps | 12.1 fJ | 0.1826 | 0.0815 | 0.0895 |
| 0.60 | 0.35 | 0.800 0.480 0.280 1.200 0.720 0.420 | yes | 3.16 | 0.2220 | 0.0997 | 0.1077 | 119 ps | 12.5 fJ | 0.1968 | 0.0897 | 0.0947 |
| 0.60 | 0.40 | 0.800 0.480 0.320 1.200 0.720 0.480 | yes | 3.22 | 0.2370 | 0.1087 | 0.1137 | 121 ps | 12.9 fJ | 0.2098 | 0.0965 | 0.1001 |
| 0.60 | 0.45 | 0.800 0.480 0.360 1.200 0.720 0.540 | yes | 3.26 | 0.2510 | 0.1157 | 0.1207 | 123 ps | 13.4 fJ | 0.2216 | 0.1023 | 0.1053 |
| 0.60 | 0.50 | 0.800 0.480 0.400 1.200 0.720 0.600 | yes | 3.29 | 0.2630 | 0.1218 | 0.1247 | 125 ps | 13.9 fJ | 0.2326 | 0.1077 | 0.1105 |
| 0.60 | 0.55 | 0.800 0.480 0.440 1.200 0.720 0.660 | yes | 3.31 | 0.2750 | 0.1278 | 0.1307 | 128 ps | 14.3 fJ | 0.2426 | 0.1125 | 0.1153 |
| 0.60 | 0.60 | 0.800 0.480 0.480 1.200 0.720 0.720 | yes | 3.32 | 0.2860 | 0.1338 | 0.1357 | 130 ps | 14.8 fJ | 0.2516 | 0.1167 | 0.1195 |
| 0.60 | 0.65 | 0.800 0.480 0.520 1.200 0.720 0.780 | yes | 3.33 | 0.2960 | 0.1388 | 0.1407 | 132 ps | 15.3 fJ | 0.2600 | 0.1205 | 0.1237 |
| 0.60 | 0.70 | 0.800 0.480 0.560 1.200 0.720 0.840 | yes | 3.32 | 0.3050 | 0.1428 | 0.1457 | 134 ps | 15.8 fJ | 0.2678 | 0.1241 | 0.1275 |
| 0.60 | 0.75 | 0.800 0.480 0.600 1.200 0.720 0.900 | yes | 3.31 | 0.3140 | 0.1477 | 0.1488 | 137 ps | 16.2 fJ | 0.2750 | 0.1275 | 0.1311 |
| 0.60 | 0.80 | 0.800 0.480 0.640 1.200 0.720 0.960 | yes | 3.29 | 0.3220 | 0.1517 | 0.1528 | 139 ps | 16.7 fJ | 0.2816 | 0.1303 | 0.1345 |
| 0.60 | 0.85 | 0.800 0.480 0.680 1.200 0.720 1.020 | yes | 3.26 | 0.3290 | 0.1538 | 0.1568 | 141 ps | 17.1 fJ | 0.2878 | 0.1332 | 0.1375 |
| 0.60 | 0.90 | 0.800 0.480 0.720 1.200 0.720 1.080 | yes | 3.23 | 0.3370 | 0.1578 | 0.1608 | 143 ps | 17.6 fJ | 0.2936 | 0.1358 | 0.1407 |
| 0.60 | 0.95 | 0.800 0.480 0.760 1.200 0.720 1.140 | yes | 3.20 | 0.3430 | 0.1608 | 0.1638 | 146 ps | 18 fJ | 0.2992 | 0.1382 | 0.1435 |
| 0.60 | 1.00 | 0.800 0.480 0.800 1.200 0.720 1.200 | yes | 3.15 | 0.3490 | 0.1638 | 0.1668 | 148 ps | 18.5 fJ | 0.3044 | 0.1406 | 0.1461 |
| 0.70 | 0.10 | 0.800 0.560 0.080 1.200 0.840 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.31 | 0.1530 | 0.0527 | 0.0887 | 108 ps | 11.4 fJ | 0.1296 | 0.0433 | 0.0795 |
| 0.70 | 0.15 | 0.800 0.560 0.120 1.200 0.840 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.71 | 0.1780 | 0.0597 | 0.1067 | 111 ps | 12 fJ | 0.1530 | 0.0513 | 0.0931 |
| 0.70 | 0.20 | 0.800 0.560 0.160 1.200 0.840 0.240 | yes | 2.85 | 0.1790 | 0.0677 | 0.0997 | 111 ps | 12 fJ | 0.1556 | 0.0607 | 0.0859 |
| 0.70 | 0.25 | 0.800 0.560 0.200 1.200 0.840 0.300 | yes | 2.95 | 0.1890 | 0.0787 | 0.0977 | 113 ps | 12.2 fJ | 0.1660 | 0.0713 | 0.0847 |
| 0.70 | 0.30 | 0.800 0.560 0.240 1.200 0.840 0.360 | yes | 3.04 | 0.2040 | 0.0897 | 0.1017 | 114 ps | 12.6 fJ | 0.1800 | 0.0807 | 0.0885 |
| 0.70 | 0.35 | 0.800 0.560 0.280 1.200 0.840 0.420 | yes | 3.10 | 0.2200 | 0.0987 | 0.1077 | 116 ps | 13 fJ | 0.1940 | 0.0885 | 0.0939 |
| 0.70 | 0.40 | 0.800 0.560 0.320 1.200 0.840 0.480 | yes | 3.15 | 0.2350 | 0.1077 | 0.1137 | 118 ps | 13.4 fJ | 0.2072 | 0.0957 | 0.0993 |
| 0.70 | 0.45 | 0.800 0.560 0.360 1.200 0.840 0.540 | yes | 3.19 | 0.2480 | 0.1147 | 0.1187 | 120 ps | 13.9 fJ | 0.2190 | 0.1015 | 0.1045 |
| 0.70 | 0.50 | 0.800 0.560 0.400 1.200 0.840 0.600 | yes | 3.22 | 0.2610 | 0.1217 | 0.1247 | 122 ps | 14.3 fJ | 0.2298 | 0.1069 | 0.1095 |
| 0.70 | 0.55 | 0.800 0.560 0.440 1.200 0.840 0.660 | yes | 3.24 | 0.2730 | 0.1277 | 0.1307 | 124 ps | 14.7 fJ | 0.2396 | 0.1115 | 0.1143 |
| 0.70 | 0.60 | 0.800 0.560 0.480 1.200 0.840 0.720 | yes | 3.25 | 0.2840 | 0.1328 | 0.1357 | 126 ps | 15.2 fJ | 0.2488 | 0.1159 | 0.1185 |
| 0.70 | 0.65 | 0.800 0.560 0.520 1.200 0.840 0.780 | yes | 3.26 | 0.2940 | 0.1378 | 0.1407 | 129 ps | 15.7 fJ | 0.2572 | 0.1197 | 0.1227 |
| 0.70 | 0.70 | 0.800 0.560 0.560 1.200 0.840 0.840 | yes | 3.25 | 0.3020 | 0.1418 | 0.1438 | 131 ps | 16.1 fJ | 0.2648 | 0.1233 | 0.1265 |
| 0.70 | 0.75 | 0.800 0.560 0.600 1.200 0.840 0.900 | yes | 3.24 | 0.3120 | 0.1468 | 0.1488 | 133 ps | 16.6 fJ | 0.2720 | 0.1265 | 0.1301 |
| 0.70 | 0.80 | 0.800 0.560 0.640 1.200 0.840 0.960 | yes | 3.22 | 0.3200 | 0.1508 | 0.1528 | 135 ps | 17 fJ | 0.2788 | 0.1296 | 0.1335 |
| 0.70 | 0.85 | 0.800 0.560 0.680 1.200 0.840 1.020 | yes | 3.20 | 0.3260 | 0.1538 | 0.1558 | 137 ps | 17.4 fJ | 0.2848 | 0.1323 | 0.1367 |
| 0.70 | 0.90 | 0.800 0.560 0.720 1.200 0.840 1.080 | yes | 3.17 | 0.3340 | 0.1578 | 0.1598 | 139 ps | 17.9 fJ | 0.2908 | 0.1350 | 0.1397 |
| 0.70 | 0.95 | 0.800 0.560 0.760 1.200 0.840 1.140 | yes | 3.13 | 0.3410 | 0.1608 | 0.1638 | 141 ps | 18.3 fJ | 0.2964 | 0.1376 | 0.1425 |
| 0.70 | 1.00 | 0.800 0.560 0.800 1.200 0.840 1.200 | yes | 3.09 | 0.3470 | 0.1637 | 0.1667 | 143 ps | 18.7 fJ | 0.3016 | 0.1398 | 0.1453 |
| 0.80 | 0.10 | 0.800 0.640 0.080 1.200 0.960 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.31 | 0.1510 | 0.0517 | 0.0877 | 108 ps | 12 fJ | 0.1276 | 0.0427 | 0.0787 |
| 0.80 | 0.15 | 0.800 0.640 0.120 1.200 0.960 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.68 | 0.1760 | 0.0587 | 0.1057 | 110 ps | 12.5 fJ | 0.1508 | 0.0505 | 0.0923 |
| 0.80 | 0.20 | 0.800 0.640 0.160 1.200 0.960 0.240 | yes | 2.81 | 0.1760 | 0.0667 | 0.0987 | 111 ps | 12.6 fJ | 0.1534 | 0.0599 | 0.0851 |
| 0.80 | 0.25 | 0.800 0.640 0.200 1.200 0.960 0.300 | yes | 2.91 | 0.1860 | 0.0777 | 0.0967 | 112 ps | 12.8 fJ | 0.1636 | 0.0707 | 0.0837 |
| 0.80 | 0.30 | 0.800 0.640 0.240 1.200 0.960 0.360 | yes | 2.99 | 0.2010 | 0.0887 | 0.1007 | 113 ps | 13.1 fJ | 0.1778 | 0.0799 | 0.0877 |
| 0.80 | 0.35 | 0.800 0.640 0.280 1.200 0.960 0.420 | yes | 3.05 | 0.2170 | 0.0987 | 0.1067 | 115 ps | 13.5 fJ | 0.1918 | 0.0879 | 0.0931 |
| 0.80 | 0.40 | 0.800 0.640 0.320 1.200 0.960 0.480 | yes | 3.10 | 0.2320 | 0.1067 | 0.1117 | 117 ps | 13.9 fJ | 0.2046 | 0.0949 | 0.0983 |
| 0.80 | 0.45 | 0.800 0.640 0.360 1.200 0.960 0.540 | yes | 3.13 | 0.2460 | 0.1137 | 0.1187 | 119 ps | 14.4 fJ | 0.2164 | 0.1007 | 0.1037 |
| 0.80 | 0.50 | 0.800 0.640 0.400 1.200 0.960 0.600 | yes | 3.16 | 0.2590 | 0.1207 | 0.1247 | 121 ps | 14.8 fJ | 0.2272 | 0.1061 | 0.1085 |
| 0.80 | 0.55 | 0.800 0.640 0.440 1.200 0.960 0.660 | yes | 3.18 | 0.2700 | 0.1267 | 0.1297 | 123 ps | 15.2 fJ | 0.2372 | 0.1109 | 0.1133 |
| 0.80 | 0.60 | 0.800 0.640 0.480 1.200 0.960 0.720 | yes | 3.19 | 0.2810 | 0.1327 | 0.1347 | 125 ps | 15.7 fJ | 0.2462 | 0.1153 | 0.1177 |
| 0.80 | 0.65 | 0.800 0.640 0.520 1.200 0.960 0.780 | yes | 3.19 | 0.2910 | 0.1368 | 0.1388 | 127 ps | 16.1 fJ | 0.2546 | 0.1191 | 0.1219 |
| 0.80 | 0.70 | 0.800 0.640 0.560 1.200 0.960 0.840 | yes | 3.18 | 0.3010 | 0.1418 | 0.1438 | 129 ps | 16.6 fJ | 0.2622 | 0.1225 | 0.1257 |
| 0.80 | 0.75 | 0.800 0.640 0.600 1.200 0.960 0.900 | yes | 3.17 | 0.3090 | 0.1458 | 0.1478 | 131 ps | 17 fJ | 0.2694 | 0.1258 | 0.1293 |
| 0.80 | 0.80 | 0.800 0.640 0.640 1.200 0.960 0.960 | yes | 3.15 | 0.3170 | 0.1498 | 0.1518 | 133 ps | 17.4 fJ | 0.2762 | 0.1289 | 0.1327 |
| 0.80 | 0.85 | 0.800 0.640 0.680 1.200 0.960 1.020 | yes | 3.13 | 0.3250 | 0.1538 | 0.1558 | 135 ps | 17.9 fJ | 0.2824 | 0.1318 | 0.1357 |
| 0.80 | 0.90 | 0.800 0.640 0.720 1.200 0.960 1.080 | yes | 3.10 | 0.3320 | 0.1568 | 0.1597 | 137 ps | 18.3 fJ | 0.2882 | 0.1344 | 0.1389 |
| 0.80 | 0.95 | 0.800 0.640 0.760 1.200 0.960 1.140 | yes | 3.07 | 0.3380 | 0.1598 | 0.1627 | 139 ps | 18.7 fJ | 0.2938 | 0.1368 | 0.1417 |
| 0.80 | 1.00 | 0.800 0.640 0.800 1.200 0.960 1.200 | yes | 3.03 | 0.3440 | 0.1628 | 0.1657 | 141 ps | 19.1 fJ | 0.2990 | 0.1392 | 0.1443 |
| 0.90 | 0.10 | 0.800 0.720 0.080 1.200 1.080 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.30 | 0.1500 | 0.0517 | 0.0877 | 108 ps | 12.6 fJ | 0.1258 | 0.0421 | 0.0779 |
| 0.90 | 0.15 | 0.800 0.720 0.120 1.200 1.080 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.65 | 0.1730 | 0.0577 | 0.1047 | 110 ps | 13.2 fJ | 0.1490 | 0.0501 | 0.0917 |
| 0.90 | 0.20 | 0.800 0.720 0.160 1.200 1.080 0.240 | yes | 2.78 | 0.1740 | 0.0657 | 0.0987 | 111 ps | 13.2 fJ | 0.1514 | 0.0593 | 0.0843 |
| 0.90 | 0.25 | 0.800 0.720 0.200 1.200 1.080 0.300 | yes | 2.87 | 0.1840 | 0.0767 | 0.0967 | 112 ps | 13.4 fJ | 0.1616 | 0.0701 | 0.0829 |
| 0.90 | 0.30 | 0.800 0.720 0.240 1.200 1.080 0.360 | yes | 2.94 | 0.1990 | 0.0877 | 0.1007 | 113 ps | 13.7 fJ | 0.1756 | 0.0793 | 0.0869 |
| 0.90 | 0.35 | 0.800 0.720 0.280 1.200 1.080 0.420 | yes | 3.00 | 0.2150 | 0.0977 | 0.1057 | 115 ps | 14.1 fJ | 0.1896 | 0.0875 | 0.0921 |
| 0.90 | 0.40 | 0.800 0.720 0.320 1.200 1.080 0.480 | yes | 3.04 | 0.2300 | 0.1057 | 0.1117 | 116 ps | 14.5 fJ | 0.2024 | 0.0943 | 0.0975 |
| 0.90 | 0.45 | 0.800 0.720 0.360 1.200 1.080 0.540 | yes | 3.07 | 0.2440 | 0.1137 | 0.1177 | 118 ps | 14.9 fJ | 0.2142 | 0.1003 | 0.1027 |
| 0.90 | 0.50 | 0.800 0.720 0.400 1.200 1.080 0.600 | yes | 3.10 | 0.2570 | 0.1207 | 0.1237 | 120 ps | 15.4 fJ | 0.2250 | 0.1057 | 0.1077 |
| 0.90 | 0.55 | 0.800 0.720 0.440 1.200 1.080 0.660 | yes | 3.11 | 0.2690 | 0.1267 | 0.1297 | 122 ps | 15.8 fJ | 0.2348 | 0.1103 | 0.1125 |
| 0.90 | 0.60 | 0.800 0.720 0.480 1.200 1.080 0.720 | yes | 3.12 | 0.2790 | 0.1317 | 0.1338 | 124 ps | 16.2 fJ | 0.2438 | 0.1145 | 0.1169 |
| 0.90 | 0.65 | 0.800 0.720 0.520 1.200 1.080 0.780 | yes | 3.12 | 0.2890 | 0.1358 | 0.1387 | 126 ps | 16.7 fJ | 0.2524 | 0.1185 | 0.1211 |
| 0.90 | 0.70 | 0.800 0.720 0.560 1.200 1.080 0.840 | yes | 3.12 | 0.2980 | 0.1408 | 0.1427 | 128 ps | 17.1 fJ | 0.2600 | 0.1221 | 0.1249 |
| 0.90 | 0.75 | 0.800 0.720 0.600 1.200 1.080 0.900 | yes | 3.11 | 0.3070 | 0.1448 | 0.1477 | 130 ps | 17.5 fJ | 0.2670 | 0.1253 | 0.1285 |
| 0.90 | 0.80 | 0.800 0.720 0.640 1.200 1.080 0.960 | yes | 3.09 | 0.3150 | 0.1488 | 0.1517 | 132 ps | 18 fJ | 0.2736 | 0.1283 | 0.1317 |
| 0.90 | 0.85 | 0.800 0.720 0.680 1.200 1.080 1.020 | yes | 3.07 | 0.3230 | 0.1528 | 0.1557 | 134 ps | 18.4 fJ | 0.2800 | 0.1312 | 0.1351 |
| 0.90 | 0.90 | 0.800 0.720 0.720 1.200 1.080 1.080 | yes | 3.04 | 0.3290 | 0.1558 | 0.1587 | 136 ps | 18.8 fJ | 0.2858 | 0.1339 | 0.1381 |
| 0.90 | 0.95 | 0.800 0.720 0.760 1.200 1.080 1.140 | yes | 3.01 | 0.3360 | 0.1588 | 0.1627 | 137 ps | 19.2 fJ | 0.2912 | 0.1362 | 0.1407 |
| 0.90 | 1.00 | 0.800 0.720 0.800 1.200 1.080 1.200 | yes | 2.98 | 0.3420 | 0.1618 | 0.1648 | 139 ps | 19.6 fJ | 0.2964 | 0.1386 | 0.1435 |
| 1.00 | 0.10 | 0.800 0.800 0.080 1.200 1.200 0.120 | not drawable: below 0.15 um: N2 0.08, P2 0.12 | 2.30 | 0.1490 | 0.0517 | 0.0877 | 109 ps | 13.2 fJ | 0.1242 | 0.0415 | 0.0773 |
| 1.00 | 0.15 | 0.800 0.800 0.120 1.200 1.200 0.180 | not drawable: below 0.15 um: N2 0.12 | 2.63 | 0.1720 | 0.0577 | 0.1047 | 110 ps | 13.8 fJ | 0.1472 | 0.0495 | 0.0909 |
| 1.00 | 0.20 | 0.800 0.800 0.160 1.200 1.200 0.240 | yes | 2.74 | 0.1730 | 0.0657 | 0.0977 | 111 ps | 13.8 fJ | 0.1494 | 0.0587 | 0.0835 |
| 1.00 | 0.25 | 0.800 0.800 0.200 1.200 1.200 0.300 | yes | 2.83 | 0.1830 | 0.0767 | 0.0957 | 112 ps | 14 fJ | 0.1596 | 0.0695 | 0.0821 |
| 1.00 | 0.30 | 0.800 0.800 0.240 1.200 1.200 0.360 | yes | 2.90 | 0.1980 | 0.0877 | 0.0997 | 114 ps | 14.4 fJ | 0.1736 | 0.0789 | 0.0861 |
| 1.00 | 0.35 | 0.800 0.800 0.280 1.200 1.200 0.420 | yes | 2.95 | 0.2140 | 0.0977 | 0.1057 | 115 ps | 14.7 fJ | 0.1876 | 0.0869 | 0.0913 |
| 1.00 | 0.40 | 0.800 0.800 0.320 1.200 1.200 0.480 | yes | 2.99 | 0.2280 | 0.1048 | 0.1117 | 117 ps | 15.1 fJ | 0.2002 | 0.0935 | 0.0967 |
| 1.00 | 0.45 | 0.800 0.800 0.360 1.200 1.200 0.540 | yes | 3.02 | 0.2420 | 0.1127 | 0.1177 | 119 ps | 15.6 fJ | 0.2122 | 0.0997 | 0.1019 |
| 1.00 | 0.50 | 0.800 0.800 0.400 1.200 1.200 0.600 | yes | 3.04 | 0.2550 | 0.1197 | 0.1227 | 121 ps | 16 fJ | 0.2228 | 0.1049 | 0.1069 |
| 1.00 | 0.55 | 0.800 0.800 0.440 1.200 1.200 0.660 | yes | 3.06 | 0.2660 | 0.1257 | 0.1277 | 122 ps | 16.4 fJ | 0.2328 | 0.1097 | 0.1117 |
| 1.00 | 0.60 | 0.800 0.800 0.480 1.200 1.200 0.720 | yes | 3.06 | 0.2780 | 0.1317 | 0.1337 | 124 ps | 16.8 fJ | 0.2418 | 0.1141 | 0.1161 |
| 1.00 | 0.65 | 0.800 0.800 0.520 1.200 1.200 0.780 | yes | 3.07 | 0.2880 | 0.1367 | 0.1387 | 126 ps | 17.3 fJ | 0.2500 | 0.1179 | 0.1201 |
| 1.00 | 0.70 | 0.800 0.800 0.560 1.200 1.200 0.840 | yes | 3.06 | 0.2960 | 0.1407 | 0.1427 | 128 ps | 17.7 fJ | 0.2578 | 0.1215 | 0.1239 |
| 1.00 | 0.75 | 0.800 0.800 0.600 1.200 1.200 0.900 | yes | 3.05 | 0.3050 | 0.1448 | 0.1467 | 130 ps | 18.1 fJ | 0.2650 | 0.1249 | 0.1277 |
| 1.00 | 0.80 | 0.800 0.800 0.640 1.200 1.200 0.960 | yes | 3.03 | 0.3130 | 0.1478 | 0.1517 | 132 ps | 18.5 fJ | 0.2714 | 0.1278 | 0.1309 |
| 1.00 | 0.85 | 0.800 0.800 0.680 1.200 1.200 1.020 | yes | 3.01 | 0.3200 | 0.1518 | 0.1538 | 134 ps | 18.9 fJ | 0.2778 | 0.1307 | 0.1341 |
| 1.00 | 0.90 | 0.800 0.800 0.720 1.200 1.200 1.080 | yes | 2.98 | 0.3280 | 0.1558 | 0.1578 | 135 ps | 19.4 fJ | 0.2836 | 0.1333 | 0.1371 |
| 1.00 | 0.95 | 0.800 0.800 0.760 1.200 1.200 1.140 | yes | 2.95 | 0.3340 | 0.1588 | 0.1608 | 137 ps | 19.8 fJ | 0.2890 | 0.1358 | 0.1401 |
| 1.00 | 1.00 | 0.800 0.800 0.800 1.200 1.200 1.200 | yes | 2.92 | 0.3410 | 0.1618 | 0.1648 | 139 ps | 20.1 fJ | 0.2942 | 0.1382 | 0.1427 |
| 0.50 (L 0.15) | 0.50 | 0.925 0.460 0.460 1.385 0.690 0.690 | not drawable: over the row (0.80 um n, 1.24 um p): N0 0.925, P0 1.385 | 3.95 | 0.2600 | 0.1127 | 0.1318 | 154 ps | 16.7 fJ | 0.2288 | 0.0997 | 0.1135 |
| 0.50 (L 0.18) | 0.50 | 1.110 0.555 0.555 1.660 0.830 0.830 | not drawable: over the row (0.80 um n, 1.24 um p): N0 1.11, P0 1.66 | 4.63 | 0.2530 | 0.0988 | 0.1378 | 190 ps | 22.4 fJ | 0.2212 | 0.0887 | 0.1166 |
| 0.50 (L 0.22) | 0.50 | 1.355 0.675 0.675 2.030 1.015 1.015 | not drawable: over the row (0.80 um n, 1.24 um p): N0 1.355, P0 2.03 | 5.26 | 0.2460 | 0.0877 | 0.1428 | 246 ps | 31.2 fJ | 0.2136 | 0.0785 | 0.1188 |
| 0.50 (L 0.26) | 0.50 | 1.600 0.800 0.800 2.400 1.200 1.200 | not drawable: over the row (0.80 um n, 1.24 um p): N0 1.6, P0 2.4 | 5.64 | 0.2410 | 0.0788 | 0.1468 | 310 ps | 41.9 fJ | 0.2086 | 0.0717 | 0.1206 |
| 0.50 (L 0.3) | 0.50 | 1.845 0.925 0.925 2.770 1.385 1.385 | not drawable: over the row (0.80 um n, 1.24 um p): N0 1.845, N1 0.925, N2 0.925, P0 2.77, P1 1.385, P2 1.385 | 5.87 | 0.2380 | 0.0738 | 0.1488 | 382 ps | 54.4 fJ | 0.2050 | 0.0669 | 0.1216 |
| 0.50 (L 0.36) | 0.50 | 2.215 1.110 1.110 3.325 1.660 1.660 | not drawable: over the row (0.80 um n, 1.24 um p): N0 2.215, N1 1.11, N2 1.11, P0 3.325, P1 1.66, P2 1.66 | 6.10 | 0.2340 | 0.0687 | 0.1508 | 505 ps | 76.2 fJ | 0.2006 | 0.0619 | 0.1224 |
| 0.50 (L 0.42) | 0.50 | 2.585 1.290 1.290 3.875 1.940 1.940 | not drawable: over the row (0.80 um n, 1.24 um p): N0 2.585, N1 1.29, N2 1.29, P0 3.875, P1 1.94, P2 1.94 | 6.25 | 0.2319 | 0.0648 | 0.1519 | 646 ps | 101 fJ | 0.1974 | 0.0587 | 0.1226 |
| 0.50 (L 0.5) | 0.50 | 3.075 1.540 1.540 4.615 2.310 2.310 | not drawable: over the row (0.80 um n, 1.24 um p): N0 3.075, N1 1.54, N2 1.54, P0 4.615, P1 2.31, P2 2.31 | 6.36 | 0.2299 | 0.0608 | 0.1539 | 862 ps | 141 fJ | 0.1950 | 0.0555 | 0.1238 |
| 0.50 (L 0.6) | 0.50 | 3.690 1.845 1.845 5.540 2.770 2.770 | not drawable: over the row (0.80 um n, 1.24 um p): N0 3.69, N1 1.845, N2 1.845, P0 5.54, P1 2.77, P2 2.77 | 6.44 | 0.2269 | 0.0578 | 0.1549 | 1.18 ns | 202 fJ | 0.1924 | 0.0527 | 0.1242 |
| 0.50 (L 0.75) | 0.50 | 4.615 2.310 2.310 6.925 3.460 3.460 | not drawable: over the row (0.80 um n, 1.24 um p): N0 4.615, N1 2.31, N2 2.31, P0 6.925, P1 3.46, P2 3.46 | 3.29 | 0.2249 | 0.0548 | 0.1559 | 1.74 ns | 313 fJ | 0.1900 | 0.0497 | 0.1250 |
| 0.50 (L 1) | 0.50 | 6.155 3.075 3.075 9.230 4.615 4.615 | not drawable: over the row (0.80 um n, 1.24 um p): N0 6.155, N1 3.075, N2 3.075, P0 9.23, P1 4.615, P2 4.615 | 1.47 | 0.2239 | 0.0518 | 0.1589 | 2.95 ns | 549 fJ | 0.1872 | 0.0467 | 0.1256 |

</details>
