# Chirb

Chirb is an eight-track standard-cell library for IHP SG13G2. Every NMOS transistor sits in an isolated p-well biased by VPW, and every PMOS transistor in an NWell biased by VNW, so the delay of a trim domain (one n-island with its own VNW and VPW) can be trimmed after tape-out by moving both wells in opposite directions. The published bias points are nominal (VPW 0 V, VNW at VDD), speed-up (VPW +0.3 V, VNW VDD - 0.3 V) and slow-down (VPW -0.05 V, VNW VDD + 0.05 V), and the trim path between them keeps VNW = VDD - VPW. VNW must never lie more than 0.3 V below VDD, nor VPW more than 0.3 V above VSS, during power-up and power-down too, so the well supplies come up with VDD or ahead of it and go down with it or after it. The cells follow the eight-track architecture of the EZ130 8T library ("An Open-Source Standard-Cell Library for IHP 130 nm Developed by Students"). They are generated in Python with PDKMaster, c4m-flexcell and c4m-pdk-ihpsg13g2, finished with klayout.db, and signed off with the command `signoff`.

## Use

On a fresh machine, from the project's root:

| command | does |
|---|---|
| `make` | builds every view of every built cell: GDS, LEF, extracted netlists, Liberty at every corner and bias point, and Verilog, and the routed block |
| `make test` | runs the project's tests, then `signoff run signoff/chirb.toml` |

Both set up a Python 3.12 environment in .venv first. `make lef`, `make lib` and `make verilog` also refresh the committed views in lef/, lib/ and verilog/, which the sign-off's rebuilt check compares with the ones just built. `make extract` runs `signoff extract` on every cell. `make block` places and routes the block of flow/block on the project's platform, and `make block DESIGN=FOLDER` any design folder laid out like it, into build/NAME (flow/README.md), with the typical nominal Liberty of lib/ or the copy that CHIRB_LIBERTY names. `make kpex` extracts the bench segment (ISOCAP, BIASTAP, INV_X1, CLKBUF_X4, mirrored ISOCAP) with klayout-pex into build/kpex/SEGMENT.spice, and `make sweep` writes reports/bias_sweep.md outside CI. `make compare` extracts the nearest kit cell of each logic cell with `signoff extract signoff/compare.toml` and runs one bench on both (reports/kit_comparison.md), and `make datasheets` writes a page for every cell (build/datasheets/CELL.pdf, and datasheets/CELL.md as text). `make test` runs both.

## Cells

| cell | output | nearest kit cell | area (um2) |
|---|---|---|---|
| INV_X1, INV_X2, INV_X4 | Y = !A, drive 1, 2 and 4 | sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4 | 4.84, 6.45, 9.68 |
| NAND2_X1 | Y = !(A1 & A2) | sg13g2_nand2_1 | 6.45 |
| NOR2_X1 | Y = !(A \| B) | sg13g2_nor2_1 | 6.45 |
| AOI21_X1 | Y = !((A1 & A2) \| B) | sg13g2_a21oi_1 | 8.06 |
| MUX2_X1 | X = S ? A1 : A0 | sg13g2_mux2_1 | 17.74 |
| BUF_X2 | Y = A, drive 2 | sg13g2_buf_2 | 9.68 |
| CLKBUF_X4, CLKBUF_X8 | Y = A, drive 4 and 8, for clock trees | sg13g2_buf_4, sg13g2_buf_8 | 12.90, 22.58 |
| TIEHI, TIELO | Y = 1, Y = 0, each through a transistor | sg13g2_tiehi, sg13g2_tielo | 4.84 |
| DFFR_X1 | Q and QN, D taken on the rising edge of CLK, cleared while RESET_B is low | sg13g2_dfrbp_1 | 50.00 |
| BIASTAP | ties the wells to the VPW and VNW straps | | 3.23 |
| ISOCAP | closes the NWell ring at a row end | | 4.84 |
| FILL1, FILL2 | fill one or two sites | | 1.61, 3.23 |

Every cell is 3.36 um high (eight tracks), and the areas are those of lef/chirb.lef. Every cell has VNW and VPW pins but ISOCAP, which has VNW alone, and only BIASTAP ties the wells to the bias straps. datasheets/CELL.md gives each cell's figures at the six corner and bias points, and reports/kit_comparison.md sets each logic cell against its kit cell.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, Liberty against fresh simulations, and the routed block |
| KLayout 0.30 (Python module klayout) | drawing, the LEF writer and the geometry checks |
| Magic, Netgen, ngspice 45 | run by `signoff` for extraction, LVS and simulation |
| OpenROAD-flow-scripts under `$FLOW_HOME`, OpenROAD, Yosys, OpenSTA | the platform in flow/platform, which synthesises, places and routes the block and any design of `make block` |
| klayout-pex 0.6.12 (PyPI, Python 3.12 only) | `make kpex`: the netlist with parasitics of the bench segment that the bias benches simulate |
| IHP SG13G2 kit under `$PDK_ROOT` | layer map, rules, models and the kit cells compared |
| Python 3.12 | PDKMaster, c4m-flexcell, c4m-pdk-ihpsg13g2, klayout, liberty-parser, klayout-pex and matplotlib from PyPI |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `make test` also accepts `SIGNOFF OPEN`, which means that every failing item is listed with its reason in signoff/pending. That list also holds every cell, specification row and planted fault not built yet, so the library is released only when it is empty.

## Layout of the project

| folder | holds |
|---|---|
| spec/template.toml | the cell template: height, site, rails, tracks, wells, bands, p-well diffusion and tap policy |
| chirb/ | the template loader, the flexcell reader, the finishing module, the drawing helpers, the drawings that the inverters, buffers and tie cells share (families.py), the LEF writer, the geometry checks, the characterisers (logic.py for the logic cells, sequential.py and search.py for the flip-flop, runs.py for the settings, decks and runs that both share, and characterise.py, which runs both), the klayout-pex step (kpex.py), the kit comparison and the datasheets |
| chirb/benches/ | the sign-off's benches bias_stress, bias_sweep and clock_branches, each run as `python -m chirb.benches.NAME`, and make sweep's report writer (bias_sweep_report) |
| cells/CELL/ | the layout source (layout.py), the CDL written apart from the layout, the function as Verilog, and cell.toml with the LEF class, the Liberty function and the drive that scales the load index |
| lef/ | chirb.lef and chirb_site.lef, generated by `make lef` and committed |
| lib/ | chirb_CORNER.lib for the six corner and bias points, generated by `make lib` and committed |
| verilog/ | chirb.v, each cell's function with specify delays, generated by `make verilog` and committed |
| spec/characterisation.toml | thresholds, table indices and simulation settings of the characteriser |
| signoff/ | chirb.toml, the locked chirb.limits.toml and the pending list |
| tests/ | pytest tests, tests/cases/ for inputs written here, tests/faults/ for planted faults |
| flow/ | the OpenROAD platform (flow/platform), the runner of any design with its reports (run.sh, summary.tcl, clock.tcl, route.py), the routed block (flow/block) and the project's other designs (flow/designs), described in flow/README.md |
| reports/ | short committed reports: the routed block and alu8, the bias sweep and the kit comparison, each naming its run |
| datasheets/ | the text version of every cell's datasheet, generated by `make datasheets` and committed |
| studies/ | short runs behind figures in the documents |
| doc/ | the design review table |

## Template

Every generator, the LEF writer and the tests read spec/template.toml, and the loader refuses a missing key, a value of the wrong type and a value that breaks a kit rule, naming the key. The cell is 3.36 um tall (eight Metal1 tracks of 0.42 um) on a 0.48 um site. The NMOS band runs from 0.70 to 1.27 um and the PMOS band from 1.97 to 3.09 um, and the NWell and pSD edge lies at 1.66 um in every cell. An NWell strip from -0.31 to 0.31 um and nBuLay under the whole cell close the isolated p-well from below. The upper NWell and nBuLay reach 0.64 um above the top edge and both reach 0.68 um beyond each side, so that NWell over nBuLay is more than 2.28 um across even in a lone cell. The kit's Magic rules take P+ diffusion in a narrower NWell over nBuLay for a pnpMPA, and the sign-off's extraction then found a pnpMPA in place of INV_X1's PMOS. Abutted cells and flipped rows merge these overhangs.

Every row cell keeps diffusion in its NMOS band within 0.55 um of each side, with no gap over 1.10 um, so that a row's p-well diffusion has no gap over 1.10 um. The fill cells carry an uncontacted strip for this. FILL2's strip is P+ with its own pSD. FILL1's is N+, because a P+ strip with its own pSD needs pSD.a plus pSD.b (0.62 um) and FILL1 is 0.48 um wide. In the sign-off's extraction FILL1's strip is a floating net of its own. BIASTAP and ISOCAP have no pSD band, so they carry a pSD strip, pSD.a tall, along the top edge; without it, two cells with the band that meet at a row corner across them join in a neck of pSD narrower than pSD.a.

## Characterisation

`make lib` runs the project's characteriser (`python -m chirb.characterise`) on the netlists that `signoff extract` writes, with the kit's models. Every input edge is a straight ramp, delays are taken at 50 % and slews from 20 % to 80 %, as in the kit library. Each table has five input slews (0.02 to 1.5 ns) by five loads (0.001 to 0.2 pF for a drive of 1, scaled by the cell's drive). One deck is run for each input slew and side state, with a copy of the cell for each load, and each copy has its own supplies so that its energy is measured apart. Every run has its own folder under build/lib/runs and one ngspice thread, and a pool runs one worker per core. Each input level is held long enough for the heaviest load to settle. A deck whose outputs have not come within 0.2 % of the supply of their rail before the next edge and at the end, or whose measurement runs past the end, is run again with the hold doubled, up to four runs. A run that fails, or whose output lacks a measurement, stops the build with the run's folder in the message, so no table is left with a value that was not measured.

ngspice caps its internal step at its printing step, so a deck printed every 2 ps takes 2 ps steps over its whole length. The characteriser instead caps the step at a quarter of the input ramp (rail to rail), between 0.05 and 1 ns, and bounds the truncation error with reltol = 1e-5, trtol = 1 and chgtol = 1e-17 (spec/characterisation.toml). chgtol matters most: at ngspice's default of 1e-14 C it exceeds the whole charge of a femtofarad node, and the error of the small nodes then goes unchecked. With these settings every delay and slew lies within 1 % or 1 ps, whichever is larger, of the same deck at a 2 ps cap and ngspice's default tolerances, and every switching energy within 1 % of the pin's rise plus fall energy at that point. A relative bound on each energy alone would fail on edges whose energy lies near zero. studies/time_step gives the comparison over every cell, slew and corner, and tests/test_accuracy.py repeats it on one deck of each cell in every CI run.

The standing current that a switching energy leaves out is taken from two operating points at the end of each deck, one with the input low and one with it high, and applied before and after the input's midpoint. An average over the hold before the edge, which the characteriser used at first, still held the tail of the previous edge at heavy loads. It put CLKBUF_X4's fall_power at 0.8 pF at about -77 fJ at the slow corner.

| Liberty figure | how it is measured |
|---|---|
| cell_rise, cell_fall | the slowest side state that lets the input through |
| rise_transition, fall_transition | the largest slew over those side states |
| capacitance, rise_capacitance, fall_capacitance | charge into the pin over the swing, at the smallest slew and load |
| rise_power, fall_power | energy drawn from VDD, VNW and VPW over the edge, less the standing currents of the states before and after it, less the load's C V squared where the output rises |
| leakage_power, cell_leakage_power | the power of all supplies at the operating point of each input vector, VPW's junction current included, and their mean |

An input that moves the output one way under some side states and the other way under others, as MUX2_X1's S does, has a timing group and an internal_power group for each side state that lets it through. Each group carries that state as its when and its own timing_sense, and its tables hold that state alone. OpenSTA times such a pin through every group whose condition its constants allow, so a path with no constant on A0 and A1 takes the slower of S's two groups.

The leakage deck also reads every output at each input vector, and an output away from the rail that the cell's function gives stops the build. A tie cell (TIEHI, TIELO) has no input, so it has no arc and no pin capacitance. Its output pin carries the constant function ("1" or "0"), and its one leakage state has no condition.

### Clock buffers

CLKBUF_X4 and CLKBUF_X8 are clock buffers, whose cell_rise and cell_fall should lie within 5 % of each other over the middle of the table (the middle three input slews, 0.08 to 0.6 ns, by the middle three loads). tests/test_liberty.py holds both to it in every committed Liberty file. CLKBUF_X4 keeps flexcell's full-width devices and misses it by up to 13.5 %, which signoff/pending lists.

CLKBUF_X8 has a first stage of two fingers, 0.37 um NMOS and 0.64 um PMOS, and an output stage of eight fingers, 0.57 um NMOS and 0.98 um PMOS, in 14 sites (22.58 um2, against 23.59 um2 for sg13g2_buf_8). The narrow first stage puts its trip point near half the supply, and the narrower output PMOS makes up for n1's slower rise (studies/clkbuf_x8_sizing). The table gives the largest difference at each point.

| point | largest difference | input slew, load | slower edge |
|---|---|---|---|
| typ nominal | 4.39 % | 0.08 ns, 0.064 pF | falling output |
| typ speed-up | 4.50 % | 0.6 ns, 0.064 pF | rising output |
| typ slow-down | 4.41 % | 0.08 ns, 0.064 pF | falling output |
| slow nominal | 2.53 % | 0.08 ns, 0.2 pF | falling output |
| slow speed-up | 4.47 % | 0.6 ns, 0.064 pF | rising output |
| slow slow-down | 2.46 % | 0.08 ns, 0.2 pF | falling output |

The small first stage costs delay. At typ nominal, 0.25 ns and 0.2 pF, CLKBUF_X8 takes 268.6 ps rising and 269.7 ps falling, against 218.3 and 217.4 ps for sg13g2_buf_8 in the kit's typical Liberty, and CLKBUF_X4 at half the load takes 235.7 and 234.7 ps. Its input capacitance is 3.58 fF, against 8.57 fF for sg13g2_buf_8. The figures come from `python -m chirb.characterise --cells CLKBUF_X8 --workers 2` on the extracted netlist, commit edcae13, cores 2 and 3.

### Flip-flop

DFFR_X1 is characterised by chirb/sequential.py with the same time step, tolerances, thresholds and run folders as the logic cells. Its Liberty cell holds an ff group (clocked on CLK, next state D, cleared by !RESET_B) and the following figures.

| Liberty figure | how it is measured |
|---|---|
| CLK to Q and QN (rising_edge) | 5 by 5 delay and slew tables, as for the logic cells, with D held at each level |
| RESET_B to Q (clear) and to QN (preset) | 5 by 5 tables, the slower of the two CLK levels |
| setup and hold of D, recovery of RESET_B | 3 by 3 tables (constrained pin slew by CLK slew), each the value at which CLK to Q is pushed out by 10 % over its value with no edge near the clock |
| removal of RESET_B | the earliest release after CLK for which Q stays within the glitch limit of its cleared level throughout and both latch nodes (m2 and s1) end within it of theirs, plus the removal margin. A correct removal gives no CLK to Q edge to push out. |
| min_pulse_width of CLK high and low and of RESET_B low | the narrowest pulse that still captures or clears, plus the width margin, at each constrained pin slew. A CLK pulse must store a 1 over a 0 and a 0 over a 1, a RESET_B pulse must clear at both CLK levels, and the table holds the wider of the two. |
| pin capacitance, internal power, leakage | as for the logic cells, with leakage for every input vector and each stored value, the latch nodes started from the stored value |

#### Constraint searches

Every constraint deck holds one flip-flop. Each search ends with a bracket no wider than the resolution (2 ps) around the edge between failing and passing values, and the table holds its passing end. Setup, hold and recovery measure CLK to Q in each candidate deck, and removal measures the largest of Q's excursion from its cleared level and the latch nodes' distance from theirs at the end of the run. The search steps on the logarithm of that figure over its limit (the 10 % push-out, or the glitch limit), which is close to a straight line near the edge, because the push-out decays about exponentially away from it.

A table point starts at the estimate of the points before it: the one before it in its row, moved by the change that the row above shows between those columns. The first row has no row above, so there the change is taken from the reference CLK to Q delays. A slower clock edge reaches the latches later by about the growth of that delay, so setup and recovery fall by it and hold and removal grow by it. The first point of a table starts at the clock edge. From runs that all pass or all fail, the search steps to the zero of the secant through the last two runs, or of the neighbouring point's slope through the last one, and half the resolution beyond it. Inside a bracket it takes regula falsi with the Illinois weights.

A run whose output never switches has no delay to step on. It counts as a failure, and the step that follows it bisects the bracket. A run whose output switches but whose delay is missing stops the build, and so do a passing value below a failing one and a margin that rises with the value among failing runs. CLK to Q dips by up to 1.6 ps below its value far from the clock when D changes 50 to 200 ps before the clock edge (a sweep of a rising D's setup in 10 ps steps at typ nominal, D and CLK slews of 0.02 ns, commit f4d969b, cores 4,5), so a margin that rises among passing runs is allowed. Pulse widths are judged by capture alone, which leaves no figure to step on, so each width is bisected within bracket_ns of the width at the slew before it.

The stepped search and the bisection that it replaced were run side by side on every table at the six corner and bias points (studies/constraint_search, commit a21004a, cores 4 to 7). They differ by at most 1.96 ps, within the resolution, and a constraint point takes 5.37 runs on average against 9.85 (6.30 against 10.15 with the pulse widths). Decks that read the output sooner after the last edge saved at most 5 % of a run and turned passing pulse widths into failing ones, and less time before the first edge saved nothing, so the constraint decks keep their length.

The search settings (push-out, glitch limit, margins, resolution, brackets, start and counts) are in the [constraints] table of spec/characterisation.toml, and a missing or garbled key stops the build naming it.

Each Liberty file has VDD, VSS, VNW and VPW as pg_pins (VNW of type nwell, VPW of type pwell) and a voltage_map with that point's bias. BIASTAP, ISOCAP, FILL1 and FILL2 are listed with their area and pg_pins only, as dont_use. verilog/chirb.v takes each specify delay from the typical nominal Liberty at the middle input slew and the middle load, and a timing group with a when becomes a state-dependent path (if) on the same condition. DFFR_X1's model clears on RESET_B's level as well as on its falling edge, so a RESET_B that is tied low, or low from time zero, holds Q at 0 and QN at 1 before any clock edge, as the transistors do.

## Bias benches

Three benches of the sign-off produce the specification's rows that no Liberty figure gives. Each is a command bench, run once for each locked corner that its row names.

| bench | row | what it runs |
|---|---|---|
| bias_sweep (chirb/benches/bias_sweep.py) | bias_monotonic, bias_range | INV_X1 then CLKBUF_X4 on the klayout-pex netlist of the bench segment, 80 ps input ramp, 100 fF, both input edges, along the trim path from the lowest to the highest published VPW in 0.05 V steps with VNW = VDD - VPW, and once at nominal on the netlists of `signoff extract` |
| bias_stress (chirb/benches/bias_stress.py) | bias_stress | every logic cell switching under every input vector, each input driven and each output loaded by an INV_X1, under the kit's slow (125 C), typical (25 C) and fast (-40 C) models at 1.08, 1.20 and 1.32 V, at every published bias point and both ends of the trim path |
| clock_branches (chirb/benches/clock_branches.py) | skew_arrival, skew_agreement | the earliest and latest clock branch of the routed block in ngspice against OpenSTA |

bias_stress prints the largest voltage between two terminals of any device of each cell (max_terminal_v) and the largest transient forward bias of any drain or source junction (max_forward_v), each with its device, model, supply and bias point. The specification bounds the first. The second is reported beside the static forward-bias limit of 0.3 V in reports/bias_sweep.md, because an output overshoot or a floating node adds to the static forward bias of the speed-up point.

NAND2_X1's stack node n1 carries a contact and a Metal1 plate that runs under the output's wiring. When both inputs fall together, n1 floats, and gate coupling pulls it below ground; the plate's 0.27 fF to Y lets the output's rise pull it back up. This cut NAND2_X1's largest terminal voltage from 1.682 V to 1.536 V (ff, 1.32 V, slow-down) and its transient forward bias at speed-up from 0.590 to 0.501 V, at no area, 6 % more capacitance on A2 and under 1.2 % more delay at the middle of the tables (typ nominal, characteriser on the extracted netlist, commit a8af3b8, cores 2 and 3).

NOR2_X1 and AOI21_X1 are mended in the same way. NOR2_X1's stack node n1 lies between its two PMOS, and when both inputs rise together it floats and is pushed above VDD while the output falls. n1 carries a full column of contacts, and its Metal1 reaches within M1.b of the output's PMOS column, so the output's fall pulls n1 back down. AOI21_X1 has a stack node in each band, n0 between the A PMOS and B's PMOS and n1 between the two A NMOS. n0's Metal1 reaches within M1.b of the output's PMOS column, and n1 carries a contact and a plate beside the output's NMOS column, which runs down towards the VSS rail for it. With both nodes held, AOI21_X1's largest figure is the output's undershoot below ground when all three inputs fall together, because the NMOS let go before the series pull-up conducts while n0 starts below VDD. A1's NMOS, at the output end of the stack, is therefore 0.45 um wide against 0.57 um for A2's, which couples less of the inputs' fall into Y.

| cell | largest terminal voltage without the mend (V) | with it (V) | where | forward bias at speed-up (V) | cost at the middle of the tables |
|---|---|---|---|---|---|
| NOR2_X1 | 1.650 | 1.562 | ff, 1.32 V, slow-down, Y to n1 | 0.550 to 0.503 | no area, 1.4 % more capacitance on B, at most 0.4 % more delay or slew |
| AOI21_X1 | 1.647 | 1.588 | tt, 1.32 V, slow-down, Y to VNW | 0.637 to 0.628 | no area, 7.2 % less capacitance on A1, 10.3 % (A1) and 7.8 % (A2) more delay and 14 % more slew on the output's fall from A1 and A2, at most 1.1 % more on every other figure |

Both cells' largest figures lie at 1.32 V. The plates alone hold AOI21_X1 at 1.602 V, over the specification's 1.6 V, and the narrower NMOS brings it to 1.588 V. The figures come from studies/stack_nodes (commit c766c8b, cores 4 and 5), which compares each cell with the same cell drawn without its mend at typ nominal.

MUX2_X1 is flexcell's mux2 with the NMOS and PMOS stack nodes of each input joined, so that each of its clocked inverters becomes an inverter and a transmission gate. As two clocked inverters it reached 1.636 V (ff, 1.32 V, slow-down). When a data input falls while the other input is selected, the node between its NMOS and the pass NMOS floats about 0.3 V below ground while the pass gates' output stays at VDD, nothing in the cell moves the other way, and 0.5 fF more on every stack node still left 1.612 V (studies/mux_stress). Joined, its largest terminal voltage is 1.539 V at 1.32 V (ss, slow-down), its largest at any supply, process and bias point, and its transient forward bias at speed-up is 0.450 V in place of 0.605 V. The join takes a contact column on each input's stack nodes and a Metal2 jumper from each NMOS contact to its PMOS contact over the gap's rows. That costs two sites (17.74 um2 in place of 14.52, under sg13g2_mux2_1's 18.14 um2), one for the contact columns and one so that each jumper stands on a Metal2 track and takes that track alone. At typ nominal and the middle of the tables A0 and A1 to X are 2.4 to 2.6 % slower, S to X is 3.3 to 4.0 % faster in its slower side state, A0 and A1 carry 11 % more capacitance and the mean leakage is 27 % higher (characteriser on the extracted netlists of commits 7ce5fab and bf93347, cores 6 and 7).

## Steps written in klayout.db

| step | why PDKMaster or flexcell does not do it |
|---|---|
| redrawing flexcell's cells in the bands (chirb/finish.py) | flexcell 0.4.7, given a 3.36 um canvas, drew INV_X1 with a substrate tap and a well tap butted into its diffusion and tied to VSS and VDD, which would short VPW to VSS. Its NMOS diffusion ran from 0.03 to 1.35 um, its poly from -0.15 to 3.51 um beyond the outline, and its input strip lay over the NMOS source, where a contacted source must go once the tap is gone. Only flexcell's circuit and the order of its transistor columns are kept. |
| nBuLay, the VSS-edge strip, the well overhangs and the well labels (chirb/draw.py) | flexcell has no isolated p-well and no second well bias. |
| BIASTAP and ISOCAP (cells/BIASTAP, cells/ISOCAP) | flexcell's tie cells tie the wells to the rails; neither package has a cell with Metal2 bias straps or an NWell column that closes a ring over nBuLay. |
| signal wiring on Metal1 (each cell's layout.py, or chirb/families.py for the inverters, buffers and tie cells) | flexcell's wiring assumes its own taps and sources and does not fit the redrawn columns. |
| the output's wire under the input pins of NOR2_X1 and AOI21_X1, over a VSS contact moved to the bottom of the NMOS band (finish.lower_rail_contact in chirb/finish.py) | the output's NMOS and PMOS drains of flexcell's nor and and21nor lie in different columns, and in the redrawn cells the 0.70 um gap between the bands holds only the row of input pads. The wire therefore runs under the pads, over the VSS column's contact, which the finishing module otherwise centres in the band. |
| contacts and Metal1 on the stack nodes of NOR2_X1 and AOI21_X1, and AOI21_X1's n0 wire under its VDD column (each cell's layout.py) | the plan of chirb/flexplan.py leaves a node that joins devices of one band only as uncontacted diffusion. AOI21_X1's n0 lies in two columns on either side of the VDD column, so its A PMOS are 0.88 um wide, which leaves the VDD column two contacts and room for the n0 wire below them. |
| a short input pad grown towards its gate to M1.d (finish.input_pin) | B's pad in NOR2_X1 and AOI21_X1 reaches only from its contact to the next Metal2 track, 0.30 um along the gap's track, and flexcell draws no pads in the redrawn gap. |
| CLKBUF_X8's first stage of two fingers (chirb/families.py) | flexcell's buf keeps a first stage of one finger at every drive. The second finger mirrors the first about n1, so that both drains share n1's column, and a poly bar in the gap joins the two input gates. |
| the tie cells' gate contacts (chirb/families.py) | flexcell's one_x1 reaches the NMOS and PMOS halves of its gate column from two poly rows, which do not fit one above the other in the 0.70 um gap. The column is cut, and each half reaches its contact along a bar Gat.d from its own band, the contact's pad Gat.b beside the other half. |
| DFFR_X1's columns and wiring (cells/DFFR_X1/layout.py) | flexcell 0.4.7 stops with "Not enough height for fitting one row" for its dff and dffnr cells at 3.36 um. The flip-flop's columns are listed in its script and placed by the same finishing module, which also cuts a gate column whose NMOS and PMOS halves carry the two clocks of a transmission gate, and places a gate that has a device in one band only (HALF in the other band's list). |
| MUX2_X1's columns and wiring (cells/MUX2_X1/layout.py) | flexcell's mux2 puts each pair of pass gates in one column with S on one half and sn on the other, so that S and sn must cross beside the output's strip, and the stack nodes of its clocked inverters float. Each pass gate column is split into a PMOS-only and an NMOS-only column. S reaches its halves on the bottom poly line and a contact, sn reaches its halves on a poly bar under the strip of the pass gates' output, and each input's NMOS and PMOS stack nodes are joined on a Metal2 jumper. |
| the LEF abstracts (chirb/lef.py) | they must describe the finished GDS, which flexcell never sees. |

## Build and sign-off times

| run | commit | cores | wall time |
|---|---|---|---|
| `python -m chirb.characterise --workers 2` under `taskset -c 0,1`, all six points, 2 ps step, a study running on the other six cores | 206365e | 2 | 324 s (44 to 67 s a point) |
| the same with the step from the input ramp, nothing else running | 4f4cc47 | 2 | 67 s (9 to 13 s a point) |
| `.ci/run` on a clean clone beside the project under `taskset -c 0,1`, two helpers' runs on other cores | c23f464 | 2 | 201 s, of which characterisation 58 s and `signoff run` 40 s |
| `python -m chirb.characterise --corner typ_1p20V_25C_nominal --cells DFFR_X1 --workers 2` under `taskset -c 0,1`, helpers' runs on other cores | 05b0bb6 | 2 | 197 s |
| `.ci/run` on a clean clone beside the project under `taskset -c 0,1`, with DFFR_X1, helpers' runs on other cores | 05b0bb6 | 2 | 1609 s, of which characterisation 1355 s (200 to 253 s a point) and `signoff run` 146 s |
| `make block` (flow/block/run.sh) under `taskset -c 2,3`, a CI run on two other cores | e07cf60 | 2 | 38 s |
| `.ci/run` on a clean clone beside the project under `taskset -c 0,1`, with the block, the benches, the kit comparison and the datasheets, light work on other cores | 12f2fbe | 2 | 2441 s, of which characterisation 1518 s (230 to 282 s a point), pytest 122 s and `signoff run` 662 s |
| the same at the bias points on both wells, with bias_stress over every process, helpers' runs on the other six cores | 587b432 | 2 | 3260 s, of which characterisation 2503 s (383 to 444 s a point), pytest 168 s and `signoff run` 390 s |
| `python -m chirb.characterise --corner typ_1p20V_25C_nominal --cells DFFR_X1 --workers 2` under `taskset -c 6,7`, constraint searches by bisection, the next row's run on cores 4,5 and helpers' runs on cores 0 to 3 | a2dd82e | 2 | 404 s |
| the same with the stepped constraint searches under `taskset -c 4,5`, beside the previous row's run | 75b9755 | 2 | 309 s |
| `python -m chirb.characterise --workers 2` under `taskset -c 4,5`, all six points of every cell, the tests and a study on cores 6,7 and helpers' runs on cores 0 to 3 | 75b9755 | 2 | 1741 s (254 to 322 s a point) |
| `python -m chirb.characterise --workers 4` under `taskset -c 4-7`, all six points with INV_X2, INV_X4, BUF_X2, TIEHI and TIELO, other work on cores 0 to 3 | fdaa669 | 4 | 989 s (153 to 178 s a point) |
| `make block NUM_CORES=2` (flow/run.sh flow/block) under `taskset -c 4,5`, with synthesis onto the whole Liberty, the resizer and clock-tree synthesis, other work on cores 0 to 3 | 1d1c856 | 2 | 98 s |
| `python -m chirb.characterise --corner typ_1p20V_25C_nominal --cells DFFR_X1 --workers 2` under `taskset -c 0,1`, the redrawn DFFR_X1 with removal judged by Q, `make sweep` on cores 2,3 | b67bf12 | 2 | 490 s |
| `.ci/run` on a clean clone beside the project under `taskset -c 0,1`, with the redrawn DFFR_X1 and the cells and platform of the block on CTS, three helpers' runs on the other six cores | 1c6c49e | 2 | 4755 s, of which characterisation 3227 s (502 to 556 s a point), pytest 339 s and `signoff run` 777 s |

The six points of the three logic cells take about a fifth of the time they took at a 2 ps step, and DFFR_X1 takes most of the rest. Its constraint searches now take 5.4 runs a point in place of 9.9, which cut DFFR_X1 at typ nominal from 404 to 309 s when the two were run side by side. The rest of its time goes to the twenty table decks of ten copies each (about 280 s of CPU at typ nominal, scaled from six of the decks timed alone on one core) and to the pulse widths, which are still bisected. The six points took 1741 s on two cores on 75b9755, against 2503 s in the CI run on 587b432 before the change (other cores loaded in both), still over the 20 minutes that the Continuous integration section of the Chirb architecture gives characterisation, and signoff/pending holds the overrun. Every CI run rebuilds the six Liberty files, and the sign-off's rebuilt check compares them with the committed ones. The redrawn DFFR_X1 has 37 transistors against the first drawing's 28, and at typ nominal it took 490 s on two cores (b67bf12) against 309 s. In the CI run on 1c6c49e the six points took 3227 s and the whole run 4755 s on two cores, with three helpers' runs on the other six cores of the machine, which is over the hour that CI is allowed on two cores.
