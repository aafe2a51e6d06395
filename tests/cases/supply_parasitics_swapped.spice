* Parasitics study fixture: the same section with CVDD_V1 of 15 fF ahead of CVDD_OUT of 30 fF in the file,
* so that the larger share comes first in the file. CSMALL of 0.4 fF lies below the 0.5 fF threshold.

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
CVDD_V1 VDD V1 15f
CVDD_OUT VDD VOUT 30f
CSMALL VDD VOUT 0.4f

* bias inputs
RB1 IB1 VSS 1meg
RB2 IB2 VSS 1meg
.ends sos_lowpass
