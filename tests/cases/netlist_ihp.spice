** small netlist in the form xschem writes with the ihp-sg13g2 symbols
.subckt pair_ihp VDD VSS INP OUT
*.PININFO VDD:B VSS:B INP:B OUT:B
XM1 OUT INP VSS VSS sg13_lv_nmos w=4u l=10u ng=1 m=10
XM2 OUT OUT VDD VDD sg13_lv_pmos w=10u l=500n ng=2 m=3
XM3 OUT INP VSS VSS sg13_lv_nmos w=1.5e-07 l=0.01m ng=1 m=1
.ends
