"""Drawings that several cells share: inverters and buffers of parallel fingers, and the tie cells."""

import dataclasses

from . import draw, finish, flexplan
from .draw import snap
from .kit import RULES

BREAK = flexplan.Column("break", "")
# a Via1 with its Metal1 end caps along y
VIA_CAP = RULES["V1.a"] / 2 + RULES["V1.c1"]
VIA_REACH = RULES["V1.a"] / 2 + RULES["V1.c"]


def gate_bar(cell, gates):
    """A poly bar on the gap's track that joins the gate columns at x = gates."""
    if len(gates) > 1:
        y, bar = cell.template.gate_contact_y, RULES["Cnt.a"] / 2 + RULES["Cnt.d"] - 0.05
        cell.box("GatPoly", snap(gates[0]), snap(y - bar), snap(gates[-1]), snap(y + bar))


def fingers(cell, placed, gates, net):
    """The output stage: a poly bar on the gap's track that joins the gates, and a strip over each drain
    column of net, joined along the same track. A join that holds no Via1 on a Metal2 track gets a tab out
    to the next track on the right."""
    t, y = cell.template, cell.template.gate_contact_y
    half = finish.STRAP / 2
    gate_bar(cell, gates)

    # each drain column across the gap, joined over the source columns between them
    drains = sorted({x for x, _ in placed.contacts[net]})
    for x in drains:
        strip = finish.signal_strip(cell, x, [one for other, one in placed.contacts[net] if other == x])
        cell.box("Metal1.pin", strip.left, strip.bottom, strip.right, strip.top)
    join = (snap(drains[0] - half), snap(y - VIA_CAP), snap(drains[-1] + half), snap(y + VIA_CAP))
    cell.box("Metal1", *join)
    cell.box("Metal1.pin", *join)
    cell.text("Metal1.text", net, drains[0], y)

    tracks = t.metal2_tracks(cell.width)
    if not any(join[0] <= track - VIA_REACH and track + VIA_REACH <= join[2] for track in tracks):
        track = min(one for one in tracks if one > join[2])
        finish.output_tab(cell, net, strip, track, y)


def inverter(name, drive, t):
    """flexcell's inverter of drive fingers, with the input left of the first gate."""
    cell = draw.Cell(name, t)
    placed = finish.place(cell, flexplan.plan(t, "inv", drive=drive), {"i": "A", "nq": "Y", "vss": "VSS", "vdd": "VDD"})
    gates = [x for x, _ in placed.gates]
    finish.input_pin(cell, "A", gates[0], -1, t.metal2_tracks(cell.width))
    fingers(cell, placed, gates, "Y")
    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    return cell


def reordered(plan, first=1):
    """First stage as rail, input gate, n1, or with two fingers as rail, input, n1, input, rail; then a
    break; then the output stage."""
    if first not in (1, 2):
        raise ValueError(f"{plan.name}: a first stage of {first} fingers is not drawn")

    def band(columns):
        stage, rest = list(columns[:3]), list(columns[2:])
        if [column.net for column in stage][1] != "i":
            raise ValueError(f"{plan.name}: the first stage is not where flexcell put it")
        turned = stage[::-1] + (stage[1:] if first == 2 else [])
        return tuple(turned + [BREAK] + rest)
    return dataclasses.replace(plan, nmos=band(plan.nmos), pmos=band(plan.pmos))


def buffer(name, drive, t, first=1, widths=None):
    """flexcell's buffer with an output stage of drive fingers and a first stage of first fingers.

    flexcell puts the first stage's output at the cell's left edge and shares a source with
    the output stage. Here the first stage is turned round and ends in its own diffusion, so
    that its output reaches the output gates' poly bar without crossing the input gate. A second
    first-stage finger mirrors the first about n1 and is joined to it by a poly bar in the gap.
    widths narrows devices as finish.place does, one value for each gate of a band.
    """
    cell = draw.Cell(name, t)
    nets = {"i": "A", "_i_n": "n1", "q": "Y", "vss": "VSS", "vdd": "VDD"}
    placed = finish.place(cell, reordered(flexplan.plan(t, "buf", drive=drive), first), nets, widths=widths)
    gates = [x for x, _ in placed.gates]
    inputs, outputs = gates[:first], gates[first:]
    y = t.gate_contact_y
    half = finish.STRAP / 2

    # input left of the first input gate
    finish.input_pin(cell, "A", inputs[0], -1, t.metal2_tracks(cell.width))
    gate_bar(cell, inputs)

    # n1: the first stage's drains joined across the gap, then over to a contact on the output gates' poly bar
    n1 = placed.contacts["n1"]
    x_n1 = n1[0][0]
    finish.signal_strip(cell, x_n1, [one for _, one in n1])
    contact = finish.gate_contact(cell, outputs[0], snap(outputs[0] - finish.PAD_OFFSET))
    cell.box("Metal1", snap(x_n1 - half), snap(y - VIA_CAP), snap(contact.right + RULES["M1.c1"]), snap(y + VIA_CAP))

    fingers(cell, placed, outputs, "Y")
    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    return cell


def tie(name, output, t):
    """flexcell's one_x1 cell, whose PMOS pulls "one" to VDD with its gate on "zero" and whose NMOS pulls "zero"
    to VSS with its gate on "one". output names the node that is the pin, "one" for TIEHI and "zero" for TIELO,
    and the other is the inner node n1.

    The gate column is cut between the bands. Each half reaches its gate contact along a bar in the gap,
    Gat.d from its own band's diffusion, and the contact's pad lies Gat.b beside the other half.
    """
    inner = {"one": "zero", "zero": "one"}[output]
    nets = {output: "Y", inner: "n1", "vss": "VSS", "vdd": "VDD"}
    half_gate, pad = RULES["Gat.a"] / 2, RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    cap = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    nmos_bar = (snap(t.nmos_top + RULES["Gat.d"]), snap(t.nmos_top + RULES["Gat.d"] + RULES["Gat.a"]))
    pmos_bar = (snap(t.pmos_bottom - RULES["Gat.d"] - RULES["Gat.a"]), snap(t.pmos_bottom - RULES["Gat.d"]))
    offset = half_gate + RULES["Gat.b"] + pad
    cell = draw.Cell(name, t)
    placed = finish.place(cell, flexplan.plan(t, "one"), nets, cuts={0: (nmos_bar[1], pmos_bar[0])})
    (x, _), = placed.gates

    # NMOS half left to a contact Cnt.e above its diffusion, PMOS half right to one Cnt.e below its own
    lower = (snap(x - offset), snap(t.nmos_top + RULES["Cnt.e"] + RULES["Cnt.a"] / 2))
    upper = (snap(x + offset), snap(t.pmos_bottom - RULES["Cnt.e"] - RULES["Cnt.a"] / 2))
    cell.box("GatPoly", snap(lower[0] - pad), snap(lower[1] - pad), snap(lower[0] + pad), snap(lower[1] + pad))
    cell.box("GatPoly", snap(lower[0]), nmos_bar[0], snap(x + half_gate), nmos_bar[1])
    cell.box("GatPoly", snap(upper[0] - pad), snap(upper[1] - pad), snap(upper[0] + pad), snap(upper[1] + pad))
    cell.box("GatPoly", snap(x - half_gate), pmos_bar[0], snap(upper[0]), pmos_bar[1])
    cell.contact(*lower)
    cell.contact(*upper)

    # "one": the PMOS drain down to the NMOS gate's contact; "zero": the NMOS drain up to the PMOS gate's contact
    split = (t.nmos_top + t.pmos_bottom) / 2
    strips = {}
    for net, (contact_x, contact_y), band in (("one", lower, "pmos"), ("zero", upper, "nmos")):
        column = [(cx, cy) for cx, cy in placed.contacts[nets[net]] if (cy > split) == (band == "pmos")]
        drain = column[0][0]
        strips[net] = finish.signal_strip(cell, drain, [cy for _, cy in column] + [contact_y])
        cell.box("Metal1", snap(min(drain, contact_x - cap)), snap(contact_y - cap), snap(max(drain, contact_x + cap)),
                 snap(contact_y + cap))

    # the pin: its strip and a tab to a Metal2 track at a Metal1 track along the strip
    strip = strips[output]
    track_x = min(t.metal2_tracks(cell.width), key=lambda one: abs(one - strip.center().x))
    rows = [one for one in t.metal1_tracks() if strip.bottom + VIA_CAP <= one <= strip.top - VIA_CAP]
    track_y = min(rows, key=lambda one: abs(one - strip.center().y))
    cell.box("Metal1.pin", strip.left, strip.bottom, strip.right, strip.top)
    finish.output_tab(cell, "Y", strip, track_x, track_y)
    cell.text("Metal1.text", "Y", track_x, track_y)

    (left, right), = placed.nmos
    draw.well_labels(cell, vpw_at=((left + right) / 2, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    return cell
