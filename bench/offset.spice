* BOOMR output offset from VREF at zero input, 10 Mohm range
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR10 range10 0 0
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel
IPD10 in10 0 0

.control
set num_threads=1
op
let vos_mv = (v(out10) - v(vref10))*1e3
print vos_mv
.endc
.end
