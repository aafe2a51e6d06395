v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wlr_ota: wide-linear-range OTA, well-input pair with gate degeneration and bump transistors} 0 -560 0 0 0.4 0.4 {}
N 20 -370 20 -350 {lab=NB}
N 20 -430 20 -450 {lab=VDD}
N -20 -400 -50 -400 {lab=IB}
N 20 -400 50 -400 {lab=VDD}
N 20 -220 20 -200 {lab=IB}
N 20 -280 20 -300 {lab=NB}
N -20 -250 -50 -250 {lab=IB}
N 20 -250 50 -250 {lab=VDD}
N 270 -370 270 -350 {lab=NT}
N 270 -430 270 -450 {lab=VDD}
N 230 -400 200 -400 {lab=IB}
N 270 -400 300 -400 {lab=VDD}
N 270 -220 270 -200 {lab=VS}
N 270 -280 270 -300 {lab=NT}
N 230 -250 200 -250 {lab=IB}
N 270 -250 300 -250 {lab=VDD}
N 520 -70 520 -50 {lab=D1}
N 520 -130 520 -150 {lab=VS}
N 480 -100 450 -100 {lab=D1}
N 520 -100 550 -100 {lab=INP}
N 770 -70 770 -50 {lab=D2}
N 770 -130 770 -150 {lab=VS}
N 730 -100 700 -100 {lab=D2}
N 770 -100 800 -100 {lab=INN}
N 520 70 520 50 {lab=D1}
N 520 130 520 150 {lab=VSS}
N 480 100 450 100 {lab=D1}
N 520 100 550 100 {lab=VSS}
N 770 70 770 50 {lab=D2}
N 770 130 770 150 {lab=VSS}
N 730 100 700 100 {lab=D2}
N 770 100 800 100 {lab=VSS}
N 270 -30 270 -50 {lab=VS}
N 270 30 270 50 {lab=BM}
N 230 0 200 0 {lab=D1}
N 270 0 300 0 {lab=VSS}
N 270 120 270 100 {lab=BM}
N 270 180 270 200 {lab=VSS}
N 230 150 200 150 {lab=D2}
N 270 150 300 150 {lab=VSS}
N 1020 220 1020 200 {lab=NO1}
N 1020 280 1020 300 {lab=VSS}
N 980 250 950 250 {lab=D1}
N 1020 250 1050 250 {lab=VSS}
N 1020 70 1020 50 {lab=OUT}
N 1020 130 1020 150 {lab=NO1}
N 980 100 950 100 {lab=VCN}
N 1020 100 1050 100 {lab=VSS}
N 1270 220 1270 200 {lab=NO2}
N 1270 280 1270 300 {lab=VSS}
N 1230 250 1200 250 {lab=D2}
N 1270 250 1300 250 {lab=VSS}
N 1270 70 1270 50 {lab=PG}
N 1270 130 1270 150 {lab=NO2}
N 1230 100 1200 100 {lab=VCN}
N 1270 100 1300 100 {lab=VSS}
N 1270 -370 1270 -350 {lab=PM1}
N 1270 -430 1270 -450 {lab=VDD}
N 1230 -400 1200 -400 {lab=PG}
N 1270 -400 1300 -400 {lab=VDD}
N 1270 -220 1270 -200 {lab=PG}
N 1270 -280 1270 -300 {lab=PM1}
N 1230 -250 1200 -250 {lab=PG}
N 1270 -250 1300 -250 {lab=VDD}
N 1020 -370 1020 -350 {lab=PM2}
N 1020 -430 1020 -450 {lab=VDD}
N 980 -400 950 -400 {lab=PG}
N 1020 -400 1050 -400 {lab=VDD}
N 1020 -220 1020 -200 {lab=OUT}
N 1020 -280 1020 -300 {lab=PM2}
N 980 -250 950 -250 {lab=PG}
N 1020 -250 1050 -250 {lab=VDD}
N 1520 -430 1520 -450 {lab=VDD}
N 1520 -370 1520 -350 {lab=NR}
N 1480 -400 1450 -400 {lab=IB}
N 1520 -400 1550 -400 {lab=VDD}
N 1520 -280 1520 -300 {lab=NR}
N 1520 -220 1520 -200 {lab=VCN}
N 1480 -250 1450 -250 {lab=IB}
N 1520 -250 1550 -250 {lab=VDD}
N 1520 70 1520 50 {lab=VCN}
N 1520 130 1520 150 {lab=VSS}
N 1480 100 1450 100 {lab=VCN}
N 1520 100 1550 100 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=XPB1 W=8 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=XPB2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=XPT1 W=8 L=16 nf=1 mult=8 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 250 -250 0 0 {name=XPT2 W=8 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=XMA W=16 L=2 nf=2 mult=10 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=XMB W=16 L=2 nf=2 mult=10 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=XND1 W=20 L=2.4 nf=4 mult=10 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=XND2 W=20 L=2.4 nf=4 mult=10 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=XBU1 W=2 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=XBU2 W=2 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=XNO1 W=20 L=2.4 nf=4 mult=10 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=XNC1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=XNO2 W=20 L=2.4 nf=4 mult=10 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=XNC2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -400 0 0 {name=XPM1 W=8 L=8 nf=1 mult=10 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -250 0 0 {name=XPC1 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=XPM2 W=8 L=8 nf=1 mult=10 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=XPC2 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=XPR1 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=XPR2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=XNB W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=""}
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -450 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -50 -400 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 50 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -300 0 1 {name=l6 sig_type=std_logic lab=NB}
C {lab_pin.sym} -50 -250 0 0 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} 50 -250 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -350 0 1 {name=l9 sig_type=std_logic lab=NT}
C {lab_pin.sym} 270 -450 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -400 0 0 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -200 0 1 {name=l13 sig_type=std_logic lab=VS}
C {lab_pin.sym} 270 -300 0 1 {name=l14 sig_type=std_logic lab=NT}
C {lab_pin.sym} 200 -250 0 0 {name=l15 sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -50 0 1 {name=l17 sig_type=std_logic lab=D1}
C {lab_pin.sym} 520 -150 0 1 {name=l18 sig_type=std_logic lab=VS}
C {lab_pin.sym} 450 -100 0 0 {name=l19 sig_type=std_logic lab=D1}
C {lab_pin.sym} 550 -100 0 1 {name=l20 sig_type=std_logic lab=INP}
C {lab_pin.sym} 770 -50 0 1 {name=l21 sig_type=std_logic lab=D2}
C {lab_pin.sym} 770 -150 0 1 {name=l22 sig_type=std_logic lab=VS}
C {lab_pin.sym} 700 -100 0 0 {name=l23 sig_type=std_logic lab=D2}
C {lab_pin.sym} 800 -100 0 1 {name=l24 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 50 0 1 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} 520 150 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 100 0 0 {name=l27 sig_type=std_logic lab=D1}
C {lab_pin.sym} 550 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 50 0 1 {name=l29 sig_type=std_logic lab=D2}
C {lab_pin.sym} 770 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 100 0 0 {name=l31 sig_type=std_logic lab=D2}
C {lab_pin.sym} 800 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -50 0 1 {name=l33 sig_type=std_logic lab=VS}
C {lab_pin.sym} 270 50 0 1 {name=l34 sig_type=std_logic lab=BM}
C {lab_pin.sym} 200 0 0 0 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} 300 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l37 sig_type=std_logic lab=BM}
C {lab_pin.sym} 270 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 150 0 0 {name=l39 sig_type=std_logic lab=D2}
C {lab_pin.sym} 300 150 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l41 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 1020 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 250 0 0 {name=l43 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1050 250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 50 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 150 0 1 {name=l46 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 950 100 0 0 {name=l47 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1050 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 200 0 1 {name=l49 sig_type=std_logic lab=NO2}
C {lab_pin.sym} 1270 300 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 250 0 0 {name=l51 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1300 250 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 50 0 1 {name=l53 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1270 150 0 1 {name=l54 sig_type=std_logic lab=NO2}
C {lab_pin.sym} 1200 100 0 0 {name=l55 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1300 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -350 0 1 {name=l57 sig_type=std_logic lab=PM1}
C {lab_pin.sym} 1270 -450 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -400 0 0 {name=l59 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1300 -400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -200 0 1 {name=l61 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1270 -300 0 1 {name=l62 sig_type=std_logic lab=PM1}
C {lab_pin.sym} 1200 -250 0 0 {name=l63 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1300 -250 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -350 0 1 {name=l65 sig_type=std_logic lab=PM2}
C {lab_pin.sym} 1020 -450 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 950 -400 0 0 {name=l67 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1050 -400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 -300 0 1 {name=l70 sig_type=std_logic lab=PM2}
C {lab_pin.sym} 950 -250 0 0 {name=l71 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1050 -250 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {iopin.sym} -250 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -250 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -250 -320 0 0 {name=p3 lab=INP}
C {iopin.sym} -250 -280 0 0 {name=p4 lab=INN}
C {iopin.sym} -250 -240 0 0 {name=p5 lab=OUT}
C {iopin.sym} -250 -200 0 0 {name=p6 lab=IB}
C {lab_pin.sym} 1520 -450 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -350 0 1 {name=l102 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1450 -400 0 0 {name=l103 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1550 -400 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -300 0 1 {name=l105 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1520 -200 0 1 {name=l106 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1450 -250 0 0 {name=l107 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1550 -250 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 50 0 1 {name=l109 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1520 150 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 100 0 0 {name=l111 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1550 100 0 1 {name=l112 sig_type=std_logic lab=VSS}
