"""The tap placer of flow/platform: its arithmetic in taps.py and its Tcl in openroad on a small floorplan."""

import importlib.util
import io
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

PLATFORM = ROOT / "flow" / "platform"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("taps", PLATFORM / "taps.py")
taps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(taps)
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
    environment = dict(os.environ, CHIRB_ROOT=str(ROOT), PLATFORM_DIR=str(PLATFORM), CHIRB_PYTHON=sys.executable,
                       TAPS_DIE=die, TAPS_CORE=core)
    return subprocess.run(["openroad", "-exit", "-no_init", str(CASES / "taps_floorplan.tcl")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_openroad_places_the_columns_in_every_row(tmp_path):
    result = floorplan(tmp_path, "0 0 80 20", "2.4 3.36 77.28 16.8")
    assert result.returncode == 0, result.stdout + result.stderr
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
