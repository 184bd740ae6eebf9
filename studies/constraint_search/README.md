# Constraint searches of the flip-flop

DFFR_X1's six constraint tables (setup and hold of D for both edges, recovery and removal of RESET_B) were searched at every table point of all six corner and bias points twice: by the bisection that the characteriser used before, on the pass or fail judgement within bracket_ns of the neighbours' estimate, and by the stepped search on the measured margin that replaced it. Both ran on the extracted netlist with the production step and tolerances, and each point had a run folder of its own, whose runs were counted. The three pulse-width lists are bisected by both characterisers, so they were run once and counted for both. Each result is the passing end of a bracket no wider than the resolution of 2 ps.

| table points | bisection, runs a point | stepped search, runs a point |
|---|---|---|
| first point of a table (36) | 13.00 | 6.64 |
| first row, other columns (72) | 10.22 | 5.08 |
| first column, other rows (72) | 10.39 | 6.90 |
| the other four of each table (144) | 8.62 | 4.42 |
| every constraint point (324) | 9.85 | 5.37 |
| pulse widths (54), bisected by both | 11.89 | 11.89 |
| all 378 points | 10.15 (3835 runs) | 6.30 (2381 runs) |

By kind, a setup point took 9.89 runs by bisection and 5.40 stepped, hold 10.15 and 6.21, recovery 9.91 and 4.96, and removal 9.15 and 4.02. The most runs of one constraint point fell from 15 to 11.

The two searches differ by at most 1.958 ps, at typ nominal, setup of a rising D at a D slew of 1.5 ns and a CLK slew of 0.02 ns, within the 2 ps resolution. The median difference over the 324 constraint points is 0.51 ps, and 17 points differ by more than 1.5 ps. No search of either kind failed.

The first column costs the most after the first point, because its estimate is the point above it, which lay up to 682 ps from the edge (hold of a rising D at the slowest D slew). The first row's estimate, moved by the change of the reference CLK to Q delay, lay a median 24 ps (at most 193 ps) from the edge, against 117 ps (393 ps) for the point before it unmoved. Inside a table the neighbours' estimate lay a median 14 ps from the edge.

## Deck length

The candidate deck at each stepped edge and one resolution below it was also run with less time around its edges, at typ nominal and at the slow corner's slow-down point, 252 runs for each length, interleaved. The production deck starts its first ramp 0.05 ns into the run (lead_ns) and reads the output 1.02 ns after the last ramp has ended (hold_ns plus hold_ns_per_pf at the constraint load).

| deck | time a run | judgements that differ from the production deck's |
|---|---|---|
| production | 0.913 s | none |
| output read 0.5 ns after the last ramp | 0.900 s | 5, each a pulse width at its edge |
| output read 0.3 ns after the last ramp | 0.868 s | 14: pulse widths, and setup, hold and recovery at the first point of the slow-down tables |
| first ramp 0.01 ns into the run | 0.914 s | none |

A shorter tail saves at most 5 % of a run, and its output has not yet come within 0.2 % of its rail when it is read, so a passing pulse width fails. Less time before the first edge saves nothing, since a run spends about a third of its time starting ngspice and most of the rest on its clock edge. The production lengths are kept.

## Run

Commit a21004a, on 8 cores with four runs at a time under `taskset -c 4-7`, other helpers' runs on cores 0 to 3:

    python studies/constraint_search/study.py --workers 4

It took 1217 s for both searches at the six points. The deck lengths were run on commit f4d969b with two runs at a time under `taskset -c 6,7`, a characterisation on cores 4,5:

    python studies/constraint_search/study.py --decks build/studies/constraint_search/results.json \
        --corner typ_1p20V_25C_nominal --corner slow_1p08V_125C_slowdown --workers 2
