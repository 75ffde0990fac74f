* BOOMR distortion on the 10 Mohm range, 25 nA plus 20 nA at 1 kHz
.include bench/harness.spice

VDD vdd 0 {vdd}
VR10 range10 0 0
IPD10 in10 0 dc 25n sin(25n 20n 1k)

* CHANNEL
* The four cells of boomr_channel are placed here instead of the channel,
* because signoff maps probes of the drawn chain's inner nets onto its
* extraction only where the chain sits at the top of the deck.
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
XOTA10 vdd 0 vref10 in10 out10 boomr_ota
XCHAIN10 in10 out10 ibias10 vdd 0 boomr_mepr
XPTAT10 vdd 0 sel10 ibias10 boomr_ptat
XCFB10 in10 out10 vref10 sel10 vdd 0 boomr_cfb

.control
set num_threads=1
set fourgridsize = 4096
save v(out10) v(xchain10.xe8.m) v(xchain10.xe8.g)
tran 0.5u 3m 0 0.5u
fourier 1k v(out10)
let lag8 = v(xchain10.xe8.m) - v(xchain10.xe8.g)
fourier 1k lag8
.endc
.end
