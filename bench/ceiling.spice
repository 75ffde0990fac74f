* BOOMR distortion on the 10 Mohm range with each follower replaced by an ideal level shift
.include bench/harness.spice

VDD vdd 0 {vdd}
VR10 range10 0 0
IPD10 in10 0 dc 25n sin(25n 20n 1k)

* CHANNEL
* The four cells sit at the top of the deck, so that the probes of the chain's
* inner nets reach the drawn chain's extraction as well as the schematic.
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
XOTA10 vdd 0 vref10 in10 out10 boomr_ota
XCHAIN10 in10 out10 ibias10 vdd 0 boomr_mepr
XPTAT10 vdd 0 sel10 ibias10 boomr_ptat
XCFB10 in10 out10 vref10 sel10 vdd 0 boomr_cfb

* IDEAL LEVEL SHIFTS
* Diagnosis stand-in, read by no row. Each element's G is tied through RS to a
* copy of its M less VS. RS starts open, so that the operating point gives each
* follower's own V_GS, and the control section then sets VS to it and closes RS.
* Mn still carries its current, but G no longer moves with Mn's or MnB's drain.
BM1 m1 0 V = v(xchain10.xe1.m)
VS1 m1 s1 0.3
RS1 s1 xchain10.xe1.g 1e15
BM2 m2 0 V = v(xchain10.xe2.m)
VS2 m2 s2 0.3
RS2 s2 xchain10.xe2.g 1e15
BM3 m3 0 V = v(xchain10.xe3.m)
VS3 m3 s3 0.3
RS3 s3 xchain10.xe3.g 1e15
BM4 m4 0 V = v(xchain10.xe4.m)
VS4 m4 s4 0.3
RS4 s4 xchain10.xe4.g 1e15
BM5 m5 0 V = v(xchain10.xe5.m)
VS5 m5 s5 0.3
RS5 s5 xchain10.xe5.g 1e15
BM6 m6 0 V = v(xchain10.xe6.m)
VS6 m6 s6 0.3
RS6 s6 xchain10.xe6.g 1e15
BM7 m7 0 V = v(xchain10.xe7.m)
VS7 m7 s7 0.3
RS7 s7 xchain10.xe7.g 1e15
BM8 m8 0 V = v(xchain10.xe8.m)
VS8 m8 s8 0.3
RS8 s8 xchain10.xe8.g 1e15

.control
set num_threads=1
set fourgridsize = 4096

* OPERATING POINT
op
let vgs1 = v(xchain10.xe1.m) - v(xchain10.xe1.g)
let vgs2 = v(xchain10.xe2.m) - v(xchain10.xe2.g)
let vgs3 = v(xchain10.xe3.m) - v(xchain10.xe3.g)
let vgs4 = v(xchain10.xe4.m) - v(xchain10.xe4.g)
let vgs5 = v(xchain10.xe5.m) - v(xchain10.xe5.g)
let vgs6 = v(xchain10.xe6.m) - v(xchain10.xe6.g)
let vgs7 = v(xchain10.xe7.m) - v(xchain10.xe7.g)
let vgs8 = v(xchain10.xe8.m) - v(xchain10.xe8.g)
print vgs1 vgs2 vgs3 vgs4 vgs5 vgs6 vgs7 vgs8

* SHIFTS HELD
alter vs1 dc = vgs1
alter vs2 dc = vgs2
alter vs3 dc = vgs3
alter vs4 dc = vgs4
alter vs5 dc = vgs5
alter vs6 dc = vgs6
alter vs7 dc = vgs7
alter vs8 dc = vgs8
alter rs1 = 1
alter rs2 = 1
alter rs3 = 1
alter rs4 = 1
alter rs5 = 1
alter rs6 = 1
alter rs7 = 1
alter rs8 = 1

save v(out10) v(xchain10.xe8.m) v(xchain10.xe8.g)
tran 0.5u 3m 0 0.5u
fourier 1k v(out10)
let lag8 = v(xchain10.xe8.m) - v(xchain10.xe8.g)
fourier 1k lag8
.endc
.end
