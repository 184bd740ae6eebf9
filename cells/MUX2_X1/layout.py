import dataclasses
import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.finish import CONTACT_PAD, HALF, HALF_GATE, HALF_WIRE, LINE, METAL1_AREA, VIA_CAP, VIA_SIDE
from chirb.kit import RULES

NETS = {"i0": "A0", "i1": "A1", "cmd": "S", "cmd_n": "sn", "q": "X", "_q_n": "qn", "_net0": "n0", "_net1": "n1",
        "_net2": "n2", "_net3": "n3", "vss": "VSS", "vdd": "VDD", HALF: HALF}
# NMOS and PMOS width of each gate after the pass gates are split; a HALF band takes the width of
# the diffusion that runs under it
WIDTHS = [
    (0.45, 0.70),   # select inverter
    (0.45, 0.70),   # A0
    (0.45, 0.70),   # A0's pass gates, PMOS
    (0.45, 0.70),   # A0's pass gates, NMOS
    (0.45, 0.70),   # A1's pass gates, PMOS
    (0.45, 0.70),   # A1's pass gates, NMOS
    (0.45, 0.70),   # A1
    (0.57, 1.12),   # output inverter
]
# least distance from gate k to gate k + 1 where the wiring needs more room than the devices
SPACING = {1: 0.45}

# Metal1 rows of the gap between the first stage's narrowed bands
LOW = 1.315
MIDDLE = 1.68
HIGH = 2.10
# the sn contact, Cnt.e above the first stage's NMOS diffusion
SN_CONTACT = 1.37
# S's contact on A0's PMOS pass gate above the top row and right of the gate, Gat.b clear of A0's gate and pad; A1's contact left of its gate, Cnt.e
# clear of the output inverter's wider PMOS diffusion
S_CONTACT = 2.15
S_OFFSET = 0.035
A0_OFFSET = 0.05
A1_OFFSET = 0.11


def split(plan):
    """flexcell's pass gates, each a column with its NMOS and PMOS halves on different nets, split into a
    PMOS-only column and an NMOS-only column, so that no column carries S and sn at once.

    The diffusion runs on under the missing half, and only the diffusion that flexcell contacts between the
    two pass gates keeps its contacts."""
    gates = {band: [column.net for column in getattr(plan, band) if column.kind == "gate"] for band in ("nmos", "pmos")}
    cut = {k for k, (nmos, pmos) in enumerate(zip(gates["nmos"], gates["pmos"])) if nmos != pmos}
    if len(cut) != 2:
        raise ValueError(f"{plan.name}: flexcell's mux has {len(cut)} pass gate columns, not two")
    bands = {}
    for band in ("nmos", "pmos"):
        columns, k = [], 0
        for column in getattr(plan, band):
            if column.kind != "gate":
                columns.append(column)
                continue
            if k in cut:
                left = dataclasses.replace(columns[-1], contacted=False)
                if band == "pmos":
                    columns += [column, flexplan.Column("sd", "", False), flexplan.Column("gate", HALF)]
                else:
                    columns += [flexplan.Column("gate", HALF), left, column]
            else:
                columns.append(column)
            k += 1
        bands[band] = columns
    # the PMOS diffusion after a PMOS-only gate is the next column's net, found once the list is whole
    for band in ("nmos", "pmos"):
        columns = bands[band]
        for j, column in enumerate(columns):
            if column.kind == "sd" and not column.net:
                columns[j] = dataclasses.replace(columns[j + 2], contacted=False)
        bands[band] = tuple(columns)
    return dataclasses.replace(plan, nmos=bands["nmos"], pmos=bands["pmos"])


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("MUX2_X1", t)
    plan = split(flexplan.plan(t, "mux"))
    nmos_widths, pmos_widths = (list(one) for one in zip(*WIDTHS))
    cuts = {}
    for k, (nmos, pmos) in enumerate(zip([c.net for c in plan.nmos if c.kind == "gate"], [c.net for c in plan.pmos if c.kind == "gate"])):
        if nmos != pmos:
            cuts[k] = (t.nmos_bottom + nmos_widths[k] + RULES["Gat.c"], t.pmos_top - pmos_widths[k] - RULES["Gat.c"])
    placed = finish.place(cell, plan, NETS, ("vss", "vdd"), {"nmos": nmos_widths, "pmos": pmos_widths}, cuts, SPACING)
    inverter, a0, a0_pmos, a0_nmos, a1_pmos, a1_nmos, a1, output = [x for x, _ in placed.gates]
    tracks = t.metal2_tracks(cell.width)
    half = finish.STRAP / 2
    columns = {net: sorted({x for x, _ in points}) for net, points in placed.contacts.items()}
    (sn,), (qn,), (x_out,) = columns["sn"], columns["qn"], columns["X"]

    def box(layer, left, bottom, right, top):
        return cell.box(layer, snap(left), snap(bottom), snap(right), snap(top))

    def row(y, left, right):
        return box("Metal1", left, y - HALF_WIRE, right, y + HALF_WIRE)

    def strip(net, x):
        return finish.signal_strip(cell, x, [y for one, y in placed.contacts[net] if one == x])

    def contact(gate_x, contact_x, y, along_x=False):
        """A gate contact with its Metal1 end caps along y, or along x."""
        found = finish.gate_contact(cell, gate_x, contact_x, y)
        cap_x, cap_y = (RULES["M1.c1"], 0) if along_x else (0, RULES["M1.c1"])
        return box("Metal1", found.left - cap_x, found.bottom - cap_y, found.right + cap_x, found.top + cap_y)

    def pin(net, track_x, y, left, right):
        """Metal1 along y from left to right that holds a Via1 at the crossing of track_x and y."""
        bounds = (min(left, track_x - VIA_CAP), y - VIA_SIDE, max(right, track_x + VIA_CAP), y + VIA_SIDE)
        cell.pin("Metal1", net, *(snap(value) for value in bounds), (track_x, y))

    # S on the bottom poly line from the select inverter to A1's NMOS pass gate, and on the top row from
    # the select inverter to A0's PMOS pass gate
    box("GatPoly", inverter - HALF_GATE, LINE[0], inverter + HALF_GATE, t.nmos_bottom)
    box("GatPoly", a1_nmos - HALF_GATE, LINE[0], a1_nmos + HALF_GATE, t.nmos_bottom)
    box("GatPoly", inverter - HALF_GATE, LINE[0], a1_nmos + HALF_GATE, LINE[1])
    first = contact(inverter, snap(sn + half + RULES["M1.b"] + RULES["Cnt.a"] / 2), HIGH)
    second = contact(a0_pmos, snap(a0_pmos + S_OFFSET), S_CONTACT)
    s_track = min(one for one in tracks if one > second.right)
    pin("S", s_track, HIGH, first.left, second.right)

    # sn: the select inverter's drains, and a poly bar from A0's NMOS pass gate to A1's PMOS pass gate
    # under the qn strip
    sn_strip = strip("sn", sn)
    sn_contact = contact(a0_nmos, snap(qn - half - RULES["M1.b"] - RULES["Cnt.a"] / 2), SN_CONTACT)
    row(LOW, sn_strip.left, sn_contact.right)
    bar = (snap(SN_CONTACT - CONTACT_PAD), snap(SN_CONTACT - CONTACT_PAD + RULES["Gat.a"]))
    box("GatPoly", a0_nmos - HALF_GATE, bar[0], a1_pmos + HALF_GATE, bar[1])
    box("GatPoly", a1_pmos - HALF_GATE, bar[0], a1_pmos + HALF_GATE, t.pmos_top - WIDTHS[4][1] - RULES["Gat.c"])

    # A0 on the middle row, out to the next Metal2 track on the right and back over the rail column for M1.d
    a0_contact = contact(a0, snap(a0 + A0_OFFSET), MIDDLE, along_x=True)
    a0_track = min(one for one in tracks if one > a0)
    pin("A0", a0_track, MIDDLE, snap(a0_track + VIA_CAP - METAL1_AREA / (2 * VIA_SIDE)), a0_contact.right)

    # qn from its strip along the middle row to the output inverter, its contact M1.b clear of the X strip
    qn_strip = strip("qn", qn)
    x_strip = strip("X", x_out)
    qn_contact = contact(output, snap(x_strip.left - RULES["M1.b"] - RULES["Cnt.a"] / 2), MIDDLE)
    row(MIDDLE, qn_strip.left, qn_contact.right)

    # A1 on the top row, left of the step to the output inverter's wider PMOS, out to a Metal2 track clear of the qn strip
    a1_contact = contact(a1, snap(a1 - A1_OFFSET), HIGH)
    a1_track = min(one for one in tracks if one - VIA_CAP >= qn_strip.right + RULES["M1.b"])
    pin("A1", a1_track, HIGH, a1_track, a1_contact.right)

    # X
    cell.box("Metal1.pin", x_strip.left, x_strip.bottom, x_strip.right, x_strip.top)
    x_track = min(one for one in tracks if one > x_strip.center().x)
    finish.output_tab(cell, "X", x_strip, x_track, MIDDLE)
    cell.text("Metal1.text", "X", x_strip.center().x, MIDDLE)

    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
