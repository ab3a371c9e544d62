# culmen_ctl timing

# The tester strobes a new trim word at 10 MHz at most: the register is loaded once per
# trim step over slow test pins, so a faster clock buys nothing.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tester and gain-control pins
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# trim switches and the test mux, across the analog block
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% on-chip variation on cells and wires
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
