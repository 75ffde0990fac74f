* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.include cells.spice
VSUP vdd 0 dc {vdd}
VIDD vdd vdd_cell 0
VSEL sel_drive 0 dc 0 pulse(0 {vdd} 200u 2n 2n 800u 4m)
RSEL sel_drive sel 1k
X1 vdd_cell 0 sel iptat boomr_ptat
VOUT iptat load 0
XLOAD load load vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
VSUP2 vdd2 0 dc {vdd}
RSEL2 vdd2 sel2 1k
X2 vdd2 0 sel2 held boomr_ptat
VHOLD held 0 dc 1.0
BUT ut 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19
VNG ngate 0 dc 0
VND ndrain 0 dc 0.5
XNREP ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22  nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0
VPG pgate 0 dc {vdd}
VPD pdrain 0 dc 0.5
XPREP pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=250 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48  nrd=0.00116 nrs=0.00116 sa=0 sb=0 sd=0
BKICK kick_copy 0 v=v(x1.kick)
BGATE gate_copy 0 v=v(x1.gate_p)
VLEAK gate_copy leak_drain 0
XLEAK leak_drain kick_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
VRAMP1 ramp1 0 dc 0 pwl(0 0 10n 0 1.01u {vdd})
VRAMP2 ramp2 0 dc 0 pwl(0 0 10n 0 1.01u {vdd})
VRAMP3 ramp3 0 dc 0 pwl(0 0 10n 0 1.00001m {vdd})
VRAMP4 ramp4 0 dc 0 pwl(0 0 10n 0 1.00001m {vdd})
RLOW1 sel_low1 0 1k
RHIGH2 ramp2 sel_high2 1k
RLOW3 sel_low3 0 1k
RHIGH4 ramp4 sel_high4 1k
XS1 ramp1 0 sel_low1 out1 boomr_ptat
XS2 ramp2 0 sel_high2 out2 boomr_ptat
XS3 ramp3 0 sel_low3 out3 boomr_ptat
XS4 ramp4 0 sel_high4 out4 boomr_ptat
VO1 out1 load1 0
VO2 out2 load2 0
VO3 out3 load3 0
VO4 out4 load4 0
XL1 load1 load1 ramp1 ramp1 sky130_fd_pr__pfet_01v8 L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XL2 load2 load2 ramp2 ramp2 sky130_fd_pr__pfet_01v8 L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XL3 load3 load3 ramp3 ramp3 sky130_fd_pr__pfet_01v8 L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XL4 load4 load4 ramp4 ramp4 sky130_fd_pr__pfet_01v8 L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.control
save all
op
let iptat10_ua = -vout#branch*1e6
let ir_over_ut10 = v(x1.source_2)/v(ut)
let leak10 = vleak#branch*1e9
let vdd_corner = v(vdd)
alter vsel dc = $&vdd_corner
op
let iptat1_ua = -vout#branch*1e6
let ir_over_ut1 = v(x1.source_2)/v(ut)
let leak1 = vleak#branch*1e9
let idd_ua = vidd#branch*1e6
let switch_ohm = v(x1.tap)/(iptat1_ua*1e-6)
let ratio = iptat1_ua/iptat10_ua
let ut_now = v(ut)
let startup_leak_na = leak10
if leak1 > leak10
let startup_leak_na = leak1
end
echo "iptat1_ua = $&iptat1_ua"
echo "iptat10_ua = $&iptat10_ua"
echo "ratio = $&ratio"
echo "ir_over_ut1 = $&ir_over_ut1"
echo "ir_over_ut10 = $&ir_over_ut10"
echo "startup_leak_na = $&startup_leak_na"
echo "idd_ua = $&idd_ua"
echo "switch_ohm = $&switch_ohm"
dc vhold 1.0 1.4 0.4
let held = -vhold#branch*1e6
let iout_1v0_ua = held[0]
let iout_1v4_ua = held[1]
let rout_change_pct = (held[1]/held[0] - 1)*100
echo "iout_1v0_ua = $&iout_1v0_ua"
echo "iout_1v4_ua = $&iout_1v4_ua"
echo "rout_change_pct = $&rout_change_pct"
dc vsup 1.62 1.98 0.36
let supply1 = -vout#branch
let vdd_change1_pct = (supply1[1]/supply1[0] - 1)*100
alter vsel dc = 0
dc vsup 1.62 1.98 0.36
let supply10 = -vout#branch
let vdd_change10_pct = (supply10[1]/supply10[0] - 1)*100
echo "vdd_change1_pct = $&vdd_change1_pct"
echo "vdd_change10_pct = $&vdd_change10_pct"
dc vng 0 1.5 0.002
let ncur = -vnd#branch
let nslope = deriv(ln(ncur))
let nroot = deriv(sqrt(ncur))
let n_core = 1/(vecmax(nslope)*ut_now)
let ispec_core = (2*n_core*ut_now*vecmax(nroot))^2
let ic_core = iptat1_ua*1e-6/ispec_core
let ic_core10 = iptat10_ua*1e-6/ispec_core
echo "ic_core = $&ic_core"
echo "ic_core10 = $&ic_core10"
echo "n_core = $&n_core"
dc vpg 0 $&vdd_corner 0.002
let pcur = vpd#branch
let pslope = deriv(ln(pcur))
let proot = deriv(sqrt(pcur))
let n_mirror = -1/(vecmin(pslope)*ut_now)
let ispec_mirror = (2*n_mirror*ut_now*vecmin(proot))^2
let ic_mirror = iptat1_ua*1e-6/ispec_mirror
echo "ic_mirror = $&ic_mirror"
tran 0.1u 1.6m 0 2u
meas tran start1 find vo1#branch at=1.6m
meas tran start2 find vo2#branch at=1.6m
meas tran start3 find vo3#branch at=1.6m
meas tran start4 find vo4#branch at=1.6m
meas tran switched1 find vout#branch at=0.95m
meas tran switched10 find vout#branch at=1.6m
let error1 = abs(-start1*1e6/iptat10_ua - 1)
let error2 = abs(-start2*1e6/iptat1_ua - 1)
let error3 = abs(-start3*1e6/iptat10_ua - 1)
let error4 = abs(-start4*1e6/iptat1_ua - 1)
let startup_ok = 0
if error1 < 0.02 & error2 < 0.02 & error3 < 0.02 & error4 < 0.02
let startup_ok = 1
end
let switch_error1_pct = (-switched1*1e6/iptat1_ua - 1)*100
let switch_error10_pct = (-switched10*1e6/iptat10_ua - 1)*100
echo "startup_ok = $&startup_ok"
echo "switch_error1_pct = $&switch_error1_pct"
echo "switch_error10_pct = $&switch_error10_pct"
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
