# The spare cells keep their instances, because the floorplan's and the placement's remove_buffers would take
# the spare CLKBUF_X4 out and tie spare[2] straight to its TIELO. global_connect leaves an instance that is
# dont_touch alone, so the spares' supply pins are joined to the platform's nets first.
foreach {net pin type} {VDD VDD -power VSS VSS -ground VNW VNW -power VPW VPW -ground} {
  add_global_connection -net $net -inst_pattern {^spare_.*} -pin_pattern "^${pin}\$" $type
}
global_connect
set_dont_touch [get_cells spare_*]
