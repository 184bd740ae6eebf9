"""Writes tests/faults/lef_vpw_pin.patch from the committed LEF: python3 tests/faults/lef_vpw_pin.py"""

import difflib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HEAD = ("Deliberate test bug: moves the Metal2 shape of PIN VPW of BIASTAP in the committed LEF off\n"
        "the VPW strap, onto bare ground between the two straps. The lef check of BIASTAP must fail.\n"
        "Written by tests/faults/lef_vpw_pin.py.\n\n")

text = (ROOT / "lef" / "chirb.lef").read_text()
start = text.index("MACRO BIASTAP")
pin = text.index("  PIN VPW", start)
end = text.index("  END VPW", pin)
strap = "        RECT 0.140 0.000 0.340 3.360 ;"
moved = "        RECT 0.380 0.000 0.580 3.360 ;"
if text.count(strap, pin, end) != 1:
    raise SystemExit("lef_vpw_pin.py: BIASTAP's VPW strap is not where this fault expects it")
broken = text[:pin] + text[pin:end].replace(strap, moved) + text[end:]
diff = difflib.unified_diff(text.splitlines(True), broken.splitlines(True), "a/lef/chirb.lef", "b/lef/chirb.lef")
(ROOT / "tests" / "faults" / "lef_vpw_pin.patch").write_text(HEAD + "".join(diff))
