a deck that outlasts its time-out
v1 a 0 1
r1 a 0 1k
.control
op
shell sleep 2
echo "late = 1"
.endc
.end
