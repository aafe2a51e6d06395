v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stack_mirror: a stack16 diode beside a stack4 output, for the size table's test of xschem's stack netlist} -200 -200 0 0 0.3 0.3 {}
C {lv_nmos_stack16.sym} 0 0 0 0 {name=XND1 w=2.8u l=10u m=1}
C {lv_nmos_stack4.sym} 200 0 0 0 {name=XNO1 w=300n l=10u m=2}
N 0 -60 0 -80 {lab=IN}
N -40 0 -60 0 {lab=IN}
N 0 60 0 80 {lab=VSS}
N 40 0 60 0 {lab=VSS}
N 200 -60 200 -80 {lab=OUT}
N 160 0 140 0 {lab=IN}
N 200 60 200 80 {lab=VSS}
N 240 0 260 0 {lab=VSS}
C {lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 80 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -80 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 80 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=VSS}
