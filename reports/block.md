# Routed block

chirb_block (flow/block) is an 8-bit counter and an 8-bit shift register of DFFR_X1 with NAND2_X1 and INV_X1 logic, clocked through a CLKBUF_X4 tree written in its netlist: one root buffer drives four, and each of those clocks four registers. It is placed and routed on Chirb's platform (flow/platform) with ISOCAPs at every row end, BIASTAP columns, and FILL1 and FILL2 in every gap. The sign-off's routed check passes on it: KLayout's DRC finds nothing, LVS matches every device, and every NMOS body is on VPW and every PMOS body on VNW in Magic's extraction.

| figure | value |
|---|---|
| die | 62.275 x 62.275 um |
| core | 52.80 x 50.40 um, 15 rows |
| cells | 550: 16 DFFR_X1, 28 NAND2_X1, 24 INV_X1, 5 CLKBUF_X4, 45 BIASTAP in 3 columns, 30 ISOCAP, 38 FILL1, 364 FILL2 |
| utilisation | 53.6 % of the core without fill, 42.7 % by logic and clock cells |
| signal wire length | 1139 um |
| detailed-route iterations | 3, with 2, 3 and 0 violations |
| clock latency, rising edge | 0.1902 to 0.1942 ns over the 16 registers |
| skew across the CLKBUF_X4 fan-out | 4.0 ps (rising edge), 4.3 ps (falling edge); 0.1 to 0.2 ps within each branch |
| worst slack at a 5 ns clock | setup 2.81 ns, hold 0.063 ns |

Latency and skew are OpenSTA's at typ_1p20V_25C_nominal, on the block's own parasitics extracted with the kit platform's rules. OpenROAD's resizer finds no buffer in Chirb's Liberty and stops (RSZ-0022), so the platform leaves out its steps and clock-tree synthesis, and no setup or hold repair runs.

## Run

`make block` on commit e07cf60, under `taskset -c 2,3` (two cores), with a CI run on two other cores: 38 s from synthesis to the reports. The figures are those of build/block/summary.txt and build/block/clock.txt from that run.

## Clock branches in ngspice

The clock_branches bench (chirb/benches/clock_branches.py) holds OpenSTA's clock arrivals against a transistor-level simulation of the routed clock tree. At each corner and bias point it runs OpenSTA on 6_final.v, 6_final.sdc and block.spef with that point's own Liberty, and takes the registers with the earliest and the latest rising-edge arrival at CLK. It then builds one ngspice deck of the whole clock tree from the SPEF's connections, at the point's process, supply, temperature, VPW and VNW:

- the resistors and capacitors of the five clock nets, with every coupling capacitor grounded on the net's own side as OpenSTA's read_spef does,
- the five CLKBUF_X4 and all 16 DFFR_X1 on their netlists from `signoff extract`, so every clock pin is loaded by a whole register and the two branches that are not measured still load the root net,
- a straight ramp on the clock port with OpenSTA's input slew (100 ps from 20 % to 80 % of the supply, 167 ps from rail to rail),
- every register's reset released before the clock edge, with D held low.

block.spef is OpenRCX's extraction in the flow's final report step, with the rcx_patterns.rules of the flow's ihp-sg13g2 platform that the platform's RCX_RULES names. Arrivals are taken from the port's 50 % crossing to each CLK pin's 50 % crossing. The bench prints arrival_error_pct, the larger of the two branches' differences from OpenSTA as a share of OpenSTA's arrival, and skew_error_ps, the absolute difference between the simulated and the reported skew. These are the figures of the specification's skew_arrival and skew_agreement rows.

At every point the earliest register is _133_ (shift[1], behind clk_buf_2) and the latest is _126_ (count[7], behind clk_buf_1). Arrivals and skews are in ps, and the time is the wall time of one `signoff sim` run.

| corner | _133_ OpenSTA | _133_ ngspice | _126_ OpenSTA | _126_ ngspice | skew OpenSTA | skew ngspice | arrival_error_pct | skew_error_ps | time (s) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_nominal | 190.22 | 193.25 | 194.20 | 197.58 | 3.98 | 4.33 | 1.74 | 0.35 | 18.7 |
| typ_1p20V_25C_speedup | 177.22 | 180.07 | 181.10 | 184.25 | 3.88 | 4.18 | 1.74 | 0.30 | 22.2 |
| typ_1p20V_25C_slowdown | 200.51 | 203.70 | 204.58 | 208.16 | 4.07 | 4.46 | 1.75 | 0.39 | 20.8 |
| slow_1p08V_125C_nominal | 284.00 | 287.43 | 289.82 | 293.83 | 5.81 | 6.40 | 1.38 | 0.58 | 20.6 |

Both rows are met at both nominal points, and the speed-up and slow-down points, which the rows do not cover, fall within the same limits. ngspice is 2.9 to 4.0 ps later than OpenSTA on both branches at every point. The arrivals therefore differ by 1.4 % to 1.75 %, while the skews agree within 0.6 ps. The deck caps ngspice's step at 2 ps. At typ_1p20V_25C_nominal the same deck with a 0.5 ps cap moved both arrivals by less than 0.01 ps. Only the rising clock edge is compared.

The figures come from `signoff sim signoff/chirb.toml clock_branches --corner NAME`, run for the four points one after another under `taskset -c 2-7` (six cores shared with other work, one ngspice thread), on commit 9399564 with the bench not yet committed, and on the build/block whose clock.txt gives the latencies in the table above.
