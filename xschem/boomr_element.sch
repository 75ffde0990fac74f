v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PSEUDO-RESISTOR ELEMENT} 0 -300 0 0 0.4 0.4 {}
T {pair at V_DS = 0, wide for the 0.4 V input end} 0 -260 0 0 0.2 0.2 {}
T {L = 1 for THD (element bench), W/L = 300} 0 -240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=Z}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=LIFT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mp1 W=300 L=1 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=M}
T {well on its outer node} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=Mp2 W=300 L=1 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=B}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=G}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=M}
T {mirror of Mp1} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=Mn W=200 L=0.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=M}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=G}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=G}
T {follower, twice MnB; own p-well in deep n-well, body on G} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=MnB W=100 L=0.5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=Z}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=LIFT}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=LIFT}
T {follower sink, same L as Mn; N_f = 2 keeps the slope-factor spread of n U_T ln N_f small; own p-well on LIFT so V_SB = 0 as in Mpd} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=Mpd W=60 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l17 lab=Z}
C {devices/lab_pin.sym} 620 150 0 1 {name=l18 lab=Z}
C {devices/lab_pin.sym} 580 150 0 0 {name=l19 lab=LIFT}
C {devices/lab_pin.sym} 620 180 0 1 {name=l20 lab=VSS}
T {pseudo mirror, six of the pair's fingers (S = 5); gate on LIFT with MnB's source, so V_SD is held near 0.4 V on both ranges} 640 130 0 0 0.2 0.2 {}
