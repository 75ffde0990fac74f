* BOOMR DC transfer on both ranges, with the bias window, inversion and the split of R_T at the low end
.include spice/boomr_channel.spice
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0
X1 vdd 0 range1 in1 out1 vref1 sel1 boomr_harness
X1C vdd 0 vref1 in1 out1 sel1 sel1 boomr_channel
X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
X10C vdd 0 vref10 in10 out10 sel10 sel10 boomr_channel
IPD1 in1 0 50n
IPD10 in10 0 5n
BUT ut 0 V = 1.380649e-23*(273.15+temper)/1.602177e-19

* I_SPEC REPLICAS
* One replica for each device role, with that role's model and length and
* W = 10 um. Update a replica's L when its devices are resized: the control
* section withholds the inversion figures while a length differs. NMOS gates and
* PMOS sources follow the ramp, and every drain sits 0.5 V from its source.
VREPLICA replica_drive 0 dc 0 pwl(0 -0.4 1 {vdd})
VREPLICA_NDRAIN replica_ndrain 0 0.5
VREPLICA_PDRAIN replica_drive replica_pdrain 0.5
XREPLICA_PTAT replica_ndrain replica_drive 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_N replica_ndrain replica_drive 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_NB replica_ndrain replica_drive 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_PD replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_PAIR replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_MIRROR replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPLICA_REF replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set nfet = msky130_fd_pr__nfet_01v8
set nfet_lvt = msky130_fd_pr__nfet_01v8_lvt
set pfet = msky130_fd_pr__pfet_01v8
set pfet_lvt = msky130_fd_pr__pfet_01v8_lvt
set replica_ptat = xreplica_ptat.{$nfet}
set replica_n = xreplica_n.{$nfet_lvt}
set replica_nb = xreplica_nb.{$nfet_lvt}
set replica_pd = xreplica_pd.{$pfet_lvt}
set replica_pair = xreplica_pair.{$pfet_lvt}
set replica_mirror = xreplica_mirror.{$pfet}
set replica_ref = xreplica_ref.{$pfet}

* TRANSIMPEDANCE
dc IPD1 50n 450n 400n
set tz1_plot = $curplot
let tz1_mohm = (v(out1)[1] - v(out1)[0])/400n/1e6
dc IPD10 5n 45n 40n
set tz10_plot = $curplot
let tz10_mohm = (v(out10)[1] - v(out10)[0])/40n/1e6
let ratio = tz10_mohm/{$tz1_plot}.tz1_mohm
let tz1_mohm = {$tz1_plot}.tz1_mohm
print tz1_mohm tz10_mohm ratio

* OPERATING POINT AT THE LOW INPUT
* Figures named NAME1_R_v belong to element 1 on the R Mohm range. ngspice
* reads a PMOS's [vds] and [vgs] as V_SD and V_SG, and a pair device's [vgs]
* against its outer terminal, which carries its body. Inversion goes on to the
* replica sweep as the largest I_D/(W/L) of each role and the pair's highest V_SG.
op
set op_plot = $curplot
let ut = v(ut)
let split_err = 0
let lengths_ok = 1
foreach range 1 10
  set chain = x{$range}c.xchain
  set core = x{$range}c.xptat.xm1.{$nfet}
  set reference = {$chain}.xmr.{$pfet}

  let vds_nb = 10
  let vsd_pd = 10
  let ifol = 1
  let vsg_pair = -1
  let element_sum = 0
  let element_min = 1
  let element_max = 0
  foreach role pd n nb mirror pair
    let density_{$role} = 0
    let misfit_{$role} = 0
  end
  foreach k 1 2 3 4 5 6 7 8
    set mpd = {$chain}.xe{$k}.xmpd.{$pfet_lvt}
    set mn = {$chain}.xe{$k}.xmn.{$nfet_lvt}
    set mnb = {$chain}.xe{$k}.xmnb.{$nfet_lvt}
    set mp1 = {$chain}.xe{$k}.xmp1.{$pfet_lvt}
    set mp2 = {$chain}.xe{$k}.xmp2.{$pfet_lvt}
    set output = {$chain}.xmo{$k}.{$pfet}

    * window
    let vds = @m.{$mnb}[vds]
    let vsd = @m.{$mpd}[vds]
    let follower = @m.{$mnb}[id]
    if vds < vds_nb
      let vds_nb = vds
    end
    if vsd < vsd_pd
      let vsd_pd = vsd
    end
    if follower < ifol
      let ifol = follower
    end

    * element currents
    let element_current = @m.{$output}[id]
    let element_sum = element_sum + element_current
    if element_current < element_min
      let element_min = element_current
    end
    if element_current > element_max
      let element_max = element_current
    end

    * current per square
    let density = @m.{$mpd}[id]*@m.{$mpd}[l]/@m.{$mpd}[w]
    if density > density_pd
      let density_pd = density
    end
    let density = @m.{$mn}[id]*@m.{$mn}[l]/@m.{$mn}[w]
    if density > density_n
      let density_n = density
    end
    let density = follower*@m.{$mnb}[l]/@m.{$mnb}[w]
    if density > density_nb
      let density_nb = density
    end
    let density = element_current*@m.{$output}[l]/@m.{$output}[w]
    if density > density_mirror
      let density_mirror = density
    end
    let vsg = @m.{$mp1}[vgs]
    if vsg > vsg_pair
      let vsg_pair = vsg
    end
    let vsg = @m.{$mp2}[vgs]
    if vsg > vsg_pair
      let vsg_pair = vsg
    end

    * replica lengths
    let misfit_pd = misfit_pd + abs(@m.{$mpd}[l]/@m.{$replica_pd}[l] - 1)
    let misfit_n = misfit_n + abs(@m.{$mn}[l]/@m.{$replica_n}[l] - 1)
    let misfit_nb = misfit_nb + abs(@m.{$mnb}[l]/@m.{$replica_nb}[l] - 1)
    let misfit_mirror = misfit_mirror + abs(@m.{$output}[l]/@m.{$replica_mirror}[l] - 1)
    let misfit_pair = misfit_pair + abs(@m.{$mp1}[l]/@m.{$replica_pair}[l] - 1)
    let misfit_pair = misfit_pair + abs(@m.{$mp2}[l]/@m.{$replica_pair}[l] - 1)
  end
  let ifol = ifol*1e9
  let vds_nb_ut = vds_nb/ut
  let vsd_pd_ut = vsd_pd/ut
  echo "vds_nb_min{$range}_v = $&vds_nb"
  echo "vsd_pd_min{$range}_v = $&vsd_pd"
  echo "vds_nb_min{$range}_ut = $&vds_nb_ut"
  echo "vsd_pd_min{$range}_ut = $&vsd_pd_ut"
  echo "ifol_min{$range}_na = $&ifol"

  let density_ptat = @m.{$core}[id]*@m.{$core}[l]/@m.{$core}[w]
  let density_ref = @m.{$reference}[id]*@m.{$reference}[l]/@m.{$reference}[w]
  let misfit_ptat = abs(@m.{$core}[l]/@m.{$replica_ptat}[l] - 1)
  let misfit_ref = abs(@m.{$reference}[l]/@m.{$replica_ref}[l] - 1)
  foreach role ptat pd n nb mirror ref pair
    let density{$range}_{$role} = density_{$role}
    let misfit = misfit_{$role}
    if misfit > 1e-3
      echo "replica length: the {$role} devices differ from their replica, inversion figures withheld"
      let lengths_ok = 0
    end
  end
  let vsg_pair{$range} = vsg_pair

  * split of R_T
  * R_REF is all that lies between source_2 and VSS, switch included. ngspice
  * has no current for a kit resistor's subcircuit, so it is read from the body
  * resistor inside the trim unit, which carries the whole core current.
  * dist_spread is the spread of the eight element currents in percent.
  let tz = {$tz10_plot}.tz10_mohm*1e6
  if $range = 1
    let tz = {$tz1_plot}.tz1_mohm*1e6
  end
  let vr = v(x{$range}c.xptat.source_2)
  let rref = vr/abs(@r.x{$range}c.xptat.xrc.x0.rbody[i])
  let element_mean = element_sum/8
  let dist = element_mean/@m.{$reference}[id]
  let spread = (element_max - element_min)/element_mean*100
  let chain_law = tz*element_mean/ut
  let err = abs(rref*(ut/vr)/dist*chain_law/tz - 1)*100
  if err > split_err
    let split_err = err
  end
  let rref = rref/1e3
  let vr_over_ut = vr/ut
  echo "rref{$range}_kohm = $&rref"
  echo "vr_over_ut{$range} = $&vr_over_ut"
  echo "dist{$range} = $&dist"
  echo "dist_spread{$range} = $&spread"
  echo "chain_law{$range} = $&chain_law"

  * input end
  set element = {$chain}.xe1
  let vg = v({$element}.g)
  let vds_n = @m.{$element}.xmn.{$nfet_lvt}[vds]
  let vds_nb = @m.{$element}.xmnb.{$nfet_lvt}[vds]
  let vsd_pd = @m.{$element}.xmpd.{$pfet_lvt}[vds]
  echo "vg1_{$range}_v = $&vg"
  echo "vds_n1_{$range}_v = $&vds_n"
  echo "vds_nb1_{$range}_v = $&vds_nb"
  echo "vsd_pd1_{$range}_v = $&vsd_pd"
end
echo "split_err_pct = $&split_err"

* REPLICA SWEEP
* n from the steepest ln(I) slope and I_spec from the steepest sqrt(I) slope,
* as in the PTAT bench. The sweep is a 1 s ramp in tran, because a dc sweep of
* this deck falls back to gmin stepping at every point. The devices' own [id]
* carries no capacitive current and no gmin, so the ramp gives the dc curve,
* and it starts at -0.4 V to reach the flat ln(I) slope of the lvt devices.
save replica_drive @m.{$replica_ptat}[id] @m.{$replica_n}[id] @m.{$replica_nb}[id] @m.{$replica_pd}[id] @m.{$replica_pair}[id] @m.{$replica_mirror}[id] @m.{$replica_ref}[id]
tran 1m 1 0 1m
let ut = {$op_plot}.ut
let drive = v(replica_drive)
let rate = deriv(drive)
let current_ptat = abs(@m.{$replica_ptat}[id])
let current_n = abs(@m.{$replica_n}[id])
let current_nb = abs(@m.{$replica_nb}[id])
let current_pd = abs(@m.{$replica_pd}[id])
let current_pair = abs(@m.{$replica_pair}[id])
let current_mirror = abs(@m.{$replica_mirror}[id])
let current_ref = abs(@m.{$replica_ref}[id])
let shape_ptat = @m.{$replica_ptat}[w]/@m.{$replica_ptat}[l]
let shape_n = @m.{$replica_n}[w]/@m.{$replica_n}[l]
let shape_nb = @m.{$replica_nb}[w]/@m.{$replica_nb}[l]
let shape_pd = @m.{$replica_pd}[w]/@m.{$replica_pd}[l]
let shape_pair = @m.{$replica_pair}[w]/@m.{$replica_pair}[l]
let shape_mirror = @m.{$replica_mirror}[w]/@m.{$replica_mirror}[l]
let shape_ref = @m.{$replica_ref}[w]/@m.{$replica_ref}[l]
foreach role ptat n nb pd pair mirror ref
  let n_{$role} = 1/(vecmax(deriv(ln(current_{$role}))/rate)*ut)
  let ispec_{$role} = (2*n_{$role}*ut*vecmax(deriv(sqrt(current_{$role}))/rate))^2/shape_{$role}
  let value = n_{$role}
  echo "n_{$role} = $&value"
  let value = ispec_{$role}*1e9
  echo "ispec_{$role}_na = $&value"
end

* INVERSION COEFFICIENTS
* The pair sits near V_DS = 0, so it is given the current that its replica
* carries in saturation at the pair's highest V_SG, interpolated in ln(I).
let lengths_ok = {$op_plot}.lengths_ok
foreach range 1 10
  let vsg = {$op_plot}.vsg_pair{$range}
  let index = mean(drive lt vsg)*length(drive) - 1
  let fraction = (vsg - drive[index])/(drive[index + 1] - drive[index])
  let below = ln(current_pair[index])
  let above = ln(current_pair[index + 1])
  let ic_pair = exp(below + fraction*(above - below))/(ispec_pair*shape_pair)
  let ic_bias = 0
  foreach role ptat pd n nb mirror ref
    let ic_{$role} = {$op_plot}.density{$range}_{$role}/ispec_{$role}
    let value = ic_{$role}
    if value > ic_bias
      let ic_bias = value
    end
  end
  if lengths_ok > 0
    foreach role ptat pd n nb mirror ref pair
      let value = ic_{$role}
      echo "ic_{$role}{$range} = $&value"
    end
    echo "ic_bias_max{$range} = $&ic_bias"
  end
end
.endc
.end
