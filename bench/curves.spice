* BOOMR datasheet curves: frequency response of both ranges, input noise on 10 Mohm and supply rejection of both ranges
.include spice/boomr_channel.spice
.include bench/harness.spice

* SUPPLY
* 2 ohm of source resistance and 100 nF of decoupling, as in the supply
* rejection bench
VSUP sup 0 dc {vdd} ac 0
RSUP sup vdd 2
CDEC vdd 0 100n

VR1 range1 0 {vdd}
VR10 range10 0 0
X1 vdd 0 range1 in1 out1 vref1 sel1 boomr_harness
X1C vdd 0 vref1 in1 out1 sel1 sel1 boomr_channel
IPD1 in1 0 dc 250n ac 0
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel
IPD10 in10 0 dc 25n ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FREQUENCY RESPONSE
alter IPD1 ac = 1
alter IPD10 ac = 1
ac dec 20 100 10meg
wrdata curves_ac.dat db(v(out1)) db(v(out10))
let points_ac = length(frequency)
print points_ac

* INPUT NOISE, 10 MOHM AT 20 NA
alter IPD1 ac = 0
alter IPD10 dc = 20n
noise v(out10) IPD10 dec 10 100 1meg
setplot noise1
let points_noise = length(inoise_spectrum)
print points_noise
wrdata curves_noise.dat inoise_spectrum
setplot const

* SUPPLY REJECTION
alter IPD10 ac = 0
alter IPD10 dc = 25n
alter VSUP ac = 1
ac dec 10 100 1meg
wrdata curves_psr.dat db(v(vdd) / v(out1)) db(v(vdd) / v(out10))
let points_psr = length(frequency)
print points_psr

.endc
.end
