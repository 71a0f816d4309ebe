Schmitt-trigger hysteresis of ixstmaj3_1
.lib cornerMOSlv.lib mos_tt
* No .temp line. signoff sets each corner's temperature and fails a run that ends up at
* another, so a run outside signoff must add .temp 25 or it runs at 27 C.
.param vdd=1.2

* CELL
xdut a b c y vdd 0 ixstmaj3_1

* SWEEPS
* Each input is swept up and down with the other two at 1,0 and at 0,1, and ixlib.hysteresis
* prints the six hystereses and their least as hysteresis_V.
* On the extracted cell this deck reads a least of 315.8 mV at typ_1p20V_25C and 264.3 mV at
* slow_1p08V_125C, in a C sweep and in the A sweep with B at 0 and C at 1 (signoff run at commit
* a31b9f6 on 2026-12-20). Separate DC sweeps of each configuration, with fixed side sources and one
* ngspice run a direction, read the same levels to 1 uV on the first structure of this cell at both
* corners (commit b988a08), and tests/test_stmaj.py repeats that comparison at typ on the schematic.
.include majority_sweeps.inc
.end
