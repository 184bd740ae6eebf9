import dataclasses
import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.finish import CONTACT_PAD, HALF, HALF_GATE, HALF_WIRE, LINE, METAL1_AREA, VIA_CAP, VIA_SIDE
from chirb.kit import RULES

# flexcell's stack nodes of each input, joined, are the input's inverted level
NETS = {"i0": "A0", "i1": "A1", "cmd": "S", "cmd_n": "sn", "q": "X", "_q_n": "xn", "_net0": "a0n", "_net1": "a0n",
        "_net2": "a1n", "_net3": "a1n", "vss": "VSS", "vdd": "VDD", HALF: HALF}
# NMOS and PMOS width of each gate after the pass gates are split; a HALF band takes the width of
# the diffusion that runs under it. The first stage is narrowed so that the gap holds three Metal1 rows.
WIDTHS = [
    (0.45, 0.70),   # select inverter
    (0.45, 0.70),   # A0
    (0.45, 0.70),   # A0's transmission gate, PMOS
    (0.45, 0.70),   # A0's transmission gate, NMOS
    (0.45, 0.70),   # A1's transmission gate, PMOS
    (0.45, 0.70),   # A1's transmission gate, NMOS
    (0.45, 0.70),   # A1
    (0.57, 1.12),   # output inverter
]
# least distance from gate k to gate k + 1 where the wiring needs more room than the devices
SPACING = {0: 0.71, 3: 0.69, 6: 0.71}

# Metal1 rows of the gap between the first stage's narrowed bands
LOW = 1.315
MIDDLE = 1.68
HIGH = 2.10
# the sn contact, Cnt.e above the first stage's NMOS diffusion
SN_CONTACT = 1.37
# S's contact on the PMOS of A0's transmission gate sits above the top row and right of the gate, Gat.b clear
# of A0's gate and pad. A1's contact sits left of its gate, Cnt.e clear of the output inverter's wider PMOS.
S_CONTACT = 2.15
S_OFFSET = 0.035
A0_OFFSET = 0.05
A1_OFFSET = 0.11
# half the width of a Metal2 jumper: a Via1 and 5 nm each side
JUMPER = RULES["V1.a"] / 2 + 0.005
CAP = RULES["Cnt.a"] / 2 + RULES["M1.c1"]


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


def joined(plan, inputs=("i0", "i1")):
    """The diffusion between each input gate and its pass gates contacted in both bands, so that the NMOS and
    PMOS stack nodes of flexcell's clocked inverter can be joined into one inverter output."""
    bands = {}
    for band in ("nmos", "pmos"):
        columns = list(getattr(plan, band))
        for net in inputs:
            k = next(j for j, column in enumerate(columns) if column.kind == "gate" and column.net == net)
            beside = k + 1 if net == inputs[0] else k - 1
            columns[beside] = dataclasses.replace(columns[beside], contacted=True)
        bands[band] = tuple(columns)
    return dataclasses.replace(plan, nmos=bands["nmos"], pmos=bands["pmos"])


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell("MUX2_X1", t)
    plan = joined(split(flexplan.plan(t, "mux")))
    nmos_widths, pmos_widths = (list(one) for one in zip(*WIDTHS))
    gates = [[column.net for column in getattr(plan, band) if column.kind == "gate"] for band in ("nmos", "pmos")]
    cuts = {k: (t.nmos_bottom + nmos_widths[k] + RULES["Gat.c"], t.pmos_top - pmos_widths[k] - RULES["Gat.c"])
            for k, (nmos, pmos) in enumerate(zip(*gates)) if nmos != pmos}
    placed = finish.place(cell, plan, NETS, ("vss", "vdd"), {"nmos": nmos_widths, "pmos": pmos_widths}, cuts, SPACING)
    inverter, a0, a0_pmos, a0_nmos, a1_pmos, a1_nmos, a1, output = [x for x, _ in placed.gates]
    half = finish.STRAP / 2
    columns = {net: sorted({x for x, _ in points}) for net, points in placed.contacts.items()}
    (sn,), (a0n,), (xn,), (a1n,), (x_out,) = (columns[net] for net in ("sn", "a0n", "xn", "a1n", "X"))
    # each Metal2 jumper takes the track it stands on, and the pins keep to the others
    reach = JUMPER + RULES["Mn.a"] / 2 + RULES["Mn.b"]
    tracks = [one for one in t.metal2_tracks(cell.width) if min(abs(one - a0n), abs(one - a1n)) >= reach]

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

    def via(x, y):
        cell.via1(x, y)
        box("Metal1", x - VIA_SIDE, y - VIA_CAP, x + VIA_SIDE, y + VIA_CAP)

    # a0n and a1n: each inverter's NMOS and PMOS drains joined on a Metal2 jumper over the gap's rows
    for net, x in (("a0n", a0n), ("a1n", a1n)):
        points = [y for one, y in placed.contacts[net] if one == x]
        nmos_y = [y for y in points if y < t.nwell_edge]
        pmos_y = [y for y in points if y > t.nwell_edge]
        top = max(nmos_y) + CAP
        box("Metal1", x - half, top - METAL1_AREA / finish.STRAP, x + half, top)
        finish.signal_strip(cell, x, pmos_y)
        low, high = snap(min(min(nmos_y), LOW - HALF_WIRE - RULES["M1.b"] - VIA_CAP)), snap(min(pmos_y) - CAP + VIA_CAP)
        for y in (low, high):
            via(x, y)
        box("Metal2", x - JUMPER, low - VIA_CAP, x + JUMPER, high + VIA_CAP)

    # S on the bottom poly line from the select inverter to the NMOS of A1's transmission gate, and on the
    # top row from the select inverter to the PMOS of A0's
    box("GatPoly", inverter - HALF_GATE, LINE[0], inverter + HALF_GATE, t.nmos_bottom)
    box("GatPoly", a1_nmos - HALF_GATE, LINE[0], a1_nmos + HALF_GATE, t.nmos_bottom)
    box("GatPoly", inverter - HALF_GATE, LINE[0], a1_nmos + HALF_GATE, LINE[1])
    first = contact(inverter, snap(sn + half + RULES["M1.b"] + RULES["Cnt.a"] / 2), HIGH)
    second = contact(a0_pmos, snap(a0_pmos + S_OFFSET), S_CONTACT)
    s_track = min(one for one in tracks if one > second.right)
    pin("S", s_track, HIGH, first.left, second.right)

    # sn: the select inverter's drains, and a poly bar under the xn strip from the NMOS of A0's transmission
    # gate to the PMOS of A1's
    sn_strip = strip("sn", sn)
    sn_contact = contact(a0_nmos, snap(xn - half - RULES["M1.b"] - RULES["Cnt.a"] / 2), SN_CONTACT)
    row(LOW, sn_strip.left, sn_contact.right)
    bar = (snap(SN_CONTACT - CONTACT_PAD), snap(SN_CONTACT - CONTACT_PAD + RULES["Gat.a"]))
    box("GatPoly", a0_nmos - HALF_GATE, bar[0], a1_pmos + HALF_GATE, bar[1])
    box("GatPoly", a1_pmos - HALF_GATE, bar[0], a1_pmos + HALF_GATE, t.pmos_top - WIDTHS[4][1] - RULES["Gat.c"])

    # A0 on the middle row, out to the Metal2 track on its left and on over the rail column for M1.d
    a0_contact = contact(a0, snap(a0 + A0_OFFSET), MIDDLE, along_x=True)
    a0_track = max(one for one in tracks if one < a0)
    pin("A0", a0_track, MIDDLE, snap(a0_track + VIA_CAP - METAL1_AREA / (2 * VIA_SIDE)), a0_contact.right)

    # xn from its strip along the middle row to the output inverter, its contact M1.b clear of the X strip
    xn_strip = strip("xn", xn)
    x_strip = strip("X", x_out)
    xn_contact = contact(output, snap(x_strip.left - RULES["M1.b"] - RULES["Cnt.a"] / 2), MIDDLE)
    row(MIDDLE, xn_strip.left, xn_contact.right)

    # A1 on the top row, out to a Metal2 track clear of the xn strip
    a1_contact = contact(a1, snap(a1 - A1_OFFSET), HIGH)
    a1_track = min(one for one in tracks if one - VIA_CAP >= xn_strip.right + RULES["M1.b"])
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
