v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=IBIAS dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {@name} 10 -80 0 0 0.2 0.2 {}
T {A} -55 -15 0 0 0.15 0.15 {}
T {B} 45 -15 0 0 0.15 0.15 {}
T {IBIAS} 5 25 0 0 0.15 0.15 {}
T {VDD} -40 -35 0 0 0.15 0.15 {}
T {VSS} 25 -35 0 0 0.15 0.15 {}
