ixst_inv_1 switching levels from dc sweeps both ways
.lib cornerMOSlv.lib mos_tt
.include cells.spice
.temp 25

vsupply vdd 0 1.2
vinput in 0 0
xinv1 in y vdd 0 ixst_inv_1

* Each dc point starts from the last one, so the sweep stays on its branch until that branch ends.
.control
dc vinput 0 1.2 1m
meas dc vup find v(in) when v(y)=0.6 fall=1
dc vinput 1.2 0 -1m
meas dc vdn find v(in) when v(y)=0.6 rise=1
.endc
.end
