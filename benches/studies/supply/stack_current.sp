wlr_ota supply study: operating current of the NMOS stack on the PMOS mirror's diode node

.lib {models} {corner}
.temp {temp}
.include {netlist}

* Resolve sub-nanoampere bias currents
.options gmin=1e-15 reltol=1e-5 abstol=1e-16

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
