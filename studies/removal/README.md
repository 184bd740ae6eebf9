# Removal of RESET_B on the redrawn DFFR_X1

The removal deck of chirb.sequential holds D high and RESET_B low, raises CLK at 0 ps and releases RESET_B at the given time after CLK's 50 % crossing. sweep.py runs that deck on the netlist of `signoff extract` for a span of release times and adds two measures to the ones that the characteriser judges: the lowest level of the master node m2 and of the slave node s1 over the run. The cleared levels are Q low and m2 and s1 high.

## typ_1p20V_25C_nominal, RESET_B slew 20 ps, CLK slew 250 ps

| release after CLK (ps) | Q highest (V) | m2 lowest (V) | s1 lowest (V) | m2 at the end (V) | s1 at the end (V) |
|---|---|---|---|---|---|
| -100 | 1.201 | 0.000 | 0.000 | 0.000 | 0.000 |
| -90 | 1.201 | 0.000 | 0.000 | 0.000 | 0.000 |
| -80 | 1.201 | 0.000 | 0.000 | 0.000 | 0.000 |
| -70 | 0.002 | 0.365 | 1.106 | 1.200 | 1.200 |
| -60 | 0.002 | 0.434 | 1.170 | 1.200 | 1.200 |
| -50 | 0.002 | 0.501 | 1.170 | 1.200 | 1.200 |
| -40 | 0.002 | 0.561 | 1.170 | 1.200 | 1.200 |
| -30 | 0.002 | 0.614 | 1.170 | 1.200 | 1.200 |
| -20 | 0.002 | 0.659 | 1.170 | 1.200 | 1.200 |
| -10 | 0.002 | 0.696 | 1.171 | 1.200 | 1.200 |
| 0 | 0.002 | 0.727 | 1.172 | 1.200 | 1.200 |
| 10 | 0.002 | 0.757 | 1.173 | 1.200 | 1.200 |
| 20 | 0.002 | 0.792 | 1.174 | 1.200 | 1.200 |
| 30 | 0.002 | 0.836 | 1.175 | 1.200 | 1.200 |
| 40 | 0.002 | 0.889 | 1.177 | 1.200 | 1.200 |
| 50 | 0.002 | 0.950 | 1.180 | 1.200 | 1.200 |
| 60 | 0.002 | 1.015 | 1.183 | 1.200 | 1.200 |
| 70 | 0.001 | 1.083 | 1.186 | 1.200 | 1.200 |
| 80 | 0.001 | 1.151 | 1.183 | 1.200 | 1.200 |
| 90 | 0.002 | 1.184 | 1.180 | 1.200 | 1.200 |
| 100 | 0.002 | 1.183 | 1.178 | 1.200 | 1.200 |

## slow_1p08V_125C_slowdown, RESET_B slew 20 ps, CLK slew 250 ps

| release after CLK (ps) | Q highest (V) | m2 lowest (V) | s1 lowest (V) | m2 at the end (V) | s1 at the end (V) |
|---|---|---|---|---|---|
| -150 | 1.080 | 0.000 | 0.000 | 0.000 | 0.000 |
| -140 | 1.080 | 0.000 | 0.000 | 0.000 | 0.000 |
| -130 | 0.002 | 0.302 | 1.024 | 1.080 | 1.080 |
| -120 | 0.002 | 0.341 | 1.045 | 1.080 | 1.080 |
| -110 | 0.002 | 0.382 | 1.045 | 1.080 | 1.080 |
| -100 | 0.002 | 0.423 | 1.045 | 1.080 | 1.080 |
| -90 | 0.002 | 0.463 | 1.045 | 1.080 | 1.080 |
| -80 | 0.002 | 0.500 | 1.045 | 1.080 | 1.080 |
| -70 | 0.002 | 0.534 | 1.045 | 1.080 | 1.080 |
| -60 | 0.002 | 0.564 | 1.045 | 1.080 | 1.080 |
| -50 | 0.002 | 0.590 | 1.046 | 1.080 | 1.080 |
| -40 | 0.002 | 0.613 | 1.046 | 1.080 | 1.080 |
| -30 | 0.002 | 0.632 | 1.046 | 1.080 | 1.080 |
| -20 | 0.002 | 0.648 | 1.047 | 1.080 | 1.080 |
| -10 | 0.002 | 0.663 | 1.047 | 1.080 | 1.080 |
| 0 | 0.002 | 0.680 | 1.048 | 1.080 | 1.080 |
| 10 | 0.002 | 0.698 | 1.048 | 1.080 | 1.080 |
| 20 | 0.002 | 0.719 | 1.049 | 1.080 | 1.080 |
| 30 | 0.002 | 0.744 | 1.050 | 1.080 | 1.080 |
| 40 | 0.002 | 0.773 | 1.051 | 1.080 | 1.080 |
| 50 | 0.002 | 0.806 | 1.052 | 1.080 | 1.080 |
| 60 | 0.002 | 0.842 | 1.054 | 1.080 | 1.080 |
| 70 | 0.002 | 0.880 | 1.056 | 1.080 | 1.080 |
| 80 | 0.002 | 0.920 | 1.058 | 1.080 | 1.080 |
| 90 | 0.002 | 0.961 | 1.061 | 1.080 | 1.080 |
| 100 | 0.002 | 1.001 | 1.064 | 1.080 | 1.080 |
| 110 | 0.002 | 1.042 | 1.062 | 1.080 | 1.080 |
| 120 | 0.002 | 1.063 | 1.059 | 1.080 | 1.080 |
| 130 | 0.002 | 1.061 | 1.056 | 1.080 | 1.080 |
| 140 | 0.002 | 1.060 | 1.054 | 1.080 | 1.080 |
| 150 | 0.003 | 1.059 | 1.054 | 1.080 | 1.080 |

## Reading

Q either stays within 3 mV of ground or is captured, and the change between the two lies within one 10 ps step (between 80 and 70 ps before CLK at typ, between 140 and 130 ps before at the slow corner). Every release that leaves Q cleared also leaves m2 and s1 at their cleared levels at the end. On the way m2 dips, deepest just after the edge and less the later the release, because m2's RESET_B pull-up lets go while the slow CLK edge has not yet closed the master's input gate. At typ the dip is more than 10 % of the supply (0.12 V) for every release up to 60 ps after CLK, which is where a limit on the latch nodes' excursion put the removal.

The characteriser's removal therefore holds Q within the glitch limit for the whole run and the latch nodes within it at the end (spec/characterisation.toml).

## Runs

`python studies/removal/sweep.py typ_1p20V_25C_nominal 0.02 0.25 -100 100 10` and `python studies/removal/sweep.py slow_1p08V_125C_slowdown 0.02 0.25 -150 150 10` from the project's root with the environment of .venv, under `taskset -c 0,1`, on commit 08d4884 with the removal definition of the next commit in the working tree (the deck itself is the same under both definitions), one ngspice run at a time.
