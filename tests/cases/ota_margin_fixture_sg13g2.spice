* Stand-in for wlr_ota at the ihp-sg13g2 input level, with its source node set by sources

* Take the reference through a sensing source
.subckt wlr_ota VDD VSS INP INN OUT IB
VREF VDD IB 0

* Drive the output with gm = 2 S per ampere of reference and a -5 mV input offset
BOUT VSS OUT I = 2*i(VREF)*(V(INP,INN) - 0.005)

* Set the source from the input and 1 mV per nanoampere of reference
BVS VS VSS V = 0.7 + 0.9*(V(INP) - 0.6) + 1e6*i(VREF)
.ends
