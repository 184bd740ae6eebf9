"""Writes tests/faults/halved_delay.patch from the committed Liberty: python3 tests/faults/halved_delay.py"""

import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LIB = "lib/chirb_typ_1p20V_25C_speedup.lib"
HEAD = ("Deliberate test bug: halves every entry of INV_X1's cell_rise table in the committed typ\n"
        "speed-up Liberty. The arcs check at that corner and the rebuilt check of that file must fail.\n"
        "Written by tests/faults/halved_delay.py.\n\n")

text = (ROOT / LIB).read_text()
cell = text.index("cell (INV_X1)")
table = text.index("cell_rise (delay_5x5)", cell)
start = text.index("values (", table)
end = text.index(");", start)


def halve(match):
    return '"' + ", ".join(f"{float(value) / 2:.5g}" for value in match[1].split(", ")) + '"'


broken = text[:start] + re.sub(r'"([-+0-9.eE, ]+)"', halve, text[start:end]) + text[end:]
if broken == text:
    raise SystemExit("halved_delay.py: INV_X1's cell_rise table was not found")
diff = difflib.unified_diff(text.splitlines(True), broken.splitlines(True), f"a/{LIB}", f"b/{LIB}")
(ROOT / "tests" / "faults" / "halved_delay.patch").write_text(HEAD + "".join(diff))
