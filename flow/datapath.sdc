source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# FLASH CODES
# Each delay counts from the edge before the capturing one: d1 and d3 settle
# 27 ns after it and change 25 ns after the capturing edge, d2 settles 77 ns
# after it and changes 75 ns after the capturing edge.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 27 [get_ports {d1[*] d3[*]}]
set_input_delay {*}$outside -min 25 [get_ports {d1[*] d3[*]}]
set_input_delay {*}$outside -max 77 [get_ports {d2[*]}]
set_input_delay {*}$outside -min 75 [get_ports {d2[*]}]

# COEFFICIENTS, RESET AND OUTPUTS
# The coefficients are static after calibration, but they are timed as
# ordinary inputs from registers on clk with half the period outside the
# block, so that a write during conversion still meets both checks.
set static [get_ports {rst_n lut* w2*}]
set_input_delay {*}$outside -max 50 $static
set_input_delay {*}$outside -min 0 $static
set_output_delay {*}$outside -max 50 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
