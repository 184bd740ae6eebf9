import os
import subprocess
import sys
from pathlib import Path

import pytest

from chirb import kpex, runs
from chirb.benches import bias_sweep as bench
from chirb.benches import bias_sweep_report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SWEEP = [-0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3]
NOMINAL = SWEEP.index(0.0)


def falling(start, step):
    return [start - step * k for k in range(len(SWEEP))]


@pytest.fixture(scope="session")
def segment_netlist(tmp_path_factory):
    """The segment drawn from the built cells and extracted by klayout-pex, as make kpex writes it."""
    folder = ROOT / "build" / "gds"
    missing = [name for name, _ in kpex.ROW if not (folder / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"run make cells first; missing {', '.join(missing)}")
    out = tmp_path_factory.mktemp("kpex")
    run = subprocess.run([sys.executable, "-m", "chirb.kpex", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return out / f"{kpex.SEGMENT}.spice"


# the trim path from the locked corners

def test_the_trim_path_runs_from_slow_down_to_speed_up_in_fifty_millivolt_steps():
    assert bench.trim_path() == SWEEP


def test_the_trim_path_does_not_depend_on_the_order_of_the_corners():
    assert bench.trim_path(CASES / "bias_sweep_limits_reordered.toml") == SWEEP


def test_the_trim_path_moves_both_wells():
    assert bench.trim_points(1.08, [-0.05, 0.0, 0.3]) == [(-0.05, 1.13), (0.0, 1.08), (0.3, 0.78)]


@pytest.mark.parametrize("case", ["no_nominal", "below_nominal", "nominal_only", "off_path", "off_grid", "no_vpw",
                                  "no_corner"])
def test_limits_that_give_no_trim_path_through_nominal_fail(case):
    with pytest.raises(runs.CharacteriseError):
        bench.trim_path(CASES / f"bias_sweep_limits_{case}.toml")


def test_the_deck_sets_both_wells_at_every_point():
    text, names = bench.deck("case", "", [], [], 1.08, bench.trim_points(1.08, SWEEP))
    for vpw, vnw in bench.trim_points(1.08, SWEEP):
        assert f"alter vpw dc = {vpw:g}\nalter vnw dc = {vnw:g}\n" in text
    assert len(names) == 3 * len(SWEEP)


# the sweep's figures

def test_falling_delays_are_monotonic_and_the_range_is_their_change():
    figures = bench.judged(SWEEP, {"rise": falling(220.0, 2.0), "fall": falling(200.0, 1.0)})
    assert figures["monotonic"] == 1
    assert figures["range_rise_pct"] == pytest.approx(100 * 14.0 / 218.0)
    assert figures["range_fall_pct"] == pytest.approx(100 * 7.0 / 199.0)


def out_of_order(values, kind):
    values = list(values)
    if kind == "swapped":
        values[3], values[4] = values[4], values[3]
    else:
        values[4] = values[3] + (0.001 if kind == "rises" else 0.0)
    return values


@pytest.mark.parametrize("first", ["rise", "fall"], ids=["rise first", "fall first"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["rises", "flat", "swapped"])
def test_a_step_that_does_not_fall_breaks_monotonic_on_either_edge(edge, kind, first):
    fine = {"rise": falling(220.0, 2.0), "fall": falling(200.0, 1.0)}
    fine[edge] = out_of_order(fine[edge], kind)
    delays = {name: fine[name] for name in (first, "fall" if first == "rise" else "rise")}
    assert bench.judged(SWEEP, delays)["monotonic"] == 0


@pytest.mark.parametrize("smaller", ["rise", "fall"])
def test_the_smaller_range_of_the_two_edges_is_reported(smaller):
    larger = "fall" if smaller == "rise" else "rise"
    figures = bench.judged(SWEEP, {smaller: falling(200.0, 1.0), larger: falling(200.0, 2.0)})
    assert figures["range_pct"] == figures[f"range_{smaller}_pct"] < figures[f"range_{larger}_pct"]


def printed_figures(figures):
    found = {"rise": [100.0] * len(SWEEP), "fall": [100.0] * len(SWEEP), "ipw": [0.0] * len(SWEEP)}
    lines = bench.printed(SWEEP, 1.2, found, found, figures)
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines if line[0] != "*")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("under", [1e-3, 1e-9], ids=["0.001 %", "1e-9 %"])
def test_a_range_just_under_eight_percent_on_one_edge_does_not_pass_as_eight(edge, under):
    other = "fall" if edge == "rise" else "rise"
    target = 8.0 - under
    step = target / 100 * 200.0 / (len(SWEEP) - 1)
    delays = {edge: [200.0 + step * (NOMINAL - k) for k in range(len(SWEEP))], other: falling(220.0, 4.0)}
    figures = bench.judged(SWEEP, delays)
    assert figures["range_pct"] == figures[f"range_{edge}_pct"]
    assert figures["range_pct"] == pytest.approx(target, abs=1e-12)
    assert figures["range_pct"] < 8.0
    assert printed_figures(figures)["range_pct"] < 8.0


@pytest.mark.parametrize("delays", [
    {"rise": falling(220.0, 2.0)},
    {"fall": falling(200.0, 1.0)},
    {"rise": falling(220.0, 2.0), "fall": falling(200.0, 1.0)[:-1]},
    {"rise": falling(220.0, 2.0), "fall": [float("nan")] + falling(200.0, 1.0)[1:]},
    {"rise": falling(220.0, 2.0), "fall": [-1.0] + falling(200.0, 1.0)[1:]},
    {"rise": falling(220.0, 2.0), "fall": ["2.0"] + falling(200.0, 1.0)[1:]},
], ids=["fall missing", "rise missing", "point missing", "not a number", "negative", "text"])
def test_missing_or_bad_delays_fail(delays):
    with pytest.raises(bench.BenchError):
        bench.judged(SWEEP, delays)


@pytest.mark.parametrize("sweep", [[vpw for vpw in SWEEP if vpw != 0.0], SWEEP[::-1], SWEEP[:3] + SWEEP[2:-1]],
                         ids=["no nominal", "falling", "repeated"])
def test_a_sweep_without_its_nominal_point_or_out_of_order_fails(sweep):
    delays = {"rise": falling(220.0, 2.0)[:len(sweep)], "fall": falling(200.0, 1.0)[:len(sweep)]}
    with pytest.raises(bench.BenchError):
        bench.judged(sweep, delays)


# ngspice's output

def run_on(text, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda folder, deck, names: runs.read_values(text, names, folder))
    return bench.run(Path("case"), "case", "", [], [], 1.08, bench.trim_points(1.08, SWEEP))


def test_a_whole_ngspice_output_gives_every_delay(monkeypatch):
    found = run_on((CASES / "bias_sweep_slow.log").read_text(), monkeypatch)
    assert found["rise"][0] == pytest.approx(305.2797)
    assert found["fall"][-1] == pytest.approx(248.9221)
    assert found["ipw"][-1] == pytest.approx(7.051357e-10)
    figures = bench.judged(SWEEP, found)
    assert figures["monotonic"] == 1
    assert figures["range_pct"] == pytest.approx(100 * (305.2797 - 266.5033) / 299.7063)


@pytest.mark.parametrize("case", ["bias_sweep_garbled.log", "bias_sweep_missing.log", "bias_sweep_error.log", None],
                         ids=["garbled", "missing", "error", "empty"])
def test_garbled_missing_or_failed_ngspice_output_fails(case, monkeypatch):
    text = (CASES / case).read_text() if case else ""
    with pytest.raises(runs.CharacteriseError):
        run_on(text, monkeypatch)


def test_the_bench_exits_non_zero_when_ngspice_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib no_such_section\n")
    extracted = ROOT / "build" / "extracted"
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header), SIGNOFF_VDD="1.2",
               SIGNOFF_CORNER="typ_1p20V_25C_nominal",
               SIGNOFF_NETLIST=f"{extracted / 'INV_X1.spice'} {extracted / 'CLKBUF_X4.spice'}")
    run = subprocess.run([sys.executable, "-m", "chirb.benches.bias_sweep"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "monotonic =" not in run.stdout


# make sweep's marks and report

@pytest.fixture(scope="module")
def sweep_report():
    return bias_sweep_report


@pytest.mark.parametrize("vpw, vnw, marks", [
    (-0.4, 1.2, []), (-0.401, 1.2, ["stress"]),
    (0.0, 1.6, []), (0.0, 1.601, ["stress"]),
    (-0.2, 1.4, []), (-0.2, 1.401, ["stress"]), (-0.201, 1.4, ["stress"]),
    (0.3, 1.2, []), (0.301, 1.2, ["forward bias"]),
    (0.0, 0.9, []), (0.0, 0.899, ["forward bias"]),
    (0.301, 1.61, ["stress", "forward bias"]),
])
def test_a_point_just_past_either_limit_is_marked(sweep_report, vpw, vnw, marks):
    assert sweep_report.beyond(1.2, vpw, vnw, 1.6) == marks


@pytest.mark.parametrize("vpw, vnw", [(-0.3, 1.4), (-0.2, 1.5)], ids=["VPW lower", "VNW higher"])
def test_the_largest_static_pair_is_taken_whichever_well_gives_it(sweep_report, vpw, vnw):
    assert sweep_report.static_stress(1.2, vpw, vnw) == pytest.approx(1.7)


@pytest.mark.parametrize("well", ["vpw", "vnw"])
def test_a_well_moved_alone_ends_two_steps_past_each_limit(sweep_report, well):
    points = sweep_report.moved_alone(1.2, 1.6, well)
    marks = [sweep_report.beyond(1.2, vpw, vnw, 1.6) for vpw, vnw in points]
    assert (0.0, 1.2) in points
    assert [bool(mark) for mark in marks] == [True] * 2 + [False] * (len(points) - 4) + [True] * 2
    moved = [vpw for vpw, _ in points] if well == "vpw" else [vnw for _, vnw in points]
    assert (moved[0], moved[-1]) == ((-0.5, 0.4) if well == "vpw" else (0.8, 1.7))


def test_the_transient_forward_bias_section_is_written_only_when_given(sweep_report):
    corner = runs.Corner("typ_1p20V_25C", "tt", 1.2, 25.0, 0.0, 1.2)
    points = bench.trim_points(1.2, SWEEP)
    found = {"rise": falling(220.0, 2.0), "fall": falling(200.0, 1.0), "ipw": [0.0] * len(SWEEP)}
    results = [(corner, {kind: (points, found) for kind in sweep_report.SWEEPS})]
    plain = sweep_report.report(results, 1.6, "start", 1.0, "4,5")
    assert "Transient forward bias" not in plain
    filled = sweep_report.report(results, 1.6, "start", 1.0, "4,5", ["A line of the bias_stress bench."])
    assert filled.startswith(plain.rstrip("\n"))
    assert filled.endswith("## Transient forward bias\n\nA line of the bias_stress bench.\n")


# the klayout-pex netlist

def test_the_segment_has_its_bias_ports_and_every_body_on_its_bias_net(segment_netlist):
    text = segment_netlist.read_text()
    ports = kpex.ports(text)
    assert "VPW" in ports and "VNW" in ports
    devices = kpex.bodies(text)
    assert len(devices) == 12
    assert {body for _, model, body in devices if model.endswith("nmos")} == {"VPW"}
    assert {body for _, model, body in devices if model.endswith("pmos")} == {"VNW"}
    assert all(line.endswith("pre_layout=0") for line in text.splitlines() if kpex.MOSFET.search(line))


def test_renaming_suffixes_every_subcircuit():
    text = kpex.renamed((CASES / "kpex_segment.spice").read_text())
    assert ".SUBCKT SEGMENT_KPEX " in text and ".ENDS SEGMENT_KPEX" in text
    assert " SEGMENT " not in text
    kpex.checked(text)


def test_bodies_are_followed_through_the_cells_of_a_hierarchical_netlist():
    text = kpex.renamed((CASES / "kpex_hierarchy.spice").read_text())
    assert " INV_X1_KPEX" in text and ".SUBCKT INV_X1 " not in text
    assert kpex.bodies(text) == [("X$1/X$1", "sg13_lv_nmos", "VPW"), ("X$1/X$2", "sg13_lv_pmos", "VNW")]
    kpex.checked(text)


@pytest.mark.parametrize("case", ["kpex_unnamed_body.spice", "kpex_swapped_body.spice", "kpex_no_vpw.spice",
                                  "kpex_hierarchy_unnamed_body.spice"])
def test_a_body_off_its_bias_net_or_a_missing_bias_port_fails(case):
    with pytest.raises(kpex.KpexError):
        kpex.checked(kpex.renamed((CASES / case).read_text()))


# one comparison with the sign-off's netlists

def test_nominal_delay_matches_the_signoff_extraction(segment_netlist, tmp_path):
    corner = next(c for c in runs.corners() if c.name == "typ_1p20V_25C_nominal")
    extracted = [ROOT / "build" / "extracted" / f"{name}.spice" for name in ("INV_X1", "CLKBUF_X4")]
    missing = [str(path) for path in extracted if not path.is_file()]
    if missing:
        pytest.fail(f"run make extract first; missing {', '.join(missing)}")
    header = runs.header(corner)
    point = [(0.0, corner.vdd)]
    ours = bench.run(tmp_path / "kpex", "kpex", header, [segment_netlist], bench.segment_chain(segment_netlist),
                     corner.vdd, point)
    theirs = bench.run(tmp_path / "extracted", "extracted", header, extracted, bench.library_chain(extracted),
                       corner.vdd, point)
    # both netlists hold the same devices, so they differ by extraction only (1.3 % here); the two
    # edges differ by 5 %, so a swapped edge moves the rise to fall ratio by 10 %
    for edge in ("rise", "fall"):
        assert ours[edge][0] == pytest.approx(theirs[edge][0], rel=0.05)
    assert ours["rise"][0] / ours["fall"][0] == pytest.approx(theirs["rise"][0] / theirs["fall"][0], rel=0.02)
