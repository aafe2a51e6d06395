wlr_ota coupling study: second-order section, equal bias, ac response

{models}
.temp {temp}
.include {netlist}
{options}

vsup vdd 0 {vdd}
vin vin 0 dc {vin} ac 1

* OTA1 drives V1 on C1, OTA2 drives VOUT on C2
x1 vdd 0 vin vout v1 ib1 wlr_ota
x2 vdd 0 v1 vout vout ib2 wlr_ota
i1 ib1 0 {iref}
i2 ib2 0 {iref}
{capacitors}

.nodeset v(v1)={vin} v(vout)={vin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "op idd_a $&i(vsup) vout_v $&v(vout) v1_v $&v(v1) vs1_v $&v(x1.vs) vs2_v $&v(x2.vs)"
ac dec 200 {fstart} {fstop}
let mag_db = db(v(vout))
let phase_deg = 180/pi*cph(v(vout))
wrdata response.txt mag_db phase_deg
.endc
.end
