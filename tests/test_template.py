import re

import pytest

from chirb import template
from chirb.template import TemplateError

from conftest import ROOT

TEXT = template.DEFAULT.read_text()


def edited(tmp_path, key, value):
    """The template with one key set to value (given as TOML text)."""
    text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", TEXT)
    assert count == 1, key
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def test_loads_the_template(tmpl):
    assert tmpl.height == 3.36
    assert tmpl.name == "ChirbSite"
    assert tmpl.metal1_tracks() == [0.42, 0.84, 1.26, 1.68, 2.1, 2.52, 2.94]
    assert tmpl.metal2_tracks(1.44) == [0.24, 0.72, 1.2]


def test_missing_key_is_named(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(re.sub(r"(?m)^nwell_edge = .*\n", "", TEXT))
    with pytest.raises(TemplateError, match=r"missing key wells\.nwell_edge"):
        template.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="cannot read"):
        template.load(tmp_path / "none.toml")


def test_garbled_file_fails():
    with pytest.raises(TemplateError, match="is not TOML"):
        template.load(ROOT / "tests" / "cases" / "garbled_template.toml")


def test_garbled_value_is_named(tmp_path):
    with pytest.raises(TemplateError, match=r"bands\.nmos_top = '1\.27um' is not a float"):
        template.load(edited(tmp_path, "nmos_top", '"1.27um"'))


def test_unknown_key_is_named(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TEXT.replace("[bands]\n", "[bands]\nnmos_middle = 1.0\n"))
    with pytest.raises(TemplateError, match=r"unknown key bands\.nmos_middle"):
        template.load(path)


# (key, a value that keeps the rule, a value just past it, the rule named)
LIMITS = [
    ("metal1_width", "0.27", "0.275", "M1.b"),
    ("metal1_width", "0.16", "0.155", "M1.a"),
    ("nmos_bottom", "0.70", "0.695", "nmosi.c"),
    ("nmos_top", "1.27", "1.275", "nmosi.c"),
    ("pmos_bottom", "1.97", "1.965", "NW.c"),
    ("pmos_top", "3.09", "3.095", "gate end cap"),
    ("nbulay_bottom", "-0.54", "-0.535", "nmosi.b"),
    ("strip_top", "0.31", "0.305", "nmosi.d"),
    ("max_gap", "1.10", "1.105", "Magic joins p-well"),
    ("side_inset", "0.55", "0.555", "half of max_gap"),
    ("column_pitch", "40.0", "40.01", "LU.a"),
    ("top_overhang", "0.585", "0.58", "pnpMPA"),
    ("side_overhang", "0.665", "0.66", "pnpMPA"),
    ("gate_contact_track", "4", "3", "Cnt.e"),
]


@pytest.mark.parametrize("key, good, bad, rule", LIMITS, ids=[f"{key}-{bad}" for key, _, bad, _ in LIMITS])
def test_value_just_past_a_rule_fails(tmp_path, key, good, bad, rule):
    template.load(edited(tmp_path, key, good))
    with pytest.raises(TemplateError, match=re.escape(rule)) as error:
        template.load(edited(tmp_path, key, bad))
    assert key in str(error.value)


def test_height_must_be_eight_tracks(tmp_path):
    with pytest.raises(TemplateError, match=r"cell\.height"):
        template.load(edited(tmp_path, "height", "3.78"))
