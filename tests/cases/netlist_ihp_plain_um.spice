** ihp-sg13g2 netlist whose length is a plain number in um, which the model reads as metres
.subckt pair_ihp VDD VSS INP OUT
XM1 OUT INP VSS VSS sg13_lv_nmos w=4u l=10 ng=1 m=10
.ends
