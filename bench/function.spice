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
* The 1 MHz housekeeping clock is a logic source at the block's clock node. An
* analog clock through a bridge cut back the step at every edge (30 time points
* and 2 rejected steps a period), which made this bench run for over 15 minutes.
* Reset is released 50 us after the ramp. RST_N and RANGE come through their
* source impedance.
VCLKCTL clkctl 0 0.5
ACLK clkctl clk boomr_clock
.model boomr_clock d_osc(cntl_array=[0 1] freq_array=[1meg 1meg] duty_cycle=0.5
+ init_phase=0 rise_delay=1n fall_delay=1n)
VRST rstsrc 0 pwl(0 0 50u 0 50.005u {vdd})
RRST rstsrc rst_n 1k
VRANGE rangesrc 0 pwl(0 0 2.5m 0 2.50001m {vdd} 4.9m {vdd} 4.90001m 0)
RRANGE rangesrc range 1k
CREADY ready 0 1p
VHALF half 0 {vdd/2}

X1 vdd 0 vref in out range clk rst_n ready boomr

* PHOTOCURRENT
* Each reading is taken after READY, and 150 us or more after an input step,
* which is 17 time constants of the 10 Mohm range at its lowest bandwidth. The
* steps stay 100 us clear of the RANGE edges. A step that rejects a time point
* at which the control block has already moved its outputs gives a time
* reversal in the Icarus interface, which voids the run.
IPD in 0 pwl(0 5n 2.2m 5n 2.201m 45n 2.6m 45n 2.601m 50n 4.65m 50n 4.651m 450n
+ 5.0m 450n 5.001m 5n 7.1m 5n 7.101m 45n)

.control
set num_threads=1
* ngspice cuts trtol to 1 for the whole circuit once an XSPICE device is in it.
* The bridges only pass logic levels, so the other benches' default is kept.
set xtrtol=7
save v(out) v(ready) v(half)
tran 1u 7.35m 0 2u uic
meas tran out10_lo_v find v(out) at=2.15m
meas tran out10_hi_v find v(out) at=2.45m
meas tran out1_lo_v find v(out) at=4.6m
meas tran out1_hi_v find v(out) at=4.85m
meas tran back10_lo_v find v(out) at=7.05m
meas tran back10_hi_v find v(out) at=7.3m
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
