import math

import pytest
from liberty.parser import LibertyParserError

from chirb import liberty, runs, sequential
from chirb.runs import CharacteriseError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "build" / "extracted"
CORNERS = ("typ_1p20V_25C_nominal", "slow_1p08V_125C_slowdown")
PULSES = ("high", "low")
# constraint load on Q and QN
LOAD_PF = 0.001
# the 1 is taken, D falls and the measured pulse starts this long after each edge before it has ended
SPACING_NS = 1.0
# Q counts as holding a value within this share of the supply of its rail
GLITCH = 0.1


def clock_widths(path):
    """{high or low: {CLK slew ns: min_pulse_width ns}} of DFFR_X1's CLK in one Liberty file."""
    library = liberty.read(path)
    found = {}
    for pulse, kind in (("high", "rise_constraint"), ("low", "fall_constraint")):
        slews, _, (values,) = liberty.timing_table(library, "DFFR_X1", "CLK", "CLK", kind, of_type="min_pulse_width")
        found[pulse] = dict(zip(slews, values))
    return found


def width_deck(cell, corner, config, pulse, slew, width):
    """DFFR_X1 takes a 1, D falls to 0 while the latch that the pulse opens first holds, and CLK then gives
    one pulse of width ns at its 50 % points, drawn as the characteriser draws a pulse narrower than its ramps."""
    vdd, threshold = corner.vdd, config["delay"]
    ramp = sequential.ramp_of(config, slew)
    take = config["lead_ns"] + ramp
    if pulse == "high":
        data_falls = take + 2 * (ramp + SPACING_NS)
        starts = data_falls + ramp + SPACING_NS
        clock = [(take, 1, ramp), (take + ramp + SPACING_NS, 0, ramp), (starts, 1, ramp), (starts + width, 0, ramp)]
    else:
        data_falls = take + ramp + SPACING_NS
        starts = data_falls + ramp + SPACING_NS
        clock = [(take, 1, ramp), (starts, 0, ramp), (starts + width, 1, ramp)]
    stop = starts + width + ramp + config["hold_ns"] + config["hold_ns_per_pf"] * LOAD_PF
    waves = {"CLK": sequential.wave(vdd, 0, clock, threshold), "D": sequential.wave(vdd, 1, [(data_falls, 0, ramp)], threshold),
             "RESET_B": [(0.0, vdd)]}

    nets = {"VDD": "vdd_0", "VSS": "0", "VNW": "vnw_0", "VPW": "vpw_0"} | {pin: pin.lower() for pin in cell.inputs + cell.outputs}
    lines = [f"* DFFR_X1 CLK {pulse} pulse of {width:g} ns at CLK slew {slew:g} ns storing 0 over 1, corner {corner.name}\n",
             runs.header(corner), f".include {cell.netlist}\n", runs.supplies(corner, 0)]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {sequential.pwl(points)}\n" for pin, points in waves.items()]
    lines.append(runs.instance(cell, 0, nets))
    lines += [f"c{output.lower()} {output.lower()} 0 {LOAD_PF:g}p\n" for output in cell.outputs]
    lines.append(runs.options_line(config))
    cap = runs.step_cap(config, ramp)
    lines.append(f".control\nset num_threads=1\ntran {cap:g}n {stop + config['lead_ns']:g}n 0 {cap:g}n\n"
                 f"meas tran before find v(q) at={starts - ramp:g}n\nmeas tran after find v(q) at={stop:g}n\n"
                 ".endc\n.end\n")
    return "".join(lines), ["before", "after"]


def stores_zero(values, vdd):
    """Whether Q, holding 1 before the pulse, ends within GLITCH of ground; a missing value, or a 1 that was
    not held before the pulse, is an error."""
    missing = [name for name in ("before", "after") if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CharacteriseError(f"no value of {', '.join(missing)}")
    if values["before"] < (1 - GLITCH) * vdd:
        raise CharacteriseError(f"Q stood at {values['before']:.3f} V before the pulse, not at the stored 1")
    return values["after"] <= GLITCH * vdd


@pytest.fixture(scope="module")
def cell():
    netlist = NETLISTS / "DFFR_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"run make extract first; missing {netlist}")
    return runs.load_cell("DFFR_X1", NETLISTS)


@pytest.mark.parametrize("slew", runs.settings()["clock_slews_ns"])
@pytest.mark.parametrize("pulse", PULSES)
@pytest.mark.parametrize("name", CORNERS)
def test_clock_pulse_of_the_liberty_width_stores_0_over_1(cell, name, pulse, slew, tmp_path):
    config = runs.settings()
    corner, = [corner for corner in runs.corners() if corner.name == name]
    width = clock_widths(ROOT / "lib" / f"chirb_{name}.lib")[pulse][slew]
    text, names = width_deck(cell, corner, config, pulse, slew, width)
    values = runs.simulate(tmp_path / "width", text, names)
    assert stores_zero(values, corner.vdd), f"Q ends at {values['after']:.3f} V after a {width:g} ns {pulse} pulse"


@pytest.mark.parametrize("after, stored", [(0.119, True), (0.121, False)])
def test_zero_stored_just_inside_and_just_past_the_glitch(after, stored):
    assert stores_zero({"before": 1.2, "after": after}, 1.2) == stored


@pytest.mark.parametrize("values, message", [({"before": 1.2}, "no value of after"),
                                             ({"before": math.nan, "after": 0.0}, "no value of before"),
                                             ({"before": 1.079, "after": 0.0}, "not at the stored 1")])
def test_missing_value_or_no_1_before_the_pulse_fails(values, message):
    with pytest.raises(CharacteriseError, match=message):
        stores_zero(values, 1.2)


def test_liberty_without_the_clock_width_fails():
    with pytest.raises(KeyError, match="no fall_constraint of CLK to CLK"):
        clock_widths(CASES / "dffr_high_width_only.lib")


def test_garbled_liberty_fails():
    with pytest.raises(LibertyParserError, match="Error on line 4"):
        clock_widths(CASES / "datasheet_garbled.lib")
