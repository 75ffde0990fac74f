* BOOMR channel: op-amp, pseudo-resistor chain, PTAT bias and feedback capacitors

.subckt boomr_channel VDD VSS VREF IN OUT SEL1M_C SEL1M_R
Xota VDD VSS VREF IN OUT boomr_ota
Xchain IN OUT IBIAS VDD VSS boomr_mepr
Xptat VDD VSS SEL1M_R IBIAS boomr_ptat
Xcfb IN OUT VREF SEL1M_C VDD VSS boomr_cfb
.ends boomr_channel
