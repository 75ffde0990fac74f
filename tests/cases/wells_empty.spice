* chain netlist without parasitics
.subckt boomr_mepr A B IBIAS VDD VSS
X0 xe1_m xe1_g A A sky130_fd_pr__pfet_01v8_lvt w=10 l=1
.ends
