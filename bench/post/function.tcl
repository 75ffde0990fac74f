source [file join [file dirname [info script]] measure.tcl]

# Worst transimpedance error in percent of the three range segments: 10 Mohm
# after power-up, 1 Mohm after the change, 10 Mohm after the change back.
proc function_error {out10_lo out10_hi out1_lo out1_hi back10_lo back10_hi} {
    set tz10 [expr {($out10_hi - $out10_lo) / 40e-9}]
    set tz1 [expr {($out1_hi - $out1_lo) / 400e-9}]
    set back10 [expr {($back10_hi - $back10_lo) / 40e-9}]
    set errors [list \
        [expr {100.0 * abs($tz10 / 10e6 - 1.0)}] \
        [expr {100.0 * abs($tz1 / 1e6 - 1.0)}] \
        [expr {100.0 * abs($back10 / 10e6 - 1.0)}]]
    return [tcl::mathfunc::max {*}$errors]
}

# READY must rise after each RANGE edge and before the first reading of that
# range, so that every reading is one that a host would take. Times in us.
proc ready_check {ready10 ready1 ready_back} {
    set windows [list ready10 $ready10 0 2150 ready1 $ready1 2500 4600 ready_back $ready_back 4900 7050]
    foreach {name time after before} $windows {
        if {!($time > $after && $time < $before)} {
            error "function: $name at $time us, outside $after to $before us"
        }
    }
}

proc function_figures {log} {
    set times {}
    foreach name {ready10 ready1 ready_back} {
        lappend times [measure::log_value $log $name]
    }
    ready_check {*}$times

    set values {}
    foreach name {out10_lo_v out10_hi_v out1_lo_v out1_hi_v back10_lo_v back10_hi_v} {
        lappend values [measure::log_value $log $name]
    }
    measure::print err_pct [function_error {*}$values]
}

if {[info exists argv0] && [file tail $argv0] eq "function.tcl"} {
    if {[catch {function_figures [file join $env(SIGNOFF_DIR) run.log]} message]} {
        puts stderr $message
        exit 1
    }
}
