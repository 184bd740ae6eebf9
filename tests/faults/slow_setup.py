"""Writes tests/faults/slow_setup.patch from the committed slow-down Liberty files and simulations of DFFR_X1's
capture at them: .venv/bin/python tests/faults/slow_setup.py (after make extract)."""

import concurrent.futures
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from chirb import runs, search, sequential  # noqa: E402

CELL = "DFFR_X1"
# the table point at which the lowered entry is set: D slew index 1, CLK slew index 0
ROW, COLUMN = 1, 0
# how far below the setup at which the cell still captures the lowered entry lies, in ns, so that a run
# a little above the table value does not capture either
BELOW = 0.05
POINTS = {"slow_1p08V_125C_slowdown": "slow_1p08V_125C_nominal", "typ_1p20V_25C_slowdown": "typ_1p20V_25C_nominal"}


def setup_table(text):
    """(start, end) of the values of DFFR_X1's setup fall_constraint table in a Liberty text."""
    cell = text.index(f"cell ({CELL})")
    timing = text.index("timing_type : setup_rising;", cell)
    table = text.index("fall_constraint (constraint_3x3)", timing)
    start = text.index("values (", table)
    return start, text.index(");", start)


def entries(text):
    start, end = setup_table(text)
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([-+0-9.eE, ]+)"', text[start:end])]


def capture_edge(corner, stated, folder):
    """The setup below which DFFR_X1 no longer captures a falling D at the table point, by bisection."""
    config = runs.settings()
    flop = sequential.load(CELL, ROOT / "build" / "extracted")
    point = sequential.Point("setup", "fall", "D", config["constrained_slews_ns"][ROW], config["clock_slews_ns"][COLUMN])
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        passes = sequential.passes_function(flop, corner, config, point, folder, pool)
        return search.find_edge(passes, stated, config["bracket_ns"], config)


head, diffs = [], []
corners = {corner.name: corner for corner in runs.corners()}
for name, nominal in POINTS.items():
    path = f"lib/chirb_{name}.lib"
    text = (ROOT / path).read_text()
    own = entries(text)[ROW][COLUMN]
    edge = capture_edge(corners[name], own, ROOT / "build" / "faults" / name)
    lowered = round(edge - BELOW, 4)
    shift = own - lowered
    start, end = setup_table(text)

    def lower(match):
        return '"' + ", ".join(f"{float(value) - shift:.5g}" for value in match[1].split(", ")) + '"'

    broken = text[:start] + re.sub(r'"([-+0-9.eE, ]+)"', lower, text[start:end]) + text[end:]
    at_nominal = entries((ROOT / f"lib/chirb_{nominal}.lib").read_text())[ROW][COLUMN]
    head.append(f"{name}: {lowered * 1000:.1f} ps, where the cell's own setup is {own * 1000:.1f} ps "
                f"({at_nominal * 1000:.1f} ps at {nominal}) and it stops capturing below {edge * 1000:.1f} ps.")
    diffs.append("".join(difflib.unified_diff(text.splitlines(True), broken.splitlines(True), f"a/{path}", f"b/{path}")))

intro = ("Deliberate test bug: lowers every entry of DFFR_X1's setup table for a falling D (fall_constraint of\n"
         "setup_rising) in the two slow-down Liberty files only, by one amount per file, chosen so that at the\n"
         f"point D slew 0.25 ns, CLK slew 0.02 ns the lowered entry lies {BELOW * 1000:g} ps below the setup at which the cell\n"
         "still captures there. The nominal and speed-up files are untouched. At that point:\n")
(ROOT / "tests" / "faults" / "slow_setup.patch").write_text(
    intro + "".join(f"  {line}\n" for line in head) + "Written by tests/faults/slow_setup.py.\n\n" + "".join(diffs))
