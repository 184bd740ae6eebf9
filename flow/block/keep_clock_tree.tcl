# The floorplan's remove_buffers would take out the clock tree that the netlist holds.
set_dont_touch [get_cells clk_buf_*]
