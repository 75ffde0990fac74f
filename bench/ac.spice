* BOOMR small-signal transimpedance at the low, middle and high input of each range
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0

X1L vdd 0 range1 in1l out1l vref1L sel1L boomr_harness
X1LC vdd 0 vref1L in1l out1l sel1L sel1L boomr_channel
X1M vdd 0 range1 in1m out1m vref1M sel1M boomr_harness
X1MC vdd 0 vref1M in1m out1m sel1M sel1M boomr_channel
X1H vdd 0 range1 in1h out1h vref1H sel1H boomr_harness
X1HC vdd 0 vref1H in1h out1h sel1H sel1H boomr_channel
IPD1L in1l 0 dc 50n ac 1
IPD1M in1m 0 dc 250n ac 1
IPD1H in1h 0 dc 450n ac 1

X10L vdd 0 range10 in10l out10l vref10L sel10L boomr_harness
X10LC vdd 0 vref10L in10l out10l sel10L sel10L boomr_channel
X10M vdd 0 range10 in10m out10m vref10M sel10M boomr_harness
X10MC vdd 0 vref10M in10m out10m sel10M sel10M boomr_channel
X10H vdd 0 range10 in10h out10h vref10H sel10H boomr_harness
X10HC vdd 0 vref10H in10h out10h sel10H sel10H boomr_channel
IPD10L in10l 0 dc 5n ac 1
IPD10M in10m 0 dc 25n ac 1
IPD10H in10h 0 dc 45n ac 1

.control
set num_threads=1
save v(out1l) v(out1m) v(out1h) v(out10l) v(out10m) v(out10h)
ac dec 40 10 100meg
foreach case 1l 1m 1h 10l 10m 10h
  let z = mag(v(out{$case}))
  wrdata ac_{$case}.dat z
end
.endc
.end
