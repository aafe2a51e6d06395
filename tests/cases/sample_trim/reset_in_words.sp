sos_lowpass trim by alter, with reset named only in words and vector names

vsup vdd 0 dc {vdd} ac 0
vin vin 0 dc 1.2 ac 1
xdut vdd 0 vin vout ib1 ib2 sos_lowpass
i1 ib1 0 4n
i2 ib2 0 4n

.control
set num_threads=1
* reset would draw a new mismatch sample, so alter the sinks instead
let iset = 4e-9
let reset_count = 0
let step = 0
while step < 3
  let step = step + 1
  alter i1 dc = $&iset
  alter i2 dc = $&iset
  ac dec 20 1 1e6
  echo "step $&step: no reset, iref $&iset A"
  let iset = iset*0.9
end
*reset
op
let vos_mv = 1000*(v(vout) - v(vin))
echo "vos_mv = $&vos_mv"
.endc

.end
