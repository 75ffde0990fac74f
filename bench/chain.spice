* BOOMR drawn chain alone: DC resistance at the 1 Mohm and 10 Mohm bias currents

VDD vdd 0 {vdd}
VIN a 0 0.4
BI1 ib1 0 I = 2.07u*(273.15+temper)/300.15
BI10 ib10 0 I = 0.207u*(273.15+temper)/300.15
I1 0 b1 0
I10 0 b10 0
X1 a b1 ib1 vdd 0 boomr_mepr
X10 a b10 ib10 vdd 0 boomr_mepr

.control
set num_threads=1

* RESISTANCE ON BOTH BIAS CURRENTS
dc I1 50n 450n 100n
let rt1_mohm = (v(b1)[4] - v(b1)[0])/400n/1e6
dc I10 5n 45n 10n
let rt10_mohm = (v(b10)[4] - v(b10)[0])/40n/1e6
let ratio = rt10_mohm/dc1.rt1_mohm
let rt1_mohm = dc1.rt1_mohm
print rt1_mohm rt10_mohm ratio
.endc
.end
