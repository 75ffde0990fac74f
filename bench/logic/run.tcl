namespace eval logic {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build build/logic
    variable benches {
        bench {bench/logic/boomr_range_ctrl_tb.sv rtl/boomr_range_ctrl.sv model/boomr_model.sv}
        reset {bench/logic/boomr_range_ctrl_reset_tb.sv rtl/boomr_range_ctrl.sv}
    }
}

# RESULT LINE
# A run must print exactly one result line with at least one check.
proc logic::result {text} {
    set found [regexp -all -line -inline {^result: (\S+) checks, (\S+) failures$} $text]
    set count [expr {[llength $found] / 3}]
    if {$count == 0} {
        if {[regexp -line {^result:.*$} $text line]} {
            error "logic: unreadable result line '$line'"
        }
        error "logic: no result line"
    }
    if {$count > 1} {
        error "logic: $count result lines"
    }
    lassign $found -> checks failures
    foreach value [list $checks $failures] {
        if {![string is digit -strict $value]} {
            error "logic: '$value' in the result line is not a count"
        }
    }
    set checks [scan $checks %d]
    set failures [scan $failures %d]
    if {$checks == 0} {
        error "logic: the run made no checks"
    }
    if {$failures > $checks} {
        error "logic: $failures failures in $checks checks"
    }
    return [list $checks $failures]
}

# COMPILE AND RUN
proc logic::simulate {name sources} {
    variable build
    file mkdir $build
    set image [file join $build $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
        error "logic: $name does not compile\n$message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "logic: $name run failed\n$output"
    }
    return $output
}

proc logic::main {} {
    variable root
    variable benches
    cd $root

    set total 0
    set figures {}
    dict for {name sources} $benches {
        set output [simulate $name $sources]
        foreach line [split [string trimright $output] \n] {
            puts "$name: $line"
        }
        lassign [result $output] checks failures
        incr total $failures
        lappend figures ${name}_checks $checks ${name}_failures $failures
    }

    foreach {figure value} $figures {
        puts "$figure = $value"
    }
    puts "failures = $total"
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
