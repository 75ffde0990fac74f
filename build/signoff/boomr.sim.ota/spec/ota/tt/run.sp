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
.param vref=0.4
Vdd vdd 0 {vdd}
Vin inp 0 dc {vref} ac 0
X1 vdd 0 inp inm out boomr_ota
Lfb out inm 1G
Cfb inm drive 1
Vdrive drive 0 dc 0 ac 1
Cload out 0 6p
Vset set 0 0.7
Bshift shift 0 v = {vref} + v(out2) - v(set)
Vdd2 vdd2 0 {vdd}
X2 vdd2 0 inp inm2 out2 boomr_ota
Lfb2 shift inm2 1G
Cfb2 inm2 drive 1
Cload2 out2 0 6p
Vdd3 vdd3 0 pwl(0 0 1u {vdd})
X3 vdd3 0 inp out3 out3 boomr_ota
Cload3 out3 0 6p
Vdd4 vdd4 0 pwl(0 0 1m {vdd})
X4 vdd4 0 inp out4 out4 boomr_ota
Cload4 out4 0 6p
.control
save all
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(out) - 0.4) * 1e3
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"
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
noise v(out) vin dec 10 1k 100k
setplot noise1
let noise_nv = inoise_spectrum[10] * 1e9
echo "noise_nv = $&noise_nv"
setplot ac1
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
setplot op1
let pb_dc = v(x1.pb)
set pbdc = "$&pb_dc"
tran 0.1u 1.2m 0 2u
meas tran out_fast find v(out3) at=100u
meas tran pb_fast find v(x3.pb) at=100u
meas tran sx_fast find v(x3.sx) at=100u
meas tran out_slow find v(out4) at=1.2m
meas tran pb_slow find v(x4.pb) at=1.2m
meas tran sx_slow find v(x4.sx) at=1.2m
let startup_ok = 1
if abs(out_fast - 0.4) > 0.02 or abs(out_slow - 0.4) > 0.02
let startup_ok = 0
end
if abs(pb_fast - $pbdc) > 0.02 or abs(pb_slow - $pbdc) > 0.02
let startup_ok = 0
end
if sx_fast > 0.15 or sx_slow > 0.15
let startup_ok = 0
end
echo "startup_ok = $&startup_ok"
echo "sx_fast_v = $&sx_fast"
echo "sx_slow_v = $&sx_slow"
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
