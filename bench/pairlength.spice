* BOOMR element law for the pair lengths that were compared before the schematic was drawn

* ELEMENTS WITH OTHER PAIRS
* The schematic element (boomr_element) with the pair's W and L changed; Mn,
* MnB and Mpd are as drawn, and the pair keeps 10 um fingers. Sizes are written
* out in each copy, since passing them as subcircuit parameters moved the kit's
* ss model of the pair by 1.3 %.
.subckt pair_210x035 A B Z VDD VSS
XMp1 M G A A sky130_fd_pr__pfet_01v8_lvt L=0.35 W=210 nf=21
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMp2 M G B B sky130_fd_pr__pfet_01v8_lvt L=0.35 W=210 nf=21
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMn VDD M G G sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMnB G Z VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cg G VSS 25f
Cm M VSS 10f
.ends pair_210x035

.subckt pair_300x05 A B Z VDD VSS
XMp1 M G A A sky130_fd_pr__pfet_01v8_lvt L=0.5 W=300 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMp2 M G B B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=300 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMn VDD M G G sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMnB G Z VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cg G VSS 25f
Cm M VSS 10f
.ends pair_300x05

.subckt pair_600x1 A B Z VDD VSS
XMp1 M G A A sky130_fd_pr__pfet_01v8_lvt L=1 W=600 nf=60
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMp2 M G B B sky130_fd_pr__pfet_01v8_lvt L=1 W=600 nf=60
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMn VDD M G G sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMnB G Z VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cg G VSS 25f
Cm M VSS 10f
.ends pair_600x1

.subckt pair_300x1 A B Z VDD VSS
XMp1 M G A A sky130_fd_pr__pfet_01v8_lvt L=1 W=300 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMp2 M G B B sky130_fd_pr__pfet_01v8_lvt L=1 W=300 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMn VDD M G G sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMnB G Z VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cg G VSS 25f
Cm M VSS 10f
.ends pair_300x1

VDD vdd 0 {vdd}
BUT ut 0 V = 1.380649e-23*(273.15+temper)/1.602177e-19

* One element a variant. Each bias starts at the 10 Mohm current of the element
* bench and is then scaled, so every variant has the I_F of the pair as drawn
* (300/1) and the comparison is made at equal resistance.
VA210x035 a210x035 0 0.4
VSENSE210x035 bs210x035 b210x035 0
IB210x035 0 bs210x035 0
VSCALE210x035 scale210x035 0 1
BID210x035 vdd z210x035 I = 0.075u*(273.15+temper)/300.15*v(scale210x035)
X210x035 a210x035 b210x035 z210x035 vdd 0 pair_210x035

VA300x05 a300x05 0 0.4
VSENSE300x05 bs300x05 b300x05 0
IB300x05 0 bs300x05 0
VSCALE300x05 scale300x05 0 1
BID300x05 vdd z300x05 I = 0.075u*(273.15+temper)/300.15*v(scale300x05)
X300x05 a300x05 b300x05 z300x05 vdd 0 pair_300x05

VA600x1 a600x1 0 0.4
VSENSE600x1 bs600x1 b600x1 0
IB600x1 0 bs600x1 0
VSCALE600x1 scale600x1 0 1
BID600x1 vdd z600x1 I = 0.075u*(273.15+temper)/300.15*v(scale600x1)
X600x1 a600x1 b600x1 z600x1 vdd 0 pair_600x1

VA300x1 a300x1 0 0.4
VSENSE300x1 bs300x1 b300x1 0
IB300x1 0 bs300x1 0
VSCALE300x1 scale300x1 0 1
BID300x1 vdd z300x1 I = 0.075u*(273.15+temper)/300.15*v(scale300x1)
X300x1 a300x1 b300x1 z300x1 vdd 0 pair_300x1

.control
set num_threads=1

* BIAS FOR EQUAL I_F
* I_F follows I_D closely enough that three corrections leave it within 1 %.
foreach name 210x035 300x05 600x1 300x1
  alter IB{$name} dc = 0.1n
end
foreach pass 1 2 3
  op
  let reference = 0.1n/(v(b300x1) - v(a300x1))
  foreach name 210x035 300x05 600x1
    let g0 = 0.1n/(v(b{$name}) - v(a{$name}))
    let scale = v(scale{$name})*reference/g0
    alter VSCALE{$name} dc = $&scale
  end
end

* CONDUCTANCE AT ZERO CURRENT, THEN A SWEEP TO 1.4 I_F
op
foreach name 210x035 300x05 600x1 300x1
  let g0 = 0.1n/(v(b{$name}) - v(a{$name}))
  let if_na = 2*v(ut)*g0*1e9
  let scale = v(scale{$name})
  echo "if_{$name}_na = $&if_na"
  echo "scale_{$name} = $&scale"
end
foreach name 210x035 300x05 600x1 300x1
  alter IB{$name} dc = 0
end
foreach name 210x035 300x05 600x1 300x1
  alter IB{$name} dc = 0.1n
  op
  let istop = 1.4*2*v(ut)*0.1n/(v(b{$name}) - v(a{$name}))
  let istep = istop/140
  alter IB{$name} dc = 0
  dc IB{$name} 0 $&istop $&istep
  let vab = v(b{$name}) - v(a{$name})
  wrdata pairlength_{$name}.dat vab
end
.endc
.end
