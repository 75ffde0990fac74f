* BOOMR distortion on the 10 Mohm range with both drain paths of the follower held ideally
.include spice/boomr_channel.spice
.include bench/harness.spice

* ELEMENT WITH IDEAL DRAIN PATHS
* boomr_element of the first cut with two changes. MnB is replaced by a sink that
* copies the current of an MnB replica held at 0.4 V of V_DS, and Mn's drain is
* held 1.0 V above G, so neither V_GS moves with the element's common mode.
.subckt element_ideal A B Z VDD VSS
XMp1 M G A A sky130_fd_pr__pfet_01v8_lvt L=1 W=300 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMp2 M G B B sky130_fd_pr__pfet_01v8_lvt L=1 W=300 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMn DN M G G sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
BDN DN 0 V = v(G) + 1.0
XMnR DR Z VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
VDR DR 0 0.4
FSINK G VSS VDR -1
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cg G VSS 25f
Cm M VSS 10f
.ends element_ideal

* CHAIN OF THE FIRST CUT WITH THESE ELEMENTS
* boomr_mepr as it stood when the review row was written, elements swapped
.subckt mepr_ideal A B IBIAS VDD VSS
XMR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMC VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=140 nf=7
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xe1 A N1 Z1 VDD VSS element_ideal
XMO1 Z1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xe2 N1 N2 Z2 VDD VSS element_ideal
XMO2 Z2 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xe3 N2 N3 Z3 VDD VSS element_ideal
XMO3 Z3 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xe4 N3 N4 Z4 VDD VSS element_ideal
XMO4 Z4 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xe5 N4 N5 Z5 VDD VSS element_ideal
XMO5 Z5 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xe6 N5 N6 Z6 VDD VSS element_ideal
XMO6 Z6 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xe7 N6 N7 Z7 VDD VSS element_ideal
XMO7 Z7 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xe8 N7 B Z8 VDD VSS element_ideal
XMO8 Z8 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
CW1 N1 VSS 140f
CW2 N2 VSS 140f
CW3 N3 VSS 140f
CW4 N4 VSS 140f
CW5 N5 VSS 140f
CW6 N6 VSS 140f
CW7 N7 VSS 140f
CWA A VSS 70f
CWB B VSS 70f
XMF1 F1 VDD IBIAS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF2 F2 VDD F1 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF3 F3 VDD F2 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF4 F4 VDD F3 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF5 F5 VDD F4 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF6 F6 VDD F5 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF7 F7 VDD F6 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF8 F8 VDD F7 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF9 F9 VDD F8 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF10 F10 VDD F9 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF11 F11 VDD F10 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF12 F12 VDD F11 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF13 F13 VDD F12 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMF14 PG VDD F13 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP1 F1 VSS IBIAS VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP2 F2 VSS F1 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP3 F3 VSS F2 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP4 F4 VSS F3 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP5 F5 VSS F4 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP6 F6 VSS F5 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP7 F7 VSS F6 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP8 F8 VSS F7 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP9 F9 VSS F8 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP10 F10 VSS F9 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP11 F11 VSS F10 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP12 F12 VSS F11 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP13 F13 VSS F12 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMFP14 PG VSS F13 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends mepr_ideal

.subckt ideal_channel VDD VSS VREF IN OUT SEL1M_C SEL1M_R
Xota VDD VSS VREF IN OUT boomr_ota
Xchain IN OUT IBIAS VDD VSS mepr_ideal
Xptat VDD VSS SEL1M_R IBIAS boomr_ptat
Xcfb IN OUT VREF SEL1M_C VDD VSS boomr_cfb
.ends ideal_channel

* the drawn channel beside it, driven alike
VDD vdd 0 {vdd}
VR10 range10 0 0
XD vdd 0 range10 ind outd vrefd seld boomr_harness
XDC vdd 0 vrefd ind outd seld seld boomr_channel
IPDD ind 0 dc 25n sin(25n 20n 1k)
XI vdd 0 range10 ini outi vrefi seli boomr_harness
XIC vdd 0 vrefi ini outi seli seli ideal_channel
IPDI ini 0 dc 25n sin(25n 20n 1k)

.control
set num_threads=1
set fourgridsize = 4096
save v(outd) v(outi) v(xdc.xchain.xe8.m) v(xdc.xchain.xe8.g) v(xic.xchain.xe8.m) v(xic.xchain.xe8.g)
tran 0.5u 3m 0 0.5u
fourier 1k v(outd) v(outi)
let lagd = v(xdc.xchain.xe8.m) - v(xdc.xchain.xe8.g)
let lagi = v(xic.xchain.xe8.m) - v(xic.xchain.xe8.g)
fourier 1k lagd lagi
.endc
.end
