thread count
.temp 25
v1 a 0 1
r1 a 0 1k
.control
set num_threads=THREADS
op
print v(a)
.endc
.end
