* BOOMR function: the top level from power-up and reset, readings on 10 Mohm, a change to 1 Mohm through the control block, readings after READY, and the change back
.include spice/boomr_channel.spice
.include spice/boomr.spice

* SUPPLY, REFERENCE, LOAD
VDD vdd 0 pwl(0 0 1u {vdd})
VREFSRC vrefsrc 0 0.4
RREF vrefsrc vref 1k
CREF vref 0 10p
CPD in 0 10p
CLOAD out 0 5p

* HOST PINS
* The 1 MHz housekeeping clock is a sine through its source impedance, squared
* by the top level's input buffer. A pulse source gave the same edges at the
* block but five times the time steps, since every corner of it is a breakpoint.
* Reset is released 50 us after the ramp.
VCLK clksrc 0 sin({vdd/2} {vdd/2} 1meg)
RCLK clksrc clk 1k
VRST rstsrc 0 pwl(0 0 50u 0 50.005u {vdd})
RRST rstsrc rst_n 1k
VRANGE rangesrc 0 pwl(0 0 4.1m 0 4.10001m {vdd} 7.5m {vdd} 7.50001m 0)
RRANGE rangesrc range 1k
CREADY ready 0 1p
VHALF half 0 {vdd/2}

X1 vdd 0 vref in out range clk rst_n ready boomr

* PHOTOCURRENT
* Each reading is taken after READY and 0.9 ms or more after an input step.
IPD in 0 pwl(0 5n 3m 5n 3.001m 45n 4.1m 45n 4.101m 50n 6.4m 50n 6.401m 450n
+ 7.5m 450n 7.501m 5n 9.8m 5n 9.801m 45n)

.control
set num_threads=1
save v(out) v(ready) v(half)
tran 1u 10.9m 0 2u uic
meas tran out10_lo_v find v(out) at=2.9m
meas tran out10_hi_v find v(out) at=4.0m
meas tran out1_lo_v find v(out) at=6.3m
meas tran out1_hi_v find v(out) at=7.4m
meas tran back10_lo_v find v(out) at=9.7m
meas tran back10_hi_v find v(out) at=10.8m
meas tran ready10_us when v(ready)=v(half) rise=1
meas tran ready1_us when v(ready)=v(half) rise=2
meas tran ready_back_us when v(ready)=v(half) rise=3
let ready10 = ready10_us * 1e6
let ready1 = ready1_us * 1e6
let ready_back = ready_back_us * 1e6
print out10_lo_v out10_hi_v out1_lo_v out1_hi_v back10_lo_v back10_hi_v
print ready10 ready1 ready_back
.endc
.end
