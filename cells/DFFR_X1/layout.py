import sys

from chirb import draw, finish, flexplan, template
from chirb.draw import snap
from chirb.finish import CONTACT_PAD, HALF, HALF_GATE, HALF_WIRE, LINE, METAL1_AREA, VIA_CAP, VIA_SIDE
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


CAP = RULES["Cnt.a"] / 2 + RULES["M1.c1"]

# rows of the gap
LOW = 1.375
MIDDLE = 1.715
HIGH = 2.055
# under the contacts of a PMOS band of 0.42 um or less, clear of the VDD straps
TOP = 2.49
# a gate contact above a 0.57 um NMOS device, Cnt.e clear of its diffusion
WIDE = 1.49
# taps below the NMOS band, M1.b clear of the VSS rail; under a pair of contacted NMOS columns the
# tap's pad lies along x to clear both
TAP = 0.45
TAP_UNDER = 0.425

# The clkn line runs under the NMOS band and the RESET_B line over the PMOS band, each 0.46 um from
# the rail so that a power grid's via stack on the rail keeps Mn.b to it.
CLKN_LINE = 0.46
RESET_LINE = 2.9
# the clkp bars of the master and slave gate pairs
BAR_MASTER = 1.645
BAR_SLAVE = 1.425
# gate contacts of the pairs and the half columns, each Gat.b clear of its pair's bar and M1.b clear of
# the rows above and below
CLKN_VIA = 1.2
DM_ROW = 2.205
MASTER_NMOS = 1.25
MASTER_PMOS = 2.04
SLAVE_PMOS = 1.83
M1_RESET = 2.1
S1_RESET = 2.0
LOW_GATES = 1.45
HIGH_GATES = 1.95
D_CONTACT = 1.55


class Wiring:
    """Metal1, poly and Metal2 of one cell, placed from its finished columns."""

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

    def metal2(self, x0, y0, x1, y1):
        """Metal2 of least width from (x0, y0) to (x1, y1), along x or along y."""
        half = RULES["Mn.a"] / 2
        if abs(y1 - y0) < 1e-9:
            return self.box("Metal2", x0, y0 - half, x1, y0 + half)
        return self.box("Metal2", x0 - half, y0, x0 + half, y1)

    def contacts(self, band, net=None, at=None):
        """(x, [y]) of each contact column in one band, of net or at x, from left to right."""
        found = {}
        for name, points in self.placed.contacts.items():
            for cx, cy in points:
                if (net in (None, name) and (at is None or abs(cx - at) < 1e-6)
                        and (cy < self.split) == (band == "nmos")):
                    found.setdefault(cx, []).append(cy)
        return sorted((cx, sorted(ys)) for cx, ys in found.items())

    def column(self, net, band=None):
        """x of the one contact column of net, in both bands or in the band given."""
        if band:
            found = [cx for cx, _ in self.contacts(band, net)]
        else:
            found = sorted(set(dict(self.contacts("nmos", net))) & set(dict(self.contacts("pmos", net))))
        if len(found) != 1:
            raise ValueError(f"{NAME}: {net} has {len(found)} contact columns {'in ' + band if band else 'in both bands'}")
        return found[0]

    def full_strip(self, net, bottom=None):
        """The strip over the one column of net that has contacts in both bands."""
        cx = self.column(net)
        rows = dict(self.contacts("nmos", net))[cx] + dict(self.contacts("pmos", net))[cx]
        return finish.signal_strip(self.cell, cx, rows, bottom=bottom)

    def strip(self, band, cx, reach):
        """The strip over one band's contact column at cx, reaching into the gap to y = reach."""
        (_, rows), = self.contacts(band, at=cx)
        if band == "nmos":
            return self.box("Metal1", cx - finish.STRAP / 2, min(rows) - CAP, cx + finish.STRAP / 2, max(max(rows) + CAP, reach))
        return finish.signal_strip(self.cell, cx, rows, bottom=min(min(rows) - CAP, reach))

    def meet(self, net):
        """net's NMOS column risen to the row under the PMOS contacts, which joins its PMOS columns; the
        NMOS column's x."""
        nmos = self.column(net, "nmos")
        self.strip("nmos", nmos, TOP + HALF_WIRE)
        pmos = [cx for cx, _ in self.contacts("pmos", net)]
        for cx in pmos:
            self.strip("pmos", cx, TOP - HALF_WIRE)
        self.row(TOP, min(pmos + [nmos]), max(pmos + [nmos]))
        return nmos

    def via(self, x, y, along_x=False):
        """A Via1 with its Metal1 and Metal2 pads, the end caps along y unless along_x."""
        width, height = (VIA_CAP, VIA_SIDE) if along_x else (VIA_SIDE, VIA_CAP)
        self.cell.via1(x, y)
        self.box("Metal1", x - width, y - height, x + width, y + height)
        side, cap = RULES["V1.a"] / 2 + 0.005, RULES["V1.a"] / 2 + RULES["Mn.c1"]
        width, height = (cap, side) if along_x else (side, cap)
        return self.box("Metal2", x - width, y - height, x + width, y + height)

    def gate_via(self, gate_x, contact_x, y, along_x=False, extend=False, grow=None):
        """A gate contact at (contact_x, y) with a Via1 on it; with extend, the column's poly is drawn
        down to the contact. grow ("left", "right", "down" or "around") widens the Metal1 pad to M1.d."""
        if extend:
            self.poly(gate_x - HALF_GATE, y - CONTACT_PAD, gate_x + HALF_GATE, self.t.pmos_top)
        finish.gate_contact(self.cell, gate_x, contact_x, y)
        self.via(contact_x, y, along_x)
        half_x, half_y = (VIA_CAP, VIA_SIDE) if along_x else (VIA_SIDE, VIA_CAP)
        if grow in ("down", "around"):
            height = snap(METAL1_AREA / (2 * half_x) + draw.GRID)
            bottom = y - height / 2 if grow == "around" else y + half_y - height
            self.box("Metal1", contact_x - half_x, bottom, contact_x + half_x, bottom + height)
        elif grow in ("left", "right"):
            width = snap(METAL1_AREA / (2 * half_y) + draw.GRID)
            left = contact_x + half_x - width if grow == "left" else contact_x - half_x
            self.box("Metal1", left, y - half_y, left + width, y + half_y)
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

    def tap(self, x, y, along_x=False):
        """A contact on poly at (x, y) below the NMOS band, its pad reaching down into the bottom poly line."""
        self.poly(x - CONTACT_PAD, LINE[0], x + CONTACT_PAD, y + CONTACT_PAD)
        contact = self.cell.contact(x, y)
        cap_x, cap_y = (RULES["M1.c1"], 0) if along_x else (0, RULES["M1.c1"])
        self.box("Metal1", contact.left - cap_x, contact.bottom - cap_y, contact.right + cap_x, contact.top + cap_y)
        return contact

    def jumper(self, net, low=0.92, high=2.44):
        """net's NMOS and PMOS columns joined on Metal2, so that the gap's rows pass between them."""
        cx = self.column(net)
        (_, nmos), = self.contacts("nmos", net, at=cx)
        (_, pmos), = self.contacts("pmos", net, at=cx)
        self.box("Metal1", cx - finish.STRAP / 2, min(nmos) - CAP, cx + finish.STRAP / 2,
                 max(max(nmos) + CAP, low + VIA_CAP, min(nmos) - CAP + METAL1_AREA / finish.STRAP))
        finish.signal_strip(self.cell, cx, pmos, bottom=min(min(pmos) - CAP, high - VIA_CAP))
        self.via(cx, low)
        self.via(cx, high)
        self.metal2(cx, low, cx, high)

    def pin(self, net, contact, track, y):
        """A Metal1 pin from a gate contact to the crossing of a Metal2 track and the Metal1 track y."""
        self.box("Metal1", contact.left, contact.bottom - RULES["M1.c1"], contact.right, contact.top + RULES["M1.c1"])
        left, right = min(contact.left, track - VIA_CAP), max(contact.right, track + VIA_CAP)
        self.cell.pin("Metal1", net, snap(left), snap(y - VIA_SIDE), snap(right), snap(y + VIA_SIDE), (track, y))


def build(path, t=None):
    t = t or template.load()
    cell = draw.Cell(NAME, t)
    nmos_widths, pmos_widths = (list(one) for one in zip(*WIDTHS))
    names = {word.lstrip("-") for word in (NMOS + " " + PMOS).split() if word not in ("|", HALF)}

    # cut columns end at their end caps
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

    # clock inverters
    wire.full_strip("clkn")
    clkp_strip = wire.full_strip("clkp", bottom=TAP - HALF_WIRE)
    finish.input_pin(cell, "CLK", x[0], -1, tracks, pin_y)
    wire.poly(x[0], pin_y - HALF_GATE, x[1], pin_y + HALF_GATE)
    wire.reach(x[2], -1, MIDDLE, wire.column("clkn"))

    # clkp on the bottom poly line from a tap right of its strip, and on a bar in each gate pair
    tap_x = snap(x[2] + HALF_GATE + RULES["Gat.b"] + CONTACT_PAD)
    wire.tap(tap_x, TAP)
    wire.row(TAP, clkp_strip.center().x, tap_x)
    wire.poly(tap_x - CONTACT_PAD, LINE[0], x[12] + HALF_GATE, LINE[1])

    # clkn on the bottom Metal2 line
    clkn_x = wire.column("clkn")
    wire.via(clkn_x, CLKN_VIA)
    wire.metal2(clkn_x, CLKN_LINE, clkn_x, CLKN_VIA)
    clkn_drops = [(clkn_x, CLKN_VIA)]

    # data input
    dm_pmos, dm_nmos = wire.column("dm", "pmos"), wire.column("dm", "nmos")
    wire.strip("pmos", dm_pmos, DM_ROW - HALF_WIRE)
    wire.strip("nmos", dm_nmos, DM_ROW + HALF_WIRE)
    wire.row(DM_ROW, dm_pmos, dm_nmos)
    wire.meet("m1")
    reset = [wire.gate_via(x[3], x[3] - finish.PAD_OFFSET, WIDE, grow="left"),
             wire.gate_via(x[5], x[5], M1_RESET, along_x=True, extend=True, grow="left")]
    contact = finish.gate_contact(cell, x[4], x[4] + finish.PAD_OFFSET, D_CONTACT)
    wire.pin("D", contact, min(tracks, key=lambda one: abs(one - contact.center().x)), pin_y)

    # master gate pair; the keeper gate's contact stays Gat.b clear of the m2 reset column's poly
    wire.bar(x[8], x[6], BAR_MASTER)
    clkn_drops.append(wire.gate_via(x[6], x[6], MASTER_NMOS, grow="around"))
    clkn_drops.append(wire.gate_via(x[8], x[8] - 0.16, MASTER_PMOS, extend=True, grow="down"))
    reset.append(wire.gate_via(x[7], x[7] - 0.1, MASTER_PMOS, extend=True, grow="down"))

    # m2, m3 and m4; mk crosses m2's row to the master inverter on a Metal2 jumper
    m2_nmos = wire.meet("m2")
    wire.jumper("mk")
    wire.reach(x[10], -1, LOW_GATES, m2_nmos)
    wire.full_strip("m3")
    wire.reach(x[9], +1, HIGH_GATES, wire.column("m3"))
    wire.reach(x[11], -1, WIDE, wire.column("m3"))
    wire.full_strip("m4")

    # slave gate pair; the keeper gate's NMOS half takes clkn from a tap under it, on a piece of the
    # bottom poly line of its own
    wire.bar(x[12], x[14], BAR_SLAVE)
    clkn_drops.append(wire.gate_via(x[12], x[12] + finish.PAD_OFFSET, SLAVE_PMOS, along_x=True, extend=True, grow="down"))
    wire.poly(x[14] - HALF_GATE, LINE[0], x[14] + HALF_GATE, t.nmos_bottom)
    wire.tap(x[14], TAP_UNDER, along_x=True)
    wire.via(x[14], TAP_UNDER, along_x=True)
    half = METAL1_AREA / (4 * VIA_SIDE)
    wire.box("Metal1", x[14] - half, TAP_UNDER - VIA_SIDE, x[14] + half, TAP_UNDER + VIA_SIDE)
    clkn_drops.append((x[14], TAP_UNDER))

    # RESET_B of s1, with the RESET_B pin
    contact_x, contact_y = wire.gate_via(x[13], x[13] - 0.14, S1_RESET, extend=True, grow="left")
    reset.append((contact_x, contact_y))
    track, reset_y = min(tracks, key=lambda one: abs(one - contact_x)), t.metal1_tracks()[4]
    wire.box("Metal1", min(track - VIA_CAP, contact_x - VIA_SIDE), contact_y - VIA_SIDE, max(track + VIA_CAP, contact_x + VIA_SIDE),
             reset_y + VIA_SIDE)
    cell.pin("Metal1", "RESET_B", snap(track - VIA_CAP), snap(reset_y - VIA_SIDE), snap(track + VIA_CAP), snap(reset_y + VIA_SIDE),
             (track, reset_y))

    # s1 and s2; sk crosses s1's row to the slave inverter on a Metal2 jumper, and s1 reaches the Q
    # and QN drivers on the bottom poly line
    s1_nmos = wire.meet("s1")
    wire.jumper("sk")
    wire.reach(x[16], -1, LOW_GATES, s1_nmos)
    for k in (16, 17, 18):
        wire.poly(x[k] - HALF_GATE, LINE[0], x[k] + HALF_GATE, t.nmos_bottom)
    wire.poly(x[16] - HALF_GATE, LINE[0], x[18] + HALF_GATE, LINE[1])
    wire.full_strip("s2")
    wire.reach(x[15], +1, HIGH_GATES, wire.column("s2"))
    wire.full_strip("qb")
    wire.reach(x[19], -1, WIDE, wire.column("qb"))

    # the Metal2 lines
    wire.metal2(min(cx for cx, _ in clkn_drops) - 0.1, CLKN_LINE, max(cx for cx, _ in clkn_drops) + 0.1, CLKN_LINE)
    for cx, cy in clkn_drops[1:]:
        wire.metal2(cx, CLKN_LINE, cx, cy)
    wire.metal2(min(cx for cx, _ in reset) - 0.1, RESET_LINE, max(cx for cx, _ in reset) + 0.1, RESET_LINE)
    for cx, cy in reset:
        wire.metal2(cx, cy, cx, RESET_LINE)

    # outputs
    for net in ("Q", "QN"):
        strip = wire.full_strip(net)
        finish.output_tab(cell, net, strip, min(one for one in tracks if one > strip.center().x), pin_y)
        cell.text("Metal1.text", net, strip.center().x, pin_y)

    left, _ = placed.nmos[0]
    draw.well_labels(cell, vpw_at=(left + 0.1, (t.nmos_bottom + t.nmos_top) / 2), vnw_at=(cell.width / 2, t.height))
    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
