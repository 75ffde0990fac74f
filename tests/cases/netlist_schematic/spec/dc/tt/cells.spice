* The cells of bench dc
* boomr_mepr
.subckt boomr_mepr A B IBIAS VDD VSS
.ends
* boomr_ota
.subckt boomr_ota VDD VSS INP INM OUT
.ends
