# Widths of CLKBUF_X8

sizing.py draws CLKBUF_X8 at each sizing of its SIZINGS list with families.buffer, extracts it with `signoff extract` under a configuration of its own, characterises it at the six corner and bias points and prints the largest difference between cell_rise and cell_fall over the middle of the table (chirb.liberty.rise_fall_balance), in per cent of the smaller.

| first stage NMOS, PMOS (um) | output NMOS, PMOS (um) | typ nominal | typ speed-up | typ slow-down | slow nominal | slow speed-up | slow slow-down |
|---|---|---|---|---|---|---|---|
| 0.57, 1.12 | 0.57, 1.12 | 9.72 % | 13.95 % | 9.19 % | 9.14 % | 10.21 % | 9.02 % |
| 0.57, 0.80 | 0.57, 1.12 | 19.02 % | 18.30 % | 19.12 % | 20.00 % | 19.20 % | 20.11 % |
| 0.57, 0.95 | 0.57, 0.95 | 5.68 % | 7.02 % | 5.50 % | 4.51 % | 4.49 % | 4.56 % |
| 0.50, 0.85 | 0.57, 0.98 | 4.69 % | 6.19 % | 4.75 % | 4.12 % | 4.78 % | 4.16 % |
| 0.41, 0.70 | 0.57, 0.98 | 4.76 % | 4.85 % | 4.79 % | 3.28 % | 4.37 % | 3.31 % |
| 0.37, 0.64 | 0.57, 0.98 | 4.39 % | 4.50 % | 4.41 % | 2.53 % | 4.47 % | 2.46 % |

At full width the first stage switches above half the supply, so the rising output lags at slow input edges. A narrower first-stage PMOS moves that trip point down but slows n1's rise, so the falling output lags at fast edges (the second row). A narrower output PMOS lowers the output stage's trip point, which makes up for the slower n1 at light loads. A smaller first stage of the same ratio gives n1 a slower edge, on which the output stage's trip point acts more, so the band of ratios that meets 5 % at every point widens as the first stage shrinks. The last row is the drawn cell.

Twenty further sizings were run the same way by hand while the cell was sized, among them a first stage of one finger (0.57 and 0.98 um, 12 sites), which reached 6.62 % at typ speed-up.

The table comes from `python studies/clkbuf_x8_sizing/sizing.py` on commit edcae13 under `taskset -c 2,3` (two characteriser workers), 613 s.
