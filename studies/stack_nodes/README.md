# Stack nodes of NOR2_X1 and AOI21_X1

study.py draws each variant below in a copy of the committed tree, extracts it with `signoff extract`, runs the bias_stress bench's measurement on it over every process, supply and bias point of the bench, and characterises it at typ_1p20V_25C_nominal. The variants other than the drawn cells are the patches in this folder.

| patch | variant |
|---|---|
| nor2_bare.patch | NOR2_X1 with n1 as uncontacted diffusion and no Metal1 on it |
| aoi21_plates.patch | AOI21_X1 with its Metal1 on n0 and n1, and A1's NMOS as wide as A2's (0.57 um) |
| aoi21_bare.patch | AOI21_X1 with A1's NMOS at 0.57 um, n1 uncontacted, no Metal1 beside the output on n0 or n1, and the output's NMOS column only as long as its contact needs |

Run on commit c766c8b under `taskset -c 4,5 .venv/bin/python studies/stack_nodes/study.py`, 271 s.

## Largest terminal voltage

Every figure is the largest over the bench's points, and each lies at VDD = 1.32 V and the slow-down end of the trim path (VPW -0.05 V, VNW 1.37 V). The forward bias is the largest transient forward bias of a drain or source junction, at speed-up.

| cell | variant | largest terminal voltage (V) | process | between | forward bias (V) |
|---|---|---|---|---|---|
| NOR2_X1 | as drawn | 1.5625 | ff, -40 C | Y and n1, across B's PMOS | 0.5028 |
| NOR2_X1 | without the mend | 1.6500 | ff, -40 C | Y and n1, across B's PMOS | 0.5503 |
| AOI21_X1 | as drawn | 1.5883 | tt, 25 C | Y and VNW, B's PMOS | 0.6276 |
| AOI21_X1 | plates, A1's NMOS 0.57 um | 1.6020 | tt, 25 C | Y and VNW, B's PMOS | 0.6231 |
| AOI21_X1 | without the mend | 1.6466 | ff, -40 C | Y and n1, across A1's NMOS | 0.6366 |

## Pin capacitance and delay

Figures at the middle of the tables (input slew 0.25 ns, load 0.025 pF) of typ_1p20V_25C_nominal.

| cell | variant | pin | capacitance (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) |
|---|---|---|---|---|---|---|---|
| NOR2_X1 | as drawn | A | 2.592 | 250.2 | 202.1 | 225.4 | 130.3 |
| NOR2_X1 | as drawn | B | 2.945 | 256.7 | 198.5 | 227.8 | 127.5 |
| NOR2_X1 | without the mend | A | 2.590 | 249.4 | 201.7 | 225.1 | 130.1 |
| NOR2_X1 | without the mend | B | 2.905 | 256.1 | 198.0 | 227.4 | 127.0 |
| AOI21_X1 | as drawn | A1 | 2.361 | 285.9 | 294.2 | 254.6 | 242.1 |
| AOI21_X1 | as drawn | A2 | 2.395 | 292.4 | 284.9 | 260.0 | 242.0 |
| AOI21_X1 | as drawn | B | 2.980 | 283.7 | 199.3 | 262.1 | 132.6 |
| AOI21_X1 | plates, A1's NMOS 0.57 um | A1 | 2.567 | 287.2 | 268.7 | 255.4 | 214.9 |
| AOI21_X1 | plates, A1's NMOS 0.57 um | A2 | 2.397 | 294.1 | 268.1 | 261.6 | 213.2 |
| AOI21_X1 | plates, A1's NMOS 0.57 um | B | 2.984 | 285.3 | 199.6 | 263.6 | 133.5 |
| AOI21_X1 | without the mend | A1 | 2.544 | 284.3 | 266.8 | 251.9 | 212.7 |
| AOI21_X1 | without the mend | A2 | 2.393 | 290.3 | 264.3 | 257.6 | 211.2 |
| AOI21_X1 | without the mend | B | 2.982 | 281.5 | 198.3 | 259.9 | 131.2 |

With the plates alone AOI21_X1 stays 2 mV over the specification's 1.6 V. Its largest figure is then the output's undershoot below ground when all three inputs fall together, which the narrower A1 NMOS reduces.
