wlr_ota supply study: admittance from VDD into OUT with OUT held

{libraries}
.temp {temp}
.include {netlist}

* Resolve sub-nanoampere bias currents
{options}

vsup vdd 0 {vdd} ac 1
vinp inp 0 {vin}
vinn inn 0 {vin}
vout out 0 {vout}
xdut vdd 0 inp inn out ib wlr_ota
iref ib 0 {ib}

.control
set num_threads=1

* Take the current that flows from OUT into vout, which is the current pushed into OUT.
ac lin 1 {frequency} {frequency}
let y_real = real(i(vout))
let y_imag = imag(i(vout))
echo "y_real = $&y_real"
echo "y_imag = $&y_imag"
.endc

.end
