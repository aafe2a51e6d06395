v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l m=@m"
template="name=X1 w=1u l=10u m=1"
}
V {}
S {}
E {}
L 4 -20 -40 20 -40 {}
L 4 20 -40 20 40 {}
L 4 20 40 -20 40 {}
L 4 -20 40 -20 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=D dir=inout}
L 7 0 -60 0 -40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=G dir=inout}
L 7 -40 0 -20 0 {}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
L 7 0 40 0 60 {}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
L 7 20 0 40 0 {}
T {D} 5 -55 0 0 0.15 0.15 {}
T {G} -35 -15 0 0 0.15 0.15 {}
T {S} 5 45 0 0 0.15 0.15 {}
T {B} 25 -15 0 0 0.15 0.15 {}
T {x24} -15 -5 0 0 0.2 0.2 {}
T {@name} 25 25 0 0 0.2 0.2 {}
T {w=@w l=@l m=@m} 25 40 0 0 0.15 0.15 {}
