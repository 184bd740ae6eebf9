import pytest

from chirb import compare, runs, search, sequential
from chirb.search import SearchError

from conftest import ROOT

TYP = runs.Corner("typ_1p20V_25C_nominal", "tt", 1.2, 25.0, 0.0, 1.2)
CELL = runs.Cell("DFFR_X1", ("D", "CLK", "RESET_B", "Q", "QN", "VDD", "VSS", "VNW", "VPW"),
                         ("D", "CLK", "RESET_B"), ("Q", "QN"), "", 1.0, 10.0, ROOT / "none.spice")
FLOP = sequential.FlipFlop(CELL, "CLK", "D", "RESET_B", "Q", "QN", "m2", "s1")
# made-up references of CLK to Q, unequal so that a swapped edge shows
REFERENCES = {(0, "rise"): 0.2, (0, "fall"): 0.3}


@pytest.fixture
def searches(monkeypatch):
    """sequential's searches replaced: each point's edge is a made-up value, and the points, references and
    settings they were given are kept."""
    seen = []
    edges = {("setup", "rise"): 0.04, ("setup", "fall"): 0.05, ("hold", "rise"): -0.02, ("hold", "fall"): -0.01}
    monkeypatch.setattr(sequential, "references", lambda flop, corner, config, folder: dict(REFERENCES))

    def passes_function(flop, corner, config, point, folder, pool, reference):
        seen.append((point, reference, config["clock_slews_ns"]))
        return point

    monkeypatch.setattr(sequential, "passes_function", passes_function)
    monkeypatch.setattr(search, "find_edge", lambda passes, centre, width, config: edges[passes.kind, passes.edge])
    return seen


def test_each_constraint_is_searched_at_the_bench_slew_against_its_output_edge(searches, tmp_path):
    config = runs.settings()
    slew = config["slews_ns"][compare.SLEW_INDEX]
    found = compare.flipflop_constraints(FLOP, TYP, config, tmp_path)
    assert found == {"setup_rise": 0.04, "setup_fall": 0.05, "hold_rise": -0.02, "hold_fall": -0.01}
    by_point = {(point.kind, point.edge): (point, reference, slews) for point, reference, slews in searches}
    # a rising D sets Q up to rise, and a hold of a rising D keeps Q low
    assert by_point["setup", "rise"][1] == REFERENCES[0, "rise"]
    assert by_point["setup", "fall"][1] == REFERENCES[0, "fall"]
    assert by_point["hold", "rise"][1] == REFERENCES[0, "fall"]
    assert by_point["hold", "fall"][1] == REFERENCES[0, "rise"]
    for point, _, slews in by_point.values():
        assert (point.pin, point.slew, point.clock_slew, slews) == ("D", slew, slew, [slew])


def test_constraints_in_ps_under_the_row_keys():
    figures = compare.constraint_figures({"setup_rise": 0.0412, "hold_fall": -0.0105})
    assert figures == pytest.approx({"setup_rise_ps": 41.2, "hold_fall_ps": -10.5})
    assert {key for key, _, _ in compare.ROWS} >= set(figures)


def test_search_that_finds_no_edge_stops(monkeypatch, searches, tmp_path):
    def no_edge(passes, centre, width, config):
        raise SearchError("the bracket -1 to 2 ns does not hold the edge: both ends pass")

    monkeypatch.setattr(search, "find_edge", no_edge)
    with pytest.raises(SearchError, match="does not hold the edge"):
        compare.flipflop_constraints(FLOP, TYP, runs.settings(), tmp_path)


def test_missing_reference_stops(monkeypatch, searches, tmp_path):
    monkeypatch.setattr(sequential, "references", lambda flop, corner, config, folder: {(0, "rise"): 0.2})
    with pytest.raises(compare.CompareError, match="no CLK to Q fall reference"):
        compare.flipflop_constraints(FLOP, TYP, runs.settings(), tmp_path)


@pytest.mark.parametrize("cores, words", [({3}, "core 3"), ({2, 3}, "cores 2 and 3"), ({0, 1, 2}, "cores 0, 1 and 2")])
def test_cores_in_words(monkeypatch, cores, words):
    monkeypatch.setattr(compare.os, "sched_getaffinity", lambda pid: cores)
    assert compare._cores() == words
