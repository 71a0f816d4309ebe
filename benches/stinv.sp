Schmitt-trigger hysteresis of the ixst cells
.lib cornerMOSlv.lib mos_tt
* No .temp line. signoff sets each corner's temperature and fails a run that ends up at
* another, so a run outside signoff must add .temp 25 or it runs at 27 C.
.param vdd=1.2
.param ramp=100u

* SUPPLY AND INPUT
vsupply vdd 0 {vdd}
vinput in 0 pwl 0 0 {ramp} {vdd} {2*ramp} 0

* CELLS
xinv1 in y_inv1 vdd 0 ixst_inv_1

* The output lingers near the fold of the transfer curve, so a fast ramp reads both switching
* levels late. The former 1 us ramp read 272.9 mV at typ_1p20V_25C and 246.3 mV at
* slow_1p08V_125C. This 100 us ramp reads 266.8 and 236.1 mV, and DC sweeps up and down, run
* separately in 0.1 mV steps, read 266.4 and 235.8 mV, so the ramp adds at most 0.4 mV.
* Runs: signoff sim signoff/ixlib.toml stinv, and the sweeps through ixlib.spice.run on
* build/extracted/ixst_inv_1.spice from signoff extract, at commit 2cc43c2 on 2026-12-19.
* The step is held to 10 ns, because a 1 ms ramp in 1 us steps rang after the edge under the
* trapezoidal rule and gave a false falling level.
.tran 10n {2*ramp} 0 10n

* SWITCHING LEVELS
.meas tran vup_inv1 find v(in) when v(y_inv1)='vdd/2' fall=1
.meas tran vdn_inv1 find v(in) when v(y_inv1)='vdd/2' rise=1
.meas tran hysteresis_inv1 param='vup_inv1-vdn_inv1'

* FIGURE
* Least over the cells above. A cell that joins the bench adds its three measures
* and its hysteresis to a min() here.
.meas tran hysteresis_V param='hysteresis_inv1'
.end
