* Stand-in for wlr_ota with a planted input offset, for the ihp-sg13g2 offset bench

* Transconductance per ampere of reference, its exponent and the planted offset
* The output current is zero at V(INP) - V(INN) = -planted_v, so a follower reads OUT - INP = planted_v.
.param gm_per_ampere=2 gm_exponent=1 planted_v=7m

.subckt wlr_ota VDD VSS INP INN OUT IB
* Draw the reference from VDD through a 0 V source
VREF VDD IB 0

* Drive the output
* Offset the reference by 1e-18 A so that the power has a finite slope at the first iteration.
BOUT VSS OUT I = {gm_per_ampere}*pow(abs(i(VREF)) + 1e-18, {gm_exponent})*(V(INP,INN) + {planted_v})
.ends
