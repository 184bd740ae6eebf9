"""BIASTAP: ties the p-well to VPW and the NWell to VNW, each brought up to a full-height Metal2 strap."""

import sys

from chirb import draw, template
from chirb.draw import snap
from chirb.kit import RULES

SITES = 2


def tie(cell, net, bottom, top, track, implant):
    """A tie's active between bottom and top with a contact, a Metal1 bar and a Via1 onto the strap at track."""
    t = cell.template
    # the pSD of two abutted ties keeps pSD.b apart, and keeps pSD.d to a neighbour's N+ active
    margin = RULES["pSD.b"] / 2 + RULES["pSD.c1"]
    left, right = snap(margin), snap(cell.width - margin)
    cell.box("Activ", left, bottom, right, top)
    if implant:
        grow = RULES["pSD.c1"]
        cell.box("pSD", left - grow, bottom - grow, right + grow, top + grow)
    y = snap((bottom + top) / 2)
    xs = [snap(cell.width / 2)]
    for x in xs:
        cell.contact(x, y)
    via_cap = RULES["V1.a"] / 2 + RULES["V1.c1"]
    cnt_cap = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    half = RULES["V1.a"] / 2 + RULES["V1.c"]
    cell.box("Metal1", snap(min(track - via_cap, xs[0] - cnt_cap)), snap(y - half),
             snap(max(track + via_cap, xs[-1] + cnt_cap)), snap(y + half))
    cell.via1(track, y)
    strap = RULES["Mn.a"] / 2
    cell.pin("Metal2", net, snap(track - strap), 0, snap(track + strap), t.height, (track, y))
    return y


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("BIASTAP", t)
    cell.width = SITES * t.width
    draw.boundary(cell)
    draw.rails(cell)
    draw.wells(cell, psd=False)
    vpw_track, vnw_track = t.metal2_tracks(cell.width)
    vpw_y = tie(cell, "VPW", t.nmos_bottom, t.nmos_top, vpw_track, implant=True)
    bottom = t.nwell_edge + RULES["NW.e"] + 0.30
    vnw_y = tie(cell, "VNW", bottom, t.pmos_top - 0.30, vnw_track, implant=False)
    draw.well_labels(cell, vpw_at=(cell.width / 2, vpw_y), vnw_at=(cell.width / 2, vnw_y))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
