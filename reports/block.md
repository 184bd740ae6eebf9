# Routed designs

chirb_block (flow/block) is an 8-bit counter and an 8-bit shift register of DFFR_X1 cleared by rst_n, four plain flip-flops, a constant output and two spare inverters. alu8 (flow/designs/alu8) registers two 8-bit operands and an operation on plain flip-flops and writes their sum, difference, AND or XOR with a carry into a result register, beside an 8-bit counter with an enable and no reset and a constant output. Both are synthesised onto Chirb's whole typical nominal Liberty and placed and routed on Chirb's platform (flow/platform) with clock-tree synthesis, the resizer and timing repair, with ISOCAPs at every row end, BIASTAP columns, and FILL1 and FILL2 in every gap.

| figure | chirb_block | alu8 |
|---|---|---|
| clock in the SDC | 5 ns | 2.1 ns |
| die | 69.97 x 69.97 um | 111.74 x 111.74 um |
| core | 60.48 x 57.12 um, 17 rows | 102.24 x 97.44 um, 29 rows |
| cells | 671: 20 DFFR_X1, 51 NAND2_X1, 22 INV_X1, 4 INV_X2, 2 INV_X4, 23 BUF_X2, 3 CLKBUF_X4, 6 TIEHI, 4 TIELO, 51 BIASTAP, 34 ISOCAP, 54 FILL1, 397 FILL2 | 2151: 35 DFFR_X1, 290 NAND2_X1, 108 INV_X1, 8 INV_X2, 2 INV_X4, 64 BUF_X2, 6 CLKBUF_X4, 37 TIEHI, 2 TIELO, 145 BIASTAP, 58 ISOCAP, 206 FILL1, 1190 FILL2 |
| utilisation | 60.4 % of the core without fill, 50.9 % by logic and clock cells | 58.1 % and 50.6 % |
| worst setup slack, typ nominal | 3.287 ns | 0.149 ns |
| worst hold slack, typ nominal | 0.060 ns | 0.191 ns |
| clock skew over all registers (rising edge) | 1.6 ps over 20 registers | 3.7 ps over 35 registers |
| detailed-route iterations | 4, with 25, 6, 3 and 0 violations | 6, with 50, 32, 38, 1, 1 and 0 violations |
| signal wire length | 1928 um | 7077 um |
| worst IR drop (flow's report) | VDD 0.09 %, VSS 0.12 % | VDD 0.48 %, VSS 0.54 % |

Slacks, latencies and skews are OpenSTA's at typ_1p20V_25C_nominal on each design's parasitics, extracted by OpenRCX with the kit platform's rules (clock.txt). Every row cell appears in chirb_block. Each plain flip-flop is a DFFR_X1 with RESET_B on its own TIEHI, the spare inverters have their inputs on TIELO, and clock-tree synthesis hung one INV_X4 on a leaf net as a dummy load. alu8's 37 TIEHI are the RESET_B ties of its 35 plain flip-flops and two bits of its constant.

The sign-off's routed check passes on both (`signoff run signoff/chirb.toml --only routed`, and the same with the odb and gds of build/alu8 in a copy of the configuration): every row cell of chirb_block is used as now drawn, KLayout's DRC finds nothing, and LVS matches 1028 devices of chirb_block and 2926 of alu8.

## Runs

`make block NUM_CORES=2` on commit 1d1c856, under `taskset -c 4,5`: 98 s from synthesis to the reports. `make block DESIGN=flow/designs/alu8 NUM_CORES=4` on the same commit, under `taskset -c 4-7`: 131 s. Runs of alu8 at 3.0 and 2.4 ns, on the working tree before commit 1d1c856 moved the VSS straps, closed with +0.655 and +0.300 ns. The figures are those of build/NAME/summary.txt and build/NAME/clock.txt.

## Clock-tree buffers

The platform gives clock-tree synthesis CLKBUF_X8 as its root buffer and CLKBUF_X4 for sink clusters. OpenROAD builds the H-tree of the root buffer's cell, and neither design gets a sink cluster, so both trees are of CLKBUF_X8 alone, and chirb_block carries a spare CLKBUF_X4 so that it still uses every row cell. The table sets these trees against trees of CLKBUF_X4.

| figure | chirb_block, CLKBUF_X4 tree | chirb_block, CLKBUF_X8 tree | alu8, CLKBUF_X4 tree | alu8, CLKBUF_X8 tree |
|---|---|---|---|---|
| clock buffers | 3 CLKBUF_X4 | 3 CLKBUF_X8 | 5 CLKBUF_X4 | 5 CLKBUF_X8 |
| rising-edge latency | 216.2 to 221.9 ps | 229.5 to 233.8 ps | 231.3 to 246.6 ps | 241.0 to 252.5 ps |
| clock skew over all registers | 5.7 ps | 4.3 ps | 15.4 ps | 11.5 ps |
| worst setup slack, typ nominal | 3.2547 ns | 3.2653 ns | 0.1077 ns | 0.1144 ns |
| worst hold slack, typ nominal | 0.1216 ns | 0.1210 ns | 0.2326 ns | 0.2300 ns |

The CLKBUF_X8 trees have less skew and 10 to 15 ps more latency, the latter because CLKBUF_X8's first stage is small. On alu8's branch of 13 registers the spread fell from 6.5 to 1.5 ps. The sign-off's routed check passes on chirb_block with the CLKBUF_X8 tree (`signoff run signoff/chirb.toml --only routed`, 16 of 16 items).

Every run used two cores under `taskset -c 2,3`. The CLKBUF_X4 trees come from `bash flow/run.sh` with NUM_CORES=2 on commit 4c6956c with the run.sh of commit edcae13, CTS_BUF_LIST = CLKBUF_X4 alone, the committed Liberty and chirb_block without its spare CLKBUF_X4 (107 and 175 s). The CLKBUF_X8 trees come from `make block NUM_CORES=2` and `make block DESIGN=flow/designs/alu8 NUM_CORES=2` on commit edcae13, with CHIRB_LIBERTY naming a copy of the committed typical nominal Liberty into which the CLKBUF_X8 cell of `python -m chirb.characterise --cells CLKBUF_X8` was spliced, because the committed Liberty does not hold CLKBUF_X8 yet. The two runs took 116 and 205 s. The figures in the table above this section are those of commit 1d1c856, and the clock-branch table below is of that run's block.

## Clock branches in ngspice

The clock_branches bench (chirb/benches/clock_branches.py) holds OpenSTA's clock arrivals against a transistor-level simulation of the routed clock tree. At each corner and bias point it runs OpenSTA on 6_final.v, 6_final.sdc and block.spef with that point's own Liberty, and takes the registers with the earliest and the latest rising-edge arrival at CLK. It then builds one ngspice deck of the whole clock tree from the SPEF's connections, at the point's process, supply, temperature, VPW and VNW:

- the resistors and capacitors of the clock nets, with every coupling capacitor grounded on the net's own side as OpenSTA's read_spef does,
- the three CLKBUF_X4 of the tree, the INV_X4 that clock-tree synthesis hung on a leaf net with its output open, and all 20 DFFR_X1 on their netlists from `signoff extract`, so every clock pin is loaded by a whole register,
- a straight ramp on the clock port with OpenSTA's input slew (100 ps from 20 % to 80 % of the supply, 167 ps from rail to rail),
- every register's reset released before the clock edge, with D held low.

Names are read from the SPEF with its escapes removed (count\[6\] is count[6]), as OpenSTA writes them. Arrivals are taken from the port's 50 % crossing to each CLK pin's 50 % crossing. The bench prints arrival_error_pct, the larger of the two branches' differences from OpenSTA as a share of OpenSTA's arrival, and skew_error_ps, the absolute difference between the simulated and the reported skew. These are the figures of the specification's skew_arrival and skew_agreement rows.

Registers are named by their bits (count[6] for the instance count[6]$_DFFE_PN0P_). Arrivals and skews are in ps, and the time is the wall time of one `signoff sim` run.

| corner | earliest | OpenSTA | ngspice | latest | OpenSTA | ngspice | skew OpenSTA | skew ngspice | arrival_error_pct | skew_error_ps | time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_nominal | count[6] | 208.89 | 207.65 | shift[1] | 210.52 | 209.03 | 1.63 | 1.38 | 0.71 | 0.25 | 56.7 |
| typ_1p20V_25C_speedup | count[6] | 187.62 | 186.77 | shift[1] | 189.26 | 188.16 | 1.63 | 1.39 | 0.58 | 0.24 | 56.7 |
| typ_1p20V_25C_slowdown | count[6] | 212.40 | 211.10 | shift[1] | 214.03 | 212.47 | 1.63 | 1.38 | 0.73 | 0.25 | 57.8 |
| slow_1p08V_125C_nominal | shift[4] | 312.61 | 308.60 | shift[1] | 314.38 | 310.96 | 1.77 | 2.35 | 1.28 | 0.58 | 52.0 |

Both rows are met at both nominal points, and the speed-up and slow-down points, which the rows do not cover, fall within the same limits. ngspice is 0.9 to 4.0 ps earlier than OpenSTA on both branches at every point. The deck caps ngspice's step at 2 ps. Only the rising clock edge is compared.

The figures come from `signoff sim signoff/chirb.toml clock_branches --corner NAME`, run for the four points one after another under `taskset -c 4-7` (one ngspice thread), on the build/block of the run above, with the bench of commit 1d1c856.
