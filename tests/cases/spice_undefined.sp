an echo of a vector that does not exist
.temp 25
v1 a 0 1
r1 a 0 1k
.control
op
echo "figure = $&missing_vector"
.endc
.end
