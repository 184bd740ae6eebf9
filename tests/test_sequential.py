"""The flip-flop's constraint searches and Liberty, on DFFR_X1's schematic netlist and on made-up figures."""

import concurrent.futures
import re
import shutil
import subprocess

import pytest

from chirb import liberty, runs, search, sequential, verilog
from chirb.runs import Cell, CharacteriseError, Corner
from chirb.sequential import Point

from conftest import ROOT

TYP = Corner("typ_1p20V_25C_nominal", "tt", 1.2, 25.0, 0.0, 1.2)
OPTIONS = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "functions": {"Q": "IQ", "QN": "IQN"},
           "master_node": "m2", "slave_node": "s1"}
PORTS = ("D", "CLK", "RESET_B", "Q", "QN", "VDD", "VSS", "VNW", "VPW")
# the middle point of the constraint tables
SLEW = 0.25
# a candidate's clock to output delay is read to within this of the reference's 10 %
DELAY_TOLERANCE_NS = 0.001


def schematic(folder):
    """DFFR_X1's CDL as ngspice reads it: the kit's transistors are subcircuits, so M lines become X lines."""
    text = (ROOT / "cells" / "DFFR_X1" / "DFFR_X1.cdl").read_text()
    text = re.sub(r"(?m)^M(\S+)", r"XM\1", text).replace(" m=1 ", " ").replace(" ng=1", "")
    path = folder / "DFFR_X1.spice"
    path.write_text(text)
    return path


def flop_at(netlist):
    cell = Cell("DFFR_X1", PORTS, ("D", "CLK", "RESET_B"), ("Q", "QN"), "", 1.0, 10.0, netlist)
    return sequential.flipflop(cell, OPTIONS, "test")


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    return flop_at(schematic(tmp_path_factory.mktemp("netlist")))


@pytest.fixture(scope="module")
def config():
    return runs.settings()


@pytest.fixture(scope="module")
def pool():
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as workers:
        yield workers


@pytest.fixture(scope="module")
def references(flop, config, tmp_path_factory):
    return sequential.references(flop, TYP, config, tmp_path_factory.mktemp("references"))


def reference_of(flop, config, point, references):
    return references[config["clock_slews_ns"].index(point.clock_slew), "rise" if sequential.expected_output(flop, point) else "fall"]


def find(flop, config, pool, folder, point, references=None):
    """The edge of one point by the stepped search from start_ns, as the first point of a table is found, and
    the pass or fail judgement of its candidates."""
    reference = None if references is None else reference_of(flop, config, point, references)
    margins = sequential.margin_function(flop, TYP, config, point, folder, pool, reference)
    found = search.step_edge(margins, config["start_ns"], config)
    return found.value, sequential.passes_function(flop, TYP, config, point, folder / "judged", pool, reference)


# settings and the cell's keys

def test_garbled_constraint_setting_stops_the_build():
    with pytest.raises(CharacteriseError, match=r"\[constraints\] bisection_count = 'sixteen' is not a whole number"):
        runs.settings(ROOT / "tests" / "cases" / "garbled_constraints.toml")


@pytest.mark.parametrize("line, change, message", [
    ("push_out = 0.1", "", r"\[constraints\] has no push_out"),
    ("glitch = 0.1", "glitch = 0.6", "glitch = 0.6 must be a share"),
    ("widen_count = 6", "widen_count = 0", "widen_count = 0 is not a whole number"),
    ("widen_count = 6", "widen_count = 2.5", "widen_count = 2.5 is not a whole number"),
    ("clock_slews_ns = [0.02, 0.25, 1.5]", "clock_slews_ns = [0.02, 1.5]", "clock_slews_ns = .* must be three rising"),
    ("constrained_slews_ns = [0.02, 0.25, 1.5]", "constrained_slews_ns = [0.25, 0.02, 1.5]", "must be three rising"),
    ("first_bracket_ns = [-1.0, 2.0]", "first_bracket_ns = [2.0, -1.0]", "first_bracket_ns .* two rising"),
    ("removal_margin_ns = 0.005", "removal_margin_ns = -0.001", "removal_margin_ns = -0.001 must be 0 or more"),
    ("resolution_ns = 0.002", "resolution_ns = 0", "resolution_ns = 0 must be above 0"),
    ("bracket_ns = 0.04", "bracket_ns = 0.04\nbracket_width = 0.04", r"unknown keys \['bracket_width'\]"),
    ("step_count = 24", "", r"\[constraints\] has no step_count"),
    ("step_count = 24", "step_count = 0", "step_count = 0 is not a whole number"),
    ("start_ns = 0.0", 'start_ns = "zero"', "start_ns = 'zero' is not a number"),
    ("monotonic_share = 0.01", "monotonic_share = 1.0", "monotonic_share = 1.0 must be a share of 0 or more and below 1"),
    ("floor_share = 0.02", "floor_share = -0.01", "floor_share = -0.01 must be a share"),
])
def test_missing_or_garbled_constraint_setting_names_the_key(tmp_path, line, change, message):
    text = (ROOT / "spec" / "characterisation.toml").read_text()
    assert line in text
    path = tmp_path / "settings.toml"
    path.write_text(text.replace(line, change))
    with pytest.raises(CharacteriseError, match=message):
        runs.settings(path)


@pytest.mark.parametrize("key, value, message", [
    ("clear", None, "clear is missing"), ("clear", "RESET_B", "not an active-low pin"),
    ("functions", {"Q": "IQ", "QN": "IQ"}, "must give each"), ("next_state", "A", "must name the inputs"),
    ("master_node", 2, "master_node is missing or is not a str")])
def test_missing_or_garbled_cell_key_fails(tmp_path, key, value, message):
    options = dict(OPTIONS)
    if value is None:
        del options[key]
    else:
        options[key] = value
    cell = Cell("DFFR_X1", PORTS, ("D", "CLK", "RESET_B"), ("Q", "QN"), "", 1.0, 10.0, tmp_path / "none.spice")
    with pytest.raises(CharacteriseError, match=message):
        sequential.flipflop(cell, options, "cell.toml")


def test_netlist_without_latch_nodes_fails(tmp_path, flop):
    text = flop.cell.netlist.read_text().replace(" s1 ", " slave ")
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(text)
    with pytest.raises(CharacteriseError, match="no net s1 in DFFR_X1"):
        sequential.check_nodes(flop_at(renamed))
    sequential.check_nodes(flop)


# waveforms and judging

def crossing(points, level, rising):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def test_pulse_narrower_than_its_ramps_crosses_at_the_given_times():
    ramp = 1.0
    points = sequential.wave(1.2, 0, [(2.0, 1, ramp), (2.3, 0, ramp)], 0.5)
    assert max(v for _, v in points) < 1.2
    assert crossing(points, 0.6, True) == pytest.approx(2.0)
    assert crossing(points, 0.6, False) == pytest.approx(2.3)
    assert [t for t, _ in points] == sorted(t for t, _ in points)
    # a pulse of no width never reaches the threshold, and one of less leaves no trace
    assert max(v for _, v in sequential.wave(1.2, 0, [(2.0, 1, ramp), (2.0, 0, ramp)], 0.5)) == pytest.approx(0.6)
    assert sequential.wave(1.2, 0, [(2.0, 1, ramp), (0.9, 0, ramp)], 0.5) == [(0.0, 0.0)]
    wide = sequential.wave(1.2, 1, [(2.0, 0, ramp), (4.0, 1, ramp)], 0.5)
    assert wide == [(0.0, 1.2), (1.5, 1.2), (2.5, 0.0), (3.5, 0.0), (4.5, 1.2)]


def test_removal_glitch_limit(flop, config):
    point = Point("removal", "rise", "RESET_B", SLEW, SLEW)
    limit = config["glitch"] * TYP.vdd
    clean = {"output_max": 0.0, "master_end": TYP.vdd, "slave_end": TYP.vdd}
    assert sequential.judge(flop, config, point, clean, TYP.vdd)
    for name, inside, past in [("output_max", 0.99 * limit, 1.01 * limit),
                               ("master_end", TYP.vdd - 0.99 * limit, TYP.vdd - 1.01 * limit),
                               ("slave_end", TYP.vdd - 0.99 * limit, TYP.vdd - 1.01 * limit)]:
        assert sequential.judge(flop, config, point, clean | {name: inside}, TYP.vdd), name
        assert not sequential.judge(flop, config, point, clean | {name: past}, TYP.vdd), name
    # one latch node inside and the other past, in both orders
    assert not sequential.judge(flop, config, point, clean | {"master_end": 0.0}, TYP.vdd)
    assert not sequential.judge(flop, config, point, clean | {"slave_end": 0.0}, TYP.vdd)


@pytest.mark.parametrize("edge", ["high", "low"])
def test_clock_pulse_width_stores_each_value_over_the_other(flop, config, edge):
    point = Point("width", edge, "CLK", SLEW, SLEW)
    copies, *_ = sequential.scenario(flop, config, point, 0.2, TYP.vdd)
    assert [(copy.levels["D"], copy.stored) for copy in copies] == [(1, 0), (0, 1)]
    settled = {"final_0": TYP.vdd, "final_1": 0.0}
    assert sequential.judge(flop, config, point, settled, TYP.vdd)
    # one copy left at its old value, in both orders
    assert not sequential.judge(flop, config, point, settled | {"final_1": TYP.vdd}, TYP.vdd)
    assert not sequential.judge(flop, config, point, settled | {"final_0": 0.0}, TYP.vdd)


def test_push_out_limit(flop, config):
    point = Point("setup", "rise", "D", SLEW, SLEW)
    threshold = config["delay"] * TYP.vdd
    for at_limit, final, passes in [(threshold + 0.01, TYP.vdd, True), (threshold - 0.01, TYP.vdd, False),
                                    (threshold + 0.01, TYP.vdd * (1 - 2 * runs.SETTLED), False)]:
        assert sequential.judge(flop, config, point, {"final_0": final, "at_limit": at_limit}, TYP.vdd) is passes
    falling = Point("setup", "fall", "D", SLEW, SLEW)
    assert sequential.judge(flop, config, falling, {"final_0": 0.0, "at_limit": threshold - 0.01}, TYP.vdd)
    assert not sequential.judge(flop, config, falling, {"final_0": 0.0, "at_limit": threshold + 0.01}, TYP.vdd)


# simulations of the schematic

def clock_to_output(flop, config, point, value, folder):
    """Clock to output delay in ns of one candidate's deck, measured rather than judged."""
    copies, clock_at, stop, ramp = sequential.scenario(flop, config, point, value, TYP.vdd)
    threshold = config["delay"] * TYP.vdd
    edge = "rise" if sequential.expected_output(flop, point) else "fall"
    measures = [f"meas tran delay trig v(clk_0) val={threshold:g} rise=1 targ v(q_0) val={threshold:g} {edge}=1"]
    text = sequential.deck(flop, TYP, config, "measured", copies, stop, ramp, measures)
    return runs.simulate(folder, text, ["delay"])["delay"] * 1e9


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_clock_to_output_at_the_stated_constraint(flop, config, pool, references, tmp_path, kind, edge):
    point = Point(kind, edge, "D", SLEW, SLEW)
    found, _ = find(flop, config, pool, tmp_path / "search", point, references)
    reference = references[1, "rise" if sequential.expected_output(flop, point) else "fall"]
    pushed = clock_to_output(flop, config, point, found, tmp_path / "at")
    assert reference < pushed <= (1 + config["push_out"]) * reference + DELAY_TOLERANCE_NS
    # two steps of the resolution short of it, the output is later than the limit or wrong
    try:
        short = clock_to_output(flop, config, point, found - 2 * config["resolution_ns"], tmp_path / "short")
    except CharacteriseError:
        return
    assert short > (1 + config["push_out"]) * reference


def test_output_and_latches_stay_cleared_at_the_stated_removal(flop, config, pool, tmp_path):
    point = Point("removal", "rise", "RESET_B", SLEW, SLEW)
    found, passes = find(flop, config, pool, tmp_path / "search", point)
    stated = found + config["removal_margin_ns"]
    text, names = sequential.candidate_deck(flop, TYP, config, point, stated)
    values = runs.simulate(tmp_path / "stated", text, names)
    limit = config["glitch"] * TYP.vdd
    assert values["output_max"] <= limit
    assert min(values["master_end"], values["slave_end"]) >= TYP.vdd - limit
    # a release one step of the resolution earlier disturbs the output or leaves a latch node flipped
    assert not passes(found - config["resolution_ns"])


def test_setup_against_a_plain_sweep(flop, config, pool, references, tmp_path):
    """The falling setup of the middle point found by the stepped search against a sweep of the data edge written
    here: one deck per setup with the data and clock edges as straight ramps, the delay measured, the first
    setup in 5 ps steps whose delay is within the push-out. The rising edge's setup is far from it, so a
    swapped edge or a factor of 2 fails."""
    point = Point("setup", "fall", "D", SLEW, SLEW)
    found, _ = find(flop, config, pool, tmp_path / "search", point, references)
    ramp = SLEW / (config["slew_high"] - config["slew_low"])
    vdd, threshold = TYP.vdd, config["delay"] * TYP.vdd
    clock_at = 2.0

    def delay(setup):
        data_at = clock_at - setup
        lines = ["* setup sweep\n", runs.header(TYP), f".include {flop.cell.netlist}\n",
                 f"vdd vdd 0 {vdd}\nvnw vnw 0 {vdd}\nvpw vpw 0 0\nvrb rb 0 {vdd}\n",
                 f"vd d 0 pwl(0 {vdd} {data_at - ramp / 2}n {vdd} {data_at + ramp / 2}n 0)\n",
                 f"vclk clk 0 pwl(0 0 {clock_at - ramp / 2}n 0 {clock_at + ramp / 2}n {vdd})\n",
                 "x0 d clk rb q qn vdd 0 vnw vpw DFFR_X1\n", f"cq q 0 {config['load_pf']}p\n",
                 # the latches start holding a 1 with the data high
                 ".ic v(x0.m2)=0 v(x0.s1)=0\n", runs.options_line(config),
                 ".control\nset num_threads=1\ntran 0.01n 4n\n",
                 f"meas tran delay trig v(clk) val={threshold} rise=1 targ v(q) val={threshold} fall=1\n.endc\n.end\n"]
        try:
            return runs.simulate(tmp_path / f"sweep_{setup:.3f}", "".join(lines), ["delay"])["delay"] * 1e9
        except CharacteriseError:
            return float("inf")

    setups = [0.005 * n for n in range(0, 41)]
    delays = dict(zip(setups, pool.map(delay, setups)))
    limit = (1 + config["push_out"]) * references[1, "fall"]
    swept = min(setup for setup in setups if all(delays[later] <= limit for later in setups if later >= setup))
    assert found == pytest.approx(swept, abs=0.005 + config["resolution_ns"])
    assert delays[max(setups)] == pytest.approx(references[1, "fall"], rel=0.01)


def fake_runs(flop, config, delays):
    """Runs of the two clear decks and the quiet deck with made-up values: deck label -> delay in ns of
    every copy, no charge drawn and no leakage."""
    levels = {"CLK": 0, "D": 0, "RESET_B": 1}
    cleared = (levels | {"RESET_B": 0}, 0)
    event = sequential.Event("RESET_B", 0, 1.0, 1.1, (0.5, 2.0), (levels, 1), cleared)
    copies = 2 * len(config["loads_pf"])
    finished = {}
    for s in range(len(config["slews_ns"])):
        for label, delay in delays.items():
            values = {f"{kind}_0_{k}": value for k in range(copies) for kind, value in (("delay", delay * 1e-9), ("slew", 0.05e-9))}
            values |= {f"q_{supply}_0_{k}": 0.0 for k in range(copies) for supply in TYP.levels()}
            finished[label, s] = (values, (event,), label)
        finished["quiet", s] = ({f"q_{supply}_5_0": 0.0 for supply in TYP.levels()}, [event] * 8, "quiet")
    states = [(levels, 1, 0.0), cleared + (0.0,)]
    return finished, states


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_slowest_side_state_of_the_clear_stands_in_the_tables(flop, config, first, second):
    finished, states = fake_runs(flop, config, {"clear0": first, "clear1": second})
    tables = sequential.output_figures(flop, TYP, config, finished, states, (("clear0", 5), ("clear1", 5)))
    assert tables["Q"].delay["fall"][2][2] == pytest.approx(0.4)
    assert tables["QN"].delay["rise"][4][0] == pytest.approx(0.4)
    assert set(tables["Q"].delay) == {"fall"} and set(tables["QN"].delay) == {"rise"}


def test_capture_deck_agrees_with_the_references(flop, config, references, tmp_path):
    """The clock to output delay of the table decks, with the constraint load alone, against the reference
    deck's at the smallest clock slew: two decks built apart that measure the same edges."""
    load = [{"Q": config["load_pf"]}]
    for value, edge in ((1, "rise"), (0, "fall")):
        levels, stored, moves = sequential.capture_moves(flop, value)
        values, events = sequential.event_run(flop, TYP, config, "capture", levels, stored, moves, load,
                                              config["clock_slews_ns"][0], tmp_path / edge)
        assert values["delay_0_0"] * 1e9 == pytest.approx(references[0, edge], rel=0.005), edge
        assert events[0].after[1] == value


def test_leakage_holds_both_stored_values(flop, tmp_path):
    states = sequential.leakage(flop, TYP, tmp_path / "leakage")
    assert len(states) == 12
    assert {stored for levels, stored, _ in states if levels["RESET_B"]} == {0, 1}
    assert all(0 < watts < 1e-6 for *_, watts in states)
    # the same inputs with the other stored value leak differently, so the state was held
    clocked = {(tuple(levels.items()), stored): watts for levels, stored, watts in states if levels["RESET_B"]}
    assert all(clocked[key, 0] != clocked[key, 1] for key, _ in clocked)


def test_run_without_a_measurement_fails(flop, config, tmp_path):
    text, names = sequential.reference_deck(flop, TYP, config, config["clock_slews_ns"])
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith("meas tran reference_3 ")) + "\n"
    with pytest.raises(CharacteriseError, match="no value of reference_3"):
        runs.simulate(tmp_path / "dropped", dropped, names)


def test_candidate_run_without_the_delay_measure_fails(flop, config, references, tmp_path):
    point = Point("setup", "rise", "D", SLEW, SLEW)
    reference = reference_of(flop, config, point, references)
    text, names = sequential.candidate_deck(flop, TYP, config, point, 0.5, reference)
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith("meas tran delay ")) + "\n"
    with pytest.raises(CharacteriseError, match="no value of delay"):
        runs.simulate(tmp_path / "dropped", dropped, names, ("delay",))


def test_stepped_search_and_bisection_agree_on_one_setup_point(flop, config, pool, references, tmp_path):
    """The rising setup of the middle point by both searches from the first bracket's middle, each on its own
    folder; both return the passing end of a bracket no wider than the resolution around the same edge."""
    point = Point("setup", "rise", "D", SLEW, SLEW)
    reference = reference_of(flop, config, point, references)
    counts = {"step": 0, "bisection": 0}

    def counted(judged, name):
        def run(value):
            counts[name] += 1
            return judged(value)
        return run

    margins = sequential.margin_function(flop, TYP, config, point, tmp_path / "step", pool, reference)
    stepped = search.step_edge(counted(margins, "step"), config["start_ns"], config).value
    passes = sequential.passes_function(flop, TYP, config, point, tmp_path / "bisection", pool, reference)
    low, high = config["first_bracket_ns"]
    bisected = search.find_edge(counted(passes, "bisection"), (low + high) / 2, (high - low) / 2, config)
    assert abs(stepped - bisected) <= config["resolution_ns"]
    assert counts["step"] < counts["bisection"]


# margins on made-up values

@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_margin_is_the_push_out_over_its_limit(flop, config, share, passes):
    point = Point("setup", "rise", "D", SLEW, SLEW)
    reference = 0.25
    delay = share * (1 + config["push_out"]) * reference
    found = sequential.margin(flop, config, point, {"final_0": TYP.vdd, "delay": delay * 1e-9}, TYP.vdd, reference)
    assert found == pytest.approx((delay / reference - 1) / config["push_out"] - 1)
    assert (found <= 0) == passes
    # a delay at its reference shows none of the limit
    assert sequential.margin(flop, config, point, {"final_0": TYP.vdd, "delay": reference * 1e-9}, TYP.vdd,
                             reference) == pytest.approx(-1.0)


def test_margin_without_a_switched_output_or_a_delay(flop, config):
    point = Point("hold", "rise", "D", SLEW, SLEW)
    # the output ends at the wrong rail: nothing to step on
    assert sequential.margin(flop, config, point, {"final_0": TYP.vdd, "delay": None}, TYP.vdd, 0.3) is None
    with pytest.raises(CharacteriseError, match="ends at its rail but no clock to output delay was measured"):
        sequential.margin(flop, config, point, {"final_0": 0.0, "delay": None}, TYP.vdd, 0.3, "run")


@pytest.mark.parametrize("name", ["output_max", "master_end", "slave_end"])
def test_removal_margin_takes_the_largest_excursion(flop, config, name):
    point = Point("removal", "rise", "RESET_B", SLEW, SLEW)
    limit = config["glitch"] * TYP.vdd
    clean = {"output_max": 0.0, "master_end": TYP.vdd, "slave_end": TYP.vdd}
    for share, passes in ((0.99, True), (1.01, False)):
        values = clean | {name: share * limit if name == "output_max" else TYP.vdd - share * limit}
        found = sequential.margin(flop, config, point, values, TYP.vdd)
        assert found == pytest.approx(share - 1)
        assert (found <= 0) == passes == sequential.judge(flop, config, point, values, TYP.vdd)
    # a node swung past the whole supply counts as the whole supply
    assert sequential.margin(flop, config, point, clean | {name: 1.1 * TYP.vdd if name == "output_max" else -0.1},
                             TYP.vdd) == pytest.approx(1 / config["glitch"] - 1)


def test_failed_optional_measure_reads_as_none_and_a_missing_one_fails():
    failed = ("Error: measure  delay  trig(TARG) : out of interval\n"
              " meas tran delay trig v(clk_0) val=0.6 rise=1 targ v(q_0) val=0.6 rise=1 failed!\n"
              "final_0             =  1.200000e+00\n")
    assert runs.read_values(failed, ["final_0", "delay"], "run", ("delay",)) == {"final_0": 1.2, "delay": None}
    with pytest.raises(runs.Unfinished, match="out of interval"):
        runs.read_values(failed, ["final_0", "delay"], "run")
    with pytest.raises(CharacteriseError, match="no value of delay"):
        runs.read_values("final_0             =  1.200000e+00\n", ["final_0", "delay"], "run", ("delay",))
    with pytest.raises(CharacteriseError, match="could not find"):
        runs.read_values(failed + "Error: could not find include file x\n", ["final_0", "delay"], "run", ("delay",))


# liberty from made-up figures

def made_up(flop, config):
    """Figures with distinct made-up values, so that a value in the wrong place shows."""
    grid = lambda base: [[base + 0.01 * s + 0.001 * k for k in range(5)] for s in range(5)]  # noqa: E731
    small = lambda base: [[base + 0.01 * i + 0.001 * j for j in range(3)] for i in range(3)]  # noqa: E731
    tables = lambda edges, base: runs.Tables({e: grid(base) for e in edges}, {e: grid(base / 2) for e in edges},  # noqa: E731
                                                     {e: grid(base / 100) for e in edges}, {})
    arcs = {("CLK", "Q"): tables(("rise", "fall"), 0.2), ("CLK", "QN"): tables(("rise", "fall"), 0.25),
            ("RESET_B", "Q"): tables(("fall",), 0.3), ("RESET_B", "QN"): tables(("rise",), 0.35)}
    energy = {(pin, when): {"rise": [0.002] * 5, "fall": [0.001] * 5}
              for pin, when in (("CLK", ""), ("D", "CLK"), ("D", "!CLK"), ("RESET_B", ""))}
    capacitance = {pin: {"rise": 0.0021, "fall": 0.0022} for pin in ("D", "CLK", "RESET_B")}
    constraints = {("setup", "D"): {"rise": small(0.02), "fall": small(0.07)}, ("hold", "D"): {"rise": small(0.09), "fall": small(-0.01)},
                   ("recovery", "RESET_B"): {"rise": small(-0.03)}, ("removal", "RESET_B"): {"rise": small(0.12)}}
    widths = {"CLK": {"high": [0.19, 0.2, 0.3], "low": [0.18, 0.19, 0.29]}, "RESET_B": {"low": [0.3, 0.35, 0.5]}}
    states = [(levels, stored, 3e-10) for levels, stored in sequential.leakage_states(flop)]
    return sequential.Figures(arcs, energy, capacitance, constraints, widths), states


@pytest.fixture(scope="module")
def made_up_library(flop, config, tmp_path_factory):
    figures, states = made_up(flop, config)
    path = tmp_path_factory.mktemp("liberty") / "dffr.lib"
    path.write_text(liberty.library(TYP, config, {"DFFR_X1": (flop, figures, states)}, []))
    return path


def test_liberty_holds_the_flip_flop(made_up_library):
    library = liberty.read(made_up_library)
    cell = library.get_group("cell", "DFFR_X1")
    ff = cell.get_group("ff", "IQ")
    assert str(ff["clocked_on"]).strip('"') == "CLK" and str(ff["clear"]).strip('"') == "!RESET_B"
    assert liberty.timing_table(library, "DFFR_X1", "D", "CLK", "rise_constraint", "setup_rising")[2][1][1] == pytest.approx(0.031)
    assert liberty.timing_table(library, "DFFR_X1", "D", "CLK", "fall_constraint", "hold_rising")[2][0][0] == pytest.approx(-0.01)
    assert liberty.timing_table(library, "DFFR_X1", "RESET_B", "CLK", "rise_constraint", "removal_rising")[2][2][0] == pytest.approx(0.14)
    # constrained pin slew along index_1, clock slew along index_2
    index_1, index_2, rows = liberty.timing_table(library, "DFFR_X1", "D", "CLK", "rise_constraint", "setup_rising")
    assert rows[1][0] - rows[0][0] == pytest.approx(0.01) and rows[0][1] - rows[0][0] == pytest.approx(0.001)
    assert liberty.timing_table(library, "DFFR_X1", "Q", "RESET_B", "cell_fall", "clear")[2][0][0] == pytest.approx(0.3)
    with pytest.raises(KeyError):
        liberty.timing_table(library, "DFFR_X1", "Q", "RESET_B", "cell_rise", "clear")
    senses = {(str(pin.args[0]), str(timing["related_pin"]).strip('"')): str(timing["timing_sense"])
              for pin in cell.get_groups("pin") for timing in pin.get_groups("timing") if timing["timing_sense"]}
    assert senses[("Q", "RESET_B")] == "positive_unate" and senses[("QN", "RESET_B")] == "negative_unate"
    assert liberty.timing_table(library, "DFFR_X1", "QN", "RESET_B", "cell_rise", "preset")[2][0][0] == pytest.approx(0.35)
    assert len(cell.get_groups("leakage_power")) == 12


def tool_output(command):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not installed")
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def test_opensta_and_yosys_read_the_flip_flop_without_warning(made_up_library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {made_up_library}\nreport_lib_cell DFFR_X1\nexit\n")
    text = tool_output(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert not re.search(r"(?i)warning|error", text), text
    # every arc and check is built, the clear of each output with the edges it moves
    arcs = re.findall(r"(?m)^ (\w+) -> (\w+)\n  ([^\n]+)\n((?:  [v^] -> [v^]\n)+)", text + "\n")
    found = {(start, end, role.strip()): sorted(re.findall(r"[v^] -> [v^]", edges)) for start, end, role, edges in arcs}
    assert found == {("CLK", "D", "setup"): ["^ -> ^", "^ -> v"], ("CLK", "D", "hold"): ["^ -> ^", "^ -> v"],
                     ("CLK", "CLK", "width"): ["^ -> v", "v -> ^"], ("CLK", "RESET_B", "recovery"): ["^ -> ^"],
                     ("CLK", "RESET_B", "removal"): ["^ -> ^"], ("RESET_B", "RESET_B", "width"): ["v -> ^"],
                     ("CLK", "Q", "Reg Clk to Q"): ["^ -> ^", "^ -> v"], ("CLK", "QN", "Reg Clk to Q"): ["^ -> ^", "^ -> v"],
                     ("RESET_B", "Q", "Reg Set/Clr"): ["v -> v"], ("RESET_B", "QN", "Reg Set/Clr"): ["v -> ^"]}
    text = tool_output(["yosys", "-q", "-p", f"read_liberty -lib {made_up_library}"])
    assert not re.search(r"(?i)warning|error", text), text


def test_specify_block_of_the_flip_flop(made_up_library, tmp_path):
    library = liberty.read(made_up_library)
    module = verilog.module("DFFR_X1", library, made_up_library.name)
    path = tmp_path / "dffr.v"
    path.write_text("`timescale 1ns/1ps\n" + module)
    tool_output(["yosys", "-q", "-p", f"read_verilog -specify {path}"])
    tool_output(["iverilog", "-gspecify", "-o", str(tmp_path / "dffr.vvp"), str(path)])
    assert "(CLK => Q) = (0.2220, 0.2220);" in module
    assert "(RESET_B => QN) = (0.3720);" in module
    assert "$setuphold(posedge CLK, posedge D, 0.0310, 0.1010);" in module
    assert "$setuphold(posedge CLK, negedge D, 0.0810, 0.0010);" in module
    assert "$recrem(posedge RESET_B, posedge CLK, -0.0190, 0.1310);" in module
    assert "$width" not in module
    with pytest.raises(verilog.VerilogError, match="no hold rise"):
        verilog.timing_checks({("setup_rising", "D", "CLK", "rise"): 0.03})
