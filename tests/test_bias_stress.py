import itertools
import math

import pytest

from chirb import runs
from chirb.benches import bias_stress as stress
from chirb.benches.bias_stress import Bench, Device, Point
from chirb.runs import CharacteriseError, Corner

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TYP = Corner("typ_1p20V_25C_nominal", "tt", 1.2, 25.0, 0.0, 1.2)
LIMIT = stress.stress_limit()
HEADER = (CASES / "bias_stress_header.spice").read_text()


def netlist(*cells):
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"run make extract first; missing {', '.join(missing)}")
    return paths


# bias points

def test_every_process_and_supply_meets_every_published_point():
    points = stress.bias_points(runs.corners())
    assert len(points) == len(set(points)) == 3 * 3 * 3
    pairs = {(p.process, p.vdd) for p in points}
    assert pairs == set(itertools.product(("ss", "tt", "ff"), (1.08, 1.20, 1.32)))
    for process, vdd in pairs:
        offsets = {(p.vpw, round(p.vnw - vdd, 6)) for p in points if (p.process, p.vdd) == (process, vdd)}
        assert offsets == {(0.0, 0.0), (0.3, -0.3), (-0.05, 0.05)}
    at_fast_supply = {(p.vpw, p.vnw, p.bias) for p in points if (p.process, p.vdd) == ("ff", 1.32)}
    assert at_fast_supply == {(0.0, 1.32, "nominal"), (0.3, 1.02, "speedup and high end of the trim path"),
                              (-0.05, 1.37, "slowdown and low end of the trim path")}
    assert stress.TEMPERATURES == {"ss": 125.0, "tt": 25.0, "ff": -40.0}


def test_trim_ends_off_the_published_points_are_added():
    # speed-up on VPW alone, off the trim path, so its end at +0.3 V is a point of its own
    published = [TYP, Corner("typ_1p20V_25C_speedup", "tt", 1.2, 25.0, 0.3, 1.2)]
    points = stress.bias_points(published, supplies=(1.32,), processes=("tt",))
    assert {(p.vpw, p.vnw, p.bias) for p in points} == {(0.0, 1.32, "nominal and low end of the trim path"),
                                                        (0.3, 1.32, "speedup"),
                                                        (0.3, 1.02, "high end of the trim path")}


def test_no_locked_corner_fails():
    with pytest.raises(CharacteriseError, match="no locked corner"):
        stress.bias_points([])


def test_limit_row_without_a_max_fails():
    with pytest.raises(CharacteriseError, match="no single"):
        stress.stress_limit(CASES / "bias_stress_limits.toml")


# model headers

@pytest.mark.parametrize("process, section, temp", [("ss", "mos_ss", "125"), ("tt", "mos_tt", "25"),
                                                    ("ff", "mos_ff", "-40")])
def test_header_names_the_process_and_keeps_every_other_line(process, section, temp):
    lines = stress.process_header(HEADER, process).splitlines()
    assert f".lib cornerMOSlv.lib {section}" in lines
    assert [line for line in lines if line.startswith(".temp")] == [f".temp {temp}"]
    kept = [line for line in HEADER.splitlines() if "cornerMOSlv" not in line and not line.startswith(".temp")]
    assert [line for line in lines if "cornerMOSlv" not in line and not line.startswith(".temp")] == kept


@pytest.mark.parametrize("header, message", [
    (".option seed=1\n.temp 25\n", "0 .lib lines"),
    (".lib cornerMOSlv.lib mos_tt\n.lib cornerMOSlv.lib mos_ss\n", "2 .lib lines"),
    (".lib cornerMOSlv.lib mos_tt_mismatch\n", "none of the kit's plain sections"),
    (".lib cornerMOSlv.lib mos_tt\n.options temp=27\n", "in an .option line"),
    (".lib nokit/cornerMOSlv.lib mos_tt\n", "cannot be read"),
])
def test_header_the_bench_cannot_move_fails(header, message):
    with pytest.raises(CharacteriseError, match=message):
        stress.process_header(header, "ss")


def test_process_whose_section_the_model_file_lacks_fails(tmp_path):
    header = f".lib {CASES / 'bias_stress_kit' / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n"
    assert "bias_stress_kit/cornerMOSlv.lib mos_tt\n.temp 25\n" in stress.process_header(header, "tt")
    with pytest.raises(CharacteriseError, match="no section mos_ss for process ss"):
        stress.process_header(header, "ss")
    inv, = netlist("INV_X1")
    with pytest.raises(CharacteriseError, match="no section mos_ff"):
        stress.measure(header, inv, ["INV_X1"], [Point("ff", 1.32, 0.0, 1.32)], tmp_path)
    assert not list(tmp_path.iterdir())


def test_process_without_a_temperature_fails():
    with pytest.raises(CharacteriseError, match="no temperature"):
        stress.process_header(HEADER, "sf")


# stimulus

def test_every_input_toggles_under_every_side_state():
    levels = stress.combinational_levels(("A1", "A2"))
    moves = set()
    for before, after in zip(levels, levels[1:]):
        changed = [pin for pin in before if before[pin] != after[pin]]
        if len(changed) == 1:
            pin, = changed
            side = tuple((other, before[other]) for other in before if other != pin)
            moves.add((pin, after[pin], side))
    assert len(moves) == 2 * 2 * 2
    assert {"A1": 1, "A2": 1} in levels and levels[-1] == {"A1": 0, "A2": 0}


def test_cell_without_input_holds_one_level():
    assert stress.combinational_levels(()) == [{}]


def test_flipflop_stores_both_values_and_clears_in_both_clock_phases():
    flop = stress.sequential.load("DFFR_X1", EXTRACTED)
    levels = stress.flipflop_levels(flop)
    outputs = stress.flipflop_outputs(flop, levels)
    stored = [out[flop.output] for out in outputs]
    assert {(a, b) for a, b in zip(stored, stored[1:]) if a != b} == {(0, 1), (1, 0)}
    cleared = [level[flop.clock] for k, level in enumerate(levels[1:], 1)
               if not level[flop.clear] and levels[k - 1][flop.clear] and stored[k - 1]]
    assert sorted(cleared) == [0, 1]
    for before, after in zip(levels, levels[1:]):
        assert sum(before[pin] != after[pin] for pin in before) == 1


# judging

NMOS = Device("xinv_x1", "INV_X1", "X0", "sg13_lv_nmos", ("y", "a", "vss", "vpw"), "INV_X1")
PMOS = Device("xinv_x1", "INV_X1", "X1", "sg13_lv_pmos", ("y", "a", "vdd", "vnw"), "INV_X1")
LOAD = Device("xload_inv_x1_y", "INV_X1", "X0", "sg13_lv_nmos", ("load", "y", "vss", "vpw"), "INV_X1",
              "load on INV_X1/Y")
SPEEDUP = Point("tt", 1.2, 0.3, 0.9, "speedup")
SLOWDOWN = Point("tt", 1.32, -0.05, 1.37, "slowdown")


def device_bench(*devices):
    pairs = sorted({tuple(sorted(p)) for d in devices for p in itertools.combinations(d.nodes, 2)})
    return Bench("", list(devices), pairs, [("y", 0.7, 1, "INV_X1/Y in slot 0")], 1.0)


def values_for(bench, count, chosen):
    """The largest v(a) - v(b) of every pair at every point 0.1 V, but those given as {(point, a, b): V}."""
    values = {}
    for p in range(count):
        for k, (a, b) in enumerate(bench.pairs):
            values[f"ab_{p}_{k}"] = chosen.get((p, a, b), 0.1)
            values[f"ba_{p}_{k}"] = chosen.get((p, b, a), 0.1)
    return values


def judged(bench, points, chosen):
    return stress.cell_results(bench, points, values_for(bench, len(points), chosen), ["INV_X1"])["INV_X1"]


@pytest.mark.parametrize("swap", [False, True])
def test_largest_terminal_voltage_is_picked_from_two_devices_in_either_order(swap):
    devices, points = [NMOS, PMOS], [SPEEDUP, SLOWDOWN]
    chosen = {(1, "y", "vpw"): 1.62, (0, "vnw", "y"): 1.55}
    if swap:
        devices, points = devices[::-1], points[::-1]
        chosen = {(1 - p, a, b): volts for (p, a, b), volts in chosen.items()}
    found = judged(device_bench(*devices), points, chosen).terminal
    assert found.volts == pytest.approx(1.62)
    assert found.volts > LIMIT
    assert (found.point, found.device, found.terminals) == (SLOWDOWN, NMOS, (("drain", "y"), ("body", "vpw")))
    assert "VDD 1.32 V, slowdown (VPW -0.05 V, VNW 1.37 V)" in found.describe()


@pytest.mark.parametrize("larger", ["nmos", "pmos"])
@pytest.mark.parametrize("swap", [False, True])
def test_largest_forward_bias_is_picked_from_two_devices_in_either_order(larger, swap):
    nmos, pmos = (0.59, 0.44) if larger == "nmos" else (0.44, 0.59)
    # the reverse sense of both junctions is larger still, and must not count
    chosen = {(0, "vpw", "y"): nmos, (0, "y", "vnw"): pmos, (0, "y", "vpw"): 1.15, (0, "vnw", "y"): 1.25}
    devices = [NMOS, PMOS][::-1] if swap else [NMOS, PMOS]
    found = judged(device_bench(*devices), [SPEEDUP], chosen).forward
    assert found.volts == pytest.approx(0.59)
    if larger == "nmos":
        assert (found.device, found.terminals) == (NMOS, (("body", "vpw"), ("drain", "y")))
        assert found.describe_junction().startswith("node y (X0 drain) below vpw, X0 of INV_X1 in xinv_x1")
    else:
        assert (found.device, found.terminals) == (PMOS, (("drain", "y"), ("body", "vnw")))
        assert found.describe_junction().startswith("node y (X1 drain) above vnw, X1 of INV_X1 in xinv_x1")


@pytest.mark.parametrize("larger", [False, True])
def test_forward_bias_on_a_node_is_taken_at_the_larger_of_two_points(larger):
    chosen = {(0, "vpw", "y"): 0.52, (1, "vpw", "y"): 0.57 if larger else 0.47}
    found = judged(device_bench(NMOS), [SPEEDUP, Point("ff", 1.32, 0.3, 1.02, "speedup")], chosen).forward
    assert found.volts == pytest.approx(0.57 if larger else 0.52)
    assert found.point.process == ("ff" if larger else "tt")


def test_figure_shared_with_a_load_is_credited_to_the_cell_under_test():
    bench = device_bench(LOAD, NMOS)
    # y to vss is the load's gate to source and the cell's drain to source
    shared = judged(bench, [SLOWDOWN], {(0, "y", "vss"): 1.45}).terminal
    assert shared.device == NMOS
    assert "in xinv_x1, the cell under test" in shared.describe()
    own = judged(bench, [SLOWDOWN], {(0, "load", "vpw"): 1.48, (0, "y", "vss"): 1.45}).terminal
    assert own.device == LOAD
    assert "X0 of INV_X1 in xload_inv_x1_y, load on INV_X1/Y, drain to body" in own.describe()


@pytest.mark.parametrize("volts, over", [(1.599, []), (1.601, ["INV_X1"])])
def test_just_under_the_limit_passes_and_just_over_fails(volts, over):
    assert LIMIT == 1.6
    found = stress.cell_results(device_bench(NMOS, PMOS), [SLOWDOWN],
                                values_for(device_bench(NMOS, PMOS), 1, {(0, "y", "vpw"): volts}), ["INV_X1"])
    assert found["INV_X1"].terminal.volts == pytest.approx(volts)
    assert stress.over_limit(found, LIMIT) == over


@pytest.mark.parametrize("damage", ["missing", "nan"])
def test_missing_or_unreadable_value_fails(damage):
    bench = device_bench(NMOS, PMOS)
    values = values_for(bench, 1, {})
    if damage == "missing":
        del values["ba_0_1"]
    else:
        values["ba_0_1"] = math.nan
    with pytest.raises(CharacteriseError, match="no value of ba_0_1"):
        stress.cell_results(bench, [SPEEDUP], values, ["INV_X1"])


@pytest.mark.parametrize("case, message", [("bias_stress_garbled.out", "is not a number"),
                                           ("bias_stress_missing.out", "no value of ba_0_0")])
def test_garbled_or_short_ngspice_output_fails(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(CharacteriseError, match=message):
        runs.read_values(text, ["ab_0_0", "ba_0_0", "o_0_0"], CASES)


def test_ngspice_error_line_fails():
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        runs.read_values("ab_0_0 = 1.3\nError: no such vector v(xdffr_x1.m1)\n", ["ab_0_0"], CASES)


@pytest.mark.parametrize("level, sample", [(1, 0.9), (0, 0.3), (1, None)])
def test_output_off_its_rail_or_missing_fails(level, sample):
    bench = device_bench(NMOS, PMOS)
    bench.samples = [("y", 0.7, level, "INV_X1/Y in slot 0")]
    values = {} if sample is None else {"o_0_0": sample}
    with pytest.raises(CharacteriseError, match="INV_X1/Y in slot 0"):
        stress.check_outputs(bench, [SPEEDUP], values)


def test_unknown_element_in_a_cell_fails():
    with pytest.raises(CharacteriseError, match="does not know"):
        stress.devices_of(CASES / "bias_stress_unknown.spice", "INV_X1")


def test_missing_logic_cell_in_the_netlist_fails(tmp_path, monkeypatch):
    inv, = netlist("INV_X1")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "bias_stress_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(inv))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 1


# ngspice on the extracted cells

def test_slowdown_past_the_limit_is_reported_at_the_fast_supply(tmp_path):
    inv, = netlist("INV_X1")
    found = {}
    for vdd in (1.20, 1.32):
        point = Point("tt", vdd, -0.30, vdd, "VPW 0.30 V under slow-down")
        found[vdd] = stress.measure(HEADER, inv, ["INV_X1"], [point], tmp_path / f"{vdd:g}")["INV_X1"].terminal
    # the rails alone give 1.50 V at 1.20 V and 1.62 V at 1.32 V, and the output's overshoot adds to both
    assert found[1.20].volts >= 1.50 - 0.005
    assert found[1.32].volts >= 1.62 - 0.005
    assert found[1.32].volts > found[1.20].volts + 0.05
    assert found[1.32].volts > LIMIT
    assert found[1.32].device.cell == "INV_X1"


def test_forward_bias_of_the_nand_stack_node_at_speedup(tmp_path):
    nand, = netlist("NAND2_X1")
    inv, = netlist("INV_X1")
    cells = tmp_path / "cells.spice"
    cells.write_text(inv.read_text() + nand.read_text())
    found = stress.measure(HEADER, cells, ["NAND2_X1"], [SPEEDUP], tmp_path)
    forward = found["NAND2_X1"].forward
    # VPW is 0.3 V above the NMOS sources on VSS and VDD 0.3 V above VNW at the PMOS sources, so 0.3 V is a
    # floor. The floating stack node dips below ground, and the junction it forward-biases clamps it before
    # 0.75 V. The reverse sense would read VDD - VPW or VNW - VSS, 0.9 V and more.
    assert 0.30 - 0.005 <= forward.volts < 0.75
    assert forward.terminals == (("body", "vpw"), ("drain", "xnand2_x1.n1"))
    assert forward.device.instance == "xnand2_x1"


def test_every_process_runs_its_own_models_at_its_own_temperature(tmp_path):
    inv, = netlist("INV_X1")
    found = stress.run(HEADER, inv, tmp_path, cells=["INV_X1"], limits=CASES / "bias_stress_limits.toml")
    assert list(found) == ["INV_X1"]
    for section, temp in (("mos_ss", "125"), ("mos_tt", "25"), ("mos_ff", "-40")):
        for supply in ("1p08V", "1p20V", "1p32V"):
            deck = (tmp_path / f"{section}_{supply}" / "deck.sp").read_text()
            assert f".lib cornerMOSlv.lib {section}\n" in deck and f".temp {temp}\n" in deck
            assert ".lib cornerMOShv.lib mos_tt\n" in deck and ".option seed=1\n" in deck
    assert found["INV_X1"].terminal.point.bias == "nominal, low end of the trim path and high end of the trim path"


def test_failed_simulation_fails(tmp_path):
    inv, = netlist("INV_X1")
    header = HEADER + f".include {tmp_path / 'absent.spice'}\n"
    with pytest.raises(CharacteriseError, match="ngspice"):
        stress.measure(header, inv, ["INV_X1"], [SPEEDUP], tmp_path)


def test_tie_cells_are_judged_with_their_loads(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in netlist("INV_X1", "TIEHI", "TIELO")))
    found = stress.measure(HEADER, cells, ["TIEHI", "TIELO"], [SPEEDUP], tmp_path)
    for name in ("TIEHI", "TIELO"):
        terminal = found[name].terminal
        # each output sits at its rail and drives an INV_X1, so VDD lies across some device of the cell or its load
        assert 1.2 - 0.005 <= terminal.volts < LIMIT and terminal.device.owner == name
        assert found[name].forward.volts >= 0.30 - 0.005
