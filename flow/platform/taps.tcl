# Chirb's own tap placement, in place of OpenROAD's tapcell, whose staggered taps would break
# the BIASTAP columns' Metal2 straps.
source $::env(PLATFORM_DIR)/chirb.tcl

# The floorplan's repair_tie_fanout has put each tie cell beside its load, where a tap may now go,
# so the tie cells are left for the global placement to place among the taps.
foreach instance [[ord::get_db_block] getInsts] {
  if { [$instance isPlaced] && ![$instance isFixed] } {
    $instance setPlacementStatus NONE
  }
}

chirb_check_margin
chirb_place_taps
chirb_check_taps
