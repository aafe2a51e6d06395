ihp_devices leakage: sg13_lv_nmos drain current with the gate at the source
* Template of benches/studies/ihp_devices/run.py, which fills the braces and writes the devices

.lib {models}/cornerMOSlv.lib {section}
.temp {temp}

* Resolve picoampere currents. A tighter abstol stalls Newton on the PSP devices' internal nodes.
.options gmin=1e-15 reltol=1e-5 abstol=1e-14

vdrain drain 0 {first_vds}

* Devices and series stacks, gates and bulks on ground, each fed through its own 0 V probe
{devices}

.control
set num_threads=1
{steps}
.endc

.end
