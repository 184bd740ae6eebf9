import math

import pytest

from chirb import runs, search
from chirb.runs import CharacteriseError
from chirb.search import SearchError

SETTINGS = runs.settings()
RESOLUTION = SETTINGS["resolution_ns"]


# bisection on made-up pass/fail functions

@pytest.mark.parametrize("pass_above", [True, False])
def test_bisection_finds_the_edge_from_either_side(pass_above):
    edge = 0.1234
    calls = []

    def passes(value):
        calls.append(value)
        return value >= edge if pass_above else value <= edge

    bad, good = search.bisect(passes, -1.0, 2.0, 0.001, 16)
    assert abs(good - bad) <= 0.001
    assert (bad < edge <= good) if pass_above else (good <= edge < bad)
    # the ends given the other way round find the same edge
    assert search.bisect(passes, 2.0, -1.0, 0.001, 16) == pytest.approx((bad, good), abs=0.001)
    assert len(calls) <= 2 * (2 + 12)


@pytest.mark.parametrize("result, word", [(True, "pass"), (False, "fail")])
def test_bracket_without_the_edge_fails(result, word):
    with pytest.raises(SearchError, match=f"0.5 to 2 ns does not hold the edge: both ends {word}"):
        search.bisect(lambda value: result, 0.5, 2.0, 0.001, 16)


def test_bisection_count_is_a_limit():
    # 3 ns narrowed to 1 ps takes 12 halvings: 12 are enough, 11 are not
    passes = lambda value: value >= 0.1234  # noqa: E731
    search.bisect(passes, -1.0, 2.0, 0.001, 12)
    with pytest.raises(SearchError, match="after 11 halvings, wider than 0.001 ns"):
        search.bisect(passes, -1.0, 2.0, 0.001, 11)


@pytest.mark.parametrize("pass_above", [True, False])
@pytest.mark.parametrize("edge, moves", [(0.9, 4), (-0.7, 3)])
def test_bracket_moves_outwards_to_the_edge(edge, moves, pass_above):
    # from 0.05 either side of 0, the moves reach 0.15, 0.35, 0.75 and 1.55 ns out
    settings = {"widen_count": moves, "resolution_ns": 0.001, "bisection_count": 20}
    passes = (lambda value: value >= edge) if pass_above else (lambda value: value <= edge)
    found = search.find_edge(passes, 0.0, 0.05, settings, pass_above)
    assert found == pytest.approx(edge, abs=0.001)
    assert passes(found)
    with pytest.raises(SearchError, match="does not hold the edge"):
        search.find_edge(passes, 0.0, 0.05, settings | {"widen_count": moves - 1}, pass_above)


# steps on made-up margins

def push_out(edge, capture=0.025, decay=0.02):
    """A margin shaped as DFFR_X1's setup was measured: the clock to output delay grows about exponentially as
    the data edge nears the clock, past the limit at edge, and the output stops switching capture ns before it
    (None). Far above the edge the delay lies at its reference and the margin at -1."""
    def margin(value):
        if value <= edge - capture:
            return None
        shown = math.exp(-(value - edge) / decay) * capture / (value - edge + capture)
        return shown - 1

    return margin


def counted(margin):
    calls = []

    def found(value):
        calls.append(value)
        return margin(value)

    return found, calls


@pytest.mark.parametrize("edge", [-0.3007, 0.0123, 0.4561])
@pytest.mark.parametrize("error", [-0.015, 0.0, 0.013])
def test_stepped_search_returns_the_passing_end_within_the_resolution(edge, error):
    margin = push_out(edge)
    slope = (math.log(1 + margin(edge + 1e-5)) - math.log(1 + margin(edge - 1e-5))) / 2e-5
    found = search.step_edge(margin, edge + error, SETTINGS, slope)
    assert search.passing(margin(found.value))
    assert edge <= found.value <= edge + RESOLUTION
    assert found.slope < 0


def test_stepped_search_takes_fewer_runs_than_bisection():
    # the edge within 15 ps of its estimate, as inside a table
    stepped, bisected = [], []
    for k in range(12):
        edge, error = -0.2 + 0.037 * k, 0.015 * math.sin(k)
        margin, calls = counted(push_out(edge))
        search.step_edge(margin, edge + error, SETTINGS, -40.0)
        stepped.append(len(calls))
        passes, halvings = counted(lambda value, margin=push_out(edge): search.passing(margin(value)))
        search.find_edge(passes, edge + error, SETTINGS["bracket_ns"], SETTINGS)
        bisected.append(len(halvings))
    assert sum(stepped) < 0.6 * sum(bisected)


@pytest.mark.parametrize("edge", [0.9, -0.9])
def test_edge_outside_the_first_steps_widens_the_search_or_fails(edge):
    # from 0 ns the steps outwards reach 40, 120, 280, 600 and 1240 ps: five moves reach 0.9 ns, four do not
    margin, calls = counted(push_out(edge))
    found = search.step_edge(margin, 0.0, SETTINGS | {"widen_count": 5})
    assert edge <= found.value <= edge + RESOLUTION
    margin, calls = counted(push_out(edge))
    with pytest.raises(SearchError, match="after 4 steps outwards, so the edge lies outside"):
        search.step_edge(margin, 0.0, SETTINGS | {"widen_count": 4})
    assert all(abs(value) < abs(edge) for value in calls)


def test_step_count_is_a_limit():
    margin, calls = counted(push_out(0.1234))
    search.step_edge(margin, 0.0, SETTINGS)
    enough = len(calls)
    search.step_edge(push_out(0.1234), 0.0, SETTINGS | {"step_count": enough})
    with pytest.raises(SearchError, match=f"no bracket within 0.002 ns after {enough - 1} runs"):
        search.step_edge(push_out(0.1234), 0.0, SETTINGS | {"step_count": enough - 1})


def test_clock_to_output_that_is_not_monotonic_fails():
    # the delay passes only between 0 and 0.2 ns and grows again above it; from 0.25 ns the search steps up,
    # towards where it expects the passing side, and finds the margin rising
    def margin(value):
        return 20 * (value - 0.1) ** 2 - 0.2

    with pytest.raises(SearchError, match="among failing runs: it is not monotonic"):
        search.step_edge(margin, 0.25, SETTINGS, -40.0)


@pytest.mark.parametrize("order", [(0.2, 0.1), (0.1, 0.2)])
def test_failing_margins_must_fall_with_the_value_in_either_order(order):
    # margins 0.5 and 0.3 at two failing values: falling with the value passes, rising fails
    trials = dict(zip(order, (0.5, 0.3)))
    if order[0] < order[1]:
        search.check_order(trials, SETTINGS["monotonic_share"])
    else:
        with pytest.raises(SearchError, match="the margin rises from 0.3 at 0.1 ns to 0.5 at 0.2 ns"):
            search.check_order(trials, SETTINGS["monotonic_share"])


def test_rise_among_failing_runs_just_past_the_tolerance_fails():
    tolerance = SETTINGS["monotonic_share"]
    search.check_order({0.1: 0.5, 0.2: 0.5 + 0.99 * tolerance}, tolerance)
    with pytest.raises(SearchError, match="not monotonic"):
        search.check_order({0.1: 0.5, 0.2: 0.5 + 1.01 * tolerance}, tolerance)


def test_pass_below_a_failing_value_fails():
    with pytest.raises(SearchError, match="0.1 ns passes but 0.2 ns above it fails"):
        search.check_order({0.1: -0.5, 0.2: 0.4, 0.3: -0.9}, SETTINGS["monotonic_share"])
    # a margin that rises among passing runs stays below the limit and is allowed
    search.check_order({0.05: 0.4, 0.1: -0.9, 0.2: -0.8}, SETTINGS["monotonic_share"])


def test_failing_end_with_no_margin_is_bisected():
    # below 0.1 ns the output never switches, and above 0.12 ns the delay is at its reference; the runs inside
    # the bracket halve it until a failing run has a margin
    def margin(value):
        return None if value < 0.1 else (0.5 if value < 0.12 else -1.0)

    found, calls = counted(margin)
    result = search.step_edge(found, 0.3, SETTINGS | {"bracket_ns": 0.3}, -40.0)
    assert calls[:4] == pytest.approx([0.3, 0.0, 0.15, 0.075])
    assert 0.12 <= result.value <= 0.12 + RESOLUTION


def test_missing_measurement_stops_the_search():
    def margin(value):
        raise CharacteriseError("run 3: no value of delay in the ngspice output")

    with pytest.raises(CharacteriseError, match="no value of delay"):
        search.step_edge(margin, 0.0, SETTINGS)


def test_level_is_none_below_the_floor_and_without_a_measurement():
    floor = SETTINGS["floor_share"]
    assert search.level(None, floor) is None
    assert search.level(-1 + 0.99 * floor, floor) is None
    assert search.level(-1 + 1.01 * floor, floor) == pytest.approx(math.log(1.01 * floor))
    assert search.level(0.0, floor) == 0.0
