** wlr_ota on ihp-sg13g2 with its diode-node NMOS as series stacks, a case for the stack layout tests:
** XND1, XND2, XNO1, XNO2, XBU1 and XBU2 as stack16 of W 2.8 um L 10 um and XNB as a stack4 of W 0.3 um L 10 um,
** other devices as in the schematic except the pair's 16 units a side, which its ABBA/BAAB rows need.
.subckt wlr_ota VDD VSS INP INN OUT IB
*.PININFO VDD:B VSS:B INP:B INN:B OUT:B IB:B
XPB1 NB IB VDD VDD sg13_lv_pmos w=4u l=10u ng=1 m=1
XPB2 IB IB NB VDD sg13_lv_pmos w=1u l=150n ng=1 m=1
XPT1 NT IB VDD VDD sg13_lv_pmos w=4u l=10u ng=1 m=16
XPT2 VS IB NT VDD sg13_lv_pmos w=1u l=150n ng=1 m=16
XMA D1 D1 VS INP sg13_lv_pmos w=10u l=2u ng=2 m=16
XMB D2 D2 VS INN sg13_lv_pmos w=10u l=2u ng=2 m=16
XND1 D1 D1 VSS VSS lv_nmos_stack16 w=2.8u l=10u m=1
XND2 D2 D2 VSS VSS lv_nmos_stack16 w=2.8u l=10u m=1
XBU1 VS D1 BM VSS lv_nmos_stack16 w=2.8u l=10u m=1
XBU2 BM D2 VSS VSS lv_nmos_stack16 w=2.8u l=10u m=1
XNO1 NO1 D1 VSS VSS lv_nmos_stack16 w=2.8u l=10u m=1
XNC1 OUT VCN NO1 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XNO2 NO2 D2 VSS VSS lv_nmos_stack16 w=2.8u l=10u m=1
XNC2 PG VCN NO2 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XPM1 PM1 PG VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=10
XPC1 PG PG PM1 VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XPM2 PM2 PG VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=10
XPC2 OUT PG PM2 VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XPR1 NR IB VDD VDD sg13_lv_pmos w=4u l=10u ng=1 m=4
XPR2 VCN IB NR VDD sg13_lv_pmos w=1u l=150n ng=1 m=4
XNB VCN VCN VSS VSS lv_nmos_stack4 w=300n l=10u m=1
.ends

* expanding   symbol:  lv_nmos_stack16.sym # of pins=4
.subckt lv_nmos_stack16 D G S B  w=1u l=10u
*.PININFO D:B G:B S:B B:B
XM1 D G n1 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM2 n1 G n2 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM3 n2 G n3 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM4 n3 G n4 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM5 n4 G n5 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM6 n5 G n6 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM7 n6 G n7 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM8 n7 G n8 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM9 n8 G n9 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM10 n9 G n10 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM11 n10 G n11 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM12 n11 G n12 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM13 n12 G n13 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM14 n13 G n14 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM15 n14 G n15 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM16 n15 G S B sg13_lv_nmos w={w} l={l} ng=1 m=1
.ends


* expanding   symbol:  lv_nmos_stack4.sym # of pins=4
.subckt lv_nmos_stack4 D G S B  w=1u l=10u
*.PININFO D:B G:B S:B B:B
XM1 D G n1 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM2 n1 G n2 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM3 n2 G n3 B sg13_lv_nmos w={w} l={l} ng=1 m=1
XM4 n3 G S B sg13_lv_nmos w={w} l={l} ng=1 m=1
.ends

