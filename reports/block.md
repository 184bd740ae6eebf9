# Routed designs

chirb_block (flow/block) is an 8-bit counter and an 8-bit shift register of DFFR_X1 cleared by rst_n, four plain flip-flops, a constant output, two spare inverters, and a chain of one instance of each cell that synthesis may leave out (INV_X2, INV_X4, NOR2_X1, AOI21_X1, MUX2_X1, BUF_X2, CLKBUF_X8 and CLKBUF_X4) into a plain flip-flop. alu8 (flow/designs/alu8) registers two 8-bit operands and an operation on plain flip-flops and writes their sum, difference, AND or XOR with a carry into a result register, beside an 8-bit counter with an enable and no reset and a constant output. Both are synthesised onto Chirb's whole typical nominal Liberty and placed and routed on Chirb's platform (flow/platform) with clock-tree synthesis, the resizer and timing repair, with ISOCAPs at every row end, BIASTAP columns, and FILL1 and FILL2 in every gap.

| figure | chirb_block | alu8 |
|---|---|---|
| clock in the SDC | 5 ns | 2.1 ns |
| die | 73.19 x 73.19 um | 106.07 x 106.07 um |
| core | 63.84 x 60.48 um, 18 rows | 96.48 x 94.08 um, 28 rows |
| cells | 736: 21 DFFR_X1, 43 NAND2_X1, 10 NOR2_X1, 1 AOI21_X1, 2 MUX2_X1, 18 INV_X1, 2 INV_X2, 2 INV_X4, 24 BUF_X2, 1 CLKBUF_X4, 5 CLKBUF_X8, 7 TIEHI, 3 TIELO, 72 BIASTAP, 36 ISOCAP, 52 FILL1, 437 FILL2 | 1889: 35 DFFR_X1, 83 NAND2_X1, 96 NOR2_X1, 55 AOI21_X1, 5 MUX2_X1, 47 INV_X1, 2 INV_X2, 3 INV_X4, 52 BUF_X2, 5 CLKBUF_X8, 37 TIEHI, 2 TIELO, 140 BIASTAP, 56 ISOCAP, 159 FILL1, 1112 FILL2 |
| utilisation | 61.3 % of the core without fill, 50.8 % by logic and clock cells | 57.7 % and 49.7 % |
| worst setup slack, typ nominal | 3.202 ns | 0.235 ns |
| worst hold slack, typ nominal | 0.115 ns | 0.239 ns |
| rising-edge clock latency | 230.4 to 234.4 ps | 236.2 to 249.0 ps |
| clock skew over all registers (rising edge) | 3.9 ps over 21 registers | 12.8 ps over 35 registers |
| detailed-route iterations | 4, with 48, 11, 17 and 0 violations | 4, with 108, 26, 56 and 0 violations |
| signal wire length | 1941 um | 5988 um |
| worst IR drop (flow's report) | VDD 0.10 %, VSS 0.14 % | VDD 0.50 %, VSS 0.48 % |

Slacks, latencies and skews are OpenSTA's at typ_1p20V_25C_nominal on each design's parasitics, extracted by OpenRCX with the kit platform's rules (clock.txt). Every row cell appears in chirb_block, and each logic cell lies in a path that a register captures: the chain runs from count[0], count[1], shift[0], shift[1] and enable into the plain flip-flop probe, with MUX2_X1's A1 on a TIELO. The chain and the spare inverters are dont_touch (flow/block/spares.tcl), because remove_buffers would take out the chain's buffers. Each plain flip-flop is a DFFR_X1 with RESET_B on its own TIEHI, and the spare inverters have their inputs on TIELO. Clock-tree synthesis built both trees of CLKBUF_X8 and hung one more CLKBUF_X8 on a leaf net of chirb_block as a dummy load. With NOR2_X1, AOI21_X1 and MUX2_X1 in the Liberty, alu8 needs 1889 cells against 2151 with NAND2_X1 and inverters alone, and closes at 2.1 ns with 0.235 ns of setup slack against 0.149 ns.

The sign-off's routed check passes on chirb_block (`signoff run signoff/chirb.toml --only routed` on commit 07366fa, 19 of 19 items): every row cell is used as now drawn, KLayout's DRC finds nothing, and LVS matches 1353 devices. On alu8, with the odb and gds of build/alu8 in a copy of the configuration, DRC finds nothing and LVS matches 3017 devices, and the check's use of every row cell fails only on CLKBUF_X4, which alu8 does not need.

## Runs

`make block NUM_CORES=2` on commit f1cda4f, under `taskset -c 0,1`: 139 s from synthesis to the reports. `make block DESIGN=flow/designs/alu8 NUM_CORES=4` on the same commit, under `taskset -c 4-7`: 143 s. The figures are those of build/NAME/summary.txt and build/NAME/clock.txt. Runs of alu8 at 3.0 and 2.4 ns, on the working tree before commit 1d1c856 moved the VSS straps, closed with +0.655 and +0.300 ns.

## Clock-tree buffers

The platform gives clock-tree synthesis CLKBUF_X8 as its root buffer and CLKBUF_X4 for sink clusters. OpenROAD builds the H-tree of the root buffer's cell, and neither design gets a sink cluster, so both trees are of CLKBUF_X8 alone, and chirb_block's CLKBUF_X4 is the one in its chain. The table sets these trees against trees of CLKBUF_X4, in trial runs before the chain was added.

| figure | chirb_block, CLKBUF_X4 tree | chirb_block, CLKBUF_X8 tree | alu8, CLKBUF_X4 tree | alu8, CLKBUF_X8 tree |
|---|---|---|---|---|
| clock buffers | 3 CLKBUF_X4 | 3 CLKBUF_X8 | 5 CLKBUF_X4 | 5 CLKBUF_X8 |
| rising-edge latency | 216.2 to 221.9 ps | 229.5 to 233.8 ps | 231.3 to 246.6 ps | 241.0 to 252.5 ps |
| clock skew over all registers | 5.7 ps | 4.3 ps | 15.4 ps | 11.5 ps |
| worst setup slack, typ nominal | 3.2547 ns | 3.2653 ns | 0.1077 ns | 0.1144 ns |
| worst hold slack, typ nominal | 0.1216 ns | 0.1210 ns | 0.2326 ns | 0.2300 ns |

The CLKBUF_X8 trees have less skew and 10 to 15 ps more latency, the latter because CLKBUF_X8's first stage is small. On alu8's branch of 13 registers the spread fell from 6.5 to 1.5 ps. The sign-off's routed check passes on chirb_block with the CLKBUF_X8 tree (`signoff run signoff/chirb.toml --only routed`, 16 of 16 items).

Every run used two cores under `taskset -c 2,3`. The CLKBUF_X4 trees come from `bash flow/run.sh` with NUM_CORES=2 on commit 4c6956c with the run.sh of commit edcae13, CTS_BUF_LIST = CLKBUF_X4 alone, the committed Liberty and chirb_block without its spare CLKBUF_X4 (107 and 175 s). The CLKBUF_X8 trees come from `make block NUM_CORES=2` and `make block DESIGN=flow/designs/alu8 NUM_CORES=2` on commit edcae13, with CHIRB_LIBERTY naming a copy of the committed typical nominal Liberty into which the CLKBUF_X8 cell of `python -m chirb.characterise --cells CLKBUF_X8` was spliced, because the committed Liberty does not hold CLKBUF_X8 yet. The two runs took 116 and 205 s. The clock-branch table below is of the block of commit f1cda4f.

## Clock branches in ngspice

The clock_branches bench (chirb/benches/clock_branches.py) holds OpenSTA's clock arrivals against a transistor-level simulation of the routed clock tree. At each corner and bias point it runs OpenSTA on 6_final.v, 6_final.sdc and block.spef with that point's own Liberty, and takes the registers with the earliest and the latest rising-edge arrival at CLK. It then builds one ngspice deck of the whole clock tree from the SPEF's connections, at the point's process, supply, temperature, VPW and VNW:

- the resistors and capacitors of the clock nets, with every coupling capacitor grounded on the net's own side as OpenSTA's read_spef does,
- the three CLKBUF_X8 of the tree, the CLKBUF_X8 that clock-tree synthesis hung on a leaf net with its output open as a dummy load, and all 21 DFFR_X1 on their netlists from `signoff extract`, so every clock pin is loaded by a whole register,
- a straight ramp on the clock port with OpenSTA's input slew (100 ps from 20 % to 80 % of the supply, 167 ps from rail to rail),
- every register's reset released before the clock edge, with D held low.

Names are read from the SPEF with its escapes removed (count\[6\] is count[6]), as OpenSTA writes them. Arrivals are taken from the port's 50 % crossing to each CLK pin's 50 % crossing. The bench prints arrival_error_pct, the larger of the two branches' differences from OpenSTA as a share of OpenSTA's arrival, and skew_error_ps, the absolute difference between the simulated and the reported skew. These are the figures of the specification's skew_arrival and skew_agreement rows.

Registers are named by their bits (count[6] for the instance count[6]$_DFFE_PN0P_). Arrivals and skews are in ps, and the time is the wall time of one `signoff sim` run.

| corner | earliest | OpenSTA | ngspice | latest | OpenSTA | ngspice | skew OpenSTA | skew ngspice | arrival_error_pct | skew_error_ps | time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_nominal | sample[3] | 230.45 | 227.60 | count[0] | 234.38 | 231.03 | 3.93 | 3.43 | 1.43 | 0.50 | 56.4 |
| typ_1p20V_25C_speedup | sample[3] | 205.76 | 203.52 | count[0] | 209.50 | 206.81 | 3.73 | 3.29 | 1.28 | 0.44 | 58.7 |
| typ_1p20V_25C_slowdown | sample[3] | 234.51 | 231.59 | count[0] | 238.47 | 235.05 | 3.97 | 3.46 | 1.44 | 0.51 | 55.9 |
| slow_1p08V_125C_nominal | sample[3] | 349.81 | 345.16 | count[0] | 354.80 | 349.51 | 4.99 | 4.34 | 1.49 | 0.65 | 55.3 |

Both rows are met at both nominal points, and the speed-up and slow-down points, which the rows do not cover, fall within the same limits. ngspice is 2.2 to 5.3 ps earlier than OpenSTA on both branches at every point. The deck caps ngspice's step at 2 ps. Only the rising clock edge is compared.

The figures come from `signoff sim signoff/chirb.toml clock_branches --corner NAME`, one run for each point (the three typical points at once under `taskset -c 4-7`, each with its own --out, and the slow point alone on core 7), one ngspice thread each, on the build/block of commit f1cda4f with the bench of commit 07366fa.
