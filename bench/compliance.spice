* BOOMR PTAT output compliance against the chain's reference diode on both ranges
* One PTAT a range drives a copy of the chain's reference diode, which sets
* IBIAS as in the channel. A second one has its output swept, and compliance
* is the lowest output voltage at which its current is within 0.5 % of the
* current at 1.2 V.
VDD vdd 0 {vdd}

Xptat1 vdd 0 vdd ibias1 boomr_ptat
VLOAD1 load1 ibias1 0
XREF1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xptat10 vdd 0 0 ibias10 boomr_ptat
VLOAD10 load10 ibias10 0
XREF10 load10 load10 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

Xheld1 vdd 0 vdd held1 boomr_ptat
VHELD1 held1 0 1.2
Xheld10 vdd 0 0 held10 boomr_ptat
VHELD10 held10 0 1.2

.control
set num_threads=1

* OPERATING POINT
* loss is the share of the current at 1.2 V that the reference diode does not get
op
foreach range 1 10
  let ibias = v(ibias{$range})
  let iref = i(VLOAD{$range})*1e6
  let loss = 100*(1 + i(VLOAD{$range})/i(VHELD{$range}))
  echo "ibias{$range}_v = $&ibias"
  echo "iref{$range}_ua = $&iref"
  echo "loss{$range}_pct = $&loss"
end

* OUTPUT SWEEP
foreach range 1 10
  dc VHELD{$range} 0.2 1.2 0.005
  let current = -i(VHELD{$range})
  let share = current/current[length(current) - 1]
  meas dc compliance{$range}_v when share=0.995 cross=last
  destroy $curplot
end
.endc
.end
