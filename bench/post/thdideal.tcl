source [file join [file dirname [info script]] measure.tcl]

proc thdideal_figures {log} {
    list \
        thd10_drawn_pct [measure::fourier_thd $log v(outd)] \
        thd10_ideal_pct [measure::fourier_thd $log v(outi)] \
        lag8_drawn_mv [expr {1e3 * [measure::fourier_harmonic $log lagd 1]}] \
        lag8_ideal_mv [expr {1e3 * [measure::fourier_harmonic $log lagi 1]}]
}

measure::main thdideal.tcl {thdideal_figures [file join $folder run.log]}
