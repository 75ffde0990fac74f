package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model modelfit.tcl]
source [file join $root model linearity.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Points of y = y0 + s + k2 s^2 + k3 s^3 with s = tz x, from zero to top.
proc cubic_transfer {tz k2 k3 y0 top count} {
    set xs {}
    set ys {}
    for {set n 0} {$n <= $count} {incr n} {
        set x [expr {$top * $n / $count}]
        set s [expr {$tz * $x}]
        lappend xs $x
        lappend ys [expr {$y0 + $s + $k2 * $s * $s + $k3 * $s * $s * $s}]
    }
    return [list $xs $ys]
}

# LEAST SQUARES
test polyfit-origin {a cubic through the origin is recovered} -body {
    set xs {}
    set ys {}
    for {set k 1} {$k <= 20} {incr k} {
        set x [expr {$k / 10.0}]
        lappend xs $x
        lappend ys [expr {2.0 * $x - 0.5 * $x * $x + 0.1 * $x * $x * $x}]
    }
    lassign [modelfit::polyfit_origin $xs $ys 3] a1 a2 a3
    list [near $a1 2.0 1e-9] [near $a2 -0.5 1e-9] [near $a3 0.1 1e-9]
} -result {1 1 1}

test polyfit-origin-short {too few points fail} -body {
    modelfit::polyfit_origin {1 2 3} {1 2 3} 3
} -returnCodes error -match glob -result {*needs more than 3 points*}

# TRANSFER FIT
test transfer-fit {transimpedance and terms come back, the unused terms near zero} -body {
    lassign [cubic_transfer 1.0e7 -0.3 0.05 0.4003 200e-9 100] xs ys
    set fit [modelfit::transfer_fit $xs $ys 0.4003]
    list [near [dict get $fit tz] 1.0e7 1e-6] [near [dict get $fit k2] -0.3 1e-5] \
        [near [dict get $fit k3] 0.05 1e-4] [expr {abs([dict get $fit k7]) < 1e-6}] \
        [expr {[dict get $fit rms] < 1e-9}] [near [dict get $fit top] 200e-9 1e-12]
} -result {1 1 1 1 1 1}

test transfer-fit-falling {a transfer that falls with current fails} -body {
    lassign [cubic_transfer -1.0e6 0.0 0.0 0.4 1e-6 50] xs ys
    modelfit::transfer_fit $xs $ys 0.4 3
} -returnCodes error -match glob -result {*falls with current*}

test transfer-fit-no-current {a ramp without positive current fails} -body {
    modelfit::transfer_fit {0 0 0 0 0} {0.4 0.4 0.4 0.4 0.4} 0.4 3
} -returnCodes error -match glob -result {*no positive current*}

# HELD POINTS
test held-points {points off IN's balance, their settling time and reverse current are left out} -body {
    set times    {0 1e-4 2e-4 3e-4 4e-4 4.5e-4 5e-4 6e-4 7e-4}
    set currents {0 1e-9 2e-9 3e-9 4e-9 4.5e-9 5e-9 -1e-9 6e-9}
    set outs     {0.40 0.41 0.42 0.43 0.44 0.445 0.45 0.39 0.46}
    set ins      {0.393 0.393 0.393 0.383 0.393 0.393 0.393 0.393 0.3934}
    modelfit::held_points $times $currents $outs $ins
} -result {{0 1e-9 2e-9 4e-9 4.5e-9 5e-9 6e-9} {0.40 0.41 0.42 0.44 0.445 0.45 0.46}}

test held-points-ragged {columns of unequal length fail} -body {
    modelfit::held_points {0 1} {0 1} {0 1} {0}
} -returnCodes error -match glob -result {*differ in length*}

test held-points-start {a ramp that does not start at zero current fails} -body {
    modelfit::held_points {0 1} {1e-9 2e-9} {0.4 0.5} {0.4 0.4}
} -returnCodes error -match glob -result {*does not start at zero current*}

# RAIL
test rail-current {a linear range reaches the rail at its swing over its transimpedance} -body {
    set fit [dict create tz 1.0e6 top 2.0e-6]
    near [modelfit::rail_current $fit 0.4 1.8] 1.4e-6 0.015
} -result 1

test rail-current-turns-down {a transfer that turns down below the rail fails} -body {
    set fit [dict create tz 1.0e6 k2 -1.0 top 2.0e-6]
    modelfit::rail_current $fit 0.4 1.8
} -returnCodes error -match glob -result {*turns down*}

test rail-current-short {a transfer that never reaches the rail fails} -body {
    set fit [dict create tz 1.0e5 top 1.0e-6]
    modelfit::rail_current $fit 0.4 1.8
} -returnCodes error -match glob -result {*stays below the top rail*}

# AGREEMENT
test agreement-either-order {the worse range is taken whichever it is} -body {
    list [modelfit::agreement 1.02 1.0 10.1 10.0] [modelfit::agreement 1.01 1.0 9.8 10.0]
} -match glob -result {2.0000000000000* 1.99999999999999*}

test agreement-sign {a model below the transistors counts as much as one above} -body {
    near [modelfit::agreement 0.97 1.0 10.0 10.0] 3.0 1e-9
} -result 1

test agreement-zero {a transistor figure of zero fails} -body {
    modelfit::agreement 1.0 0.0 10.0 10.0
} -returnCodes error -match glob -result {*cannot be compared*}

# PARAMETER FILE
test params-round-trip {every parameter written is read back} -body {
    set values [dict create]
    set k 1
    foreach name $modelfit::parameters {
        dict set values $name [expr {$k * 1.5e-3}]
        incr k
    }
    set path [file join [temporaryDirectory] model_params.svh]
    modelfit::write_file $path [modelfit::params_text $values "made by a test"]
    set back [modelfit::read_params $path]
    set same 1
    foreach name $modelfit::parameters {
        if {![near [dict get $back $name] [dict get $values $name] 1e-9]} {set same 0}
    }
    list $same [string match "// made by a test*" [measure::read_text $path]]
} -cleanup {
    file delete $path
} -result {1 1}

test params-missing-value {a parameter without its value is not written} -body {
    modelfit::params_text [dict create VREF_V 0.4] ""
} -returnCodes error -match glob -result {*no value for TZ1_OHM*}

test params-garbled {a value that is not a number fails} -body {
    modelfit::read_params [file join $cases model_params_garbled.svh]
} -returnCodes error -match glob -result {*line 4 is no parameter*}

test params-short {a file without every parameter fails} -body {
    modelfit::read_params [file join $cases model_params_short.svh]
} -returnCodes error -match glob -result {*gives no K2_1*}

test params-missing {a missing file fails} -body {
    modelfit::read_params [file join $cases no_such_file.svh]
} -returnCodes error -match glob -result {*cannot read*}

# HARMONICS
test thd-known {second and third harmonics of 2 % and 1 % give 2.236 %} -body {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        set phase [expr {2.0 * $pi * 4 * $n / 1024}]
        lappend samples [expr {0.6 + 0.2 * sin($phase) + 0.004 * sin(2 * $phase + 0.3) + 0.002 * cos(3 * $phase)}]
    }
    near [modelfit::thd $samples 4] 2.2360680 1e-6
} -result 1

test thd-swapped {harmonics of unequal size in the other order give the same THD} -body {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        set phase [expr {2.0 * $pi * 4 * $n / 1024}]
        lappend samples [expr {0.2 * sin($phase) + 0.002 * sin(2 * $phase) + 0.004 * sin(3 * $phase)}]
    }
    near [modelfit::thd $samples 4] 2.2360680 1e-6
} -result 1

test thd-periods {the wrong period count finds no fundamental at its bin} -body {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend samples [expr {0.2 * sin(2.0 * $pi * 4 * $n / 1024)}]
    }
    expr {[catch {modelfit::thd $samples 2} result] || $result > 100.0}
} -result 1

test thd-short {too few samples fail} -body {
    modelfit::thd {0 1 0 -1} 1
} -returnCodes error -match glob -result {*too few*}

# SIMULATOR RUNS
test log-aborted {an aborted analysis voids the run} -body {
    modelfit::check_log [file join $cases model_sweep_aborted.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-clean {a clean log passes} -body {
    modelfit::check_log [file join $cases model_sweep_clean.log]
} -result {}

test log-missing {a missing log fails} -body {
    modelfit::check_log [file join $cases no_such_file.log]
} -returnCodes error -match glob -result {*cannot read*}

test deck-text {header and cells follow the title, and project paths become absolute} -body {
    set text [modelfit::deck_text [file join $cases model_deck.spice] /run/header.spice /run/cells.spice /project]
    lrange [split $text \n] 0 4
} -result {{* Title of a model deck} {.include /run/header.spice} {.include /run/cells.spice} {.include /project/spice/boomr_channel.spice} {.include /absolute/harness.spice}}

# LINEARITY RECORDS
test rail-crossing {the crossing is interpolated between the points around it} -body {
    rail_crossing {0 1 2 3} {0.4 0.9 1.4 1.8} 1.15
} -result 1.5

test rail-crossing-first {a sweep that starts above the level crosses at its first point} -body {
    rail_crossing {2 3} {1.85 1.9} 1.79
} -result 2

test rail-crossing-never {a sweep that stays below the level fails} -body {
    rail_crossing {0 1 2} {0.4 0.9 1.4} 1.79
} -returnCodes error -match glob -result {*never comes within*}

test transistor-ramp {each range reads its own columns, up to the ramp's peak} -body {
    set folder [file join $cases linearity_sweep]
    lassign [transistor_ramp $folder 1] x1 y1 held1
    lassign [transistor_ramp $folder 10] x10 y10 held10
    list $x1 $y1 $x10 $y10 [lindex $held10 0]
} -result {{0.0 1e-8 2e-8 3e-8} {0.4 0.5 0.6 0.7} {0.0 1e-9 2e-9 3e-9} {0.41 0.51 0.61 0.71} {0.0 1e-9 2e-9 3e-9 2e-9 1e-9}}

test console-rows {missed and unmeasured rows are told apart, met rows left out} -body {
    console_rows [file join $cases linearity_console.log]
} -result {thd10 model}

test console-rows-missing {a missing console log fails} -body {
    console_rows [file join $cases no_such_file.log]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
