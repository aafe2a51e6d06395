* Parasitics study fixture: two capacitors from VDD into the output path, CVDD_OUT of 30 fF straight
* into VOUT and CVDD_V1 of 15 fF into V1, which GV1 carries on to VOUT. The smaller one has the larger share.
* CSMALL of 0.4 fF from VDD to VOUT lies below the study's 0.5 fF threshold.

.param r_v1=1e8 r_out=1e8 gm=40n

.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
* first stage
RV1 VIN V1 {r_v1}
C1 V1 VSS 1p

* second stage, gm (V1 - VIN) into VOUT
GV1 VSS VOUT V1 VIN {gm}
ROUT VIN VOUT {r_out}
C2 VOUT VSS 2p

* couplings from VDD
CVDD_OUT VDD VOUT 30f
CVDD_V1 VDD V1 15f
CSMALL VDD VOUT 0.4f

* bias inputs
RB1 IB1 VSS 1meg
RB2 IB2 VSS 1meg
.ends sos_lowpass
