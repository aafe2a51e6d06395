* Ideal transconductor stand-in for wlr_ota whose output lags through one RC pole

* Transconductance per ampere of reference, time constant of the pole and input loads
.param gm_per_ampere=10 tau=20u c_inp=200f c_inn=450f

.subckt wlr_ota VDD VSS INP INN OUT IB
* Draw the reference from VDD through a 0 V source
VREF VDD IB 0

* Delay the input difference through one pole at 1 / (2 pi tau)
BDIFF DIFF VSS V = V(INP,INN)
RLAG DIFF LAG {tau/1e-12}
CLAG LAG VSS 1p

* Drive the output with gm = gm_per_ampere Iref from the delayed difference
BOUT VSS OUT I = {gm_per_ampere}*i(VREF)*V(LAG,VSS)

* Load the inputs
CINP INP VSS {c_inp}
CINN INN VSS {c_inn}
.ends
