** small netlist in the form xschem writes
.subckt pair_small VDD VSS INP OUT
*.PININFO VDD:B VSS:B INP:B OUT:B
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=10 m=10
XM2 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 mult=3 m=3
.ends
