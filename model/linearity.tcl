source [file join [file dirname [file normalize [info script]]] modelfit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] doc crossings.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build linearity]

# THD drive of each range: the thd bench's bias, amplitudes up to the bias,
# where the trough of the photocurrent reaches zero. Transfer from a reverse
# current to past the top rail.
set drives {
    10 {bias 25e-9 amplitudes {2.5e-9 5e-9 10e-9 15e-9 20e-9 25e-9} from -30e-9 to 300e-9 step 2.5e-9}
    1  {bias 250e-9 amplitudes {25e-9 50e-9 100e-9 150e-9 200e-9 250e-9} from -300e-9 to 3e-6 step 25e-9}
}
set row_amplitude 20e-9
set rail_band 10e-3

proc sign_off_corners {} {
    global root
    set names {}
    foreach corner [toml_blocks [file join $root signoff boomr.limits.toml] corner] {
        lappend names [dict get $corner name]
    }
    if {[llength $names] == 0} {
        error "linearity: signoff/boomr.limits.toml has no corner"
    }
    return $names
}

proc commit_text {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        return "commit $commit with uncommitted changes"
    }
    return "commit $commit"
}

# MODEL RUNS
proc compile_model {folder fit_folder} {
    global root
    set binary [file join $folder linearity.vvp]
    modelfit::run [file join $folder iverilog.log] iverilog -g2012 -I $fit_folder -o $binary \
        [file join $root model boomr_model.sv] [file join $root model linearity_tb.sv]
    return $binary
}

proc sine_thd {binary folder range bias amplitude} {
    set path [file join $folder [format "sine_%s_%.4g.dat" $range [expr {$amplitude * 1e9}]]]
    modelfit::run [file join $folder vvp.log] vvp -n $binary +mode=sine +out=$path \
        +range1m=[expr {$range == 1}] +bias=$bias +amplitude=$amplitude +frequency=1e3
    set samples [measure::column [measure::read_rows $path] 0]
    return [modelfit::thd $samples 4]
}

# OUT of the model at each current, settled.
proc dc_points {binary folder range name currents} {
    set input [file join $folder ${name}_currents.txt]
    set output [file join $folder $name.dat]
    modelfit::write_file $input "[join $currents \n]\n"
    modelfit::run [file join $folder vvp.log] vvp -n $binary +mode=dc +out=$output \
        +range1m=[expr {$range == 1}] +currents=$input
    set rows [measure::read_rows $output]
    if {[llength $rows] != [llength $currents]} {
        error "linearity: $output has [llength $rows] points for [llength $currents] currents"
    }
    return [measure::column $rows 1]
}

# First current of a rising sweep at which OUT comes within band of the rail,
# interpolated between points.
proc rail_crossing {currents outs level} {
    set previous_x ""
    set previous_y ""
    foreach x $currents y $outs {
        if {$y >= $level} {
            if {$previous_x eq ""} {
                return $x
            }
            return [expr {$previous_x + ($x - $previous_x) * ($level - $previous_y) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "linearity: the sweep never comes within the band of the top rail"
}

# TRANSISTOR RAMP
# The rising part of the model bench's ramp and the points where its loop held.
proc transistor_ramp {fit_folder range} {
    set rows [measure::read_rows [file join $fit_folder sweep.dat]]
    set first [expr {$range == 1 ? 0 : 8}]
    foreach name {times currents outs ins} offset {0 1 3 5} {
        set $name [measure::column $rows [expr {$first + $offset}]]
    }
    set rising_x {}
    set rising_y {}
    set peak -1.0
    foreach x $currents y $outs {
        if {$x < $peak} break
        set peak $x
        lappend rising_x $x
        lappend rising_y $y
    }
    return [list $rising_x $rising_y [modelfit::held_points $times $currents $outs $ins]]
}

proc corner_records {corner} {
    global out drives row_amplitude rail_band
    set folder [file join $out $corner]
    set fit_folder [file join $folder spec model $corner]
    set thd_folder [file join $folder spec thd $corner]
    set netlist [cells_netlist [bench_cells $folder model]]
    set record [dict create corner $corner netlist $netlist]
    dict set record status [string trim [measure::read_text [file join $out $corner.status]]]

    set params [modelfit::read_params [file join $fit_folder boomr_model_fit.svh]]
    dict set record params $params
    set log [file join $fit_folder command.log]
    foreach name {tz_err_pct tz1_mohm tz10_mohm tz1_check_mohm tz10_check_mohm fit1_rms_mv fit10_rms_mv fit1_top_na fit10_top_na} {
        dict set record $name [measure::log_value $log $name]
    }
    dict set record thd_transistor [measure::fourier_thd [file join $thd_folder run.log] v(out10)]

    set binary [compile_model $folder $fit_folder]
    set top [dict get $params VOUT_MAX_V]
    foreach {range drive} $drives {
        # THD against amplitude
        set thd_rows {}
        foreach amplitude [dict get $drive amplitudes] {
            set thd [sine_thd $binary $folder $range [dict get $drive bias] $amplitude]
            dict set record thd $range $amplitude $thd
            lappend thd_rows [format "%.6e %.6e %.6g" [dict get $drive bias] $amplitude $thd]
        }
        modelfit::write_file [file join $out "thd_${corner}_$range.dat"] "[join $thd_rows \n]\n"

        # transfer to the rails
        set currents {}
        set steps [expr {round(([dict get $drive to] - [dict get $drive from]) / [dict get $drive step])}]
        for {set n 0} {$n <= $steps} {incr n} {
            lappend currents [expr {[dict get $drive from] + $n * [dict get $drive step]}]
        }
        set outs [dc_points $binary $folder $range transfer_$range $currents]
        set lines {}
        foreach x $currents y $outs {
            lappend lines [format "%.6e %.6e" $x $y]
        }
        modelfit::write_file [file join $out "transfer_${corner}_$range.dat"] "[join $lines \n]\n"
        set positive_x {}
        set positive_y {}
        foreach x $currents y $outs {
            if {$x >= 0.0} {
                lappend positive_x $x
                lappend positive_y $y
            }
        }
        dict set record rail $range model [rail_crossing $positive_x $positive_y [expr {$top - $rail_band}]]

        # against the transistors' ramp
        lassign [transistor_ramp $fit_folder $range] rising_x rising_y held
        dict set record rail $range transistor [rail_crossing $rising_x $rising_y [expr {$top - $rail_band}]]
        lassign $held held_x held_y
        set model_y [dc_points $binary $folder $range held_$range $held_x]
        set worst 0.0
        foreach y $held_y m $model_y {
            set worst [expr {max($worst, abs($m - $y))}]
        }
        dict set record deviation $range $worst
    }
    return $record
}

# DOCUMENT
proc linearity_document {corners} {
    global out drives row_amplitude rail_band
    set records [dict create]
    set failures {}
    set misses [dict create]
    foreach corner $corners {
        if {[catch {dict set records $corner [corner_records $corner]} message]} {
            lappend failures "$corner: $message"
            continue
        }
        lassign [console_rows [file join $out $corner.log]] missed unmeasured
        foreach row $missed {
            dict lappend misses $row $corner
        }
        foreach row $unmeasured {
            lappend failures "$corner: row $row was not measured (build/linearity/$corner.log)"
        }
        set status [dict get $records $corner status]
        if {$status ne "0" && [llength $missed] == 0} {
            lappend failures "$corner: signoff sim exited with status $status and missed no row (build/linearity/$corner.log)"
        }
    }
    set done [dict keys $records]

    set text "# Linearity\n\n"
    set commit [string trim [measure::read_text [file join $out commit.txt]]]
    append text "This file is generated by `make linearity`, which runs the model and thd benches through `signoff sim` at each corner and then `tclsh model/linearity.tcl document`. Do not edit it by hand. The runs were made at $commit.\n\n"
    append text "The real-number model (`model/boomr_model.sv`) gives OUT as VREF plus its offset plus a seventh-order polynomial of the ideal swing TZ times I, clipped at the swing limits, behind one pole at each range's -3 dB bandwidth. The model bench (`model/fit.tcl`) fits these parameters at each corner to a slow ramp of the channel's transistors on both ranges, up to the top rail and back, and to an ac run at the middle input. The records below run that fitted model in Icarus. Each transistor figure comes from the same `signoff sim` run as the fit, with the netlist named in the table.\n\n"
    append text "The model's nonlinearity is static. It knows neither the recovery of the channel from either rail nor the shape of the response beyond its one pole.\n\n"

    # FIT
    append text "## Fit\n\n"
    append text "| corner | netlist | TZ at zero input, 1 / 10 Mohm (Mohm) | offset (mV) | bandwidth, 1 / 10 Mohm (kHz) | swing (V) | fitted up to, 1 / 10 Mohm (nA) | fit residual rms, 1 / 10 Mohm (mV) |\n|---|---|---|---|---|---|---|---|\n"
    foreach corner $done {
        set record [dict get $records $corner]
        set params [dict get $record params]
        append text [format "| %s | %s | %s / %s | %s | %s / %s | %s to %s | %s / %s | %s / %s |\n" $corner [dict get $record netlist] \
            [shown [expr {[dict get $params TZ1_OHM] / 1e6}]] [shown [expr {[dict get $params TZ10_OHM] / 1e6}]] \
            [shown [expr {[dict get $params VOS_V] * 1e3}]] \
            [shown [expr {[dict get $params BW1_HZ] / 1e3}]] [shown [expr {[dict get $params BW10_HZ] / 1e3}]] \
            [shown [dict get $params VOUT_MIN_V]] [shown [dict get $params VOUT_MAX_V]] \
            [shown [dict get $record fit1_top_na]] [shown [dict get $record fit10_top_na]] \
            [shown [dict get $record fit1_rms_mv]] [shown [dict get $record fit10_rms_mv]]]
    }
    append text "\nThe polynomial terms K2 to K7 (in 1/V to 1/V^6) are these.\n\n"
    append text "| corner | range | K2 | K3 | K4 | K5 | K6 | K7 |\n|---|---|---|---|---|---|---|---|\n"
    foreach corner $done {
        set params [dict get $records $corner params]
        foreach range {1 10} {
            append text "| $corner | $range Mohm |"
            for {set k 2} {$k <= 7} {incr k} {
                append text " [shown [dict get $params K${k}_$range]] |"
            }
            append text "\n"
        }
    }

    # DC TRANSIMPEDANCE
    append text "\n## DC transimpedance\n\n"
    append text "The model is settled at the specification's currents in Icarus and compared with a separate transistor run at the same currents (the row model, at most 3 %).\n\n"
    append text "| corner | 1 Mohm, model / transistors (Mohm) | 10 Mohm, model / transistors (Mohm) | worse error (%) |\n|---|---|---|---|\n"
    foreach corner $done {
        set record [dict get $records $corner]
        append text [format "| %s | %s / %s | %s / %s | %s |\n" $corner \
            [shown [dict get $record tz1_mohm]] [shown [dict get $record tz1_check_mohm]] \
            [shown [dict get $record tz10_mohm]] [shown [dict get $record tz10_check_mohm]] \
            [shown [dict get $record tz_err_pct]]]
    }

    # THD
    append text "\n## THD against amplitude\n\n"
    append text "A 1 kHz sine on the thd bench's bias (25 nA on 10 Mohm, 250 nA on 1 Mohm), harmonics 2 to 9 over four periods after two, from the model.\n\n"
    append text "| range | amplitude (nA) |"
    foreach corner $done {append text " $corner (%) |"}
    append text "\n|---|---|"
    foreach corner $done {append text "---|"}
    append text "\n"
    foreach {range drive} $drives {
        foreach amplitude [dict get $drive amplitudes] {
            append text "| $range Mohm | [shown [expr {$amplitude * 1e9}]] |"
            foreach corner $done {
                append text " [shown [dict get $records $corner thd $range $amplitude]] |"
            }
            append text "\n"
        }
    }
    append text "\nAt the specification's THD point (10 Mohm, 25 nA plus 20 nA) the model is compared with the thd bench on the transistors. A value marked missed is above the specification's 0.5 %.\n\n"
    append text "| corner | model (%) | transistors, thd bench (%) | model against transistors (%) |\n|---|---|---|---|\n"
    foreach corner $done {
        set record [dict get $records $corner]
        set model [dict get $record thd 10 $row_amplitude]
        set transistor [dict get $record thd_transistor]
        append text [format "| %s | %s | %s | %+.1f |\n" $corner [verdict $model 0.5] [verdict $transistor 0.5] \
            [expr {($model / $transistor - 1.0) * 100.0}]]
    }

    # TRANSFER
    append text "\n## Transfer to the rails\n\n"
    append text [format "The model is settled at every %s nA on 10 Mohm and every %s nA on 1 Mohm from a reverse current to past the top rail. The table gives the current at which OUT comes within %s mV of the top rail, on the model and on the rising part of the transistors' ramp, and the model's largest departure from the transistors where their loop held IN. The ramp itself lags by about 0.3 nA on 10 Mohm, which is part of that departure.\n\n" \
        [shown [expr {[dict get $drives 10 step] * 1e9}]] [shown [expr {[dict get $drives 1 step] * 1e9}]] [shown [expr {$rail_band * 1e3}]]]
    append text "| corner | range | top rail (V) | model reaches it at (nA) | transistors reach it at (nA) | largest departure (mV) |\n|---|---|---|---|---|---|\n"
    foreach corner $done {
        set record [dict get $records $corner]
        foreach range {1 10} {
            append text [format "| %s | %s Mohm | %s | %s | %s | %s |\n" $corner $range \
                [shown [dict get $record params VOUT_MAX_V]] \
                [shown [expr {[dict get $record rail $range model] * 1e9}]] \
                [shown [expr {[dict get $record rail $range transistor] * 1e9}]] \
                [shown [expr {[dict get $record deviation $range] * 1e3}]]]
        }
    }
    append text "\nThe curves are in `build/linearity/transfer_CORNER_RANGE.dat` (current in A, OUT in V) and the THD sweeps in `build/linearity/thd_CORNER_RANGE.dat` (bias and amplitude in A, THD in %).\n"

    # FAILED RUNS
    append text "\n## Rows and failed runs\n\n"
    if {[dict size $misses] == 0} {
        append text "No row of the model and thd benches was missed in these runs.\n\n"
    } else {
        dict for {row where} $misses {
            append text "- The row $row was missed at [join $where {, }], as signoff judged these runs.\n"
        }
        append text "\n"
    }
    if {[llength $failures] == 0} {
        append text "No run failed. Every corner's model fit, thd run and model runs were read.\n"
    } else {
        foreach failure $failures {
            append text "- $failure\n"
        }
    }
    return [list $text $failures]
}

# Rows that signoff's console line calls missed, and rows it could not measure.
proc console_rows {log} {
    set missed {}
    set unmeasured {}
    foreach line [split [measure::read_text $log] \n] {
        if {[regexp {^row (\S+), missed} $line -> row]} {
            lappend missed $row
        } elseif {[regexp {^row (\S+), not measured} $line -> row]} {
            lappend unmeasured $row
        }
    }
    return [list $missed $unmeasured]
}

proc verdict {value limit} {
    if {$value > $limit} {
        return "**[shown $value] missed**"
    }
    return [shown $value]
}

if {[info exists argv0] && [file tail $argv0] eq "linearity.tcl"} {
    set mode [lindex $argv 0]
    if {[catch {
        switch -- $mode {
            corners {
                puts [join [sign_off_corners] " "]
                exit 0
            }
            commit {
                puts [commit_text]
                exit 0
            }
            document {
                lassign [linearity_document [sign_off_corners]] text failures
                write_document [file join $root doc linearity.md] $text
            }
            default {
                error "usage: tclsh model/linearity.tcl corners|commit|document"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach failure $failures {
        puts stderr $failure
    }
    exit [expr {[llength $failures] > 0}]
}
