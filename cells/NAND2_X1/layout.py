"""NAND2_X1: flexcell's two-input NAND, finished on the Chirb template."""

import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.kit import RULES

NETS = {"i0": "A1", "i1": "A2", "nq": "Y", "vss": "VSS", "vdd": "VDD", "_net0": "n1"}


def input_pad(cell, net, gate_x, side, tracks):
    """A gate contact beside the gate column, on the gap's track, with a Metal1 pin that reaches the nearest Metal2 track."""
    t = cell.template
    offset = RULES["Gat.a"] / 2 + RULES["Cnt.d"] + RULES["Cnt.a"] / 2 - 0.015
    contact_x = snap(gate_x + side * offset)
    contact = finish.gate_contact(cell, gate_x, contact_x)
    # the nearest Metal2 track on the side away from the gate
    track = min((x for x in tracks if (x - contact_x) * side >= 0), key=lambda x: abs(x - contact_x))
    reach = RULES["V1.a"] / 2 + RULES["V1.c"]
    cap = RULES["V1.a"] / 2 + RULES["V1.c1"]
    left = snap(min(track - reach, contact.left - RULES["M1.c1"]))
    right = snap(max(track + reach, contact.right + RULES["M1.c1"]))
    cell.pin("Metal1", net, left, snap(t.gate_contact_y - cap), right, snap(t.gate_contact_y + cap),
             (contact_x, t.gate_contact_y))


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("NAND2_X1", t)
    placed = finish.place(cell, flexplan.plan(t, "nand", drive=1, inputs=2), NETS)
    (gate1, _), (gate2, _) = placed.gates
    tracks = t.metal2_tracks(cell.width)

    # output: the PMOS middle column down through the gap and the NMOS band, then right to the NMOS drain
    drains = placed.contacts["Y"]
    middle = min(x for x, _ in drains)
    right = max(x for x, _ in drains)
    pmos_y = [y for x, y in drains if x == middle]
    nmos_y = [y for x, y in drains if x == right]
    half = finish.STRAP / 2
    cap = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    bottom, top = snap(min(nmos_y) - cap), snap(max(pmos_y) + cap)
    shapes = [(snap(middle - half), bottom, snap(middle + half), top),
              (snap(middle - half), bottom, snap(right + half), snap(max(nmos_y) + cap))]
    for box in shapes:
        cell.box("Metal1", *box)
        cell.box("Metal1.pin", *box)
    cell.text("Metal1.text", "Y", middle, (t.pmos_bottom + t.pmos_top) / 2)

    # inputs left of the first gate and right of the second
    input_pad(cell, "A1", gate1, -1, tracks)
    input_pad(cell, "A2", gate2, +1, tracks)

    left, right = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
