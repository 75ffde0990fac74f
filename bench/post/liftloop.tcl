source [file join [file dirname [info script]] measure.tcl]

# Loop gain T = F/(1 - F) from the closed-loop follow F = Z1/IN, as real and
# imaginary lists with the frequencies.
proc liftloop_gain {path} {
    set freqs {}
    set reals {}
    set imags {}
    foreach row [measure::read_rows $path] {
        if {[llength $row] != 4} {
            error "liftloop: $path needs four columns"
        }
        lassign $row f fr f2 fi
        if {$f != $f2} {
            error "liftloop: frequency $f does not line up in $path"
        }
        set dr [expr {1.0 - $fr}]
        set di [expr {-$fi}]
        set d [expr {$dr * $dr + $di * $di}]
        if {$d == 0.0} {
            error "liftloop: Z1 follows IN exactly at $f Hz"
        }
        lappend freqs $f
        lappend reals [expr {($fr * $dr + $fi * $di) / $d}]
        lappend imags [expr {($fi * $dr - $fr * $di) / $d}]
    }
    return [list $freqs $reals $imags]
}

# Frequency of the first fall of |T| through unity, log-log interpolated.
proc liftloop_crossover {freqs reals imags} {
    set previous_f ""
    foreach f $freqs re $reals im $imags {
        set m [expr {hypot($re, $im)}]
        if {$previous_f ne "" && $previous_m >= 1.0 && $m < 1.0} {
            set fraction [expr {log($previous_m) / log($previous_m / $m)}]
            return [expr {$previous_f * pow($f / $previous_f, $fraction)}]
        }
        set previous_f $f
        set previous_m $m
    }
    error "liftloop: the loop gain never falls through unity"
}

# A loop held at the rail (LIFT on VSS at slow_cold on 1 Mohm) has a gain
# below unity. It then gets its gain and no margin, so a row on the margin
# fails there rather than reading a figure from a loop that does not act.
proc liftloop_figures {folder} {
    set figures {}
    foreach range {1 10} {
        lassign [liftloop_gain [file join $folder liftloop_$range.dat]] freqs reals imags
        set gain [expr {hypot([lindex $reals 0], [lindex $imags 0])}]
        lappend figures lift_gain${range}_db [expr {20.0 * log10($gain)}]
        if {$gain > 1.0} {
            lappend figures lift_pm${range}_deg [measure::phase_margin $freqs $reals $imags]
            lappend figures lift_fc${range}_khz [expr {[liftloop_crossover $freqs $reals $imags] / 1e3}]
        }
    }
    return $figures
}

measure::main liftloop.tcl {liftloop_figures $folder}
