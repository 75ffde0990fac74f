source [file join [file dirname [file dirname [file normalize [info script]]]] bench post measure.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design boomr_range_ctrl
    variable corners {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

# DESIGN CONFIGURATION
proc flow::config {work} {
    variable root
    variable design
    variable corners
    set libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set sdc [file join $root flow $design.sdc]

    # Repair runs after the tree in POST_CTS_TCL, and the 60 um die leaves the
    # cells at 44 % of the core.
    set settings [list \
        DESIGN_NAME $design \
        PLATFORM sky130hd \
        VERILOG_FILES [file join $root rtl $design.sv] \
        SYNTH_HDL_FRONTEND slang \
        SDC_FILE $sdc \
        BOOMR_SDC $sdc \
        CORNERS [dict keys $corners] \
        SLOW_LIB_FILES [file join $libs [dict get $corners slow]] \
        FAST_LIB_FILES [file join $libs [dict get $corners fast]] \
        HOLD_SLACK_MARGIN 0.1 \
        SKIP_CTS_REPAIR_TIMING 1 \
        POST_CTS_TCL [file join $root flow post_cts.tcl] \
        DIE_AREA {0 0 60 60} \
        CORE_AREA {5.52 5.44 54.74 54.4}]
    set channel [open [file join $work config.mk] w]
    foreach {name value} $settings {
        puts $channel "export $name = $value"
    }
    close $channel
}

# ROUTER AND ANTENNA REPORTS
# The last figure that a log gives for a pattern with one number in it.
proc flow::log_count {path pattern} {
    set found ""
    foreach line [split [measure::read_text $path] \n] {
        regexp $pattern $line -> found
    }
    if {$found eq ""} {
        error "flow: no line like '$pattern' in $path"
    }
    return $found
}

# Entries of the detailed router's DRC report, which is empty when the routing is clean.
proc flow::route_violations {path} {
    set types 0
    set boxes 0
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr types
        } elseif {[regexp {^\s+bbox = \(.*\) on Layer \S+$} $line]} {
            incr boxes
        } elseif {![regexp {^\s+srcs:} $line]} {
            error "flow: cannot read this line of $path: $line"
        }
    }
    if {$boxes != $types} {
        error "flow: $path gives $types violation types but $boxes boxes"
    }
    return $types
}

# Nets that the antenna checker's report marks as violated; it lists only those.
proc flow::antenna_violations {path} {
    set nets {}
    set net ""
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^Net: (\S+)$} $line -> net]} continue
        if {$net eq "" || ![regexp {^\s+(Pin|Layer|Partial area ratio|Cumulative area ratio|Required ratio):} $line]} {
            error "flow: cannot read this line of $path: $line"
        }
        if {[string match "*(VIOLATED)*" $line] && $net ni $nets} {
            lappend nets $net
        }
    }
    return [llength $nets]
}

# Both counts must agree with the router's log, so that a report written by an
# earlier step or cut short is never read as clean.
proc flow::violations {reports logs} {
    set route [route_violations [file join $reports 5_route_drc.rpt]]
    set logged [log_count [file join $logs 5_2_route.log] {Number of violations = (\d+)\.}]
    if {$route != $logged} {
        error "flow: the router's report lists $route violations, its log $logged"
    }
    set antenna [antenna_violations [file join $reports drt_antennas.log]]
    set logged [log_count [file join $logs 5_2_route.log] {Found (\d+) net violations\.}]
    if {$antenna != $logged} {
        error "flow: the antenna report lists $antenna nets, the router's log $logged"
    }
    return [list $route $antenna]
}

# SLACK
# Worst setup and hold slack of one corner's timing log, and their minimum.
proc flow::slacks {path} {
    set setup [measure::log_value $path setup_slack_ns]
    set hold [measure::log_value $path hold_slack_ns]
    foreach slack [list $setup $hold] {
        if {$slack > 1000.0} {
            error "flow: a slack of $slack ns in $path means that no path was timed"
        }
    }
    set unannotated [measure::log_value $path unannotated_nets]
    if {$unannotated > 0} {
        error "flow: $path has [expr {int($unannotated)}] loaded nets without parasitics"
    }
    if {[measure::log_value $path constraint_warnings] > 0} {
        error "flow: check_setup warns in $path"
    }
    return [list $setup $hold [expr {min($setup, $hold)}]]
}

proc flow::time_corner {work corner results} {
    variable root
    variable design
    variable corners
    set log [file join $work timing_$corner.log]
    set ::env(CORNER) $corner
    set ::env(LIBERTY) [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $corners $corner]]
    set ::env(ODB) [file join $results 6_final.odb]
    set ::env(SPEF) [file join $results 6_final.spef]
    set ::env(SDC) [file join $root flow $design.sdc]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow timing.tcl] > $log 2>@1} message]} {
        error "flow: timing at $corner failed, see $log: $message"
    }
    return [slacks $log]
}

# RUN
proc flow::run {} {
    variable root
    variable design
    variable corners
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "flow: $name is not set"
        }
    }
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    config $work

    # ORFS writes its run folders under WORK_HOME and a few files into the
    # folder it is started from, so both are kept under build.
    set started [clock seconds]
    set status [catch {
        exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work NUM_CORES=2 finish \
            > [file join $work make.log] 2>@1
    }]
    if {$status} {
        set tail [lrange [split [string trimright [measure::read_text [file join $work make.log]]] \n] end-20 end]
        error "flow: the stock flow stopped, the end of [file join $work make.log]:\n[join $tail \n]"
    }
    puts "flow: stock flow took [expr {[clock seconds] - $started}] s"

    set base [file join sky130hd $design base]
    set results [file join $work results $base]
    if {![file exists [file join $results 6_final.gds]]} {
        error "flow: the flow wrote no [file join $results 6_final.gds]"
    }
    lassign [violations [file join $work reports $base] [file join $work logs $base]] route antenna
    set figures [list violations [expr {$route + $antenna}] route_violations $route antenna_violations $antenna]

    foreach corner [dict keys $corners] {
        lassign [time_corner $work $corner $results] setup hold worst
        lappend figures setup_slack_${corner}_ns $setup hold_slack_${corner}_ns $hold slack_${corner}_ns $worst
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "boomr_range_ctrl.tcl"} {
    if {[catch {flow::run} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        measure::print $name $value
    }
}
