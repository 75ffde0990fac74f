* BOOMR model check: DC transimpedance of the transistors at the specification's currents
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0
IPD1 in1 0 50n
IPD10 in10 0 5n

X1 vdd 0 range1 in1 out1 vref1 sel1 boomr_harness
X1C vdd 0 vref1 in1 out1 sel1 sel1 boomr_channel
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel

.control
set num_threads=1
op
let low1 = v(out1)
let low10 = v(out10)
set low_plot = $curplot

alter IPD1 dc=450n
alter IPD10 dc=45n
op
let tz1_mohm = (v(out1) - {$low_plot}.low1)/400n/1e6
let tz10_mohm = (v(out10) - {$low_plot}.low10)/40n/1e6
echo "tz1_mohm = $&tz1_mohm"
echo "tz10_mohm = $&tz10_mohm"
.endc
.end
