* BOOMR distortion on the 10 Mohm range, 25 nA plus 20 nA at 1 kHz
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR10 range10 0 0
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel
IPD10 in10 0 dc 25n sin(25n 20n 1k)

.control
set num_threads=1
set fourgridsize = 4096
save v(out10) v(x10c.xchain.xe8.m) v(x10c.xchain.xe8.g)
tran 0.5u 3m 0 0.5u
fourier 1k v(out10)
let lag8 = v(x10c.xchain.xe8.m) - v(x10c.xchain.xe8.g)
fourier 1k lag8
.endc
.end
