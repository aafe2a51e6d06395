wlr_ota coupling study: one OTA's transadmittance from INP with OUT held

{models}
.temp {temp}
.include {netlist}
{options}

vsup vdd 0 {vdd}
vinp inp 0 dc {vin} ac 1
vinn inn 0 dc {vin}
vout out 0 dc {vin}
xdut vdd 0 inp inn out ib wlr_ota
iref ib 0 {iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 {fstart} {fstop}
let y_real = real(i(vout))
let y_imag = imag(i(vout))
wrdata admittance.txt y_real y_imag
.endc
.end
