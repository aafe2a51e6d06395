* Stand-in for wlr_ota without a source node

.subckt wlr_ota VDD VSS INP INN OUT IB
RIB VDD IB 1meg
EOUT OUT VSS INP VSS 1
.ends
