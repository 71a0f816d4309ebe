# CI budget

CI must finish within 60 minutes on a 2-core machine, package installation included. Each stage of `make test` prints its wall time as `stage NAME: N s`, and .ci/run prints the install time and the total.

## Measured with ixst_inv_1

The times below come from one run of `bash .ci/run` on a clean clone of commit 6b7fc64, with an empty HOME and the run held to two cores by `taskset -c 0,1`. Only ixst_inv_1 is built, so characterisation, extraction for characterisation and the divider do not run yet.

| stage | plan's budget | measured |
|---|---|---|
| installation (venv from requirements.txt) | not budgeted | 7 s |
| layout and LEF, one cell | 4 min for ten cells | 1 s |
| extraction | 1 min | inside signoff (pex, under 1 s) |
| characterisation, two corners | 12 min | not built |
| divider synthesis, place and route | 8 min | not built |
| pytest and Icarus | 4 min | 6 s (148 tests, no Icarus yet) |
| signoff run, with the stinv bench | 28 min | 18 s |
| total | 57 min | 31 s |

Inside the signoff run, the checks run side by side. The longest were abutment (18 s), drc (17 s), logic (6 s, both corners) and spec (5 s, the stinv bench at both corners). lvs, pex, lef, original and rebuilt took under a second each.

## Extrapolation to ten cells

For ten cells we scale each measured stage by the device count, because Magic, the DRC deck and the extraction all grow with the number of shapes. The ten cells hold about 280 devices against the 6 of ixst_inv_1, a factor of about 47.

| stage | ten cells, scaled |
|---|---|
| layout and LEF | under 1 min |
| pytest | under 1 min, before the characteriser's and the divider's tests |
| signoff drc and abutment | about 13 min at 47 times 17 s, and less in practice, because the DRC deck's fixed start-up is part of the 17 s |
| signoff logic | a few minutes, because the flip-flops need sequences of vectors rather than one settle a vector |

This scaling does not cover arcs, which re-simulates every Liberty table at one grid point for each cell and corner, nor the spec benches of the TMR cells, whose strike runs dominate. Those two are what the 25 minutes left for signoff must hold, and they are timed when the first flip-flop lands.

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

The smaller grids must still pass signoff's arcs check, which compares tables at grid points and at sharp bends. That is not known until the characteriser lands, so the recount stays open in signoff/pending as plan:part:ci_budget.
