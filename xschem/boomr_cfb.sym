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
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -20 -70 -20 -50 {}
L 4 20 50 20 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VREF dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=SEL1M dir=in}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VDD dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 10 -70 0 0 0.2 0.2 {}
T {IN} -55 -30 0 0 0.15 0.15 {}
T {OUT} 35 -30 0 0 0.15 0.15 {}
T {VREF} -55 10 0 0 0.15 0.15 {}
T {SEL1M} -55 30 0 0 0.15 0.15 {}
T {VDD} -15 -45 0 0 0.15 0.15 {}
T {VSS} 25 35 0 0 0.15 0.15 {}
