* Known-transconductance stand-in for wlr_ota

.model fixture_pmos pmos level=1 vto=-0.5 kp=50u lambda=0
.model fixture_nmos nmos level=1 vto=0.5 kp=50u lambda=0

.subckt fixture_pfet d g s b w=1u l=1u
msky130_fd_pr__pfet_01v8 d g s b fixture_pmos w={w} l={l}
.ends

.subckt fixture_nfet d g s b w=1u l=1u
msky130_fd_pr__nfet_01v8 d g s b fixture_nmos w={w} l={l}
.ends

* Mirror the reference eight times into the tail, as XPT1 over XPB1 does
.subckt wlr_ota VDD VSS INP INN OUT IB
XPB1 IB IB VDD VDD fixture_pfet w=1u l=1u
XPT2 VS IB VDD VDD fixture_pfet w=8u l=1u
VTAIL VS VSR 0
RVS VSR VSS 1meg

* Split the tail with Ib/gm = 0.5 V
XND1 D1 D1 VSS VSS fixture_nfet
XND2 D2 D2 VSS VSS fixture_nfet
BA VDD D1 I = i(VTAIL)*(0.5 - V(INP,INN))
BB VDD D2 I = i(VTAIL)*(0.5 + V(INP,INN))

* Drive the output with a mirror gain of 3
BOUT VSS OUT I = 3*2*i(VTAIL)*V(INP,INN)
.ends
