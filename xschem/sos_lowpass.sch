v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sos_lowpass: second-order lowpass section, two OTAs on MIM capacitors C1 (V1) and C2 (VOUT)} 0 -260 0 0 0.4 0.4 {}
N -80 -50 -120 -50 {lab=VDD}
N -80 50 -120 50 {lab=VSS}
N -80 -20 -120 -20 {lab=VIN}
N -80 0 -120 0 {lab=VOUT}
N -80 20 -120 20 {lab=IB1}
N 80 0 120 0 {lab=V1}
N 320 -50 280 -50 {lab=VDD}
N 320 50 280 50 {lab=VSS}
N 320 -20 280 -20 {lab=V1}
N 320 0 280 0 {lab=VOUT}
N 320 20 280 20 {lab=IB2}
N 480 0 520 0 {lab=VOUT}
N 200 120 200 100 {lab=V1}
N 200 180 200 200 {lab=VSS}
N 600 120 600 100 {lab=VOUT}
N 600 180 600 200 {lab=VSS}
C {wlr_ota.sym} 0 0 0 0 {name=x1}
C {wlr_ota.sym} 400 0 0 0 {name=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=C1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=36 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=C2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=24 spiceprefix=X}
C {lab_pin.sym} -120 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 50 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -20 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -120 0 0 0 {name=l4 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -120 20 0 0 {name=l5 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 120 0 0 1 {name=l6 sig_type=std_logic lab=V1}
C {lab_pin.sym} 280 -50 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 50 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -20 0 0 {name=l9 sig_type=std_logic lab=V1}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 280 20 0 0 {name=l11 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 200 100 0 1 {name=l13 sig_type=std_logic lab=V1}
C {lab_pin.sym} 200 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 100 0 1 {name=l15 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 600 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VIN}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=IB1}
C {iopin.sym} -300 0 0 0 {name=p6 lab=IB2}
