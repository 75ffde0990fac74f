package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench post bias.tcl]

set deck [file join $cases replica_deck.spice]
set netlist [file join $cases replica_netlist.spice]

# Copy of a case file with some text replaced, for one test.
proc variant {path name mapping} {
    set text [measure::read_text $path]
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "variant $name: nothing was replaced"
    }
    return [makeFile $changed $name]
}

# KNOWN ANSWERS
test replica-parse {a device's model and parameters, continuation included} -body {
    set device [dict get [replica::devices $netlist] boomr_element xmnb]
    list [dict get $device model] [dict get $device params w] [dict get $device params nf] \
        [dict get $device params ps]
} -result {sky130_fd_pr__nfet_01v8_lvt 100 5 2*int((nf+2)/2)*(w/nf+0.29)}

test replica-match {matching replicas give the number of comparisons} -body {
    replica::check $deck $netlist
} -result 15

test replica-control-skipped {lines of the control section are not devices} -setup {
    set deck_control [variant $deck replica_control.spice {".control\nop" ".control\nxreplica_op a b c w=1"}]
} -body {
    dict exists [replica::devices $deck_control] {} xreplica_op
} -cleanup {
    removeFile replica_control.spice
} -result 0

test replica-ispec-width {an I_spec replica is held to its role's model and L only} -setup {
    set path [variant $deck replica_ispec_width.spice {"XREPLICA_NB replica_ndrain replica_drive 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10"
        "XREPLICA_NB replica_ndrain replica_drive 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20"}]
} -body {
    replica::check $path $netlist
} -cleanup {
    removeFile replica_ispec_width.spice
} -result 15

# DIFFERENCES
test replica-width {a copied width that differs fails} -setup {
    set path [variant $deck replica_width.spice {"L=0.5 W=100 nf=5" "L=0.5 W=40 nf=5"}]
} -body {
    replica::check $path $netlist
} -cleanup {
    removeFile replica_width.spice
} -returnCodes error -result {replica element_replica/xmnb differs from boomr_element/xmnb: w 40 against 100}

test replica-fingers {copied fingers that differ fail} -setup {
    set path [variant $deck replica_fingers.spice {"L=1 W=60 nf=6" "L=1 W=60 nf=3"}]
} -body {
    replica::check $path $netlist
} -cleanup {
    removeFile replica_fingers.spice
} -returnCodes error -result {replica element_replica/xmpd differs from boomr_element/xmpd: nf 3 against 6}

test replica-model {a copied model that differs fails} -setup {
    set path [variant $deck replica_model.spice {"XMn VDD M G G sky130_fd_pr__nfet_01v8_lvt" "XMn VDD M G G sky130_fd_pr__nfet_01v8"}]
} -body {
    replica::check $path $netlist
} -cleanup {
    removeFile replica_model.spice
} -returnCodes error -result {replica element_replica/xmn differs from boomr_element/xmn: model sky130_fd_pr__nfet_01v8 against sky130_fd_pr__nfet_01v8_lvt}

test replica-junction {a junction area that differs fails} -setup {
    set path [variant $deck replica_junction.spice {"XREFERENCE10 ibias_copy10 ibias_copy10 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32 ad='int((nf+1)/2)"
        "XREFERENCE10 ibias_copy10 ibias_copy10 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32 ad='int((nf+2)/2)"}]
} -body {
    replica::check $path $netlist
} -cleanup {
    removeFile replica_junction.spice
} -returnCodes error -result {replica xreference10 differs from boomr_mepr/xmr: ad int((nf+2)/2)*w/nf*0.29 against int((nf+1)/2)*w/nf*0.29}

test replica-missing-parameter {a parameter on one side only fails} -setup {
    set path [variant $deck replica_parameter.spice {"XREFERENCE1 ibias_copy1 ibias_copy1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' "
        "XREFERENCE1 ibias_copy1 ibias_copy1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=32 "}]
} -body {
    replica::check $path $netlist
} -cleanup {
    removeFile replica_parameter.spice
} -returnCodes error -result {replica xreference1 differs from boomr_mepr/xmr: ad (none) against int((nf+1)/2)*w/nf*0.29}

test replica-ispec-length {an I_spec replica of another length fails against both pair devices} -setup {
    set path [variant $deck replica_ispec_length.spice {"XREPLICA_PAIR replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8_lvt L=1"
        "XREPLICA_PAIR replica_pdrain 0 replica_drive replica_drive sky130_fd_pr__pfet_01v8_lvt L=0.5"}]
} -body {
    replica::check $path $netlist
} -cleanup {
    removeFile replica_ispec_length.spice
} -returnCodes error -result "replica xreplica_pair differs from boomr_element/xmp1: l 0.5 against 1\nreplica xreplica_pair differs from boomr_element/xmp2: l 0.5 against 1"

# One output of the chain resized, first the first and then the last, so that
# neither position is read alone.
test replica-first-output {the first output resized fails} -setup {
    set path [variant $netlist replica_first.spice {"XMO1 Z1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=54"
        "XMO1 Z1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=60"}]
} -body {
    replica::check $deck $path
} -cleanup {
    removeFile replica_first.spice
} -returnCodes error -result "replica element_replica/xmo differs from boomr_mepr/xmo1: w 54 against 60"

test replica-last-output {the last output resized fails} -setup {
    set path [variant $netlist replica_last.spice {"XMO2 Z2 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=54"
        "XMO2 Z2 PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=60"}]
} -body {
    replica::check $deck $path
} -cleanup {
    removeFile replica_last.spice
} -returnCodes error -result "replica element_replica/xmo differs from boomr_mepr/xmo2: w 54 against 60"

# MISSING OR GARBLED INPUT
test replica-missing-deck {a missing deck fails} -body {
    replica::check [file join $cases no_such_deck.spice] $netlist
} -returnCodes error -match glob -result {*cannot read*}

test replica-missing-netlist {a missing netlist fails} -body {
    replica::check $deck [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*}

test replica-missing-device {a replica left out of the deck fails} -setup {
    set path [variant $deck replica_no_reference.spice {XREFERENCE10 XSPARE10}]
} -body {
    replica::check $path $netlist
} -cleanup {
    removeFile replica_no_reference.spice
} -returnCodes error -match glob -result {replica xreference10 is not in *}

test replica-missing-cell {a netlist without the element fails} -setup {
    set path [variant $netlist replica_no_element.spice {".subckt boomr_element" ".subckt other_element"}]
} -body {
    replica::check $deck $path
} -cleanup {
    removeFile replica_no_element.spice
} -returnCodes error -match glob -result {cell boomr_element is not in *}

test replica-no-outputs {a chain without outputs fails} -setup {
    set path [variant $netlist replica_no_outputs.spice {XMO1 XMQ1 XMO2 XMQ2}]
} -body {
    replica::check $deck $path
} -cleanup {
    removeFile replica_no_outputs.spice
} -returnCodes error -match glob -result {*no device xmo\[1-8\] in boomr_mepr*}

test replica-quote {an unpaired quote fails} -setup {
    set path [variant $netlist replica_quote.spice {"ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n.ends"
        "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n.ends"}]
} -body {
    replica::devices $path
} -cleanup {
    removeFile replica_quote.spice
} -returnCodes error -match glob -result {*unpaired quote*}

test replica-stray-word {a word among the parameters fails} -setup {
    set path [variant $deck replica_word.spice {"L=0.5 W=100 nf=5" "L=0.5 W=100 five nf=5"}]
} -body {
    replica::devices $path
} -cleanup {
    removeFile replica_word.spice
} -returnCodes error -match glob -result {*'five' is not a parameter*}

test replica-lone-continuation {a continuation line with nothing before it fails} -setup {
    set path [makeFile "+ ad=2.9 as=2.9\n" replica_continuation.spice]
} -body {
    replica::devices $path
} -cleanup {
    removeFile replica_continuation.spice
} -returnCodes error -match glob -result {*line 1 continues nothing*}

test replica-open-subcircuit {a subcircuit without its end fails} -setup {
    set path [variant $deck replica_open.spice {".ends element_replica" "* end"}]
} -body {
    replica::devices $path
} -cleanup {
    removeFile replica_open.spice
} -returnCodes error -match glob -result {*ends inside element_replica*}

test replica-no-model {a device line without nodes and model fails} -setup {
    set path [makeFile "XM1 sky130_fd_pr__nfet_01v8 L=1 W=1\n" replica_no_model.spice]
} -body {
    replica::devices $path
} -cleanup {
    removeFile replica_no_model.spice
} -returnCodes error -match glob -result {*has no nodes and model*}

cleanupTests
