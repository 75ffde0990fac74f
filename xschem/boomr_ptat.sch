v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -400 -1120 0 0 {name=p_sel lab=SEL1M}
C {devices/opin.sym} -400 -1080 0 0 {name=p_out lab=IPTAT}
T {CORE} 0 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M1
L=1.5
W=160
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
C {devices/lab_pin.sym} 20 -1030 0 1 {name=p1 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 -970 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=p3 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=p4 sig_type=std_logic lab=VSS}
T {core unit: IC below 0.05 at 2.6 uA, 240 um2 for matching} -40 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1000 0 0 {name=M2A
L=1.5
W=160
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
C {devices/lab_pin.sym} 320 -1030 0 1 {name=p5 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 320 -970 0 1 {name=p6 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=p7 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {K = 8 as eight repeated core units} 260 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=M2B
L=1.5
W=160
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
C {devices/lab_pin.sym} 620 -1030 0 1 {name=p9 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 620 -970 0 1 {name=p10 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=p11 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {K = 8 as eight repeated core units} 560 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=M2C
L=1.5
W=160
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
C {devices/lab_pin.sym} 920 -1030 0 1 {name=p13 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 920 -970 0 1 {name=p14 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=p15 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {K = 8 as eight repeated core units} 860 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=M2D
L=1.5
W=160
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
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=p17 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=p18 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=p19 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1220 -1000 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {K = 8 as eight repeated core units} 1160 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -750 0 0 {name=M2E
L=1.5
W=160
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
C {devices/lab_pin.sym} 320 -780 0 1 {name=p21 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 320 -720 0 1 {name=p22 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 280 -750 0 0 {name=p23 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 -750 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {K = 8 as eight repeated core units} 260 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -750 0 0 {name=M2F
L=1.5
W=160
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
C {devices/lab_pin.sym} 620 -780 0 1 {name=p25 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 620 -720 0 1 {name=p26 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 580 -750 0 0 {name=p27 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 -750 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {K = 8 as eight repeated core units} 560 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -750 0 0 {name=M2G
L=1.5
W=160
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
C {devices/lab_pin.sym} 920 -780 0 1 {name=p29 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 920 -720 0 1 {name=p30 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 880 -750 0 0 {name=p31 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 -750 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {K = 8 as eight repeated core units} 860 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -750 0 0 {name=M2H
L=1.5
W=160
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
C {devices/lab_pin.sym} 1220 -780 0 1 {name=p33 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=p34 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 1180 -750 0 0 {name=p35 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {K = 8 as eight repeated core units} 1160 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -750 0 0 {name=MC2
L=1.5
W=160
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
C {devices/lab_pin.sym} 20 -780 0 1 {name=p37 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 -720 0 1 {name=p38 sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} -20 -750 0 0 {name=p39 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 20 -750 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {cascode holds the drain of M2 against VDD} -40 -705 0 0 0.2 0.2 {}
T {PMOS MIRROR} 0 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1450 0 0 {name=M3
L=1
W=250
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1420 0 1 {name=p41 sig_type=std_logic lab=mirror_3}
C {devices/lab_pin.sym} 20 -1480 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -1450 0 0 {name=p43 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 -1450 0 1 {name=p44 sig_type=std_logic lab=VDD}
T {IC below 0.07 at 2.6 uA, 250 um2 for matching} -40 -1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1450 0 0 {name=M4
L=1
W=250
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1420 0 1 {name=p45 sig_type=std_logic lab=mirror_4}
C {devices/lab_pin.sym} 320 -1480 0 1 {name=p46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -1450 0 0 {name=p47 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 -1450 0 1 {name=p48 sig_type=std_logic lab=VDD}
T {IC below 0.07 at 2.6 uA, 250 um2 for matching} 260 -1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1450 0 0 {name=MPC3
L=1
W=250
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1420 0 1 {name=p49 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 620 -1480 0 1 {name=p50 sig_type=std_logic lab=mirror_3}
C {devices/lab_pin.sym} 580 -1450 0 0 {name=p51 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 620 -1450 0 1 {name=p52 sig_type=std_logic lab=VDD}
T {cascode, equal VSD on M3 and M4} 560 -1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1450 0 0 {name=MPC4
L=1
W=250
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1420 0 1 {name=p53 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 -1480 0 1 {name=p54 sig_type=std_logic lab=mirror_4}
C {devices/lab_pin.sym} 880 -1450 0 0 {name=p55 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 920 -1450 0 1 {name=p56 sig_type=std_logic lab=VDD}
T {cascode, equal VSD on M3 and M4} 860 -1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1450 0 0 {name=M6
L=1
W=250
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1420 0 1 {name=p57 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1220 -1480 0 1 {name=p58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -1450 0 0 {name=p59 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1220 -1450 0 1 {name=p60 sig_type=std_logic lab=VDD}
T {feeds the NMOS cascode bias} 1160 -1405 0 0 0.2 0.2 {}
T {CASCODE BIAS} 1500 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1000 0 0 {name=MB2
L=1.5
W=160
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
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=p61 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=p62 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=p63 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=p64 sig_type=std_logic lab=VSS}
T {copy of MC5, so M5 sits at the VDS of M1} 1460 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -750 0 0 {name=MB1
L=1.5
W=160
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
C {devices/lab_pin.sym} 1520 -780 0 1 {name=p65 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1520 -720 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -750 0 0 {name=p67 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=p68 sig_type=std_logic lab=VSS}
T {copy of M1} 1460 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1450 0 0 {name=MPB
L=4
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1420 0 1 {name=p69 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 1820 -1480 0 1 {name=p70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -1450 0 0 {name=p71 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 1820 -1450 0 1 {name=p72 sig_type=std_logic lab=VDD}
T {W/L 2000 times below M3 at 1/8 current: 0.2 V or more of VSD for M3 and M4} 1760 -1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1000 0 0 {name=MNB
L=1.5
W=20
nf=2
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
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=p73 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=p74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=p75 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=p76 sig_type=std_logic lab=VSS}
T {1/8 of the core current} 1760 -955 0 0 0.2 0.2 {}
T {OUTPUT} 2100 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1000 0 0 {name=MC5
L=1.5
W=160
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
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=p77 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=p78 sig_type=std_logic lab=out_drain}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=p79 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=p80 sig_type=std_logic lab=VSS}
T {cascode, output resistance} 2060 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -750 0 0 {name=M5
L=1.5
W=160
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
C {devices/lab_pin.sym} 2120 -780 0 1 {name=p81 sig_type=std_logic lab=out_drain}
C {devices/lab_pin.sym} 2120 -720 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -750 0 0 {name=p83 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2120 -750 0 1 {name=p84 sig_type=std_logic lab=VSS}
T {copy of M1, 1:1 output} 2060 -705 0 0 0.2 0.2 {}
T {START-UP} 2400 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1450 0 0 {name=MPU
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1420 0 1 {name=p85 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2420 -1480 0 1 {name=p86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -1450 0 0 {name=p87 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 2420 -1450 0 1 {name=p88 sig_type=std_logic lab=VDD}
T {weak pull-up, nearly off once cascode_n rises} 2360 -1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1000 0 0 {name=MK
L=1.5
W=160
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
C {devices/lab_pin.sym} 2420 -1030 0 1 {name=p89 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2420 -970 0 1 {name=p90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=p91 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2420 -1000 0 1 {name=p92 sig_type=std_logic lab=VSS}
T {core unit, holds kick within mV of VSS} 2360 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1000 0 0 {name=MS
L=2
W=1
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
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=p93 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=p94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=p95 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=p96 sig_type=std_logic lab=VSS}
T {long and narrow for low leakage} 2660 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1000 0 0 {name=MS2
L=2
W=1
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
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=p97 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=p98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=p99 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=p100 sig_type=std_logic lab=VSS}
T {opens the PMOS cascodes} 2960 -955 0 0 0.2 0.2 {}
T {R_REF} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -150 0 0 {name=RC
L=5.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -180 0 1 {name=p101 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 0 -120 0 1 {name=p102 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} -20 -150 0 0 {name=p103 sig_type=std_logic lab=VSS}
T {range ratio trim: 10.35 at tt keeps fast_hot under 10.5 with the lifted chain} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -150 0 0 {name=R1
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -180 0 1 {name=p104 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 300 -120 0 1 {name=p105 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 280 -150 0 0 {name=p106 sig_type=std_logic lab=VSS}
T {about 30 kOhm, 2.0 uA at tt} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 550 -150 0 0 {name=R2
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 -180 0 1 {name=p107 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 550 -120 0 1 {name=p108 sig_type=std_logic lab=unit_2}
C {devices/lab_pin.sym} 530 -150 0 0 {name=p109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -150 0 0 {name=R3
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -180 0 1 {name=p110 sig_type=std_logic lab=unit_2}
C {devices/lab_pin.sym} 800 -120 0 1 {name=p111 sig_type=std_logic lab=unit_3}
C {devices/lab_pin.sym} 780 -150 0 0 {name=p112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 -150 0 0 {name=R4
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -180 0 1 {name=p113 sig_type=std_logic lab=unit_3}
C {devices/lab_pin.sym} 1050 -120 0 1 {name=p114 sig_type=std_logic lab=unit_4}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=p115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 -150 0 0 {name=R5
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=p116 sig_type=std_logic lab=unit_4}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=p117 sig_type=std_logic lab=unit_5}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=p118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1550 -150 0 0 {name=R6
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1550 -180 0 1 {name=p119 sig_type=std_logic lab=unit_5}
C {devices/lab_pin.sym} 1550 -120 0 1 {name=p120 sig_type=std_logic lab=unit_6}
C {devices/lab_pin.sym} 1530 -150 0 0 {name=p121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -150 0 0 {name=R7
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -180 0 1 {name=p122 sig_type=std_logic lab=unit_6}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=p123 sig_type=std_logic lab=unit_7}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=p124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2050 -150 0 0 {name=R8
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2050 -180 0 1 {name=p125 sig_type=std_logic lab=unit_7}
C {devices/lab_pin.sym} 2050 -120 0 1 {name=p126 sig_type=std_logic lab=unit_8}
C {devices/lab_pin.sym} 2030 -150 0 0 {name=p127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 -150 0 0 {name=R9
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -180 0 1 {name=p128 sig_type=std_logic lab=unit_8}
C {devices/lab_pin.sym} 2300 -120 0 1 {name=p129 sig_type=std_logic lab=unit_9}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=p130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2550 -150 0 0 {name=R10
L=132
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -180 0 1 {name=p131 sig_type=std_logic lab=unit_9}
C {devices/lab_pin.sym} 2550 -120 0 1 {name=p132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2530 -150 0 0 {name=p133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MSW
L=0.15
W=40
nf=8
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
C {devices/lab_pin.sym} 320 120 0 1 {name=p134 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 320 180 0 1 {name=p135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 150 0 0 {name=p136 sig_type=std_logic lab=SEL1M}
C {devices/lab_pin.sym} 320 150 0 1 {name=p137 sig_type=std_logic lab=VSS}
T {about 25 ohm at the corners, below 0.1% of a unit} 260 195 0 0 0.2 0.2 {}
T {WIRE LOADS} 1500 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 250 0 0 {name=C1
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 220 0 1 {name=p138 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1500 280 0 1 {name=p139 sig_type=std_logic lab=VSS}
T {estimate} 1520 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 250 0 0 {name=C2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 220 0 1 {name=p140 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1700 280 0 1 {name=p141 sig_type=std_logic lab=VSS}
T {estimate} 1720 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 250 0 0 {name=C3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 220 0 1 {name=p142 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1900 280 0 1 {name=p143 sig_type=std_logic lab=VSS}
T {estimate} 1920 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 250 0 0 {name=C4
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 220 0 1 {name=p144 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 2100 280 0 1 {name=p145 sig_type=std_logic lab=VSS}
T {estimate} 2120 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 250 0 0 {name=C5
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 220 0 1 {name=p146 sig_type=std_logic lab=source_2}
C {devices/lab_pin.sym} 2300 280 0 1 {name=p147 sig_type=std_logic lab=VSS}
T {estimate} 2320 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 250 0 0 {name=C6
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 220 0 1 {name=p148 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2500 280 0 1 {name=p149 sig_type=std_logic lab=VSS}
T {estimate} 2520 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 250 0 0 {name=C7
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 220 0 1 {name=p150 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2700 280 0 1 {name=p151 sig_type=std_logic lab=VSS}
T {estimate} 2720 245 0 0 0.2 0.2 {}
