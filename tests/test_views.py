import re
import shutil
import subprocess

import pytest

from chirb import draw, flexplan, lef
from chirb.lef import LefError

from conftest import ROOT


def test_inverter_plan(tmpl):
    plan = flexplan.plan(tmpl, "inv", drive=1)
    assert [(column.kind, column.net) for column in plan.nmos] == [("sd", "vss"), ("gate", "i"), ("sd", "nq")]
    assert [(column.kind, column.net) for column in plan.pmos] == [("sd", "vdd"), ("gate", "i"), ("sd", "nq")]


def cell_folder(tmp_path, name, cdl, verilog):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cell.toml").write_text('class = "CORE"\n')
    (folder / f"{name}.cdl").write_text(cdl)
    (folder / f"{name}.v").write_text(verilog)
    return folder


def test_label_on_no_metal_fails(tmp_path, tmpl):
    folder = cell_folder(tmp_path, "CASE", ".SUBCKT CASE A VDD VSS\n.ENDS\n", "module CASE (A);\ninput A;\nendmodule\n")
    cell = draw.Cell("CASE", tmpl)
    cell.width = 0.96
    draw.row_frame(cell)
    cell.text("Metal1.text", "A", 0.5, 1.68)
    cell.write(tmp_path / "CASE.gds")
    with pytest.raises(LefError, match="label A on Metal1 lies on no Metal1"):
        lef.macro(folder, tmp_path / "CASE.gds", tmpl)


def test_missing_views_fail(tmp_path, tmpl, built_gds):
    folder = cell_folder(tmp_path, "INV_X1", ".SUBCKT OTHER A\n.ENDS\n", "module INV_X1 (A);\nendmodule\n")
    with pytest.raises(LefError, match="no .SUBCKT INV_X1"):
        lef.macro(folder, built_gds["INV_X1"], tmpl)
    folder = tmp_path / "INV_X1"
    (folder / "INV_X1.cdl").write_text(".SUBCKT INV_X1 A Y VDD VSS VNW VPW\n.ENDS\n")
    (folder / "INV_X1.v").write_text("module INV_X1 (A, Y);\ninput A;\nendmodule\n")
    with pytest.raises(LefError, match="port Y is neither a supply nor a pin"):
        lef.macro(folder, built_gds["INV_X1"], tmpl)


def test_extracted_bodies(tmp_path, built_gds):
    """NMOS bodies on VPW and PMOS bodies on VNW in the netlist that the characteriser will simulate."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    out = tmp_path / "extracted"
    run = subprocess.run(["signoff", "extract", "signoff/chirb.toml", "INV_X1", "--to", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    devices = re.findall(r"^X\S* (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos)", (out / "INV_X1.spice").read_text(), re.M)
    assert sorted((model, body) for *_, body, model in devices) == [("sg13_lv_nmos", "VPW"), ("sg13_lv_pmos", "VNW")]


# bias pins of the tapless cells

def well_case(tmp_path, tmpl, vpw_at=(0.48, 1.0), vnw_at=(0.48, 3.36)):
    folder = cell_folder(tmp_path, "CASE", ".SUBCKT CASE VDD VSS VNW VPW\n.ENDS\n", "module CASE ();\nendmodule\n")
    cell = draw.Cell("CASE", tmpl)
    cell.width = 0.96
    draw.row_frame(cell)
    if vpw_at and vnw_at:
        draw.well_labels(cell, vpw_at=vpw_at, vnw_at=vnw_at)
    cell.write(tmp_path / "CASE.gds")
    return folder


def pin_block(text, pin):
    return re.search(rf"(?ms)^  PIN {pin}\n(.*?)^  END {pin}\n", text)[1]


def test_bias_pins_without_metal_lie_on_their_wells(tmp_path, tmpl):
    text = lef.macro(well_case(tmp_path, tmpl), tmp_path / "CASE.gds", tmpl)
    assert pin_block(text, "VNW").split("PORT\n")[1].split() == [
        "LAYER", "NWell", ";", "RECT", "0.000", "0.000", "0.960", "0.310", ";",
        "RECT", "0.000", "1.660", "0.960", "3.360", ";", "END"]
    assert pin_block(text, "VPW").split("PORT\n")[1].split() == [
        "LAYER", "PWell", ";", "RECT", "0.000", "0.310", "0.960", "1.660", ";", "END"]


@pytest.mark.parametrize("vpw_at, vnw_at", [(None, None), ((0.48, 2.5), (0.48, 3.36)), ((0.48, 1.0), (0.48, 1.0))],
                         ids=["no labels", "VPW label on the NWell", "VNW label on the p-well"])
def test_bias_pin_without_metal_or_well_label_fails(tmp_path, tmpl, vpw_at, vnw_at):
    folder = well_case(tmp_path, tmpl, vpw_at, vnw_at)
    with pytest.raises(LefError, match="bias port (VNW|VPW) has neither metal nor a label on its well"):
        lef.macro(folder, tmp_path / "CASE.gds", tmpl)


def test_every_bias_pin_of_the_committed_lef_has_a_shape():
    text = (ROOT / "lef" / "chirb.lef").read_text()
    macros = re.findall(r"(?ms)^MACRO (\S+)\n(.*?)^END \1\n", text)
    assert len(macros) > 10
    for name, body in macros:
        for pin in ("VNW", "VPW"):
            found = re.search(rf"(?ms)^  PIN {pin}\n(.*?)^  END {pin}\n", body)
            if found:
                assert "    PORT\n" in found[1] and ("RECT" in found[1] or "POLYGON" in found[1]), (name, pin)
