rc step run again after a reset
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.temp 25

* 211 rows before the reset and 511 after it
.control
tran 10p 2n
reset
tran 10p 5n
meas tran b_end find v(b) at=5n
.endc
.end
