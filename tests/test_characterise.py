import concurrent.futures
import dataclasses
import math
from pathlib import Path

import pytest

from chirb import characterise, liberty, logic, runs, verilog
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


# select pins: a conditional arc of each side state

MUX = "(!S & A0) | (S & A1)"


def mux(name):
    return Cell(name, ("A0", "A1", "S", "X", "VDD", "VSS", "VNW", "VPW"), ("A0", "A1", "S"), ("X",), MUX, 1.0, 1.0, CASES)


def by_label(found):
    return {arc.label(): (arc, tables) for arc, tables in found.items()}


def test_select_pin_has_an_arc_of_each_sense():
    found = {arc.label(): arc for arc in logic.arcs(mux("SWMUX"))}
    assert sorted(found) == ["A0", "A1", "S_A00_A11", "S_A01_A10"]
    assert [found[pin].sense for pin in ("A0", "A1")] == ["positive_unate", "positive_unate"]
    assert [len(found[pin].sides) for pin in ("A0", "A1")] == [2, 2]
    assert (found["S_A00_A11"].when(), found["S_A00_A11"].sense) == ("!A0 & A1", "positive_unate")
    assert (found["S_A01_A10"].when(), found["S_A01_A10"].sense) == ("A0 & !A1", "negative_unate")
    xor = Cell("XOR", ("A", "B", "Y"), ("A", "B"), ("Y",), "A ^ B", 1.0, 1.0, CASES)
    assert {(arc.pin, arc.when(), arc.sense) for arc in logic.arcs(xor)} == {
        ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"), ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")}


def test_conditional_arc_of_several_side_states_fails():
    arc = Arc("S", "X", "positive_unate", ((("A0", 0),), (("A0", 1),)), True)
    with pytest.raises(CharacteriseError, match="a conditional arc holds one side state, not 2"):
        arc.when()


@pytest.fixture(scope="module", params=[("SWMUX", 10e3, 20e3), ("SWMUX2", 20e3, 10e3)], ids=["A1_high_fast", "A1_low_fast"])
def switched_mux(request, tmp_path_factory):
    name, with_a1_high, with_a1_low = request.param
    folder = tmp_path_factory.mktemp(name)
    one = mux(name)
    found = run(folder, one)
    path = folder / "mux.lib"
    path.write_text(liberty.library(TYP, config(), {name: (one, found, [({"A0": 0, "A1": 0, "S": 0}, 1e-12)])}, []))
    return one, found, liberty.read(path), {"A0 rise": max(with_a1_high, with_a1_low), "S rise when A0 & !A1": with_a1_low}


def test_each_side_state_of_a_select_pin_has_its_own_table(switched_mux):
    one, found, library, ohms = switched_mux
    tau = lambda resistance: math.log(2) * resistance * LOADS[2] * 1e-3
    tables = {label: tables for label, (_, tables) in by_label(found).items()}
    # S rising with A0 low and A1 high lets X rise through A1's 30 k, S falling lets it fall through A0's 5 k
    assert tables["S_A00_A11"].delay["rise"][0][2] == pytest.approx(tau(30e3), rel=0.03)
    assert tables["S_A00_A11"].delay["fall"][0][2] == pytest.approx(tau(5e3), rel=0.03)
    # with A0 high and A1 low, S falling lets X rise through A0's resistor for A1 low, S rising lets it fall through 15 k
    assert tables["S_A01_A10"].delay["rise"][0][2] == pytest.approx(tau(ohms["S rise when A0 & !A1"]), rel=0.03)
    assert tables["S_A01_A10"].delay["fall"][0][2] == pytest.approx(tau(15e3), rel=0.03)
    # A0's one arc holds the slower of its two side states
    assert tables["A0"].delay["rise"][0][2] == pytest.approx(tau(ohms["A0 rise"]), rel=0.03)

    for when, sense, resistance in (("!A0 & A1", "positive_unate", 30e3), ("A0 & !A1", "negative_unate", 15e3)):
        timing, = [group for group in library.get_group("cell", one.name).get_group("pin", "X").get_groups("timing")
                   if str(group["related_pin"]).strip('"') == "S" and liberty.timing_when(group) == when]
        assert str(timing["timing_sense"]) == sense
        edge = "cell_rise" if sense == "positive_unate" else "cell_fall"
        rows = liberty.timing_table(library, one.name, "X", "S", edge, when=when)[2]
        assert rows[0][2] == pytest.approx(tau(resistance), rel=0.03)
    powers = library.get_group("cell", one.name).get_group("pin", "X").get_groups("internal_power")
    assert sorted(liberty.timing_when(group) for group in powers if str(group["related_pin"]).strip('"') == "S") == ["!A0 & A1", "A0 & !A1"]
    caps = library.get_group("cell", one.name).get_group("pin", "S")
    assert float(caps["capacitance"]) == pytest.approx(0.005, rel=0.03)


def test_missing_condition_of_a_select_pin_fails(switched_mux):
    one, _, library, _ = switched_mux
    with pytest.raises(KeyError, match="no cell_rise of S to X in"):
        liberty.timing_table(library, one.name, "X", "S", "cell_rise")
    with pytest.raises(KeyError, match="no cell_rise of S to X when A0 & A1 in"):
        liberty.timing_table(library, one.name, "X", "S", "cell_rise", when="A0 & A1")


def test_select_pin_paths_take_their_conditions(switched_mux, tmp_path):
    one, found, _, _ = switched_mux
    renamed = dataclasses.replace(one, name="MUX2_X1")
    path = tmp_path / "mux.lib"
    path.write_text(liberty.library(TYP, config(), {"MUX2_X1": (renamed, found, [({"A0": 0, "A1": 0, "S": 0}, 1e-12)])}, []))
    text = verilog.module("MUX2_X1", liberty.read(path), path.name)
    for label, when in (("S_A00_A11", "!A0 & A1"), ("S_A01_A10", "A0 & !A1")):
        tables = by_label(found)[label][1]
        rise, fall = (tables.delay[edge][2][2] for edge in ("rise", "fall"))
        assert f"    if ({when}) (S => X) = ({rise:.4f}, {fall:.4f});" in text
    assert "    (A0 => X) = (" in text and "if (" not in text.split("(A0 => X)")[0].splitlines()[-1]


@pytest.mark.parametrize("when", ["A0 | A1", "A0 &", "(A0 & A1)", "A0 * !A1"])
def test_garbled_condition_fails(when):
    with pytest.raises(verilog.VerilogError, match="not a product of pin levels"):
        verilog.path_condition(when, "mux.lib", "MUX2_X1")
    assert verilog.path_condition("", "mux.lib", "MUX2_X1") == ""


def test_netlists_named_by_a_relative_path(tmp_path, monkeypatch):
    netlist = ROOT / "build" / "extracted" / "TIEHI.spice"
    if not netlist.is_file():
        pytest.fail(f"run make extract first; missing {netlist}")
    monkeypatch.chdir(ROOT)
    arguments = ["--cells", "TIEHI", "--corner", TYP.name, "--netlists", "build/extracted", "--out", str(tmp_path),
                 "--runs", str(tmp_path / "runs"), "--workers", "1"]
    assert characterise.main(arguments) == 0
    assert "cell (TIEHI)" in (tmp_path / f"chirb_{TYP.name}.lib").read_text()
