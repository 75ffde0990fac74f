v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -20 50 -20 70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 20 50 20 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=Z dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=LIFT dir=inout}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 -70 0 0 0.2 0.2 {}
T {A} -55 -30 0 0 0.15 0.15 {}
T {B} 45 -30 0 0 0.15 0.15 {}
T {Z} -25 35 0 0 0.15 0.15 {}
T {VDD} -55 -45 0 0 0.15 0.15 {}
T {VSS} -55 30 0 0 0.15 0.15 {}
T {LIFT} 5 35 0 0 0.15 0.15 {}
