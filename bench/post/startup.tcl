source [file join [file dirname [info script]] measure.tcl]

# Each case starts counting swings where its supply ramp ends.
set startup_ramps {f10 1e-6 f1 1e-6 s10 1e-3 s1 1e-3}

# I R_nominal of each case: 25 nA on 10 Mohm, 250 nA on 1 Mohm
set startup_swings {f10 0.25 f1 0.25 s10 0.25 s1 0.25}

# A loop that keeps its margin along the bias trajectory settles with a few
# reversals at most; the first cut rang at 1 MHz for 150 us, hundreds of them.
proc startup_case {times values target ramp_end} {
    list [measure::settle_time $times $values $target 0.01] \
        [measure::swings $times $values $ramp_end 0.02]
}

# The settled value comes from the deck's own operating point, which a
# reference stuck at zero current would share with the transient, so the target
# itself is held to VREF + I R_nominal.
proc startup_target_error {target vref swing} {
    expr {abs(($target - $vref) / $swing - 1.0) * 100.0}
}

proc startup_figures {folder} {
    global startup_ramps startup_swings
    set log [file join $folder run.log]
    set figures {}
    foreach {case ramp_end} $startup_ramps {
        set target [measure::log_value $log target_${case}_v]
        set vref [measure::log_value $log vref_${case}_v]
        lappend figures target_err_pct [startup_target_error $target $vref [dict get $startup_swings $case]]
        set rows [measure::read_rows [file join $folder startup_$case.dat]]
        lassign [startup_case [measure::column $rows 0] [measure::column $rows 1] $target $ramp_end] settled swings
        lappend figures settle_us [expr {$settled * 1e6}] swings $swings
    }
    return $figures
}

measure::main startup.tcl {startup_figures $folder}
