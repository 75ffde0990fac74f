v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 130 -40 130 40 {}
L 4 130 40 -130 40 {}
L 4 -130 40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 130 0 150 0 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VDD dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=VSS dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=SEL1M dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=IPTAT dir=out}
T {VDD} -125 -26 0 0 0.2 0.2 {}
T {VSS} -125 -6 0 0 0.2 0.2 {}
T {SEL1M} -125 14 0 0 0.2 0.2 {}
T {IPTAT} 125 -6 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
