Hysteresis of ixmaj3_1, the mirror of ixstmaj3_1 without its feedback pair
.lib cornerMOSlv.lib mos_tt
* No .temp line, as in the stmaj bench.
.param vdd=1.2

* CELL
xdut a b c y vdd 0 ixmaj3_1

* SWEEPS
.include majority_sweeps.inc
.end
