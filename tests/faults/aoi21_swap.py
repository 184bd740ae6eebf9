"""Writes tests/faults/aoi21_swap.patch from the committed layout source of AOI21_X1: python3 tests/faults/aoi21_swap.py"""

import difflib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCE = "cells/AOI21_X1/layout.py"
HEAD = ("Deliberate test bug: swaps the pins A1 and B in the layout source of AOI21_X1, so that the pad named A1\n"
        "sits on the gate of B's devices and the pad named B on the gate of A1's. The lvs check of AOI21_X1 must\n"
        "fail. Written by tests/faults/aoi21_swap.py.\n\n")
LINE = '"i1": "A1", "i2": "B", '
SWAPPED = '"i1": "B", "i2": "A1", '


def patch(text):
    """The patch that plants the fault in text, a copy of the layout source."""
    lines = [line for line in text.splitlines() if line.startswith("NETS = ")]
    if len(lines) != 1 or lines[0].count(LINE) != 1:
        raise ValueError(f"aoi21_swap.py: {SOURCE} does not hold exactly one NETS line with {LINE.strip()!r}, "
                         "where the fault goes")
    broken = text.replace(lines[0], lines[0].replace(LINE, SWAPPED))
    return HEAD + "".join(difflib.unified_diff(text.splitlines(True), broken.splitlines(True), f"a/{SOURCE}", f"b/{SOURCE}"))


if __name__ == "__main__":
    (ROOT / "tests" / "faults" / "aoi21_swap.patch").write_text(patch((ROOT / SOURCE).read_text()))
