# The spare cells and the chain of every cell keep their instances, because the floorplan's and the
# placement's remove_buffers would take out the chain's BUF_X2, CLKBUF_X8 and CLKBUF_X4. global_connect leaves
# an instance that is dont_touch alone, so their supply pins are joined to the platform's nets first.
foreach {net pin type} {VDD VDD -power VSS VSS -ground VNW VNW -power VPW VPW -ground} {
  add_global_connection -net $net -inst_pattern {^(spare|chain)_.*} -pin_pattern "^${pin}\$" $type
}
global_connect
set_dont_touch [get_cells {spare_* chain_*}]
