package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench post measure.tcl]
source [file join $root bench post function.tcl]
source [file join $root bench post loop.tcl]
source [file join $root bench post element.tcl]
source [file join $root bench post ac.tcl]
source [file join $root bench post thd.tcl]
source [file join $root bench post startup.tcl]
source [file join $root bench post loopbias.tcl]
source [file join $root bench post pairlength.tcl]
source [file join $root bench post thdideal.tcl]
source [file join $root bench post ceiling.tcl]
source [file join $root bench post liftloop.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# DATA FILES
test rows-missing {a missing file fails} -body {
    measure::read_rows [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test rows-ragged {a row of another width fails} -body {
    measure::read_rows [file join $cases rows_garbled.dat]
} -returnCodes error -match glob -result {*has 3 fields, expected 2*}

test rows-text {a word among the numbers fails} -body {
    measure::read_rows [file join $cases rows_text.dat]
} -returnCodes error -match glob -result {*'abc' is not a number*}

# LEAST SQUARES
test polyfit-cubic {a cubic is recovered} -body {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 20} {incr k} {
        set x [expr {$k / 10.0}]
        lappend xs $x
        lappend ys [expr {0.5 - 2.0 * $x + 0.3 * $x * $x + 0.05 * $x * $x * $x}]
    }
    lassign [measure::polyfit $xs $ys 3] c0 c1 c2 c3
    list [near $c0 0.5 1e-6] [near $c1 -2.0 1e-6] [near $c2 0.3 1e-6] [near $c3 0.05 1e-6]
} -result {1 1 1 1}

test polyfit-short {too few points fail} -body {
    measure::polyfit {1 2} {1 2} 3
} -returnCodes error -match glob -result {*needs at least 4 points*}

# HARMONICS
# y = x + 0.1 x^2 driven by 0.5 + 0.2 sin: HD2 0.002 over a fundamental of 0.22
test static-thd {second harmonic of a square term} -body {
    near [measure::static_thd {0.0 1.0 0.1} 0.5 0.2] 0.90909 1e-3
} -result 1

test fourier-thd {THD is read for the named node} -body {
    measure::fourier_thd [file join $cases fourier.log] v(out10)
} -result 2.64376

test fourier-thd-other-node {the second table is not taken for the first} -body {
    measure::fourier_thd [file join $cases fourier.log] lag8
} -result 3.96926

test fourier-thd-missing-node {a node with no table fails} -body {
    measure::fourier_thd [file join $cases fourier.log] v(in10)
} -returnCodes error -match glob -result {*no fourier analysis of v(in10)*}

test fourier-thd-garbled {a THD that is not a number fails} -body {
    measure::fourier_thd [file join $cases fourier_garbled.log] v(out10)
} -returnCodes error -match glob -result {*'nan', not a number*}

test fourier-thd-nan-first {a nan THD fails instead of giving the next table's} -body {
    measure::fourier_thd [file join $cases fourier_nan_first.log] v(out10)
} -returnCodes error -match glob -result {*THD of v(out10)*'nan', not a number*}

test fourier-thd-none-first {a table without THD fails instead of giving the next table's} -body {
    measure::fourier_thd [file join $cases fourier_no_thd_first.log] v(out10)
} -returnCodes error -match glob -result {*v(out10)*gives no THD*}

test fourier-thd-second-table {the second table is still read when the first is garbled} -body {
    measure::fourier_thd [file join $cases fourier_nan_first.log] lag8
} -result 3.96926

test fourier-harmonic {magnitude of the first harmonic of the second table} -body {
    measure::fourier_harmonic [file join $cases fourier.log] lag8 1
} -result 0.00425786224

test fourier-harmonic-garbled {a magnitude that is not a number fails} -body {
    measure::fourier_harmonic [file join $cases fourier_garbled.log] v(out10) 1
} -returnCodes error -match glob -result {*is not a number*}

# FREQUENCY RESPONSE
# second order with Q = 1: peaking 1.2494 dB, -3 dB at 1.2720 f0
proc second_order {f0 q} {
    set freqs {}
    set mags {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {$f0 * pow(10.0, -3.0 + $k / 100.0)}]
        set u [expr {$f / $f0}]
        lappend freqs $f
        lappend mags [expr {1.0 / sqrt(pow(1.0 - $u * $u, 2) + pow($u / $q, 2))}]
    }
    list $freqs $mags
}

test response-second-order {bandwidth and peaking of Q = 1} -body {
    lassign [second_order 1e5 1.0] freqs mags
    lassign [measure::response $freqs $mags] dc bandwidth peak
    list [near $dc 1.0 1e-6] [near $bandwidth 1.2720e5 2e-3] [near $peak 1.2494 2e-3]
} -result {1 1 1}

test response-flat {a response that never falls fails} -body {
    measure::response {1 10 100} {1 1 1}
} -returnCodes error -match glob -result {*never falls 3 dB*}

# LOOP GAIN
# 1000 with poles at 1 kHz and 1 MHz: phase margin 51.90 deg
test phase-margin-two-pole {known two-pole loop} -body {
    set pi [expr {acos(-1.0)}]
    set freqs {}
    set reals {}
    set imags {}
    for {set k 0} {$k <= 600} {incr k} {
        set f [expr {pow(10.0, 1.0 + $k / 100.0)}]
        set a1 [expr {$f / 1e3}]
        set a2 [expr {$f / 1e6}]
        # 1000 / ((1 + j a1)(1 + j a2))
        set dr [expr {1.0 - $a1 * $a2}]
        set di [expr {$a1 + $a2}]
        set d [expr {$dr * $dr + $di * $di}]
        lappend freqs $f
        lappend reals [expr {1000.0 * $dr / $d}]
        lappend imags [expr {-1000.0 * $di / $d}]
    }
    near [measure::phase_margin $freqs $reals $imags] 51.900 2e-3
} -result 1

test phase-margin-inverted {a loop gain of the wrong sign fails} -body {
    measure::phase_margin {1 10 100} {-10 -5 -0.1} {0 0 0}
} -returnCodes error -match glob -result {*not positive*}

# A magnitude falling from 10 to 0.1 while the phase climbs from 0 to 90 deg:
# the compensation capacitor on the wrong node gave such a loop, which read
# 264 to 285 deg of margin.
test phase-margin-leading {a loop whose phase leads at unity fails} -body {
    set pi [expr {acos(-1.0)}]
    set freqs {}
    set reals {}
    set imags {}
    for {set k 0} {$k <= 200} {incr k} {
        set magnitude [expr {pow(10.0, 1.0 - $k / 100.0)}]
        set phase [expr {$k / 200.0 * $pi / 2.0}]
        lappend freqs [expr {pow(10.0, 3.0 + $k / 100.0)}]
        lappend reals [expr {$magnitude * cos($phase)}]
        lappend imags [expr {$magnitude * sin($phase)}]
    }
    measure::phase_margin $freqs $reals $imags
} -returnCodes error -match glob -result {*leads*}

test loop-tian-known {Tian's method on a known ngspice loop} -setup {
    set folder [makeDirectory loop_known]
    file copy -force [file join $cases loop_known.spice] $folder
} -body {
    set here [pwd]
    cd $folder
    exec ngspice -b loop_known.spice > ngspice.log 2>@1
    cd $here
    lassign [loop_gain [file join $folder loop_known_v.dat] [file join $folder loop_known_i.dat]] freqs reals imags
    near [measure::phase_margin $freqs $reals $imags] 67.427 2e-3
} -cleanup {
    cd $here
    removeDirectory loop_known
} -result 1

# SETTLING
# 1 - exp(-t/1 ms) stays within 1% after 4.605 ms
test settle-exponential {settling of an exponential} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k * 1e-6}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / 1e-3)}]
    }
    near [measure::settle_time $times $values 1.0 0.01] 4.605e-3 1e-3
} -result 1

test settle-never {a waveform that ends outside the band fails} -body {
    measure::settle_time {0 1 2} {0 0.5 0.9} 1.0 0.01
} -returnCodes error -match glob -result {*ends outside the band*}

# SWINGS
# 0.5 V with a 1 MHz burst of ten cycles from 10 us, sampled every 10 ns
proc burst {amplitude} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-8}]
        set v 0.5
        if {$t >= 10e-6 && $t < 20e-6} {
            set v [expr {0.5 + $amplitude * sin(2.0 * $pi * 1e6 * ($t - 10e-6))}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test swings-burst {ten cycles give twenty reversals} -body {
    lassign [burst 0.1] times values
    measure::swings $times $values 0.0 0.02
} -result 20

test swings-before-start {a burst that ends before the start is not counted} -body {
    lassign [burst 0.1] times values
    measure::swings $times $values 25e-6 0.02
} -result 0

test swings-small {a ripple under the threshold is not counted} -body {
    lassign [burst 0.009] times values
    measure::swings $times $values 0.0 0.02
} -result 0

test swings-monotonic {a settle from the rail has no reversal} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 1e-6}]
        lappend times $t
        lappend values [expr {0.65 + 1.15 * exp(-$t / 1e-4)}]
    }
    measure::swings $times $values 0.0 0.02
} -result 0

test swings-short {a waveform that ends before the start fails} -body {
    measure::swings {0 1e-6 2e-6} {0 0.1 0} 5e-6 0.02
} -returnCodes error -match glob -result {*ends before*}

test swings-ragged {unequal time and value lists fail} -body {
    measure::swings {0 1e-6 2e-6} {0 0.1} 0.0 0.02
} -returnCodes error -match glob -result {*matching*}

# settle from 1.8 V to 0.65 V with a 1 ms time constant, with and without a
# 50 mV ring of ten cycles at 1 MHz shortly after the ramp
proc power_up {ring} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set k 0} {$k <= 100000} {incr k} {
        set t [expr {$k * 1e-7}]
        set v [expr {0.65 + 1.15 * exp(-$t / 1e-3)}]
        if {$ring && $t >= 5e-6 && $t < 15e-6} {
            set v [expr {$v + 0.05 * sin(2.0 * $pi * 1e6 * $t)}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test startup-case-clean {a clean settle: 1% after 5.18 ms, no swing} -body {
    lassign [power_up 0] times values
    lassign [startup_case $times $values 0.65 1e-6] settled swings
    list [near $settled 5.1757e-3 1e-3] $swings
} -result {1 0}

# twenty reversals in the ring and one where the settle takes over again
test startup-case-ring {the ring is counted and the settling time is unchanged} -body {
    lassign [power_up 1] times values
    lassign [startup_case $times $values 0.65 1e-6] settled swings
    list [near $settled 5.1757e-3 1e-3] $swings
} -result {1 21}

test startup-target {a target on VREF, as from a reference stuck at zero, and one at twice the swing are 100 % off, and 0.6 V is 20 % off} -body {
    list [startup_target_error 0.4 0.4 0.25] [format %.6f [startup_target_error 0.9 0.4 0.25]] \
        [format %.6f [startup_target_error 0.6 0.4 0.25]]
} -result {100.0 100.000000 20.000000}

test startup-garbled {a garbled waveform fails} -setup {
    set folder [makeDirectory startup_garbled]
    set channel [open [file join $folder run.log] w]
    foreach case {f10 f1 s10 s1} {
        puts $channel "target_${case}_v = 0.65"
        puts $channel "vref_${case}_v = 0.4"
    }
    close $channel
    foreach case {f10 f1 s10 s1} {
        set channel [open [file join $folder startup_$case.dat] w]
        puts $channel "0 1.8\n0.001 0.66\n0.006 0.65"
        close $channel
    }
    set channel [open [file join $folder startup_s10.dat] a]
    puts $channel "0.007 nan"
    close $channel
} -body {
    startup_figures $folder
} -cleanup {
    removeDirectory startup_garbled
} -returnCodes error -match glob -result {*startup_s10.dat*'nan' is not a number*}

# RUN LOG AND FUNCTION ERROR
test log-value {a printed figure is read} -body {
    measure::log_value [file join $cases function.log] out1_hi_v
} -result 0.84

test log-value-missing {a figure that was not printed fails} -body {
    measure::log_value [file join $cases function.log] out1_mid_v
} -returnCodes error -match glob -result {*not in*}

test function-error-exact {exact gains on every segment give zero} -body {
    expr {[function_error 0.45 0.85 0.45 0.85 0.45 0.85] < 1e-9}
} -result 1

test function-error-first {the 10 Mohm segment after power-up is the worst} -body {
    near [function_error 0.45 0.81 0.45 0.83 0.45 0.83] 10.0 1e-9
} -result 1

test function-error-second {the 1 Mohm segment is the worst} -body {
    near [function_error 0.45 0.83 0.45 0.77 0.45 0.83] 20.0 1e-9
} -result 1

test function-error-third {the 10 Mohm segment after the change back is the worst} -body {
    near [function_error 0.45 0.83 0.45 0.83 0.45 0.79] 15.0 1e-9
} -result 1

test function-error-sign {a gain twice too high is 100%} -body {
    near [function_error 0.45 1.25 0.45 0.85 0.45 0.85] 100.0 1e-9
} -result 1

test function-error-swapped {readings in the wrong order are 200%} -body {
    near [function_error 0.45 0.85 0.45 0.85 0.85 0.45] 200.0 1e-9
} -result 1

test ready-check-in-window {READY inside every window passes} -body {
    ready_check 2102 4552 6952
} -result {}

test ready-check-late {READY after the first reading of 1 Mohm fails} -body {
    ready_check 2102 4652 6952
} -returnCodes error -match glob -result {*ready1 at 4652 us*}

test ready-check-early {READY before the change back fails} -body {
    ready_check 2102 4552 4800
} -returnCodes error -match glob -result {*ready_back at 4800 us*}

test ready-check-swapped {the first two times swapped fail} -body {
    ready_check 4552 2102 6952
} -returnCodes error -match glob -result {*ready10*}

test function-figures {the worst error is printed from a run log} -body {
    function_figures [file join $cases function.log]
} -output "err_pct = 2.5\n"

test function-missing-back {a log without the readings after the change back fails} -setup {
    set path [makeFile "out10_lo_v = 0.45\nout10_hi_v = 0.85\nout1_lo_v = 0.45\nout1_hi_v = 0.85\nready10 = 2102\nready1 = 4552\nready_back = 6952\n" function_short.log]
} -body {
    function_figures $path
} -cleanup {
    removeFile function_short.log
} -returnCodes error -match glob -result {*back10_lo_v is not in*}

# POST SCRIPTS ON MISSING OR WRONG INPUT
test element-columns {an element sweep with three columns fails} -body {
    element_figures [file join $cases rows_garbled.dat]
} -returnCodes error -match glob -result {*has 3 fields, expected 2*}

test element-cubic {the fit returns the terms of a known law} -setup {
    set path [makeFile {} element_known.dat]
    set channel [open $path w]
    # V = 1 Mohm * I (1 - 0.05 x + 0.02 x^2), x = I / 40 nA, swept to 56 nA
    for {set k 0} {$k <= 140} {incr k} {
        set i [expr {$k * 0.4e-9}]
        set x [expr {$i / 40e-9}]
        puts $channel "$i [expr {1e6 * $i * (1.0 - 0.05 * $x + 0.02 * $x * $x)}]"
    }
    close $channel
} -body {
    set figures [element_figures $path]
    list [near [dict get $figures element_r_mohm] 1.0 1e-6] \
        [near [dict get $figures element_c2] -0.05 1e-6] \
        [near [dict get $figures element_c3] 0.02 1e-6]
} -cleanup {
    removeFile element_known.dat
} -result {1 1 1}

test ac-missing {a missing response fails} -body {
    ac_figures [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*cannot read*}

test loop-missing {a missing loop run fails} -body {
    loop_figures [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*cannot read*}

test thd-missing {a log without the fourier tables fails} -body {
    thd_figures [file join $cases function.log]
} -returnCodes error -match glob -result {*no fourier analysis*}

test loopbias-missing {a missing scaled-bias run fails} -body {
    loopbias_figures [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*cannot read*loopbias_1_chain30_v.dat*}

test pairlength-missing {a missing element sweep fails} -body {
    pairlength_figures [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*cannot read*pairlength_210x035.dat*}

test thdideal-tables {each figure comes from its own table} -body {
    set figures [thdideal_figures [file join $cases thdideal.log]]
    list [dict get $figures thd10_drawn_pct] [dict get $figures thd10_ideal_pct] \
        [near [dict get $figures lag8_drawn_mv] 4.25786 1e-6] \
        [near [dict get $figures lag8_ideal_mv] 0.080941 1e-6]
} -result {2.64376 0.42694 1 1}

test thdideal-missing {a log without the ideal channel's table fails} -body {
    thdideal_figures [file join $cases fourier.log]
} -returnCodes error -match glob -result {*no fourier analysis of v(outd)*}

test ceiling-tables {the output's THD and the lag come from their own tables} -body {
    set figures [ceiling_figures [file join $cases fourier.log]]
    list [dict get $figures thd10_pct] [near [dict get $figures lag8_mv] 4.25786 1e-6]
} -result {2.64376 1}

test ceiling-missing {a log without the output's table fails} -body {
    ceiling_figures [file join $cases thdideal.log]
} -returnCodes error -match glob -result {*no fourier analysis of v(out10)*}

# LIFT LOOP
# The follow F = T/(1 + T) of the two-pole loop above on 10 Mohm, and of a
# loop held at the rail (T = 0.01) on 1 Mohm.
proc write_follow {path gain} {
    set file [open $path w]
    for {set k 0} {$k <= 600} {incr k} {
        set f [expr {pow(10.0, 1.0 + $k / 100.0)}]
        set a1 [expr {$f / 1e3}]
        set a2 [expr {$f / 1e6}]
        set dr [expr {1.0 - $a1 * $a2}]
        set di [expr {$a1 + $a2}]
        set d [expr {$dr * $dr + $di * $di}]
        set tr [expr {$gain * $dr / $d}]
        set ti [expr {-$gain * $di / $d}]
        set nr [expr {1.0 + $tr}]
        set d [expr {$nr * $nr + $ti * $ti}]
        puts $file [format "%.10e %.10e %.10e %.10e" $f [expr {($tr * $nr + $ti * $ti) / $d}] $f [expr {($ti * $nr - $tr * $ti) / $d}]]
    }
    close $file
}

test liftloop-known {margin and crossover of a known loop from its follow} -setup {
    set folder [makeDirectory liftloop_known]
    write_follow [file join $folder liftloop_10.dat] 1000.0
    write_follow [file join $folder liftloop_1.dat] 0.01
} -body {
    set figures [liftloop_figures $folder]
    list [near [dict get $figures lift_gain10_db] 60.0 1e-3] \
        [near [dict get $figures lift_pm10_deg] 51.900 2e-3] \
        [near [dict get $figures lift_fc10_khz] 786.15 1e-2] \
        [near [dict get $figures lift_gain1_db] -40.0 1e-3] \
        [dict exists $figures lift_pm1_deg]
} -cleanup {
    removeDirectory liftloop_known
} -result {1 1 1 1 0}

test liftloop-missing {a missing follow fails} -body {
    liftloop_figures [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*cannot read*}

test startup-missing-target {a log without the targets fails} -body {
    startup_figures $cases
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
