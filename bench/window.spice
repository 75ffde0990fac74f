* BOOMR bias window: one element with its pseudo mirror, node held at 0.4 V
.include build/netlist/boomr_element.spice

* ELEMENTS AT THE 1 MOHM AND 10 MOHM CURRENTS
* I_D follows the PTAT law, 0.75 uA and 75 nA at 27 C. A and B sit 0.5 mV either
* side of 0.4 V, so one operating point gives both the bias and the conductance.
VDD vdd 0 {vdd}
VA1 a1 0 0.4005
VB1 b1 0 0.3995
BID1 vdd z1 I = 0.75u*(273.15+temper)/300.15
* LIFT on VSS: the element as it stands where the chain's lift rests
X1 a1 b1 z1 vdd 0 0 boomr_element
VA10 a10 0 0.4005
VB10 b10 0 0.3995
BID10 vdd z10 I = 0.075u*(273.15+temper)/300.15
X10 a10 b10 z10 vdd 0 0 boomr_element
BUT ut 0 V = 1.380649e-23*(273.15+temper)/1.602177e-19

.control
set num_threads=1
op
let ut = v(ut)

* S is the pair's W/L over Mpd's
let s = 5

let id = 0.75u*ut/0.025864
let vsg_pd1_v = v(z1)
let vds_nb1_v = v(x1.g)
let vsg_pair1_v = v(x1.m) - v(x1.g)
let ifol1_na = @m.x1.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
let g1 = -i(VA1)/1m
let gnorm1 = g1*ut/(s*id)
let rt1_mohm = 16/(2*g1)/1e6
print vsg_pd1_v vds_nb1_v vsg_pair1_v ifol1_na gnorm1 rt1_mohm

let id = id/10
let vsg_pd10_v = v(z10)
let vds_nb10_v = v(x10.g)
let vsg_pair10_v = v(x10.m) - v(x10.g)
let ifol10_na = @m.x10.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
let g10 = -i(VA10)/1m
let gnorm10 = g10*ut/(s*id)
let rt10_mohm = 16/(2*g10)/1e6
print vsg_pd10_v vds_nb10_v vsg_pair10_v ifol10_na gnorm10 rt10_mohm
.endc
.end
