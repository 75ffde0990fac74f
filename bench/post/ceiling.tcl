source [file join [file dirname [info script]] measure.tcl]

proc ceiling_figures {log} {
    list \
        thd10_pct [measure::fourier_thd $log v(out10)] \
        lag8_mv [expr {1e3 * [measure::fourier_harmonic $log lag8 1]}]
}

measure::main ceiling.tcl {ceiling_figures [file join $folder run.log]}
