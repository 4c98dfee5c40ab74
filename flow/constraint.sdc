current_design calibration

# CLOCK
create_clock -name CAL_CLK -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks CAL_CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CAL_CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CAL_CLK]
}

# PORT ELECTRICALS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Every budget counts from CAL_CLK at the pin, because the comparators take their clock from
# that net ahead of this block's tree.
set pin_clock [get_clocks CAL_CLK]

# The comparators decide within 1.5 ns of the falling edge (their block bench holds them to it)
# and keep the decision until the next falling edge.
set decisions [get_ports {amp_ok lock_ok}]
set_input_delay -clock $pin_clock -clock_fall -max 1.5 $decisions
set_input_delay -clock $pin_clock -clock_fall -min 0.1 $decisions

# The fine code must settle at the bank drivers within half a cycle, before the comparators
# decide on the falling edge. The analog loads have no hold requirement.
set_output_delay -clock $pin_clock -max 2.0 [all_outputs]
set_output_delay -clock $pin_clock -min 0.0 [all_outputs]

# EXCEPTIONS
# start is set while rst_n is low and never moves during a calibration, so no path from it is
# timed.
set_input_delay -clock $pin_clock 0.0 [get_ports {start[*]}]
set_false_path -from [get_ports {start[*]}]

# rst_n is asynchronous. Every register holds its reset value through RESET, which lasts two
# edges after the release, so the release needs only reach every register within one cycle.
set_input_delay -clock $pin_clock 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
