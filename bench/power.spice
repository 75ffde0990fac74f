* BOOMR supply power on the 1 Mohm range, averaged over a transient at 250 nA
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
X1 vdd 0 range1 in1 out1 vref1 sel1 boomr_harness
X1C vdd 0 vref1 in1 out1 sel1 sel1 boomr_channel
IPD1 in1 0 250n

.control
set num_threads=1
tran 1u 200u
let supply = -v(vdd)*i(VDD)
meas tran psupply avg supply from=100u to=200u
let p1_mw = psupply*1e3
print p1_mw
.endc
.end
