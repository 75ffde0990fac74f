* BOOMR supply rejection on both ranges at 1, 10 and 100 kHz
.include spice/boomr_channel.spice
.include bench/harness.spice

* SUPPLY
* Each channel has its own supply with 2 ohm of source resistance and 100 nF of
* decoupling, so its own current drawn through them takes part. The ripple is
* read at the channel's VDD pin, after the source network.
VSUP1 sup1 0 dc {vdd} ac 1
RSUP1 sup1 vdd1 2
CDEC1 vdd1 0 100n
VSUP10 sup10 0 dc {vdd} ac 1
RSUP10 sup10 vdd10 2
CDEC10 vdd10 0 100n

* range pin from the host's own clean logic supply
VR1 range1 0 {vdd}
VR10 range10 0 0

* input in the middle of each range
X1 vdd1 0 range1 in1 out1 vref1 sel1 boomr_harness
X1C vdd1 0 vref1 in1 out1 sel1 sel1 boomr_channel
IPD1 in1 0 250n
X10 vdd10 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd10 0 vref10 in10 out10 sel10 sel10 boomr_channel
IPD10 in10 0 25n

.control
set num_threads=1
save v(vdd1) v(out1) v(vdd10) v(out10)
ac dec 10 1k 100k
foreach range 1 10
  let psr = db(v(vdd{$range}) / v(out{$range}))
  foreach frequency 1k 10k 100k
    meas ac psr{$range}_{$frequency}hz_db find psr at={$frequency}
  end
end
foreach range 1 10
  foreach frequency 1k 10k 100k
    let value = psr{$range}_{$frequency}hz_db
    echo "psr_db = $&value"
  end
end
.endc
.end
