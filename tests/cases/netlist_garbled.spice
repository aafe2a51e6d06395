** netlist with a device line whose width is not a number
.subckt pair_garbled VDD VSS INP OUT
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4u? nf=1 mult=10 m=10
.ends
