import bisect

import pytest

from chirb import compare, liberty, logic, runs
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def interpolate(slews, loads, values, slew, load):
    """Bilinear value of a Liberty table inside its indices."""
    def bracket(index, x):
        i = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
        return i, (x - index[i]) / (index[i + 1] - index[i])

    i, a = bracket(slews, slew)
    j, b = bracket(loads, load)
    low = values[i][j] * (1 - b) + values[i][j + 1] * b
    high = values[i + 1][j] * (1 - b) + values[i + 1][j + 1] * b
    return low * (1 - a) + high * a


def test_fo4_delay_matches_liberty(tmp_path):
    """INV_X1's FO4 delay on the comparison bench against the committed Liberty table at the same slew and
    load. The two edges differ by more than the tolerance, so a swapped edge or a factor of 2 fails."""
    config = runs.settings()
    corner = next(corner for corner in runs.corners() if corner.name == compare.POINTS[0])
    netlist = ROOT / "build" / "extracted" / "INV_X1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    cell = runs.load_cell("INV_X1", netlist.parent)
    arc, = logic.arcs(cell)
    found = compare.arc_bench(cell, corner, [arc], config, tmp_path / "inv")
    library = liberty.read(ROOT / "lib" / f"chirb_{corner.name}.lib")
    slew = config["slews_ns"][compare.SLEW_INDEX]
    expected = {}
    for edge in ("rise", "fall"):
        slews, loads, values = liberty.timing_table(library, "INV_X1", "Y", "A", f"cell_{edge}")
        expected[edge] = interpolate(slews, loads, values, slew, found["fo4"])
    tolerance = 0.02
    assert abs(expected["rise"] - expected["fall"]) > 2 * tolerance * max(expected.values())
    for edge in ("rise", "fall"):
        measured = found[edge, 0][0]
        assert measured == pytest.approx(expected[edge], rel=tolerance), edge
    # the heavier of the two loads gives the longer delay
    assert (found["rise", 1][0] > found["rise", 0][0]) == (compare.FIXED_LOAD_PF > found["fo4"])


def test_interpolate_at_index_and_between():
    slews, loads, values = [0.0, 1.0], [0.0, 2.0], [[1.0, 3.0], [5.0, 7.0]]
    assert interpolate(slews, loads, values, 0.0, 0.0) == 1.0
    assert interpolate(slews, loads, values, 0.5, 1.0) == pytest.approx(4.0)


def test_cell_without_kit_cell_is_refused():
    with pytest.raises(compare.CompareError, match=r"cells/BIASTAP/cell.toml names no kit_cell"):
        compare.kit_cell_of("BIASTAP")
    with pytest.raises(compare.CompareError, match="FILL1"):
        compare.compare(["FILL1"], ROOT / "build" / "extracted", "/nonexistent", 1, runs.settings())


def test_kit_cell_of_named_cell():
    assert compare.kit_cell_of("INV_X1") == "sg13g2_inv_1"


def test_slowest_side_state_in_both_orders():
    slow, fast = {("rise", 0): (0.09, 0.05, 1.0)}, {("rise", 0): (0.07, 0.06, 2.0)}
    assert compare.keep_slowest(compare.keep_slowest({}, slow), fast)[("rise", 0)] == slow[("rise", 0)]
    assert compare.keep_slowest(compare.keep_slowest({}, fast), slow)[("rise", 0)] == slow[("rise", 0)]


def test_missing_kit_netlist_stops(tmp_path):
    with pytest.raises(compare.CompareError, match=r"sg13g2_inv_1\.spice: no extracted netlist"):
        compare.load_kit_cell("sg13g2_inv_1", 1, tmp_path)


def test_netlist_without_subcircuit_stops():
    path = CASES / "compare_no_subckt.spice"
    with pytest.raises(compare.CompareError, match=r"compare_no_subckt\.spice: no subcircuit sg13g2_inv_1"):
        compare._subckt_ports(path, "sg13g2_inv_1")


def test_kit_pins_and_function():
    assert compare.kit_function("sg13g2_nand2_1").replace(" ", "") == "!(A&B)"
    assert compare.kit_function("sg13g2_a21oi_1").replace(" ", "") == "!((A1&A2)|B1)"
    assert compare._pin_directions("sg13g2_dfrbp_1")["Q_N"] == "O"
    with pytest.raises(compare.CompareError, match="no cell sg13g2_none_1"):
        compare.kit_function("sg13g2_none_1")


def test_kit_mux_select_has_an_arc_of_each_sense_and_the_bench_takes_one_pin():
    function = compare.kit_function("sg13g2_mux2_1")
    kit = runs.Cell("sg13g2_mux2_1", (), ("A0", "A1", "S"), ("X",), function, 1, 1, None)
    arcs = logic.arcs(kit)
    assert sorted((arc.when(), arc.sense) for arc in arcs if arc.pin == "S") == [
        ("!A0 & A1", "positive_unate"), ("A0 & !A1", "negative_unate")]
    for wrong in ([arc for arc in arcs if arc.pin in ("A0", "A1")], []):
        with pytest.raises(compare.CompareError, match="the bench takes the arcs of one pin"):
            compare.arc_bench(kit, None, wrong, runs.settings(), "/nonexistent")


def test_pin_map_keeps_same_names_and_pairs_the_rest():
    own = runs.Cell("DFFR_X1", (), ("D", "CLK", "RESET_B"), ("Q", "QN"), "", 1, 1, None)
    kit = runs.Cell("sg13g2_dfrbp_1", (), ("CLK", "D", "RESET_B"), ("Q", "Q_N"), "", 1, 1, None)
    assert compare._pin_map(own, kit) == {"D": "D", "CLK": "CLK", "RESET_B": "RESET_B", "Q": "Q", "QN": "Q_N"}

    # a three-input cell keeps A1 and A2 and pairs its B with the kit's B1, in either port order of the kit
    own = runs.Cell("AOI21_X1", (), ("A1", "A2", "B"), ("Y",), "", 1, 1, None)
    for inputs in (("A1", "A2", "B1"), ("B1", "A2", "A1")):
        kit = runs.Cell("sg13g2_a21oi_1", (), inputs, ("Y",), "", 1, 1, None)
        assert compare._pin_map(own, kit) == {"A1": "A1", "A2": "A2", "B": "B1", "Y": "Y"}


def tie_result():
    points = {point: {"area": 4.84, "leakage_pw": leak, "arcs": {}} for point, leak in zip(compare.POINTS, (1.5, 9.0, 1.2))}
    return {"kit": "sg13g2_tiehi", "kit_pins": {"Y": "L_HI"}, "points": points,
            "kit_result": {"area": 7.26, "leakage_pw": 58.1, "arcs": {}}}


def test_tie_cell_is_compared_by_area_and_leakage_alone():
    assert compare.kit_function("sg13g2_tiehi") == "1"
    lines = compare.table("TIEHI", tie_result())
    assert lines[0] == "| TIEHI (kit sg13g2_tiehi) | nominal | speed-up | slow-down | sg13g2_tiehi |"
    assert "| area (um2) | 4.84 | 4.84 | 4.84 | 7.26 |" in lines
    assert "| leakage, mean over states (pW) | 1.5 | 9.0 | 1.2 | 58.1 |" in lines
    assert not [line for line in lines if "delay" in line or "capacitance" in line]
    line = compare.summary_line("TIEHI", tie_result())
    assert line == ("Against sg13g2_tiehi at typ, nominal bias: area 4.84 um2 (7.26 um2), leakage 1.5 pW (58.1 pW).")
