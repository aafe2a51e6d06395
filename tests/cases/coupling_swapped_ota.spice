* Ideal transconductor stand-in for wlr_ota with its inputs swapped

* Transconductance per ampere of reference, its exponent and input loads
.param gm_per_ampere=10 gm_exponent=1 c_inp=0 c_inn=0

.subckt wlr_ota VDD VSS INN INP OUT IB
* Draw the reference from VDD through a 0 V source
VREF VDD IB 0

* Drive the output with gm = gm_per_ampere * Iref^gm_exponent and no lag
* Offset the reference by 1e-18 A so that the power has a finite slope at the first iteration.
BOUT VSS OUT I = {gm_per_ampere}*pow(abs(i(VREF)) + 1e-18, {gm_exponent})*V(INP,INN)

* Load the inputs
CINP INP VSS {c_inp}
CINN INN VSS {c_inn}
.ends
