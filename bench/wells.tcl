source [file join [file dirname [info script]] post measure.tcl]

namespace eval wells {
    variable supplies {vdd vss}
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# SPICE NUMBERS
proc wells::number {text} {
    variable scale
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $text -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        error "wells: '$text' is not a number"
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# CAPACITORS
# Every capacitor of a netlist as {node node farads}, node names in lower case.
proc wells::capacitors {path} {
    set result {}
    set number 0
    foreach line [split [measure::read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $fields 0]]} continue
        if {[llength $fields] < 4} {
            error "wells: $path line $number is not a capacitor: $line"
        }
        lassign $fields name first second value
        lappend result [list [string tolower $first] [string tolower $second] [number $value]]
    }
    if {[llength $result] == 0} {
        error "wells: $path holds no capacitors"
    }
    return $result
}

# Capacitance of one node in fF: to the supplies, and in all.
proc wells::node {capacitors node} {
    variable supplies
    set node [string tolower $node]
    set found 0
    set grounded 0.0
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        if {$first eq $node} {
            set other $second
        } elseif {$second eq $node} {
            set other $first
        } else {
            continue
        }
        set found 1
        set total [expr {$total + $farads}]
        if {$other in $supplies} {
            set grounded [expr {$grounded + $farads}]
        }
    }
    if {!$found} {
        error "wells: no capacitor on node $node"
    }
    return [list [expr {$grounded * 1e15}] [expr {$total * 1e15}]]
}

# Figures of the chain's wells, A, N1..N(count-1) and B, in fF: to the
# supplies, in all, and the largest junction well.
proc wells::table {path count} {
    set capacitors [capacitors $path]
    set nodes [list a]
    for {set k 1} {$k < $count} {incr k} {
        lappend nodes n$k
    }
    lappend nodes b
    set figures [dict create]
    set largest ""
    foreach node $nodes {
        lassign [node $capacitors $node] grounded total
        dict set figures well_${node}_ff $grounded
        dict set figures node_${node}_ff $total
        if {$node ni {a b} && ($largest eq "" || $grounded > $largest)} {
            set largest $grounded
        }
    }
    if {$largest eq ""} {
        error "wells: a chain of $count elements has no junction well"
    }
    dict set figures well_max_ff $largest
    return $figures
}

proc wells::figures {path count} {
    dict for {name value} [table $path $count] {
        measure::print $name $value
    }
}

if {[info exists argv0] && [file tail $argv0] eq "wells.tcl"} {
    if {[catch {wells::figures $env(SIGNOFF_NETLIST) 8} message]} {
        puts stderr $message
        exit 1
    }
}
