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
* On the schematic this deck reads a least of 9.03 mV at typ_1p20V_25C and 7.50 mV at
* slow_1p08V_125C, both in the C sweeps. Separate DC sweeps of each configuration, with fixed
* side sources and one ngspice run a direction, read the same twelve levels to 1 uV at both
* corners. The stinv bench's method, a 100 us ramp on six copies, read every hysteresis 0.04 to
* 1.4 mV higher (least 9.07 and 7.77 mV), because the output lingers at the fold.
* Runs: signoff sim signoff/ixlib.toml stmaj --schematic, and the sweeps and the ramp through
* ixlib.spice.run on the schematic, at commit b988a08 on 2026-12-20.
.include majority_sweeps.inc
.end
