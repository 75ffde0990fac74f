v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 -60 50 {}
L 4 -60 -50 60 0 {}
L 4 -60 50 60 0 {}
L 4 0 -60 0 -25 {}
L 4 0 25 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -55 -20 -45 -20 {}
L 4 -50 -25 -50 -15 {}
L 4 -55 20 -45 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INM dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 10 -45 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {INP} -75 -35 0 0 0.15 0.15 {}
T {INM} -75 25 0 0 0.15 0.15 {}
T {OUT} 65 -15 0 0 0.15 0.15 {}
