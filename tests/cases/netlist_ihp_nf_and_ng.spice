** ihp-sg13g2 netlist with a device line that gives both nf and ng
.subckt pair_ihp VDD VSS INP OUT
XM1 OUT INP VSS VSS sg13_lv_nmos w=4u l=10u nf=2 ng=2 m=10
.ends
