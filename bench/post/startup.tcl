source [file join [file dirname [info script]] measure.tcl]

proc startup_figures {folder} {
    set log [file join $folder run.log]
    foreach case {f10 f1 s10 s1} {
        set target [measure::log_value $log target_${case}_v]
        set rows [measure::read_rows [file join $folder startup_$case.dat]]
        set settled [measure::settle_time [measure::column $rows 0] [measure::column $rows 1] $target 0.01]
        measure::print settle_us [expr {$settled * 1e6}]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "startup.tcl"} {
    if {[catch {startup_figures $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
