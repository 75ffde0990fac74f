// Fitted by model/fit.tcl at tt from the transistor runs beside this file.
.VREF_V(4.0e-01),
.TZ1_OHM(1.0e+06),
.TZ10_OHM(nan),
