"""DFFR_X1: the flip-flop of DFFR_X1.cdl, placed by the finishing module and wired on the Chirb template.

flexcell cannot fit a flip-flop into this height, so the columns are listed here. Each
transmission gate and the clocked keeper device beside it form a crossed pair of cut gate
columns: one clock joins its two halves with a poly bar in the gap, and the other reaches
its two halves from Metal1 below the NMOS band, passing under the strip of the pair's middle
node. A poly line along the bottom of the cell carries clkn under the master, RESET_B from the
master to the slave, and s2 to the QN stage.
"""

import math
import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.kit import RULES

NAME = "DFFR_X1"
RAILS = ("VSS", "VDD")

# each band's diffusion and gate nets from left to right; "|" breaks the diffusion and "-" marks
# a node between devices in series, which has no contact
NMOS = ("clkn CLK VSS clkn clkp | D clkn m1 clkp -mn5 m2 VSS RESET_B -mn3 m1 m2 clkp s1 clkn -sn9 s2 -sn10 RESET_B VSS s1 s2 "
        "| Q s1 VSS s2 QN")
PMOS = ("clkn CLK VDD clkn clkp | D clkp m1 clkn -mp5 m2 VDD RESET_B m2 m1 VDD | m2 clkn s1 clkp sp9 s2 VDD RESET_B sp9 "
        "| VDD s1 s2 | Q s1 VDD s2 QN")
# NMOS and PMOS width of each gate, in the order above
WIDTHS = [
    (0.42, 0.64),   # MN0, MP0: clock inverters
    (0.42, 0.64),   # MN1, MP1
    (0.42, 0.64),   # MN2, MP2: master input gate
    (0.42, 0.42),   # MN5, MP5: master keeper
    (0.42, 0.42),   # MN6, MP6
    (0.57, 0.64),   # MN4, MP4: master NAND
    (0.57, 0.64),   # MN3, MP3
    (0.42, 0.64),   # MN7, MP7: slave input gate
    (0.42, 0.42),   # MN9, MP9: slave keeper
    (0.42, 0.42),   # MN10, MP10
    (0.42, 0.42),   # MN11, MP11
    (0.42, 0.64),   # MN8, MP8: slave inverter
    (0.57, 1.12),   # MN12, MP12: Q
    (0.57, 1.12),   # MN13, MP13: QN
]
CLK_GATE, CLKN_GATE, M2_GATE, NAND_RESET, M1_GATE = 0, 1, 4, 5, 6
S2_GATE, SLAVE_RESET, INVERTER, Q_GATE, QN_GATE = 9, 10, 11, 12, 13
# left gate of each crossed pair
MASTER, SLAVE = 2, 7
# least distance from gate k to gate k + 1 where the wiring needs more room than the devices
SPACING = {0: 0.9, 1: 1.4, 2: 1.13, 3: 0.6, 4: 1.62, 6: 1.4, 7: 1.13, 8: 0.6, 9: 0.6, 12: 1.0}
# Metal1 area (M1.d), in um2
METAL1_AREA = 0.09


def columns(text):
    """Plan columns of one band from its list of diffusion and gate nets."""
    result = []
    for run in text.split("|"):
        if result:
            result.append(flexplan.Column("break", ""))
        for k, word in enumerate(run.split()):
            if k % 2:
                result.append(flexplan.Column("gate", word))
            else:
                result.append(flexplan.Column("sd", word.lstrip("-"), not word.startswith("-")))
    return tuple(result)


def box(cell, layer, left, bottom, right, top):
    return cell.box(layer, snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))


def row(cell, y, left, right):
    """Metal1 of least width along y."""
    half = RULES["M1.a"] / 2
    return box(cell, "Metal1", left, y - half, right, y + half)


def riser(cell, x, bottom, top):
    """Metal1 of least width up x."""
    half = RULES["M1.a"] / 2
    return box(cell, "Metal1", x - half, bottom, x + half, top)


def tap(cell, x, y, line):
    """A contact on poly at (x, y) below the NMOS band, its pad reaching down into the bottom poly line."""
    reach = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    box(cell, "GatPoly", x - reach, line[0], x + reach, y + reach)
    return cell.contact(x, y)


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell(NAME, t)
    nmos_widths, pmos_widths = (list(one) for one in zip(*WIDTHS))
    names = {word.lstrip("-") for word in (NMOS + " " + PMOS).split() if word != "|"}

    # Metal1 rows of the gap, clear of the contacts of a full NMOS band and of a narrow PMOS device
    cap = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    half_wire = RULES["M1.a"] / 2
    pitch = RULES["M1.a"] + RULES["M1.b"]
    low = snap(finish.contact_rows(t.nmos_bottom, t.nmos_top)[-1] + cap + RULES["M1.b"] + half_wire)
    middle, high = snap(low + pitch), snap(low + 2 * pitch)
    top = snap(finish.contact_rows(snap(t.pmos_top - min(pmos_widths)), t.pmos_top)[0] - cap - RULES["M1.b"] - half_wire)
    below = t.metal1_tracks()[0]
    # a crossed pair's poly bar clears the lower gate contact, and the upper gate contact clears the bar
    half_gate = RULES["Gat.a"] / 2
    contact_pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    cross = snap(low + contact_pad + RULES["Gat.b"] + half_gate)
    upper = snap(cross + half_gate + RULES["Gat.b"] + contact_pad)
    # half of Gat.b to the cell edge, for the line of a flipped neighbour
    line = (snap(RULES["Gat.b"] / 2), snap(RULES["Gat.b"] / 2 + RULES["Gat.a"]))
    cuts = {}
    for left in (MASTER, SLAVE):
        cuts[left] = (cross + half_gate, upper - contact_pad)
        cuts[left + 1] = (low + contact_pad, cross - half_gate)

    plan = flexplan.Plan(NAME, columns(NMOS), columns(PMOS), ())
    placed = finish.place(cell, plan, {net: net for net in names}, RAILS, {"nmos": nmos_widths, "pmos": pmos_widths},
                          cuts, SPACING)
    x = [gate for gate, _ in placed.gates]
    tracks = t.metal2_tracks(cell.width)
    offset, space, strap = finish.PAD_OFFSET, RULES["M1.b"], finish.STRAP / 2
    via_x = RULES["V1.a"] / 2 + RULES["V1.c"]
    via_y = RULES["V1.a"] / 2 + RULES["V1.c1"]
    split = (t.nmos_top + t.pmos_bottom) / 2

    def contacts(net, band):
        """(x, [y]) of each contact column of net in one band, from left to right."""
        found = {}
        for cx, cy in placed.contacts[net]:
            if (cy < split) == (band == "nmos"):
                found.setdefault(cx, []).append(cy)
        return sorted((cx, sorted(ys)) for cx, ys in found.items())

    def full_strip(net, bottom=None):
        """The strip over the one column of net that has contacts in both bands."""
        nmos, pmos = dict(contacts(net, "nmos")), dict(contacts(net, "pmos"))
        cx, = set(nmos) & set(pmos)
        return finish.signal_strip(cell, cx, nmos[cx] + pmos[cx], bottom=bottom)

    def pin_strip(net):
        strip = full_strip(net)
        cell.box("Metal1.pin", strip.left, strip.bottom, strip.right, strip.top)
        cell.text("Metal1.text", net, strip.center().x, t.gate_contact_y)
        return strip

    def nearest(lowest, highest, near):
        inside = [one for one in tracks if lowest - 1e-6 <= one <= highest + 1e-6]
        if not inside:
            raise ValueError(f"{NAME}: no Metal2 track between x = {lowest:.3f} and {highest:.3f} um")
        return min(inside, key=lambda one: abs(one - near))

    # clock inverters: clkn to the second inverter's gate along the lower row; clkp down below the band
    clkn_strip = full_strip("clkn")
    finish.gate_contact(cell, x[CLKN_GATE], x[CLKN_GATE] - offset, low)
    row(cell, low, clkn_strip.left, x[CLKN_GATE] - offset + cap)
    clkp_strip = full_strip("clkp", bottom=below - half_wire)

    # CLK on track 5, above the clkn row
    contact = finish.input_pin(cell, "CLK", x[CLK_GATE], +1, tracks, t.metal1_tracks()[4])
    track = min(one for one in tracks if one >= contact.center().x)
    if clkp_strip.left - max(track + via_x, contact.right + RULES["M1.c1"]) < space - 1e-6:
        raise ValueError(f"{NAME}: the CLK pin's Metal2 track lies too close to the clkp strip")

    # D: the outer column of the master input gate, with a tab left to a Metal2 track
    d_strip = pin_strip("D")
    track = nearest(clkp_strip.right + space + via_x, d_strip.left + via_x, d_strip.left)
    finish.output_tab(cell, "D", d_strip, track, t.gate_contact_y)

    # clkn along the bottom poly line from the second inverter to the master input gate, and up to
    # Metal1 right of the master's VSS strap
    vss_master = contacts("VSS", "nmos")[1][0]
    clkn_tap = snap(vss_master + strap + space + cap)
    for gate in (CLKN_GATE, MASTER):
        box(cell, "GatPoly", x[gate] - half_gate, line[0], x[gate] + half_gate, t.nmos_bottom)
    box(cell, "GatPoly", x[CLKN_GATE] - half_gate, line[0], clkn_tap + contact_pad, line[1])
    tap(cell, clkn_tap, below, line)

    # crossed pairs
    for left in (MASTER, SLAVE):
        box(cell, "GatPoly", x[left] - half_gate, cross - half_gate, x[left + 1] + half_gate, cross + half_gate)
        finish.gate_contact(cell, x[left], x[left] + offset, upper)
        riser(cell, x[left] + offset, below - half_wire, upper + cap)
        finish.gate_contact(cell, x[left + 1], x[left + 1] + offset, low)
        riser(cell, x[left + 1] + offset, below - half_wire, low)
        row(cell, low, x[left + 1] + offset - cap, x[left + 1] + offset + cap)

    # clkp below the band to the master pair, and along the lower row to the slave's NMOS half
    row(cell, below, clkp_strip.left, x[MASTER + 1] + offset + half_wire)
    finish.gate_contact(cell, x[SLAVE], x[SLAVE] - offset, low)
    row(cell, low, x[MASTER + 1] + offset, x[SLAVE] - offset + cap)
    # clkn below the band from the tap to the slave pair
    row(cell, below, clkn_tap - cap, x[SLAVE + 1] + offset + half_wire)

    # m1 along the middle row to the NAND
    m1_strip = full_strip("m1")
    finish.gate_contact(cell, x[M1_GATE], x[M1_GATE] + offset, middle)
    row(cell, middle, m1_strip.left, x[M1_GATE] + offset + cap)

    # m2 along the high row from the keeper's gate and the NAND's PMOS drain to the slave input
    finish.gate_contact(cell, x[M2_GATE], x[M2_GATE] + offset, high)
    (nand_x, nand_rows), (slave_x, slave_rows) = contacts("m2", "pmos")
    (drain_x, drain_rows), = contacts("m2", "nmos")
    finish.signal_strip(cell, nand_x, nand_rows, bottom=high - half_wire)
    finish.signal_strip(cell, slave_x, slave_rows)
    # the NAND's NMOS drain shares no x with a PMOS m2 column, so a Metal2 jumper on a Metal2 track
    # brings it up to a Metal1 tab from the slave input's PMOS column
    vdd_nand = min(cx for cx, _ in contacts("VDD", "pmos") if cx > x[M1_GATE])
    jumper = nearest(vdd_nand + strap + space + via_x, slave_x, drain_x)
    pmos_y, nmos_y = snap(sum(slave_rows) / len(slave_rows)), drain_rows[0]
    box(cell, "Metal1", jumper - via_x, pmos_y - via_y, slave_x + strap, pmos_y + via_y)
    row(cell, high, x[M2_GATE] + offset - cap, jumper + half_wire)
    riser(cell, jumper, high, pmos_y)
    # the jumper's NMOS pad touches no other Metal1, so it keeps M1.d
    pad_left, pad_right = min(drain_x - strap, jumper - via_x), max(drain_x + strap, jumper + via_x)
    grow = max(0.0, math.ceil((METAL1_AREA / (2 * via_y) - (pad_right - pad_left)) / 2 / draw.GRID - 1e-9) * draw.GRID)
    box(cell, "Metal1", pad_left - grow, nmos_y - via_y, pad_right + grow, nmos_y + via_y)
    for y in (nmos_y, pmos_y):
        cell.via1(jumper, y)
    half_metal2 = RULES["Mn.a"] / 2
    box(cell, "Metal2", jumper - half_metal2, nmos_y - via_y, jumper + half_metal2, pmos_y + via_y)

    # RESET_B along the bottom poly line from the NAND to the slave keeper; its pin is a contact on
    # that line at the slave's gate, with a bar on track 1 to a Metal2 track
    for gate in (NAND_RESET, SLAVE_RESET):
        box(cell, "GatPoly", x[gate] - half_gate, line[0], x[gate] + half_gate, t.nmos_bottom)
    box(cell, "GatPoly", x[NAND_RESET] - half_gate, line[0], x[SLAVE_RESET] + half_gate, line[1])
    contact = tap(cell, x[SLAVE_RESET], below, line)
    clkn_riser = x[SLAVE + 1] + offset + half_wire
    vss_slave = contacts("VSS", "nmos")[2][0]
    track = nearest(clkn_riser + space + via_y, vss_slave - strap - space - via_y, x[SLAVE_RESET])
    cell.pin("Metal1", "RESET_B", snap(min(contact.left - RULES["M1.c1"], track - via_y)), snap(below - via_x),
             snap(max(contact.right + RULES["M1.c1"], track + via_y)), snap(below + via_x), (x[SLAVE_RESET], below))

    # s1 along the middle row to the slave inverter, and on a poly bar under the s2 and Q strips to the Q stage
    s1_strip = full_strip("s1")
    finish.gate_contact(cell, x[INVERTER], x[INVERTER] - offset, middle)
    row(cell, middle, s1_strip.left, x[INVERTER] - offset + cap)
    box(cell, "GatPoly", x[INVERTER] - half_gate, middle - half_gate, x[Q_GATE] + half_gate, middle + half_gate)

    # sp9: the slave keeper's two PMOS nodes joined along the top row
    (first_x, first_rows), (last_x, last_rows) = contacts("sp9", "pmos")
    finish.signal_strip(cell, first_x, first_rows, bottom=top - half_wire)
    finish.signal_strip(cell, last_x, last_rows, bottom=top - half_wire)
    row(cell, top, first_x, last_x)

    # s2 along the high row to the slave keeper, and down to the bottom poly line, which runs to the QN stage
    s2_strip = full_strip("s2", bottom=below - half_wire)
    finish.gate_contact(cell, x[S2_GATE], x[S2_GATE] + offset, high)
    row(cell, high, x[S2_GATE] + offset - cap, s2_strip.right)
    s2_tap = snap(x[INVERTER] + half_gate + RULES["Gat.b"] + contact_pad)
    tap(cell, s2_tap, below, line)
    row(cell, below, s2_strip.left, s2_tap + cap)
    box(cell, "GatPoly", x[QN_GATE] - half_gate, line[0], x[QN_GATE] + half_gate, t.nmos_bottom)
    box(cell, "GatPoly", s2_tap - contact_pad, line[0], x[QN_GATE] + half_gate, line[1])

    # Q and QN: the output strips, with tabs on the gap's track to two Metal2 tracks between them
    q_strip, qn_strip = pin_strip("Q"), pin_strip("QN")
    q_track = min(one for one in tracks if one - via_x >= q_strip.left - 1e-6)
    qn_track = max(one for one in tracks if one + via_x <= qn_strip.right + 1e-6)
    if qn_track - q_track < 2 * via_x + space:
        raise ValueError(f"{NAME}: the Q and QN tabs have no two Metal2 tracks apart")
    finish.output_tab(cell, "Q", q_strip, q_track, t.gate_contact_y)
    finish.output_tab(cell, "QN", qn_strip, qn_track, t.gate_contact_y)

    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
