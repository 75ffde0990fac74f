source [file join [file dirname [info script]] measure.tcl]

proc thdideal_figures {log} {
    list \
        thd10_drawn_pct [measure::fourier_thd $log v(outd)] \
        thd10_ideal_pct [measure::fourier_thd $log v(outi)] \
        lag8_drawn_mv [expr {1e3 * [measure::fourier_harmonic $log lagd 1]}] \
        lag8_ideal_mv [expr {1e3 * [measure::fourier_harmonic $log lagi 1]}]
}

if {[info exists argv0] && [file tail $argv0] eq "thdideal.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "thdideal: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {thdideal_figures [file join $env(SIGNOFF_DIR) run.log]} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        measure::print $name $value
    }
}
