# rdac8_ctrl at 50 MHz
current_design rdac8_ctrl

set period 20.0
set io_budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -max $io_budget -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# rst_n only clears the two-flop synchroniser, whose second stage times the release, so
# no path from rst_n is timed.
set_false_path -from [get_ports rst_n]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
