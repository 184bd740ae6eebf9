# Kit comparison

Each Chirb cell is set against the nearest cell of the kit's sg13g2_stdcell. Both netlists are written by `signoff extract` (the kit cells from its own GDS and CDL through signoff/compare.toml) and both run on the same bench with the kit's models at typ (tt, 1.2 V, 25 C). Every input edge is a 0.08 ns ramp (20 to 80 %), delays are taken at 50 % and slews from 20 % to 80 %, as in the Liberty files. The FO4 load is four times the measured input capacitance of the cell's own input (D for the flip-flop), placed as a capacitor. The Chirb cell is run at its three bias points (nominal with VPW at 0 V and VNW at 1.2 V, speed-up with VPW at 0.3 V and VNW at 0.9 V, slow-down with VPW at -0.05 V and VNW at 1.25 V). The kit cell has its bodies on VDD and VSS, so it has one column.

Areas come from each library's LEF, so the kit's 3.78 um row is set against Chirb's 3.36 um row. Internal energy is the energy drawn from the supplies over the output's rise and fall, less the standing current and the load's C V squared, as in the Liberty power tables. The flip-flop's row gives CLK to Q with D set up long before the clock, and its energy is that of the two capturing clock edges. Its input capacitance row is D's, so its FO4 load differs from the kit cell's by the ratio of the two D pins, and the 10 fF rows set the two flip-flops against each other at the same load.

Both flip-flops' setup and hold rows are found at the typical nominal point alone, with D and CLK both 0.08 ns ramps and 1 fF on Q, by the searches that write the Liberty constraint tables. Each is the setup or hold at which CLK to Q is pushed out by 10 % over its value with D set up long before.

## INV_X1

| INV_X1 A (kit sg13g2_inv_1 A) | nominal | speed-up | slow-down | sg13g2_inv_1 |
|---|---|---|---|---|
| area (um2) | 4.84 | 4.84 | 4.84 | 5.44 |
| input capacitance (fF) | 2.79 | 2.82 | 2.79 | 3.10 |
| FO4 load (fF) | 11.17 | 11.27 | 11.15 | 12.38 |
| delay, output rise, FO4 (ps) | 73.5 | 67.7 | 74.4 | 77.7 |
| delay, output fall, FO4 (ps) | 77.7 | 72.1 | 78.6 | 71.1 |
| slew, output rise, FO4 (ps) | 55.4 | 52.5 | 55.9 | 60.1 |
| slew, output fall, FO4 (ps) | 53.2 | 50.0 | 53.7 | 46.4 |
| delay, output rise, 10 fF (ps) | 70.2 | 64.4 | 71.1 | 71.0 |
| delay, output fall, 10 fF (ps) | 74.2 | 68.8 | 75.1 | 65.8 |
| slew, output rise, 10 fF (ps) | 51.5 | 49.0 | 52.0 | 52.1 |
| slew, output fall, 10 fF (ps) | 49.2 | 46.3 | 49.8 | 40.8 |
| internal energy, rise plus fall, FO4 (fJ) | 3.03 | 3.16 | 3.02 | 3.41 |
| internal energy, rise plus fall, 10 fF (fJ) | 3.01 | 3.14 | 3.00 | 3.36 |
| leakage, mean over states (pW) | 43.0 | 184.8 | 36.0 | 45.8 |

## INV_X2

| INV_X2 A (kit sg13g2_inv_2 A) | nominal | speed-up | slow-down | sg13g2_inv_2 |
|---|---|---|---|---|
| area (um2) | 6.45 | 6.45 | 6.45 | 7.26 |
| input capacitance (fF) | 5.37 | 5.42 | 5.36 | 5.98 |
| FO4 load (fF) | 21.48 | 21.67 | 21.45 | 23.90 |
| delay, output rise, FO4 (ps) | 71.1 | 65.5 | 72.0 | 75.4 |
| delay, output fall, FO4 (ps) | 75.2 | 69.8 | 76.1 | 69.3 |
| slew, output rise, FO4 (ps) | 52.6 | 50.1 | 53.1 | 57.4 |
| slew, output fall, FO4 (ps) | 50.4 | 47.6 | 50.9 | 44.5 |
| delay, output rise, 10 fF (ps) | 52.8 | 47.2 | 53.7 | 54.0 |
| delay, output fall, 10 fF (ps) | 57.0 | 52.0 | 57.8 | 50.9 |
| slew, output rise, 10 fF (ps) | 36.0 | 35.5 | 36.1 | 36.5 |
| slew, output fall, 10 fF (ps) | 33.4 | 33.0 | 33.5 | 30.4 |
| internal energy, rise plus fall, FO4 (fJ) | 4.89 | 5.09 | 4.88 | 5.73 |
| internal energy, rise plus fall, 10 fF (fJ) | 4.59 | 4.92 | 4.56 | 5.37 |
| leakage, mean over states (pW) | 86.0 | 369.5 | 72.1 | 91.5 |

## INV_X4

| INV_X4 A (kit sg13g2_inv_4 A) | nominal | speed-up | slow-down | sg13g2_inv_4 |
|---|---|---|---|---|
| area (um2) | 9.68 | 9.68 | 9.68 | 10.89 |
| input capacitance (fF) | 10.51 | 10.61 | 10.50 | 12.22 |
| FO4 load (fF) | 42.05 | 42.44 | 41.99 | 48.87 |
| delay, output rise, FO4 (ps) | 70.4 | 64.9 | 71.3 | 76.4 |
| delay, output fall, FO4 (ps) | 74.5 | 69.2 | 75.3 | 70.1 |
| slew, output rise, FO4 (ps) | 51.9 | 49.5 | 52.3 | 58.3 |
| slew, output fall, FO4 (ps) | 49.6 | 46.9 | 50.1 | 45.1 |
| delay, output rise, 10 fF (ps) | 41.4 | 36.2 | 42.2 | 43.4 |
| delay, output fall, 10 fF (ps) | 46.0 | 41.4 | 46.7 | 41.6 |
| slew, output rise, 10 fF (ps) | 29.1 | 28.4 | 29.2 | 29.7 |
| slew, output fall, 10 fF (ps) | 27.1 | 26.5 | 27.2 | 25.0 |
| internal energy, rise plus fall, FO4 (fJ) | 9.71 | 10.11 | 9.68 | 11.71 |
| internal energy, rise plus fall, 10 fF (fJ) | 8.84 | 9.75 | 8.76 | 10.60 |
| leakage, mean over states (pW) | 172.1 | 739.0 | 144.1 | 183.0 |

## NAND2_X1

| NAND2_X1 A1 (kit sg13g2_nand2_1 A) | nominal | speed-up | slow-down | sg13g2_nand2_1 |
|---|---|---|---|---|
| area (um2) | 6.45 | 6.45 | 6.45 | 7.26 |
| input capacitance (fF) | 2.74 | 2.77 | 2.74 | 3.31 |
| FO4 load (fF) | 10.98 | 11.08 | 10.96 | 13.23 |
| delay, output rise, FO4 (ps) | 78.0 | 71.9 | 79.0 | 82.8 |
| delay, output fall, FO4 (ps) | 116.6 | 105.0 | 118.6 | 103.1 |
| slew, output rise, FO4 (ps) | 59.3 | 56.0 | 59.9 | 65.3 |
| slew, output fall, FO4 (ps) | 96.8 | 87.0 | 98.5 | 86.2 |
| delay, output rise, 10 fF (ps) | 75.3 | 69.2 | 76.2 | 73.7 |
| delay, output fall, 10 fF (ps) | 111.3 | 99.7 | 113.2 | 89.7 |
| slew, output rise, 10 fF (ps) | 55.9 | 52.8 | 56.5 | 54.1 |
| slew, output fall, 10 fF (ps) | 89.8 | 80.3 | 91.4 | 69.7 |
| internal energy, rise plus fall, FO4 (fJ) | 5.37 | 5.54 | 5.34 | 4.66 |
| internal energy, rise plus fall, 10 fF (fJ) | 5.35 | 5.53 | 5.33 | 4.57 |
| leakage, mean over states (pW) | 52.6 | 197.0 | 45.5 | 55.5 |

| NAND2_X1 A2 (kit sg13g2_nand2_1 B) | nominal | speed-up | slow-down | sg13g2_nand2_1 |
|---|---|---|---|---|
| area (um2) | 6.45 | 6.45 | 6.45 | 7.26 |
| input capacitance (fF) | 3.01 | 3.04 | 3.01 | 3.13 |
| FO4 load (fF) | 12.04 | 12.14 | 12.03 | 12.50 |
| delay, output rise, FO4 (ps) | 79.1 | 72.7 | 80.1 | 83.4 |
| delay, output fall, FO4 (ps) | 118.3 | 107.3 | 120.1 | 102.3 |
| slew, output rise, FO4 (ps) | 61.0 | 57.3 | 61.6 | 65.4 |
| slew, output fall, FO4 (ps) | 104.5 | 93.7 | 106.3 | 82.2 |
| delay, output rise, 10 fF (ps) | 73.4 | 67.4 | 74.3 | 76.4 |
| delay, output fall, 10 fF (ps) | 107.1 | 97.0 | 108.8 | 92.0 |
| slew, output rise, 10 fF (ps) | 54.0 | 51.1 | 54.5 | 56.6 |
| slew, output fall, 10 fF (ps) | 89.8 | 80.6 | 91.4 | 69.1 |
| internal energy, rise plus fall, FO4 (fJ) | 4.51 | 4.62 | 4.50 | 5.83 |
| internal energy, rise plus fall, 10 fF (fJ) | 4.45 | 4.57 | 4.45 | 5.78 |
| leakage, mean over states (pW) | 52.6 | 197.0 | 45.5 | 55.5 |

## NOR2_X1

| NOR2_X1 A (kit sg13g2_nor2_1 A) | nominal | speed-up | slow-down | sg13g2_nor2_1 |
|---|---|---|---|---|
| area (um2) | 6.45 | 6.45 | 6.45 | 7.26 |
| input capacitance (fF) | 2.57 | 2.61 | 2.57 | 3.04 |
| FO4 load (fF) | 10.29 | 10.43 | 10.27 | 12.16 |
| delay, output rise, FO4 (ps) | 111.5 | 100.1 | 113.4 | 122.6 |
| delay, output fall, FO4 (ps) | 80.9 | 75.4 | 81.8 | 74.4 |
| slew, output rise, FO4 (ps) | 101.7 | 92.9 | 103.2 | 117.9 |
| slew, output fall, FO4 (ps) | 55.5 | 52.4 | 56.1 | 48.9 |
| delay, output rise, 10 fF (ps) | 109.8 | 97.9 | 111.8 | 110.1 |
| delay, output fall, 10 fF (ps) | 80.0 | 74.2 | 80.9 | 69.6 |
| slew, output rise, 10 fF (ps) | 99.4 | 90.0 | 101.0 | 100.7 |
| slew, output fall, 10 fF (ps) | 54.5 | 51.1 | 55.1 | 43.7 |
| internal energy, rise plus fall, FO4 (fJ) | 5.61 | 5.87 | 5.57 | 5.64 |
| internal energy, rise plus fall, 10 fF (fJ) | 5.60 | 5.87 | 5.57 | 5.61 |
| leakage, mean over states (pW) | 48.9 | 201.2 | 41.5 | 51.6 |

| NOR2_X1 B (kit sg13g2_nor2_1 B) | nominal | speed-up | slow-down | sg13g2_nor2_1 |
|---|---|---|---|---|
| area (um2) | 6.45 | 6.45 | 6.45 | 7.26 |
| input capacitance (fF) | 2.94 | 2.97 | 2.94 | 3.18 |
| FO4 load (fF) | 11.78 | 11.88 | 11.76 | 12.70 |
| delay, output rise, FO4 (ps) | 117.7 | 106.4 | 119.6 | 124.5 |
| delay, output fall, FO4 (ps) | 82.4 | 76.4 | 83.3 | 73.7 |
| slew, output rise, FO4 (ps) | 113.5 | 103.0 | 115.3 | 122.2 |
| slew, output fall, FO4 (ps) | 57.3 | 53.5 | 58.0 | 48.2 |
| delay, output rise, 10 fF (ps) | 107.4 | 96.8 | 109.1 | 108.8 |
| delay, output fall, 10 fF (ps) | 77.1 | 71.4 | 78.0 | 67.7 |
| slew, output rise, 10 fF (ps) | 99.5 | 90.3 | 101.1 | 100.8 |
| slew, output fall, 10 fF (ps) | 51.1 | 47.9 | 51.7 | 41.7 |
| internal energy, rise plus fall, FO4 (fJ) | 4.25 | 4.38 | 4.24 | 4.44 |
| internal energy, rise plus fall, 10 fF (fJ) | 4.20 | 4.34 | 4.19 | 4.37 |
| leakage, mean over states (pW) | 48.9 | 201.2 | 41.5 | 51.6 |

## AOI21_X1

| AOI21_X1 A1 (kit sg13g2_a21oi_1 A1) | nominal | speed-up | slow-down | sg13g2_a21oi_1 |
|---|---|---|---|---|
| area (um2) | 8.06 | 8.06 | 8.06 | 9.07 |
| input capacitance (fF) | 2.34 | 2.37 | 2.34 | 3.09 |
| FO4 load (fF) | 9.36 | 9.48 | 9.34 | 12.37 |
| delay, output rise, FO4 (ps) | 124.0 | 111.7 | 126.0 | 129.2 |
| delay, output fall, FO4 (ps) | 126.1 | 115.2 | 127.9 | 106.8 |
| slew, output rise, FO4 (ps) | 109.6 | 99.6 | 111.3 | 119.5 |
| slew, output fall, FO4 (ps) | 109.7 | 99.5 | 111.4 | 88.1 |
| delay, output rise, 10 fF (ps) | 128.3 | 114.8 | 130.5 | 115.3 |
| delay, output fall, 10 fF (ps) | 130.2 | 118.1 | 132.2 | 96.9 |
| slew, output rise, 10 fF (ps) | 115.5 | 103.8 | 117.4 | 100.5 |
| slew, output fall, 10 fF (ps) | 115.0 | 103.3 | 117.0 | 75.7 |
| internal energy, rise plus fall, FO4 (fJ) | 6.66 | 6.95 | 6.63 | 6.71 |
| internal energy, rise plus fall, 10 fF (fJ) | 6.67 | 6.95 | 6.63 | 6.66 |
| leakage, mean over states (pW) | 61.1 | 233.9 | 52.7 | 71.6 |

| AOI21_X1 A2 (kit sg13g2_a21oi_1 A2) | nominal | speed-up | slow-down | sg13g2_a21oi_1 |
|---|---|---|---|---|
| area (um2) | 8.06 | 8.06 | 8.06 | 9.07 |
| input capacitance (fF) | 2.37 | 2.40 | 2.36 | 2.97 |
| FO4 load (fF) | 9.47 | 9.60 | 9.46 | 11.86 |
| delay, output rise, FO4 (ps) | 130.9 | 118.1 | 132.9 | 132.3 |
| delay, output fall, FO4 (ps) | 129.2 | 116.8 | 131.3 | 107.0 |
| slew, output rise, FO4 (ps) | 116.1 | 105.7 | 117.8 | 121.8 |
| slew, output fall, FO4 (ps) | 110.6 | 100.4 | 112.3 | 85.4 |
| delay, output rise, 10 fF (ps) | 134.3 | 120.4 | 136.6 | 121.5 |
| delay, output fall, 10 fF (ps) | 132.5 | 119.0 | 134.8 | 99.2 |
| slew, output rise, 10 fF (ps) | 120.9 | 108.9 | 122.9 | 106.9 |
| slew, output fall, 10 fF (ps) | 115.0 | 103.3 | 117.0 | 75.4 |
| internal energy, rise plus fall, FO4 (fJ) | 7.62 | 7.98 | 7.58 | 7.91 |
| internal energy, rise plus fall, 10 fF (fJ) | 7.63 | 7.99 | 7.58 | 7.89 |
| leakage, mean over states (pW) | 61.1 | 233.9 | 52.7 | 71.6 |

| AOI21_X1 B (kit sg13g2_a21oi_1 B1) | nominal | speed-up | slow-down | sg13g2_a21oi_1 |
|---|---|---|---|---|
| area (um2) | 8.06 | 8.06 | 8.06 | 9.07 |
| input capacitance (fF) | 2.98 | 3.01 | 2.98 | 3.25 |
| FO4 load (fF) | 11.92 | 12.02 | 11.91 | 12.99 |
| delay, output rise, FO4 (ps) | 136.9 | 123.4 | 139.1 | 132.7 |
| delay, output fall, FO4 (ps) | 83.5 | 77.4 | 84.5 | 74.6 |
| slew, output rise, FO4 (ps) | 138.3 | 125.2 | 140.6 | 130.8 |
| slew, output fall, FO4 (ps) | 62.8 | 58.4 | 63.6 | 53.0 |
| delay, output rise, 10 fF (ps) | 124.1 | 111.5 | 126.2 | 115.2 |
| delay, output fall, 10 fF (ps) | 77.8 | 72.0 | 78.8 | 67.9 |
| slew, output rise, 10 fF (ps) | 120.8 | 108.9 | 122.8 | 106.8 |
| slew, output fall, 10 fF (ps) | 55.9 | 52.3 | 56.6 | 45.7 |
| internal energy, rise plus fall, FO4 (fJ) | 5.58 | 5.79 | 5.56 | 5.76 |
| internal energy, rise plus fall, 10 fF (fJ) | 5.53 | 5.74 | 5.51 | 5.68 |
| leakage, mean over states (pW) | 61.1 | 233.9 | 52.7 | 71.6 |

## BUF_X2

| BUF_X2 A (kit sg13g2_buf_2 A) | nominal | speed-up | slow-down | sg13g2_buf_2 |
|---|---|---|---|---|
| area (um2) | 9.68 | 9.68 | 9.68 | 9.07 |
| input capacitance (fF) | 2.81 | 2.83 | 2.80 | 3.04 |
| FO4 load (fF) | 11.22 | 11.32 | 11.21 | 12.14 |
| delay, output rise, FO4 (ps) | 92.0 | 83.8 | 93.3 | 97.4 |
| delay, output fall, FO4 (ps) | 92.9 | 83.9 | 94.3 | 100.9 |
| slew, output rise, FO4 (ps) | 31.9 | 29.1 | 32.4 | 35.1 |
| slew, output fall, FO4 (ps) | 33.0 | 30.1 | 33.5 | 31.9 |
| delay, output rise, 10 fF (ps) | 90.1 | 82.0 | 91.4 | 94.1 |
| delay, output fall, 10 fF (ps) | 90.9 | 82.0 | 92.3 | 97.9 |
| slew, output rise, 10 fF (ps) | 29.7 | 26.9 | 30.1 | 31.1 |
| slew, output fall, 10 fF (ps) | 30.8 | 28.0 | 31.2 | 28.9 |
| internal energy, rise plus fall, FO4 (fJ) | 15.61 | 15.95 | 15.57 | 19.12 |
| internal energy, rise plus fall, 10 fF (fJ) | 15.55 | 15.89 | 15.52 | 19.00 |
| leakage, mean over states (pW) | 146.6 | 571.9 | 125.6 | 156.7 |

## CLKBUF_X4

| CLKBUF_X4 A (kit sg13g2_buf_4 A) | nominal | speed-up | slow-down | sg13g2_buf_4 |
|---|---|---|---|---|
| area (um2) | 12.90 | 12.90 | 12.90 | 14.52 |
| input capacitance (fF) | 2.80 | 2.83 | 2.80 | 4.13 |
| FO4 load (fF) | 11.21 | 11.31 | 11.20 | 16.54 |
| delay, output rise, FO4 (ps) | 101.9 | 92.7 | 103.4 | 102.7 |
| delay, output fall, FO4 (ps) | 103.0 | 93.1 | 104.6 | 92.6 |
| slew, output rise, FO4 (ps) | 27.4 | 24.9 | 27.9 | 30.8 |
| slew, output fall, FO4 (ps) | 28.8 | 26.0 | 29.3 | 26.1 |
| delay, output rise, 10 fF (ps) | 100.7 | 91.5 | 102.2 | 96.9 |
| delay, output fall, 10 fF (ps) | 101.7 | 91.9 | 103.3 | 87.5 |
| slew, output rise, 10 fF (ps) | 26.4 | 23.8 | 26.8 | 25.1 |
| slew, output fall, 10 fF (ps) | 27.7 | 24.9 | 28.1 | 21.6 |
| internal energy, rise plus fall, FO4 (fJ) | 27.21 | 27.82 | 27.16 | 31.94 |
| internal energy, rise plus fall, 10 fF (fJ) | 27.14 | 27.77 | 27.08 | 31.55 |
| leakage, mean over states (pW) | 250.1 | 958.9 | 215.2 | 297.8 |

## CLKBUF_X8

| CLKBUF_X8 A (kit sg13g2_buf_8 A) | nominal | speed-up | slow-down | sg13g2_buf_8 |
|---|---|---|---|---|
| area (um2) | 22.58 | 22.58 | 22.58 | 23.59 |
| input capacitance (fF) | 3.58 | 3.61 | 3.57 | 9.19 |
| FO4 load (fF) | 14.31 | 14.44 | 14.30 | 36.75 |
| delay, output rise, FO4 (ps) | 113.9 | 102.8 | 115.7 | 89.6 |
| delay, output fall, FO4 (ps) | 119.1 | 107.2 | 121.0 | 95.0 |
| slew, output rise, FO4 (ps) | 30.5 | 27.3 | 31.0 | 29.2 |
| slew, output fall, FO4 (ps) | 32.2 | 28.8 | 32.7 | 27.8 |
| delay, output rise, 10 fF (ps) | 110.8 | 100.0 | 112.6 | 78.4 |
| delay, output fall, 10 fF (ps) | 115.9 | 104.3 | 117.8 | 84.0 |
| slew, output rise, 10 fF (ps) | 28.3 | 25.2 | 28.8 | 17.3 |
| slew, output fall, 10 fF (ps) | 30.0 | 26.7 | 30.5 | 18.4 |
| internal energy, rise plus fall, FO4 (fJ) | 47.97 | 49.47 | 47.82 | 65.54 |
| internal energy, rise plus fall, 10 fF (fJ) | 47.79 | 49.53 | 47.63 | 63.72 |
| leakage, mean over states (pW) | 433.9 | 1656.6 | 373.8 | 601.3 |

## MUX2_X1

| MUX2_X1 A0 (kit sg13g2_mux2_1 A0) | nominal | speed-up | slow-down | sg13g2_mux2_1 |
|---|---|---|---|---|
| area (um2) | 17.74 | 17.74 | 17.74 | 18.14 |
| input capacitance (fF) | 2.25 | 2.27 | 2.25 | 3.12 |
| FO4 load (fF) | 9.01 | 9.08 | 9.00 | 12.47 |
| delay, output rise, FO4 (ps) | 137.8 | 124.1 | 140.0 | 135.6 |
| delay, output fall, FO4 (ps) | 156.0 | 140.3 | 158.5 | 157.6 |
| slew, output rise, FO4 (ps) | 51.4 | 46.7 | 52.2 | 64.1 |
| slew, output fall, FO4 (ps) | 57.1 | 51.8 | 57.9 | 57.5 |
| delay, output rise, 10 fF (ps) | 140.9 | 126.7 | 143.2 | 128.3 |
| delay, output fall, 10 fF (ps) | 159.5 | 143.3 | 162.2 | 150.8 |
| slew, output rise, 10 fF (ps) | 55.1 | 49.7 | 56.0 | 54.7 |
| slew, output fall, 10 fF (ps) | 60.7 | 54.9 | 61.6 | 50.7 |
| internal energy, rise plus fall, FO4 (fJ) | 14.01 | 14.48 | 13.95 | 17.10 |
| internal energy, rise plus fall, 10 fF (fJ) | 14.03 | 14.50 | 13.98 | 17.03 |
| leakage, mean over states (pW) | 171.1 | 713.9 | 144.7 | 186.0 |

| MUX2_X1 A1 (kit sg13g2_mux2_1 A1) | nominal | speed-up | slow-down | sg13g2_mux2_1 |
|---|---|---|---|---|
| area (um2) | 17.74 | 17.74 | 17.74 | 18.14 |
| input capacitance (fF) | 2.45 | 2.47 | 2.45 | 4.15 |
| FO4 load (fF) | 9.81 | 9.88 | 9.80 | 16.59 |
| delay, output rise, FO4 (ps) | 139.6 | 126.1 | 141.9 | 150.2 |
| delay, output fall, FO4 (ps) | 161.8 | 145.5 | 164.5 | 174.7 |
| slew, output rise, FO4 (ps) | 54.1 | 49.0 | 54.9 | 81.0 |
| slew, output fall, FO4 (ps) | 60.0 | 54.5 | 60.9 | 69.1 |
| delay, output rise, 10 fF (ps) | 140.2 | 126.5 | 142.5 | 130.8 |
| delay, output fall, 10 fF (ps) | 162.5 | 145.9 | 165.3 | 157.2 |
| slew, output rise, 10 fF (ps) | 54.8 | 49.4 | 55.7 | 56.6 |
| slew, output fall, 10 fF (ps) | 60.7 | 54.9 | 61.7 | 51.0 |
| internal energy, rise plus fall, FO4 (fJ) | 14.55 | 15.01 | 14.50 | 16.87 |
| internal energy, rise plus fall, 10 fF (fJ) | 14.38 | 15.01 | 14.33 | 16.71 |
| leakage, mean over states (pW) | 171.1 | 713.9 | 144.7 | 186.0 |

| MUX2_X1 S (kit sg13g2_mux2_1 S) | nominal | speed-up | slow-down | sg13g2_mux2_1 |
|---|---|---|---|---|
| area (um2) | 17.74 | 17.74 | 17.74 | 18.14 |
| input capacitance (fF) | 4.77 | 4.80 | 4.76 | 5.20 |
| FO4 load (fF) | 19.07 | 19.21 | 19.05 | 20.78 |
| delay, output rise, FO4 (ps) | 173.4 | 155.5 | 176.3 | 203.0 |
| delay, output fall, FO4 (ps) | 193.1 | 173.9 | 196.3 | 224.5 |
| slew, output rise, FO4 (ps) | 89.1 | 80.7 | 90.5 | 96.2 |
| slew, output fall, FO4 (ps) | 93.9 | 85.1 | 95.3 | 80.7 |
| delay, output rise, 10 fF (ps) | 146.8 | 131.2 | 149.3 | 172.0 |
| delay, output fall, 10 fF (ps) | 163.3 | 146.6 | 166.1 | 196.7 |
| slew, output rise, 10 fF (ps) | 55.1 | 49.7 | 56.0 | 54.7 |
| slew, output fall, 10 fF (ps) | 60.7 | 54.8 | 61.7 | 51.0 |
| internal energy, rise plus fall, FO4 (fJ) | 19.01 | 19.62 | 18.94 | 27.57 |
| internal energy, rise plus fall, 10 fF (fJ) | 18.86 | 19.48 | 18.79 | 27.34 |
| leakage, mean over states (pW) | 171.1 | 713.9 | 144.7 | 186.0 |

## TIEHI

| TIEHI (kit sg13g2_tiehi) | nominal | speed-up | slow-down | sg13g2_tiehi |
|---|---|---|---|---|
| area (um2) | 4.84 | 4.84 | 4.84 | 7.26 |
| leakage, mean over states (pW) | 35.1 | 35.5 | 35.0 | 53.2 |

## TIELO

| TIELO (kit sg13g2_tielo) | nominal | speed-up | slow-down | sg13g2_tielo |
|---|---|---|---|---|
| area (um2) | 4.84 | 4.84 | 4.84 | 7.26 |
| leakage, mean over states (pW) | 35.1 | 35.5 | 35.0 | 54.3 |

## DFFR_X1

| DFFR_X1 CLK (kit sg13g2_dfrbp_1 CLK) | nominal | speed-up | slow-down | sg13g2_dfrbp_1 |
|---|---|---|---|---|
| area (um2) | 50.00 | 50.00 | 50.00 | 52.62 |
| input capacitance (fF) | 1.98 | 2.00 | 1.98 | 2.06 |
| CLK capacitance (fF) | 3.74 | 3.77 | 3.74 | 3.32 |
| FO4 load (fF) | 7.92 | 7.98 | 7.91 | 8.22 |
| delay, output rise, FO4 (ps) | 175.1 | 155.0 | 178.3 | 209.0 |
| delay, output fall, FO4 (ps) | 183.1 | 163.0 | 186.4 | 204.2 |
| slew, output rise, FO4 (ps) | 53.2 | 48.0 | 54.1 | 43.9 |
| slew, output fall, FO4 (ps) | 58.6 | 52.9 | 59.5 | 35.0 |
| delay, output rise, 10 fF (ps) | 182.5 | 161.5 | 186.0 | 214.1 |
| delay, output fall, 10 fF (ps) | 191.6 | 170.4 | 195.1 | 208.4 |
| slew, output rise, 10 fF (ps) | 60.7 | 54.6 | 61.7 | 50.6 |
| slew, output fall, 10 fF (ps) | 66.0 | 59.4 | 67.2 | 39.9 |
| internal energy, rise plus fall, FO4 (fJ) | 48.36 | 49.64 | 48.21 | 52.22 |
| internal energy, rise plus fall, 10 fF (fJ) | 48.41 | 49.69 | 48.26 | 52.28 |
| leakage, mean over states (pW) | 464.8 | 1846.8 | 398.1 | 470.2 |
| setup, D rise (ps) | 119.1 |  |  | 161.6 |
| setup, D fall (ps) | 123.5 |  |  | 148.4 |
| hold, D rise (ps) | -84.5 |  |  | -44.9 |
| hold, D fall (ps) | -53.7 |  |  | -37.6 |

## Run

This report was written by `python -m chirb.compare` on commit f1cda4f, in 149 s on 3 workers (cores 4, 5, 6 and 7).
