import pytest

from chirb import draw, finish, flexplan
from chirb.kit import RULES

NETS = {"i": "A", "nq": "Y", "vss": "VSS", "vdd": "VDD"}


def inverter(tmpl):
    cell = draw.Cell("CASE", tmpl)
    return cell, finish.place(cell, flexplan.plan(tmpl, "inv", drive=1), NETS)


def boxes(cell, layer):
    return sorted(shape.dbox for shape in cell.cell.shapes(cell.layer(layer)).each())


def test_lowered_rail_contact_sits_at_the_band_bottom(tmpl):
    cell, placed = inverter(tmpl)
    (x, y), = [(x, y) for x, y in placed.contacts["VSS"] if y < tmpl.nwell_edge]
    low = finish.lower_rail_contact(cell, placed, x)
    assert low == pytest.approx(tmpl.nmos_bottom + RULES["Cnt.c"] + RULES["Cnt.a"] / 2)
    assert low < y
    assert [(x, low)] == [(one, height) for one, height in placed.contacts["VSS"] if height < tmpl.nwell_edge]
    contacts = [box for box in boxes(cell, "Cont") if box.center().x == pytest.approx(x) and box.top < tmpl.nwell_edge]
    assert [box.center().y for box in contacts] == pytest.approx([low])
    strap = [box for box in boxes(cell, "Metal1") if box.bottom == 0 and box.center().x == pytest.approx(x)]
    assert [box.top for box in strap] == pytest.approx([low + RULES["Cnt.a"] / 2 + RULES["M1.c1"]])


def test_column_without_one_vss_contact_is_refused(tmpl):
    cell, placed = inverter(tmpl)
    x, = {x for x, _ in placed.contacts["Y"]}
    with pytest.raises(ValueError, match="holds 0 NMOS contacts, not one"):
        finish.lower_rail_contact(cell, placed, x)


def pad(tmpl, gate, track):
    cell = draw.Cell("CASE", tmpl)
    finish.input_pin(cell, "A", gate, -1, [track], track=track)
    box, = boxes(cell, "Metal1")
    return box


def test_short_pad_grows_toward_its_gate_to_metal1_area(tmpl):
    # B's pad of NOR2_X1: from its contact out to the track just right of it, 0.30 um long before it grows
    short = pad(tmpl, 1.335, 1.2)
    assert short.width() * short.height() >= RULES["M1.d"]
    assert short.left == pytest.approx(1.335 - finish.PAD_OFFSET - RULES["Cnt.a"] / 2 - RULES["M1.c1"])
    assert short.right > 1.2 + RULES["V1.a"] / 2 + RULES["V1.c"]

    # a pad long enough already keeps its ends
    long = pad(tmpl, 1.335, 0.72)
    assert long.left == pytest.approx(0.72 - RULES["V1.a"] / 2 - RULES["V1.c"])
    assert long.right == pytest.approx(1.335 - finish.PAD_OFFSET + RULES["Cnt.a"] / 2 + RULES["M1.c1"])
