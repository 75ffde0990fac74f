source [file join [file dirname [info script]] measure.tcl]

proc ac_figures {folder} {
    foreach range {1 10} {
        foreach level {l m h} {
            set rows [measure::read_rows [file join $folder ac_$range$level.dat]]
            lassign [measure::response [measure::column $rows 0] [measure::column $rows 1]] dc bandwidth peak
            measure::print bw${range}_khz [expr {$bandwidth / 1e3}]
            measure::print peak${range}_db $peak
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "ac.tcl"} {
    if {[catch {ac_figures $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
