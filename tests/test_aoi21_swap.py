import importlib.util
import subprocess

import klayout.db as db
import pytest

from chirb import build
from chirb.kit import LAYERS

from conftest import ROOT

SOURCE = ROOT / "cells" / "AOI21_X1" / "layout.py"
FAULT = ROOT / "tests" / "faults" / "aoi21_swap.patch"


def generator():
    spec = importlib.util.spec_from_file_location("aoi21_swap", ROOT / "tests" / "faults" / "aoi21_swap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pin_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS["Metal1.text"]))
    return {shape.text_string: shape.text_dpos for shape in shapes.each() if shape.is_text()}


def test_fault_patch_is_current():
    fault = generator()
    assert FAULT.read_text() == fault.patch(SOURCE.read_text())
    assert FAULT.read_text().startswith("Deliberate test bug")

    # a source without the NETS line the fault changes, or with it twice, is refused
    text = SOURCE.read_text()
    with pytest.raises(ValueError, match="exactly one NETS line"):
        fault.patch(text.replace(fault.LINE, '"i1": "A1", "i2": "C", '))
    line = next(line for line in text.splitlines() if line.startswith("NETS = "))
    with pytest.raises(ValueError, match="exactly one NETS line"):
        fault.patch(text + line + "\n")


def test_fault_swaps_the_pins_of_a1_and_b(tmp_path, tmpl):
    patched = tmp_path / "tree"
    (patched / "cells" / "AOI21_X1").mkdir(parents=True)
    (patched / "cells" / "AOI21_X1" / "layout.py").write_text(SOURCE.read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=patched, check=True)
    spec = importlib.util.spec_from_file_location("aoi21_case", patched / "cells" / "AOI21_X1" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.build(tmp_path / "broken.gds", tmpl)
    build.layout_module("AOI21_X1").build(tmp_path / "AOI21_X1.gds", tmpl)
    good, broken = pin_labels(tmp_path / "AOI21_X1.gds"), pin_labels(tmp_path / "broken.gds")
    assert good["A1"] != good["B"]
    assert (broken["A1"], broken["B"]) == (good["B"], good["A1"])
    assert {name: good[name] for name in good if name not in ("A1", "B")} == \
        {name: broken[name] for name in broken if name not in ("A1", "B")}
