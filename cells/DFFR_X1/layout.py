import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.finish import HALF
from chirb.kit import RULES

NAME = "DFFR_X1"
RAILS = ("VSS", "VDD")

# each band's diffusion and gate nets from left to right; "|" breaks the diffusion, "-" marks a
# diffusion without contacts, and a gate named HALF has no device in that band
NMOS = ("VSS CLK clkn CLK VSS clkn clkp | VSS RESET_B dm D -m1 ~ m1 clkn m2 ~ -m2 clkp mk m3 VSS m2 m3 | "
        "VSS m3 m4 clkp -s1 ~ s1 clkn sk s2 VSS s1 s2 | Q s1 VSS s1 qb | VSS qb QN")
PMOS = ("VDD CLK clkn CLK VDD clkn clkp | dm RESET_B VDD D m1 RESET_B VDD | m1 clkp m2 | VDD RESET_B m2 clkn mk m3 VDD m2 m3 | "
        "VDD m3 m4 clkn s1 | VDD RESET_B s1 clkp sk s2 VDD s1 s2 | Q s1 VDD s1 qb | VDD qb QN")
# NMOS and PMOS width of each gate; a HALF band takes the width of the diffusion that runs under it
WIDTHS = [
    (0.57, 0.42),   # clock inverter, two fingers
    (0.57, 0.42),
    (0.57, 1.12),   # clkp inverter
    (0.57, 0.30),   # data input
    (0.42, 0.62),
    (0.42, 0.42),
    (0.30, 0.42),   # master gate
    (0.30, 0.42),
    (0.30, 0.30),   # master keeper
    (0.30, 0.30),
    (0.42, 0.64),   # master inverter
    (0.57, 1.12),   # slave driver
    (0.57, 1.00),   # slave gate
    (0.57, 0.42),
    (0.30, 0.30),   # slave keeper
    (0.30, 0.30),
    (0.30, 0.42),   # slave inverter
    (0.57, 1.12),   # Q
    (0.42, 0.64),   # QN driver
    (0.57, 1.12),   # QN
]
# least distance from gate k to gate k + 1 where the wiring needs more room than the devices
SPACING = {1: 0.6, 7: 0.58, 9: 0.6, 15: 0.6}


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


def gates_of(text):
    return [word for run in text.split("|") for k, word in enumerate(run.split()) if k % 2]


HALF_GATE = RULES["Gat.a"] / 2
HALF_WIRE = RULES["M1.a"] / 2
CAP = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
CONTACT_PAD = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
# the bottom poly line, half of Gat.b from the cell edge for a flipped neighbour's line
LINE = (snap(RULES["Gat.b"] / 2), snap(RULES["Gat.b"] / 2 + RULES["Gat.a"]))
# Metal1 rows of the gap, clear of the contacts of a full NMOS band
LOW = 1.375
# contacts on a gate above a 0.57 um NMOS device, Cnt.e clear of its diffusion
WIDE = 1.49
# taps below the NMOS band, M1.b clear of the VSS rail
TAP = 0.45
# a tap under a contacted NMOS column pair, its Metal1 pad M1.b clear of both the rail and the columns
TAP_UNDER = 0.425
# Metal1 area (M1.d), in um2
METAL1_AREA = 0.09
MIDDLE = 1.715
HIGH = 2.055
# the row under the contacts of a PMOS band of 0.42 um or less, clear of the VDD straps
TOP = 2.49
# the bottom Metal2 line of clkn and the top one of RESET_B, clear of the via stacks that a power
# grid may land on the rails
CLKN_LINE = 0.46
RESET_LINE = 2.9
# the clkp bars of the master and slave gate pairs
BAR_MASTER = 1.645
BAR_SLAVE = 1.425


class Wiring:
    """Metal1, poly and Metal2 shapes of one cell, placed from the finished columns."""

    def __init__(self, cell, t, placed):
        self.cell, self.t, self.placed = cell, t, placed
        self.split = (t.nmos_top + t.pmos_bottom) / 2

    def box(self, layer, left, bottom, right, top):
        return self.cell.box(layer, snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))

    def poly(self, left, bottom, right, top):
        return self.box("GatPoly", left, bottom, right, top)

    def row(self, y, left, right):
        """Metal1 of least width along y."""
        return self.box("Metal1", left, y - HALF_WIRE, right, y + HALF_WIRE)

    def riser(self, x, bottom, top):
        return self.box("Metal1", x - HALF_WIRE, bottom, x + HALF_WIRE, top)

    def contacts(self, net, band):
        """(x, [y]) of each contact column of net in one band, from left to right."""
        found = {}
        for cx, cy in self.placed.contacts[net]:
            if (cy < self.split) == (band == "nmos"):
                found.setdefault(cx, []).append(cy)
        return sorted((cx, sorted(ys)) for cx, ys in found.items())

    def column(self, net, band=None):
        """x of the one contact column of net, in both bands or in the band given."""
        if band:
            found = [cx for cx, _ in self.contacts(net, band)]
        else:
            found = sorted(set(dict(self.contacts(net, "nmos"))) & set(dict(self.contacts(net, "pmos"))))
        if len(found) != 1:
            raise ValueError(f"{NAME}: {net} has {len(found)} contact columns {'in ' + band if band else 'in both bands'}")
        return found[0]

    def full_strip(self, net, bottom=None, top=None):
        """The strip over the one column of net that has contacts in both bands."""
        cx = self.column(net)
        rows = dict(self.contacts(net, "nmos"))[cx] + dict(self.contacts(net, "pmos"))[cx]
        return finish.signal_strip(self.cell, cx, rows, bottom=bottom)

    def via(self, x, y, along_x=False):
        """A Via1 with its Metal1 and Metal2 pads, the end caps along y unless along_x."""
        half = RULES["V1.a"] / 2
        side, cap = half + RULES["V1.c"], half + RULES["V1.c1"]
        width, height = (cap, side) if along_x else (side, cap)
        self.cell.via1(x, y)
        self.box("Metal1", x - width, y - height, x + width, y + height)
        side2, cap2 = half + 0.005, half + RULES["Mn.c1"]
        width2, height2 = (cap2, side2) if along_x else (side2, cap2)
        return self.box("Metal2", x - width2, y - height2, x + width2, y + height2)

    def metal2(self, x0, y0, x1, y1):
        """Metal2 of least width from (x0, y0) to (x1, y1), along x or along y."""
        half = RULES["Mn.a"] / 2
        if abs(y1 - y0) < 1e-9:
            return self.box("Metal2", x0, y0 - half, x1, y0 + half)
        return self.box("Metal2", x0 - half, y0, x0 + half, y1)

    def gate_via(self, gate_x, contact_x, y, along_x=False, extend=False, grow=0):
        """A gate contact at (contact_x, y) with a Via1 on it; with extend, the column's poly is drawn
        down to the contact as well. grow (-1 or +1) widens the Metal1 pad to M1.d towards that side."""
        if extend:
            self.poly(gate_x - HALF_GATE, y - CONTACT_PAD, gate_x + HALF_GATE, self.t.pmos_top)
        finish.gate_contact(self.cell, gate_x, contact_x, y)
        self.via(contact_x, y, along_x)
        if abs(grow) == 2:
            half = RULES["V1.a"] / 2
            width = 2 * (half + (RULES["V1.c1"] if along_x else RULES["V1.c"]))
            height = snap(METAL1_AREA / width + draw.GRID)
            cap = half + (RULES["V1.c"] if along_x else RULES["V1.c1"])
            bottom = y - height / 2 if grow > 0 else y + cap - height
            self.box("Metal1", contact_x - width / 2, bottom, contact_x + width / 2, bottom + height)
        elif grow:
            half = RULES["V1.a"] / 2
            side, cap = (half + RULES["V1.c1"], half + RULES["V1.c"]) if along_x else (half + RULES["V1.c"], half + RULES["V1.c1"])
            width = snap(METAL1_AREA / (2 * cap) + draw.GRID)
            near, far = contact_x + grow * side, contact_x - grow * side + grow * width
            self.box("Metal1", near - grow * 2 * side, y - cap, far, y + cap)
        return contact_x, y

    def reach(self, gate_x, side, y, from_x):
        """A gate contact beside the column at gate_x (side -1 left, +1 right) joined to from_x along y."""
        contact_x = gate_x + side * finish.PAD_OFFSET
        finish.gate_contact(self.cell, gate_x, contact_x, y)
        toward = 1 if contact_x > from_x else -1
        self.row(y, from_x, contact_x + toward * CAP)

    def bar(self, nmos_x, pmos_x, y):
        """A poly bar at y from the NMOS half at nmos_x, which reaches down into the bottom poly line,
        to the PMOS half at pmos_x."""
        self.poly(nmos_x - HALF_GATE, LINE[0], nmos_x + HALF_GATE, y + HALF_GATE)
        self.poly(pmos_x - HALF_GATE, y - HALF_GATE, pmos_x + HALF_GATE, self.t.pmos_top)
        self.poly(min(nmos_x, pmos_x) - HALF_GATE, y - HALF_GATE, max(nmos_x, pmos_x) + HALF_GATE, y + HALF_GATE)

    def meet(self, net):
        """net's NMOS column risen to the row under the PMOS contacts, which joins its PMOS columns; the
        NMOS column's x."""
        nmos = self.column(net, "nmos")
        self.strip(net, "nmos", TOP + HALF_WIRE)
        pmos = [cx for cx, _ in self.contacts(net, "pmos")]
        for cx in pmos:
            self.strip_at(cx, "pmos", TOP - HALF_WIRE)
        self.row(TOP, min(pmos + [nmos]), max(pmos + [nmos]))
        return nmos

    def tap(self, x, y, along_x=False):
        """A contact on poly at (x, y) below the NMOS band, its pad reaching down into the bottom poly line."""
        self.poly(x - CONTACT_PAD, LINE[0], x + CONTACT_PAD, y + CONTACT_PAD)
        contact = self.cell.contact(x, y)
        cap_x, cap_y = (RULES["M1.c1"], 0) if along_x else (0, RULES["M1.c1"])
        self.box("Metal1", contact.left - cap_x, contact.bottom - cap_y, contact.right + cap_x, contact.top + cap_y)
        return contact

    def jumper(self, net, low=0.92, high=2.44):
        """The NMOS and PMOS columns of net joined on Metal2, so that the gap's rows pass between them."""
        cx = self.column(net)
        (_, nmos), = [item for item in self.contacts(net, "nmos") if abs(item[0] - cx) < 1e-6]
        (_, pmos), = [item for item in self.contacts(net, "pmos") if abs(item[0] - cx) < 1e-6]
        cap = RULES["V1.a"] / 2 + RULES["V1.c1"]
        self.box("Metal1", cx - finish.STRAP / 2, min(nmos) - CAP, cx + finish.STRAP / 2,
                 max(max(nmos) + CAP, low + cap, min(nmos) - CAP + METAL1_AREA / finish.STRAP))
        finish.signal_strip(self.cell, cx, pmos, bottom=min(min(pmos) - CAP, high - cap))
        self.via(cx, low)
        self.via(cx, high)
        self.metal2(cx, low, cx, high)

    def pin(self, net, contact, track, y):
        """A Metal1 pin from a gate contact to the crossing of a Metal2 track and the Metal1 track y."""
        half_x = RULES["V1.a"] / 2 + RULES["V1.c1"]
        half_y = RULES["V1.a"] / 2 + RULES["V1.c"]
        left, right = min(contact.left - RULES["M1.c1"] + 0.05, track - half_x), max(contact.right + RULES["M1.c1"] - 0.05, track + half_x)
        self.box("Metal1", contact.left, contact.bottom - RULES["M1.c1"], contact.right, contact.top + RULES["M1.c1"])
        self.cell.pin("Metal1", net, snap(left), snap(y - half_y), snap(right), snap(y + half_y), (track, y))

    def strip_at(self, cx, band, reach):
        found = [cy for net, points in self.placed.contacts.items() for px, cy in points
                 if abs(px - cx) < 1e-6 and (cy < self.split) == (band == "nmos")]
        if band == "nmos":
            return self.box("Metal1", cx - finish.STRAP / 2, min(found) - CAP, cx + finish.STRAP / 2, max(max(found) + CAP, reach))
        return finish.signal_strip(self.cell, cx, found, bottom=min(min(found) - CAP, reach))

    def strip(self, net, band, reach):
        """The strip over one band's column of net, reaching into the gap to y = reach."""
        (cx, rows), = self.contacts(net, band)
        if band == "nmos":
            return self.box("Metal1", cx - finish.STRAP / 2, min(rows) - CAP, cx + finish.STRAP / 2, max(max(rows) + CAP, reach))
        return finish.signal_strip(self.cell, cx, rows, bottom=min(min(rows) - CAP, reach))


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell(NAME, t)
    nmos_widths, pmos_widths = (list(one) for one in zip(*WIDTHS))
    names = {word.lstrip("-") for word in (NMOS + " " + PMOS).split() if word not in ("|", HALF)}

    # cut columns: the NMOS half ends at the end cap, the PMOS half starts at its end cap
    cuts = {}
    for k, (nmos, pmos) in enumerate(zip(gates_of(NMOS), gates_of(PMOS))):
        if nmos != pmos:
            cuts[k] = (t.nmos_bottom + nmos_widths[k] + RULES["Gat.c"], t.pmos_top - pmos_widths[k] - RULES["Gat.c"])

    plan = flexplan.Plan(NAME, columns(NMOS), columns(PMOS), ())
    placed = finish.place(cell, plan, {net: net for net in names}, RAILS, {"nmos": nmos_widths, "pmos": pmos_widths},
                          cuts, SPACING)
    x = [gate for gate, _ in placed.gates]
    tracks = t.metal2_tracks(cell.width)
    wire = Wiring(cell, t, placed)
    pin_y = t.metal1_tracks()[3]

    # clock inverters: CLK joins its two columns under the clkn strip, and clkn reaches the second
    # inverter's gate along the middle row
    wire.full_strip("clkn")
    clkp_strip = wire.full_strip("clkp", bottom=TAP - HALF_WIRE)
    finish.input_pin(cell, "CLK", x[0], -1, tracks, pin_y)
    wire.poly(x[0], pin_y - HALF_GATE, x[1], pin_y + HALF_GATE)
    wire.reach(x[2], -1, MIDDLE, wire.column("clkn"))

    # clkp runs on the bottom poly line from a tap right of its strip to the clkp halves of the two
    # gate pairs, and on a poly bar in each pair to the other clkp half
    below = TAP
    tap_x = snap(x[2] + HALF_GATE + RULES["Gat.b"] + CONTACT_PAD)
    wire.tap(tap_x, below)
    wire.row(below, clkp_strip.center().x, tap_x)
    wire.poly(tap_x - CONTACT_PAD, LINE[0], x[12] + HALF_GATE, LINE[1])

    # clkn runs on the bottom Metal2 line from a via on its strip
    clkn_x = wire.column("clkn")
    wire.via(clkn_x, LOW - 0.175)
    wire.metal2(clkn_x, CLKN_LINE, clkn_x, LOW - 0.175)
    clkn_drops = [(clkn_x, LOW - 0.175)]

    # data input: dm joins its NMOS and PMOS columns high in the gap, and m1 joins its three columns
    # along the row under the PMOS contacts
    dm_y = HIGH + 0.15
    wire.strip("dm", "pmos", dm_y - HALF_WIRE)
    wire.strip("dm", "nmos", dm_y + HALF_WIRE)
    wire.row(dm_y, wire.column("dm", "pmos"), wire.column("dm", "nmos"))
    wire.meet("m1")

    # RESET_B of the data input: a contact left of its column with the RESET_B pin, and a contact on
    # the half column of m1; both go up to the RESET_B line on Metal2
    reset = []
    reset.append(wire.gate_via(x[3], x[3] - finish.PAD_OFFSET, WIDE, grow=-1))
    reset.append(wire.gate_via(x[5], x[5], HIGH + 0.045, along_x=True, extend=True, grow=-1))

    # D: a contact right of its column, with a tab on the gap's track to a Metal2 track
    contact = finish.gate_contact(cell, x[4], x[4] + finish.PAD_OFFSET, pin_y - 0.13)
    track = min(tracks, key=lambda one: abs(one - contact.center().x))
    wire.pin("D", contact, track, pin_y)

    # master gate pair: mTG's NMOS half takes clkn from a contact, the keeper gate's PMOS half from a
    # contact left of it, and clkp joins kTG's NMOS half, on the bottom line, to mTG's PMOS half by a bar
    wire.bar(x[8], x[6], BAR_MASTER)
    clkn_drops.append(wire.gate_via(x[6], x[6], LOW - 0.125, grow=2))
    clkn_drops.append(wire.gate_via(x[8], x[8] - 0.16, HIGH - 0.015, extend=True, grow=-2))
    reset.append(wire.gate_via(x[7], x[7] - 0.1, HIGH - 0.015, extend=True, grow=-2))

    # m2: its NMOS column rises to the row under the PMOS contacts, which joins both PMOS columns,
    # and reaches the master inverter's gate along a low row; mk crosses it on a Metal2 jumper
    m2_nmos = wire.meet("m2")
    wire.jumper("mk")
    m2_y, m3_y = LOW + 0.075, HIGH - 0.105
    wire.reach(x[10], -1, m2_y, m2_nmos)

    # m3: along a high row to the keeper inverter's gate, and along a low row to the slave driver's
    wire.full_strip("m3")
    m3_x = wire.column("m3")
    wire.reach(x[9], +1, m3_y, m3_x)
    wire.reach(x[11], -1, WIDE, m3_x)
    wire.full_strip("m4")

    # slave gate pair: TG1's NMOS half takes clkp from the bottom line and passes it on a bar to the
    # keeper gate's PMOS half; TG1's PMOS half takes clkn from a contact, and the keeper gate's NMOS
    # half from a tap on a short piece of the bottom line below it
    wire.bar(x[12], x[14], BAR_SLAVE)
    clkn_drops.append(wire.gate_via(x[12], x[12] + finish.PAD_OFFSET, HIGH - 0.225, along_x=True, extend=True, grow=-2))
    wire.poly(x[14] - HALF_GATE, LINE[0], x[14] + HALF_GATE, t.nmos_bottom)
    wire.tap(x[14], TAP_UNDER, along_x=True)
    wire.via(x[14], TAP_UNDER, along_x=True)
    wire.box("Metal1", x[14] - METAL1_AREA / 0.42, TAP_UNDER - 0.105, x[14] + METAL1_AREA / 0.42, TAP_UNDER + 0.105)
    clkn_drops.append((x[14], TAP_UNDER))
    contact_x, contact_y = wire.gate_via(x[13], x[13] - 0.14, HIGH - 0.055, extend=True, grow=-1)
    reset.append((contact_x, contact_y))
    track = min(tracks, key=lambda one: abs(one - contact_x))
    half_x, half_y = RULES["V1.a"] / 2 + RULES["V1.c1"], RULES["V1.a"] / 2 + RULES["V1.c"]
    reset_y = t.metal1_tracks()[4]
    wire.box("Metal1", min(track - half_x, contact_x - half_y), contact_y - half_y, max(track + half_x, contact_x + half_y),
             reset_y + half_y)
    cell.pin("Metal1", "RESET_B", snap(track - half_x), snap(reset_y - half_y), snap(track + half_x), snap(reset_y + half_y),
             (track, reset_y))

    # s1: its NMOS and PMOS columns meet on the row under the PMOS contacts; it reaches the slave
    # inverter's gate along a low row, crossing sk on a Metal2 jumper, and the Q and QN drivers'
    # gates on the bottom poly line
    s1_nmos = wire.meet("s1")
    wire.jumper("sk")
    s1_y, s2_y = LOW + 0.075, HIGH - 0.105
    wire.reach(x[16], -1, s1_y, s1_nmos)
    for k in (16, 17, 18):
        wire.poly(x[k] - HALF_GATE, LINE[0], x[k] + HALF_GATE, t.nmos_bottom)
    wire.poly(x[16] - HALF_GATE, LINE[0], x[18] + HALF_GATE, LINE[1])

    # s2 along a high row to the keeper inverter's gate
    wire.full_strip("s2")
    wire.reach(x[15], +1, s2_y, wire.column("s2"))

    # qb to the QN driver's gate
    wire.full_strip("qb")
    wire.reach(x[19], -1, WIDE, wire.column("qb"))

    # the Metal2 lines and their drops
    right = max(cx for cx, _ in clkn_drops)
    wire.metal2(min(cx for cx, _ in clkn_drops) - 0.1, CLKN_LINE, right + 0.1, CLKN_LINE)
    for cx, cy in clkn_drops[1:]:
        wire.metal2(cx, CLKN_LINE, cx, cy)
    wire.metal2(min(cx for cx, _ in reset) - 0.1, RESET_LINE, max(cx for cx, _ in reset) + 0.1, RESET_LINE)
    for cx, cy in reset:
        wire.metal2(cx, cy, cx, RESET_LINE)

    # outputs
    for net in ("Q", "QN"):
        strip = wire.full_strip(net)
        track = min(one for one in tracks if one > strip.center().x)
        finish.output_tab(cell, net, strip, track, pin_y)
        cell.text("Metal1.text", net, strip.center().x, pin_y)

    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)
    return placed


if __name__ == "__main__":
    build(sys.argv[1])
