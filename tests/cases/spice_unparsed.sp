a printed figure that is no number
.temp 25
v1 a 0 1
r1 a 0 1k
.control
op
echo "figure = VALUE"
.endc
.end
