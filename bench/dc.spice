* BOOMR DC transimpedance on both ranges and their ratio
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0

* PHOTOCURRENTS
* One drive sets both ranges' currents (10 nA and 1 nA a volt), so that one dc
* sweep of two points solves both channels. Each point of a dc sweep of the
* channel falls back to gmin stepping, and a sweep for each range took twice as
* long. This deck is the one that the mismatch samples repeat.
VDRIVE drive 0 5
BPD1 in1 0 I = 10n*v(drive)
BPD10 in10 0 I = 1n*v(drive)

X1 vdd 0 range1 in1 out1 vref1 sel1 boomr_harness
X1C vdd 0 vref1 in1 out1 sel1 sel1 boomr_channel
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel

.control
set num_threads=1
save v(out1) v(out10)
dc VDRIVE 5 45 40
let tz1_mohm = (v(out1)[1] - v(out1)[0])/400n/1e6
let tz10_mohm = (v(out10)[1] - v(out10)[0])/40n/1e6
let ratio = tz10_mohm/tz1_mohm
print tz1_mohm tz10_mohm ratio
.endc
.end
