"""ISOCAP: closes the NWell ring over nBuLay at a row end with an NWell column from the strip to the upper NWell."""

import sys

from chirb import draw, template
from chirb.kit import RULES

SITES = 3


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("ISOCAP", t)
    cell.width = SITES * t.width
    draw.boundary(cell)
    draw.rails(cell)
    draw.wells(cell, psd=False)
    # the column keeps nmosi.c to iso-p-well active in the cell beside it
    column = cell.width - RULES["nmosi.c"]
    if column < RULES["nmosi.d"]:
        raise ValueError(f"ISOCAP: NWell column of {column:.3f} um is narrower than nmosi.d")
    cell.box("NWell", -t.side_overhang, t.strip_bottom, column, t.height + t.top_overhang)
    cell.text("NWell.pin", "VNW", column / 2, t.height / 2)
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
