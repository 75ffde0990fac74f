* BOOMR loop gain at the op-amp output by Tian's method, low, middle and high input of each range
.include bench/harness.spice

* the channel's four cells with the op-amp output (A) apart from OUT (B)
.subckt loop_channel VDD VSS VREF IN A B SEL1M_C SEL1M_R
Xota VDD VSS VREF IN A boomr_ota
Xchain IN B IBIAS VDD VSS boomr_mepr
Xptat VDD VSS SEL1M_R IBIAS boomr_ptat
Xcfb IN B VREF SEL1M_C VDD VSS boomr_cfb
.ends loop_channel

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0

* VI joins A and B at 0 V DC and carries the voltage run; II carries the current run
X1l vdd 0 range1 in1l b1l vref1l sel1l boomr_harness
X1lC vdd 0 vref1l in1l a1l b1l sel1l sel1l loop_channel
VI1l b1l a1l dc 0 ac 1
II1l 0 b1l dc 0 ac 0
IPD1l in1l 0 50n

X1m vdd 0 range1 in1m b1m vref1m sel1m boomr_harness
X1mC vdd 0 vref1m in1m a1m b1m sel1m sel1m loop_channel
VI1m b1m a1m dc 0 ac 1
II1m 0 b1m dc 0 ac 0
IPD1m in1m 0 250n

X1h vdd 0 range1 in1h b1h vref1h sel1h boomr_harness
X1hC vdd 0 vref1h in1h a1h b1h sel1h sel1h loop_channel
VI1h b1h a1h dc 0 ac 1
II1h 0 b1h dc 0 ac 0
IPD1h in1h 0 450n

X10l vdd 0 range10 in10l b10l vref10l sel10l boomr_harness
X10lC vdd 0 vref10l in10l a10l b10l sel10l sel10l loop_channel
VI10l b10l a10l dc 0 ac 1
II10l 0 b10l dc 0 ac 0
IPD10l in10l 0 5n

X10m vdd 0 range10 in10m b10m vref10m sel10m boomr_harness
X10mC vdd 0 vref10m in10m a10m b10m sel10m sel10m loop_channel
VI10m b10m a10m dc 0 ac 1
II10m 0 b10m dc 0 ac 0
IPD10m in10m 0 25n

X10h vdd 0 range10 in10h b10h vref10h sel10h boomr_harness
X10hC vdd 0 vref10h in10h a10h b10h sel10h sel10h loop_channel
VI10h b10h a10h dc 0 ac 1
II10h 0 b10h dc 0 ac 0
IPD10h in10h 0 45n

.control
set num_threads=1
save v(a1l) v(b1l) v(a1m) v(b1m) v(a1h) v(b1h) v(a10l) v(b10l) v(a10m) v(b10m) v(a10h) v(b10h) i(VI1l) i(VI1m) i(VI1h) i(VI10l) i(VI10m) i(VI10h)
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
