boomr_ota open loop, buffer, output range and the pair's inversion
.param vref=0.4

* BUFFER AT 0.4 V, LOOP BROKEN FOR AC
* The 1 GH choke closes the loop at DC only and the 1 F capacitor drives INM
* at AC, so -v(out)/v(inm) is the loop gain of the unity-gain buffer.
Vdd vdd 0 {vdd}
Vin inp 0 dc {vref} ac 0
X1 vdd 0 inp inm out boomr_ota
Lfb out inm 1G
Cfb inm drive 1
Vdrive drive 0 dc 0 ac 1
Cload out 0 6p

* OUTPUT RANGE
* A behavioural source holds INM2 at VREF + V(out2) - V(set), so the output
* sits at V(set) with INP at 0.4 V while the gain is read at each step.
Vset set 0 0.7
Bshift shift 0 v = {vref} + v(out2) - v(set)
Vdd2 vdd2 0 {vdd}
X2 vdd2 0 inp inm2 out2 boomr_ota
Lfb2 shift inm2 1G
Cfb2 inm2 drive 1
Cload2 out2 0 6p

* I_SPEC REPLICA
* The pair's model and length at W = 10 um, its well on its source as in the
* op-amp, the source on the ramp and the drain 0.5 V below it.
BUT ut 0 V = 1.380649e-23*(273.15+temper)/1.602177e-19
VREPLICA replica_drive 0 dc 0 pwl(0 -0.4 1 {vdd})
VREPLICA_DRAIN replica_drive replica_drain 0.5
XREPLICA_PAIR replica_drain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8_lvt L=3 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.control

* OPERATING POINT
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(out) - 0.4) * 1e3
echo "idd_ua = $&idd_ua"
set iddop = "$&idd_ua"
echo "vos_mv = $&vos_mv"
set pfet_lvt = msky130_fd_pr__pfet_01v8_lvt
let ut = v(ut)
let density_pair = abs(@m.x1.xm1.{$pfet_lvt}[id])*@m.x1.xm1.{$pfet_lvt}[l]/@m.x1.xm1.{$pfet_lvt}[w]
let pair_length = @m.x1.xm1.{$pfet_lvt}[l]
let replica_length = @m.xreplica_pair.{$pfet_lvt}[l]
set op_plot = $curplot

* LOOP GAIN
* GBW is |A|*f at 100 kHz, in the single-pole region, because the RZ zero
* lifts the crossover fu above gm1/Cc and the channel's loop sees gm1/Cc.
ac dec 20 1 1G
let loop = -v(out) / v(inm)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac a0_db find loop_db at=1
meas ac gain_100k find loop_db at=100k
meas ac fu when loop_db=0
meas ac phase_fu find loop_deg when loop_db=0
let gbw_mhz = 10^(gain_100k / 20) * 0.1
let fu_mhz = fu / 1e6
let pm_deg = 180 + phase_fu
echo "gbw_mhz = $&gbw_mhz"
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"

* NOISE AT 10 KHZ
noise v(out) vin dec 10 1k 100k
setplot noise1
let noise_nv = inoise_spectrum[10] * 1e9
echo "noise_nv = $&noise_nv"

* OUTPUT RANGE SWEEP
* The range is where the open-loop gain stays within 20 dB of a0_db.
setplot ac1
let floor_db = a0_db - 20
set floor = "$&floor_db"
set vmin = 10
set vmax = -10
set amin = 1000
foreach level 0.050 0.075 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175 1.200 1.225 1.250 1.275 1.300 1.325 1.350 1.375 1.400 1.425 1.450 1.475 1.500 1.525 1.550 1.575 1.600 1.625 1.650 1.675 1.700 1.725 1.750 1.775 1.800 1.825 1.850 1.875 1.900
  alter vset dc = $level
  ac lin 1 1 1
  let step_db = db(-v(out2) / v(inm2))
  set gain = "$&step_db"
  if $gain >= $floor
    if $level < $vmin
      set vmin = $level
    end
    if $level > $vmax
      set vmax = $level
    end
  end
  if $level > 0.349 and $level < 1.101 and $gain < $amin
    set amin = $gain
  end
  destroy $curplot
end
if $vmin < $vmax
  echo "vout_min_v = $vmin"
  echo "vout_max_v = $vmax"
end
echo "a_range_db = $amin"

* PAIR INVERSION COEFFICIENT
* n from the steepest ln(I) slope and I_spec from the steepest sqrt(I) slope of
* the replica, as in the dc bench. The figure is withheld when the pair's
* length differs from the replica's.
save replica_drive @m.xreplica_pair.{$pfet_lvt}[id]
tran 1m 1 0 1m
let drive = v(replica_drive)
let rate = deriv(drive)
let current = abs(@m.xreplica_pair.{$pfet_lvt}[id])
let shape = @m.xreplica_pair.{$pfet_lvt}[w]/@m.xreplica_pair.{$pfet_lvt}[l]
let ut = {$op_plot}.ut
let n_pair = 1/(vecmax(deriv(ln(current))/rate)*ut)
let ispec_pair = (2*n_pair*ut*vecmax(deriv(sqrt(current))/rate))^2/shape
let ispec_pair_na = ispec_pair*1e9
echo "n_pair = $&n_pair"
echo "ispec_pair_na = $&ispec_pair_na"
let misfit = abs({$op_plot}.pair_length/{$op_plot}.replica_length - 1)
if misfit > 1e-6
  echo "replica length: the pair differs from its replica, ic_pair withheld"
else
  let ic_pair = {$op_plot}.density_pair/ispec_pair
  echo "ic_pair = $&ic_pair"
end
.endc
.end
