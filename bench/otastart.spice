boomr_ota start-up from 1 us and 1 ms supply ramps, as a buffer at 0.4 V

* REFERENCE BUFFER
* Its supply current in the operating point is what each ramped buffer must
* reach.
Vdd vdd 0 {vdd}
Vin inp 0 0.4
X1 vdd 0 inp out out boomr_ota
Cload out 0 6p

* RAMPED BUFFERS
Vdd3 vdd3 0 pwl(0 0 1u {vdd})
X3 vdd3 0 inp out3 out3 boomr_ota
Cload3 out3 0 6p
Vdd4 vdd4 0 pwl(0 0 1m {vdd})
X4 vdd4 0 inp out4 out4 boomr_ota
Cload4 out4 0 6p

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
set iddop = "$&idd_ua"
echo "idd_ua = $&idd_ua"

* A pass needs each buffer within 20 mV of 0.4 V, its supply current within
* 20% of the DC solution and the start-up node SX below 0.15 V, so MS2 is off.
* PB is not compared because every instance draws its own mismatch.
save v(out3) v(out4) v(x3.sx) v(x4.sx) i(vdd3) i(vdd4)
tran 0.1u 1.2m 0 2u
meas tran out_fast find v(out3) at=100u
meas tran idd_fast find i(vdd3) at=100u
meas tran sx_fast find v(x3.sx) at=100u
meas tran out_slow find v(out4) at=1.2m
meas tran idd_slow find i(vdd4) at=1.2m
meas tran sx_slow find v(x4.sx) at=1.2m
let startup_ok = 1
if abs(out_fast - 0.4) > 0.02 or abs(out_slow - 0.4) > 0.02
  let startup_ok = 0
end
if abs(idd_fast * 1e6 + $iddop) > 0.2 * $iddop or abs(idd_slow * 1e6 + $iddop) > 0.2 * $iddop
  let startup_ok = 0
end
if sx_fast > 0.15 or sx_slow > 0.15
  let startup_ok = 0
end
echo "startup_ok = $&startup_ok"
.endc
.end
