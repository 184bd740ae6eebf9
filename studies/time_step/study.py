"""Time step and tolerances of the characteriser against the fine reference, over every logic cell and input slew.

python studies/time_step/study.py [--corner NAME ...] [--workers N] [--out build/studies/time_step]

Each setting is a name followed by step_per_ramp, step_min_ns, step_max_ns, reltol, trtol and chgtol.
"""

import argparse
import concurrent.futures
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from chirb import logic, runs  # noqa: E402

# the production settings of spec/characterisation.toml, and one step coarser in each of three directions
CANDIDATES = {
    "production": None,
    "cap_doubled": (0.5, 0.1, 2.0, 1e-5, 1, 1e-17),
    "reltol_times_three": (0.25, 0.05, 1.0, 3e-5, 1, 1e-17),
    "chgtol_times_ten": (0.25, 0.05, 1.0, 1e-5, 1, 1e-16),
}


def measured(cell, corner, arc, side, slew, config, folder, lightest=False):
    loads = [load * cell.drive for load in config["loads_pf"][:1 if lightest else None]]
    began = time.time()
    try:
        values, windows = logic.timing_run(cell, corner, arc, side, slew, loads, config, folder)
        figures = logic.run_figures(values, windows, corner, arc, loads, folder)
    except runs.CharacteriseError as error:
        # a setting that breaks a run is reported as such, not left out
        print(f"failed: {error}", file=sys.stderr)
        figures = None
    return figures, time.time() - began


def compare(fine, other):
    """The worst share of the allowance of the delays and slews, and of the energies."""
    if other is None:
        return float("inf"), float("inf")
    found = logic.accuracy(fine, other)
    return (max(share for kind, share, _ in found if kind != "energy"),
            max(share for kind, share, _ in found if kind == "energy"))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "studies" / "time_step"))
    parser.add_argument("--setting", action="append", default=[], help="NAME,PER_RAMP,MIN,MAX,RELTOL,TRTOL,CHGTOL")
    parser.add_argument("--lightest", action="store_true", help="decks with the lightest load alone")
    args = parser.parse_args(argv)
    candidates = dict(CANDIDATES)
    if args.setting:
        candidates = {name: tuple(float(x) for x in numbers) for name, *numbers in (text.split(",") for text in args.setting)}
    fine, production = runs.settings(fine=True), runs.settings()
    corners = [c for c in runs.corners() if not args.corner or c.name in args.corner]
    netlists = ROOT / "build" / "extracted"
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        for corner in corners:
            for name in runs.LOGIC_CELLS:
                cell = runs.load_cell(name, netlists)
                for arc in logic.arcs(cell):
                    for n, side in enumerate(arc.sides):
                        for s, slew in enumerate(fine["slews_ns"]):
                            point = (corner.name, name, arc.label(), n, s)
                            settings = {"fine": fine} | {
                                label: production if values is None else fine | dict(zip(runs.STEP_KEYS, values))
                                for label, values in candidates.items()}
                            for label, config in settings.items():
                                folder = Path(args.out) / corner.name / f"{name}_{arc.label()}_side{n}_slew{s}_{label}"
                                jobs[point, label] = pool.submit(measured, cell, corner, arc, side, slew, config, folder, args.lightest)
        results = {key: future.result() for key, future in jobs.items()}
    points = sorted({point for point, _ in results})
    summary = {}
    for label in candidates:
        row = {"timing": (0.0, None), "energy": (0.0, None), "seconds": 0.0, "fine_seconds": 0.0}
        for point in points:
            for kind, share in zip(("timing", "energy"), compare(results[point, "fine"][0], results[point, label][0])):
                if share >= row[kind][0]:
                    row[kind] = (share, point)
            row["seconds"] += results[point, label][1]
            row["fine_seconds"] += results[point, "fine"][1]
        summary[label] = row
    print("worst share of the allowance (1 % or 1 ps for delays and slews, 1 % of the pin's rise plus fall energy),")
    print(f"and the wall seconds of all runs of a setting, with {args.workers} runs sharing the cores")
    print(f"{'setting':20} {'timing':>7} {'energy':>7} {'run s':>7} {'fine s':>7}  worst timing at; worst energy at")
    for label, row in summary.items():
        print(f"{label:20} {row['timing'][0]:7.3f} {row['energy'][0]:7.3f} {row['seconds']:7.1f} {row['fine_seconds']:7.1f}  "
              f"{row['timing'][1]}; {row['energy'][1]}")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "summary.json").write_text(json.dumps(summary, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
