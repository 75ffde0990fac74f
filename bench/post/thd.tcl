source [file join [file dirname [info script]] measure.tcl]

proc thd_figures {log} {
    measure::print thd10_pct [measure::fourier_thd $log v(out10)]
    measure::print lag8_mv [expr {1e3 * [measure::fourier_harmonic $log lag8 1]}]
}

if {[info exists argv0] && [file tail $argv0] eq "thd.tcl"} {
    if {[catch {thd_figures [file join $env(SIGNOFF_DIR) run.log]} message]} {
        puts stderr $message
        exit 1
    }
}
