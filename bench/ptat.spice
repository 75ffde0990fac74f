* boomr_ptat: range currents, ratio, inversion, start-up and supply

* DEVICE UNDER TEST
VSUP vdd 0 dc {vdd}
VIDD vdd vdd_cell 0
VSEL sel_drive 0 dc 0 pulse(0 {vdd} 200u 2n 2n 800u 4m)
RSEL sel_drive sel 1k
X1 vdd_cell 0 sel iptat boomr_ptat

* Load is the chain's PMOS reference diode, about 100 um2
VOUT iptat load 0
XLOAD load load vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0

* OUTPUT HELD AT A FIXED VOLTAGE
VSUP2 vdd2 0 dc {vdd}
RSEL2 vdd2 sel2 1k
X2 vdd2 0 sel2 held boomr_ptat
VHOLD held 0 dc 1.0

* THERMAL VOLTAGE
BUT ut 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19

* REPLICAS FOR INVERSION AND LEAKAGE
* Core unit and PMOS mirror device, swept on their own to find n and I_spec.
VNG ngate 0 dc 0
VND ndrain 0 dc 0.5
XNREP ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
+ nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0
VPG pgate 0 dc {vdd}
VPD pdrain 0 dc 0.5
XPREP pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=250 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48
+ nrd=0.00116 nrs=0.00116 sa=0 sb=0 sd=0
* Start-up device MS at the live terminal voltages of X1.
BKICK kick_copy 0 v=v(x1.kick)
BGATE gate_copy 0 v=v(x1.gate_p)
VLEAK gate_copy leak_drain 0
XLEAK leak_drain kick_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* START-UP COPIES
* Fast and slow supply ramps on both ranges, each with its own load.
VRAMP1 ramp1 0 dc 0 pwl(0 0 10n 0 1.01u {vdd})
VRAMP2 ramp2 0 dc 0 pwl(0 0 10n 0 1.01u {vdd})
VRAMP3 ramp3 0 dc 0 pwl(0 0 10n 0 1.00001m {vdd})
VRAMP4 ramp4 0 dc 0 pwl(0 0 10n 0 1.00001m {vdd})
RLOW1 sel_low1 0 1k
RHIGH2 ramp2 sel_high2 1k
RLOW3 sel_low3 0 1k
RHIGH4 ramp4 sel_high4 1k
XS1 ramp1 0 sel_low1 out1 boomr_ptat
XS2 ramp2 0 sel_high2 out2 boomr_ptat
XS3 ramp3 0 sel_low3 out3 boomr_ptat
XS4 ramp4 0 sel_high4 out4 boomr_ptat
VO1 out1 load1 0
VO2 out2 load2 0
VO3 out3 load3 0
VO4 out4 load4 0
XL1 load1 load1 ramp1 ramp1 sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
XL2 load2 load2 ramp2 ramp2 sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
XL3 load3 load3 ramp3 ramp3 sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
XL4 load4 load4 ramp4 ramp4 sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0

.control
save all

* OPERATING POINT, 10 MOHM THEN 1 MOHM
op
let iptat = -vout#branch*1e6
let ir_over_ut = v(x1.source_2)/v(ut)
let leak = vleak#branch*1e9
set iptat10_ua = $&iptat
set ir_over_ut10 = $&ir_over_ut
set leak10 = $&leak
set vdd_corner = $&v(vdd)
set ut_now = $&v(ut)
alter vsel dc = $vdd_corner
op
let iptat = -vout#branch*1e6
let ir_over_ut = v(x1.source_2)/v(ut)
let leak = vleak#branch*1e9
let idd = vidd#branch*1e6
let switch = v(x1.tap)/(iptat*1e-6)
let ratio = iptat/$iptat10_ua
let worst = leak
if $leak10 > leak
  let worst = $leak10
end
set iptat1_ua = $&iptat
echo "iptat1_ua = $iptat1_ua"
echo "iptat10_ua = $iptat10_ua"
echo "ratio = $&ratio"
echo "ir_over_ut1 = $&ir_over_ut"
echo "ir_over_ut10 = $ir_over_ut10"
echo "startup_leak_na = $&worst"
echo "idd_ua = $&idd"
echo "switch_ohm = $&switch"

* OUTPUT RESISTANCE, 1 MOHM, NODE AT 1.0 AND 1.4 V
dc vhold 1.0 1.4 0.4
let held = -vhold#branch*1e6
let change = (held[1]/held[0] - 1)*100
let low = held[0]
let high = held[1]
echo "iout_1v0_ua = $&low"
echo "iout_1v4_ua = $&high"
echo "rout_change_pct = $&change"

* SUPPLY, 1.62 TO 1.98 V, BOTH RANGES
dc vsup 1.62 1.98 0.36
let supply = -vout#branch
let change = (supply[1]/supply[0] - 1)*100
echo "vdd_change1_pct = $&change"
alter vsel dc = 0
dc vsup 1.62 1.98 0.36
let supply = -vout#branch
let change = (supply[1]/supply[0] - 1)*100
echo "vdd_change10_pct = $&change"

* INVERSION COEFFICIENT FROM THE REPLICAS
* n from the steepest ln(I) slope, I_spec from the steepest sqrt(I) slope.
dc vng 0 1.5 0.002
let current = -vnd#branch
let slope = deriv(ln(current))
let root = deriv(sqrt(current))
let n = 1/(vecmax(slope)*$ut_now)
let ispec = (2*n*$ut_now*vecmax(root))^2
let ic = $iptat1_ua*1e-6/ispec
let ic10 = $iptat10_ua*1e-6/ispec
echo "ic_core = $&ic"
echo "ic_core10 = $&ic10"
echo "n_core = $&n"
dc vpg 0 $vdd_corner 0.002
let current = vpd#branch
let slope = deriv(ln(current))
let root = deriv(sqrt(current))
let n = -1/(vecmin(slope)*$ut_now)
let ispec = (2*n*$ut_now*vecmin(root))^2
let ic = $iptat1_ua*1e-6/ispec
echo "ic_mirror = $&ic"

* START-UP AND RANGE SWITCH
tran 0.1u 1.6m 0 2u
meas tran start1 find vo1#branch at=1.6m
meas tran start2 find vo2#branch at=1.6m
meas tran start3 find vo3#branch at=1.6m
meas tran start4 find vo4#branch at=1.6m
meas tran switched1 find vout#branch at=0.95m
meas tran switched10 find vout#branch at=1.6m
let error1 = abs(-start1*1e6/$iptat10_ua - 1)
let error2 = abs(-start2*1e6/$iptat1_ua - 1)
let error3 = abs(-start3*1e6/$iptat10_ua - 1)
let error4 = abs(-start4*1e6/$iptat1_ua - 1)
let startup_ok = 0
if error1 < 0.02 & error2 < 0.02 & error3 < 0.02 & error4 < 0.02
  let startup_ok = 1
end
let switch1 = (-switched1*1e6/$iptat1_ua - 1)*100
let switch10 = (-switched10*1e6/$iptat10_ua - 1)*100
echo "startup_ok = $&startup_ok"
echo "switch_error1_pct = $&switch1"
echo "switch_error10_pct = $&switch10"
.endc

.end
