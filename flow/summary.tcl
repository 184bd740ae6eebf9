source $::env(PLATFORM_DIR)/chirb.tcl
read_db $::env(BLOCK_WORK)/6_final.odb

set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set lines [list [chirb_check_taps]]
lappend lines "die [chirb_um [$die dx]] x [chirb_um [$die dy]] um, core [chirb_um [$core dx]] x [chirb_um [$core dy]] um,\
  [llength [$block getRows]] rows"

# cells by master
set area 0
set logic_area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  dict incr counts [$master getName]
  set cell_area [expr { double([$master getWidth]) * [$master getHeight] }]
  if { [$master getType] != "CORE_SPACER" } {
    set area [expr { $area + $cell_area }]
  }
  if { [$master getName] ni {BIASTAP ISOCAP FILL1 FILL2} } {
    set logic_area [expr { $logic_area + $cell_area }]
  }
}
set core_area [expr { double([$core dx]) * [$core dy] }]
lappend lines "cells: [llength [$block getInsts]] ([join [lmap {name count} [lsort -stride 2 [dict get $counts]] { list $name $count }] {, }])"
lappend lines [format "utilisation: %.1f %% of the core without fill, %.1f %% of it by logic and clock cells" \
  [expr { 100 * $area / $core_area }] [expr { 100 * $logic_area / $core_area }]]

# detailed-route iterations, their violations and the routed wire length, from the flow's metrics
if { [catch { exec $::env(CHIRB_PYTHON) $::env(ROOT)/flow/route.py $::env(ROUTE_METRICS) } route] } {
  error "chirb: $route"
}
lappend lines {*}[split $route "\n"]

set out [open $::env(BLOCK_WORK)/summary.txt w]
foreach line $lines {
  puts $line
  puts $out $line
}
close $out
