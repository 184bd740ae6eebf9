"""Stack-node mends of NOR2_X1 and AOI21_X1 against the same cells without them.

Each variant is drawn, extracted and simulated in its own copy of the committed tree under
build/studies/stack_nodes, so the project's own build folder is left alone.

    taskset -c 4,5 .venv/bin/python studies/stack_nodes/study.py
"""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
OUT = ROOT / "build" / "studies" / "stack_nodes"
PYTHON = ROOT / ".venv" / "bin" / "python"
CORNER = "typ_1p20V_25C_nominal"
VARIANTS = [("NOR2_X1", "as drawn", None), ("NOR2_X1", "without the mend", "nor2_bare.patch"),
            ("AOI21_X1", "as drawn", None), ("AOI21_X1", "plates, A1's NMOS 0.57 um", "aoi21_plates.patch"),
            ("AOI21_X1", "without the mend", "aoi21_bare.patch")]
PINS = {"NOR2_X1": ["A", "B"], "AOI21_X1": ["A1", "A2", "B"]}

MEASURE = """
import json, sys
from pathlib import Path
from chirb import liberty, runs
from chirb.benches import bias_stress as stress
cell, out = sys.argv[1], Path(sys.argv[2])
header = Path("tests/cases/bias_stress_header.spice").read_text()
netlists = [Path("build/extracted") / f"{name}.spice" for name in ("INV_X1", cell)]
joined = out / "cells.spice"
joined.write_text("".join(path.read_text() + "\\n" for path in netlists))
points = stress.bias_points(runs.corners())
found = {}
for label, chosen in (("all", points), ("1.32", [p for p in points if p.vdd == 1.32])):
    result = stress.measure(header, joined, [cell], chosen, out / f"stress_{label}")[cell]
    found[label] = {"terminal": result.terminal.volts, "where": result.terminal.describe(),
                    "forward": result.forward.volts, "forward_where": result.forward.describe_junction()}
library = liberty.read(out / "lib" / f"chirb_{sys.argv[3]}.lib")
capacitance = liberty.pin_capacitances(library, sys.argv[3])
found["pins"] = {pin: {"cap_ff": capacitance[(cell, pin)]["capacitance"] * 1e3,
                       **{kind: liberty.timing_table(library, cell, "Y", pin, kind)[2][2][2] * 1e3
                          for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
                 for pin in sys.argv[4:]}
print(json.dumps(found))
"""


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"{' '.join(map(str, command))} failed in {folder}:\n{done.stdout}{done.stderr}")
    return done.stdout


def variant(cell, name, patch, index):
    tree = OUT / f"{index}_{cell}"
    subprocess.run(["rm", "-rf", str(tree)], check=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", "HEAD"], capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    if patch:
        run(["patch", "-p1", "-s", "-i", str(HERE / patch)], tree)
    run([PYTHON, "-m", "chirb.build", "cells", "INV_X1", cell], tree)
    run(["signoff", "extract", "signoff/chirb.toml", "INV_X1", cell], tree)
    run([PYTHON, "-m", "chirb.characterise", "--cells", cell, "--corner", CORNER, "--out", str(tree / "lib"),
         "--runs", str(tree / "runs"), "--workers", "2"], tree)
    return json.loads(run([PYTHON, "-c", MEASURE, cell, str(tree), CORNER, *PINS[cell]], tree).splitlines()[-1])


def main():
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    print(f"commit {commit}, cores {sorted(os.sched_getaffinity(0))}")
    print("| cell | variant | largest terminal voltage (V) | at 1.32 V (V) | forward bias (V) | where |")
    print("|---|---|---|---|---|---|")
    figures = {}
    for index, (cell, name, patch) in enumerate(VARIANTS):
        found = figures[cell, name] = variant(cell, name, patch, index)
        print(f"| {cell} | {name} | {found['all']['terminal']:.4f} | {found['1.32']['terminal']:.4f} | "
              f"{found['all']['forward']:.4f} | {found['all']['where']} |")
    print()
    print(f"| cell | variant | pin | capacitance (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | "
          f"fall_transition (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    for (cell, name), found in figures.items():
        for pin, row in found["pins"].items():
            print(f"| {cell} | {name} | {pin} | {row['cap_ff']:.3f} | {row['cell_rise']:.1f} | {row['cell_fall']:.1f} | "
                  f"{row['rise_transition']:.1f} | {row['fall_transition']:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
