rc sweep and step under the row limit
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.temp 25

* The sweep has 1001 rows and the transient 511, so the sweep meets a limit first.
.control
dc v1 0 1 1m
tran 10p 5n
meas tran b_end find v(b) at=5n
.endc
.end
