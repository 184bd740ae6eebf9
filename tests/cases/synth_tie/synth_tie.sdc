create_clock -name clk -period 5.0 [get_ports clk]
