** netlist lines with no subcircuit around them
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 mult=1 m=1
