"""Sweep of RESET_B's release around CLK on DFFR_X1's extracted netlist: Q's highest level, the latch nodes'
lowest levels and their levels at the end of the removal deck that chirb.sequential builds.

    python studies/removal/sweep.py CORNER RESET_B_SLEW_NS CLK_SLEW_NS FIRST_PS LAST_PS STEP_PS

from the project's root, after make extract; each release runs in a folder of its own under build/studies.
"""

import sys
import tomllib
from pathlib import Path

from chirb import runs, sequential
from chirb.sequential import Point

ROOT = Path(__file__).resolve().parents[2]


def main(corner_name, slew, clock_slew, first, last, step):
    cell = runs.load_cell("DFFR_X1", ROOT / "build" / "extracted")
    options = tomllib.loads((ROOT / "cells" / "DFFR_X1" / "cell.toml").read_text())
    flop = sequential.flipflop(cell, options, "removal study")
    config = runs.settings()
    corner = next(c for c in runs.corners() if c.name == corner_name)
    point = Point("removal", "rise", "RESET_B", slew, clock_slew)
    print("| release after CLK (ps) | Q highest (V) | m2 lowest (V) | s1 lowest (V) | m2 at the end (V) | s1 at the end (V) |")
    print("|---|---|---|---|---|---|")
    for ps in range(first, last + 1, step):
        text, names = sequential.candidate_deck(flop, corner, config, point, ps / 1000)
        stop = text.split(f"output_max max v({flop.output.lower()}_0) from=0 to=")[1].split("n")[0]
        extra = [f"meas tran master_min min v(x0.{flop.master}) from=0 to={stop}n",
                 f"meas tran slave_min min v(x0.{flop.slave}) from=0 to={stop}n"]
        text = text.replace(".endc", "\n".join(extra) + "\n.endc")
        folder = ROOT / "build" / "studies" / "removal" / f"{corner_name}_{slew:g}_{clock_slew:g}_{ps}"
        values = runs.simulate(folder, text, names + ["master_min", "slave_min"])
        print(f"| {ps} | {values['output_max']:.3f} | {values['master_min']:.3f} | {values['slave_min']:.3f} "
              f"| {values['master_end']:.3f} | {values['slave_end']:.3f} |", flush=True)


if __name__ == "__main__":
    name, slew, clock_slew, *span = sys.argv[1:]
    main(name, float(slew), float(clock_slew), *(int(value) for value in span))
