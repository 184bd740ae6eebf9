import concurrent.futures
import math
from pathlib import Path

import pytest

from chirb import liberty, logic, runs
from chirb.logic import Arc
from chirb.runs import Cell, CharacteriseError, Corner

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "switch_cells.spice"
TYP = Corner("typ_1p20V_25C_nominal", "tt", 1.2, 25.0, 0.0, 1.2)
LOADS = [0.01, 0.02, 0.05, 0.1, 0.2]   # pF
SLEWS = [0.02, 0.03, 0.04, 0.06, 0.08]   # ns, well below every RC here


def config():
    values = runs.settings()
    # these cells are far slower than real ones for their load, so their outputs are given longer to settle
    return values | {"slews_ns": SLEWS, "loads_pf": LOADS, "hold_ns_per_pf": 120.0}


def cell(name, inputs=("A",)):
    return Cell(name, (*inputs, "Y", "VDD", "VSS", "VNW", "VPW"), tuple(inputs), ("Y",), "A", 1.0, 1.0, CASES)


def run(tmp_path, one):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return {arc: logic.characterise_arc(one, TYP, arc, config(), tmp_path, pool) for arc in logic.arcs(one)}


@pytest.fixture(scope="module")
def rcbuf(tmp_path_factory):
    return run(tmp_path_factory.mktemp("rcbuf"), cell("RCBUF"))


def test_rc_delay_and_slew_against_hand_calculation(rcbuf):
    (arc, tables), = rcbuf.items()
    assert arc.sense == "positive_unate"
    for k, load in enumerate(LOADS):
        for edge, ohms in (("rise", 10e3), ("fall", 5e3)):
            tau_ns = ohms * load * 1e-12 * 1e9
            # 50 % of an RC edge after 0.69 RC, 20 % to 80 % in ln 4 RC
            assert tables.delay[edge][0][k] == pytest.approx(math.log(2) * tau_ns, rel=0.03), (edge, load)
            assert tables.slew[edge][0][k] == pytest.approx(math.log(4) * tau_ns, rel=0.03), (edge, load)


def test_pin_capacitance_of_a_plain_capacitor(rcbuf):
    (_, tables), = rcbuf.items()
    assert tables.capacitance["rise"] == pytest.approx(0.005, rel=0.03)
    assert tables.capacitance["fall"] == pytest.approx(0.005, rel=0.03)


def test_table_axes_are_not_exchanged(rcbuf, tmp_path):
    (arc, tables), = rcbuf.items()
    one = cell("RCBUF")
    text = liberty.library(TYP, config(), {"RCBUF": (one, rcbuf, [({"A": 0}, 1e-12), ({"A": 1}, 1e-12)])}, [])
    path = tmp_path / "rcbuf.lib"
    path.write_text(text)
    index_1, index_2, rows = liberty.timing_table(liberty.read(path), "RCBUF", "Y", "A", "cell_rise")
    assert index_1 == SLEWS and index_2 == LOADS
    # delay follows the load along each row and stays put down each column
    for row in rows:
        assert row == sorted(row) and row[-1] > 10 * row[0]
    for k in range(len(LOADS)):
        column = [row[k] for row in rows]
        assert max(column) < 1.05 * min(column)


@pytest.mark.parametrize("name, slow_side", [("SIDEBUF", 0), ("SIDEBUF2", 1)])
def test_slowest_side_state_stands_in_the_table(tmp_path, name, slow_side):
    found = run(tmp_path, cell(name, ("A", "B")))
    (arc, tables), = [(arc, tables) for arc, tables in found.items() if arc.pin == "A"]
    assert [dict(side)["B"] for side in arc.sides] == [0, 1]
    tau_ns = 20e3 * LOADS[2] * 1e-12 * 1e9
    assert tables.delay["rise"][0][2] == pytest.approx(math.log(2) * tau_ns, rel=0.03)
    assert not [one for one in found if one.pin == "B"], "B does not move Y, so it has no arc"


def test_garbled_output_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no value of delay_rise_0"):
        runs.read_values("delay_rise_0 was not measured\n", ["delay_rise_0"], tmp_path)
    with pytest.raises(CharacteriseError, match="is not a number"):
        runs.read_values("delay_rise_0 = failed\n", ["delay_rise_0"], tmp_path)
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        runs.read_values("Error: measure delay_rise_0 failed\ndelay_rise_0 = 1e-10\n", ["delay_rise_0"], tmp_path)


def test_failed_run_names_its_folder(tmp_path):
    broken = Cell("RCBUF", ("A", "Y", "VDD", "VSS", "VNW", "VPW"), ("A",), ("Y",), "A", 1.0, 1.0, tmp_path / "none.spice")
    arc = Arc("A", "Y", "positive_unate", ((),))
    deck, names, _ = logic.timing_deck(broken, TYP, arc, (), 0.01, LOADS, config())
    folder = tmp_path / "broken_run"
    with pytest.raises(CharacteriseError, match="broken_run"):
        runs.simulate(folder, deck, names)


def test_unknown_pin_in_function_fails():
    with pytest.raises(CharacteriseError, match="names a pin"):
        logic.evaluate("!(A & C)", {"A": 1})
    assert logic.evaluate("!(A1 & A2)", {"A1": 1, "A2": 1}) is False
    assert logic.evaluate("!(A1 & A2)", {"A1": 1, "A2": 0}) is True


def test_deck_holds_every_load_on_one_thread():
    """One deck for each input slew, with a copy of the cell for each load and one ngspice thread."""
    one = cell("RCBUF")
    arc, = logic.arcs(one)
    deck, names, _ = logic.timing_deck(one, TYP, arc, (), SLEWS[0], LOADS, config())
    assert deck.count(" RCBUF\n") == len(LOADS)
    assert "set num_threads=1" in deck
    assert {f"delay_rise_{k}" for k in range(len(LOADS))} <= set(names)


def test_settle_limit():
    arc = Arc("A", "Y", "positive_unate", ((),))
    margin = runs.SETTLED * TYP.vdd
    # the output is high before the second edge and low at the end; each just inside, then just past, in turn
    for high, low, ok in [(TYP.vdd - 0.99 * margin, 0.99 * margin, True), (TYP.vdd - 1.01 * margin, 0.0, False),
                          (TYP.vdd, 1.01 * margin, False)]:
        values = {"settled_0_0": high, "settled_1_0": low}
        assert logic.settled(values, TYP, arc, 1) is ok, (high, low)
    inverted = Arc("A", "Y", "negative_unate", ((),))
    assert logic.settled({"settled_0_0": 0.0, "settled_1_0": TYP.vdd}, TYP, inverted, 1)
    assert not logic.settled({"settled_0_0": TYP.vdd, "settled_1_0": 0.0}, TYP, inverted, 1)


def test_unsettled_output_fails(tmp_path):
    one = cell("RCBUF")
    arc, = logic.arcs(one)
    short = config() | {"hold_ns": 0.01, "hold_ns_per_pf": 0.1}
    with pytest.raises(CharacteriseError, match="had not settled"):
        logic.timing_run(one, TYP, arc, (), SLEWS[0], LOADS, short, tmp_path / "unsettled")


@pytest.mark.parametrize("change, message", [
    (("chgtol = 1e-17", 'chgtol = "small"'), "chgtol = 'small' is not a number"),
    (("chgtol = 1e-17\n", ""), r"\[simulation\] has no chgtol"),
    (("step_min_ns = 0.05", "step_min_ns = 1.5"), "needs 0 < step_min_ns <= step_max_ns"),
    (("reltol = 1e-5", "reltol = 0"), "reltol = 0 is out of range"),
    (("[fine]\n", "[fine]\nstep_cap = 1\n"), r"\[fine\] has unknown keys \['step_cap'\]"),
])
def test_garbled_step_setting_names_its_key(tmp_path, change, message):
    text = runs.SETTINGS.read_text()
    old, new = change
    assert text.count(old) >= 1
    broken = tmp_path / "characterisation.toml"
    broken.write_text(text.replace(old, new, 1))
    with pytest.raises(CharacteriseError, match=message):
        runs.settings(broken, fine=True)


# tie cells: a constant function, no input

def tie(name, function):
    return Cell(name, ("Y", "VDD", "VSS", "VNW", "VPW"), (), ("Y",), function, 1.0, 1.0, CASES)


def characterised(tmp_path, one):
    with runs.pool(1) as pool:
        return logic.collect(logic.start(one, TYP, config(), tmp_path, pool), TYP, config())


@pytest.mark.parametrize("name, function", [("TIEUP", "1"), ("TIEDOWN", "0")])
def test_tie_cell_has_one_leakage_state_and_no_arc(tmp_path, name, function):
    one = tie(name, function)
    _, tables, states = characterised(tmp_path, one)
    assert tables == {}
    (levels, watts), = states
    assert levels == {} and watts == pytest.approx(1.2 ** 2 / 1e6, rel=1e-3)
    path = tmp_path / "tie.lib"
    path.write_text(liberty.library(TYP, config(), {name: (one, tables, states)}, []))
    group = liberty.read(path).get_group("cell", name)
    pin = group.get_group("pin", "Y")
    assert str(pin["direction"]) == "output" and str(pin["function"]).strip('"') == function
    assert not pin.get_groups("timing") and not pin.get_groups("internal_power")
    leakage, = group.get_groups("leakage_power")
    assert leakage["when"] is None and float(leakage["value"]) == pytest.approx(1.44e6, rel=1e-3)


@pytest.mark.parametrize("name, function, rail", [("TIEUP", "0", "low"), ("TIEDOWN", "1", "high")])
def test_tie_cell_off_its_function_fails(tmp_path, name, function, rail):
    with pytest.raises(CharacteriseError, match=f"{name}: Y is at .* not at the {rail} rail that '{function}' gives"):
        characterised(tmp_path, tie(name, function))


def test_constant_function_ignores_no_pin():
    assert logic.evaluate("1", {}) is True and logic.evaluate("0", {}) is False
    with pytest.raises(CharacteriseError, match="names a pin"):
        logic.evaluate("Y", {})
