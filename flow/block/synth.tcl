yosys -import

set liberty $::env(CHIRB_LIBERTY)
set top $::env(DESIGN_NAME)
set netlist $::env(CHIRB_NETLIST)

# the kit's library is never read, so its cells cannot appear; the rest are Chirb's own
# cells that logic must not use
set dont_use {}
foreach cell {BIASTAP ISOCAP CLKBUF_X4 FILL1 FILL2 sg13g2_*} {
  lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_verilog -sv $::env(CHIRB_VERILOG)
synth -top $top -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt -purge
# ABC refuses a library of an inverter and a NAND alone, so it maps onto NAND gates and the
# map file puts NAND2_X1 and INV_X1 in their place
abc -g NAND
techmap -map [file dirname [info script]]/cells_map.v
splitnets
opt_clean -purge
check -assert -mapped
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist

# Chirb has no tie cell, so a constant left in the netlist stops the build.
set file [open $netlist]
set text [read $file]
close $file
if { [regexp {[0-9]+'[bh][0-9a-fA-FxXzZ]+} $text constant] } {
  error "synthesis left the constant $constant in $netlist, and Chirb has no tie cell"
}
