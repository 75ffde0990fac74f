package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench logic run.tcl]
source [file join $root bench post measure.tcl]
set logic::build [file join $root build logic_tests]

# RESULT LINE
test logic-result {counts are read from the result line} -body {
    logic::result [measure::read_text [file join $cases logic_pass.log]]
} -result {5822 4}

test logic-result-missing {a run that stops before its result line fails} -body {
    logic::result [measure::read_text [file join $cases logic_missing.log]]
} -returnCodes error -match glob -result {*no result line*}

test logic-result-garbled {a count that is not a number fails} -body {
    logic::result [measure::read_text [file join $cases logic_garbled.log]]
} -returnCodes error -match glob -result {*'x' in the result line is not a count*}

test logic-result-twice {two result lines fail} -body {
    logic::result [measure::read_text [file join $cases logic_twice.log]]
} -returnCodes error -match glob -result {*2 result lines*}

test logic-result-no-checks {a run with no checks fails} -body {
    logic::result [measure::read_text [file join $cases logic_no_checks.log]]
} -returnCodes error -match glob -result {*made no checks*}

test logic-result-empty {empty output fails} -body {
    logic::result ""
} -returnCodes error -match glob -result {*no result line*}

# COMPILE AND RUN
test logic-simulate {a bench is compiled, run and counted} -body {
    logic::result [logic::simulate known [list [file join $cases logic_known.sv]]]
} -result {7 2}

test logic-simulate-fatal {a run that stops on an error fails} -body {
    logic::simulate fatal [list [file join $cases logic_fatal.sv]]
} -returnCodes error -match glob -result {*fatal run failed*}

test logic-simulate-broken {a source that does not compile fails} -body {
    logic::simulate broken [list [file join $cases logic_broken.sv]]
} -returnCodes error -match glob -result {*broken does not compile*}

test logic-simulate-missing {a missing source fails} -body {
    logic::simulate missing [list [file join $cases no_such_bench.sv]]
} -returnCodes error -match glob -result {*missing does not compile*}

cleanupTests
