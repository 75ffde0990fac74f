* BOOMR bench harness: photodiode, reference, range pin and load around one channel

.subckt boomr_harness VDD VSS RANGE IN OUT VREF SEL1M
* photodiode capacitance; each bench hangs its own current source on IN
CPD IN VSS 10p

* 0.4 V reference through its source impedance
VREFSRC vrefsrc VSS 0.4
RREF vrefsrc VREF 1k
CREF VREF VSS 10p

* range pin through its source impedance to both selects through two kit
* inverters, high selects 1 Mohm
RRANGE RANGE rangein 1k
Xrange1 rangein VSS VSS VDD VDD rangeb sky130_fd_sc_hd__inv_1
Xrange2 rangeb VSS VSS VDD VDD SEL1M sky130_fd_sc_hd__inv_2

* next stage
CLOAD OUT VSS 5p
.ends boomr_harness
