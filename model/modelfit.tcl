source [file join [file dirname [file dirname [file normalize [info script]]]] bench post measure.tcl]

namespace eval modelfit {
    variable order 7
    variable parameters {
        VREF_V TZ1_OHM TZ10_OHM
        K2_1 K3_1 K4_1 K5_1 K6_1 K7_1
        K2_10 K3_10 K4_10 K5_10 K6_10 K7_10
        VOS_V BW1_HZ BW10_HZ VOUT_MIN_V VOUT_MAX_V
    }
}

# LEAST SQUARES THROUGH THE ORIGIN
# Coefficients a1..aN of y = sum a_k x^k, from the normal equations.
proc modelfit::polyfit_origin {xs ys order} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "modelfit: the fit needs as many x as y values"
    }
    if {$count < $order + 1} {
        error "modelfit: a fit of order $order needs more than $order points, got $count"
    }

    set matrix {}
    for {set row 1} {$row <= $order} {incr row} {
        set line {}
        for {set col 1} {$col <= $order + 1} {incr col} {
            lappend line 0.0
        }
        lappend matrix $line
    }
    foreach x $xs y $ys {
        for {set row 0} {$row < $order} {incr row} {
            for {set col 0} {$col < $order} {incr col} {
                lset matrix $row $col [expr {[lindex $matrix $row $col] + pow($x, $row + $col + 2)}]
            }
            lset matrix $row $order [expr {[lindex $matrix $row $order] + $y * pow($x, $row + 1)}]
        }
    }
    return [measure::solve $matrix]
}

# TRANSFER POINTS
# Points of a ramp where the loop holds IN within tolerance of where it sat at
# the ramp's first point, zero current, and has done so for settle seconds, at
# zero or positive current. The rail and the recovery from it are left out that
# way. IN is not compared with VREF, because the op-amp's offset moves it.
proc modelfit::held_points {times currents outs ins {tolerance 0.5e-3} {settle 100e-6}} {
    set count [llength $times]
    foreach list [list $currents $outs $ins] {
        if {[llength $list] != $count} {
            error "modelfit: the ramp's columns differ in length"
        }
    }
    if {$count == 0 || [lindex $currents 0] != 0.0} {
        error "modelfit: the ramp does not start at zero current"
    }
    set balance [lindex $ins 0]
    set xs {}
    set ys {}
    set lost ""
    foreach t $times x $currents y $outs in $ins {
        if {abs($in - $balance) > $tolerance} {
            set lost $t
            continue
        }
        if {$lost ne "" && $t - $lost < $settle} continue
        if {$x < 0.0} continue
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}

# TRANSFER FIT
# OUT = y0 + s + K2 s^2 + ... with s = TZ * I, fitted on the current scaled to
# its largest value to keep the normal equations well conditioned.
proc modelfit::transfer_fit {xs ys y0 {order ""}} {
    if {$order eq ""} {
        set order $::modelfit::order
    }
    set top 0.0
    foreach x $xs {
        if {$x > $top} {set top $x}
    }
    if {$top <= 0.0} {
        error "modelfit: the ramp has no positive current"
    }
    set us {}
    set swings {}
    foreach x $xs y $ys {
        lappend us [expr {$x / $top}]
        lappend swings [expr {$y - $y0}]
    }
    set a [polyfit_origin $us $swings $order]
    set linear [lindex $a 0]
    if {$linear <= 0.0} {
        error "modelfit: the fitted transfer falls with current"
    }

    set result [dict create tz [expr {$linear / $top}] top $top]
    for {set k 2} {$k <= $order} {incr k} {
        dict set result k$k [expr {[lindex $a [expr {$k - 1}]] / pow($linear, $k)}]
    }
    set sum 0.0
    foreach u $us swing $swings {
        set residual [expr {$swing - [evaluate $result [expr {$u * $top}]]}]
        set sum [expr {$sum + $residual * $residual}]
    }
    dict set result rms [expr {sqrt($sum / [llength $us])}]
    return $result
}

# Output swing of a fitted range at current x, before the rails.
proc modelfit::evaluate {fit x} {
    set swing [expr {[dict get $fit tz] * $x}]
    set y $swing
    dict for {key value} $fit {
        if {[regexp {^k(\d+)$} $key -> power]} {
            set y [expr {$y + $value * pow($swing, $power)}]
        }
    }
    return $y
}

# Current at which a fitted range reaches the top rail, from a scan up to four
# times the fitted top. A transfer that turns down on the way is no model of the
# channel, so it stops the fit.
proc modelfit::rail_current {fit y0 rail {steps 400}} {
    set top [expr {4.0 * [dict get $fit top]}]
    set previous $y0
    for {set n 1} {$n <= $steps} {incr n} {
        set x [expr {$top * $n / $steps}]
        set y [expr {$y0 + [evaluate $fit $x]}]
        if {$y >= $rail} {
            return $x
        }
        if {$y < $previous} {
            error [format "modelfit: the fitted transfer turns down at %.4g A, below the top rail" $x]
        }
        set previous $y
    }
    error [format "modelfit: the fitted transfer stays below the top rail up to %.4g A" $top]
}

# Worse of the two ranges' errors of the model's transimpedance against the
# transistors, in percent.
proc modelfit::agreement {model1 check1 model10 check10} {
    foreach value [list $check1 $check10] {
        if {$value <= 0.0} {
            error "modelfit: a transistor transimpedance of $value cannot be compared"
        }
    }
    set error1 [expr {abs($model1 / $check1 - 1.0) * 100.0}]
    set error10 [expr {abs($model10 / $check10 - 1.0) * 100.0}]
    return [expr {max($error1, $error10)}]
}

# PARAMETER FILE
# A parameter override list for boomr_model, which the testbenches include.
proc modelfit::params_text {values comment} {
    variable parameters
    set lines {}
    foreach line [split $comment \n] {
        lappend lines "// $line"
    }
    set last [lindex $parameters end]
    foreach name $parameters {
        if {![dict exists $values $name]} {
            error "modelfit: no value for $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || ![measure::finite [format %.9e $value]]} {
            error "modelfit: $name is '$value', not a number"
        }
        set separator [expr {$name eq $last ? "" : ","}]
        lappend lines [format ".%s(%.9e)%s" $name $value $separator]
    }
    return "[join $lines \n]\n"
}

proc modelfit::read_params {path} {
    variable parameters
    set values [dict create]
    set number 0
    foreach line [split [measure::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "//*" $line]} continue
        if {![regexp {^\.(\w+)\(([^)]*)\),?$} $line -> name value] || ![measure::finite $value]} {
            error "modelfit: $path line $number is no parameter: $line"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $parameters {
        if {![dict exists $values $name]} {
            error "modelfit: $path gives no $name"
        }
    }
    return $values
}

# HARMONICS
# THD in percent of samples that span exactly periods periods of the
# fundamental.
proc modelfit::thd {samples periods {harmonics 9}} {
    set count [llength $samples]
    if {$periods < 1 || $count < 2 * $harmonics * $periods + 1} {
        error "modelfit: $count samples are too few for $harmonics harmonics over $periods periods"
    }
    return [measure::samples_thd $samples $periods $harmonics]
}

# SIMULATOR RUNS
# An ngspice log that names an error or an aborted analysis voids the run,
# although ngspice may still exit with status 0.
proc modelfit::check_log {path} {
    set number 0
    foreach line [split [measure::read_text $path] \n] {
        incr number
        if {[regexp -nocase {error|aborted|timestep too small|singular matrix} $line]} {
            error "modelfit: $path line $number: [string trim $line]"
        }
    }
}

# Deck from a template: its title, the corner's header and cells, then its
# body, with project paths of .include made absolute.
proc modelfit::deck_text {template header netlist root} {
    set lines [split [measure::read_text $template] \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}

proc modelfit::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc modelfit::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "modelfit: [lindex $args 0] failed, see $log: $message"
    }
}
