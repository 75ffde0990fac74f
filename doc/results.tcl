package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc netlist.tcl]
set run_folder [file join $root build signoff boomr]
set values_path [file join $run_folder spec values.csv]
set readme_path [file join $root README.md]

# ROWS IN ORDER, WITH THEIR BENCH AND LIMITS
set rows {}
foreach config {signoff/boomr.limits.toml signoff/boomr.toml} {
    set channel [open [file join $root $config] r]
    set text [read $channel]
    close $channel
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set end [string first "\n\[" $rest]
        if {$end >= 0} {set rest [string range $rest 0 $end]}
        set row [dict create min "" max "" unit "" stretch 0 corners ""]
        foreach key {name figure unit} {
            if {[regexp "(?n)^$key\\s*=\\s*\"(\[^\"\]*)\"" $rest -> value]} {dict set row $key $value}
        }
        foreach key {min max} {
            if {[regexp "(?n)^$key\\s*=\\s*(\\S+)" $rest -> value]} {dict set row $key $value}
        }
        if {[regexp {(?n)^stretch\s*=\s*true} $rest]} {dict set row stretch 1}
        # mismatch samples run at the typical corner only
        if {[regexp {(?n)^samples\s*=} $rest]} {dict set row corners tt}
        if {[regexp {(?n)^corners\s*=\s*\[([^\]]*)\]} $rest -> list]} {
            dict set row corners [string map {\" "" , " "} $list]
        }
        lappend rows $row
    }
}

# FIGURES
if {![file readable $values_path]} {
    puts stderr "results: run signoff first, $values_path is missing"
    exit 1
}
set channel [open $values_path r]
gets $channel
set figures [dict create]
set netlists [dict create]
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] name where value unit netlist
    set corner [lindex [split $where ,] 0]
    dict lappend figures "$name $corner" $value
    dict set netlists $name $netlist
}
close $channel

proc shown {values} {
    if {[llength $values] == 0} {return "not run"}
    set sorted [lsort -real $values]
    set low [format %.4g [lindex $sorted 0]]
    set high [format %.4g [lindex $sorted end]]
    if {$low eq $high} {return $low}
    return "$low to $high"
}

if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    puts stderr "results: no commit for the run: $commit"
    exit 1
}

set table "| row | limit | tt | slow_cold | fast_hot | bench | netlist | commit |\n|---|---|---|---|---|---|---|---|\n"
foreach row $rows {
    set name [dict get $row name]
    set limit {}
    if {[dict get $row min] ne ""} {lappend limit ">= [dict get $row min]"}
    if {[dict get $row max] ne ""} {lappend limit "<= [dict get $row max]"}
    set limit "[join $limit {, }] [dict get $row unit]"
    if {[dict get $row stretch]} {append limit " (stretch)"}
    set cells {}
    foreach corner {tt slow_cold fast_hot} {
        if {[dict exists $figures "$name $corner"]} {
            lappend cells [shown [dict get $figures "$name $corner"]]
        } elseif {![dict exists $netlists $name]} {
            lappend cells "not built"
        } elseif {[dict get $row corners] ne "" && $corner ni [dict get $row corners]} {
            lappend cells "tt only"
        } else {
            lappend cells "not run"
        }
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    set netlist "none"
    if {[dict exists $netlists $name]} {
        switch -- $bench {
            logic {set netlist "control block RTL with the model, in Icarus"}
            flow {set netlist "control block routed by the stock flow"}
            model {set netlist "model against [cells_netlist [bench_cells $run_folder $bench]]"}
            function {set netlist "top level with the control block in Icarus, [cells_netlist [bench_cells $run_folder $bench]]"}
            default {set netlist [cells_netlist [bench_cells $run_folder $bench]]}
        }
    }
    append table "| $name | [string trim $limit] | [join $cells { | }] | $bench | $netlist | $commit |\n"
}

# README AND DATASHEET SECTIONS
set begin "<!-- results: written by doc/results.tcl -->"
set finish "<!-- end of results -->"
foreach target [list $readme_path [file join $root doc datasheet.md]] {
    set channel [open $target r]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $finish $text]
    if {$first < 0 || $last < $first} {
        puts stderr "results: $target has no results markers"
        exit 1
    }
    set text "[string range $text 0 [expr {$first + [string length $begin]}]]\n$table\n[string range $text $last end]"
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}
