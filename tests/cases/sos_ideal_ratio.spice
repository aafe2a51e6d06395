* Ideal section with its own C1 and C2: gm = k Iref, no lag, so Q = sqrt(gm1 C2 / (gm2 C1))

* Transconductance per ampere of reference and the two capacitors
.param k=10 c1=5p c2=5p

.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
* Draw each reference from VDD through a 0 V source
VREF1 VDD IB1 0
VREF2 VDD IB2 0

* Drive V1 and VOUT with gm1 = k IB1 and gm2 = k IB2
B1 VSS V1 I = {k}*abs(i(VREF1))*V(VIN,VOUT)
B2 VSS VOUT I = {k}*abs(i(VREF2))*V(V1,VOUT)
C1 V1 VSS {c1}
C2 VOUT VSS {c2}

* Hold V1 and VOUT at VIN at DC even without bias
* At 1e-15 S the path is below 1e-5 of the smallest gm that the benches set.
R1 V1 VIN 1e15
R2 VOUT VIN 1e15
.ends
