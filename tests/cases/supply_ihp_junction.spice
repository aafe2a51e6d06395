* Supply study fixture on ihp-sg13g2: a PMOS that is off, its drain on OUT and its well on VDD
.subckt wlr_ota VDD VSS INP INN OUT IB
XPC2 OUT VDD VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
RIB VDD IB 1meg
RINP INP VSS 1g
RINN INN VSS 1g
.ends
