* BOOMR bias window of element variants: ideal level shift, N_f = 10 and longer Mpd
.include build/netlist/boomr_element.spice

* VARIANTS
* Each is boomr_element as drawn with one change. In element_shift an ideal
* source holds the pair's V_SG 80 mV below Mpd's V_SG in place of Mn and MnB.
.subckt element_shift A B Z VDD VSS
XMp1 M G A A sky130_fd_pr__pfet_01v8_lvt L=1 W=300 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMp2 M G B B sky130_fd_pr__pfet_01v8_lvt L=1 W=300 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
BSHIFT G 0 V = v(M) - v(Z) + 0.08
Cg G VSS 25f
Cm M VSS 10f
.ends element_shift

* MnB at half width, so N_f = 10; the bench doubles its I_D
.subckt element_nf10 A B Z VDD VSS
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
XMnB G Z VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cg G VSS 25f
Cm M VSS 10f
.ends element_nf10

* Mpd at 2 and 4 um, W/L kept at 60
.subckt element_mpd2 A B Z VDD VSS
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
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=12
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cg G VSS 25f
Cm M VSS 10f
.ends element_mpd2

.subckt element_mpd4 A B Z VDD VSS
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
XMpd VSS VSS Z Z sky130_fd_pr__pfet_01v8_lvt L=4 W=240 nf=24
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cg G VSS 25f
Cm M VSS 10f
.ends element_mpd4

* ELEMENTS AT THE 1 MOHM AND 10 MOHM CURRENTS
* As in the window bench: I_D follows the PTAT law, 0.75 uA and 75 nA at 27 C,
* and A and B sit 0.5 mV either side of 0.4 V.
VDD vdd 0 {vdd}
BUT ut 0 V = 1.380649e-23*(273.15+temper)/1.602177e-19
VAdrawn1 adrawn1 0 0.4005
VBdrawn1 bdrawn1 0 0.3995
BIDdrawn1 vdd zdrawn1 I = 0.75u*(273.15+temper)/300.15
Xdrawn1 adrawn1 bdrawn1 zdrawn1 vdd 0 boomr_element
VAdrawn10 adrawn10 0 0.4005
VBdrawn10 bdrawn10 0 0.3995
BIDdrawn10 vdd zdrawn10 I = 0.075u*(273.15+temper)/300.15
Xdrawn10 adrawn10 bdrawn10 zdrawn10 vdd 0 boomr_element

VAshift1 ashift1 0 0.4005
VBshift1 bshift1 0 0.3995
BIDshift1 vdd zshift1 I = 0.75u*(273.15+temper)/300.15
Xshift1 ashift1 bshift1 zshift1 vdd 0 element_shift
VAshift10 ashift10 0 0.4005
VBshift10 bshift10 0 0.3995
BIDshift10 vdd zshift10 I = 0.075u*(273.15+temper)/300.15
Xshift10 ashift10 bshift10 zshift10 vdd 0 element_shift

VAnf101 anf101 0 0.4005
VBnf101 bnf101 0 0.3995
BIDnf101 vdd znf101 I = 1.5u*(273.15+temper)/300.15
Xnf101 anf101 bnf101 znf101 vdd 0 element_nf10
VAnf1010 anf1010 0 0.4005
VBnf1010 bnf1010 0 0.3995
BIDnf1010 vdd znf1010 I = 0.15u*(273.15+temper)/300.15
Xnf1010 anf1010 bnf1010 znf1010 vdd 0 element_nf10

VAmpd21 ampd21 0 0.4005
VBmpd21 bmpd21 0 0.3995
BIDmpd21 vdd zmpd21 I = 0.75u*(273.15+temper)/300.15
Xmpd21 ampd21 bmpd21 zmpd21 vdd 0 element_mpd2
VAmpd210 ampd210 0 0.4005
VBmpd210 bmpd210 0 0.3995
BIDmpd210 vdd zmpd210 I = 0.075u*(273.15+temper)/300.15
Xmpd210 ampd210 bmpd210 zmpd210 vdd 0 element_mpd2

VAmpd41 ampd41 0 0.4005
VBmpd41 bmpd41 0 0.3995
BIDmpd41 vdd zmpd41 I = 0.75u*(273.15+temper)/300.15
Xmpd41 ampd41 bmpd41 zmpd41 vdd 0 element_mpd4
VAmpd410 ampd410 0 0.4005
VBmpd410 bmpd410 0 0.3995
BIDmpd410 vdd zmpd410 I = 0.075u*(273.15+temper)/300.15
Xmpd410 ampd410 bmpd410 zmpd410 vdd 0 element_mpd4

.control
set num_threads=1
op
let ut = v(ut)

* eight elements in series; rt is the chain's resistance at zero current
foreach name drawn shift nf10 mpd2 mpd4
  foreach range 1 10
    let rt = 16/(2*(-i(VA{$name}{$range})/1m))/1e6
    echo "rt{$range}_{$name}_mohm = $&rt"
  end
  let ratio = (-i(VA{$name}1))/(-i(VA{$name}10))
  let vsd_pd10 = v(z{$name}10)/ut
  echo "ratio_{$name} = $&ratio"
  echo "vsd_pd10_{$name}_ut = $&vsd_pd10"
end
.endc
.end
