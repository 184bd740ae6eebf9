# Chirb's platform and designs

flow/platform is a platform of OpenROAD-flow-scripts for Chirb's cells. It places rows of ChirbSite, draws the tracks, BIASTAP columns, ISOCAPs and PDN that the cell template asks for, and reads the kit's RC settings, extraction rules and KLayout technology where they lie in the flow's own ihp-sg13g2 platform. Any design folder laid out like flow/block is placed and routed on it by `make block DESIGN=FOLDER`. flow/block is the block whose final database and GDS the sign-off's routed check takes, and flow/designs holds the project's other designs.

## Designs

A design folder holds its Verilog, its SDC and a config.mk of OpenROAD-flow-scripts that names them, the design's top module (DESIGN_NAME), PLATFORM = ihp-sg13g2 and PLATFORM_DIR pointing at flow/platform, as flow/designs/alu8/config.mk does. `make block DESIGN=FOLDER` (or `bash flow/run.sh FOLDER`) checks that every cell the platform names is in the LEF and the typical nominal Liberty (lib/chirb_typ_1p20V_25C_nominal.lib, or the file that CHIRB_LIBERTY names), runs the whole flow from synthesis to GDS on NUM_CORES cores (all the cores the run may use unless given), and writes the following into build/NAME, NAME being the folder's own name, or into the folder that BLOCK_WORK names. Every run starts afresh. The flow's only seed, OR_SEED, is fixed in each design's configuration.

| file | content |
|---|---|
| 6_final.odb, 6_final.gds | the routed design, its GDS merged with the cells' GDS from build/gds |
| 6_final.v, 6_final.sdc | netlist and constraints |
| block.spef | parasitics of the routed wires, extracted by OpenRCX with the kit platform's rules |
| summary.txt | the tap check, size, cells, utilisation, detailed-route iterations with the violations after each, and wire length |
| clock.txt | OpenSTA's clock latency at every register, the skew over all registers and within each clock driver's branch, and the worst setup and hold slack, at typ_1p20V_25C_nominal with the extracted parasitics |

The iterations and their violations are read from the flow's metrics of the detailed route (5_2_route.json), which hold every iteration, also those that the router logs as guides-tiles and stubborn-tiles iterations.

## Platform

### Resizer

OpenROAD's resizer takes BUF_X2 as its buffer, so the platform runs every step of OpenROAD-flow-scripts as the kit's platform does.

| step | what runs |
|---|---|
| synthesis | Yosys maps onto the whole typical nominal Liberty (ABC with BUF_X2 as its driving cell), puts TIEHI and TIELO on every constant (TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT) and BUF_X2 on feed-throughs (MIN_BUF_CELL_AND_PORTS). A flip-flop without reset becomes DFFR_X1 with RESET_B on a TIEHI. |
| floorplan | repair_tie_fanout gives each load its own tie cell, then repair_timing resizes and swaps on setup paths |
| placement | port buffers, timing-driven global placement, repair_design with BUF_X2 |
| clock tree | clock_tree_synthesis with CLKBUF_X8 as the root buffer (CTS_ROOT_BUF) and CLKBUF_X4 as the buffer of sink clusters (CTS_SINK_BUF), which may hang an inverter on a leaf net as a dummy load, then repair_timing for setup and hold |
| global route | repair_design and repair_timing on the routed parasitics |
| detailed route, fill, GDS | as on the kit's platform, with FILL1 and FILL2 |

BIASTAP, ISOCAP, FILL1 and FILL2 are dont_use, in the Liberty and in DONT_USE_CELLS. The library has no antenna diode, so the antenna repairs are left out (SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT).

### Clock tree

OpenROAD builds the whole H-tree of the root buffer's cell and uses the sink buffer only for the buffers of sink clusters. OpenROAD-flow-scripts passes neither, so the platform gives clock_tree_synthesis its arguments whole (CTS_ARGS) from CTS_BUF_LIST, CTS_ROOT_BUF and CTS_SINK_BUF, and cells.py checks all three against the LEF and the Liberty. Neither chirb_block nor alu8 gets a sink cluster, so both trees are of CLKBUF_X8 alone. Against a tree of CLKBUF_X4 they have less skew and about 10 to 15 ps more latency (Routed designs, Clock-tree buffers).

### Technology LEF

Before its first step that reads LEF, the flow writes the kit's technology LEF with two masterslice layers, NWell and PWell, in front of GatPoly (tech_lef.py, into the work folder). The LEF puts the VNW and VPW pins of every cell without bias metal on these layers, over the cell's NWell and its isolated p-well, where the cell's well labels lie. OpenROAD thus finds a shape for every pin.

### Tracks

The tracks are drawn from spec/template.toml and counted from the corner of the rows, so that the horizontal tracks fall on the cells' Metal1 tracks and the vertical ones on site centres.

| layer | direction | pitch | first track from the rows' corner |
|---|---|---|---|
| Metal1, Metal3, Metal5 | horizontal | Metal1 pitch (0.42 um) | 0 |
| Metal2, Metal4 | vertical | Metal2 pitch (0.48 um) | Metal2 offset (0.24 um) |

### Taps

taps.tcl runs in the floorplan's tapcell step in place of OpenROAD's tapcell, whose staggered taps would break the BIASTAP columns. repair_tie_fanout has by then put each tie cell beside its load, so taps.tcl first takes back the placement of every cell that is not fixed, and the global placement places those cells among the taps. taps.py computes the placement, and taps.tcl puts it into the database with every tap FIRM. Every row ends in an ISOCAP with its NWell column towards the row's end (unflipped at the left end, mirrored at the right end) and a BIASTAP beside it on the inner side. Further BIASTAP columns are spread evenly between the two end columns at whole sites, so that no two neighbouring columns are further apart than the template's column pitch. The rows must all have the same span, so that every column lies at the same x in every row and its Metal2 straps run through.

The placer stops with a message naming the row or the cell for:

- a row shorter than an ISOCAP pair with a BIASTAP,
- a row that holds neither one BIASTAP shared by both ISOCAPs nor two,
- an ISOCAP whose NWell column lies within the well overhang plus nmosi.c of a row cell, unless that cell is an ISOCAP placed back to back with it,
- an ISOCAP without a BIASTAP beside it, and BIASTAP columns further apart than the pitch,
- rows that keep less than the wells' overhang from the die edge.

The same check runs again on the final layout, fill included.

### Power and bias

| net | shapes | pins |
|---|---|---|
| VDD, VSS | Metal1 followpins of the rails' width, and a Metal4 strap of each net over the ISOCAPs at both row ends | the Metal4 straps |
| VPW, VNW | a Metal2 stripe over each BIASTAP strap from the bottom to the top of the rows, joined by a ring of Metal3 and Metal2 outside the rows | the Metal3 sides of the ring |

The via stacks of a Metal4 strap to the followpins block Via1 on Metal1 tracks 1 and 7 for about 0.7 um to each side of the strap. Straps in the rows left DFFR_X1's RESET_B, which lies on track 1 with one access point, unreachable where a strap crossed it, and the detailed router stopped on one Metal2 spacing violation. Over the ISOCAPs no pin lies under a stack, and the straps keep clear of the BIASTAP's Metal2 straps beside them. The rails are fed only at their ends, so the drop grows with the row's span. The flow's IR report gives it (0.19 % on VSS in the block).

## Block

chirb_block holds an 8-bit counter and an 8-bit shift register of DFFR_X1, cleared by rst_n, four plain flip-flops, a constant and two spare inverters. The counter's carry enters the shift register. A chain of one instance of each cell that synthesis may leave out (INV_X2, INV_X4, NOR2_X1, AOI21_X1, MUX2_X1 with A1 on a TIELO, BUF_X2, CLKBUF_X8 and CLKBUF_X4) runs from the counter and the shift register into a plain flip-flop (probe), so that every cell of the library lies in a path that a register captures. The chain and the spares are dont_touch (flow/block/spares.tcl), because remove_buffers would take out the chain's buffers.

| port | direction | function |
|---|---|---|
| clk | input | clock, 5 ns in the SDC |
| rst_n | input | asynchronous clear, active low |
| enable | input | counts when high |
| shift_in | input | serial input of the shift register |
| count[7:0] | output | counter |
| shift[7:0] | output | shift register |
| sample[3:0] | output | shift[7:4] ^ count[7:4], on flip-flops without reset |
| probe | output | the chain of every cell, on a flip-flop without reset |
| version[3:0] | output | 4'b0101, from TIEHI and TIELO |
| spare[1:0] | output | the spare INV_X2 and INV_X4 |

Every row cell appears in the routed block. The plain flip-flops are DFFR_X1 with RESET_B on a TIEHI each, and the spare cells have their inputs on TIELO. Their outputs are brought out, because the floorplan's eliminate_dead_logic removes cells whose outputs drive nothing. The spare cells are dont_touch from the floorplan on (flow/block/spares.tcl), because remove_buffers would take out the spare CLKBUF_X4, and their supply pins are joined before that, because global_connect leaves a dont_touch instance alone. The resizer adds BUF_X2 and INV_X2, and clock-tree synthesis builds the tree of CLKBUF_X8 and hangs an inverter on a leaf net as a dummy load.

## alu8

alu8 (flow/designs/alu8) registers two 8-bit operands and a 2-bit operation on plain flip-flops and writes their sum, difference, AND or XOR with a carry into a result register. An 8-bit counter with an enable and without reset, and a 4-bit constant, complete it. Its figures are in the report on the routed block.
