one figure printed with two values
.temp 25
v1 a 0 1
r1 a 0 1k
.control
op
echo "figure = 1"
echo "figure = 2"
.endc
.end
