* BOOMR start-up from 1 us and 1 ms supply ramps on both ranges, every node from zero
.include spice/boomr_channel.spice
.include bench/harness.spice

* the dc values give the settled OUT from the operating point; the transient
* runs with uic, so every self-biased block starts from zero
VFAST vfast 0 dc {vdd} pwl(0 0 1u {vdd})
VSLOW vslow 0 dc {vdd} pwl(0 0 1m {vdd})

* 25 nA on 10 Mohm, 250 nA on 1 Mohm; the range pin follows the supply
XF10 vfast 0 0 inf10 outf10 vreff10 self10 boomr_harness
XF10C vfast 0 vreff10 inf10 outf10 self10 self10 boomr_channel
IF10 inf10 0 25n
XF1 vfast 0 vfast inf1 outf1 vreff1 self1 boomr_harness
XF1C vfast 0 vreff1 inf1 outf1 self1 self1 boomr_channel
IF1 inf1 0 250n
XS10 vslow 0 0 ins10 outs10 vrefs10 sels10 boomr_harness
XS10C vslow 0 vrefs10 ins10 outs10 sels10 sels10 boomr_channel
IS10 ins10 0 25n
XS1 vslow 0 vslow ins1 outs1 vrefs1 sels1 boomr_harness
XS1C vslow 0 vrefs1 ins1 outs1 sels1 sels1 boomr_channel
IS1 ins1 0 250n

.control
set num_threads=1
op
foreach case f10 f1 s10 s1
  let target = v(out{$case})
  let vref = v(vref{$case})
  echo "target_{$case}_v = $&target"
  echo "vref_{$case}_v = $&vref"
end
save v(outf10) v(outf1) v(outs10) v(outs1)
tran 1u 6m 0 2u uic
foreach case f10 f1 s10 s1
  wrdata startup_{$case}.dat v(out{$case})
end
.endc
.end
