import itertools
import math

import pytest

from chirb import runs
from chirb.benches import bias_stress as stress
from chirb.runs import CharacteriseError, Corner

from conftest import ROOT

# The cases these tests catch, measured on the extracted DFFR_X1 that drove D through a transmission
# gate into its master node and held its slave with a clocked NAND: a 0.3 ns pulse on D at -0.7 V
# flipped Q while CLK was high, where sg13g2_dfrbp_1 held to -0.9 V; and with CLK high, RESET_B
# falling left the keeper's stack nodes sn9 and sn10 floating from 0 V and pulled below ground, so
# the bias_stress bench found 1.6685 V from s1 to sn9 (mos_tt, 1.32 V, slow-down).

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "DFFR_X1.spice"
TYP = Corner("typ_1p20V_25C_nominal", "tt", 1.2, 25.0, 0.0, 1.2)
# the highest supply of the slow, typical and fast models, with the wells at the slow-down point
HIGH = Corner("tt_1p32V_25C_slowdown", "tt", 1.32, 25.0, -0.05, 1.37)
LIMIT = stress.stress_limit()
# VSS on a source of its own, so that ngspice can take the difference of every net from it
PORTS = {"D": "d", "CLK": "clk", "RESET_B": "rb", "Q": "q", "QN": "qn", "VDD": "vdd", "VSS": "vss", "VNW": "vnw", "VPW": "vpw"}
# as far beyond the rails as sg13g2_dfrbp_1 held its data
OVERSHOOT = 0.9
PULSE_NS = 0.3
RAMP_NS = 0.05
# Q counts as unchanged within this share of the supply of its rail
GLITCH = 0.1


def extracted():
    if not NETLIST.is_file():
        pytest.fail(f"run make extract first; missing {NETLIST}")
    return NETLIST


def ramp(points):
    """PWL text of [(ns, V)] steps, each ramped over RAMP_NS."""
    text, level = [f"0 {points[0][1]:g}"], points[0][1]
    for at, new in points[1:]:
        text += [f"{at:g}n {level:g}", f"{at + RAMP_NS:g}n {new:g}"]
        level = new
    return "pwl(" + " ".join(text) + ")"


def deck(netlist, corner, waves, title, control):
    """One DFFR_X1 on ideal sources with 1 fF on each output; waves maps D, CLK and RESET_B to [(ns, V)]."""
    lines = [f"* DFFR_X1 {title}, {corner.name}\n", runs.header(corner), f".include {netlist}\n",
             f"vvss vss 0 0\nvvdd vdd 0 {corner.vdd:g}\nvvnw vnw 0 {corner.vnw:g}\nvvpw vpw 0 {corner.vpw:g}\n"]
    lines += [f"v{PORTS[pin]} {PORTS[pin]} 0 {ramp(points)}\n" for pin, points in waves.items()]
    lines += ["x0 " + " ".join(PORTS.values()) + " DFFR_X1\n", "cq q vss 1f\ncqn qn vss 1f\n"]
    lines.append(f".control\nset num_threads=1\ntran 2p {STOP_NS:g}n\n{control}.endc\n.end\n")
    return "".join(lines)


# pulses on D

CAPTURE_NS, PULSE_AT_NS, STOP_NS = 1.0, 2.0, 3.5


def pulse_deck(netlist, corner, stored, level):
    """The flip-flop takes stored at a rising CLK edge; with CLK still high, D then goes to level (V) for PULSE_NS."""
    vdd = corner.vdd
    waves = {"RESET_B": [(0, 0.0), (0.2, vdd)], "CLK": [(0, 0.0), (CAPTURE_NS, vdd)],
             "D": [(0, vdd * stored), (PULSE_AT_NS, level), (PULSE_AT_NS + PULSE_NS, vdd * stored)]}
    control = (f"meas tran q_min min v(q) from={PULSE_AT_NS - 0.2:g}n to={STOP_NS:g}n\n"
               f"meas tran q_max max v(q) from={PULSE_AT_NS - 0.2:g}n to={STOP_NS:g}n\n")
    return deck(netlist, corner, waves, f"D pulse to {level:g} V with {stored} stored", control), ["q_min", "q_max"]


def q_held(values, stored, vdd):
    """Whether Q stayed within GLITCH of the rail of the stored value; a missing value is an error."""
    missing = [name for name in ("q_min", "q_max") if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CharacteriseError(f"no value of {', '.join(missing)}")
    if stored:
        return values["q_min"] >= (1 - GLITCH) * vdd
    return values["q_max"] <= GLITCH * vdd


@pytest.mark.parametrize("stored, below", [(1, True), (0, False)])
def test_pulse_on_d_beyond_a_rail_leaves_q(stored, below, tmp_path):
    level = -OVERSHOOT if below else TYP.vdd + OVERSHOOT
    text, names = pulse_deck(extracted(), TYP, stored, level)
    values = runs.simulate(tmp_path / "pulse", text, names)
    assert q_held(values, stored, TYP.vdd), f"Q moved to {values['q_min']:.3f} to {values['q_max']:.3f} V"


@pytest.mark.parametrize("stored, q_min, q_max, held", [(1, 1.081, 1.2, True), (1, 1.079, 1.2, False),
                                                        (0, 0.0, 0.119, True), (0, 0.0, 0.121, False)])
def test_q_held_just_inside_and_just_past_the_glitch(stored, q_min, q_max, held):
    assert q_held({"q_min": q_min, "q_max": q_max}, stored, TYP.vdd) == held


@pytest.mark.parametrize("values", [{"q_min": 1.2}, {"q_min": 1.2, "q_max": math.nan}])
def test_missing_or_unreadable_q_measurement_fails(values):
    with pytest.raises(CharacteriseError, match="no value of q_max"):
        q_held(values, 1, TYP.vdd)


# RESET_B falling with CLK high

RESET_AT_NS = 2.0


def device_pairs(netlist):
    """Deck nets of every two terminals of one device, each pair once."""
    pairs = set()
    for _, _, *terminals in stress.devices_of(netlist, "DFFR_X1"):
        nets = [PORTS.get(terminal, f"x0.{terminal.lower()}") for terminal in terminals]
        pairs |= {tuple(sorted(pair)) for pair in itertools.combinations(nets, 2) if pair[0] != pair[1]}
    return sorted(pairs)


def reset_deck(netlist, corner):
    """A 1 taken at a rising CLK edge, then RESET_B falls while CLK is high; every device pair's largest
    difference, both ways, over the whole run."""
    vdd = corner.vdd
    waves = {"RESET_B": [(0, 0.0), (0.2, vdd), (RESET_AT_NS, 0.0)], "CLK": [(0, 0.0), (CAPTURE_NS, vdd)],
             "D": [(0, vdd)]}
    pairs = device_pairs(netlist)
    control, names = [], []
    for k, (a, b) in enumerate(pairs):
        for name, first, second in ((f"ab_{k}", a, b), (f"ba_{k}", b, a)):
            control.append(f"let {name} = vecmax(v({first}) - v({second}))\nprint {name}\n")
            names.append(name)
    return deck(netlist, corner, waves, "RESET_B falling with CLK high", "".join(control)), names, pairs


def largest_difference(values, pairs):
    """(volts, a, b) of the largest v(a) - v(b) over the pairs; a missing value is an error."""
    found = []
    for k, (a, b) in enumerate(pairs):
        for name, first, second in ((f"ab_{k}", a, b), (f"ba_{k}", b, a)):
            if name not in values or not math.isfinite(values[name]):
                raise CharacteriseError(f"no value of {name} (v({first}) - v({second}))")
            found.append((values[name], first, second))
    if not found:
        raise CharacteriseError("no device pair to judge")
    return max(found)


def test_reset_with_clk_high_keeps_every_device_within_the_limit(tmp_path):
    text, names, pairs = reset_deck(extracted(), HIGH)
    values = runs.simulate(tmp_path / "reset", text, names)
    volts, a, b = largest_difference(values, pairs)
    assert volts <= LIMIT, f"{volts:.4f} V from {a} to {b} at {HIGH.name}"


@pytest.mark.parametrize("values, worst", [({"ab_0": 1.61, "ba_0": 0.2, "ab_1": 1.2, "ba_1": 1.5}, (1.61, "a", "b")),
                                           ({"ab_0": 0.2, "ba_0": 1.5, "ab_1": 1.2, "ba_1": 1.61}, (1.61, "d", "c"))])
def test_largest_difference_is_found_in_either_order(values, worst):
    assert largest_difference(values, [("a", "b"), ("c", "d")]) == worst


@pytest.mark.parametrize("volts, over", [(1.599, False), (1.601, True)])
def test_difference_just_under_the_limit_passes_and_just_over_fails(volts, over):
    assert LIMIT == 1.6
    assert (largest_difference({"ab_0": volts, "ba_0": 0.0}, [("a", "b")])[0] > LIMIT) == over


@pytest.mark.parametrize("values", [{"ab_0": 1.2}, {"ab_0": 1.2, "ba_0": math.nan}])
def test_missing_or_unreadable_difference_fails(values):
    with pytest.raises(CharacteriseError, match="no value of ba_0"):
        largest_difference(values, [("a", "b")])


def test_garbled_ngspice_output_of_the_reset_deck_fails():
    with pytest.raises(CharacteriseError, match="is not a number"):
        runs.read_values((CASES / "dffr_robustness_garbled.out").read_text(), ["ab_0", "ba_0"], CASES)
