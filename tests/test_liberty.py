import re

import pytest

from chirb import liberty

from conftest import ROOT

BIAS_ORDER = ["slowdown", "nominal", "speedup"]
BASES = ["typ_1p20V_25C", "slow_1p08V_125C"]


def library(corner):
    return liberty.read(ROOT / "lib" / f"chirb_{corner}.lib")


def out_of_order(base, name, pin, kind, output="Y", when=""):
    """Table points (slew index, load index, slow-down, nominal, speed-up) where the delay does not fall with the bias."""
    tables = [liberty.timing_table(library(f"{base}_{bias}"), name, output, pin, kind, when=when)[2] for bias in BIAS_ORDER]
    points = [(s, k, *(table[s][k] for table in tables)) for s in range(5) for k in range(5)]
    return [point for point in points if not point[2] > point[3] > point[4]]


# a trim domain moves both wells, so both edges of every logic cell fall from slow-down to speed-up
@pytest.mark.parametrize("base", BASES)
@pytest.mark.parametrize("name, pin, output, when", [
    ("INV_X1", "A", "Y", ""), ("INV_X2", "A", "Y", ""), ("INV_X4", "A", "Y", ""), ("NAND2_X1", "A1", "Y", ""),
    ("NAND2_X1", "A2", "Y", ""), ("NOR2_X1", "A", "Y", ""), ("NOR2_X1", "B", "Y", ""), ("AOI21_X1", "A1", "Y", ""),
    ("AOI21_X1", "A2", "Y", ""), ("AOI21_X1", "B", "Y", ""), ("BUF_X2", "A", "Y", ""), ("CLKBUF_X4", "A", "Y", ""),
    ("CLKBUF_X8", "A", "Y", ""), ("MUX2_X1", "A0", "X", ""), ("MUX2_X1", "A1", "X", ""),
    ("MUX2_X1", "S", "X", "!A0 & A1"), ("MUX2_X1", "S", "X", "A0 & !A1")])
@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_delay_falls_from_slowdown_to_speedup(base, name, pin, output, when, kind):
    assert out_of_order(base, name, pin, kind, output, when) == []


def test_order_check_finds_a_swapped_file(monkeypatch):
    real = library
    swapped = {"typ_1p20V_25C_nominal": "typ_1p20V_25C_speedup", "typ_1p20V_25C_speedup": "typ_1p20V_25C_nominal"}
    monkeypatch.setitem(globals(), "library", lambda corner: real(swapped.get(corner, corner)))
    assert len(out_of_order("typ_1p20V_25C", "INV_X1", "A", "cell_fall")) == 25


def test_specify_delays_come_from_the_typical_nominal_tables():
    text = (ROOT / "verilog" / "chirb.v").read_text()
    nominal = library("typ_1p20V_25C_nominal")
    arcs = {"INV_X1": ["A"], "INV_X2": ["A"], "INV_X4": ["A"], "NAND2_X1": ["A1", "A2"], "NOR2_X1": ["A", "B"],
            "AOI21_X1": ["A1", "A2", "B"], "BUF_X2": ["A"], "CLKBUF_X4": ["A"], "CLKBUF_X8": ["A"]}
    arcs = {name: [(pin, "Y", "") for pin in pins] for name, pins in arcs.items()}
    arcs["MUX2_X1"] = [("A0", "X", ""), ("A1", "X", ""), ("S", "X", "!A0 & A1"), ("S", "X", "A0 & !A1")]
    for name, found in arcs.items():
        module = re.search(rf"module {name} .*?endmodule", text, re.S)[0]
        for pin, output, when in found:
            condition = rf"if \({re.escape(when)}\) " if when else ""
            rise, fall = map(float, re.search(rf"    {condition}\({pin} => {output}\) = \(([^,]+), ([^)]+)\);", module).groups())
            for kind, stated in (("cell_rise", rise), ("cell_fall", fall)):
                expected = liberty.timing_table(nominal, name, output, pin, kind, when=when)[2][2][2]
                assert stated == pytest.approx(expected, abs=1e-4)


# the wells move a gate's capacitance through the channel charge alone: under 1 % between the bias points
# of the committed files, so a pin that moves by more than 5 % is a wrong figure
BIAS_CAPACITANCE_PCT = 5


@pytest.mark.parametrize("base", BASES)
@pytest.mark.parametrize("bias", ["speedup", "slowdown"])
def test_pin_capacitance_holds_across_bias(base, bias):
    nominal = liberty.pin_capacitances(library(f"{base}_nominal"), f"{base}_nominal")
    other = liberty.pin_capacitances(library(f"{base}_{bias}"), f"{base}_{bias}")
    pins = {"INV_X1": ["A"], "INV_X2": ["A"], "INV_X4": ["A"], "NAND2_X1": ["A1", "A2"], "NOR2_X1": ["A", "B"],
            "AOI21_X1": ["A1", "A2", "B"], "BUF_X2": ["A"], "CLKBUF_X4": ["A"], "CLKBUF_X8": ["A"],
            "MUX2_X1": ["A0", "A1", "S"], "DFFR_X1": ["D", "CLK", "RESET_B"]}
    assert set(nominal) == {(name, pin) for name, names in pins.items() for pin in names}
    assert liberty.capacitance_spread(nominal, other, BIAS_CAPACITANCE_PCT) == []


def test_capacitance_spread_limit():
    # just inside and just past the limit, above and below the reference, and the fault draw's factor
    for value, fails in [(2.0998, False), (2.1002, True), (1.9002, False), (1.8998, True), (2.0 * 0.759, True)]:
        reference = {("INV_X1", "A"): dict.fromkeys(liberty.CAPACITANCES, 0.002)}
        other = {("INV_X1", "A"): dict.fromkeys(liberty.CAPACITANCES, value / 1000)}
        assert bool(liberty.capacitance_spread(reference, other, BIAS_CAPACITANCE_PCT)) == fails, value


def test_missing_pin_or_capacitance_fails(tmp_path):
    reference = {("INV_X1", "A"): dict.fromkeys(liberty.CAPACITANCES, 0.002)}
    assert liberty.capacitance_spread(reference, {}, BIAS_CAPACITANCE_PCT) == ["INV_X1 pin A is in reference only"]
    text = (ROOT / "lib" / "chirb_typ_1p20V_25C_nominal.lib").read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("      rise_capacitance", "      bogus_capacitance", 1))
    with pytest.raises(ValueError, match="INV_X1 pin A has no readable rise_capacitance"):
        liberty.pin_capacitances(liberty.read(broken), broken)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        liberty.read(garbled)


# cell_rise and cell_fall of a clock buffer lie within this per cent of each other over the middle of its table
BALANCE_PCT = 5


@pytest.mark.parametrize("name", ["CLKBUF_X4", "CLKBUF_X8"])
def test_clock_buffer_is_balanced(name):
    over = {}
    for base in BASES:
        for bias in BIAS_ORDER:
            spread, slew, load = liberty.rise_fall_balance(library(f"{base}_{bias}"), name)
            if spread > BALANCE_PCT:
                over[f"{base}_{bias}"] = f"{spread:.2f} % at slew {slew}, load {load}"
    assert over == {}


def tables(points):
    """cell_rise and cell_fall of 0.1 ns, with cell_rise scaled by a factor at each (slew, load) of points."""
    rise, fall = [[0.1] * 5 for _ in range(5)], [[0.1] * 5 for _ in range(5)]
    for (i, j), factor in points.items():
        rise[i][j] = 0.1 * factor
    return rise, fall


def test_balance_limit():
    # just inside and just past the limit, with either table the slower
    for factor, fails in [(1.0499, False), (1.0501, True)]:
        rise, fall = tables({(2, 2): factor})
        for slower, pair in (("rise", (rise, fall)), ("fall", (fall, rise))):
            assert (liberty.rise_fall_spread(*pair)[0] > BALANCE_PCT) == fails, (factor, slower)

    # outside the middle the tables may part
    for corner in [(0, 0), (4, 4), (0, 2), (2, 4)]:
        assert liberty.rise_fall_spread(*tables({corner: 1.5}))[0] == 0


def test_balance_takes_the_worst_point_in_either_order():
    assert liberty.rise_fall_spread(*tables({(1, 1): 1.03, (3, 3): 1.049}))[1:] == (3, 3)
    assert liberty.rise_fall_spread(*tables({(1, 1): 1.049, (3, 3): 1.03}))[1:] == (1, 1)
    assert liberty.rise_fall_spread(*tables({(1, 3): 1 / 1.049, (3, 1): 1.03}))[1:] == (1, 3)


def test_missing_or_garbled_table_fails(tmp_path):
    text = (ROOT / "lib" / "chirb_typ_1p20V_25C_nominal.lib").read_text()
    start = text.index("cell (CLKBUF_X4)")
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:start] + text[start:].replace("cell_fall (delay_5x5)", "bogus_fall (delay_5x5)", 1))
    with pytest.raises(ValueError, match="CLKBUF_X4: no cell_rise and cell_fall of A to Y"):
        liberty.rise_fall_balance(liberty.read(broken), "CLKBUF_X4")
    with pytest.raises(ValueError, match="CLKBUF_X9: no cell_rise and cell_fall"):
        liberty.rise_fall_balance(library("typ_1p20V_25C_nominal"), "CLKBUF_X9")

    rise, fall = tables({})
    with pytest.raises(ValueError, match="cell_fall is not a 5 by 5 table"):
        liberty.rise_fall_spread(rise, fall[:4])
    with pytest.raises(ValueError, match="cell_rise is not a 5 by 5 table"):
        liberty.rise_fall_spread([row[:4] for row in rise], fall)
    rise[2][2] = 0.0
    with pytest.raises(ValueError, match="at slew 2, load 2"):
        liberty.rise_fall_spread(rise, fall)
