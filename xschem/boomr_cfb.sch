v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEEDBACK CAPACITORS} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=SEL1M}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=OUT}
T {0.82 pF, always in; top plate on IN, bottom plate on the driven OUT; below 0.8 pF the chain's ladder peaks on 10 Mohm at fast_hot} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l4 lab=OUT}
T {0.10 pF more on the 1 Mohm range (0.92 pF in all)} 20 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MS1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l6 lab=IN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l7 lab=SEL1M}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 lab=VSS}
T {joins C1A to IN; both sides sit at 0.4 V, so an NMOS is fully on} 340 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l10 lab=VREF}
C {devices/lab_pin.sym} 580 200 0 0 {name=l11 lab=SELB}
C {devices/lab_pin.sym} 620 200 0 1 {name=l12 lab=VSS}
T {parks C1A on VREF on the 10 Mohm range} 640 170 0 0 0.2 0.2 {}
T {SELECT INVERTER} -400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MIP W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 480 0 1 {name=l13 lab=SELB}
C {devices/lab_pin.sym} 320 420 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 280 450 0 0 {name=l15 lab=SEL1M}
C {devices/lab_pin.sym} 320 450 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l17 lab=SELB}
C {devices/lab_pin.sym} 320 630 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l19 lab=SEL1M}
C {devices/lab_pin.sym} 320 600 0 1 {name=l20 lab=VSS}
T {ESTIMATED LOADS} -400 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CBP value=25f}
C {devices/lab_pin.sym} 0 770 0 1 {name=l40 lab=OUT}
C {devices/lab_pin.sym} 0 830 0 1 {name=l41 lab=VSS}
T {estimate: bottom plates of C10 and C1A to substrate and the OUT wiring} 20 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 800 0 0 {name=CX value=3f}
C {devices/lab_pin.sym} 300 770 0 1 {name=l42 lab=X}
C {devices/lab_pin.sym} 300 830 0 1 {name=l43 lab=VSS}
T {estimate: switch junctions and wiring at X} 320 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 800 0 0 {name=CIN value=5f}
C {devices/lab_pin.sym} 600 770 0 1 {name=l44 lab=IN}
C {devices/lab_pin.sym} 600 830 0 1 {name=l45 lab=VSS}
T {estimate: MS1 junction and IN wiring} 620 790 0 0 0.2 0.2 {}
