* Section with a -5 mV source planted in series with OTA1's non-inverting input
* VPLANT holds INP1 at VIN minus 5 mV, so the offset bench should read 5 mV below its reading of the honest section.
* The offset test appends the wlr_ota subcircuit of the section's netlist to this file.
.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
VPLANT INP1 VIN dc -5m
x1 VDD VSS INP1 VOUT V1 IB1 wlr_ota
x2 VDD VSS V1 VOUT VOUT IB2 wlr_ota
XC1 V1 VSS sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=36 m=36
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=24 m=24
.ends
