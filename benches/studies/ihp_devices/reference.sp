ihp_devices reference: gate voltage of a {device} diode without mismatch at two currents
* Template of benches/studies/ihp_devices/run.py, which fills the braces and writes the diode

.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.temp {temp}

* Resolve the diode voltages to microvolts. A tighter abstol stalls Newton on the PSP devices' internal nodes.
.options gmin=1e-15 reltol=1e-5 abstol=1e-13

vsup vdd 0 {vdd}
{reference}
iref {iref_from} {iref_to} {current}

.control
set num_threads=1
op
let vgate = v(g)
echo "vgate = $&vgate"

* Step the current up by a tenth, for the slope of the gate voltage
alter iref dc = {current_up}
op
let vgate_up = v(g)
echo "vgate_up = $&vgate_up"
.endc

.end
