* Ideal section with 50 fF from VDD to V1, ten times the coupling

* Transconductance per ampere of reference, C1 = C2, supply coupling to V1 and the Q slope
.param k=10 cap=5p cx=50f iq=3.14159265n rise=0

.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
* Draw each reference from VDD through a 0 V source
VREF1 VDD IB1 0
VREF2 VDD IB2 0

* Drive V1 and VOUT with gm1 = k Iref (Iref/iq)^rise and gm2 = k Iref (Iref/iq)^-rise
* This keeps w0 = k Iref / C and gives Q = sqrt(gm1 / gm2) = (Iref/iq)^rise.
* Offset each reference by 1e-18 A so that the power has a finite slope at the first iteration.
B1 VSS V1 I = {k}*(abs(i(VREF1)) + 1e-18)*pow((abs(i(VREF1)) + 1e-18)/{iq}, {rise})*V(VIN,VOUT)
B2 VSS VOUT I = {k}*(abs(i(VREF2)) + 1e-18)*pow((abs(i(VREF2)) + 1e-18)/{iq}, -{rise})*V(V1,VOUT)
C1 V1 VSS {cap}
C2 VOUT VSS {cap}
CX VDD V1 {cx}

* Hold V1 and VOUT at VIN at DC even without bias
* At 1e-15 S the path is below 1e-5 of the smallest gm that the benches set.
R1 V1 VIN 1e15
R2 VOUT VIN 1e15
.ends
