source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Time, current, OUT, IN and VREF of one range from the ramp's columns, which
# wrdata writes as time and value pairs, four pairs a range.
proc ramp_columns {rows first} {
    set columns {}
    foreach offset {0 1 3 5 7} {
        lappend columns [measure::column $rows [expr {$first + $offset}]]
    }
    return $columns
}

proc transistor_runs {folder header netlist} {
    global root
    foreach deck {sweep check} {
        set text [modelfit::deck_text [file join $root model $deck.spice] $header $netlist $root]
        modelfit::write_file [file join $folder $deck.sp] $text
        set log [file join $folder $deck.log]
        cd $folder
        modelfit::run $log ngspice -b $deck.sp
        cd $root
        modelfit::check_log $log
    }
}

proc fit_parameters {folder corner} {
    set rows [measure::read_rows [file join $folder sweep.dat]]
    if {[llength [lindex $rows 0]] != 16} {
        error "fit: sweep.dat has [llength [lindex $rows 0]] columns, expected 16"
    }

    # TRANSFER
    set values [dict create]
    set fits [dict create]
    set figures {}
    set top -1.0
    set bottom 10.0
    foreach range {1 10} first {0 8} {
        lassign [ramp_columns $rows $first] times currents outs ins vrefs
        if {[lindex $currents end] >= 0.0} {
            error "fit: the ramp of the $range Mohm range ends before its reverse current"
        }
        set y0 [lindex $outs 0]
        set vref [lindex $vrefs 0]

        lassign [modelfit::held_points $times $currents $outs $ins] xs ys
        set fit [modelfit::transfer_fit $xs $ys $y0]
        dict set fits $range $fit
        dict set values TZ${range}_OHM [dict get $fit tz]
        for {set k 2} {$k <= $modelfit::order} {incr k} {
            dict set values K${k}_$range [dict get $fit k$k]
        }
        lappend figures tz${range}_zero_mohm [expr {[dict get $fit tz] / 1e6}]
        lappend figures fit${range}_rms_mv [expr {[dict get $fit rms] * 1e3}]
        lappend figures fit${range}_top_na [expr {[dict get $fit top] * 1e9}]
        lappend figures vos_mv [expr {($y0 - $vref) * 1e3}]
        if {$range == 10} {
            dict set values VREF_V $vref
            dict set values VOS_V [expr {$y0 - $vref}]
        }

        foreach y $outs {
            if {$y > $top} {set top $y}
            if {$y < $bottom} {set bottom $y}
        }
    }
    dict set values VOUT_MIN_V $bottom
    dict set values VOUT_MAX_V $top
    foreach range {1 10} {
        set zero [expr {[dict get $values VREF_V] + [dict get $values VOS_V]}]
        set rail [modelfit::rail_current [dict get $fits $range] $zero $top]
        lappend figures rail${range}_na [expr {$rail * 1e9}]
    }

    # BANDWIDTH
    set rows [measure::read_rows [file join $folder ac.dat]]
    foreach range {1 10} column {1 3} {
        lassign [measure::response [measure::column $rows 0] [measure::column $rows $column]] dc bandwidth peak
        dict set values BW${range}_HZ $bandwidth
    }

    set comment "Fitted by model/fit.tcl at $corner from the transistor runs beside this file."
    modelfit::write_file [file join $folder boomr_model_fit.svh] [modelfit::params_text $values $comment]
    return [list $values $figures]
}

proc model_run {folder} {
    global root
    set binary [file join $folder check.vvp]
    modelfit::run [file join $folder iverilog.log] iverilog -g2012 -I $folder -o $binary \
        [file join $root model boomr_model.sv] [file join $root model check_tb.sv]
    set log [file join $folder icarus.log]
    modelfit::run $log vvp -n $binary
    return [list [measure::log_value $log tz1_mohm] [measure::log_value $log tz10_mohm]]
}

proc model_figures {folder header netlist corner} {
    transistor_runs $folder $header $netlist
    lassign [fit_parameters $folder $corner] values fitted
    lassign [model_run $folder] model1 model10

    set check [file join $folder check.log]
    set check1 [measure::log_value $check tz1_mohm]
    set check10 [measure::log_value $check tz10_mohm]

    set figures [list tz_err_pct [modelfit::agreement $model1 $check1 $model10 $check10] \
        tz1_mohm $model1 tz10_mohm $model10 tz1_check_mohm $check1 tz10_check_mohm $check10 \
        bw1_khz [expr {[dict get $values BW1_HZ] / 1e3}] bw10_khz [expr {[dict get $values BW10_HZ] / 1e3}] \
        vout_min_v [dict get $values VOUT_MIN_V] vout_max_v [dict get $values VOUT_MAX_V]]
    foreach range {1 10} {
        for {set k 2} {$k <= $modelfit::order} {incr k} {
            lappend figures k${k}_$range [dict get $values K${k}_$range]
        }
    }
    return [concat $figures $fitted]
}

if {[info exists argv0] && [file tail $argv0] eq "fit.tcl"} {
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
            if {![info exists env($name)]} {
                error "fit: $name is not set"
            }
        }
        model_figures $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_CORNER)
    } figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        measure::print $name $value
    }
}
