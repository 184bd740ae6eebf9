# Bias sweep

The chain of INV_X1 followed by CLKBUF_X4 is simulated on the klayout-pex netlist of the bench segment (make kpex), driven by a straight input ramp of 80 ps from 20 % to 80 % of the supply and loaded by 100 fF. Delays are taken at half the supply. The rise column belongs to the rising input edge. The VPW current is the current drawn from the VPW source at the operating point with the input low (negative where VPW takes current in).

Three sweeps are run at each corner in steps of 0.05 V. The trim path moves both wells, with VNW = VDD - VPW, from the lowest to the highest VPW of the locked corners' bias points, which are the slow-down and speed-up points. The other two sweeps move one well alone from nominal, VPW with VNW at VDD and VNW with VPW at 0 V. Each is taken both ways to the last point within both limits and 2 steps further, so that the marks show where each limit lies.

Two limits are marked. The specification's 1.6 V between any two terminals is taken here as the largest static voltage between any two of VSS, VDD, VPW and VNW. The specification's limit of 0.3 V on static forward bias is taken as VPW above VSS or VDD above VNW. A point past either limit names it in the last column. Both limits are judged here on the static levels only. Output overshoot and stack nodes add to both in transients, which the bias_stress bench measures.

This run started at 2026-12-20 07:52 UTC from commit 78cef92 with uncommitted changes, took 593 s with at most 2 ngspice runs at once on cores 6,7, and was written by make sweep.

## Summary

| corner | models | trim path, VPW (V) | both edges fall at every step | rise change | fall change | smaller change |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | -0.05 to +0.30 | yes | 11.90 % | 12.65 % | 11.90 % |
| slow_1p08V_125C | mos_ss | -0.05 to +0.30 | yes | 12.94 % | 13.91 % | 12.94 % |
| fast_1p32V_m40C | mos_ff | -0.05 to +0.30 | yes | 11.27 % | 12.50 % | 11.27 % |

Each change is taken from the slow-down to the speed-up end of the trim path, as a share of the delay at nominal bias.

## typ_1p20V_25C

VDD 1.2 V, 25 C, models mos_tt.

### Trim path

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 1.25 | 199.3 | 189.8 | 101.7 | 101.8 | -0.0105 | 1.30 | 0.00 |  |
| +0.00 | 1.20 | 196.0 | 186.5 | 100.0 | 100.0 | -0.00989 | 1.20 | 0.00 |  |
| +0.05 | 1.15 | 192.7 | 183.2 | 98.3 | 98.2 | -0.00902 | 1.20 | 0.05 |  |
| +0.10 | 1.10 | 189.4 | 179.8 | 96.6 | 96.4 | -0.00745 | 1.20 | 0.10 |  |
| +0.15 | 1.05 | 186.1 | 176.5 | 94.9 | 94.6 | -0.00386 | 1.20 | 0.15 |  |
| +0.20 | 1.00 | 182.7 | 173.1 | 93.2 | 92.8 | 0.00548 | 1.20 | 0.20 |  |
| +0.25 | 0.95 | 179.3 | 169.7 | 91.5 | 91.0 | 0.0318 | 1.20 | 0.25 |  |
| +0.30 | 0.90 | 176.0 | 166.2 | 89.8 | 89.1 | 0.113 | 1.20 | 0.30 |  |

### VPW alone, VNW at VDD

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| -0.50 | 1.20 | 219.1 | 196.2 | 111.8 | 105.2 | -0.0163 | 1.70 | 0.00 | **stress** |
| -0.45 | 1.20 | 216.8 | 195.2 | 110.6 | 104.7 | -0.0156 | 1.65 | 0.00 | **stress** |
| -0.40 | 1.20 | 214.6 | 194.2 | 109.5 | 104.2 | -0.0149 | 1.60 | 0.00 |  |
| -0.35 | 1.20 | 212.3 | 193.3 | 108.3 | 103.6 | -0.0143 | 1.55 | 0.00 |  |
| -0.30 | 1.20 | 210.0 | 192.3 | 107.1 | 103.1 | -0.0137 | 1.50 | 0.00 |  |
| -0.25 | 1.20 | 207.7 | 191.3 | 106.0 | 102.6 | -0.013 | 1.45 | 0.00 |  |
| -0.20 | 1.20 | 205.4 | 190.4 | 104.8 | 102.1 | -0.0124 | 1.40 | 0.00 |  |
| -0.15 | 1.20 | 203.1 | 189.4 | 103.6 | 101.5 | -0.0118 | 1.35 | 0.00 |  |
| -0.10 | 1.20 | 200.7 | 188.4 | 102.4 | 101.0 | -0.0112 | 1.30 | 0.00 |  |
| -0.05 | 1.20 | 198.4 | 187.5 | 101.2 | 100.5 | -0.0105 | 1.25 | 0.00 |  |
| +0.00 | 1.20 | 196.0 | 186.5 | 100.0 | 100.0 | -0.00989 | 1.20 | 0.00 |  |
| +0.05 | 1.20 | 193.6 | 185.5 | 98.8 | 99.5 | -0.00902 | 1.20 | 0.05 |  |
| +0.10 | 1.20 | 191.2 | 184.6 | 97.5 | 99.0 | -0.00745 | 1.20 | 0.10 |  |
| +0.15 | 1.20 | 188.7 | 183.6 | 96.3 | 98.5 | -0.00386 | 1.20 | 0.15 |  |
| +0.20 | 1.20 | 186.2 | 182.7 | 95.0 | 97.9 | 0.00548 | 1.20 | 0.20 |  |
| +0.25 | 1.20 | 183.7 | 181.7 | 93.7 | 97.4 | 0.0318 | 1.20 | 0.25 |  |
| +0.30 | 1.20 | 181.1 | 180.8 | 92.4 | 96.9 | 0.113 | 1.20 | 0.30 |  |
| +0.35 | 1.20 | 178.5 | 179.8 | 91.1 | 96.4 | 0.409 | 1.20 | 0.35 | **forward bias** |
| +0.40 | 1.20 | 175.9 | 178.9 | 89.7 | 95.9 | 1.74 | 1.20 | 0.40 | **forward bias** |

### VNW alone, VPW at 0 V

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| +0.00 | 0.80 | 188.8 | 166.4 | 96.3 | 89.2 | -0.00989 | 1.20 | 0.40 | **forward bias** |
| +0.00 | 0.85 | 189.7 | 169.1 | 96.8 | 90.7 | -0.00989 | 1.20 | 0.35 | **forward bias** |
| +0.00 | 0.90 | 190.6 | 171.7 | 97.2 | 92.1 | -0.00989 | 1.20 | 0.30 |  |
| +0.00 | 0.95 | 191.5 | 174.3 | 97.7 | 93.4 | -0.00989 | 1.20 | 0.25 |  |
| +0.00 | 1.00 | 192.4 | 176.8 | 98.2 | 94.8 | -0.00989 | 1.20 | 0.20 |  |
| +0.00 | 1.05 | 193.3 | 179.3 | 98.6 | 96.1 | -0.00989 | 1.20 | 0.15 |  |
| +0.00 | 1.10 | 194.2 | 181.7 | 99.1 | 97.4 | -0.00989 | 1.20 | 0.10 |  |
| +0.00 | 1.15 | 195.1 | 184.1 | 99.5 | 98.7 | -0.00989 | 1.20 | 0.05 |  |
| +0.00 | 1.20 | 196.0 | 186.5 | 100.0 | 100.0 | -0.00989 | 1.20 | 0.00 |  |
| +0.00 | 1.25 | 196.9 | 188.8 | 100.5 | 101.3 | -0.00989 | 1.25 | 0.00 |  |
| +0.00 | 1.30 | 197.8 | 191.2 | 100.9 | 102.5 | -0.00989 | 1.30 | 0.00 |  |
| +0.00 | 1.35 | 198.7 | 193.5 | 101.4 | 103.7 | -0.00989 | 1.35 | 0.00 |  |
| +0.00 | 1.40 | 199.7 | 195.7 | 101.9 | 104.9 | -0.00989 | 1.40 | 0.00 |  |
| +0.00 | 1.45 | 200.6 | 198.0 | 102.3 | 106.2 | -0.00989 | 1.45 | 0.00 |  |
| +0.00 | 1.50 | 201.5 | 200.2 | 102.8 | 107.4 | -0.00989 | 1.50 | 0.00 |  |
| +0.00 | 1.55 | 202.4 | 202.4 | 103.3 | 108.5 | -0.00989 | 1.55 | 0.00 |  |
| +0.00 | 1.60 | 203.3 | 204.6 | 103.7 | 109.7 | -0.00989 | 1.60 | 0.00 |  |
| +0.00 | 1.65 | 204.3 | 206.8 | 104.2 | 110.9 | -0.00989 | 1.65 | 0.00 | **stress** |
| +0.00 | 1.70 | 205.2 | 209.0 | 104.7 | 112.1 | -0.00989 | 1.70 | 0.00 | **stress** |

## slow_1p08V_125C

VDD 1.08 V, 125 C, models mos_ss.

### Trim path

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 1.13 | 305.3 | 288.2 | 101.9 | 102.0 | -1.83 | 1.18 | 0.00 |  |
| +0.00 | 1.08 | 299.7 | 282.6 | 100.0 | 100.0 | -1.49 | 1.08 | 0.00 |  |
| +0.05 | 1.03 | 294.1 | 277.0 | 98.1 | 98.0 | -0.745 | 1.08 | 0.05 |  |
| +0.10 | 0.98 | 288.6 | 271.4 | 96.3 | 96.0 | 1.5 | 1.08 | 0.10 |  |
| +0.15 | 0.93 | 283.1 | 265.8 | 94.4 | 94.0 | 9.52 | 1.08 | 0.15 |  |
| +0.20 | 0.88 | 277.5 | 260.2 | 92.6 | 92.1 | 40.8 | 1.08 | 0.20 |  |
| +0.25 | 0.83 | 272.0 | 254.6 | 90.8 | 90.1 | 169 | 1.08 | 0.25 |  |
| +0.30 | 0.78 | 266.5 | 248.9 | 88.9 | 88.1 | 705 | 1.08 | 0.30 |  |

### VPW alone, VNW at VDD

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| -0.60 | 1.08 | 346.5 | 304.1 | 115.6 | 107.6 | -3.71 | 1.68 | 0.00 | **stress** |
| -0.55 | 1.08 | 342.5 | 302.2 | 114.3 | 106.9 | -3.56 | 1.63 | 0.00 | **stress** |
| -0.50 | 1.08 | 338.6 | 300.4 | 113.0 | 106.3 | -3.41 | 1.58 | 0.00 |  |
| -0.45 | 1.08 | 334.7 | 298.6 | 111.7 | 105.6 | -3.25 | 1.53 | 0.00 |  |
| -0.40 | 1.08 | 330.8 | 296.8 | 110.4 | 105.0 | -3.1 | 1.48 | 0.00 |  |
| -0.35 | 1.08 | 326.9 | 295.0 | 109.1 | 104.4 | -2.94 | 1.43 | 0.00 |  |
| -0.30 | 1.08 | 323.0 | 293.2 | 107.8 | 103.7 | -2.77 | 1.38 | 0.00 |  |
| -0.25 | 1.08 | 319.1 | 291.4 | 106.5 | 103.1 | -2.6 | 1.33 | 0.00 |  |
| -0.20 | 1.08 | 315.2 | 289.6 | 105.2 | 102.5 | -2.43 | 1.28 | 0.00 |  |
| -0.15 | 1.08 | 311.4 | 287.9 | 103.9 | 101.9 | -2.25 | 1.23 | 0.00 |  |
| -0.10 | 1.08 | 307.5 | 286.1 | 102.6 | 101.2 | -2.06 | 1.18 | 0.00 |  |
| -0.05 | 1.08 | 303.6 | 284.4 | 101.3 | 100.6 | -1.83 | 1.13 | 0.00 |  |
| +0.00 | 1.08 | 299.7 | 282.6 | 100.0 | 100.0 | -1.49 | 1.08 | 0.00 |  |
| +0.05 | 1.08 | 295.8 | 280.9 | 98.7 | 99.4 | -0.745 | 1.08 | 0.05 |  |
| +0.10 | 1.08 | 291.9 | 279.2 | 97.4 | 98.8 | 1.5 | 1.08 | 0.10 |  |
| +0.15 | 1.08 | 288.0 | 277.4 | 96.1 | 98.2 | 9.52 | 1.08 | 0.15 |  |
| +0.20 | 1.08 | 284.0 | 275.7 | 94.8 | 97.6 | 40.8 | 1.08 | 0.20 |  |
| +0.25 | 1.08 | 280.0 | 274.0 | 93.4 | 97.0 | 169 | 1.08 | 0.25 |  |
| +0.30 | 1.08 | 276.0 | 272.3 | 92.1 | 96.4 | 705 | 1.08 | 0.30 |  |
| +0.35 | 1.08 | 271.9 | 270.7 | 90.7 | 95.8 | 2.98e+03 | 1.08 | 0.35 | **forward bias** |
| +0.40 | 1.08 | 267.8 | 269.1 | 89.4 | 95.2 | 1.27e+04 | 1.08 | 0.40 | **forward bias** |

### VNW alone, VPW at 0 V

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| +0.00 | 0.68 | 286.9 | 250.7 | 95.7 | 88.7 | -1.49 | 1.08 | 0.40 | **forward bias** |
| +0.00 | 0.73 | 288.4 | 254.8 | 96.2 | 90.2 | -1.49 | 1.08 | 0.35 | **forward bias** |
| +0.00 | 0.78 | 289.9 | 258.9 | 96.7 | 91.6 | -1.49 | 1.08 | 0.30 |  |
| +0.00 | 0.83 | 291.5 | 262.9 | 97.3 | 93.0 | -1.49 | 1.08 | 0.25 |  |
| +0.00 | 0.88 | 293.1 | 266.9 | 97.8 | 94.5 | -1.49 | 1.08 | 0.20 |  |
| +0.00 | 0.93 | 294.7 | 270.9 | 98.3 | 95.9 | -1.49 | 1.08 | 0.15 |  |
| +0.00 | 0.98 | 296.4 | 274.8 | 98.9 | 97.2 | -1.49 | 1.08 | 0.10 |  |
| +0.00 | 1.03 | 298.0 | 278.7 | 99.4 | 98.6 | -1.49 | 1.08 | 0.05 |  |
| +0.00 | 1.08 | 299.7 | 282.6 | 100.0 | 100.0 | -1.49 | 1.08 | 0.00 |  |
| +0.00 | 1.13 | 301.4 | 286.5 | 100.6 | 101.4 | -1.49 | 1.13 | 0.00 |  |
| +0.00 | 1.18 | 303.1 | 290.3 | 101.1 | 102.7 | -1.49 | 1.18 | 0.00 |  |
| +0.00 | 1.23 | 304.8 | 294.1 | 101.7 | 104.1 | -1.49 | 1.23 | 0.00 |  |
| +0.00 | 1.28 | 306.5 | 298.0 | 102.3 | 105.4 | -1.49 | 1.28 | 0.00 |  |
| +0.00 | 1.33 | 308.2 | 301.8 | 102.8 | 106.8 | -1.49 | 1.33 | 0.00 |  |
| +0.00 | 1.38 | 309.9 | 305.6 | 103.4 | 108.1 | -1.49 | 1.38 | 0.00 |  |
| +0.00 | 1.43 | 311.7 | 309.4 | 104.0 | 109.5 | -1.49 | 1.43 | 0.00 |  |
| +0.00 | 1.48 | 313.4 | 313.2 | 104.6 | 110.8 | -1.49 | 1.48 | 0.00 |  |
| +0.00 | 1.53 | 315.2 | 317.1 | 105.2 | 112.2 | -1.49 | 1.53 | 0.00 |  |
| +0.00 | 1.58 | 317.0 | 320.9 | 105.8 | 113.5 | -1.49 | 1.58 | 0.00 |  |
| +0.00 | 1.63 | 318.8 | 324.8 | 106.4 | 114.9 | -1.49 | 1.63 | 0.00 | **stress** |
| +0.00 | 1.68 | 320.6 | 328.6 | 107.0 | 116.3 | -1.49 | 1.68 | 0.00 | **stress** |

## fast_1p32V_m40C

VDD 1.32 V, -40 C, models mos_ff.

### Trim path

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 1.37 | 137.3 | 128.3 | 101.6 | 101.7 | -0.134 | 1.42 | 0.00 |  |
| +0.00 | 1.32 | 135.2 | 126.1 | 100.0 | 100.0 | -0.129 | 1.32 | 0.00 |  |
| +0.05 | 1.27 | 133.0 | 123.9 | 98.4 | 98.2 | -0.123 | 1.32 | 0.05 |  |
| +0.10 | 1.22 | 130.8 | 121.7 | 96.8 | 96.5 | -0.118 | 1.32 | 0.10 |  |
| +0.15 | 1.17 | 128.7 | 119.4 | 95.2 | 94.7 | -0.113 | 1.32 | 0.15 |  |
| +0.20 | 1.12 | 126.5 | 117.2 | 93.6 | 92.9 | -0.108 | 1.32 | 0.20 |  |
| +0.25 | 1.07 | 124.3 | 114.9 | 92.0 | 91.1 | -0.103 | 1.32 | 0.25 |  |
| +0.30 | 1.02 | 122.1 | 112.6 | 90.3 | 89.2 | -0.0977 | 1.32 | 0.30 |  |

### VPW alone, VNW at VDD

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| -0.35 | 1.32 | 146.2 | 129.9 | 108.1 | 103.0 | -0.17 | 1.67 | 0.00 | **stress** |
| -0.30 | 1.32 | 144.6 | 129.4 | 107.0 | 102.6 | -0.164 | 1.62 | 0.00 | **stress** |
| -0.25 | 1.32 | 143.1 | 128.8 | 105.9 | 102.1 | -0.158 | 1.57 | 0.00 |  |
| -0.20 | 1.32 | 141.5 | 128.3 | 104.7 | 101.7 | -0.152 | 1.52 | 0.00 |  |
| -0.15 | 1.32 | 140.0 | 127.7 | 103.6 | 101.3 | -0.146 | 1.47 | 0.00 |  |
| -0.10 | 1.32 | 138.4 | 127.2 | 102.4 | 100.9 | -0.14 | 1.42 | 0.00 |  |
| -0.05 | 1.32 | 136.8 | 126.7 | 101.2 | 100.4 | -0.134 | 1.37 | 0.00 |  |
| +0.00 | 1.32 | 135.2 | 126.1 | 100.0 | 100.0 | -0.129 | 1.32 | 0.00 |  |
| +0.05 | 1.32 | 133.5 | 125.6 | 98.8 | 99.6 | -0.123 | 1.32 | 0.05 |  |
| +0.10 | 1.32 | 131.8 | 125.1 | 97.5 | 99.2 | -0.118 | 1.32 | 0.10 |  |
| +0.15 | 1.32 | 130.1 | 124.5 | 96.3 | 98.7 | -0.113 | 1.32 | 0.15 |  |
| +0.20 | 1.32 | 128.4 | 124.0 | 95.0 | 98.3 | -0.108 | 1.32 | 0.20 |  |
| +0.25 | 1.32 | 126.6 | 123.5 | 93.7 | 97.9 | -0.103 | 1.32 | 0.25 |  |
| +0.30 | 1.32 | 124.9 | 123.0 | 92.4 | 97.5 | -0.0977 | 1.32 | 0.30 |  |
| +0.35 | 1.32 | 123.0 | 122.4 | 91.0 | 97.1 | -0.0923 | 1.32 | 0.35 | **forward bias** |
| +0.40 | 1.32 | 121.1 | 121.9 | 89.6 | 96.7 | -0.0845 | 1.32 | 0.40 | **forward bias** |

### VNW alone, VPW at 0 V

| VPW (V) | VNW (V) | rise (ps) | fall (ps) | rise, % of nominal | fall, % of nominal | VPW current (pA) | largest static voltage (V) | static forward bias (V) | beyond the limit of |
|---|---|---|---|---|---|---|---|---|---|
| +0.00 | 0.92 | 131.2 | 111.6 | 97.0 | 88.5 | -0.129 | 1.32 | 0.40 | **forward bias** |
| +0.00 | 0.97 | 131.6 | 113.6 | 97.4 | 90.1 | -0.129 | 1.32 | 0.35 | **forward bias** |
| +0.00 | 1.02 | 132.1 | 115.5 | 97.8 | 91.6 | -0.129 | 1.32 | 0.30 |  |
| +0.00 | 1.07 | 132.6 | 117.4 | 98.1 | 93.1 | -0.129 | 1.32 | 0.25 |  |
| +0.00 | 1.12 | 133.1 | 119.2 | 98.5 | 94.5 | -0.129 | 1.32 | 0.20 |  |
| +0.00 | 1.17 | 133.6 | 121.0 | 98.9 | 95.9 | -0.129 | 1.32 | 0.15 |  |
| +0.00 | 1.22 | 134.1 | 122.7 | 99.2 | 97.3 | -0.129 | 1.32 | 0.10 |  |
| +0.00 | 1.27 | 134.6 | 124.4 | 99.6 | 98.7 | -0.129 | 1.32 | 0.05 |  |
| +0.00 | 1.32 | 135.2 | 126.1 | 100.0 | 100.0 | -0.129 | 1.32 | 0.00 |  |
| +0.00 | 1.37 | 135.7 | 127.8 | 100.4 | 101.3 | -0.129 | 1.37 | 0.00 |  |
| +0.00 | 1.42 | 136.2 | 129.4 | 100.8 | 102.6 | -0.129 | 1.42 | 0.00 |  |
| +0.00 | 1.47 | 136.7 | 131.0 | 101.1 | 103.9 | -0.129 | 1.47 | 0.00 |  |
| +0.00 | 1.52 | 137.2 | 132.6 | 101.5 | 105.1 | -0.129 | 1.52 | 0.00 |  |
| +0.00 | 1.57 | 137.7 | 134.2 | 101.9 | 106.4 | -0.129 | 1.57 | 0.00 |  |
| +0.00 | 1.62 | 138.3 | 135.7 | 102.3 | 107.6 | -0.129 | 1.62 | 0.00 | **stress** |
| +0.00 | 1.67 | 138.8 | 137.3 | 102.7 | 108.8 | -0.129 | 1.67 | 0.00 | **stress** |

## Transient forward bias

The bias_stress bench (chirb/benches/bias_stress.py) switches every logic cell under the kit's slow, typical and fast models at 1.08, 1.20 and 1.32 V at every published bias point, as the sign-off runs it. The table gives the largest forward bias that any drain or source junction of the cell, its drivers or its loads reaches in transients (VPW above an NMOS node, a PMOS node above VNW), beside the static limit of 0.3 V. At speed-up the static forward bias is already 0.3 V, so the transient adds what an output overshoot or a floating node brings.

| cell | largest transient forward bias (V) | over the static limit by (V) | where |
|---|---|---|---|
| INV_X1 | 0.404 | 0.104 | node load_inv_x1_y (X1 drain) above vnw, X1 of INV_X1 in xload_inv_x1_y, load on INV_X1/Y, mos_ff at -40 C, VDD 1.20 V, speedup and high end of the trim path (VPW +0.30 V, VNW 0.90 V) |
| INV_X2 | 0.416 | 0.116 | node load_inv_x2_y (X1 drain) above vnw, X1 of INV_X1 in xload_inv_x2_y, load on INV_X2/Y, mos_ff at -40 C, VDD 1.20 V, speedup and high end of the trim path (VPW +0.30 V, VNW 0.90 V) |
| INV_X4 | 0.420 | 0.120 | node load_inv_x4_y (X1 drain) above vnw, X1 of INV_X1 in xload_inv_x4_y, load on INV_X4/Y, mos_tt at 25 C, VDD 1.32 V, speedup and high end of the trim path (VPW +0.30 V, VNW 1.02 V) |
| NAND2_X1 | 0.501 | 0.201 | node xnand2_x1.n1 (X2 drain) below vpw, X2 of NAND2_X1 in xnand2_x1, the cell under test, mos_ff at -40 C, VDD 1.32 V, speedup and high end of the trim path (VPW +0.30 V, VNW 1.02 V) |
| BUF_X2 | 0.409 | 0.109 | node load_buf_x2_y (X1 drain) above vnw, X1 of INV_X1 in xload_buf_x2_y, load on BUF_X2/Y, mos_ff at -40 C, VDD 1.20 V, speedup and high end of the trim path (VPW +0.30 V, VNW 0.90 V) |
| CLKBUF_X4 | 0.431 | 0.131 | node load_clkbuf_x4_y (X1 drain) above vnw, X1 of INV_X1 in xload_clkbuf_x4_y, load on CLKBUF_X4/Y, mos_ff at -40 C, VDD 1.32 V, speedup and high end of the trim path (VPW +0.30 V, VNW 1.02 V) |
| TIEHI | 0.300 | 0.000 | node vss (X0 source) below vpw, X0 of TIEHI in xtiehi, the cell under test, mos_ss at 125 C, VDD 1.08 V, speedup and high end of the trim path (VPW +0.30 V, VNW 0.78 V) |
| TIELO | 0.300 | 0.000 | node vss (X0 source) below vpw, X0 of TIELO in xtielo, the cell under test, mos_ss at 125 C, VDD 1.08 V, speedup and high end of the trim path (VPW +0.30 V, VNW 0.78 V) |
| DFFR_X1 | 0.399 | 0.099 | node load_dffr_x1_qn (X1 drain) above vnw, X1 of INV_X1 in xload_dffr_x1_qn, load on DFFR_X1/QN, mos_tt at 25 C, VDD 1.32 V, speedup and high end of the trim path (VPW +0.30 V, VNW 1.02 V) |
