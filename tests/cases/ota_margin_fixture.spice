* Stand-in for wlr_ota with its source node set by sources

* Take the reference through a sensing source
.subckt wlr_ota VDD VSS INP INN OUT IB
VREF VDD IB 0

* Follow the non-inverting input 5 mV low
EOUT OUTX VSS INP VSS 1
VOFS OUT OUTX -5m

* Set the source from the input and 10 mV per nanoampere of reference
BVS VS VSS V = 1.4 + 0.9*(V(INP) - 1.2) + 1e7*i(VREF)
.ends
