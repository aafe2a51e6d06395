v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
L 7 -80 -50 -60 -50 {}
T {VDD} -55 -54 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 7 -80 50 -60 50 {}
T {VSS} -55 46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=inout}
L 7 -80 -20 -60 -20 {}
T {INP} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=inout}
L 7 -80 0 -60 0 {}
T {INN} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
L 7 60 0 80 0 {}
T {OUT} 55 -4 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IB dir=inout}
L 7 -80 20 -60 20 {}
T {IB} -55 16 0 0 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
