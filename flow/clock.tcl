set work $::env(BLOCK_WORK)
set report $work/clock.txt

read_liberty $::env(CHIRB_LIBERTY)
read_verilog $work/6_final.v
link_design $::env(DESIGN_NAME)
read_sdc $work/6_final.sdc
read_spef $work/block.spef
set_propagated_clock [all_clocks]

# latency at each register's clock pin, with the cell that drives it
set rows {}
foreach pin [all_registers -clock_pins] {
  set register [get_cells -of_objects $pin]
  set net [get_nets -of_objects [get_pins [get_full_name $register]/Q]]
  set q [expr { [llength $net] ? [get_full_name $net] : "-" }]
  set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
  lappend rows [list [get_full_name $register] $q [get_full_name [get_cells -of_objects $driver]] \
    [get_property $pin arrival_max_rise]]
}
set rows [lsort -index 1 -dictionary $rows]

set file [open $report w]
puts $file "Rising-edge clock latency of the routed block at typ_1p20V_25C_nominal, with its extracted parasitics (ns)"
puts $file ""
puts $file [format "| %-10s | %-10s | %-12s | %7s |" register Q buffer latency]
puts $file "|------------|------------|--------------|---------|"
foreach row $rows {
  lassign $row register q buffer rise
  puts $file [format "| %-10s | %-10s | %-12s | %7.4f |" $register $q $buffer $rise]
}

# skew across the fan-out, over all registers and within each driver's branch
set rises [lmap row $rows { lindex $row 3 }]
set earliest [tcl::mathfunc::min {*}$rises]
set latest [tcl::mathfunc::max {*}$rises]
puts $file ""
puts $file [format "rising-edge latency %.4f to %.4f ns, skew %.1f ps over %d registers" \
  $earliest $latest [expr { 1000 * ($latest - $earliest) }] [llength $rows]]
foreach buffer [lsort -unique [lmap row $rows { lindex $row 2 }]] {
  set branch [lmap row $rows { if { [lindex $row 2] != $buffer } continue; lindex $row 3 }]
  set low [tcl::mathfunc::min {*}$branch]
  set high [tcl::mathfunc::max {*}$branch]
  puts $file [format "  %s: %d registers, %.4f to %.4f ns, skew %.1f ps" $buffer [llength $branch] \
    $low $high [expr { 1000 * ($high - $low) }]]
}
puts $file ""
close $file

# the analyser's own latency, skew and worst slacks
report_clock_latency -clock clk -digits 4 >> $report
report_clock_skew -setup -digits 4 >> $report
report_clock_skew -hold -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
