* Supply study fixture: ideal transconductor with gm = 10 S/A times IB and 100 fF from VDD to OUT
* The section built from two of these reaches f0 = 1 kHz at IB = 2.330 nA with the study's MIM capacitors.

.subckt wlr_ota VDD VSS INP INN OUT IB
* Draw the reference from VDD through a 0 V source
VREF VDD IB 0

* Push gm (INP - INN) into OUT
BOUT VSS OUT I = 10*(abs(i(VREF)) + 1e-18)*V(INP,INN)

* Inject from VDD
CINJ VDD OUT 100f
.ends
