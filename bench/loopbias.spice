* BOOMR loop margin along the bias trajectory: chain and op-amp bias scaled from nominal
.include bench/harness.spice

* CHANNEL WITH THE CHAIN'S BIAS AS A PORT
.subckt chain_channel VDD VSS VREF IN A B SEL1M IBIAS
Xota VDD VSS VREF IN A boomr_ota
Xchain IN B IBIAS VDD VSS boomr_mepr
Xcfb IN B VREF SEL1M VDD VSS boomr_cfb
.ends chain_channel

* OP-AMP WITH A SCALED BIAS
* boomr_ota as drawn, except that M5, M7 and MB5 take their gate from PBS, a diode
* that carries kota times the current of the bias core's MB4. Keep it in step
* with xschem/boomr_ota.sch.
.subckt ota_scaled VDD VSS INP INM OUT kota=1
XM1 D1 INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=200 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM2 D2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=200 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM3 D1 D1 S3 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM4 D2 D1 S4 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM5 TAIL PBS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM6 X6 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMC OUT NC X6 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM7 OUT PBS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=128 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMB2 PB NB NR VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMB3 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMB4 PB PB SENSE VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMB5 NC PBS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMB6 NC NC VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMS1 SX VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMS2 PB SX VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMS3 SX NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
VSENSE VDD SENSE 0
XMBS PBS PBS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
FSCALE PBS VSS VSENSE {kota}
XRB VSS NR VSS sky130_fd_pr__res_high_po W=0.35 L=11
XRS3 VSS S3 VSS sky130_fd_pr__res_high_po W=0.35 L=11
XRS4 VSS S4 VSS sky130_fd_pr__res_high_po W=0.35 L=11
XRZ CZ D2 VSS sky130_fd_pr__res_high_po W=0.35 L=5
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
CW1 D2 VSS 20f
CW2 OUT VSS 30f
CW3 PB VSS 30f
CW4 TAIL VSS 20f
CWS PBS VSS 30f
.ends ota_scaled

.subckt ota_channel VDD VSS VREF IN A B SEL1M IBIAS kota=1
Xota VDD VSS VREF IN A ota_scaled kota={kota}
Xchain IN B IBIAS VDD VSS boomr_mepr
Xcfb IN B VREF SEL1M VDD VSS boomr_cfb
.ends ota_channel

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0

* NOMINAL CHAIN BIAS
* Each range's PTAT feeds a copy of the chain's reference diode; the sense
* sources give the nominal current that the cases below scale.
Xptat1 vdd 0 vdd iptat1 boomr_ptat
VPTAT1 load1 iptat1 0
Xload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xptat10 vdd 0 0 iptat10 boomr_ptat
VPTAT10 load10 iptat10 0
Xload10 load10 load10 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* CASES
* The input scales with the chain's bias, so OUT stays at the middle of the range
* (0.65 V on 1 Mohm). VI joins A and B for the voltage run, II drives the current run.
X1_chain30 vdd 0 range1 in1_chain30 b1_chain30 vref1_chain30 sel1_chain30 boomr_harness
X1_chain30c vdd 0 vref1_chain30 in1_chain30 a1_chain30 b1_chain30 sel1_chain30 ib1_chain30 chain_channel
F1_chain30 ib1_chain30 0 VPTAT1 0.3
VI1_chain30 b1_chain30 a1_chain30 dc 0 ac 1
II1_chain30 0 b1_chain30 dc 0 ac 0
IPD1_chain30 in1_chain30 0 75n

X1_chain100 vdd 0 range1 in1_chain100 b1_chain100 vref1_chain100 sel1_chain100 boomr_harness
X1_chain100c vdd 0 vref1_chain100 in1_chain100 a1_chain100 b1_chain100 sel1_chain100 ib1_chain100 chain_channel
F1_chain100 ib1_chain100 0 VPTAT1 1
VI1_chain100 b1_chain100 a1_chain100 dc 0 ac 1
II1_chain100 0 b1_chain100 dc 0 ac 0
IPD1_chain100 in1_chain100 0 250n

X1_chain200 vdd 0 range1 in1_chain200 b1_chain200 vref1_chain200 sel1_chain200 boomr_harness
X1_chain200c vdd 0 vref1_chain200 in1_chain200 a1_chain200 b1_chain200 sel1_chain200 ib1_chain200 chain_channel
F1_chain200 ib1_chain200 0 VPTAT1 2
VI1_chain200 b1_chain200 a1_chain200 dc 0 ac 1
II1_chain200 0 b1_chain200 dc 0 ac 0
IPD1_chain200 in1_chain200 0 500n

X1_chain300 vdd 0 range1 in1_chain300 b1_chain300 vref1_chain300 sel1_chain300 boomr_harness
X1_chain300c vdd 0 vref1_chain300 in1_chain300 a1_chain300 b1_chain300 sel1_chain300 ib1_chain300 chain_channel
F1_chain300 ib1_chain300 0 VPTAT1 3
VI1_chain300 b1_chain300 a1_chain300 dc 0 ac 1
II1_chain300 0 b1_chain300 dc 0 ac 0
IPD1_chain300 in1_chain300 0 750n

X1_chain500 vdd 0 range1 in1_chain500 b1_chain500 vref1_chain500 sel1_chain500 boomr_harness
X1_chain500c vdd 0 vref1_chain500 in1_chain500 a1_chain500 b1_chain500 sel1_chain500 ib1_chain500 chain_channel
F1_chain500 ib1_chain500 0 VPTAT1 5
VI1_chain500 b1_chain500 a1_chain500 dc 0 ac 1
II1_chain500 0 b1_chain500 dc 0 ac 0
IPD1_chain500 in1_chain500 0 1.25u

X1_chain1000 vdd 0 range1 in1_chain1000 b1_chain1000 vref1_chain1000 sel1_chain1000 boomr_harness
X1_chain1000c vdd 0 vref1_chain1000 in1_chain1000 a1_chain1000 b1_chain1000 sel1_chain1000 ib1_chain1000 chain_channel
F1_chain1000 ib1_chain1000 0 VPTAT1 10
VI1_chain1000 b1_chain1000 a1_chain1000 dc 0 ac 1
II1_chain1000 0 b1_chain1000 dc 0 ac 0
IPD1_chain1000 in1_chain1000 0 2.5u

X1_chain3000 vdd 0 range1 in1_chain3000 b1_chain3000 vref1_chain3000 sel1_chain3000 boomr_harness
X1_chain3000c vdd 0 vref1_chain3000 in1_chain3000 a1_chain3000 b1_chain3000 sel1_chain3000 ib1_chain3000 chain_channel
F1_chain3000 ib1_chain3000 0 VPTAT1 30
VI1_chain3000 b1_chain3000 a1_chain3000 dc 0 ac 1
II1_chain3000 0 b1_chain3000 dc 0 ac 0
IPD1_chain3000 in1_chain3000 0 7.5u

X1_chain10000 vdd 0 range1 in1_chain10000 b1_chain10000 vref1_chain10000 sel1_chain10000 boomr_harness
X1_chain10000c vdd 0 vref1_chain10000 in1_chain10000 a1_chain10000 b1_chain10000 sel1_chain10000 ib1_chain10000 chain_channel
F1_chain10000 ib1_chain10000 0 VPTAT1 100
VI1_chain10000 b1_chain10000 a1_chain10000 dc 0 ac 1
II1_chain10000 0 b1_chain10000 dc 0 ac 0
IPD1_chain10000 in1_chain10000 0 25u

X10_chain100 vdd 0 range10 in10_chain100 b10_chain100 vref10_chain100 sel10_chain100 boomr_harness
X10_chain100c vdd 0 vref10_chain100 in10_chain100 a10_chain100 b10_chain100 sel10_chain100 ib10_chain100 chain_channel
F10_chain100 ib10_chain100 0 VPTAT10 1
VI10_chain100 b10_chain100 a10_chain100 dc 0 ac 1
II10_chain100 0 b10_chain100 dc 0 ac 0
IPD10_chain100 in10_chain100 0 25n

X10_chain1000 vdd 0 range10 in10_chain1000 b10_chain1000 vref10_chain1000 sel10_chain1000 boomr_harness
X10_chain1000c vdd 0 vref10_chain1000 in10_chain1000 a10_chain1000 b10_chain1000 sel10_chain1000 ib10_chain1000 chain_channel
F10_chain1000 ib10_chain1000 0 VPTAT10 10
VI10_chain1000 b10_chain1000 a10_chain1000 dc 0 ac 1
II10_chain1000 0 b10_chain1000 dc 0 ac 0
IPD10_chain1000 in10_chain1000 0 250n

X10_chain10000 vdd 0 range10 in10_chain10000 b10_chain10000 vref10_chain10000 sel10_chain10000 boomr_harness
X10_chain10000c vdd 0 vref10_chain10000 in10_chain10000 a10_chain10000 b10_chain10000 sel10_chain10000 ib10_chain10000 chain_channel
F10_chain10000 ib10_chain10000 0 VPTAT10 100
VI10_chain10000 b10_chain10000 a10_chain10000 dc 0 ac 1
II10_chain10000 0 b10_chain10000 dc 0 ac 0
IPD10_chain10000 in10_chain10000 0 2.5u

X1_ota10 vdd 0 range1 in1_ota10 b1_ota10 vref1_ota10 sel1_ota10 boomr_harness
X1_ota10c vdd 0 vref1_ota10 in1_ota10 a1_ota10 b1_ota10 sel1_ota10 ib1_ota10 ota_channel kota=0.1
F1_ota10 ib1_ota10 0 VPTAT1 1
VI1_ota10 b1_ota10 a1_ota10 dc 0 ac 1
II1_ota10 0 b1_ota10 dc 0 ac 0
IPD1_ota10 in1_ota10 0 250n

X1_ota30 vdd 0 range1 in1_ota30 b1_ota30 vref1_ota30 sel1_ota30 boomr_harness
X1_ota30c vdd 0 vref1_ota30 in1_ota30 a1_ota30 b1_ota30 sel1_ota30 ib1_ota30 ota_channel kota=0.3
F1_ota30 ib1_ota30 0 VPTAT1 1
VI1_ota30 b1_ota30 a1_ota30 dc 0 ac 1
II1_ota30 0 b1_ota30 dc 0 ac 0
IPD1_ota30 in1_ota30 0 250n

.control
set num_threads=1
ac dec 40 10 100meg
foreach case 1_chain30 1_chain100 1_chain200 1_chain300 1_chain500 1_chain1000 1_chain3000 1_chain10000 10_chain100 10_chain1000 10_chain10000 1_ota10 1_ota30
  alter VI{$case} acmag = 0
  alter II{$case} acmag = 1
end
ac dec 40 10 100meg
foreach case 1_chain30 1_chain100 1_chain200 1_chain300 1_chain500 1_chain1000 1_chain3000 1_chain10000 10_chain100 10_chain1000 10_chain10000 1_ota10 1_ota30
  wrdata loopbias_{$case}_v.dat ac1.v(a{$case}) ac1.v(b{$case})
  wrdata loopbias_{$case}_i.dat ac2.i(VI{$case})
end
.endc
.end
