** netlist with a line that is not a device
.subckt pair_stray VDD VSS INP OUT
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 mult=10 m=10
R1 OUT VSS 1k
.ends
