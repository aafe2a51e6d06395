* Ideal section of two named OTAs, each with a pair source at the mean of its inputs less a fixed drop

* Transconductance per ampere of reference, C1 = C2, and the source's drop under the mean of its inputs
.param k=10 cap=5p drop=0.1

.subckt ideal_ota VDD VSS INP INN OUT IB
* Draw the reference from VDD through a 0 V source, and drive OUT with gm = k Iref
VREF VDD IB 0
B1 VSS OUT I = {k}*abs(i(VREF))*V(INP,INN)

* Hold the source so that its forward bias over the lower input is |INP - INN|/2 - drop
BVS VS VSS V = (V(INP) + V(INN))/2 - {drop}
.ends

.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
x1 VDD VSS VIN VOUT V1 IB1 ideal_ota
x2 VDD VSS V1 VOUT VOUT IB2 ideal_ota
C1 V1 VSS {cap}
C2 VOUT VSS {cap}

* Hold V1 and VOUT at VIN at DC even without bias
R1 V1 VIN 1e15
R2 VOUT VIN 1e15
.ends
