# CI budget

CI must finish within 60 minutes on a 2-core machine, package installation included. Each stage of `make test` prints its wall time as `stage NAME: N s`, and .ci/run prints the install time and the total.

## Measured with ixst_inv_1

The times below come from one run of `bash .ci/run` on a clean clone of commit 9b2e339, with an empty HOME and the run held to two cores by `taskset -c 0,1`. Only ixst_inv_1 is built, so the divider does not run yet.

| stage | plan's budget | measured |
|---|---|---|
| installation (venv from requirements.txt) | 1 min | 30 s |
| layout and LEF, one cell | 4 min for ten cells | 1 s |
| extraction | 1 min | 1 s |
| characterisation, two corners | 17 min | 9 s |
| Liberty and Verilog | in characterisation | 1 s |
| divider synthesis, place and route | 8 min | not built |
| pytest and Icarus | 4 min | 29 s (300 tests, no Icarus yet) |
| signoff run, with the stinv bench | 25 min | 19 s |
| total | 60 min | 90 s |

Inside the signoff run, the checks run side by side. The longest were abutment (18 s), arcs (16 s, both corners), logic (15 s), drc (15 s) and spec (8 s, the stinv bench at both corners). Installation grew from 7 s to 30 s with numpy, matplotlib and liberty-parser.

## Measured with ixst_inv_1 and ixmaj3_1

One run of `bash .ci/run` on a clean clone of commit c75c0c4, with an empty HOME and `taskset -c 0,1`, built ixst_inv_1 and ixmaj3_1. ixstmaj3_1 is not drawn (design review U1 and U2) and is not in the run.

| stage | plan's budget | measured |
|---|---|---|
| installation | 1 min | 29 s |
| layout and LEF, two cells | 4 min for ten cells | 2 s |
| extraction | 1 min | 2 s |
| characterisation, two corners | 17 min | 53 s |
| Liberty and Verilog | in characterisation | 1 s |
| pytest | 4 min | 52 s (465 tests) |
| signoff run, with the stinv bench | 25 min | 20 s |
| total | 60 min | 159 s |

The characteriser printed these figures, two ngspice sessions at a time:

| cell | corner | transients and operating points | wall time |
|---|---|---|---|
| ixst_inv_1 | typ_1p20V_25C | 57 | 17.7 s |
| ixst_inv_1 | slow_1p08V_125C | 67 | 22.4 s |
| ixmaj3_1 | typ_1p20V_25C | 308 | 35.0 s |
| ixmaj3_1 | slow_1p08V_125C | 308 | 26.4 s |

The wall times of the cells overlap, because all sessions share one pool. ixmaj3_1 takes 300 transients a corner (three arcs, two side states, two edges, 25 points) and 8 operating points, and no point needed a second, longer window. The two cells took 53 s of wall time on two cores for 740 runs, at most 0.14 s of processor time a run with both cores busy throughout, below the 0.26 s that the extrapolation below assumes for cells of this size.

## Measured with ixdff_1

One run of `bash .ci/run` on a clean clone of commit 4bf3d80, with an empty HOME and `taskset -c 0,1`, built ixst_inv_1, ixmaj3_1 and ixdff_1 and ended with SIGNOFF OPEN. Other jobs ran on the machine's other cores during this run, so the wall times may read a little high.

| stage | plan's budget | measured |
|---|---|---|
| installation | 1 min | 55 s |
| layout and LEF, three cells | 4 min for ten cells | 7 s |
| extraction | 1 min | 3 s |
| characterisation, two corners | 17 min | 310 s |
| Liberty and Verilog | in characterisation | 4 s |
| pytest | 4 min | 185 s |
| signoff run, with the stinv and energy benches and two faults | 25 min | 188 s |
| total | 60 min | 752 s |

Inside the signoff run the longest checks were arcs (159 s, both corners), spec (142 s, the stinv and energy benches at both corners), logic (142 s) and drc (142 s), which run side by side, and faults (27 s for the two ixdff_1 faults).

ixdff_1 alone at slow_1p08V_125C, run as `python -m ixlib.char ixdff_1 --corner slow_1p08V_125C --jobs 2` under `taskset` on two otherwise idle cores at commit 4906fb3, took 508 runs in 88.3 s of wall time and 162 s of processor time, or 0.32 s a run:

| part | runs |
|---|---:|
| clocked transient that saves the eight states | 2 |
| clock-to-Q, 5 x 5 grid, Q rising and falling | 50 |
| pin capacitance and energy of CLK and D | 40 |
| setup and hold, four 3 x 3 tables, 12 runs at the centre and 8 at each neighbour | 304 |
| pulse width, CLK high and low at three slews, each for both Q edges | 112 |
| total | 508 |

This is 1.8 times the 277 runs of the recount below. The recount left out the two end probes of every search, the pin runs, and the second Q edge of each pulse width. The processor time a run is close to the 0.4 s that the recount assumed.

## Measured with the leak bench

One run of `bash .ci/run` on a clean clone of commit f82b745, with an empty HOME, no standard input and `taskset -c 0,1`, built the same three cells, ran the new leak bench behind spec:static_current and ended with SIGNOFF OPEN. No other job used those two cores. No copy of the shared folder lay beside the clone, so signoff's lock check had nothing to compare there.

| stage | plan's budget | measured |
|---|---|---|
| installation | 1 min | 25 s |
| layout and LEF, three cells | 4 min for ten cells | 2 s |
| extraction | 1 min | 2 s |
| characterisation, two corners | 17 min | 170 s |
| Liberty and Verilog | in characterisation | 2 s |
| pytest | 4 min | 123 s (893 tests) |
| signoff run, with the stinv, leak and energy benches and two faults | 25 min | 89 s |
| total | 60 min | 414 s |

Inside the signoff run the longest checks were arcs (75 s), spec (63 s), logic (35 s) and abutment (33 s), which run side by side. An earlier run of the same kind at commit 5501c2d, before the energy bench change below, took 458 s, with 195 s of characterisation and 110 s of signoff. The ixdff_1 landing above took 752 s while other jobs ran on the machine, so the two totals do not measure what changed in between.

Run alone as `signoff sim signoff/ixlib.toml BENCH` under `taskset -c 0,1` at the same commit:

| bench | runs a corner | wall time, both corners | processor time, both corners |
|---|---|---|---|
| leak | one operating point for each combinational cell, and for ixdff_1 the clocked transient of eight copies and one operating point | 5.8 s | 7.6 s |
| energy | one transient of 16 cycles | 24 s | 44 s |

The energy bench used to run its transient twice, because ngspice -b runs the `.tran` card after a `.control` block that has already run it. The block now ends with quit. The figures are unchanged to the last printed digit at both corners. A copy of the deck that signoff wrote for typ_1p20V_25C, run by `ngspice -b` on one core, took 50 s with both runs and 35 s with the quit.

The leak bench grows by one operating point a cell and one clocked transient a flip-flop. With the TMR cells that is an estimate of well under a minute a corner, which the next landings will measure.

## Measured with ixstmaj3_1

One run of `bash .ci/run` on a clean clone of commit 545bad2, with an empty HOME, no standard input and `taskset -c 0,1`, built ixst_inv_1, ixmaj3_1, ixstmaj3_1 and ixdff_1 and ended with SIGNOFF OPEN. Two other jobs ran on the machine's other cores during this run (the study's energy bench and two datasheets), not on cores 0 and 1. No copy of the shared folder lay beside the clone, so signoff's lock check had nothing to compare there.

| stage | plan's budget | measured |
|---|---|---|
| installation | 1 min | 31 s |
| layout and LEF, four cells | 4 min for ten cells | 5 s |
| extraction | 1 min | 1 s |
| characterisation, two corners | 17 min | 267 s |
| Liberty and Verilog | in characterisation | 1 s |
| pytest | 4 min | 134 s (1010 tests) |
| signoff run, with the stinv, stmaj, leak and energy benches and four faults | 25 min | 205 s |
| total | 60 min | 644 s |

Inside the signoff run the longest checks were arcs (105 s), faults (99 s), spec (95 s) and logic (75 s), which run side by side. The two ixstmaj3_1 faults each build the layout again and run lvs, or the stmaj bench on the extracted cell at both corners.

The characteriser printed these figures for ixstmaj3_1, in the pool that all four cells share on two cores:

| corner | transients and operating points | wall time |
|---|---|---|
| typ_1p20V_25C | 308 | 73.6 s |
| slow_1p08V_125C | 308 | 75.4 s |

That is 300 transients a corner (three arcs, two side states, two edges, 25 points) and 8 operating points, the same count as ixmaj3_1, which took 38.5 s and 55 s in the same run. Characterisation grew from 170 s to 267 s against the landing before. The run at f82b745 had no other job on the machine, so part of that growth may be the two other jobs' share of memory and cache.

## Extrapolation with the strike benches

The plan's CI section counts the strike benches of the TMR cells at one strike a transient: 24 strikes a cell and corner at 17.9 s of processor time each at slow come to about 17 minutes of wall time on two cores for the masking rows of both TMR cells, up to 17 minutes more where the voter fault reruns a row, and about 11 minutes for the tmrst_blocks search.

| part | minutes on two cores |
|---|---:|
| this landing, measured | 10.7 |
| TMR characterisation, 2 x 2 constraint grids (below) | 11.8 |
| four combinational cells still to come (about 500 transients a corner), both corners | 2 |
| divider synthesis, place and route (plan's budget) | 8 |
| masking and control strikes, one strike a transient | 17 |
| voter fault rerunning its masking row | 17 |
| tmrst_blocks search | 11 |
| total | 77.5 |

At one strike a transient CI would take about 78 minutes, over the limit by about 18. The lever is the one the plan names first for these benches: strikes share transients, the nodes one after another with a clock cycle that rewrites every copy between them and the fine step only around each strike, and each TMR cell has its own masking and control rows, so the voter fault reruns only its own cell's bench. The shared transient must bring the three strike items from 45 minutes to under 27 to leave the limit met. The measured cost of a shared transient comes with the first TMR cell.

## Extrapolation to the TMR cells

A TMR cell runs the same searches as ixdff_1, judged at each copy's output, so it needs no more runs than ixdff_1 but each run is larger. We scale the 0.32 s a run by the device count: about 72 devices (3 times ixdff_1) for ixtmrdff_1 and about 95 (4 times) for ixtmrdff_st_1.

| TMR constraint grid | runs a corner, each cell | processor time a corner, both cells | both corners on two cores |
|---|---:|---:|---:|
| 2 x 2, as the plan gives | 316 | 707 s | 11.8 min |
| 3 x 3, as ixdff_1 | 508 | 1,138 s | 19.0 min |

With 2 x 2 grids the runs are 2 + 50 + 40 for states, clock-to-Q and pins, 144 for the four constraint tables (12 + 3 x 8 each) and 80 for the pulse widths at two slews. The three drawn cells took 310 s of characterisation in CI, and the five combinational cells still to come add about 800 transients a corner, about 3 minutes for both corners. Characterisation then comes to about 20 minutes against the 17 budgeted, and with the plan's other stages the total is about 63 minutes against the limit of 60. The searches for one Q edge of each pulse width would save 40 runs a cell and corner, and the TMR cells' timing is what decides, so plan:part:ci_budget stays open until they are measured.

## Characterisation of ixst_inv_1

`python -m ixlib.char` printed these figures in the same run, with two ngspice sessions at a time:

| corner | transients and operating points | wall time |
|---|---|---|
| typ_1p20V_25C | 57 | 6.8 s |
| slow_1p08V_125C | 67 | 8.9 s |

Both corners shared the two cores and ended after 9 s. Each corner holds 50 transients (one arc, two input edges, 25 grid points) and one operating point for the two leakage states. The runs beyond 51 are grid points whose output had not settled in its first window and ran again in one twice as long, which happens at the largest loads and mostly at the slow corner. On one core the slow corner alone took 5.3 s for 52 runs, about 0.1 s a transient.

## Extrapolation of characterisation to ten cells

The characteriser simulates every side state that sensitises an arc at every grid point and keeps the slowest, so the count grows with the side states, not only with the pins:

| cell | arcs x side states x edges x 25 points | transients a corner |
|---|---|---|
| ixst_inv_1, ixst_inv_2 | 1 x 1 x 2 x 25 | 50 each |
| ixst_nand2_1 | 2 x 1 x 2 x 25 | 100 |
| ixmaj3_1, ixmaj3n_1, ixstmaj3_1 | 3 x 2 x 2 x 25 | 300 each |
| ixstfilt_1 | 1 x 1 x 2 x 25 | 50 |
| total, combinational | | 1,150 |

The seven combinational cells need about 1,150 transients a corner, twice the 560 of the recount below. At the 0.13 s of processor time a transient measured here, doubled for cells of 12 to 20 devices, that is about 300 s a corner, or 5 minutes for both corners on two cores. With the flip-flop estimates of the recount (111 s a corner for ixdff_1 and 691 s for the TMR pair), characterisation comes to about 18 minutes against the 17 budgeted. The flip-flop figures are still estimates, so plan:part:ci_budget stays open until ixdff_1 and the TMR cells are timed.

## Extrapolation of the drawn checks to ten cells

For ten cells we scale each measured stage by the device count, because Magic, the DRC deck and the extraction all grow with the number of shapes. The ten cells hold about 280 devices against the 6 of ixst_inv_1, a factor of about 47.

| stage | ten cells, scaled |
|---|---|
| layout and LEF | under 1 min |
| pytest | about 1 min, before the divider's tests (29 s now, of which the kit inverter's characterisation and the thesis tests take about 20 s) |
| signoff drc and abutment | about 13 min at 47 times 17 s, and less in practice, because the DRC deck's fixed start-up is part of the 17 s |
| signoff logic | a few minutes, because the flip-flops need sequences of vectors rather than one settle a vector |

arcs took 16 s for ixst_inv_1 at both corners, which scales to under 3 minutes for the combinational cells. It does not yet cover the constraint probes of the flip-flops, nor the spec benches of the TMR cells, whose strike runs dominate. Those are what the 25 minutes left for signoff must hold, and they are timed when the first flip-flop lands.

## Characterisation recount

The first plan counted about 150 runs a corner for each flip-flop. Setup and hold are each needed for a rising and a falling D, so there are four 3 x 3 constraint tables, not two. The first point of a table takes 10 search steps and its eight neighbours take 6 each, so one table costs 58 runs and the four cost 232. With the 49 clock-to-Q points a flip-flop needs 281 runs a corner before its pulse widths.

| part | runs a corner | seconds a run | processor time a corner |
|---|---|---|---|
| combinational arcs, 7 x 7 grid | 1,100 | 0.4 | 440 s |
| ixdff_1, 7 x 7 and four 3 x 3 tables | 281 | 0.4 | 112 s |
| ixtmrdff_1 and ixtmrdff_st_1, the same | 2 x 281 | 2.2 | 1,236 s |
| total | | | 1,788 s |

Two corners on two cores take 1,788 s, about 30 minutes against the 12 that the first budget gave. The seconds a run are estimates carried over from the review, not measurements of our cells.

We cut the grids, starting with the TMR cells, because they cost 70% of the time:

| part | grid | runs a corner | processor time a corner |
|---|---|---|---|
| combinational arcs | 5 x 5 slews and loads, spanning the kit's end points | 560 | 224 s |
| ixdff_1 | 5 x 5 clock-to-Q, four 3 x 3 constraint tables, two pulse widths of 10 steps | 277 | 111 s |
| ixtmrdff_1 and ixtmrdff_st_1 | 5 x 5 clock-to-Q, four 2 x 2 constraint tables (10 + 3 x 6 runs each), two pulse widths of 10 steps | 2 x 157 | 691 s |
| total | | | 1,026 s |

Two corners on two cores then take about 17 minutes. The total stays under 60 minutes only if signoff's own run, with its re-simulation of the arcs and the spec benches, fits in the time that is left:

| stage | budget |
|---|---|
| installation | 1 min |
| layout and LEF, ten cells | 4 min |
| extraction | 1 min |
| characterisation, two corners | 17 min |
| divider synthesis, place and route | 8 min |
| pytest and Icarus | 4 min |
| signoff run, with the spec benches | 25 min |
| total | 60 min |

The 5 x 5 tables of ixst_inv_1 pass signoff's arcs check at both corners, at a grid point and at three sharp bends (run above). The flip-flop grids are not tried yet, so the recount stays open in signoff/pending as plan:part:ci_budget.
