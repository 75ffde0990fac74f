v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PSEUDO-RESISTOR CHAIN} -400 -500 0 0 0.4 0.4 {}
T {eight elements in series, A at the op-amp input, B at OUT} -400 -460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
T {BIAS DISTRIBUTION} -400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MR W=320 L=1 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l4 lab=VDD}
T {reference, weak inversion at 2 uA} -260 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=MC W=140 L=20 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l28 lab=VDD}
T {filter capacitor, 2800 um^2 of lvt gate held to VDD, the mirrors' source, so supply ripple leaves their V_SG alone; inverted at every corner since V_SG is 0.55 V or more} 1440 60 0 0 0.2 0.2 {}
T {filter resistor, fourteen long lvt transmission gates in triode; IBIAS sits 0.6 to 1.6 V, and the NMOS carries the low end, the PMOS the high end} -300 160 0 0 0.2 0.2 {}
T {ELEMENTS} -400 300 0 0 0.2 0.2 {}
C {boomr_element.sym} -300 500 0 0 {name=xe1}
C {devices/lab_pin.sym} -380 480 0 0 {name=l29 lab=A}
C {devices/lab_pin.sym} -220 480 0 1 {name=l30 lab=N1}
C {devices/lab_pin.sym} -320 570 0 1 {name=l31 lab=Z1}
C {devices/lab_pin.sym} -380 460 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} -380 540 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 350 0 0 {name=MO1 W=54 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 380 0 1 {name=l34 lab=Z1}
C {devices/lab_pin.sym} -320 350 0 0 {name=l35 lab=PG}
C {devices/lab_pin.sym} -280 320 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} -280 350 0 1 {name=l37 lab=VDD}
C {boomr_element.sym} -50 500 0 0 {name=xe2}
C {devices/lab_pin.sym} -130 480 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 30 480 0 1 {name=l39 lab=N2}
C {devices/lab_pin.sym} -70 570 0 1 {name=l40 lab=Z2}
C {devices/lab_pin.sym} -130 460 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -130 540 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -50 350 0 0 {name=MO2 W=54 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -30 380 0 1 {name=l43 lab=Z2}
C {devices/lab_pin.sym} -70 350 0 0 {name=l44 lab=PG}
C {devices/lab_pin.sym} -30 320 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -30 350 0 1 {name=l46 lab=VDD}
C {boomr_element.sym} 200 500 0 0 {name=xe3}
C {devices/lab_pin.sym} 120 480 0 0 {name=l47 lab=N2}
C {devices/lab_pin.sym} 280 480 0 1 {name=l48 lab=N3}
C {devices/lab_pin.sym} 180 570 0 1 {name=l49 lab=Z3}
C {devices/lab_pin.sym} 120 460 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 120 540 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=MO3 W=54 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 380 0 1 {name=l52 lab=Z3}
C {devices/lab_pin.sym} 180 350 0 0 {name=l53 lab=PG}
C {devices/lab_pin.sym} 220 320 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 220 350 0 1 {name=l55 lab=VDD}
C {boomr_element.sym} 450 500 0 0 {name=xe4}
C {devices/lab_pin.sym} 370 480 0 0 {name=l56 lab=N3}
C {devices/lab_pin.sym} 530 480 0 1 {name=l57 lab=N4}
C {devices/lab_pin.sym} 430 570 0 1 {name=l58 lab=Z4}
C {devices/lab_pin.sym} 370 460 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 370 540 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 350 0 0 {name=MO4 W=54 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 380 0 1 {name=l61 lab=Z4}
C {devices/lab_pin.sym} 430 350 0 0 {name=l62 lab=PG}
C {devices/lab_pin.sym} 470 320 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 470 350 0 1 {name=l64 lab=VDD}
C {boomr_element.sym} 700 500 0 0 {name=xe5}
C {devices/lab_pin.sym} 620 480 0 0 {name=l65 lab=N4}
C {devices/lab_pin.sym} 780 480 0 1 {name=l66 lab=N5}
C {devices/lab_pin.sym} 680 570 0 1 {name=l67 lab=Z5}
C {devices/lab_pin.sym} 620 460 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 620 540 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 350 0 0 {name=MO5 W=54 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 380 0 1 {name=l70 lab=Z5}
C {devices/lab_pin.sym} 680 350 0 0 {name=l71 lab=PG}
C {devices/lab_pin.sym} 720 320 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 720 350 0 1 {name=l73 lab=VDD}
C {boomr_element.sym} 950 500 0 0 {name=xe6}
C {devices/lab_pin.sym} 870 480 0 0 {name=l74 lab=N5}
C {devices/lab_pin.sym} 1030 480 0 1 {name=l75 lab=N6}
C {devices/lab_pin.sym} 930 570 0 1 {name=l76 lab=Z6}
C {devices/lab_pin.sym} 870 460 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 870 540 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 350 0 0 {name=MO6 W=54 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 380 0 1 {name=l79 lab=Z6}
C {devices/lab_pin.sym} 930 350 0 0 {name=l80 lab=PG}
C {devices/lab_pin.sym} 970 320 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 970 350 0 1 {name=l82 lab=VDD}
C {boomr_element.sym} 1200 500 0 0 {name=xe7}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l83 lab=N6}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l84 lab=N7}
C {devices/lab_pin.sym} 1180 570 0 1 {name=l85 lab=Z7}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1120 540 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=MO7 W=54 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l88 lab=Z7}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l89 lab=PG}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l91 lab=VDD}
C {boomr_element.sym} 1450 500 0 0 {name=xe8}
C {devices/lab_pin.sym} 1370 480 0 0 {name=l92 lab=N7}
C {devices/lab_pin.sym} 1530 480 0 1 {name=l93 lab=B}
C {devices/lab_pin.sym} 1430 570 0 1 {name=l94 lab=Z8}
C {devices/lab_pin.sym} 1370 460 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1370 540 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 350 0 0 {name=MO8 W=54 L=1 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 380 0 1 {name=l97 lab=Z8}
C {devices/lab_pin.sym} 1430 350 0 0 {name=l98 lab=PG}
C {devices/lab_pin.sym} 1470 320 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1470 350 0 1 {name=l100 lab=VDD}
T {outputs at 54/320 of the reference (I_D = 0.35 uA on 1 Mohm), weak inversion; the ratio sets tz1 at tt} -300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=MF1 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l501 lab=F1}
C {devices/lab_pin.sym} -320 100 0 0 {name=l502 lab=VDD}
C {devices/lab_pin.sym} -280 130 0 1 {name=l503 lab=IBIAS}
C {devices/lab_pin.sym} -280 100 0 1 {name=l504 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=MF2 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l505 lab=F2}
C {devices/lab_pin.sym} -220 100 0 0 {name=l506 lab=VDD}
C {devices/lab_pin.sym} -180 130 0 1 {name=l507 lab=F1}
C {devices/lab_pin.sym} -180 100 0 1 {name=l508 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=MF3 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 1 {name=l509 lab=F3}
C {devices/lab_pin.sym} -120 100 0 0 {name=l510 lab=VDD}
C {devices/lab_pin.sym} -80 130 0 1 {name=l511 lab=F2}
C {devices/lab_pin.sym} -80 100 0 1 {name=l512 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MF4 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l513 lab=F4}
C {devices/lab_pin.sym} -20 100 0 0 {name=l514 lab=VDD}
C {devices/lab_pin.sym} 20 130 0 1 {name=l515 lab=F3}
C {devices/lab_pin.sym} 20 100 0 1 {name=l516 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MF5 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l517 lab=F5}
C {devices/lab_pin.sym} 80 100 0 0 {name=l518 lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l519 lab=F4}
C {devices/lab_pin.sym} 120 100 0 1 {name=l520 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MF6 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l521 lab=F6}
C {devices/lab_pin.sym} 180 100 0 0 {name=l522 lab=VDD}
C {devices/lab_pin.sym} 220 130 0 1 {name=l523 lab=F5}
C {devices/lab_pin.sym} 220 100 0 1 {name=l524 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MF7 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l525 lab=F7}
C {devices/lab_pin.sym} 280 100 0 0 {name=l526 lab=VDD}
C {devices/lab_pin.sym} 320 130 0 1 {name=l527 lab=F6}
C {devices/lab_pin.sym} 320 100 0 1 {name=l528 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MF8 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l529 lab=F8}
C {devices/lab_pin.sym} 380 100 0 0 {name=l530 lab=VDD}
C {devices/lab_pin.sym} 420 130 0 1 {name=l531 lab=F7}
C {devices/lab_pin.sym} 420 100 0 1 {name=l532 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MF9 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l533 lab=F9}
C {devices/lab_pin.sym} 480 100 0 0 {name=l534 lab=VDD}
C {devices/lab_pin.sym} 520 130 0 1 {name=l535 lab=F8}
C {devices/lab_pin.sym} 520 100 0 1 {name=l536 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MF10 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l537 lab=F10}
C {devices/lab_pin.sym} 580 100 0 0 {name=l538 lab=VDD}
C {devices/lab_pin.sym} 620 130 0 1 {name=l539 lab=F9}
C {devices/lab_pin.sym} 620 100 0 1 {name=l540 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=MF11 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l541 lab=F11}
C {devices/lab_pin.sym} 680 100 0 0 {name=l542 lab=VDD}
C {devices/lab_pin.sym} 720 130 0 1 {name=l543 lab=F10}
C {devices/lab_pin.sym} 720 100 0 1 {name=l544 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MF12 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l545 lab=F12}
C {devices/lab_pin.sym} 780 100 0 0 {name=l546 lab=VDD}
C {devices/lab_pin.sym} 820 130 0 1 {name=l547 lab=F11}
C {devices/lab_pin.sym} 820 100 0 1 {name=l548 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MF13 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l549 lab=F13}
C {devices/lab_pin.sym} 880 100 0 0 {name=l550 lab=VDD}
C {devices/lab_pin.sym} 920 130 0 1 {name=l551 lab=F12}
C {devices/lab_pin.sym} 920 100 0 1 {name=l552 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MF14 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l553 lab=PG}
C {devices/lab_pin.sym} 980 100 0 0 {name=l554 lab=VDD}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l555 lab=F13}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l556 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 0 0 0 {name=MFP1 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 1 {name=l701 lab=F1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l702 lab=VSS}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l703 lab=IBIAS}
C {devices/lab_pin.sym} -280 0 0 1 {name=l704 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=MFP2 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 1 {name=l705 lab=F2}
C {devices/lab_pin.sym} -220 0 0 0 {name=l706 lab=VSS}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l707 lab=F1}
C {devices/lab_pin.sym} -180 0 0 1 {name=l708 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 0 0 0 {name=MFP3 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 30 0 1 {name=l709 lab=F3}
C {devices/lab_pin.sym} -120 0 0 0 {name=l710 lab=VSS}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l711 lab=F2}
C {devices/lab_pin.sym} -80 0 0 1 {name=l712 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MFP4 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l713 lab=F4}
C {devices/lab_pin.sym} -20 0 0 0 {name=l714 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l715 lab=F3}
C {devices/lab_pin.sym} 20 0 0 1 {name=l716 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MFP5 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l717 lab=F5}
C {devices/lab_pin.sym} 80 0 0 0 {name=l718 lab=VSS}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l719 lab=F4}
C {devices/lab_pin.sym} 120 0 0 1 {name=l720 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MFP6 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l721 lab=F6}
C {devices/lab_pin.sym} 180 0 0 0 {name=l722 lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l723 lab=F5}
C {devices/lab_pin.sym} 220 0 0 1 {name=l724 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MFP7 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l725 lab=F7}
C {devices/lab_pin.sym} 280 0 0 0 {name=l726 lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l727 lab=F6}
C {devices/lab_pin.sym} 320 0 0 1 {name=l728 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MFP8 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l729 lab=F8}
C {devices/lab_pin.sym} 380 0 0 0 {name=l730 lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l731 lab=F7}
C {devices/lab_pin.sym} 420 0 0 1 {name=l732 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MFP9 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l733 lab=F9}
C {devices/lab_pin.sym} 480 0 0 0 {name=l734 lab=VSS}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l735 lab=F8}
C {devices/lab_pin.sym} 520 0 0 1 {name=l736 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MFP10 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l737 lab=F10}
C {devices/lab_pin.sym} 580 0 0 0 {name=l738 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l739 lab=F9}
C {devices/lab_pin.sym} 620 0 0 1 {name=l740 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MFP11 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l741 lab=F11}
C {devices/lab_pin.sym} 680 0 0 0 {name=l742 lab=VSS}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l743 lab=F10}
C {devices/lab_pin.sym} 720 0 0 1 {name=l744 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MFP12 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l745 lab=F12}
C {devices/lab_pin.sym} 780 0 0 0 {name=l746 lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l747 lab=F11}
C {devices/lab_pin.sym} 820 0 0 1 {name=l748 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MFP13 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l749 lab=F13}
C {devices/lab_pin.sym} 880 0 0 0 {name=l750 lab=VSS}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l751 lab=F12}
C {devices/lab_pin.sym} 920 0 0 1 {name=l752 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MFP14 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l753 lab=PG}
C {devices/lab_pin.sym} 980 0 0 0 {name=l754 lab=VSS}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l755 lab=F13}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l756 lab=VDD}
C {devices/lab_pin.sym} -280 570 0 0 {name=llift1 lab=LIFT}
C {devices/lab_pin.sym} -30 570 0 0 {name=llift2 lab=LIFT}
C {devices/lab_pin.sym} 220 570 0 0 {name=llift3 lab=LIFT}
C {devices/lab_pin.sym} 470 570 0 0 {name=llift4 lab=LIFT}
C {devices/lab_pin.sym} 720 570 0 0 {name=llift5 lab=LIFT}
C {devices/lab_pin.sym} 970 570 0 0 {name=llift6 lab=LIFT}
C {devices/lab_pin.sym} 1220 570 0 0 {name=llift7 lab=LIFT}
C {devices/lab_pin.sym} 1470 570 0 0 {name=llift8 lab=LIFT}
T {LIFT} -400 1000 0 0 0.2 0.2 {}
T {holds element 1's Z n U_T ln 2.5 below A, so Mpd keeps about 0.36 V of V_SD on both ranges; LIFT can only sink, so it rests on VSS where Mpd's V_SG exceeds that (slow_cold)} -400 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1150 0 0 {name=MT W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1180 0 1 {name=l_MT_d lab=TAIL}
C {devices/lab_pin.sym} -320 1150 0 0 {name=l_MT_g lab=PG}
C {devices/lab_pin.sym} -280 1120 0 1 {name=l_MT_s lab=VDD}
C {devices/lab_pin.sym} -280 1150 0 1 {name=l_MT_b lab=VDD}
T {tail, 1/80 of the reference: slow loop, bandwidth scales with the range} -260 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1300 0 0 {name=MI1 W=25 L=1 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1330 0 1 {name=l_MI1_d lab=R}
C {devices/lab_pin.sym} -320 1300 0 0 {name=l_MI1_g lab=A}
C {devices/lab_pin.sym} -280 1270 0 1 {name=l_MI1_s lab=TAIL}
C {devices/lab_pin.sym} -280 1300 0 1 {name=l_MI1_b lab=TAIL}
T {senses A; regular Vt keeps TAIL near 1 V, clear of the load's V_GS} -260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MI2 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l_MI2_d lab=Q}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l_MI2_g lab=Z1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l_MI2_s lab=TAIL}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l_MI2_b lab=TAIL}
T {senses Z1; MI1 is 2.5 times wider, so Z1 settles n U_T ln 2.5 below A and element 1's MnB keeps 3 U_T} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=ML1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l_ML1_d lab=Q}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l_ML1_g lab=Q}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l_ML1_s lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l_ML1_b lab=VSS}
T {load diode; lvt for a low V_GS at nanoamps} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 1500 0 0 {name=ML2 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 1470 0 1 {name=l_ML2_d lab=R}
C {devices/lab_pin.sym} -320 1500 0 0 {name=l_ML2_g lab=Q}
C {devices/lab_pin.sym} -280 1530 0 1 {name=l_ML2_s lab=VSS}
C {devices/lab_pin.sym} -280 1500 0 1 {name=l_ML2_b lab=VSS}
T {load output} -260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MS W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l_MS_d lab=LIFT}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l_MS_g lab=R}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l_MS_s lab=VSS}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l_MS_b lab=VSS}
T {sink for the eight follower currents, 16 uA at slow_cold on 1 Mohm with a few mV across} 340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1150 0 0 {name=MLB W=640 L=1 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l_MLB_d lab=LIFT}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l_MLB_g lab=PG}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l_MLB_s lab=VDD}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l_MLB_b lab=VDD}
T {twice the PTAT current into LIFT, so that MS carries enough current for its gm to hold LIFT inside the loop where the followers carry nanoamps (fast_hot, 10 Mohm). MLB is a current source and holds nothing itself} 340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l_cc_p lab=R}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l_cc_n lab=LIFT}
T {Miller capacitor of the lift loop, 3.1 pF from R to LIFT: the crossover is the input pair gm over CC, at most 3 kHz on 10 Mohm and 23 kHz on 1 Mohm, and above it MS holds LIFT as a diode} 640 1480 0 0 0.2 0.2 {}
