rc step with one measure that finds nothing
.temp 25
vin in 0 pwl 0 0 1n 1
r1 in out 1k
c1 out 0 1p

.tran 10p 10n
.meas tran rise_time trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.meas tran never find v(in) when v(out)=2 rise=1
.end
