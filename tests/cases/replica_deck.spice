* replicas of a chain, as the bias bench writes them
VDD vdd 0 1.8
BLIFT1 lift1 0 v=v(xchain1.lift)
.subckt element_replica M G Z LIFT PG VDD VSS
XMn VDD M G G sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMnB G Z LIFT LIFT sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMpd VSS LIFT Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMO Z PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=54 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends element_replica

XCOPY1_1 m1_1 g1_1 z1_1 lift1 pg1 vdd 0 element_replica
XREFERENCE1 ibias_copy1 ibias_copy1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XREFERENCE10 ibias_copy10 ibias_copy10 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

XREPLICA_N replica_ndrain replica_drive 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_NB replica_ndrain replica_drive 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_PD replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_PAIR replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_MIRROR replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_REF replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
.endc
.end
