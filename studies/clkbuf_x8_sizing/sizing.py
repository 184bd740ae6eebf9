"""CLKBUF_X8 at several device widths: rise and fall balance over the middle of the table at every corner and bias point.

python studies/clkbuf_x8_sizing/sizing.py, from the project's root
"""

import shutil
import subprocess
import sys
from pathlib import Path

from chirb import characterise, families, liberty, runs, template

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "studies" / "clkbuf_x8_sizing"
NAME = "CLKBUF_X8"
# first-stage NMOS and PMOS, output NMOS and PMOS, in um
SIZINGS = [(0.57, 1.12, 0.57, 1.12), (0.57, 0.80, 0.57, 1.12), (0.57, 0.95, 0.57, 0.95), (0.50, 0.85, 0.57, 0.98),
           (0.41, 0.70, 0.57, 0.98), (0.37, 0.64, 0.57, 0.98)]
CONFIG = """include = "signoff/chirb.limits.toml"
name = "clkbuf_x8_sizing"

[library]
cells = ["CLKBUF_X8"]
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.cdl"
"""


def cdl(sizing):
    first_n, first_p, out_n, out_p = sizing
    lines = [f"* {NAME} at {sizing}", f".SUBCKT {NAME} A Y VDD VSS VNW VPW"]
    lines += [f"MN{k} n1 A VSS VPW sg13_lv_nmos m=1 w={first_n}u l=0.13u ng=1" for k in range(2)]
    lines += [f"MP{k} n1 A VDD VNW sg13_lv_pmos m=1 w={first_p}u l=0.13u ng=1" for k in range(2)]
    lines += [f"MN{k} Y n1 VSS VPW sg13_lv_nmos m=1 w={out_n}u l=0.13u ng=1" for k in range(2, 10)]
    lines += [f"MP{k} Y n1 VDD VNW sg13_lv_pmos m=1 w={out_p}u l=0.13u ng=1" for k in range(2, 10)]
    return "\n".join(lines + [".ENDS", ""])


def measure(sizing, t):
    label = "_".join(f"{width:.2f}" for width in sizing)
    folder = RUN / label
    folder.mkdir(parents=True, exist_ok=True)

    # draw, extract and characterise
    widths = {"nmos": [sizing[0]] * 2 + [sizing[2]] * 8, "pmos": [sizing[1]] * 2 + [sizing[3]] * 8}
    families.buffer(NAME, 8, t, first=2, widths=widths).write(folder / f"{NAME}.gds")
    (folder / f"{NAME}.cdl").write_text(cdl(sizing))
    config = folder / "extract.toml"
    config.write_text(CONFIG.format(folder=folder.relative_to(ROOT)))
    subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), NAME], cwd=ROOT, check=True, capture_output=True)
    shutil.copy(ROOT / "build" / "extracted" / f"{NAME}.spice", folder / f"{NAME}.spice")
    if characterise.main(["--cells", NAME, "--netlists", str(folder), "--out", str(folder), "--runs", str(folder / "runs"),
                          "--workers", "2"]):
        raise SystemExit(f"characterisation of {label} failed")

    spreads = []
    for corner in runs.corners():
        spread, _, _ = liberty.rise_fall_balance(liberty.read(folder / f"chirb_{corner.name}.lib"), NAME)
        spreads.append(spread)
    return spreads


def main():
    t = template.load()
    corners = [corner.name for corner in runs.corners()]
    rows = []
    try:
        for sizing in SIZINGS:
            rows.append((sizing, measure(sizing, t)))
    finally:
        # the project's own extraction back in build/extracted
        subprocess.run(["signoff", "extract", "signoff/chirb.toml", NAME], cwd=ROOT, check=True, capture_output=True)
    print("| first stage NMOS, PMOS (um) | output NMOS, PMOS (um) | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for (first_n, first_p, out_n, out_p), spreads in rows:
        print(f"| {first_n:.2f}, {first_p:.2f} | {out_n:.2f}, {out_p:.2f} | " + " | ".join(f"{s:.2f} %" for s in spreads) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
