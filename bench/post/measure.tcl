namespace eval measure {}

# DATA FILES
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads whitespace-separated numbers, a row a line, every row as wide as the first.
proc measure::read_rows {path} {
    set text [read_text $path]

    set rows {}
    set width -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![finite $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
            lappend row [expr {double($field)}]
        }
        if {$width < 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "measure: $path line $number has [llength $row] fields, expected $width"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# LEAST SQUARES
# Coefficients c0..cN of y = sum c_k x^k, from the normal equations.
proc measure::polyfit {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "measure: polyfit needs as many x as y values"
    }
    set size [expr {$degree + 1}]
    if {$count < $size} {
        error "measure: polyfit of degree $degree needs at least $size points, got $count"
    }

    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set col 0} {$col <= $size} {incr col} {
            lappend line 0.0
        }
        lappend matrix $line
    }
    foreach x $xs y $ys {
        for {set row 0} {$row < $size} {incr row} {
            for {set col 0} {$col < $size} {incr col} {
                lset matrix $row $col [expr {[lindex $matrix $row $col] + pow($x, $row + $col)}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $y * pow($x, $row)}]
        }
    }
    return [solve $matrix]
}

# Gauss-Jordan elimination with partial pivoting on an augmented matrix.
proc measure::solve {matrix} {
    set size [llength $matrix]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $col] == 0.0} {
            error "measure: singular system"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap

        set head [lindex $matrix $col $col]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / $head}]
            for {set k $col} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

proc measure::polyval {coefficients x} {
    set y 0.0
    foreach c [lreverse $coefficients] {
        set y [expr {$y * $x + $c}]
    }
    return $y
}

# HARMONICS
# THD in percent of samples that span exactly periods periods of the
# fundamental, from a DFT at the harmonics' bins.
proc measure::samples_thd {samples periods {harmonics 9}} {
    set count [llength $samples]
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    for {set h 1} {$h <= $harmonics} {incr h} {
        set re 0.0
        set im 0.0
        set n 0
        foreach y $samples {
            set phase [expr {2.0 * $pi * $h * $periods * $n / $count}]
            set re [expr {$re + $y * cos($phase)}]
            set im [expr {$im + $y * sin($phase)}]
            incr n
        }
        lappend magnitudes [expr {hypot($re, $im) * 2.0 / $count}]
    }
    set fundamental [lindex $magnitudes 0]
    if {$fundamental <= 0.0} {
        error "measure: no fundamental"
    }
    set sum 0.0
    foreach m [lrange $magnitudes 1 end] {
        set sum [expr {$sum + $m * $m}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# THD in percent of a static transfer y(x) driven by x = bias + amplitude*sin,
# from one period sampled at points.
proc measure::static_thd {coefficients bias amplitude {harmonics 9} {points 256}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set x [expr {$bias + $amplitude * sin(2.0 * $pi * $n / $points)}]
        lappend samples [polyval $coefficients $x]
    }
    return [samples_thd $samples 1 $harmonics]
}

# NGSPICE LOG
# THD in percent that ngspice's fourier command printed for a node.
proc measure::fourier_thd {path node} {
    set text [read_text $path]

    set pattern "fourier analysis for [string tolower $node]:"
    set start [string first $pattern [string tolower $text]]
    if {$start < 0} {
        error "measure: no fourier analysis of $node in $path"
    }
    set rest [string range $text [expr {$start + [string length $pattern]}] end]

    # stop at the next table, so that an unreadable THD is never taken from another node
    set next [string first "fourier analysis for" [string tolower $rest]]
    if {$next >= 0} {
        set rest [string range $rest 0 [expr {$next - 1}]]
    }
    if {![regexp -nocase {THD:\s*(\S+)\s*%} $rest -> thd]
        && ![regexp -nocase {Total Harmonic Distortion:\s*(\S+)\s*percent} $rest -> thd]} {
        error "measure: fourier analysis of $node in $path gives no THD"
    }
    if {![finite $thd]} {
        error "measure: THD of $node in $path is '$thd', not a number"
    }
    return [expr {double($thd)}]
}

# Only a finite decimal number; ngspice prints nan and inf where a result failed.
proc measure::finite {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# FREQUENCY RESPONSE
# Low-frequency value, -3 dB bandwidth and peaking of a magnitude response.
# The response must start flat at its first point and fall through -3 dB.
proc measure::response {freqs mags} {
    if {[llength $freqs] < 3 || [llength $freqs] != [llength $mags]} {
        error "measure: a response needs matching frequency and magnitude lists"
    }
    set reference [lindex $mags 0]
    if {$reference <= 0.0} {
        error "measure: the response starts at zero"
    }
    set peak $reference
    foreach m $mags {
        if {$m > $peak} {set peak $m}
    }
    set target [expr {$reference / sqrt(2.0)}]
    set bandwidth ""
    set previous_f [lindex $freqs 0]
    set previous_m $reference
    foreach f [lrange $freqs 1 end] m [lrange $mags 1 end] {
        if {$previous_m >= $target && $m < $target} {
            # log-log interpolation between the two points
            set fraction [expr {log($target / $previous_m) / log($m / $previous_m)}]
            set bandwidth [expr {$previous_f * pow($f / $previous_f, $fraction)}]
            break
        }
        set previous_f $f
        set previous_m $m
    }
    if {$bandwidth eq ""} {
        error "measure: the response never falls 3 dB below its start"
    }
    return [list $reference $bandwidth [expr {20.0 * log10($peak / $reference)}]]
}

# LOOP GAIN
# Phase margin in degrees of a loop gain T given as real and imaginary parts,
# positive at low frequency, at its first fall through unity.
proc measure::phase_margin {freqs reals imags} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $reals] || [llength $freqs] != [llength $imags]} {
        error "measure: a loop gain needs matching frequency, real and imaginary lists"
    }
    set pi [expr {acos(-1.0)}]
    set previous_phase ""
    set unwrapped {}
    set magnitudes {}
    foreach re $reals im $imags {
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous_phase < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        lappend unwrapped $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous_phase $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: the loop gain starts below unity"
    }
    if {abs([lindex $unwrapped 0]) > 45.0} {
        error "measure: the loop gain is not positive at low frequency"
    }
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set m0 [lindex $magnitudes [expr {$k - 1}]]
        set m1 [lindex $magnitudes $k]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set fraction [expr {log($m0) / log($m0 / $m1)}]
            set p0 [lindex $unwrapped [expr {$k - 1}]]
            set p1 [lindex $unwrapped $k]
            set crossing [expr {$p0 + $fraction * ($p1 - $p0)}]
            # A phase above its low-frequency value while the gain falls through
            # unity is no minimum-phase loop, and 180 + phase would read as a
            # margin above 180 deg; such a loop gets no margin.
            if {$crossing > 0.0} {
                error "measure: the loop's phase leads its low-frequency value at unity gain"
            }
            return [expr {180.0 + $crossing}]
        }
    }
    error "measure: the loop gain never falls through unity"
}

# SETTLING
# Time after which a waveform stays within a relative band around its target.
proc measure::settle_time {times values target tolerance} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: settling needs matching time and value lists"
    }
    set band [expr {abs($target) * $tolerance}]
    if {abs([lindex $values end] - $target) > $band} {
        error "measure: the waveform ends outside the band"
    }
    set settled [lindex $times 0]
    foreach t $times v $values {
        if {abs($v - $target) > $band} {
            set settled $t
        }
    }
    return $settled
}

# Reversals of a waveform by more than threshold from its last extreme, from
# time start on. A monotonic settle gives none and a ringing gives two a cycle.
proc measure::swings {times values start threshold} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: swings need matching time and value lists"
    }
    if {$threshold <= 0.0} {
        error "measure: the swing threshold must be positive"
    }
    if {[lindex $times end] <= $start} {
        error "measure: the waveform ends before [expr {$start}] s"
    }

    set count 0
    set direction 0
    set extreme ""
    foreach t $times v $values {
        if {$t < $start} continue
        if {$extreme eq ""} {
            set extreme $v
            continue
        }
        if {$direction == 0} {
            if {abs($v - $extreme) > $threshold} {
                set direction [expr {$v > $extreme ? 1 : -1}]
                set extreme $v
            }
            continue
        }
        if {$direction * ($v - $extreme) > 0.0} {
            set extreme $v
        } elseif {$direction * ($extreme - $v) > $threshold} {
            incr count
            set direction [expr {-$direction}]
            set extreme $v
        }
    }
    return $count
}

# RUN LOG
# Value of a figure that the deck printed as "name = number".
proc measure::log_value {path name} {
    set text [read_text $path]
    set found ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "measure: $name is not in $path"
    }
    if {![finite $found]} {
        error "measure: $name in $path is '$found', not a number"
    }
    return [expr {double($found)}]
}

# Magnitude of one harmonic from ngspice's fourier table for a node.
proc measure::fourier_harmonic {path node harmonic} {
    set lines [split [read_text $path] \n]

    set pattern "fourier analysis for [string tolower $node]:"
    set inside 0
    foreach line $lines {
        if {[string first $pattern [string tolower $line]] >= 0} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[string match -nocase "*fourier analysis for*" $line]} break
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 3 && [lindex $fields 0] eq $harmonic} {
            set magnitude [lindex $fields 2]
            if {![finite $magnitude]} {
                error "measure: harmonic $harmonic of $node in $path is not a number"
            }
            return [expr {double($magnitude)}]
        }
    }
    error "measure: no harmonic $harmonic of $node in $path"
}

# ENTRY
# A post script's last line: run its figures on the folder that signoff gives,
# print the name and value pairs that come back, and exit 1 on any error, so
# that a check which cannot run fails.
proc measure::main {script body} {
    if {![info exists ::argv0] || [file tail $::argv0] ne $script} {
        return
    }
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "[file rootname $script]: SIGNOFF_DIR is not set"
        }
        apply [list folder $body] $::env(SIGNOFF_DIR)
    } figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        measure::print $name $value
    }
}
