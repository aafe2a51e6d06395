* Supply study fixture: 100 fF from VDD to OUT, which must read C = +100 fF and G = 0

.subckt wlr_ota VDD VSS INP INN OUT IB
CINJ VDD OUT 100f
RIB VDD IB 1meg
RINP INP VSS 1g
RINN INN VSS 1g
.ends
