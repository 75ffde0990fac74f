* BOOMR function: power-up, two readings on 10 Mohm, range change, two readings on 1 Mohm
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 pwl(0 0 1u {vdd})
VRANGE range 0 pwl(0 0 3m 0 3.000005m {vdd})
X1 vdd 0 range in out vref sel boomr_harness
X1C vdd 0 vref in out sel sel boomr_channel
IPD in 0 pwl(0 5n 2.5m 5n 2.501m 45n 3m 45n 3.001m 50n 5.5m 50n 5.501m 450n)

.control
set num_threads=1
save v(out) v(vref)
tran 1u 6m 0 2u uic
meas tran out10_lo_v find v(out) at=2.5m
meas tran out10_hi_v find v(out) at=3m
meas tran out1_lo_v find v(out) at=5.5m
meas tran out1_hi_v find v(out) at=6m
print out10_lo_v out10_hi_v out1_lo_v out1_hi_v
.endc
.end
