set root $::env(CHIRB_ROOT)
read_lef $::env(TAPS_TECH_LEF)
read_lef $root/lef/chirb_site.lef
read_lef $root/lef/chirb.lef
read_verilog $root/tests/cases/taps_block.v
link_design taps_block
initialize_floorplan -die_area $::env(TAPS_DIE) -core_area $::env(TAPS_CORE) -site ChirbSite

source $::env(PLATFORM_DIR)/chirb.tcl
chirb_check_margin
chirb_place_taps
chirb_check_taps

foreach instance [[ord::get_db_block] getInsts] {
  if { [$instance isPlaced] } {
    set box [$instance getBBox]
    puts "placed [[$instance getMaster] getName] [$box xMin] [$box yMin] [$instance getOrient]"
  }
}
