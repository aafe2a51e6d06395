ihp_devices mismatch: drain currents of equal {device} pairs at one gate voltage
* Template of benches/studies/ihp_devices/run.py, which fills the braces and writes the pairs

.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.option seed={seed}
.temp {temp}

* Every device terminal sits on a source, and reltol holds the models' internal nodes to microvolts. Keep abstol
* loose: some current inside the PSP model does not settle below about 1 pA, which stalls Newton on a deck of
* many devices, and ngspice then takes a transient operating point that is not a solution.
.options gmin=1e-15 reltol=1e-5 abstol=1e-11

vsup vdd 0 {vdd}

* Hold the gates at the voltage of the reference diode without mismatch
vgate g 0 {vgate}

* Pairs, each device with its drain on a source of its own, |Vds| = 0.6 V
{pairs}

.control
set num_threads=1
op
{prints}
.endc

.end
