source $::env(PLATFORM_DIR)/chirb.tcl

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VNW} -pin_pattern {^VNW$} -power
add_global_connection -net {VPW} -pin_pattern {^VPW$} -ground
global_connect

set values [chirb_template]
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core_left [[$block getCoreArea] xMin]
set biastap [[chirb_master BIASTAP] getWidth]
set columns [chirb_columns]
if { [llength $columns] == 0 } {
  error "chirb: no BIASTAP columns to join VPW and VNW to"
}

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power {VNW VPW}
define_pdn_grid -name core -voltage_domains CORE -pins {Metal3 Metal4}

# followpins of the rails' width
add_pdn_stripe -grid core -layer Metal1 -width [dict get $values metal1_width] -followpins

# Metal4 straps of VDD and VSS over the ISOCAPs at both row ends. Their via stacks to the followpins
# block Via1 on Metal1 tracks 1 and 7 for about 0.7 um to each side, and an ISOCAP has no pin there.
# pdngen counts an offset from the core's left edge to the stripe's centre. It moved a VSS strap 0.4 um
# from the VDD strap into the middle of the core without a message, so the two keep 0.5 um.
set strap_width 0.3
set strap_space 0.5
set isocap [[chirb_master ISOCAP] getWidth]
set ends {}
foreach instance [$block getInsts] {
  if { [[$instance getMaster] getName] == "ISOCAP" } {
    lappend ends [[$instance getBBox] xMin]
  }
}
if { [llength $ends] == 0 } {
  error "chirb: no ISOCAP to carry the VDD and VSS straps"
}
set ends [lsort -integer -unique $ends]
set half_pair [expr { round(($strap_width + $strap_space) * $dbu / 2) }]
foreach end [list [lindex $ends 0] [lindex $ends end]] {
  foreach net {VDD VSS} side {-1 1} {
    set centre [expr { $end + $isocap / 2 + $side * $half_pair }]
    add_pdn_stripe -grid core -layer Metal4 -width $strap_width -nets $net \
      -offset [chirb_um [expr { $centre - $core_left }]] -pitch [chirb_um [expr { 2 * $isocap }]] -number_of_straps 1
  }
}
add_pdn_connect -grid core -layers {Metal1 Metal4}

# VPW and VNW: a Metal2 stripe over each BIASTAP strap, joined by a ring on Metal3 and Metal2
# outside the rows, whose Metal3 sides are the block's pins
add_pdn_ring -grid core -layers {Metal3 Metal2} -widths {0.4 0.4} -spacings {0.4 0.4} \
  -core_offsets {1.0 1.0} -nets {VPW VNW}
# Of two calls on one layer pdngen kept only the first net's stripes, so each column's VPW and
# VNW stripes are one set.
lassign [chirb_strap VPW] vpw_left vpw_right
lassign [chirb_strap VNW] vnw_left vnw_right
if { $vnw_right - $vnw_left != $vpw_right - $vpw_left || $vnw_left <= $vpw_right } {
  error "chirb: BIASTAP's VPW strap must lie left of its VNW strap, both of one width"
}
foreach column $columns {
  set centre [expr { $column + ($vpw_left + $vpw_right) / 2 }]
  add_pdn_stripe -grid core -layer Metal2 -width [chirb_um [expr { $vpw_right - $vpw_left }]] -nets {VPW VNW} \
    -spacing [chirb_um [expr { $vnw_left - $vpw_right }]] -offset [chirb_um [expr { $centre - $core_left }]] \
    -pitch [chirb_um [expr { 4 * $biastap }]] -number_of_straps 1 -extend_to_core_ring
}
add_pdn_connect -grid core -layers {Metal2 Metal3}
