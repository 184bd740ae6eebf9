"""Liberty of every corner and bias point from the logic-cell and flip-flop characterisers.

python -m chirb.characterise [--corner NAME ...] [--cells CELL ...] [--workers N]
"""

import argparse
import os
import sys
import time
from pathlib import Path

from . import lef, liberty, logic, runs, sequential
from .runs import FLIPFLOPS, LOGIC_CELLS, PHYSICAL_CELLS, ROOT, CharacteriseError


def characterise(corner, names, netlists, out, workers, config):
    """Every run of every cell goes to one pool first, so that no worker waits on another cell."""
    folder = Path(out) / corner.name
    started = {}
    with runs.pool(workers) as pool:
        # flip-flops first: their searches are the longest chains of runs
        for name in sorted(names, key=lambda name: name not in FLIPFLOPS):
            if name in FLIPFLOPS:
                started[name] = sequential.start(sequential.load(name, netlists), corner, config, folder, pool)
            else:
                started[name] = logic.start(runs.load_cell(name, netlists), corner, config, folder, pool)
        return {name: (sequential if name in FLIPFLOPS else logic).collect(started[name], corner, config)
                for name in names}


def physical_cell(name):
    ports = tuple(lef.ports_of(ROOT / "cells" / name / f"{name}.cdl", name))
    width, height = runs.lef_size(name)
    return name, ports, round(width * height, 6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chirb.characterise")
    parser.add_argument("--corner", action="append", help="corner names (default: all of the locked limits)")
    parser.add_argument("--cells", nargs="*", default=LOGIC_CELLS + FLIPFLOPS)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "lib" / "runs"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    config = runs.settings()
    chosen = [corner for corner in runs.corners() if not args.corner or corner.name in args.corner]
    if args.corner and len(chosen) != len(args.corner):
        print(f"chirb.characterise: unknown corner among {args.corner}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        began = time.time()
        try:
            results = characterise(corner, args.cells, Path(args.netlists).resolve(), args.runs, args.workers, config)
        except (CharacteriseError, lef.LefError) as error:
            print(f"chirb.characterise: {error}", file=sys.stderr)
            return 1
        physical = [physical_cell(name) for name in PHYSICAL_CELLS]
        path = Path(args.out) / f"chirb_{corner.name}.lib"
        path.write_text(liberty.library(corner, config, results, physical))
        print(f"wrote {path} in {time.time() - began:.0f} s on {args.workers} workers", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
