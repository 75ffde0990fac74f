* BOOMR input-referred noise at 10 kHz, 20 nA on the 10 Mohm range
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR10 range10 0 0
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel
* the photocurrent source is noiseless, so photodiode shot noise is left out
IPD10 in10 0 dc 20n ac 1

.control
set num_threads=1
noise v(out10) IPD10 dec 10 1k 100k
setplot noise1
* dec 10 from 1 kHz puts 10 kHz on point 10
let f10k = frequency[10]
let in_fa = inoise_spectrum[10]*1e15
print f10k in_fa
.endc
.end
