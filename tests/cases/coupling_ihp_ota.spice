** output mirror and pair of wlr_ota in the form xschem writes on ihp-sg13g2
.subckt wlr_ota VDD VSS INP INN OUT IB
XMA D1 D1 VS INP sg13_lv_pmos w=10u l=2u ng=2 m=15
XMB D2 D2 VS INN sg13_lv_pmos w=10u l=2u ng=2 m=15
XND1 D1 D1 VSS VSS sg13_lv_nmos w=500n l=10u ng=1 m=1
XND2 D2 D2 VSS VSS sg13_lv_nmos w=500n l=10u ng=1 m=1
XNO1 NO1 D1 VSS VSS sg13_lv_nmos w=500n l=10u ng=1 m=1
XNC1 OUT VCN NO1 VSS sg13_lv_nmos w=8u l=1u ng=1 m=1
XNO2 NO2 D2 VSS VSS sg13_lv_nmos w=500n l=10u ng=1 m=1
XNC2 PG VCN NO2 VSS sg13_lv_nmos w=8u l=1u ng=1 m=1
.ends
