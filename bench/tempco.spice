* BOOMR transimpedance temperature coefficient from 0 to 70 C on both ranges
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0
X1 vdd 0 range1 in1 out1 vref1 sel1 boomr_harness
X1C vdd 0 vref1 in1 out1 sel1 sel1 boomr_channel
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel
IPD1 in1 0 50n
IPD10 in10 0 5n

.control
set num_threads=1
foreach t 0 70
  option temp=$t
  dc IPD1 50n 450n 400n
  let tz1_{$t} = (v(out1)[1] - v(out1)[0])/400n
  print tz1_{$t}
  dc IPD10 5n 45n 40n
  let tz10_{$t} = (v(out10)[1] - v(out10)[0])/40n
  print tz10_{$t}
end
let tc1 = (dc3.tz1_70 - dc1.tz1_0)/(0.5*(dc3.tz1_70 + dc1.tz1_0))/70*1e6
let tc10 = (dc4.tz10_70 - dc2.tz10_0)/(0.5*(dc4.tz10_70 + dc2.tz10_0))/70*1e6
let tc_ppm = abs(tc1)
print tc_ppm
let tc_ppm = abs(tc10)
print tc_ppm
print tc1 tc10
.endc
.end
