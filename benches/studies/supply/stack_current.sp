wlr_ota supply study: operating current of the NMOS stack on the PMOS mirror's diode node

{libraries}
.temp {temp}
.include {netlist}

* Resolve sub-nanoampere bias currents
{options}

vsup vdd 0 {vdd}
vinp inp 0 {vin}
vinn inn 0 {vin}
vout out 0 {vout}
xdut vdd 0 inp inn out ib wlr_ota
iref ib 0 {ib}

.control
set num_threads=1
op
let stack_a = i(v.xdut.{probe})
echo "stack_a = $&stack_a"
.endc

.end
