wlr_ota coupling_ac capacitor probe, C1 and C2 from their currents

* Drive V1 and VOUT at the section's DC level
vc1 v1 0 dc 1.2 ac 1
vc2 vout 0 dc 1.2 ac 1

.control
set num_threads=1

* check that no DC current flows
op
let leak1_a = abs(i(vc1))
let leak2_a = abs(i(vc2))
echo "leak1_a = $&leak1_a"
echo "leak2_a = $&leak2_a"

* take each capacitance from its current at 1 kHz
ac lin 1 1k 1k
let c1_pf = -imag(i(vc1))/(2*pi*1000)*1e12
let c2_pf = -imag(i(vc2))/(2*pi*1000)*1e12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc

.end
