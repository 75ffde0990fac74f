* BOOMR bias window, inversion and the split of R_T at the low end of both ranges
.include bench/harness.spice

VDD vdd 0 {vdd}
VR1 range1 0 {vdd}
VR10 range10 0 0
VDRIVE drive 0 5
BPD1 in1 0 I = 10n*v(drive)
BPD10 in10 0 I = 1n*v(drive)
BUT ut 0 V = 1.380649e-23*(273.15+temper)/1.602177e-19

* CHANNELS
* The four cells of boomr_channel are placed here instead of the channel,
* because signoff maps probes of the drawn chain's inner nets onto its
* extraction only where the chain sits at the top of the deck.
X1 vdd 0 range1 in1 out1 vref1 sel1 boomr_harness
XOTA1 vdd 0 vref1 in1 out1 boomr_ota
XCHAIN1 in1 out1 ibias1 vdd 0 boomr_mepr
XPTAT1 vdd 0 sel1 ibias1 boomr_ptat
XCFB1 in1 out1 vref1 sel1 vdd 0 boomr_cfb

X10 vdd 0 range10 in10 out10 vref10 sel10 boomr_harness
XOTA10 vdd 0 vref10 in10 out10 boomr_ota
XCHAIN10 in10 out10 ibias10 vdd 0 boomr_mepr
XPTAT10 vdd 0 sel10 ibias10 boomr_ptat
XCFB10 in10 out10 vref10 sel10 vdd 0 boomr_cfb

* CHAIN NODE COPIES
* Every probe of the chain is written out here in full, because signoff
* rewrites only literal names, and the control section loops over the copies.
* Node k of range R is nR_k, with nR_0 on IN and nR_8 on OUT.
BLIFT1 lift1 0 v=v(xchain1.lift)
BPG1 pg1 0 v=v(xchain1.pg)
BIBIAS1 ibias_copy1 0 v=v(ibias1)
BN1_0 n1_0 0 v=v(in1)
BN1_1 n1_1 0 v=v(xchain1.n1)
BN1_2 n1_2 0 v=v(xchain1.n2)
BN1_3 n1_3 0 v=v(xchain1.n3)
BN1_4 n1_4 0 v=v(xchain1.n4)
BN1_5 n1_5 0 v=v(xchain1.n5)
BN1_6 n1_6 0 v=v(xchain1.n6)
BN1_7 n1_7 0 v=v(xchain1.n7)
BN1_8 n1_8 0 v=v(out1)
BG1_1 g1_1 0 v=v(xchain1.xe1.g)
BM1_1 m1_1 0 v=v(xchain1.xe1.m)
BZ1_1 z1_1 0 v=v(xchain1.z1)
BG1_2 g1_2 0 v=v(xchain1.xe2.g)
BM1_2 m1_2 0 v=v(xchain1.xe2.m)
BZ1_2 z1_2 0 v=v(xchain1.z2)
BG1_3 g1_3 0 v=v(xchain1.xe3.g)
BM1_3 m1_3 0 v=v(xchain1.xe3.m)
BZ1_3 z1_3 0 v=v(xchain1.z3)
BG1_4 g1_4 0 v=v(xchain1.xe4.g)
BM1_4 m1_4 0 v=v(xchain1.xe4.m)
BZ1_4 z1_4 0 v=v(xchain1.z4)
BG1_5 g1_5 0 v=v(xchain1.xe5.g)
BM1_5 m1_5 0 v=v(xchain1.xe5.m)
BZ1_5 z1_5 0 v=v(xchain1.z5)
BG1_6 g1_6 0 v=v(xchain1.xe6.g)
BM1_6 m1_6 0 v=v(xchain1.xe6.m)
BZ1_6 z1_6 0 v=v(xchain1.z6)
BG1_7 g1_7 0 v=v(xchain1.xe7.g)
BM1_7 m1_7 0 v=v(xchain1.xe7.m)
BZ1_7 z1_7 0 v=v(xchain1.z7)
BG1_8 g1_8 0 v=v(xchain1.xe8.g)
BM1_8 m1_8 0 v=v(xchain1.xe8.m)
BZ1_8 z1_8 0 v=v(xchain1.z8)

BLIFT10 lift10 0 v=v(xchain10.lift)
BPG10 pg10 0 v=v(xchain10.pg)
BIBIAS10 ibias_copy10 0 v=v(ibias10)
BN10_0 n10_0 0 v=v(in10)
BN10_1 n10_1 0 v=v(xchain10.n1)
BN10_2 n10_2 0 v=v(xchain10.n2)
BN10_3 n10_3 0 v=v(xchain10.n3)
BN10_4 n10_4 0 v=v(xchain10.n4)
BN10_5 n10_5 0 v=v(xchain10.n5)
BN10_6 n10_6 0 v=v(xchain10.n6)
BN10_7 n10_7 0 v=v(xchain10.n7)
BN10_8 n10_8 0 v=v(out10)
BG10_1 g10_1 0 v=v(xchain10.xe1.g)
BM10_1 m10_1 0 v=v(xchain10.xe1.m)
BZ10_1 z10_1 0 v=v(xchain10.z1)
BG10_2 g10_2 0 v=v(xchain10.xe2.g)
BM10_2 m10_2 0 v=v(xchain10.xe2.m)
BZ10_2 z10_2 0 v=v(xchain10.z2)
BG10_3 g10_3 0 v=v(xchain10.xe3.g)
BM10_3 m10_3 0 v=v(xchain10.xe3.m)
BZ10_3 z10_3 0 v=v(xchain10.z3)
BG10_4 g10_4 0 v=v(xchain10.xe4.g)
BM10_4 m10_4 0 v=v(xchain10.xe4.m)
BZ10_4 z10_4 0 v=v(xchain10.z4)
BG10_5 g10_5 0 v=v(xchain10.xe5.g)
BM10_5 m10_5 0 v=v(xchain10.xe5.m)
BZ10_5 z10_5 0 v=v(xchain10.z5)
BG10_6 g10_6 0 v=v(xchain10.xe6.g)
BM10_6 m10_6 0 v=v(xchain10.xe6.m)
BZ10_6 z10_6 0 v=v(xchain10.z6)
BG10_7 g10_7 0 v=v(xchain10.xe7.g)
BM10_7 m10_7 0 v=v(xchain10.xe7.m)
BZ10_7 z10_7 0 v=v(xchain10.z7)
BG10_8 g10_8 0 v=v(xchain10.xe8.g)
BM10_8 m10_8 0 v=v(xchain10.xe8.m)
BZ10_8 z10_8 0 v=v(xchain10.z8)

* REPLICAS OF CHAIN DEVICES
* Each element's follower, sink, diode and mirror output, and the distribution
* reference, at the copied voltages, so that no current is read inside the
* extracted chain. The lines are the schematic's, and the bias post script stops
* the run when one differs from the chain's netlist. On the extraction at
* slow_cold and fast_hot, replicas that carry one current in the chain (Mpd and
* MO, Mn and MnB) differ by up to 1.1 %, so a replica current is good to about
* 1 % there. Under mismatch each replica draws its own deviation, so its
* current is then not that of the device it stands for.
.subckt element_replica M G Z LIFT PG VDD VSS
XMn VDD M G G sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMnB G Z LIFT LIFT sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMpd VSS LIFT Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMO Z PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=54 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends element_replica

XCOPY1_1 m1_1 g1_1 z1_1 lift1 pg1 vdd 0 element_replica
XCOPY1_2 m1_2 g1_2 z1_2 lift1 pg1 vdd 0 element_replica
XCOPY1_3 m1_3 g1_3 z1_3 lift1 pg1 vdd 0 element_replica
XCOPY1_4 m1_4 g1_4 z1_4 lift1 pg1 vdd 0 element_replica
XCOPY1_5 m1_5 g1_5 z1_5 lift1 pg1 vdd 0 element_replica
XCOPY1_6 m1_6 g1_6 z1_6 lift1 pg1 vdd 0 element_replica
XCOPY1_7 m1_7 g1_7 z1_7 lift1 pg1 vdd 0 element_replica
XCOPY1_8 m1_8 g1_8 z1_8 lift1 pg1 vdd 0 element_replica
XREFERENCE1 ibias_copy1 ibias_copy1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

XCOPY10_1 m10_1 g10_1 z10_1 lift10 pg10 vdd 0 element_replica
XCOPY10_2 m10_2 g10_2 z10_2 lift10 pg10 vdd 0 element_replica
XCOPY10_3 m10_3 g10_3 z10_3 lift10 pg10 vdd 0 element_replica
XCOPY10_4 m10_4 g10_4 z10_4 lift10 pg10 vdd 0 element_replica
XCOPY10_5 m10_5 g10_5 z10_5 lift10 pg10 vdd 0 element_replica
XCOPY10_6 m10_6 g10_6 z10_6 lift10 pg10 vdd 0 element_replica
XCOPY10_7 m10_7 g10_7 z10_7 lift10 pg10 vdd 0 element_replica
XCOPY10_8 m10_8 g10_8 z10_8 lift10 pg10 vdd 0 element_replica
XREFERENCE10 ibias_copy10 ibias_copy10 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* I_SPEC REPLICAS
* One replica for each device role, with that role's model and length and
* W = 10 um. The bias post script stops the run when a chain role's model or L
* differs from its replica, and the control section withholds the inversion
* figures when the PTAT core's length does. NMOS gates and PMOS sources follow
* the ramp, and every drain sits 0.5 V from its source.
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
* for the split only; the rows take it from the dc bench
dc VDRIVE 5 45 40
set tz_plot = $curplot
let tz1_mohm = (v(out1)[1] - v(out1)[0])/400n/1e6
let tz10_mohm = (v(out10)[1] - v(out10)[0])/40n/1e6

* OPERATING POINT AT THE LOW INPUT
* Figures named NAME1_R_v belong to element 1 on the R Mohm range. Voltages
* come from the node copies and currents from the replicas. Inversion goes on
* to the replica sweep as the largest I_D/(W/L) of each role and the pair's
* highest V_SG, taken against each pair device's outer node.
op
set op_plot = $curplot
let ut = v(ut)
let split_err = 0
let lengths_ok = 1
foreach range 1 10
  set core = xptat{$range}.xm1.{$nfet}
  set reference = xreference{$range}.{$pfet}

  let vds_nb = 10
  let vsd_pd = 10
  let ifol = 1
  let vsg_pair = -1
  let element_sum = 0
  let element_min = 1
  let element_max = 0
  foreach role pd n nb mirror
    let density_{$role} = 0
  end
  set previous = 0
  foreach k 1 2 3 4 5 6 7 8
    set copy = xcopy{$range}_{$k}
    set mpd = {$copy}.xmpd.{$pfet_lvt}
    set mn = {$copy}.xmn.{$nfet_lvt}
    set mnb = {$copy}.xmnb.{$nfet_lvt}
    set output = {$copy}.xmo.{$pfet}

    * window
    let vds = v(g{$range}_{$k}) - v(lift{$range})
    let vsd = v(z{$range}_{$k})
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
    let vsg = v(n{$range}_{$previous}) - v(g{$range}_{$k})
    if vsg > vsg_pair
      let vsg_pair = vsg
    end
    let vsg = v(n{$range}_{$k}) - v(g{$range}_{$k})
    if vsg > vsg_pair
      let vsg_pair = vsg
    end
    set previous = $k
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
  foreach role ptat pd n nb mirror ref
    let density{$range}_{$role} = density_{$role}
  end
  let misfit = abs(@m.{$core}[l]/@m.{$replica_ptat}[l] - 1)
  if misfit > 1e-3
    echo "replica length: the PTAT core differs from its replica, inversion figures withheld"
    let lengths_ok = 0
  end
  let vsg_pair{$range} = vsg_pair

  * split of R_T
  * R_REF is all that lies between source_2 and VSS, switch included. ngspice
  * has no current for a kit resistor's subcircuit, so it is read from the body
  * resistor inside the trim unit, which carries the whole core current.
  * dist_spread is the spread of the eight element currents in percent.
  let tz = {$tz_plot}.tz10_mohm*1e6
  if $range = 1
    let tz = {$tz_plot}.tz1_mohm*1e6
  end
  let vr = v(xptat{$range}.source_2)
  let rref = vr/abs(@r.xptat{$range}.xrc.x0.rbody[i])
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

  * input end and lift
  let lift = v(lift{$range})
  let vg = v(g{$range}_1)
  let vz = v(z{$range}_1)
  let vds_n = v(vdd) - vg
  let vds_nb = vg - lift
  echo "lift{$range}_v = $&lift"
  echo "vg1_{$range}_v = $&vg"
  echo "vz1_{$range}_v = $&vz"
  echo "vds_n1_{$range}_v = $&vds_n"
  echo "vds_nb1_{$range}_v = $&vds_nb"
  echo "vsd_pd1_{$range}_v = $&vz"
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
