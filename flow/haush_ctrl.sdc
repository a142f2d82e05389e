# haush_ctrl timing at the flow's slow and fast corners
current_design haush_ctrl

set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comp comes from the latch that fired when ph2 fell, about 50 ns before clk
set_input_delay [expr {0.3 * $period}] -clock clk [get_ports comp]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {trim_load trim_in[*]}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

# pd_req is asynchronous and its release is synchronised in each copy, and
# trim_load is synchronised, so neither is timed against clk.
set_false_path -from [get_ports {pd_req trim_load}]

# The pd_req filter is a chain of delay cells, which the flow's buffer removal
# and resizing would otherwise shorten to nothing.
set_dont_touch [get_cells -hierarchical *chain*]
