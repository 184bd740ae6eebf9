"""NAND2_X1: flexcell's two-input NAND, finished on the Chirb template."""

import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.kit import RULES

NETS = {"i0": "A1", "i1": "A2", "nq": "Y", "vss": "VSS", "vdd": "VDD", "_net0": "n1"}


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("NAND2_X1", t)
    placed = finish.place(cell, flexplan.plan(t, "nand", drive=1, inputs=2), NETS)
    (gate1, _), (gate2, _) = placed.gates
    tracks = t.metal2_tracks(cell.width)
    half = finish.STRAP / 2
    half_contact = RULES["Cnt.a"] / 2
    cap = half_contact + RULES["M1.c1"]
    space = RULES["M1.b"]
    via_short = RULES["V1.a"] / 2 + RULES["V1.c"]
    drains = placed.contacts["Y"]
    middle = min(x for x, _ in drains)
    right = max(x for x, _ in drains)
    pmos_y = [y for x, y in drains if x == middle]
    vss_right = min(x for x, _ in placed.contacts["VSS"]) + half
    stack = snap((gate1 + gate2) / 2)
    inner = snap(vss_right + space)
    outer = snap(cell.width - space / 2)

    # output: the PMOS middle column down to a bar under the input pins, and a block over the NMOS drain
    # that holds a Via1 pad on Metal1 track 2
    low = snap(t.nmos_bottom + RULES["Cnt.c"] + half_contact)
    bar = (snap(low + half_contact + space), snap(t.gate_contact_y - RULES["V1.a"] / 2 - RULES["V1.c1"] - space))
    block = (snap(right - half), snap(t.metal1_tracks()[1] - via_short))
    shapes = [(snap(middle - half), bar[0], snap(middle + half), snap(max(pmos_y) + cap)),
              (inner, bar[0], outer, bar[1]),
              (block[0], block[1], outer, bar[1])]
    for box in shapes:
        cell.box("Metal1", *box)
        cell.box("Metal1.pin", *box)
    cell.text("Metal1.text", "Y", middle, (t.pmos_bottom + t.pmos_top) / 2)

    # Metal1 on the stack node runs at M1.b under the output's bar and block, so that the output's
    # rise pulls n1 back up when both inputs fall together and leave it below ground.
    cell.contact(stack, low)
    cell.box("Metal1", inner, snap(t.metal1_width / 2 + space), snap(block[0] - space), snap(low + half_contact))
    cell.box("Metal1", inner, snap(t.metal1_width / 2 + space), outer, snap(block[1] - space))

    # inputs left of the first gate and right of the second
    finish.input_pin(cell, "A1", gate1, -1, tracks)
    finish.input_pin(cell, "A2", gate2, +1, tracks)

    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
