source [file join [file dirname [info script]] measure.tcl]

proc complex_divide {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "loop: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Tian's method: T_v = -v_a/v_b from the voltage run, T_i = i_a/i_b from the
# current run with i_b = 1 - i_a, then T = (T_v T_i - 1)/(T_v + T_i + 2).
proc loop_gain {voltage_path current_path} {
    set voltage_rows [measure::read_rows $voltage_path]
    set current_rows [measure::read_rows $current_path]
    if {[llength [lindex $voltage_rows 0]] != 6 || [llength [lindex $current_rows 0]] != 3} {
        error "loop: $voltage_path needs six columns and $current_path three"
    }
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "loop: the two runs have different frequency points"
    }
    set freqs {}
    set reals {}
    set imags {}
    foreach v $voltage_rows i $current_rows {
        lassign $v f ar ai f2 br bi
        lassign $i f3 iar iai
        if {$f != $f2 || $f != $f3} {
            error "loop: frequency $f does not line up between the runs"
        }
        lassign [complex_divide [expr {-$ar}] [expr {-$ai}] $br $bi] tvr tvi
        lassign [complex_divide $iar $iai [expr {1.0 - $iar}] [expr {-$iai}]] tir tii
        set numerator_r [expr {$tvr * $tir - $tvi * $tii - 1.0}]
        set numerator_i [expr {$tvr * $tii + $tvi * $tir}]
        lassign [complex_divide $numerator_r $numerator_i [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]] tr ti
        lappend freqs $f
        lappend reals $tr
        lappend imags $ti
    }
    return [list $freqs $reals $imags]
}

proc loop_figures {folder} {
    foreach range {1 10} {
        foreach level {l m h} {
            set case $range$level
            lassign [loop_gain [file join $folder loop_${case}_v.dat] [file join $folder loop_${case}_i.dat]] freqs reals imags
            measure::print pm${range}_deg [measure::phase_margin $freqs $reals $imags]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "loop.tcl"} {
    if {[catch {loop_figures $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
