"""The sign-off's bias_stress bench on one cell alone, each supply on its own, on the netlists of signoff extract:

    python studies/mux_stress/study.py [CELL] [--netlist FILE]

from the project's root, after make extract. --netlist takes another extraction of the cell, such as one of an
earlier drawing. Each supply runs in a folder of its own under build/studies/mux_stress.
"""

import argparse
from pathlib import Path

from chirb import runs
from chirb.benches import bias_stress

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/mux_stress/study.py")
    parser.add_argument("cell", nargs="?", default="MUX2_X1")
    parser.add_argument("--netlist")
    args = parser.parse_args(argv)
    extracted = ROOT / "build" / "extracted"
    out = ROOT / "build" / "studies" / "mux_stress" / args.cell
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "cells.spice"
    own = Path(args.netlist) if args.netlist else extracted / f"{args.cell}.spice"
    netlist.write_text((extracted / "INV_X1.spice").read_text() + "\n" + own.read_text())
    corners = runs.corners()
    header = runs.header(next(corner for corner in corners if corner.name == "typ_1p20V_25C_nominal"))
    print("| VDD (V) | largest terminal voltage (V) | where | largest forward bias (V) | where |")
    print("|---|---|---|---|---|")
    for vdd in bias_stress.SUPPLIES:
        points = [point for point in bias_stress.bias_points(corners) if point.vdd == vdd]
        result = bias_stress.measure(header, netlist, [args.cell], points, out / f"{vdd:.2f}".replace(".", "p"))[args.cell]
        print(f"| {vdd:.2f} | {result.terminal.volts:.4f} | {result.terminal.describe()} | {result.forward.volts:.4f} "
              f"| {result.forward.describe_junction()} |", flush=True)


if __name__ == "__main__":
    main()
