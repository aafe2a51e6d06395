* Supply study fixture: 10 Gohm from VDD to OUT, which must read G = +100 pS and C = 0

.subckt wlr_ota VDD VSS INP INN OUT IB
RINJ VDD OUT 10g
RIB VDD IB 1meg
RINP INP VSS 1g
RINN INN VSS 1g
.ends
