# OpenROAD's resizer finds no data buffer in Chirb's Liberty and stops, and clock_tree_synthesis
# stops with it (RSZ-0022). Sourced before the placement's resizer step and before the clock tree
# step, this leaves out repair_design and takes the clock tree as the netlist has it.

proc repair_design_helper { } {
  puts "chirb: repair_design left out, the library has no data buffer"
}

proc clock_tree_synthesis { args } {
  puts "chirb: clock_tree_synthesis left out, the clock tree is the netlist's own"
}
