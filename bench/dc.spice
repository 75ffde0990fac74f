* BOOMR DC transfer on both ranges, with the chain's bias window at the low end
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

.control
set num_threads=1

* TRANSIMPEDANCE
dc IPD1 50n 450n 400n
let tz1_mohm = (v(out1)[1] - v(out1)[0])/400n/1e6
dc IPD10 5n 45n 40n
let tz10_mohm = (v(out10)[1] - v(out10)[0])/40n/1e6
let ratio = tz10_mohm/dc1.tz1_mohm
let tz1_mohm = dc1.tz1_mohm
print tz1_mohm tz10_mohm ratio

* BIAS WINDOW AT 50 NA AND 5 NA
* IC from gm/Id with n = 1.4: IC = ((2/(gm n U_T/Id) - 1)^2 - 1)/4
op
let ut = v(ut)
foreach range 1 10
  let vds_nb = 10
  let vsd_pd = 10
  let ifol = 1
  foreach k 1 2 3 4 5 6 7 8
    let vds = v(x{$range}c.xchain.xe{$k}.g)
    let vsd = v(x{$range}c.xchain.z{$k})
    let ik = @m.x{$range}c.xchain.xe{$k}.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]
    if vds < vds_nb
      let vds_nb = vds
    end
    if vsd < vsd_pd
      let vsd_pd = vsd
    end
    if ik < ifol
      let ifol = ik
    end
  end
  let ifol = ifol*1e9
  let vds_nb_ut = vds_nb/ut
  let vsd_pd_ut = vsd_pd/ut
  echo "vds_nb_min{$range}_v = $&vds_nb"
  echo "vsd_pd_min{$range}_v = $&vsd_pd"
  echo "vds_nb_min{$range}_ut = $&vds_nb_ut"
  echo "vsd_pd_min{$range}_ut = $&vsd_pd_ut"
  echo "ifol_min{$range}_na = $&ifol"

  let id = @m.x{$range}c.xchain.xe1.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
  let gm = @m.x{$range}c.xchain.xe1.xmpd.msky130_fd_pr__pfet_01v8_lvt[gm]
  let g = gm*1.4*ut/abs(id)
  let ic_pd = ((2/g - 1)^2 - 1)/4
  let dv = v(x{$range}c.xchain.z1) - v(x{$range}c.xchain.xe1.m) + v(x{$range}c.xchain.xe1.g)
  let ic_pair = ic_pd*exp(-dv/(1.4*ut))
  let id = @m.x{$range}c.xchain.xe1.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
  let gm = @m.x{$range}c.xchain.xe1.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]
  let g = gm*1.4*ut/abs(id)
  let ic_n = ((2/g - 1)^2 - 1)/4
  let id = @m.x{$range}c.xchain.xe1.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]
  let gm = @m.x{$range}c.xchain.xe1.xmnb.msky130_fd_pr__nfet_01v8_lvt[gm]
  let g = gm*1.4*ut/abs(id)
  let ic_nb = ((2/g - 1)^2 - 1)/4
  let id = @m.x{$range}c.xptat.xm1.msky130_fd_pr__nfet_01v8[id]
  let gm = @m.x{$range}c.xptat.xm1.msky130_fd_pr__nfet_01v8[gm]
  let g = gm*1.4*ut/abs(id)
  let ic_ptat = ((2/g - 1)^2 - 1)/4
  echo "ic_ptat$range = $&ic_ptat"
  echo "ic_pair$range = $&ic_pair"
  echo "ic_pd$range = $&ic_pd"
  echo "ic_n$range = $&ic_n"
  echo "ic_nb$range = $&ic_nb"
end
.endc
.end
