# Measurement procedures shared by the post scripts of the BOOMR benches.

namespace eval measure {}

# DATA FILES
# Reads whitespace-separated numbers, a row a line, every row as wide as the first.
proc measure::read_rows {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set width -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $field]} {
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
# THD in percent of a static transfer y(x) driven by x = bias + amplitude*sin,
# from a DFT of one period sampled at points.
proc measure::static_thd {coefficients bias amplitude {harmonics 9} {points 256}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set x [expr {$bias + $amplitude * sin(2.0 * $pi * $n / $points)}]
        lappend samples [polyval $coefficients $x]
    }
    set magnitudes {}
    for {set h 1} {$h <= $harmonics} {incr h} {
        set re 0.0
        set im 0.0
        set n 0
        foreach y $samples {
            set phase [expr {2.0 * $pi * $h * $n / $points}]
            set re [expr {$re + $y * cos($phase)}]
            set im [expr {$im + $y * sin($phase)}]
            incr n
        }
        lappend magnitudes [expr {hypot($re, $im) * 2.0 / $points}]
    }
    set fundamental [lindex $magnitudes 0]
    if {$fundamental == 0.0} {
        error "measure: no fundamental"
    }
    set sum 0.0
    foreach m [lrange $magnitudes 1 end] {
        set sum [expr {$sum + $m * $m}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# NGSPICE LOG
# THD in percent that ngspice's fourier command printed for a node.
proc measure::fourier_thd {path node} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pattern "Fourier analysis for [string tolower $node]:"
    set start [string first $pattern [string tolower $text]]
    if {$start < 0} {
        error "measure: no fourier analysis of $node in $path"
    }
    set rest [string range $text $start end]
    if {![regexp -nocase {THD:\s*([-+0-9.eE]+)\s*%} $rest -> thd]
        && ![regexp -nocase {Total Harmonic Distortion:\s*([-+0-9.eE]+)\s*percent} $rest -> thd]} {
        error "measure: fourier analysis of $node in $path gives no THD"
    }
    if {![string is double -strict $thd]} {
        error "measure: THD of $node in $path is not a number"
    }
    return [expr {double($thd)}]
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}
