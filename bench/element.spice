* BOOMR element law: one element swept over the 10 Mohm range's current swing
.include build/netlist/boomr_element.spice

VDD vdd 0 {vdd}
VA a 0 0.4
VSENSE bs b 0
IB 0 bs 0
BID vdd z I = 0.075u*(273.15+temper)/300.15
* LIFT on VSS: the element as it stands where the chain's lift rests
X1 a b z vdd 0 0 boomr_element
BUT ut 0 V = 1.380649e-23*(273.15+temper)/1.602177e-19

.control
set num_threads=1

* SMALL-SIGNAL CONDUCTANCE AT ZERO CURRENT
alter IB dc = 0.1n
op
let g0 = 0.1n/(v(b) - v(a))
let if_na = 2*v(ut)*g0*1e9
print if_na

* SWEEP TO 1.4 I_F
let istop = 1.4*if_na*1e-9
let istep = istop/140
dc IB 0 $&istop $&istep
let vab = v(b) - v(a)
wrdata element.dat vab
.endc
.end
