# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.1 [get_ports sel1m_r]  ;# range switch of the PTAT reference, 40 um of gate
set_load 0.05 [get_ports {sel1m_c ready}]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# RST_N only clears the two flops of the reset synchronizer, whose release is
# retimed there, so the pin has no recovery or removal to meet.
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {sel1m_c sel1m_r ready}]
set_output_delay {*}$outside -min 0 [get_ports {sel1m_c sel1m_r ready}]

# RANGE PIN
# RANGE is asynchronous to CLK and enters a two-flop synchronizer, so its path
# to the first stage keeps only a bound on its wire and no hold check.
set_input_delay 0 -clock clk [get_ports range_req]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports range_req]
set_false_path -hold -from [get_ports range_req]

# READY falls through gates as soon as RANGE leaves the settled range. The host
# must see it low within 0.4 of a period of moving RANGE, and READY's output
# delay counts inside that bound, which leaves the block 0.2 of a period.
set_max_delay -ignore_clock_latency [expr {0.4 * $clk_period}] -from [get_ports range_req] -to [get_ports ready]
