package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc netlist.tcl]

# CONFIGURATION TEXT
proc read_file {path} {
    if {![file readable $path]} {
        error "crossings: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Blocks of [[NAME]] in a configuration, each as a dict of its scalar keys.
proc toml_blocks {path kind} {
    set text [read_file $path]
    set blocks {}
    foreach match [regexp -all -inline -indices "\\\[\\\[$kind\\\]\\\]" $text] {
        set rest [string range $text [expr {[lindex $match 1] + 1}] end]
        set end [string first "\n\[" $rest]
        if {$end >= 0} {
            set rest [string range $rest 0 $end]
        }
        set block [dict create]
        foreach line [split $rest \n] {
            if {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"\s*$} $line -> key value]
                || [regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+|true|false)\s*$} $line -> key value]} {
                dict set block $key $value
            }
        }
        lappend blocks $block
    }
    return $blocks
}

proc crossing_corners {} {
    global root
    set corners {}
    foreach block [toml_blocks [file join $root bench crossings.toml] corner] {
        if {![dict exists $block name] || ![dict exists $block process]} {
            error "crossings: a corner of bench/crossings.toml has no name or process"
        }
        lappend corners $block
    }
    if {[llength $corners] == 0} {
        error "crossings: bench/crossings.toml has no corner"
    }
    return $corners
}

# Rows of the locked limits and our own, keyed by the text that table.md shows.
proc spec_rows {} {
    global root
    set rows [dict create]
    foreach config {signoff/boomr.limits.toml signoff/boomr.toml} {
        foreach block [toml_blocks [file join $root $config] spec] {
            if {![dict exists $block name] || ![dict exists $block figure]} {
                error "crossings: a row of $config has no name or figure"
            }
            set shown [dict get $block name]
            if {[dict exists $block about]} {
                set shown [dict get $block about]
            }
            dict set block bench [lindex [split [dict get $block figure] .] 0]
            dict set block own [expr {$config eq "signoff/boomr.toml"}]
            dict set rows $shown $block
        }
    }
    return $rows
}

# RUN FOLDERS
# One folder a corner: signoff's spec/table.md and spec/values.csv, the console
# log that make keeps beside it, and its exit status.
proc table_rows {folder} {
    set rows {}
    foreach line [split [read_file [file join $folder spec table.md]] \n] {
        if {![string match "|*" $line] || [string match "| Row |*" $line] || [string match "|---*" $line]} {
            continue
        }
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        if {[llength $cells] != 8} {
            error "crossings: $folder/spec/table.md has a line of [llength $cells] cells: $line"
        }
        lappend rows $cells
    }
    return $rows
}

proc csv_values {folder} {
    set values [dict create]
    set benches [dict create]
    dict for {shown row} [spec_rows] {
        dict set benches [dict get $row name] [dict get $row bench]
    }
    set netlists [dict create]
    set lines [split [string trim [read_file [file join $folder spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "crossings: $folder/spec/values.csv does not start with its header"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name where value unit
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "crossings: $folder/spec/values.csv gives $name the value '$value'"
        }
        if {![dict exists $benches $name]} {
            error "crossings: $folder/spec/values.csv has a row $name that no configuration holds"
        }
        set bench [dict get $benches $name]
        if {![dict exists $netlists $bench]} {
            dict set netlists $bench [cells_netlist [bench_cells $folder $bench]]
        }
        dict lappend values $name [list $value $unit [dict get $netlists $bench] $where]
    }
    return $values
}

# Figures that signoff printed for each bench, from the line "BENCH CORNER: a=1, b=2..3",
# which it ends with "and N more" when the line grows long. A bench whose line
# holds anything else, or no line at all, failed.
proc console_figures {log benches} {
    set result [dict create]
    foreach bench $benches {
        dict set result $bench [dict create failed "no output from signoff"]
    }
    foreach line [split [read_file $log] \n] {
        if {![regexp {^(\S+) ([^:]+): (.*)$} $line -> bench where text]} continue
        if {$bench ni $benches} continue
        set figures {}
        set broken ""
        foreach item [split $text ,] {
            set item [string trim $item]
            if {[regexp {^(\w+)=(\S+)$} $item -> name value]} {
                lappend figures $name $value
            } elseif {[regexp {^(\w+)=(\S+) and [0-9]+ more$} $item -> name value]} {
                # signoff shortens a long line; the rows' figures come from values.csv
                lappend figures $name $value
            } else {
                set broken $text
                break
            }
        }
        if {$broken ne "" || [llength $figures] == 0} {
            dict set result $bench [dict create failed $text]
        } else {
            dict set result $bench [dict create figures $figures]
        }
    }
    return $result
}

# Netlist of each bench of one run, or "unknown" where a bench left no cells
proc bench_netlists {folder benches} {
    set netlists [dict create]
    foreach bench $benches {
        if {[catch {cells_netlist [bench_cells $folder $bench]} netlist]} {
            set netlist unknown
        }
        dict set netlists $bench $netlist
    }
    return $netlists
}

proc bench_netlist {run bench} {
    if {[dict exists $run netlists $bench]} {
        return [dict get $run netlists $bench]
    }
    return unknown
}

proc shown {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

# CROSSINGS DOCUMENT
proc crossings_document {benches} {
    global root
    set corners [crossing_corners]
    set rows [spec_rows]
    set failures {}
    set misses {}
    set runs [dict create]

    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $root build crossings $name]
        set log [file join $root build crossings $name.log]
        set run [dict create table {} values {} figures {} netlists {} status ""]
        if {[catch {
            dict set run status [string trim [read_file [file join $root build crossings $name.status]]]
            dict set run figures [console_figures $log $benches]
            dict set run table [table_rows $folder]
            dict set run values [csv_values $folder]
            dict set run netlists [bench_netlists $folder $benches]
        } message]} {
            lappend failures "$name: the run could not be read ($message)"
        }
        dict set runs $name $run
    }

    # CORNERS
    set text "# Crossings\n\n"
    append text "This file is generated by `tclsh doc/crossings.tcl crossings`, which `make crossings` runs after its simulations. Do not edit it by hand.\n\n"
    append text "The corners of sign-off are tt, slow_cold and fast_hot. Here we run each block's shortest bench once at the crossings that the specification's ranges also allow, outside CI, from the configuration `bench/crossings.toml` through `signoff sim`. The channel is judged by the dc, bias, ac and thd benches against the specification's rows and our own, the op-amp and the PTAT by their block benches against our own rows (ota_pm, ota_startup, ptat_leak), and the chain by its block bench, which has no row. Every figure below comes from the netlist named in its table.\n\n"
    append text "| corner | process | supply (V) | temperature (C) | resistors | capacitors |\n|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set res typical
        set cap typical
        if {[dict exists $corner res]} {set res [dict get $corner res]}
        if {[dict exists $corner cap]} {set cap [dict get $corner cap]}
        append text "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $res | $cap |\n"
    }

    # ROWS
    append text "\n## Rows\n\n"
    append text "Each cell gives the worst value of the row at that corner. A value in bold with the word missed is outside the row's limit, as signoff judged it at that corner.\n\n"
    append text "| row | limit | unit | bench | netlist |"
    foreach corner $corners {append text " [dict get $corner name] |"}
    append text "\n|---|---|---|---|---|"
    foreach corner $corners {append text "---|"}
    append text "\n"
    set shown_rows {}
    foreach corner $corners {
        foreach cells [dict get $runs [dict get $corner name] table] {
            set about [lindex $cells 0]
            if {$about ni $shown_rows} {
                lappend shown_rows $about
            }
        }
    }
    foreach about $shown_rows {
        if {![dict exists $rows $about]} {
            lappend failures "table.md shows a row that no configuration has: $about"
            continue
        }
        set row [dict get $rows $about]
        set name [dict get $row name]
        set limit ""
        set unit ""
        set netlists {}
        set cells {}
        foreach corner $corners {
            set corner_name [dict get $corner name]
            set run [dict get $runs $corner_name]
            set cell "not run"
            foreach line [dict get $run table] {
                lassign $line shown row_limit worst row_unit where least greatest status
                if {$shown ne $about} continue
                set limit $row_limit
                if {$row_unit ne ""} {set unit $row_unit}
                if {$worst eq ""} {
                    set cell "**failed: $status**"
                    lappend failures "$name at $corner_name: $status"
                } elseif {[string match "missed*" $status]} {
                    set cell "**[shown $worst] missed**"
                    lappend misses "$name at $corner_name: [string trim "[shown $worst] $row_unit"] against $row_limit ([dict get $row bench] bench; netlist: [bench_netlist $run [dict get $row bench]])"
                } elseif {[string match "met*" $status]} {
                    set cell [shown $worst]
                } else {
                    set cell "**[shown $worst] $status**"
                    lappend failures "$name at $corner_name: $status"
                }
                if {[dict exists [dict get $run values] $name]} {
                    foreach entry [dict get [dict get $run values] $name] {
                        set kind [lindex $entry 2]
                        if {$kind ni $netlists} {lappend netlists $kind}
                    }
                }
            }
            lappend cells $cell
        }
        set own ""
        if {[dict get $row own]} {set own " (own)"}
        if {[llength $netlists] == 0} {set netlists {none}}
        append text "| $name$own | $limit | $unit | [dict get $row bench] | [join $netlists {, }] | [join $cells { | }] |\n"
    }

    # FIGURES OF EACH BENCH
    append text "\n## Figures\n\n"
    append text "These are all the figures that each bench printed, with the rows' figures among them. Where a bench prints a figure several times (the low, middle and high input, or both ranges), the cell gives the least and greatest value.\n"
    foreach bench $benches {
        append text "\n### $bench\n\n"
        set names {}
        foreach corner $corners {
            set entry [dict get [dict get [dict get $runs [dict get $corner name]] figures] $bench]
            if {[dict exists $entry figures]} {
                foreach {figure value} [dict get $entry figures] {
                    if {$figure ni $names} {lappend names $figure}
                }
            }
        }
        set netlists {}
        foreach corner $corners {
            set kind [bench_netlist [dict get $runs [dict get $corner name]] $bench]
            if {$kind ni $netlists} {lappend netlists $kind}
        }
        append text "Netlist: [join $netlists {, }].\n\n"
        append text "| figure |"
        foreach corner $corners {append text " [dict get $corner name] |"}
        append text "\n|---|"
        foreach corner $corners {append text "---|"}
        append text "\n"
        foreach figure $names {
            append text "| $figure |"
            foreach corner $corners {
                set entry [dict get [dict get [dict get $runs [dict get $corner name]] figures] $bench]
                if {[dict exists $entry figures] && [dict exists [dict get $entry figures] $figure]} {
                    append text " [string map {.. " to "} [dict get [dict get $entry figures] $figure]] |"
                } else {
                    append text " not printed |"
                }
            }
            append text "\n"
        }
        foreach corner $corners {
            set corner_name [dict get $corner name]
            set entry [dict get [dict get [dict get $runs $corner_name] figures] $bench]
            if {[dict exists $entry failed]} {
                lappend failures "$bench at $corner_name failed to simulate: [dict get $entry failed]"
            }
        }
    }

    # A non-zero status with nothing missed or failed means signoff itself stopped.
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set status [dict get [dict get $runs $corner_name] status]
        if {$status ne "" && $status ne "0"
            && [lsearch -glob $misses "* at $corner_name:*"] < 0
            && [lsearch -glob $failures "*$corner_name*"] < 0} {
            lappend failures "$corner_name: signoff sim ended with status $status and named no miss (build/crossings/$corner_name.log)"
        }
    }

    # MISSES AND FAILURES
    append text "\n## Misses and failures\n\n"
    if {[llength $misses] == 0 && [llength $failures] == 0} {
        append text "Every bench ran and every row was met at every crossing.\n"
    }
    if {[llength $misses] > 0} {
        append text "Rows missed at a crossing:\n\n"
        foreach miss $misses {
            append text "- $miss\n"
        }
    }
    if {[llength $failures] > 0} {
        if {[llength $misses] > 0} {append text "\n"}
        append text "Runs that failed or could not be read:\n\n"
        foreach failure $failures {
            append text "- $failure\n"
        }
    }
    return [list $text $failures]
}

# MISMATCH DOCUMENT
proc mismatch_document {corners} {
    global root
    set rows [spec_rows]
    set failures {}
    set misses {}
    set text "# Mismatch at the slow and fast corners\n\n"
    append text "This file is generated by `tclsh doc/crossings.tcl mismatch`, which `make mismatch` runs after its simulations. Do not edit it by hand.\n\n"
    append text "CI judges mismatch at tt only. Here we run the same 30 fixed-seed samples of the mismatch rows once at slow_cold and fast_hot, from `signoff/boomr.toml` through `signoff sim`, and hold them to the same limits.\n\n"
    append text "| row | limit | unit | bench | netlist | statistic |"
    foreach corner $corners {append text " $corner |"}
    append text "\n|---|---|---|---|---|---|"
    foreach corner $corners {append text "---|"}
    append text "\n"

    set found [dict create]
    foreach corner $corners {
        set folder [file join $root build mismatch $corner]
        if {[catch {
            set status [string trim [read_file [file join $root build mismatch $corner.status]]]
            set table [table_rows $folder]
            set values [csv_values $folder]
        } message]} {
            lappend failures "$corner: the run could not be read ($message)"
            continue
        }
        foreach line $table {
            lassign $line about limit worst unit where least greatest result
            if {![dict exists $rows $about]} continue
            set row [dict get $rows $about]
            if {![dict exists $row samples]} continue
            set name [dict get $row name]
            set netlist none
            if {[dict exists $values $name]} {
                set netlist [lindex [dict get $values $name] 0 2]
            }
            dict set found $name row $row
            dict set found $name limit $limit
            dict set found $name unit $unit
            dict set found $name netlist $netlist
            if {$worst eq ""} {
                dict set found $name $corner "**failed: $result**"
                lappend failures "$name at $corner: $result"
            } elseif {[string match "met*" $result]} {
                dict set found $name $corner [shown $worst]
            } else {
                dict set found $name $corner "**[shown $worst] $result**"
                lappend misses "$name at $corner: [string trim "[shown $worst] $unit"] against $limit, $where"
            }
        }
    }
    dict for {name entry} $found {
        set row [dict get $entry row]
        set statistic "[dict get $row statistic] of [dict get $row samples] samples"
        append text "| $name | [dict get $entry limit] | [dict get $entry unit] | [dict get $row bench] | [dict get $entry netlist] | $statistic |"
        foreach corner $corners {
            if {[dict exists $entry $corner]} {
                append text " [dict get $entry $corner] |"
            } else {
                append text " not run |"
                lappend failures "$name at $corner: not run"
            }
        }
        append text "\n"
    }
    if {[dict size $found] == 0} {
        lappend failures "no mismatch row was found in the runs"
    }
    append text "\n## Misses and failures\n\n"
    if {[llength $misses] == 0 && [llength $failures] == 0} {
        append text "Every sample ran and both rows were met at both corners.\n"
    }
    foreach line [concat $misses $failures] {
        append text "- $line\n"
    }
    return [list $text $failures]
}

proc write_document {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# MAIN
set crossing_benches {dc bias ac thd ota otastart ptat mepr}
set mismatch_corners {slow_cold fast_hot}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    set mode [lindex $argv 0]
    if {[catch {
        switch -- $mode {
            corners {
                set names {}
                foreach corner [crossing_corners] {lappend names [dict get $corner name]}
                puts [join $names " "]
                exit 0
            }
            benches {
                puts $crossing_benches
                exit 0
            }
            mismatch-corners {
                puts $mismatch_corners
                exit 0
            }
            crossings {
                lassign [crossings_document $crossing_benches] text failures
                write_document [file join $root doc crossings.md] $text
            }
            mismatch {
                lassign [mismatch_document $mismatch_corners] text failures
                write_document [file join $root doc mismatch.md] $text
            }
            default {
                error "usage: tclsh doc/crossings.tcl corners|benches|mismatch-corners|crossings|mismatch"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr $failure
        }
        exit 1
    }
}
