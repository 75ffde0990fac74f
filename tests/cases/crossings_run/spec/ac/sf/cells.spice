* The cells of bench ac
* boomr_mepr, extracted by Magic
.subckt boomr_mepr A B IBIAS VDD VSS
.ends
* boomr_ota
.subckt boomr_ota VDD VSS INP INM OUT
.ends
