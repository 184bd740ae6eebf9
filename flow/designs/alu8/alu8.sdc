create_clock -name clk -period 2.1 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 0.5 -clock clk $inputs
set_output_delay 0.5 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
