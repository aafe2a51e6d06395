ihp_devices offset: gate voltages of equal {device} pairs, each device a diode at one current
* Template of benches/studies/ihp_devices/run.py, which fills the braces and writes the pairs

.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.option seed={seed}
.temp {temp}

* Resolve the diode voltages to microvolts. A tighter abstol stalls Newton on the PSP devices' internal nodes.
.options gmin=1e-15 reltol=1e-5 abstol=1e-13

vsup vdd 0 {vdd}

* Pairs of diodes, each fed by its own current source and started at the reference diode's voltage
{pairs}
{nodesets}

.control
set num_threads=1
op
{prints}
.endc

.end
