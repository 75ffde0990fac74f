* BOOMR chain block: DC resistance on both ranges and the bias filter corner

VDD vdd 0 {vdd}
VIN a 0 0.4
BI1 ib1 0 I = 2.07u*(273.15+temper)/300.15
BI10 ib10 0 I = 0.207u*(273.15+temper)/300.15
I1 0 b1 0
I10 0 b10 0
X1 a b1 ib1 vdd 0 boomr_mepr
X10 a b10 ib10 vdd 0 boomr_mepr

* small-signal bias current for the filter corner
IAC ib1 0 0 ac 1n
IAC10 ib10 0 0 ac 0.1n

.control
set num_threads=1

* DC TRANSFER
dc I1 50n 450n 100n
let rt1_mohm = (v(b1)[4] - v(b1)[0])/400n/1e6
print rt1_mohm
dc I10 5n 45n 10n
let rt10_mohm = (v(b10)[4] - v(b10)[0])/40n/1e6
print rt10_mohm

* BIAS FILTER
op
let vsd_pd_min = vecmin(v(x1.z1))
print vsd_pd_min
ac dec 20 1 1meg
let h = abs(v(x1.pg)/v(ib1))
let h10 = abs(v(x10.pg)/v(ib10))
let h0 = h[0]
meas ac filter_hz when h=h0/sqrt(2) fall=1
let h100 = h10[0]
meas ac filter10_hz when h10=h100/sqrt(2) fall=1
print filter_hz filter10_hz
.endc
.end
