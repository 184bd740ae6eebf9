# bias_stress on MUX2_X1

study.py runs the sign-off's bias_stress bench (chirb/benches/bias_stress.py) on one cell alone, with the bench's own stimulus, drivers, loads and bias points, and reports each supply on its own. Every row is the worst over the kit's slow (125 C), typical (25 C) and fast (-40 C) models and over every published bias point and both ends of the trim path at that supply. The specification bounds the terminal voltage at 1.6 V.

## Clocked inverters

flexcell's mux2 drives the output inverter's input from two clocked inverters, one for each data input. Its extracted netlist (the drawing of commit 7ce5fab) gives:

| VDD (V) | largest terminal voltage (V) | where | largest forward bias (V) | where |
|---|---|---|---|---|
| 1.08 | 1.359 | pass NMOS of A1, n2 to qn, ff, slow-down | 0.582 | n2 below VPW, tt, speed-up |
| 1.20 | 1.496 | pass NMOS of A1, n2 to qn, ff, slow-down | 0.588 | n2 below VPW, tt, speed-up |
| 1.32 | 1.636 | pass NMOS of A1, n2 to qn, ff, slow-down | 0.605 | n2 below VPW, ff, speed-up |

n2 lies between A1's NMOS and the NMOS that S opens. When A1 falls while S is low, n2 is left floating and gate coupling takes it about 0.3 V below ground, while qn stays at VDD because A0 is low. At 1.32 V the three other stack nodes gave 1.592 to 1.619 V on their pass devices. Extra capacitance on every stack node does not hold the row: with 0.5 fF from each NMOS stack node to VSS and from each PMOS stack node to VDD added to that netlist, 1.612 V remained at 1.32 V (tt, slow-down), because nothing in the cell moves the other way when a data input falls. NAND2_X1's mend, a plate to the output, has no edge to work with here.

## Inverters and transmission gates

The drawing that the library carries joins each input's NMOS and PMOS stack nodes. Each clocked inverter then becomes an inverter (a0n, a1n) and a transmission gate onto xn, and no node of the cell can float. Its extracted netlist (commit bf93347) gives:

| VDD (V) | largest terminal voltage (V) | where | largest forward bias (V) | where |
|---|---|---|---|---|
| 1.08 | 1.304 | xn to VPW, tt, slow-down | 0.450 | xn below VPW, tt, speed-up |
| 1.20 | 1.425 | xn to VNW, tt, slow-down | 0.442 | xn above VNW, ss, speed-up |
| 1.32 | 1.539 | xn to VPW, ss, slow-down | 0.434 | xn below VPW, ss, speed-up |

The largest figure is now the rail-to-well voltage of slow-down plus the overshoot of xn, which the transmission gates leave undamped.

## Run

Commit bf93347, under `taskset -c 6,7`, after `make extract`:

    python studies/mux_stress/study.py
    python studies/mux_stress/study.py --netlist NETLIST

where NETLIST is the subcircuit of MUX2_X1 that `signoff extract` wrote at commit 7ce5fab, as it stands and with the four capacitors (Cx0 n0 VSS 0.5f, Cx1 n2 VSS 0.5f, Cx2 n1 VDD 0.5f, Cx3 n3 VDD 0.5f) added before its .ends. Each run took about 30 s on the two cores.
