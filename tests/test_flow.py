import importlib.util
import io
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

PLATFORM = ROOT / "flow" / "platform"
CASES = ROOT / "tests" / "cases"



def script(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


taps = script(PLATFORM / "taps.py")
cells = script(PLATFORM / "cells.py")
tech_lef = script(PLATFORM / "tech_lef.py")
route = script(ROOT / "flow" / "route.py")
Cell = taps.Cell
TapError = taps.TapError

# database units of 1 nm, as the kit's technology LEF gives them
SITE, ISOCAP, BIASTAP = 480, 1440, 960


@pytest.fixture(scope="module")
def g(tmpl):
    return taps.geometry(1000, SITE, ISOCAP, BIASTAP, tmpl)


def biastaps(cells):
    return [cell.x for cell in cells if cell.master == taps.BIASTAP]


def row_of(g, inner_sites):
    """A row whose end BIASTAPs are inner_sites apart."""
    return 0, 2 * g.isocap + g.biastap + inner_sites * g.site


# placement

def test_every_site_within_the_pitch_of_a_column(g):
    left, right = 4800, 4800 + 220 * SITE
    cells = taps.plan_row(left, right, g)
    xs = biastaps(cells)
    assert all(after - before <= 30000 for before, after in zip(xs, xs[1:]))
    assert taps.farthest_site(cells, left, right, g) <= 30000
    assert taps.farthest_site(cells, left, right, g) <= g.pitch / 2


def test_biastap_beside_each_isocap_with_columns_facing_out(g):
    cells = taps.plan_row(0, 100 * SITE, g)
    first, second, *_, before_last, last = cells
    assert (first.master, first.x, first.mirrored) == ("ISOCAP", 0, False)
    assert (second.master, second.x) == ("BIASTAP", ISOCAP)
    assert (last.master, last.right, last.mirrored) == ("ISOCAP", 100 * SITE, True)
    assert (before_last.master, before_last.right) == ("BIASTAP", last.x)


def test_span_just_inside_the_pitch_keeps_two_columns(g):
    left, right = row_of(g, g.pitch // SITE)
    xs = biastaps(taps.plan_row(left, right, g))
    assert len(xs) == 2 and xs[1] - xs[0] == 29760


def test_span_just_past_the_pitch_takes_a_third_column(g):
    left, right = row_of(g, g.pitch // SITE + 1)
    xs = biastaps(taps.plan_row(left, right, g))
    assert len(xs) == 3 and max(b - a for a, b in zip(xs, xs[1:])) <= 30000


def test_columns_just_past_the_pitch_are_refused(g):
    for gap, fails in ((29760, False), (30240, True)):
        right = ISOCAP + BIASTAP + gap + ISOCAP
        cells = [Cell("ISOCAP", 0, ISOCAP), Cell("BIASTAP", ISOCAP, BIASTAP),
                 Cell("BIASTAP", ISOCAP + gap, BIASTAP), Cell("ISOCAP", right - ISOCAP, ISOCAP, True)]
        if fails:
            with pytest.raises(TapError, match="30.240 um apart, more than 30.000 um"):
                taps.check_row(cells, 0, right, g)
        else:
            taps.check_row(cells, 0, right, g)


def test_shortest_row_shares_one_biastap(g):
    cells = taps.plan_row(0, 2 * ISOCAP + BIASTAP, g)
    assert [cell.master for cell in cells] == ["ISOCAP", "BIASTAP", "ISOCAP"]


# refusals

def test_row_shorter_than_an_isocap_pair_with_a_biastap_is_refused(g):
    with pytest.raises(TapError, match="shorter than an ISOCAP pair with a BIASTAP"):
        taps.plan_row(0, 2 * ISOCAP + BIASTAP - SITE, g)


def test_row_with_room_for_neither_one_nor_two_biastaps_is_refused(g):
    with pytest.raises(TapError, match="neither one BIASTAP nor two"):
        taps.plan_row(0, 2 * ISOCAP + BIASTAP + SITE, g)


@pytest.mark.parametrize("mirrored", [False, True])
def test_isocap_column_against_a_row_cell_is_refused(g, mirrored):
    # the ISOCAP's column faces the inverter, on its left when unflipped and on its right when mirrored
    if mirrored:
        cells = [Cell("BIASTAP", 0, BIASTAP), Cell("ISOCAP", BIASTAP, ISOCAP, True),
                 Cell("INV_X1", BIASTAP + ISOCAP, 1440)]
    else:
        cells = [Cell("INV_X1", 0, 1440), Cell("ISOCAP", 1440, ISOCAP), Cell("BIASTAP", 2880, BIASTAP)]
    with pytest.raises(TapError, match="NWell column 0.000 um from INV_X1"):
        taps.check_row(cells, 0, 3840, g)


def test_row_cell_within_the_column_reach_is_refused_and_one_beyond_is_not(g):
    assert g.reach == 1070
    for gap, fails in ((960, True), (1440, False)):
        cells = [Cell("INV_X1", 0, 1440), Cell("ISOCAP", 1440 + gap, ISOCAP),
                 Cell("BIASTAP", 2880 + gap, BIASTAP)]
        if fails:
            with pytest.raises(TapError, match="NWell column 0.960 um from INV_X1"):
                taps.check_row(cells, 0, 3840 + gap, g)
        else:
            taps.check_row(cells, 0, 3840 + gap, g)


def test_isocaps_back_to_back_close_a_domain_boundary(g):
    cells = [Cell("BIASTAP", 0, BIASTAP), Cell("ISOCAP", BIASTAP, ISOCAP, True),
             Cell("ISOCAP", BIASTAP + ISOCAP, ISOCAP), Cell("BIASTAP", BIASTAP + 2 * ISOCAP, BIASTAP)]
    taps.check_row(cells, 0, 2 * BIASTAP + 2 * ISOCAP, g)


def test_isocap_without_a_biastap_beside_it_is_refused(g):
    cells = [Cell("ISOCAP", 0, ISOCAP), Cell("INV_X1", ISOCAP, 1440), Cell("BIASTAP", 2880, BIASTAP),
             Cell("ISOCAP", 3840, ISOCAP, True)]
    with pytest.raises(TapError, match="ISOCAP at x = 0.000 um has no BIASTAP beside it"):
        taps.check_row(cells, 0, 5280, g)


def test_overlap_and_unequal_rows_are_refused(g):
    with pytest.raises(TapError, match="overlaps"):
        taps.check_row([Cell("ISOCAP", 0, ISOCAP), Cell("BIASTAP", 960, BIASTAP)], 0, 4800, g)
    with pytest.raises(TapError, match="rows of unequal span"):
        taps.plan({"ROW_0": (0, 48000), "ROW_1": (480, 48000)}, g)


def test_site_unlike_the_template_is_refused(tmpl):
    with pytest.raises(TapError, match="differs from the template"):
        taps.geometry(1000, 500, ISOCAP, BIASTAP, tmpl)


# input of the command line

def run_main(monkeypatch, capsys, action, text):
    monkeypatch.setattr(sys, "stdin", io.StringIO(text))
    code = taps.main([action, "--dbu", "1000", "--site", str(SITE), "--isocap", str(ISOCAP), "--biastap", str(BIASTAP)])
    return code, capsys.readouterr()


def test_plan_prints_every_placement(monkeypatch, capsys):
    code, out = run_main(monkeypatch, capsys, "plan", "row ROW_0 0 48000\nrow ROW_1 0 48000\n")
    assert code == 0
    lines = out.out.splitlines()
    assert lines[0] == "ROW_0 ISOCAP 0 0" and lines[-1] == "ROW_1 ISOCAP 46560 1"
    assert len(lines) == 10


@pytest.mark.parametrize("text, message", [
    ("row ROW_0 0 forty\n", "line 1: cannot read"),
    ("row ROW_0 0 48000\ncell ROW_1 INV_X1 0 1440 0\n", "line 2: cell in unknown row ROW_1"),
    ("cell ROW_0 INV_X1 0 1440 2\n", "line 1: cannot read"),
    ("", "no rows given"),
])
def test_garbled_or_missing_input_fails(monkeypatch, capsys, text, message):
    code, out = run_main(monkeypatch, capsys, "check", text)
    assert code == 1
    assert message in out.err


# the Tcl in openroad

def floorplan(tmp_path, die, core):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    if "FLOW_HOME" not in os.environ:
        pytest.fail("FLOW_HOME must name the flow folder of OpenROAD-flow-scripts")
    kit = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    assert tech_lef.main([str(kit), str(tmp_path / "tech.lef")]) == 0
    environment = dict(os.environ, CHIRB_ROOT=str(ROOT), PLATFORM_DIR=str(PLATFORM), CHIRB_PYTHON=sys.executable,
                       TAPS_DIE=die, TAPS_CORE=core, TAPS_TECH_LEF=str(tmp_path / "tech.lef"))
    return subprocess.run(["openroad", "-exit", "-no_init", str(CASES / "taps_floorplan.tcl")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_openroad_places_the_columns_in_every_row(tmp_path):
    result = floorplan(tmp_path, "0 0 80 20", "2.4 3.36 77.28 16.8")
    assert result.returncode == 0, result.stdout + result.stderr
    # the bias pins lie on the wells that the technology LEF now holds
    assert "ODB-0176" not in result.stdout + result.stderr
    placed = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("placed ")]
    rows = sorted({int(y) for _, _, y, _ in placed})
    assert len(rows) == 4
    for y in rows:
        row = sorted((int(x), master, orient) for master, x, row_y, orient in placed if int(row_y) == y)
        flipped = rows.index(y) % 2 == 1
        assert row[0] == (2400, "ISOCAP", "MX" if flipped else "R0")
        assert row[-1] == (77280 - ISOCAP, "ISOCAP", "R180" if flipped else "MY")
        assert [x for x, master, _ in row if master == "BIASTAP"] == [3840, 27360, 50880, 74880]


def test_openroad_refuses_a_short_row_and_a_narrow_margin(tmp_path):
    result = floorplan(tmp_path, "0 0 10 10", "2.4 3.36 5.76 6.72")
    assert result.returncode != 0
    assert "shorter than an ISOCAP pair with a BIASTAP" in result.stdout + result.stderr
    result = floorplan(tmp_path, "0 0 40 10", "0.48 3.36 39.36 6.72")
    assert result.returncode != 0
    assert "less than the wells' overhang of 0.68 um" in result.stdout + result.stderr


# the cells that the platform names

LIBERTY = ROOT / "lib" / "chirb_typ_1p20V_25C_nominal.lib"


def test_every_cell_the_platform_names_is_in_the_lef_and_the_liberty():
    assert cells.problems(PLATFORM / "config.mk", ROOT / "lef" / "chirb.lef", LIBERTY) == []
    named = cells.named((PLATFORM / "config.mk").read_text())
    assert named["TIEHI_CELL_AND_PORT"] == [("TIEHI", ["Y"])]
    assert named["CTS_BUF_LIST"] == [("CLKBUF_X8", []), ("CLKBUF_X4", [])]
    assert named["CTS_ROOT_BUF"] == [("CLKBUF_X8", [])] and named["CTS_SINK_BUF"] == [("CLKBUF_X4", [])]


@pytest.mark.parametrize("old, new, problem", [
    ("CTS_BUF_LIST = CLKBUF_X8 CLKBUF_X4", "CTS_BUF_LIST = CLKBUF_X8 CLKBUF_X9",
     ["CTS_BUF_LIST names CLKBUF_X9, which the LEF lacks", "CTS_BUF_LIST names CLKBUF_X9, which the Liberty lacks"]),
    ("CTS_ROOT_BUF = CLKBUF_X8", "CTS_ROOT_BUF = CLKBUF_X9",
     ["CTS_ROOT_BUF names CLKBUF_X9, which the LEF lacks", "CTS_ROOT_BUF names CLKBUF_X9, which the Liberty lacks"]),
    ("TIELO_CELL_AND_PORT = TIELO Y", "TIELO_CELL_AND_PORT = TIELO Z",
     ["TIELO_CELL_AND_PORT names TIELO/Z, which the LEF lacks", "TIELO_CELL_AND_PORT names TIELO/Z, which the Liberty lacks"]),
])
def test_cell_or_pin_that_does_not_exist_is_found(tmp_path, old, new, problem):
    text = (PLATFORM / "config.mk").read_text()
    assert text.count(old) == 1
    (tmp_path / "config.mk").write_text(text.replace(old, new))
    assert cells.problems(tmp_path / "config.mk", ROOT / "lef" / "chirb.lef", LIBERTY) == problem
    assert cells.main([str(tmp_path / "config.mk"), str(ROOT / "lef" / "chirb.lef"), str(LIBERTY)]) == 1


@pytest.mark.parametrize("change, message", [
    (("export CTS_BUF_LIST = CLKBUF_X8 CLKBUF_X4\n", ""), "CTS_BUF_LIST not set"),
    (("export CTS_SINK_BUF = CLKBUF_X4\n", ""), "CTS_SINK_BUF not set"),
    (("export CTS_BUF_LIST = CLKBUF_X8 CLKBUF_X4\n", "export CTS_BUF_LIST = CLKBUF_X8 CLKBUF_X4\nCTS_BUF_LIST ?= BUF_X2\n"),
     "set twice"),
    (("ABC_DRIVER_CELL = BUF_X2", "ABC_DRIVER_CELL = $(DRIVER)"), "ABC_DRIVER_CELL names no plain cell"),
])
def test_garbled_configuration_fails(tmp_path, change, message):
    text = (PLATFORM / "config.mk").read_text()
    assert change[0] in text
    (tmp_path / "config.mk").write_text(text.replace(*change))
    with pytest.raises(cells.ConfigError, match=re.escape(message)):
        cells.problems(tmp_path / "config.mk", ROOT / "lef" / "chirb.lef", LIBERTY)


def test_missing_or_empty_view_fails(tmp_path):
    (tmp_path / "empty.lib").write_text("library (empty) {\n}\n")
    with pytest.raises(cells.ConfigError, match="no cell"):
        cells.problems(PLATFORM / "config.mk", ROOT / "lef" / "chirb.lef", tmp_path / "empty.lib")
    assert cells.main([str(PLATFORM / "config.mk"), str(tmp_path / "none.lef"), str(LIBERTY)]) == 1


# the technology LEF with the wells

def test_wells_go_in_front_of_the_first_masterslice_layer():
    text = "VERSION 5.7 ;\nLAYER LOCKED\n  TYPE MASTERSLICE ;\nEND LOCKED\nLAYER GatPoly\n  TYPE MASTERSLICE ;\nEND GatPoly\n"
    layers = re.findall(r"(?m)^LAYER (\S+)$", tech_lef.merged(text))
    assert layers == ["LOCKED", "NWell", "PWell", "GatPoly"]


@pytest.mark.parametrize("text, message", [
    ("VERSION 5.7 ;\nLAYER Metal1\nEND Metal1\n", "no LAYER GatPoly"),
    ("LAYER NWell\nEND NWell\nLAYER GatPoly\nEND GatPoly\n", "already has a layer NWell"),
])
def test_technology_lef_without_gatpoly_or_with_a_well_fails(text, message):
    with pytest.raises(tech_lef.TechError, match=message):
        tech_lef.merged(text)


def test_missing_technology_lef_fails(tmp_path):
    assert tech_lef.main([str(tmp_path / "none.lef"), str(tmp_path / "out.lef")]) == 1
    assert not (tmp_path / "out.lef").exists()


# detailed-route iterations

def test_iterations_are_counted_in_their_order():
    metrics = json.loads((CASES / "route_metrics.json").read_text())
    violations, final, length = route.figures(metrics)
    assert violations == [31, 12, 9, 7, 6, 5, 4, 3, 2, 1, 0] and final == 0 and length == 2422
    assert route.lines(CASES / "route_metrics.json")[0] == (
        "detailed-route iterations: 11, violations after each: 31, 12, 9, 7, 6, 5, 4, 3, 2, 1, 0")


@pytest.mark.parametrize("change, message", [
    (lambda m: m.pop("detailedroute__route__drc_errors__iter:4"), "do not run from 0 without a gap"),
    (lambda m: m.update({"detailedroute__route__drc_errors__iter:2": "nine"}), "is not a count"),
    (lambda m: m.pop("detailedroute__route__wirelength"), "no readable detailedroute__route__wirelength"),
    (lambda m: m.update({"detailedroute__route__drc_errors": 1}), "1 violations at the end, but 0 after the last"),
    (lambda m: [m.pop(key) for key in list(m) if "iter:" in key], "no detailed-route iteration"),
])
def test_garbled_route_metrics_fail(change, message):
    metrics = json.loads((CASES / "route_metrics.json").read_text())
    change(metrics)
    with pytest.raises(route.RouteError, match=message):
        route.figures(metrics)


def test_missing_or_unreadable_route_metrics_fail(tmp_path):
    with pytest.raises(route.RouteError, match="not readable"):
        route.lines(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{ detailedroute")
    assert route.main([str(tmp_path / "garbled.json")]) == 1


# synthesis onto the Liberty

def test_constants_and_a_flip_flop_without_reset_take_the_tie_cells(tmp_path):
    """The flow's synthesis on the platform: a plain flip-flop becomes DFFR_X1 with RESET_B on a TIEHI, and the
    constant outputs come from TIEHI and TIELO."""
    if shutil.which("yosys") is None or "FLOW_HOME" not in os.environ:
        pytest.fail("yosys and FLOW_HOME are needed")
    run = subprocess.run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CASES / 'synth_tie' / 'config.mk'}",
                          f"WORK_HOME={tmp_path}", f"CHIRB_PYTHON={sys.executable}", "NUM_CORES=1", "synth"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    netlist = (tmp_path / "results" / "ihp-sg13g2" / "synth_tie" / "base" / "1_2_yosys.v").read_text()
    instances = {name: (cell, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins)))
                 for cell, name, pins in re.findall(r"(?m)^[ \t]*(\w+)[ \t]+(\\?[^\s;(]+)[ \t]*\(([^;]*)\);", netlist)
                 if cell in ("DFFR_X1", "TIEHI", "TIELO", "BUF_X2", "INV_X1")}
    ties = {cell: pins["Y"] for cell, pins in instances.values() if cell in ("TIEHI", "TIELO")}
    assert set(ties) == {"TIEHI", "TIELO"}, netlist
    flop, = [pins for cell, pins in instances.values() if cell == "DFFR_X1"]
    assert flop["RESET_B"] == ties["TIEHI"] and flop["CLK"] == "clk" and flop["D"] == "d"
    assert not re.search(r"1'b[01]", netlist)
