"""AOI21_X1: flexcell's and21nor, finished on the Chirb template."""

import dataclasses
import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.kit import RULES

NETS = {"i0": "A2", "i1": "A1", "i2": "B", "nq": "Y", "vss": "VSS", "vdd": "VDD", "_net0": "n0", "_net1": "n1"}
# widths by gate (A2, A1, B). A1's NMOS, at the output end of the stack, is narrower than A2's, which
# couples less of the inputs' fall into Y. The A PMOS are narrower than the band, so that the VDD column
# between them holds two contacts and the wire that joins the two n0 columns passes below them.
WIDTHS = {"nmos": [0.57, 0.45, 0.57], "pmos": [0.88, 0.88, 1.12]}
# A1's and B's pads sit left of their gates, Gat.b from the gate before
SPACING = {0: 0.595, 1: 0.635}


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("AOI21_X1", t)
    plan = flexplan.plan(t, "and21nor", drive=1)
    contacted = lambda band: tuple(dataclasses.replace(column, contacted=True) if column.net in ("_net0", "_net1") else column
                                   for column in band)
    plan = dataclasses.replace(plan, nmos=contacted(plan.nmos), pmos=contacted(plan.pmos))
    placed = finish.place(cell, plan, NETS, widths=WIDTHS, spacing=SPACING)
    tracks = t.metal2_tracks(cell.width)
    half = finish.STRAP / 2
    space = RULES["M1.b"]
    cap = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    reach = RULES["V1.a"] / 2 + RULES["V1.c"]
    pad = (snap(t.gate_contact_y - RULES["V1.a"] / 2 - RULES["V1.c1"]), snap(t.gate_contact_y + RULES["V1.a"] / 2 + RULES["V1.c1"]))
    floor = snap(t.metal1_width / 2 + space)
    drains = placed.contacts["Y"]
    middle, right = min(x for x, _ in drains), max(x for x, _ in drains)
    vss_left, vss_right = (pick(x for x, _ in placed.contacts["VSS"]) for pick in (min, max))

    # output: the NMOS column between A1 and B, widened towards the VSS column on its right, rises at that edge
    # to a wire over the lowered VSS contact and on up the PMOS column on the right, which holds a Via1 on the last
    # Metal2 track. Rising at the edge keeps the output's Metal1 from under most of B's pad.
    low = finish.lower_rail_contact(cell, placed, vss_right)
    wire = (snap(low + cap + space), snap(pad[0] - space))
    column = (snap(right - RULES["Cnt.a"] / 2), snap(max(tracks) + reach))
    edge = snap(vss_right - half - space)
    riser = snap(edge - RULES["M1.a"])
    shapes = [(snap(middle - half), floor, edge, snap(max(y for x, y in drains if x == middle) + cap)),
              (riser, floor, edge, wire[1]),
              (riser, wire[0], column[1], wire[1]),
              (column[0], wire[0], column[1], snap(max(y for _, y in drains) + cap))]
    for box in shapes:
        cell.box("Metal1", *box)
        cell.box("Metal1.pin", *box)
    cell.text("Metal1.text", "Y", right, (t.pmos_bottom + t.pmos_top) / 2)

    # n0: both columns down to a wire between the pins and the VDD column's contacts
    n0 = placed.contacts["n0"]
    ends = sorted({x for x, _ in n0})
    join = (snap(pad[1] + space), snap(min(y for _, y in placed.contacts["VDD"]) - cap - space))
    for x in ends:
        finish.signal_strip(cell, x, [y for one, y in n0 if one == x], bottom=join[0])
    cell.box("Metal1", snap(ends[0] - half), join[0], snap(ends[-1] + half), join[1])

    # Each stack node carries Metal1 that reaches M1.b from the output's wiring, so that the output's edge pulls
    # the node back when the inputs push it past a rail: n1 left of the output's NMOS column, which reaches
    # down to the VSS rail for it, and n0 left of the output's PMOS column.
    (_, stack_y), = placed.contacts["n1"]
    cell.box("Metal1", snap(vss_left + half + space), floor, snap(middle - half - space), snap(stack_y + cap))
    cell.box("Metal1", snap(ends[-1] - half), join[0], snap(column[0] - space), snap(max(y for _, y in n0) + cap))

    # every pad left of its gate, the first out to the track on its left and the others to the track on their right
    (gate, net), *others = placed.gates
    finish.input_pin(cell, net, gate, -1, tracks)
    for gate, net in others:
        finish.input_pin(cell, net, gate, -1, tracks, track=min(x for x in tracks if x >= gate - finish.PAD_OFFSET))

    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
