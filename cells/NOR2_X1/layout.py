"""NOR2_X1: flexcell's two-input NOR, finished on the Chirb template."""

import dataclasses
import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.kit import RULES

NETS = {"i0": "A", "i1": "B", "nq": "Y", "vss": "VSS", "vdd": "VDD", "_net0": "n1"}
# the gates stand wider apart than the contacted pitch, so that B's pad fits left of its gate, clear of A's
# pad and of the output's strip on the right
GATE_PITCH = 0.75


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("NOR2_X1", t)
    plan = flexplan.plan(t, "nor", drive=1, inputs=2)
    pmos = tuple(dataclasses.replace(column, contacted=True) if column.net == "_net0" else column for column in plan.pmos)
    placed = finish.place(cell, dataclasses.replace(plan, pmos=pmos), NETS, spacing={0: GATE_PITCH})
    (gate1, _), (gate2, _) = placed.gates
    tracks = t.metal2_tracks(cell.width)
    half = finish.STRAP / 2
    space = RULES["M1.b"]
    cap = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    reach = RULES["V1.a"] / 2 + RULES["V1.c"]
    pad_bottom = t.gate_contact_y - RULES["V1.a"] / 2 - RULES["V1.c1"]
    drains = placed.contacts["Y"]
    middle = min(x for x, _ in drains)
    right = max(x for x, _ in drains)
    vss_right = max(x for x, _ in placed.contacts["VSS"])

    # output: the NMOS middle column along a wire under the input pins, over the lowered VSS contact,
    # and up the PMOS column on the right, which holds a Via1 on the last Metal2 track
    low = finish.lower_rail_contact(cell, placed, vss_right)
    wire = (snap(low + cap + space), snap(pad_bottom - space))
    track = max(tracks)
    column = (snap(right - RULES["Cnt.a"] / 2), snap(track + reach))
    shapes = [(snap(middle - half), snap(min(y for x, y in drains if x == middle) - cap), snap(middle + half), wire[1]),
              (snap(middle - half), wire[0], column[1], wire[1]),
              (column[0], wire[0], column[1], snap(max(y for x, y in drains if x == right) + cap))]
    for box in shapes:
        cell.box("Metal1", *box)
        cell.box("Metal1.pin", *box)
    cell.text("Metal1.text", "Y", right, (t.pmos_bottom + t.pmos_top) / 2)

    # The stack node's column carries a Metal1 plate that reaches M1.b from the output's column, so that the
    # output's fall pulls n1 back down when both inputs rise together and push it above VDD.
    stack = [y for _, y in placed.contacts["n1"]]
    strip = finish.signal_strip(cell, placed.contacts["n1"][0][0], stack)
    cell.box("Metal1", strip.left, strip.bottom, snap(column[0] - space), strip.top)

    # both pads left of their gates, B's out to the Metal2 track on its right
    finish.input_pin(cell, "A", gate1, -1, tracks)
    finish.input_pin(cell, "B", gate2, -1, tracks, track=min(x for x in tracks if x > gate2 - finish.PAD_OFFSET))

    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
