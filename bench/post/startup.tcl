source [file join [file dirname [info script]] measure.tcl]

# Each case starts counting swings where its supply ramp ends.
set startup_ramps {f10 1e-6 f1 1e-6 s10 1e-3 s1 1e-3}

# A loop that keeps its margin along the bias trajectory settles with a few
# reversals at most; the first cut rang at 1 MHz for 150 us, hundreds of them.
proc startup_case {times values target ramp_end} {
    list [measure::settle_time $times $values $target 0.01] \
        [measure::swings $times $values $ramp_end 0.02]
}

proc startup_figures {folder} {
    global startup_ramps
    set log [file join $folder run.log]
    set figures {}
    foreach {case ramp_end} $startup_ramps {
        set target [measure::log_value $log target_${case}_v]
        set rows [measure::read_rows [file join $folder startup_$case.dat]]
        lassign [startup_case [measure::column $rows 0] [measure::column $rows 1] $target $ramp_end] settled swings
        lappend figures settle_us [expr {$settled * 1e6}] swings $swings
    }
    return $figures
}

measure::main startup.tcl {startup_figures $folder}
