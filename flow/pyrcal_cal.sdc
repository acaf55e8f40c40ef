# Timing constraints of the calibration logic

current_design pyrcal_cal

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# Reset comes from the host's clock domain and is timed as a host input.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]

# ready and cmp come from the analog part through level shifters and are
# asynchronous to clk. Each enters a two-flop synchroniser.
set_false_path -from [get_ports {ready cmp}]

set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]
