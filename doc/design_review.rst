Design review
=============

Two sets of findings came from reading the plan of Chirb before design work, and a third from reading it again with the first built cells. The tables give each numbered finding, the fix that the design carries, and the test or run that covers it. "Not yet built" names the covering part that a later part of the library brings. Test names are those of tests/ run by ``make test``.

First findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - #
     - fix
     - covered by
   * - 1
     - PMOS band ends at 3.09 um, so flipped rows keep their gates apart
     - ``test_template.py::test_value_just_past_a_rule_fails[pmos_top-3.095]``; the sign-off's abutment check, which lays every pair of row cells in flipped rows (passes for INV_X1 and BIASTAP); the routed block's LVS is not yet built
   * - 2
     - one NWell and pSD edge at 1.66 um in every cell, wider devices folded
     - ``test_geometry.py::test_wells_and_outline`` on every built GDS, with ``test_stray_well_edge_fails`` as its planted cases; the sign-off's abutment check
   * - 3
     - 5 by 5 delay tables, 3 by 3 constraint tables, one ngspice thread and one core per worker
     - ``test_characterise.py::test_deck_holds_every_load_on_one_thread`` holds each deck to one copy of the cell per load and one ngspice thread; the time of one corner and bias point on two cores is given in the README's build section; the constraint tables come with DFFR_X1
   * - 4
     - the bias points moved VPW alone with VNW at VDD; finding 16 replaced this with a trim domain that moves both wells
     - as for finding 16
   * - 5
     - slow-down at VPW = -0.25 V and sweeps clipped to 1.6 V across any device; finding 17 replaced the slow-down point with 0.05 V of reverse bias on both wells
     - as for finding 17
   * - 6
     - every constraint at a 10 % push-out of CLK to Q
     - ``test_sequential.py::test_clock_to_output_at_the_stated_constraint`` simulates CLK to Q of DFFR_X1 at the stated setup and hold of one table point and holds it within the 10 % push-out of its value far from the clock; ``test_push_out_limit`` holds the judgement just inside and just past 10 %; ``test_setup_against_a_plain_sweep`` compares one setup with a plain sweep of the data edge; the delay measurement is held to the hand calculation by ``test_characterise.py::test_rc_delay_and_slew_against_hand_calculation`` (0.69 RC and ln 4 RC, with unequal rise and fall resistances so that a swapped edge fails); the sign-off's arcs check simulates each constraint of DFFR_X1 at one table point at all six corner and bias points
   * - 7
     - klayout-pex netlists under renamed subcircuits for the bias benches
     - ``make kpex`` writes the klayout-pex netlist of the bench segment under SEGMENT_KPEX; the sign-off's bias_sweep bench (chirb/benches/bias_sweep.py) simulates the chain on it at typ and slow, and ``test_bias_sweep.py::test_nominal_delay_matches_the_signoff_extraction`` compares its nominal delays with the netlists of ``signoff extract`` tightly enough to catch a factor of 2 or a swapped edge
   * - 8
     - the ISOSEG test structure, whose BIASTAP ntap1 is the ring's only contact
     - the [[fault]] ring_contact, which leaves out that contact in ISOSEG's copy of BIASTAP and is caught by the sign-off's lvs of ISOSEG (the ring and the PMOS body float); ``test_isoseg.py::test_ring_has_exactly_one_contact`` and ``test_pmos_body_is_on_the_ring`` hold the structure to its purpose
   * - 9
     - p-well diffusion within 0.55 um of each side and no gap over 1.10 um; fill cells carry an uncontacted P+ strip
     - ``test_geometry.py::test_pwell_diffusion`` on every built row cell, with ``test_pwell_diffusion_limits`` and ``test_pwell_gap_limit`` as cases just inside and just past each limit; ``test_template.py`` cases for ``max_gap`` and ``side_inset``; FILL1 and FILL2 carry an uncontacted strip (P+ in FILL2, N+ in FILL1, whose 0.48 um holds no P+ strip with its own pSD) and pass the same test; the sign-off's routed check on the block of ``make block`` finds every NMOS body on VPW, and a trial of the same block without fill, run once outside CI, put 27 NMOS bodies on five floating p-well islands
   * - 10
     - Metal1 rails 0.26 um wide, followpins the same
     - ``test_template.py::test_value_just_past_a_rule_fails[metal1_width-0.275]``, which holds a Via1 pad on track 1 to M1.b; the platform's followpins are 0.26 um wide, and the sign-off's routed check finds the block of ``make block`` clean in the kit's DRC

Findings on the built cells
---------------------------

A later reading of the plan with the first built cells gave five more findings. This table gives the fix and the covering test of each one built so far.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - #
     - fix
     - covered by
   * - 11
     - ``make kpex`` extracts the bench chain as one closed segment
     - ``test_bias_sweep.py::test_the_segment_has_its_bias_ports_and_every_body_on_its_bias_net`` on the netlist of ``make kpex``, with ``test_a_body_off_its_bias_net_or_a_missing_bias_port_fails`` as its cases; ``make kpex`` itself stops when klayout-pex's own LVS of the segment does not match
   * - 12
     - the characteriser caps ngspice's step at a quarter of the input ramp (0.05 to 1 ns) and bounds its truncation error by reltol, trtol and chgtol from spec/characterisation.toml; the standing current that a switching energy leaves out comes from operating points before and after the edge
     - ``test_accuracy.py::test_production_settings_hold_the_fine_step`` runs one deck of each logic cell at the fastest and slowest slew at all six corner and bias points, production against a 2 ps step, within 1 % or 1 ps and 1 % of the pin's energy; ``test_coarser_setting_exceeds_the_bound[cap_doubled]`` is its planted case; ``test_accuracy_limits`` and ``test_missing_measurement_fails`` test the comparison itself; studies/time_step compares full decks over every slew; the README's build section gives the two-core times
   * - 13
     - a domain boundary inside a row is two ISOCAPs back to back
     - ``test_flow.py::test_isocap_column_against_a_row_cell_is_refused`` (both orientations), ``test_row_cell_within_the_column_reach_is_refused_and_one_beyond_is_not`` and ``test_isocaps_back_to_back_close_a_domain_boundary`` on the tap placer; the two-domain block is not yet built
   * - 14
     - the bias_stress bench checks every supply of the kit's corners
     - the bias_stress bench checks the slow, typical and fast models at 1.08, 1.20 and 1.32 V against every published bias point and both ends of the trim path at whatever corner it runs; ``test_bias_stress.py::test_every_process_and_supply_meets_every_published_point`` and ``test_trim_ends_off_the_published_points_are_added`` hold that
   * - 15
     - every signal pin covers a crossing of a Metal2 and a Metal1 track with room for a Via1 and its Metal1 enclosure
     - ``test_pins.py::test_every_signal_pin_holds_a_via_on_the_grid`` on the committed LEF, with ``test_pin_just_off_the_crossing_fails`` (0.01 um off in x and in y) and ``test_garbled_pin_block_names_the_cell`` as its cases; in the block of ``make block`` detailed routing took three iterations (2, 3 and 0 violations), as reports/block.md gives

Second findings
---------------

The second set came from reading the plan and the specification, with four cases worked through them. Each case below held for the plan, so each rule is recorded here for the part that it concerns, and each case stands in signoff/pending until that part carries it.

Two VPW domains in one timing view
   One Liberty file describes one bias for the whole block under the same cell names, so a path that launches in a domain trimmed to +0.3 V and captures in one trimmed to -0.25 V is timed as if both moved together. With 1 ns of insertion delay the 8 % trim range opens about 80 ps of skew that no corner sees, which can turn a hold slack of 30 ps negative. Rule for the two-domain block: its timing netlist takes bias-suffixed cell names with Liberty files to match, assigned per domain, and setup and hold are checked with the domains at opposite bias limits, in both orders.

BIASTAP straps across stacked domains
   BIASTAP's VPW strap runs the full cell height on Metal2 (x = 0.14 to 0.34 um in the cell), so a BIASTAP in the flipped row above, placed at the same x, touches it at the shared edge. Two domains stacked row over row with columns at the same x therefore share VPW, although their p-well islands are apart. This was read off the BIASTAP layout, not simulated. Rule for the tap script: where two domains meet between rows, one domain's columns shift by at least a BIASTAP width while keeping the column pitch, and a check finds no VPW straps of different domains touching.

Removal of RESET_B
   In a correct removal Q stays reset, so there is no CLK to Q edge to push out by 10 %, and a bisection on push-out would return the recovery edge with its sign changed. Rule for the sequential characterisation: removal is the earliest release of RESET_B after CLK for which Q and both internal latches stay reset, within a stated glitch limit and margin. Setup, hold and recovery keep the 10 % push-out. DFFR_X1's removal is taken with Q held within the glitch limit of its cleared level for the whole run and both latch nodes within it at the end (spec/characterisation.toml). The first form of the rule held the latch nodes within the glitch limit throughout, and the redrawn DFFR_X1 broke it. Its master node m2 is held by a RESET_B pull-up, which lets go as RESET_B rises, and while a slow CLK edge is still closing the master's input gate m2 dips and then recovers. On the extracted netlist at typ nominal (CLK slew 250 ps, RESET_B slew 20 ps; ``studies/removal/sweep.py``, README of that study) Q stays cleared and both latch nodes end cleared for every release from 70 ps before CLK on, and Q is captured at 80 ps before, while m2 dips by more than 10 % of the supply for every release up to 60 ps after CLK (to 0.37 V at 70 ps before). A limit on the dip put the table 145 ps after the edge at which the cell fails, and the sign-off's arcs check found the cell still working 30 % short of that figure. ``test_sequential.py::test_output_and_latches_stay_cleared_at_the_stated_removal`` simulates the stated removal plus its margin and finds Q and both latch nodes within the glitch limit, and ``test_removal_glitch_limit`` holds the judgement just inside and just past that limit.

The edge that the bias rows measure
   The bias_sweep bench follows this rule: it measures both edges, prints monotonic = 1 only where both fall at every step, and reports the smaller range; ``test_bias_sweep.py::test_the_smaller_range_of_the_two_edges_is_reported`` and ``test_a_step_that_does_not_fall_breaks_monotonic_on_either_edge`` hold it. With VPW moved alone, the falling input edge of the chain of INV_X1 and CLKBUF_X4 changed by 5.66 % at typ, under the specification's 8 %, because VPW moves the NMOS alone and a chain's two input edges then change by different amounts. Along the trim path, where both wells move, the smaller edge changes by 11.90 % at typ and 12.94 % at slow (the rising input edge at both; reports/bias_sweep.md, make sweep on commit cf43b51), and bias_range is met. On a chain of three INV_X1 stages (the netlist of ``signoff extract``, typ, 1.2 V, 25 C, run by ``studies/bias_edges/run.sh``) the rising input edge changed by 12.4 % of nominal from VPW = -0.25 V to +0.3 V and the falling edge by 9.5 %. The case holds in kind: the edges differ, and a bench that measured only the rising edge would report the larger range. In this chain both edges stay above the specification's 8 %, so the size that the case computed (9.3 % against 4.7 %) was not seen. Rule for the bias_sweep bench: its chain is fixed as INV_X1 followed by CLKBUF_X4, it measures both input edges, reports the smaller range, and reports ``monotonic = 1`` only where both edges fall strictly at every VPW step.

Findings on the central cells in a block
----------------------------------------

The third reading studied the bias rows on the klayout-pex chain and the extracted cells, simulated the flip-flop against sg13g2_dfrbp_1, and placed a small design from outside the project on the platform. "Not built yet" names the part of the library that will carry the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - #
     - fix
     - covered by
   * - 16
     - a trim domain moves both wells: speed-up VPW +0.3 V with VNW at VDD - 0.3 V, slow-down VPW -0.05 V with VNW at VDD + 0.05 V
     - the locked corners carry both wells at each bias point, and the sign-off's arcs check simulates each of the six Liberty files at its own wells; the sign-off's bias_sweep bench (chirb/benches/bias_sweep.py) steps the trim path with VNW = VDD - VPW at typ and slow and reports the smaller edge's range; ``test_bias_sweep.py::test_the_trim_path_moves_both_wells`` and ``test_the_deck_sets_both_wells_at_every_point`` hold the deck to it; ``test_liberty.py::test_delay_falls_from_slowdown_to_speedup`` holds both edges of every logic cell at every table point in the order slow-down, nominal, speed-up
   * - 17
     - slow-down reverse bias of 0.05 V; the bias_stress bench runs the slow, typical and fast models at 1.08, 1.20 and 1.32 V against every bias point; the stack nodes of NAND2_X1, NOR2_X1 and AOI21_X1 are mended in their circuits, and MUX2_X1's stack nodes are joined
     - the sign-off's bias_stress bench (chirb/benches/bias_stress.py), with ``test_bias_stress.py::test_every_process_and_supply_meets_every_published_point``, ``test_every_process_runs_its_own_models_at_its_own_temperature`` (each deck read back for its model section and temperature) and ``test_just_under_the_limit_passes_and_just_over_fails`` (1.599 and 1.601 V); with the mended NAND2_X1, NOR2_X1 and AOI21_X1 and the redrawn DFFR_X1 the bench's measurement over every logic cell finds at most 1.588 V (AOI21_X1, tt, 1.32 V, slow-down), NOR2_X1 at 1.561 V, NAND2_X1 at 1.536 V and DFFR_X1 at 1.476 V (bias_stress.run on the netlists of ``signoff extract``, commit c766c8b, cores 4 and 5), so the row is met; MUX2_X1, whose stack nodes are joined into inverters and transmission gates, gives 1.539 V (ss, 1.32 V, slow-down) when the bench is run on it alone (studies/mux_stress)
   * - 18
     - DFFR_X1 with D buffered, clock drivers sized for their wiring, Q and QN buffered, and a slave keeper with no floating node
     - ``test_dffr_robustness.py::test_pulse_on_d_beyond_a_rail_leaves_q`` pulses D below ground and above VDD while the master is closed and ``test_reset_with_clk_high_keeps_every_device_within_the_limit`` drops RESET_B with CLK high, both on the extracted netlist (the earlier circuit failed all three: Q flipped for D at -0.9 V and at 2.1 V, and 1.669 V from s1 to sn9); the bias_stress bench over every process, supply and bias point; reports/kit_comparison.md sets D's capacitance, CLK to Q, setup and hold against sg13g2_dfrbp_1 on one definition
   * - 19
     - BUF_X2, TIEHI and TIELO first among the rest of the core, and the usual steps of OpenROAD-flow-scripts in the platform
     - ``test_flow.py::test_constants_and_a_flip_flop_without_reset_take_the_tie_cells`` synthesises a plain flip-flop and a constant with the platform and finds DFFR_X1 with RESET_B on TIEHI, and TIELO; ``test_every_cell_the_platform_names_is_in_the_lef_and_the_liberty`` and ``test_cell_or_pin_that_does_not_exist_is_found`` hold the platform's cells to the views; the sign-off's routed check passes on chirb_block, which uses every row cell, and on alu8 (flow/designs/alu8), a second design of the project's own with plain flip-flops, constants and arithmetic, closed at 2.1 ns (reports, Routed designs)
   * - 20
     - one flip-flop per deck, and constraint searches that start from the neighbouring point and step on the measured CLK to Q
     - ``test_sequential.py::test_stepped_search_and_bisection_agree_on_one_setup_point`` runs one setup point of DFFR_X1 by both searches and holds them within the 2 ps resolution; ``test_search.py::test_edge_outside_the_first_steps_widens_the_search_or_fails``, ``test_clock_to_output_that_is_not_monotonic_fails`` and ``test_missing_measurement_stops_the_search`` hold the search to its failures; studies/constraint_search compares both searches at every table point of the six corner and bias points; the README's build section gives the two-core times, and signoff/pending holds the characterisation time over its budget
   * - 21
     - the gap between two domains holds no row sites, and a check of the routed block finds each domain's nBuLay as its own region
     - not built yet (the two-domain block)
   * - 22
     - 0.3 V is the static forward-bias limit; the bias_stress bench also reports the largest transient forward bias of any junction with its cell, node and point
     - the bias_stress bench prints max_forward_v per cell and overall; ``test_bias_stress.py::test_largest_forward_bias_is_picked_from_two_devices_in_either_order`` and ``test_forward_bias_on_a_node_is_taken_at_the_larger_of_two_points`` test the choice of the worst, and ``test_forward_bias_of_the_nand_stack_node_at_speedup`` simulates NAND2_X1 at typ speed-up against a bound that a reversed sense breaks; reports/bias_sweep.md gives the figure beside the static limit
   * - 23
     - the two listed misses of CLKBUF_X4's bias order are dropped with the rebuilt Liberty
     - the order tests of ``test_liberty.py`` themselves, now run without a listed miss
   * - 24
     - a CLK pulse width must store both a 0 over a 1 and a 1 over a 0, and the table holds the wider
     - ``test_dffr_widths.py`` on the extracted DFFR_X1 at typ nominal and slow slow-down
   * - 25
     - DFFR_X1's Verilog model clears on RESET_B's level, so a RESET_B tied low or low from time zero clears before any clock edge
     - ``test_flop_model.py`` in Icarus Verilog, with RESET_B on TIELO and initialised to 0
