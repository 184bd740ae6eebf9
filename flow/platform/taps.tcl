# Chirb's own tap placement, in place of OpenROAD's tapcell, whose staggered taps would break
# the BIASTAP columns' Metal2 straps.
source $::env(PLATFORM_DIR)/chirb.tcl

chirb_check_margin
chirb_place_taps
chirb_check_taps
