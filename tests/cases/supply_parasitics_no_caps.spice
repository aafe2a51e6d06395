* Parasitics study fixture: a section of resistors and a transconductor without any capacitor

.subckt sos_lowpass VDD VSS VIN VOUT IB1 IB2
RV1 VIN V1 100meg
GV1 VSS VOUT V1 VIN 40n
ROUT VIN VOUT 100meg
RB1 IB1 VSS 1meg
RB2 IB2 VSS 1meg
.ends sos_lowpass
