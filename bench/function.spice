* BOOMR function: power-up, two readings on 10 Mohm, change to 1 Mohm, two readings, change back to 10 Mohm, two readings
.include spice/boomr_channel.spice
.include bench/harness.spice

* Each reading is taken 100 us before the next edge, 1 ms after an input step
* and 2 ms after a range change, which covers the bias filter.
VDD vdd 0 pwl(0 0 1u {vdd})
VRANGE range 0 pwl(0 0 4.1m 0 4.105m {vdd} 7.3m {vdd} 7.305m 0)
X1 vdd 0 range in out vref sel boomr_harness
X1C vdd 0 vref in out sel sel boomr_channel
IPD in 0 pwl(0 5n 3m 5n 3.001m 45n 4.1m 45n 4.101m 50n 6.2m 50n 6.201m 450n
+ 7.3m 450n 7.301m 5n 9.4m 5n 9.401m 45n)

.control
set num_threads=1
save v(out) v(vref)
tran 1u 10.5m 0 2u uic
meas tran out10_lo_v find v(out) at=2.9m
meas tran out10_hi_v find v(out) at=4.0m
meas tran out1_lo_v find v(out) at=6.1m
meas tran out1_hi_v find v(out) at=7.2m
meas tran back10_lo_v find v(out) at=9.3m
meas tran back10_hi_v find v(out) at=10.4m
print out10_lo_v out10_hi_v out1_lo_v out1_hi_v back10_lo_v back10_hi_v
.endc
.end
