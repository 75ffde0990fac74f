v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -820 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 40 -780 0 0 {name=p4 lab=INM}
C {devices/opin.sym} 40 -740 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=M1
W=70
L=3
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l2 lab=INM}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l4 lab=TAIL}
T {Moderate-inversion lvt pair, IC 2.3 to 3.8 over the corners (ota bench). Its n-well is on TAIL, because a well on VDD puts the gate-to-well capacitance between VDD and IN. 210 um2 each keeps sigma Vos near 1 mV.} 180 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -700 0 0 {name=M2
W=70
L=3
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -670 0 1 {name=l5 lab=D2}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 640 -730 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l8 lab=TAIL}
T {Matched to M1.} 600 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -700 0 0 {name=M3
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -730 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l10 lab=D1}
C {devices/lab_pin.sym} 1060 -670 0 1 {name=l11 lab=S3}
C {devices/lab_pin.sym} 1060 -700 0 1 {name=l12 lab=VSS}
T {Load mirror. D1 sits near the lvt M6 gate, so there is no systematic offset, and 0.3 V below TAIL at fast_hot, so the pair stays saturated.} 1020 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -700 0 0 {name=M4
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -730 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l14 lab=D1}
C {devices/lab_pin.sym} 1480 -670 0 1 {name=l15 lab=S4}
C {devices/lab_pin.sym} 1480 -700 0 1 {name=l16 lab=VSS}
T {Matched to M3.} 1440 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -440 0 0 {name=M5
W=32
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l20 lab=VDD}
T {Tail, four MB4 units (21 uA at tt).} 180 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -440 0 0 {name=M6
W=64
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -470 0 1 {name=l21 lab=X6}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l22 lab=D2}
C {devices/lab_pin.sym} 640 -410 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 640 -440 0 1 {name=l24 lab=VSS}
T {Second stage. The lvt device holds D2 near 0.56 V, level with D1. Short L keeps the load on D2 small, and 1.6 mS puts the output pole well above GBW with 6 pF.} 600 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -440 0 0 {name=MC
W=64
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -470 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l26 lab=NC}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l27 lab=X6}
C {devices/lab_pin.sym} 1060 -440 0 1 {name=l28 lab=VSS}
T {Cascode on M6, which keeps A0 near 85 dB at fast_hot.} 1020 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -440 0 0 {name=M7
W=128
L=2
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -410 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 1440 -440 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 1480 -470 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1480 -440 0 1 {name=l32 lab=VDD}
T {Output source, sixteen MB4 units (86 uA at tt).} 1440 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MB1
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l33 lab=NB}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l36 lab=VSS}
T {Beta-multiplier unit.} 180 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -180 0 0 {name=MB2
W=32
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l37 lab=PB}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l39 lab=NR}
C {devices/lab_pin.sym} 640 -180 0 1 {name=l40 lab=VSS}
T {Four MB1 units. RB sees about 2.4 UT rather than UT*ln(4), because MB1 runs in moderate inversion.} 600 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -180 0 0 {name=MB3
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -150 0 1 {name=l41 lab=NB}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 1060 -210 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1060 -180 0 1 {name=l44 lab=VDD}
T {PMOS mirror unit.} 1020 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -180 0 0 {name=MB4
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -150 0 1 {name=l45 lab=PB}
C {devices/lab_pin.sym} 1440 -180 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 1480 -210 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1480 -180 0 1 {name=l48 lab=VDD}
T {PB diode and the unit of every PMOS source.} 1440 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 80 0 0 {name=MB5
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 110 0 1 {name=l49 lab=NC}
C {devices/lab_pin.sym} 180 80 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} 220 50 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 220 80 0 1 {name=l52 lab=VDD}
T {One unit for the cascode bias.} 180 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 80 0 0 {name=MB6
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 50 0 1 {name=l53 lab=NC}
C {devices/lab_pin.sym} 600 80 0 0 {name=l54 lab=NC}
C {devices/lab_pin.sym} 640 110 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 640 80 0 1 {name=l56 lab=VSS}
T {Narrow diode sets NC near 0.87 V, which leaves M6 0.15 V at slow_cold.} 600 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 80 0 0 {name=MS1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l57 lab=SX}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l60 lab=VDD}
T {Start-up pull-up. L=20 keeps it near 1 uA.} 1020 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 80 0 0 {name=MS2
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l61 lab=PB}
C {devices/lab_pin.sym} 1440 80 0 0 {name=l62 lab=SX}
C {devices/lab_pin.sym} 1480 110 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1480 80 0 1 {name=l64 lab=VSS}
T {Start-up device. It pulls PB low while NB is at 0 V.} 1440 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MS3
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 310 0 1 {name=l65 lab=SX}
C {devices/lab_pin.sym} 180 340 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 220 370 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 220 340 0 1 {name=l68 lab=VSS}
T {Holds SX near VSS once NB is up, so MS2 is off. At W=2 SX stayed at 0.23 V at fs and 0.62 V at ff and 0 C.} 180 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 340 0 0 {name=RB
W=0.35
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 310 0 1 {name=l69 lab=NR}
C {devices/lab_pin.sym} 620 370 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 600 340 0 0 {name=l71 lab=VSS}
T {Sets the bias current (5.2 uA at tt).} 600 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 340 0 0 {name=RS3
W=1.41
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l72 lab=S3}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l74 lab=VSS}
T {Degeneration. Its drop stays near 50 mV, which leaves the pair its V_SD. At 0.35 um wide its mismatch set most of the offset.} 1020 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 340 0 0 {name=RS4
W=1.41
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l75 lab=S4}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1440 340 0 0 {name=l77 lab=VSS}
T {Matched to RS3.} 1440 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RZ
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l78 lab=D2}
C {devices/lab_pin.sym} 200 630 0 1 {name=l79 lab=CZ}
C {devices/lab_pin.sym} 180 600 0 0 {name=l80 lab=VSS}
T {Nulling resistor (5.6 kOhm). Its zero near 20 MHz lifts the phase margin.} 180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 600 0 0 {name=CC model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l81 lab=CZ}
C {devices/lab_pin.sym} 620 630 0 1 {name=l82 lab=OUT}
T {Miller capacitor, 1.4 pF for about 11 MHz GBW at slow_cold.} 600 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 860 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 830 0 1 {name=l83 lab=D2}
C {devices/lab_pin.sym} 200 890 0 1 {name=l84 lab=VSS}
C {devices/capa.sym} 360 860 0 0 {name=CW2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 830 0 1 {name=l85 lab=OUT}
C {devices/lab_pin.sym} 360 890 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 520 860 0 0 {name=CW3
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 830 0 1 {name=l87 lab=PB}
C {devices/lab_pin.sym} 520 890 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 680 860 0 0 {name=CW4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 830 0 1 {name=l89 lab=TAIL}
C {devices/lab_pin.sym} 680 890 0 1 {name=l90 lab=VSS}
T {estimate (wire loads until the cell is drawn)} 180 905 0 0 0.2 0.2 {}
