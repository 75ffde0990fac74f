package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow boomr_range_ctrl.tcl]

set scratch [file join $root build tests flow]
file delete -force $scratch
file mkdir $scratch

# A report folder and a log folder holding the named cases under the flow's file names.
proc run_folders {name drc antenna log} {
    global cases scratch
    set reports [file join $scratch $name reports]
    set logs [file join $scratch $name logs]
    file mkdir $reports $logs
    foreach {source target} [list $drc [file join $reports 5_route_drc.rpt] \
            $antenna [file join $reports drt_antennas.log] $log [file join $logs 5_2_route.log]] {
        if {$source eq "empty"} {
            close [open $target w]
        } elseif {$source ne "missing"} {
            file copy -force [file join $cases $source] $target
        }
    }
    return [list $reports $logs]
}

proc timing_log {name text} {
    global scratch
    set path [file join $scratch $name.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# ROUTER REPORT
test drc-known {every entry of a router report is counted} -body {
    flow::route_violations [file join $cases flow_drc.rpt]
} -result 12

test drc-empty {an empty report is clean} -body {
    flow::route_violations [file join [lindex [run_folders drc-empty empty empty flow_route_clean.log] 0] 5_route_drc.rpt]
} -result 0

test drc-missing {a missing report fails} -body {
    flow::route_violations [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {*cannot read*}

test drc-garbled {a line of another form fails} -body {
    flow::route_violations [file join $cases flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*cannot read this line*}

test drc-short {an entry without its box fails} -body {
    flow::route_violations [file join $cases flow_drc_short.rpt]
} -returnCodes error -match glob -result {*12 violation types but 11 boxes*}

# ANTENNA REPORT
test antenna-known {violated nets are counted once each} -body {
    flow::antenna_violations [file join $cases flow_antenna.rpt]
} -result 2

test antenna-garbled {a pin outside a net fails} -body {
    flow::antenna_violations [file join $cases flow_antenna_garbled.rpt]
} -returnCodes error -match glob -result {*cannot read this line*}

# REPORTS AGAINST THE LOG
test violations-known {both reports agree with the log} -body {
    flow::violations {*}[run_folders known flow_drc.rpt flow_antenna.rpt flow_route.log]
} -result {12 2}

test violations-clean {empty reports and a clean log give zero} -body {
    flow::violations {*}[run_folders clean empty empty flow_route_clean.log]
} -result {0 0}

test violations-stale {a clean report beside a log with violations fails} -body {
    flow::violations {*}[run_folders stale empty empty flow_route.log]
} -returnCodes error -match glob -result {*lists 0 violations, its log 12*}

test violations-stale-antenna {an empty antenna report beside a log with violations fails} -body {
    flow::violations {*}[run_folders stale-antenna flow_drc.rpt empty flow_route.log]
} -returnCodes error -match glob -result {*antenna report lists 0 nets, the router's log 2*}

test violations-missing-antenna {a missing antenna report fails} -body {
    flow::violations {*}[run_folders missing-antenna empty missing flow_route_clean.log]
} -returnCodes error -match glob -result {*cannot read*}

test violations-no-log {a router log without its count fails} -body {
    flow::violations {*}[run_folders no-log empty empty flow_antenna.rpt]
} -returnCodes error -match glob -result {*no line like*}

# SLACK
test slack-hold-worst {hold below setup is the worst} -body {
    flow::slacks [timing_log hold-worst "unannotated_nets = 0\nconstraint_warnings = 0\nsetup_slack_ns = 1.3223\nhold_slack_ns = 0.6482"]
} -result {1.3223 0.6482 0.6482}

test slack-setup-worst {setup below hold is the worst} -body {
    flow::slacks [timing_log setup-worst "unannotated_nets = 0\nconstraint_warnings = 0\nsetup_slack_ns = -0.25\nhold_slack_ns = 0.17"]
} -result {-0.25 0.17 -0.25}

test slack-unannotated {nets without parasitics fail} -body {
    flow::slacks [timing_log unannotated "unannotated_nets = 3\nconstraint_warnings = 0\nsetup_slack_ns = 1.0\nhold_slack_ns = 0.5"]
} -returnCodes error -match glob -result {*3 loaded nets without parasitics*}

test slack-constraints {warnings of check_setup fail} -body {
    flow::slacks [timing_log constraints "unannotated_nets = 0\nconstraint_warnings = 1\nsetup_slack_ns = 1.0\nhold_slack_ns = 0.5"]
} -returnCodes error -match glob -result {*check_setup warns*}

test slack-missing {a log without hold slack fails} -body {
    flow::slacks [timing_log missing "unannotated_nets = 0\nconstraint_warnings = 0\nsetup_slack_ns = 1.0"]
} -returnCodes error -match glob -result {*hold_slack_ns is not in*}

test slack-garbled {a slack that is not a number fails} -body {
    flow::slacks [timing_log garbled "unannotated_nets = 0\nconstraint_warnings = 0\nsetup_slack_ns = INF\nhold_slack_ns = 0.5"]
} -returnCodes error -match glob -result {*not a number*}

test slack-untimed {OpenSTA's infinite slack, where no path was timed, fails} -body {
    flow::slacks [timing_log untimed "unannotated_nets = 0\nconstraint_warnings = 0\nsetup_slack_ns = 1.0\nhold_slack_ns = 1000000000000000019884624838656.0000"]
} -returnCodes error -match glob -result {*no path was timed*}

cleanupTests
