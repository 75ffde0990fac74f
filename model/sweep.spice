* BOOMR model fit: full-swing ramp and small-signal response on both ranges
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0

* PHOTOCURRENT
* Up to the top rail and back in 10 ms each way, then a short reverse current
* for the bottom rail. The ramp is slow enough that OUT lags by about 0.3 nA on
* 10 Mohm, and the fit takes both directions, so the lag cancels.
IPD1 in1 0 dc 0 ac 1 pwl(0 0 0.1m 0 10.1m 3u 20.1m 0 21.1m -0.3u)
IPD10 in10 0 dc 0 ac 1 pwl(0 0 0.1m 0 10.1m 300n 20.1m 0 21.1m -30n)

X1 vdd 0 range1 in1 out1 vref1 sel1 boomr_harness
X1C vdd 0 vref1 in1 out1 sel1 sel1 boomr_channel
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel

.control
set num_threads=1

* TRANSFER
* A dc sweep of this deck falls back to gmin stepping at every point (about a
* minute each), so the transfer is taken from the ramp.
save v(out1) v(out10) v(in1) v(in10) v(vref1) v(vref10) @ipd1[current] @ipd10[current]
tran 100u 21.1m 0 100u
wrdata sweep.dat @ipd1[current] v(out1) v(in1) v(vref1) @ipd10[current] v(out10) v(in10) v(vref10)

* BANDWIDTH AT THE MIDDLE INPUT
alter IPD1 dc=250n
alter IPD10 dc=25n
ac dec 10 100 10meg
wrdata ac.dat mag(v(out1)) mag(v(out10))
.endc
.end
