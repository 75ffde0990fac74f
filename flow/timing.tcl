read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_spef $::env(SPEF)

# The SDC sets the loads, which are timed right only once the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# PARASITICS
# Unused adder outputs and the tree's dummy loads drive nothing and have no
# parasitics, so only drivers with a load are counted.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation \n] {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq ""} continue
    set loads [concat [get_pins -quiet -of_objects $net -filter direction==input] \
        [get_ports -quiet -of_objects $net -filter direction==output]]
    if {[llength $loads]} {
        puts "unannotated: $name"
        incr unannotated
    }
}

# CONSTRAINTS
with_output_to_variable warnings { check_setup -verbose }
puts $warnings

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "corner: $::env(CORNER)"
puts "unannotated_nets = $unannotated"
puts "constraint_warnings = [llength [regexp -all -inline -line {^.*\S.*$} $warnings]]"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
