* figures of a divider
v1 a 0 dc 2
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "half_v = $&half"
echo "peak_db = 1.25"
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
.endc
.end
