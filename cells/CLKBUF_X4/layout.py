"""CLKBUF_X4: flexcell's buffer with a four-finger output, finished on the Chirb template.

flexcell puts the first stage's output at the cell's left edge and shares a source with
the output stage. Here the first stage is turned round and ends in its own diffusion, so
that its output reaches the output gates' poly bar without crossing the input gate.
"""

import dataclasses
import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.kit import RULES

NETS = {"i": "A", "_i_n": "n1", "q": "Y", "vss": "VSS", "vdd": "VDD"}
BREAK = flexplan.Column("break", "")


def reordered(plan):
    """First stage as rail, input gate, n1; then a break; then the output stage."""
    def band(columns):
        first, rest = list(columns[:3]), list(columns[2:])
        if [column.net for column in first][1] != "i":
            raise ValueError(f"{plan.name}: the first stage is not where flexcell put it")
        return tuple(first[::-1] + [BREAK] + rest)
    return dataclasses.replace(plan, nmos=band(plan.nmos), pmos=band(plan.pmos))


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("CLKBUF_X4", t)
    placed = finish.place(cell, reordered(flexplan.plan(t, "buf", drive=4)), NETS)
    tracks = t.metal2_tracks(cell.width)
    gate_in, *outputs = [x for x, _ in placed.gates]
    y = t.gate_contact_y
    via_cap = RULES["V1.a"] / 2 + RULES["V1.c1"]
    half = finish.STRAP / 2

    # input left of the input gate
    finish.input_pin(cell, "A", gate_in, -1, tracks)

    # n1: the first stage's drains joined across the gap, then over to a contact on the output gates' poly bar
    n1 = placed.contacts["n1"]
    x_n1 = n1[0][0]
    finish.signal_strip(cell, x_n1, [one for _, one in n1])
    bar_contact = snap(outputs[0] - finish.PAD_OFFSET)
    contact = finish.gate_contact(cell, outputs[0], bar_contact)
    cell.box("Metal1", snap(x_n1 - half), snap(y - via_cap), snap(contact.right + RULES["M1.c1"]), snap(y + via_cap))
    bar = RULES["Cnt.a"] / 2 + RULES["Cnt.d"] - 0.05
    cell.box("GatPoly", snap(outputs[0]), snap(y - bar), snap(outputs[-1]), snap(y + bar))

    # output: each drain column across the gap, joined over the middle source column
    drains = sorted({x for x, _ in placed.contacts["Y"]})
    for x in drains:
        strip = finish.signal_strip(cell, x, [one for other, one in placed.contacts["Y"] if other == x])
        cell.box("Metal1.pin", strip.left, strip.bottom, strip.right, strip.top)
    join = (snap(drains[0] - half), snap(y - via_cap), snap(drains[-1] + half), snap(y + via_cap))
    cell.box("Metal1", *join)
    cell.box("Metal1.pin", *join)
    cell.text("Metal1.text", "Y", drains[0], y)

    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
