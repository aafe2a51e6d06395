** ihp-sg13g2 netlist with series stacks, in the form xschem writes for the stack subcircuits
.subckt mirror_ihp VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:B OUT:B
XND1 IN IN VSS VSS lv_nmos_stack4 w=2.8u l=10u m=2
XNO1 OUT IN VSS VSS lv_nmos_stack2 w=300n l=5u m=1
XPM1 OUT OUT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
.ends

* expanding   symbol:  lv_nmos_stack4.sym # of pins=4
.subckt lv_nmos_stack4 D G S B  w=1u l=10u
*.PININFO D:B G:B S:B B:B
XM1 D G n1 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM2 n1 G n2 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM3 n2 G n3 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM4 n3 G S B sg13_lv_nmos w={w} l={l} ng=1 m=1
.ends

* expanding   symbol:  lv_nmos_stack2.sym # of pins=4
.subckt lv_nmos_stack2 D G S B  w=1u l=10u
*.PININFO D:B G:B S:B B:B
XM1 n1 G D B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM2 S G n1 B sg13_lv_nmos w={w} l={l} ng=1 m=1
.ends
