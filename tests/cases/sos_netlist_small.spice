** section netlist in the form xschem writes, without the OTA
.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
*.PININFO VDD:B VSS:B VIN:B VOUT:B IB1:B IB2:B
x1 VDD VSS VIN VOUT V1 IB1 wlr_ota
x2 VDD VSS V1 VOUT VOUT IB2 wlr_ota
XC1 V1 VSS sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=36 m=36
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=11 m=11
.ends
