* chain of three elements, capacitances in several notations
.subckt boomr_mepr A B IBIAS VDD VSS
X0 xe1_m xe1_g A A sky130_fd_pr__pfet_01v8_lvt w=10 l=1
C0 A VSS 40f
C1 A xe1_g 2e-15
C2 N1 VSS 8O.0f
C3 n1 VDD 5e-15
C4 xe1_m N1 10f
C5 N2 VSS 60f
C6 n2 xe3_g 1F
c7 B VSS 4.1e-14
C8 xe1_g VSS 1f
.ends
