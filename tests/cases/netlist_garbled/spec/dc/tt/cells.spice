.subckt boomr_mepr A B IBIAS VDD VSS
.ends
