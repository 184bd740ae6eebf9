# global_connect passes over dont_touch instances, so the clock tree is released before
# the PDN step joins its supplies.
unset_dont_touch [get_cells clk_buf_*]
