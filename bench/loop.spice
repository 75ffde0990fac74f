* BOOMR loop gain at the op-amp output by Tian's method, low, middle and high input of each range
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0

* The channel's four cells with the op-amp output (a) and OUT (b) apart, joined
* by the probe: VI is 0 V at DC, then carries the voltage run; II carries the current run.
X1l vdd 0 range1 in1l b1l vref1l sel1l boomr_harness
X1lO vdd 0 vref1l in1l a1l boomr_ota
X1lM in1l b1l ibias1l vdd 0 boomr_mepr
X1lP vdd 0 sel1l ibias1l boomr_ptat
X1lF in1l b1l vref1l sel1l vdd 0 boomr_cfb
VI1l b1l a1l dc 0 ac 1
II1l 0 b1l dc 0 ac 0
IPD1l in1l 0 50n

X1m vdd 0 range1 in1m b1m vref1m sel1m boomr_harness
X1mO vdd 0 vref1m in1m a1m boomr_ota
X1mM in1m b1m ibias1m vdd 0 boomr_mepr
X1mP vdd 0 sel1m ibias1m boomr_ptat
X1mF in1m b1m vref1m sel1m vdd 0 boomr_cfb
VI1m b1m a1m dc 0 ac 1
II1m 0 b1m dc 0 ac 0
IPD1m in1m 0 250n

X1h vdd 0 range1 in1h b1h vref1h sel1h boomr_harness
X1hO vdd 0 vref1h in1h a1h boomr_ota
X1hM in1h b1h ibias1h vdd 0 boomr_mepr
X1hP vdd 0 sel1h ibias1h boomr_ptat
X1hF in1h b1h vref1h sel1h vdd 0 boomr_cfb
VI1h b1h a1h dc 0 ac 1
II1h 0 b1h dc 0 ac 0
IPD1h in1h 0 450n

X10l vdd 0 range10 in10l b10l vref10l sel10l boomr_harness
X10lO vdd 0 vref10l in10l a10l boomr_ota
X10lM in10l b10l ibias10l vdd 0 boomr_mepr
X10lP vdd 0 sel10l ibias10l boomr_ptat
X10lF in10l b10l vref10l sel10l vdd 0 boomr_cfb
VI10l b10l a10l dc 0 ac 1
II10l 0 b10l dc 0 ac 0
IPD10l in10l 0 5n

X10m vdd 0 range10 in10m b10m vref10m sel10m boomr_harness
X10mO vdd 0 vref10m in10m a10m boomr_ota
X10mM in10m b10m ibias10m vdd 0 boomr_mepr
X10mP vdd 0 sel10m ibias10m boomr_ptat
X10mF in10m b10m vref10m sel10m vdd 0 boomr_cfb
VI10m b10m a10m dc 0 ac 1
II10m 0 b10m dc 0 ac 0
IPD10m in10m 0 25n

X10h vdd 0 range10 in10h b10h vref10h sel10h boomr_harness
X10hO vdd 0 vref10h in10h a10h boomr_ota
X10hM in10h b10h ibias10h vdd 0 boomr_mepr
X10hP vdd 0 sel10h ibias10h boomr_ptat
X10hF in10h b10h vref10h sel10h vdd 0 boomr_cfb
VI10h b10h a10h dc 0 ac 1
II10h 0 b10h dc 0 ac 0
IPD10h in10h 0 45n

.control
set num_threads=1
ac dec 40 10 100meg
foreach case 1l 1m 1h 10l 10m 10h
  alter VI{$case} acmag = 0
  alter II{$case} acmag = 1
end
ac dec 40 10 100meg
foreach case 1l 1m 1h 10l 10m 10h
  wrdata loop_{$case}_v.dat ac1.v(a{$case}) ac1.v(b{$case})
  wrdata loop_{$case}_i.dat ac2.i(VI{$case})
end
.endc
.end
