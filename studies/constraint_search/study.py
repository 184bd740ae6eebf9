"""DFFR_X1's constraint tables by bisection, as the characteriser first searched them, against the stepped
searches, at every table point of the chosen corner and bias points, with the runs of each point.

python studies/constraint_search/study.py [--corner NAME ...] [--workers N] [--out DIR]
python studies/constraint_search/study.py --decks DIR/results.json [--corner NAME ...] [--workers N]

The second form runs the candidate deck at each found edge and one resolution below it with the time before
the first edge and after the last one cut, and reports the time of a run and every judgement that changes.
"""

import argparse
import collections
import concurrent.futures
import json
import random
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from chirb import runs, sequential  # noqa: E402

CELL = "DFFR_X1"
# the time before the first edge (lead_ns) and the hold after the last one (hold_ns) of each deck length tried
LENGTHS = {"production": {}, "tail 0.5 ns": {"hold_ns": 0.48}, "tail 0.3 ns": {"hold_ns": 0.28},
           "lead 0.01 ns": {"lead_ns": 0.01}}


def counted(simulate, counts, lock):
    """simulate() that counts the runs of each folder; every table point has a folder of its own."""

    def run(folder, deck, names, optional=()):
        with lock:
            counts[str(folder)] += 1
        return simulate(folder, deck, names, optional)

    return run


def table_keys(flop):
    return [(kind, flop.data if kind in ("setup", "hold") else flop.clear, edge) for kind, edge in sequential.CONSTRAINTS]


def width_keys(flop, config):
    return {(flop.clock, "high"): config["clock_slews_ns"], (flop.clock, "low"): config["clock_slews_ns"],
            (flop.clear, "low"): config["constrained_slews_ns"]}


def searches(flop, corner, config, references, out, pool, chains):
    """{(method, kind, pin, edge): future}; the widths are bisected by both methods, so they run once."""
    jobs = {}
    for method in ("bisection", "step"):
        for kind, pin, edge in table_keys(flop):
            jobs[method, kind, pin, edge] = chains.submit(
                sequential.search_table, flop, corner, config, kind, edge, pin, config["constrained_slews_ns"],
                config["clock_slews_ns"], references, out / method, pool, method == "bisection")
    for (pin, edge), slews in width_keys(flop, config).items():
        jobs["both", "width", pin, edge] = chains.submit(sequential.search_widths, flop, corner, config, pin, edge,
                                                         slews, out / "both", pool)
    return jobs


def folder_of(out, key, i, j):
    method, kind, pin, edge = key
    if kind == "width":
        return Path(out) / method / f"{CELL}_width_{pin}_{edge}_s{i}"
    return Path(out) / method / f"{CELL}_{kind}_{pin}_{edge}_s{i}_c{j}"


def points(kind, found):
    """[(i, j, ns)] of one table or width list."""
    if kind == "width":
        return [(i, 0, value) for i, value in enumerate(found)]
    return [(i, j, value) for i, row in enumerate(found) for j, value in enumerate(row)]


def compare(args, config, flop):
    chosen = [c for c in runs.corners() if not args.corner or c.name in args.corner]
    counts, lock = collections.Counter(), threading.Lock()
    sequential.simulate = counted(sequential.simulate, counts, lock)
    results, failures = {}, []
    began = time.time()
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool, \
            concurrent.futures.ThreadPoolExecutor(2 * len(sequential.CONSTRAINTS) + 3) as chains:
        for corner in chosen:
            folder = Path(args.out) / corner.name
            references = sequential.references(flop, corner, config, folder / "references")
            for key, job in searches(flop, corner, config, references, folder, pool, chains).items():
                method, kind, pin, edge = key
                try:
                    found = job.result()
                except runs.CharacteriseError as error:
                    # a search that fails is reported as such, not left out
                    failures.append(f"{corner.name} {' '.join(key)}: {error}")
                    print(failures[-1], flush=True)
                    continue
                for i, j, value in points(kind, found):
                    count = counts[str(folder_of(folder, key, i, j))]
                    for name in (("bisection", "step") if method == "both" else (method,)):
                        table = results.setdefault(corner.name, {}).setdefault(f"{kind}/{pin}/{edge}", {})
                        table.setdefault(f"{i},{j}", {})[name] = (value, count)
            print(f"{corner.name} done at {time.time() - began:.0f} s", flush=True)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "results.json").write_text(json.dumps({"results": results, "failures": failures}, indent=1))
    summary(results)
    print(f"{len(failures)} searches failed; {time.time() - began:.0f} s on {args.workers} workers")
    return 1 if failures else 0


def summary(results):
    worst, where = 0.0, ""
    tally = {method: collections.defaultdict(list) for method in ("bisection", "step")}
    for corner, tables in results.items():
        for table, found in tables.items():
            kind = table.split("/")[0]
            for point, by_method in found.items():
                for method, (value, count) in by_method.items():
                    tally[method][kind].append(count)
                if len(by_method) == 2:
                    gap = abs(by_method["step"][0] - by_method["bisection"][0])
                    if gap >= worst:
                        worst, where = gap, f"{corner} {table} ({point})"
    print(f"largest difference {worst * 1000:.3f} ps at {where}")
    for method, kinds in tally.items():
        every = [count for found in kinds.values() for count in found]
        constraints = [count for kind, found in kinds.items() if kind != "width" for count in found]
        print(f"{method}: {sum(every)} runs, {sum(every) / len(every):.2f} a point, "
              f"constraints {sum(constraints) / len(constraints):.2f} a point, most {max(every)}")
        for kind, found in sorted(kinds.items()):
            print(f"  {kind}: {sum(found) / len(found):.2f} a point, most {max(found)}, {len(found)} points")


def decks(args, config, flop):
    """Each deck length's time a run and the judgements that differ from the production deck's."""
    found = json.loads(Path(args.decks).read_text())["results"]
    corners = {c.name: c for c in runs.corners()}
    cases = []
    for name, tables in found.items():
        if args.corner and name not in args.corner:
            continue
        corner = corners[name]
        references = sequential.references(flop, corner, config, Path(args.out) / "decks" / name / "references")
        for table, by_point in tables.items():
            kind, pin, edge = table.split("/")
            for point, by_method in by_point.items():
                i, j = map(int, point.split(","))
                value = by_method["step"][0] - sequential.margin_of(config, kind)
                if kind == "width":
                    slew = width_keys(flop, config)[pin, edge][i]
                    target = sequential.Point(kind, edge, pin, slew, slew)
                else:
                    target = sequential.Point(kind, edge, pin, config["constrained_slews_ns"][i], config["clock_slews_ns"][j])
                reference = None
                if kind in sequential.PUSHED:
                    reference = references[j, "rise" if sequential.expected_output(flop, target) else "fall"]
                for label, shift in (("edge", 0.0), ("below", -config["resolution_ns"])):
                    for length in LENGTHS:
                        cases.append((length, corner, target, value + shift, reference, f"{name}_{table}_{point}_{label}"))
    # interleaved, so that a change in the machine's load falls on every length alike
    random.Random(1).shuffle(cases)

    def run(case):
        length, corner, target, value, reference, label = case
        settings = config | LENGTHS[length]
        text, names = sequential.candidate_deck(flop, corner, settings, target, value, reference)
        began = time.time()
        values = runs.simulate(Path(args.out) / "decks" / length.replace(" ", "_") / label.replace("/", "_"),
                               text, names, ("delay",))
        return length, label, sequential.judge(flop, settings, target, values, corner.vdd), time.time() - began

    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        done = list(pool.map(run, cases))
    judged = {(length, label): passed for length, label, passed, _ in done}
    for length in LENGTHS:
        seconds = [spent for found, _, _, spent in done if found == length]
        changed = sorted(label for (found, label), passed in judged.items()
                         if found == length and passed != judged["production", label])
        print(f"{length}: {sum(seconds) / len(seconds):.3f} s a run over {len(seconds)} runs, "
              f"{len(changed)} judgements changed{': ' + ', '.join(changed) if changed else ''}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--decks", help="a results.json of an earlier run")
    parser.add_argument("--out", default=str(ROOT / "build" / "studies" / "constraint_search"))
    args = parser.parse_args(argv)
    config = runs.settings()
    flop = sequential.load(CELL, ROOT / "build" / "extracted")
    return decks(args, config, flop) if args.decks else compare(args, config, flop)


if __name__ == "__main__":
    sys.exit(main())
