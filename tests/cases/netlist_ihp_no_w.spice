** ihp-sg13g2 netlist with a device line that has no width
.subckt pair_ihp VDD VSS INP OUT
XM1 OUT INP VSS VSS sg13_lv_nmos l=10u ng=1 m=10
.ends
