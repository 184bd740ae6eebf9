import math
import os
from pathlib import Path

import shutil

import pytest

from chirb.benches import clock_branches as branches
from chirb.runs import simulate

CASES = Path(__file__).parent / "cases"
LIBERTY = branches.ROOT / "lib" / "chirb_typ_1p20V_25C_nominal.lib"
PORTS = {"CLKBUF_X4": ["A", "Y", "VDD", "VSS", "VNW", "VPW"], "INV_X4": ["A", "Y", "VDD", "VSS", "VNW", "VPW"],
         "DFFR_X1": ["D", "CLK", "RESET_B", "Q", "QN", "VDD", "VSS", "VNW", "VPW"]}


def tree_deck(targets, spef="branches_tree.spef.txt"):
    nets = branches.read_spef(CASES / spef)
    return branches.deck("tree", "", CASES / spef, nets, targets, 0.1, 1.2, 0.0, 1.2, PORTS)


# spef reader

def test_units_and_nodes():
    net = branches.read_spef(CASES / "branches_rc.spef.txt")["a"]
    assert net.pins == {"a": ("I", None), "u1:A": ("I", "CLKBUF_X4")}
    assert net.resistors == [("a", "u1:A", pytest.approx(2000.0))]
    assert net.capacitors == [("u1:A", pytest.approx(300e-15))]


def test_rc_step_delay(tmp_path):
    # 2 kohm into 300 fF: the 50 % point of a step lies ln 2 RC later
    expected = math.log(2) * 2000.0 * 300e-15
    nets = branches.read_spef(CASES / "branches_rc.spef.txt")
    source, load = branches.node("a"), branches.node("u1:A")
    deck = ("* rc step\n" + f"vstep {source} 0 pwl(0 0 0.1n 0 0.1001n 1)\n" + "".join(branches.wires(nets, ["a"]))
            + branches.OPTIONS + ".control\nset num_threads=1\ntran 0.001n 3n 0 0.001n\n"
            + f"meas tran delay trig v({source}) val=0.5 rise=1 targ v({load}) val=0.5 rise=1\n.endc\n.end\n")
    delay = simulate(tmp_path / "rc", deck, ["delay"])["delay"]
    assert delay == pytest.approx(expected, rel=0.02)


def test_coupling_grounded_on_own_side():
    net = branches.read_spef(CASES / "branches_tree.spef.txt")["leaf"]
    assert ("second:CLK", pytest.approx(0.5e-15)) in net.capacitors
    assert all(node != "other:A" for node, _ in net.capacitors)


def test_garbled_spef():
    with pytest.raises(branches.BenchError, match=r"branches_garbled\.spef\.txt:51: cannot read the resistor"):
        branches.read_spef(CASES / "branches_garbled.spef.txt")


def test_unterminated_net(tmp_path):
    text = (CASES / "branches_tree.spef.txt").read_text().rsplit("*END", 1)[0]
    (tmp_path / "cut.spef").write_text(text)
    with pytest.raises(branches.BenchError, match="leaf has no \\*END"):
        branches.read_spef(tmp_path / "cut.spef")


def test_not_spef(tmp_path):
    (tmp_path / "empty.spef").write_text("")
    with pytest.raises(branches.BenchError, match="not a SPEF file"):
        branches.read_spef(tmp_path / "empty.spef")


# clock tree and deck

def test_clock_tree():
    tree, buffers, registers, loads = branches.clock_tree(branches.read_spef(CASES / "branches_tree.spef.txt"))
    assert tree == ["clk", "leaf"]
    assert buffers == {"buffer": ("CLKBUF_X4", "buffer:A", "buffer:Y")}
    assert registers == {"first": ("DFFR_X1", "first:CLK"), "second": ("DFFR_X1", "second:CLK")}
    assert loads == {}


def dummy_load(tmp_path, output="", cell="INV_X4"):
    """The case's tree with a cell on the leaf net, as clock-tree synthesis hangs one, its output on the net
    that output names or open."""
    text = (CASES / "branches_tree.spef.txt").read_text()
    text = text.replace("*6 other\n", "*6 other\n*7 load\n*8 beyond\n")
    text = text.replace("*I *5:CLK I *D DFFR_X1\n", f"*I *5:CLK I *D DFFR_X1\n*I *7:A I *D {cell}\n")
    if output:
        text += f"\n*D_NET *8 0.001\n*CONN\n*I *7:Y O *D {cell}\n*I {output} I *D DFFR_X1\n*CAP\n1 *7:Y 0.001\n*END\n"
    (tmp_path / "load.spef").write_text(text)
    return branches.read_spef(tmp_path / "load.spef")


def test_dummy_load_on_a_clock_net(tmp_path):
    nets = dummy_load(tmp_path)
    _, _, registers, loads = branches.clock_tree(nets)
    assert loads == {"load": ("INV_X4", "load:A")} and set(registers) == {"first", "second"}
    text, _ = branches.deck("tree", "", CASES / "branches_tree.spef.txt", nets, ("first", "second"), 0.1, 1.2, 0.0, 1.2, PORTS)
    assert "xn_load n_load_3aA out_n_load vdd 0 vnw vpw INV_X4" in text


def test_clock_buffer_with_its_output_open_is_a_dummy_load(tmp_path):
    nets = dummy_load(tmp_path, cell="CLKBUF_X8")
    _, buffers, registers, loads = branches.clock_tree(nets)
    assert loads == {"load": ("CLKBUF_X8", "load:A")} and "load" not in buffers and set(registers) == {"first", "second"}


def test_clock_buffer_that_drives_a_net_is_a_buffer(tmp_path):
    _, buffers, registers, loads = branches.clock_tree(dummy_load(tmp_path, "*4:CLK", cell="CLKBUF_X8"))
    assert buffers["load"][0] == "CLKBUF_X8" and loads == {}


def test_dummy_load_that_drives_a_net_fails(tmp_path):
    with pytest.raises(branches.BenchError, match="the clock load load drives beyond"):
        branches.clock_tree(dummy_load(tmp_path, "*4:D"))


def test_deck_measures_both_pins():
    text, names = tree_deck(("second", "first"))
    assert names == ["arrival_0", "arrival_1"]
    assert f"targ v({branches.node('second:CLK')})" in text.splitlines()[-4]
    assert f"targ v({branches.node('first:CLK')})" in text.splitlines()[-3]
    assert "xn_first 0 n_first_3aCLK reset q_n_first qn_n_first vdd 0 vnw vpw DFFR_X1" in text


def test_missing_register():
    with pytest.raises(branches.BenchError, match="register third has no clock pin"):
        tree_deck(("first", "third"))


def test_unknown_cell_on_clock(tmp_path):
    text = (CASES / "branches_tree.spef.txt").read_text().replace("*I *5:CLK I *D DFFR_X1", "*I *5:CLK I *D NAND2_X1")
    (tmp_path / "nand.spef").write_text(text)
    with pytest.raises(branches.BenchError, match="reaches second:CLK of NAND2_X1"):
        branches.clock_tree(branches.read_spef(tmp_path / "nand.spef"))


def test_cell_without_netlist():
    nets = branches.read_spef(CASES / "branches_tree.spef.txt")
    with pytest.raises(branches.BenchError, match="no DFFR_X1"):
        branches.deck("tree", "", "cells.spice", nets, ("first", "second"), 0.1, 1.2, 0.0, 1.2,
                      {"CLKBUF_X4": PORTS["CLKBUF_X4"]})


# opensta

def block(folder, spef=None):
    folder.mkdir()
    for ext in ("v", "sdc"):
        shutil.copy(CASES / f"branches_tree.{ext}", folder / f"6_final.{ext}")
    # the cases' SPEF files end in .txt, because the repository ignores *.spef
    (folder / "block.spef").write_text(spef or (CASES / "branches_tree.spef.txt").read_text())
    return folder


def test_sta_on_tree(tmp_path):
    slew, arrivals = branches.run_sta(tmp_path / "run", LIBERTY, block(tmp_path / "block"))
    assert slew == pytest.approx(0.1)
    assert set(arrivals) == {"first", "second"}
    assert branches.extremes(arrivals) == ("first", "second")


def test_sta_spef_of_another_netlist(tmp_path):
    spef = (CASES / "branches_tree.spef.txt").read_text().replace("*2 leaf\n", "*2 lief\n")
    with pytest.raises(branches.BenchError, match="net lief not found"):
        branches.run_sta(tmp_path / "run", LIBERTY, block(tmp_path / "block", spef))


def test_sta_missing_input(tmp_path):
    folder = block(tmp_path / "block")
    (folder / "6_final.sdc").unlink()
    with pytest.raises(branches.BenchError, match="6_final.sdc is missing"):
        branches.run_sta(tmp_path / "run", LIBERTY, folder)


def test_read_sta():
    slew, arrivals = branches.read_sta("slew 0.1\narrival _2_ 0.19\narrival _1_ 0.2\n")
    assert slew == 0.1 and arrivals == {"_2_": 0.19, "_1_": 0.2}


def test_read_sta_garbled():
    with pytest.raises(branches.BenchError, match="no clock slew or no register arrival"):
        branches.read_sta("slew 0.1\narrival _1_ nan\n")


# figures

@pytest.mark.parametrize("arrivals", [{"a": 0.19, "b": 0.2, "c": 0.195}, {"c": 0.195, "b": 0.2, "a": 0.19}])
def test_extremes_in_either_order(arrivals):
    assert branches.extremes(arrivals) == ("a", "b")


def test_single_register():
    with pytest.raises(branches.BenchError, match="fewer than two registers"):
        branches.extremes({"a": 0.19})


def test_skew_sign():
    arrivals = {"a": 0.190, "b": 0.194}
    assert branches.skew(arrivals, ("a", "b")) == pytest.approx(0.004)
    assert branches.skew(arrivals, ("b", "a")) == pytest.approx(-0.004)


def test_figures_either_order():
    reported = {"a": 0.190, "b": 0.200}
    simulated = {"a": 0.193, "b": 0.201}
    forward = branches.figures(simulated, reported, ("a", "b"))
    backward = branches.figures(simulated, reported, ("b", "a"))
    assert forward == pytest.approx(backward)
    assert forward["arrival_error_pct"] == pytest.approx(0.003 / 0.190 * 100)
    assert forward["skew_error_ps"] == pytest.approx(2.0)


def test_figures_just_past_limits():
    reported = {"a": 0.200, "b": 0.204}
    late = branches.figures({"a": 0.21002, "b": 0.21402}, reported, ("a", "b"))
    assert late["arrival_error_pct"] == pytest.approx(5.01) and late["skew_error_ps"] == pytest.approx(0, abs=1e-9)
    wide = branches.figures({"a": 0.200, "b": 0.20701}, reported, ("a", "b"))
    assert wide["skew_error_ps"] == pytest.approx(3.01) and wide["arrival_error_pct"] < 5


def test_figures_missing_register():
    with pytest.raises(branches.BenchError, match="no arrival for the register b"):
        branches.figures({"a": 0.19}, {"a": 0.19, "b": 0.2}, ("a", "b"))


def test_bench_without_signoff(monkeypatch, capsys):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    assert branches.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_escaped_names_read_as_the_netlist_writes_them(tmp_path):
    text = (CASES / "branches_tree.spef.txt").read_text().replace("*5 second\n", "*5 count\\[6\\]\\$_DFF_P_\n")
    (tmp_path / "escaped.spef").write_text(text)
    _, _, registers, _ = branches.clock_tree(branches.read_spef(tmp_path / "escaped.spef"))
    assert registers["count[6]$_DFF_P_"] == ("DFFR_X1", "count[6]$_DFF_P_:CLK")
    assert branches.unescaped("plain") == "plain"
