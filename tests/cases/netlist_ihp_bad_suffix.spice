** ihp-sg13g2 netlist whose width carries an unknown scale suffix
.subckt pair_ihp VDD VSS INP OUT
XM1 OUT INP VSS VSS sg13_lv_nmos w=4x l=10u ng=1 m=10
.ends
