package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root doc crossings.tcl]

# CONSOLE
test console-figures {a bench's figures are read from its line} -body {
    set result [console_figures [file join $cases crossings_console.log] {ac ota mepr}]
    dict get $result ac figures
} -result {bw1_khz 201.8..213.75 peak1_db 0..3.2222}

test console-error {a bench whose line is an error failed} -body {
    set result [console_figures [file join $cases crossings_console.log] {ac ota mepr}]
    string match "ngspice: Error*" [dict get $result ota failed]
} -result 1

test console-silent {a bench with no line failed} -body {
    set result [console_figures [file join $cases crossings_console.log] {ac ota mepr}]
    dict get $result mepr failed
} -result {no output from signoff}

test console-shortened {a line that signoff shortened keeps the figures it shows} -body {
    set result [console_figures [file join $cases crossings_console_long.log] {dc thd}]
    dict get $result dc figures
} -result {tz1_mohm 1.2294 tz10_mohm 10.778 lift10_v 0.020196}

test console-shortened-garbled {a shortened line with more after it failed} -body {
    set result [console_figures [file join $cases crossings_console_long.log] {dc thd}]
    dict exists $result thd failed
} -result 1

test console-missing {a missing console log fails} -body {
    console_figures [file join $cases no_such.log] {ac}
} -returnCodes error -match glob -result {*cannot read*}

# SIGNOFF TABLES
test table-rows {met, missed and unmeasured rows keep their cells} -body {
    set rows [table_rows [file join $cases crossings_run]]
    list [llength $rows] [lindex $rows 1 2] [lindex $rows 1 7] [lindex $rows 2 2] [lindex $rows 2 7]
} -result {3 3.2222 {missed on the schematic} {} {not measured}}

test table-garbled {a table line with cells missing fails} -body {
    table_rows [file join $cases crossings_garbled]
} -returnCodes error -match glob -result {*line of 6 cells*}

test csv-values {every value of a row is kept, in order} -body {
    set values [csv_values [file join $cases crossings_run]]
    list [llength [dict get $values bw1]] [lindex [dict get $values peak1] 0 0] [lindex [dict get $values peak1] 1 0]
} -result {2 3.22222 0.0}

test csv-netlist {the netlist is named from the run's cells, an extracted chain first} -body {
    set values [csv_values [file join $cases crossings_run]]
    lindex [dict get $values bw1] 0 2
} -result {boomr_mepr extracted, the rest schematic}

# NETLIST OF A RUN
test netlist-schematic {a run with no extracted cell is schematic} -body {
    cells_netlist [bench_cells [file join $cases netlist_schematic] dc]
} -result schematic

test netlist-extracted {a drawn cell extracted in any corner names the run} -body {
    cells_netlist [list [file join $cases netlist_schematic spec dc tt cells.spice] \
        [file join $cases crossings_run spec ac sf cells.spice]]
} -result {boomr_mepr extracted, the rest schematic}

test netlist-missing {a bench with no cells.spice fails} -body {
    cells_netlist [bench_cells [file join $cases netlist_schematic] thd]
} -returnCodes error -match glob -result {*no cells.spice*}

test netlist-garbled {a cells file without signoff's first line fails} -body {
    cells_netlist [bench_cells [file join $cases netlist_garbled] dc]
} -returnCodes error -match glob -result {*does not start as signoff's cells.spice*}

test csv-unknown-row {a row that no configuration holds fails} -body {
    csv_values [file join $cases crossings_unknown]
} -returnCodes error -match glob -result {*row no_such_row that no configuration holds*}

test csv-garbled {a value that is not a number fails} -body {
    csv_values [file join $cases crossings_garbled]
} -returnCodes error -match glob -result {*gives bw1 the value 'nan'*}

# CONFIGURATION
test crossing-corners {the crossings configuration names six corners} -body {
    set names {}
    foreach corner [crossing_corners] {lappend names [dict get $corner name]}
    set names
} -result {sf fs slow_hot fast_cold res_high_cap_low res_low_cap_high}

test spec-rows {rows are keyed by the text that table.md shows} -body {
    set rows [spec_rows]
    set row [dict get $rows {peaking above the DC transimpedance, 1 Mohm range}]
    list [dict get $row name] [dict get $row bench] [dict get $row own]
} -result {peak1 ac 0}

test spec-rows-own {our own rows are marked} -body {
    set rows [spec_rows]
    set found {}
    dict for {about row} $rows {
        if {[dict get $row own]} {lappend found [dict get $row name]}
    }
    lsort $found
} -result {follower ic_bias offset_systematic ota_pm ota_startup psr ptat_leak startup_swings startup_target window_mnb window_mpd}

cleanupTests
