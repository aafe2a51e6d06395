sos_lowpass trim by alterparam and reset, a search that draws a new mismatch sample on each step

.param iref=4n
vsup vdd 0 dc {vdd} ac 0
vin vin 0 dc 1.2 ac 1
xdut vdd 0 vin vout ib1 ib2 sos_lowpass
i1 ib1 0 {iref}
i2 ib2 0 {iref}

.control
set num_threads=1
let iset = 4e-9
let step = 0
while step < 3
  let step = step + 1
  alterparam iref = $&iset
  reset
  ac dec 20 1 1e6
  let iset = iset*0.9
end
op
let vos_mv = 1000*(v(vout) - v(vin))
echo "vos_mv = $&vos_mv"
.endc

.end
