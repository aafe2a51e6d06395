* a deck with a command that ngspice does not have
v1 a 0 dc 2
r1 a 0 1k
.control
op
echo "half_v = 1"
echo "peak_db = 1.25"
no_such_thing
.endc
.end
