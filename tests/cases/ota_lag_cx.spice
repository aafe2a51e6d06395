* Ideal transconductor stand-in for wlr_ota with a capacitance from INP to OUT

* Transconductance per ampere of reference, capacitance from INP to OUT and input loads
.param gm_per_ampere=1 c_cross=100f c_inp=200f c_inn=450f

.subckt wlr_ota VDD VSS INP INN OUT IB
* Draw the reference from VDD through a 0 V source
VREF VDD IB 0

* Drive the output with gm = gm_per_ampere Iref and no lag
BOUT VSS OUT I = {gm_per_ampere}*i(VREF)*V(INP,INN)

* Pass a leading current from INP to OUT
CCROSS INP OUT {c_cross}

* Load the inputs
CINP INP VSS {c_inp}
CINN INN VSS {c_inn}
.ends
