* Ideal section fed through a noisy input resistor and followed by a memoryless cubic

* Transconductance per ampere of reference, C1 = C2, output polynomial about vcm, input resistor
.param k=10 cap=5p vcm=1.2 a=1 b=1 c=0 rinput=1e6

.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
* Draw each reference from VDD through a 0 V source
VREF1 VDD IB1 0
VREF2 VDD IB2 0

* Pass VIN to VI through the only noisy element, which carries no current, so that the filter shapes its 4kTR
RINPUT VIN VI {rinput}

* Filter VI into VF with gm1 = gm2 = k Iref, which gives w0 = k Iref / C and Q = 1
B1 VSS V1 I = {k}*abs(i(VREF1))*V(VI,VF)
B2 VSS VF I = {k}*abs(i(VREF2))*V(V1,VF)
C1 V1 VSS {cap}
C2 VF VSS {cap}

* Bend the filtered signal u = V(VF) - vcm into VOUT = vcm + a u + c u^2 + b u^3
BOUT VOUT VSS V = {vcm} + {a}*(V(VF)-{vcm}) + {c}*(V(VF)-{vcm})*(V(VF)-{vcm}) + {b}*(V(VF)-{vcm})*(V(VF)-{vcm})*(V(VF)-{vcm})

* Hold V1 and VF at VIN at DC even without bias, without noise
R1 V1 VIN 1e15 noisy=0
R2 VF VIN 1e15 noisy=0
.ends
