* BOOMR lift loop from its closed-loop response: A and B move together, and element 1's Z follows through the loop

VDD vdd 0 {vdd}
BI1 ib1 0 I = 2.07u*(273.15+temper)/300.15
BI10 ib10 0 I = 0.207u*(273.15+temper)/300.15

* A and B carry one ac source, so no signal current flows in the chain and
* only the lift loop moves Z1. MI1 sees A and MI2 sees Z1, so Z1/A is
* T/(1 + T). B sits where the low input of each range puts OUT.
VA a 0 dc 0.4 ac 1
VB1 b1 a 0.07
VB10 b10 a 0.07
X1 a b1 ib1 vdd 0 boomr_mepr
X10 a b10 ib10 vdd 0 boomr_mepr

BZ1 z1_1 0 v=v(x1.z1)
BZ10 z1_10 0 v=v(x10.z1)
BLIFT1 lift1 0 v=v(x1.lift)
BLIFT10 lift10 0 v=v(x10.lift)

.control
set num_threads=1
op
let lift1_v = v(lift1)
let lift10_v = v(lift10)
echo "lift1_v = $&lift1_v"
echo "lift10_v = $&lift10_v"

save v(z1_1) v(z1_10)
ac dec 20 10m 100meg
foreach range 1 10
  let follow = v(z1_{$range})
  let follow_re = real(follow)
  let follow_im = imag(follow)
  wrdata liftloop_{$range}.dat follow_re follow_im
end
.endc
.end
