a deck with a line that the runner refuses
v1 a 0 1
r1 a 0 1k
.temp 25
CARD
.control
LINE
op
print v(a)
.endc
.end
