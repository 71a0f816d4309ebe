# CI budget

CI must finish within 60 minutes on a 2-core machine, package installation included. Each stage of `make test` prints its wall time as `stage NAME: N s`, and .ci/run prints the install time and the total.

## Measured with ixst_inv_1

MEASURED_TABLE

## Extrapolation to ten cells

EXTRAPOLATION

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
