Schmitt-trigger hysteresis of the ixst cells
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param ramp=1u

* SUPPLY AND INPUT
vsupply vdd 0 {vdd}
vinput in 0 pwl 0 0 {ramp} {vdd} {2*ramp} 0

* CELLS
xinv1 in y_inv1 vdd 0 ixst_inv_1

* The ramp takes 1 us each way, so cell delay shifts a switching level by well under 1 mV.
.tran 0.1n {2*ramp} 0 1n

* SWITCHING LEVELS
.meas tran vup_inv1 find v(in) when v(y_inv1)='vdd/2' fall=1
.meas tran vdn_inv1 find v(in) when v(y_inv1)='vdd/2' rise=1
.meas tran hysteresis_inv1 param='vup_inv1-vdn_inv1'

* FIGURE
* Least over the cells above. A cell that joins the bench adds its three measures
* and its hysteresis to a min() here.
.meas tran hysteresis_V param='hysteresis_inv1'
.end
