package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench wells.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc figures_near {figures expected} {
    set result {}
    dict for {name value} $expected {
        lappend result $name [near [dict get $figures $name] $value 1e-9]
    }
    return $result
}

# SPICE NUMBERS
test number-suffixes {scale suffixes and exponents} -body {
    lmap {text expected} {40f 4e-14 0.08p 8e-14 4.1e-14 4.1e-14 1F 1e-15 2.5meg 2.5e6 3k 3e3} {
        near [wells::number $text] $expected 1e-12
    }
} -result {1 1 1 1 1 1}

test number-garbled {a value with a letter inside fails} -body {
    wells::number 8O.0f
} -returnCodes error -match glob -result {*'8o.0f' is not a number*}

# WELL CAPACITANCE
test wells-known {supply and total capacitance of each well} -body {
    figures_near [wells::table [file join $cases wells_known.spice] 3] {
        well_a_ff 40 node_a_ff 42 well_n1_ff 85 node_n1_ff 95
        well_n2_ff 60 node_n2_ff 61 well_b_ff 41 node_b_ff 41 well_max_ff 85
    }
} -result {well_a_ff 1 node_a_ff 1 well_n1_ff 1 node_n1_ff 1 well_n2_ff 1 node_n2_ff 1 well_b_ff 1 node_b_ff 1 well_max_ff 1}

test wells-largest-second {the largest junction well is found in the other order} -body {
    set figures [wells::table [file join $cases wells_swapped.spice] 3]
    list [near [dict get $figures well_n1_ff] 60 1e-9] [near [dict get $figures well_n2_ff] 85 1e-9] \
        [near [dict get $figures well_max_ff] 85 1e-9]
} -result {1 1 1}

test wells-missing {a missing netlist fails} -body {
    wells::table [file join $cases no_such_netlist.spice] 3
} -returnCodes error -match glob -result {*cannot read*}

test wells-garbled {a capacitor value that is not a number fails} -body {
    wells::table [file join $cases wells_garbled.spice] 3
} -returnCodes error -match glob -result {*is not a number*}

test wells-node-missing {a junction without capacitance fails} -body {
    wells::table [file join $cases wells_short.spice] 3
} -returnCodes error -match glob -result {*no capacitor on node n2*}

test wells-no-capacitors {a netlist with no capacitor fails} -body {
    wells::table [file join $cases wells_empty.spice] 3
} -returnCodes error -match glob -result {*holds no capacitors*}

cleanupTests
