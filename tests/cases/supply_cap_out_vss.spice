* Supply study fixture: 100 fF from OUT to VSS, which must read C = 0 and G = 0

.subckt wlr_ota VDD VSS INP INN OUT IB
CLOAD OUT VSS 100f
RIB VDD IB 1meg
RINP INP VSS 1g
RINN INN VSS 1g
.ends
