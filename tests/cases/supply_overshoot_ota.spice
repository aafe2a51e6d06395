* Supply study fixture: transconductor whose gm grows as IB^1.9, so that each trim step overshoots
* The section starts at f0 = 1.5 kHz for IB = 4 nA and its frequency error shrinks by only 0.9 a step,
* so the trim must still be off by more than 0.5 % after ten steps.

.subckt wlr_ota VDD VSS INP INN OUT IB
* Draw the reference from VDD through a 0 V source
VREF VDD IB 0

* Push gm (INP - INN) into OUT
BOUT VSS OUT I = 3.1585e8*pow(abs(i(VREF)) + 1e-18, 1.9)*V(INP,INN)

* Inject from VDD
CINJ VDD OUT 100f
.ends
