import importlib.util
import sys

import pytest

from tilesieve import kit
from tilesieve import template as row_template
from tilesieve.kit import KitError
from tilesieve.layout import lctech

TEMPLATE = row_template.load()

# every kit rule that the technology file reads
RULES = ["Gat.b", "Gat.c", "Gat.d", "Act.a", "Act.b", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
         "M1.a", "M1.b", "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c1", "Mn.a", "Mn.b", "Mn.d", "Vn.c1", "NW.b"]


@pytest.fixture(scope="module")
def rules():
    return kit.rule_values()


@pytest.fixture(autouse=True)
def cached_bytecode(monkeypatch):
    """Python writes its bytecode cache here whatever PYTHONDONTWRITEBYTECODE says, as on a user's machine."""
    monkeypatch.setattr(sys, "dont_write_bytecode", False)


def loaded(tmp_path, rules, column):
    path = lctech.write(TEMPLATE, rules, lctech.COLUMNS[column], tmp_path / f"tech_{column}.py")
    spec = importlib.util.spec_from_file_location(f"tech_{column}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("column, width, pitch", [("narrow", 720, 240), ("two_site", 960, 480)])
def test_technology_file_loads_with_the_row(tmp_path, rules, column, width, pitch):
    tech = loaded(tmp_path, rules, column)
    assert tech.grid_ys == [0, 420, 840, 1260, 1680, 2100, 2520, 2940]
    assert tech.transistor_offset_y == 310
    assert tech.unit_cell_width == width
    assert tech.routing_grid_pitch_x == pitch
    assert tech.unit_cell_height == 2940
    assert tech.power_rail_width == 260
    assert tech.db_unit == 1e-9


@pytest.mark.parametrize("column", lctech.COLUMNS)
def test_rule_values_come_from_the_kit(tmp_path, rules, column):
    tech = loaded(tmp_path, rules, column)
    assert tech.min_spacing[(tech.l_metal1, tech.l_metal1)] == 180
    assert tech.via_size[tech.l_via1] == 190
    assert tech.min_area[tech.l_metal1] == 90000
    assert tech.minimum_enclosure[(tech.l_metal1, tech.l_via1)] == 50


@pytest.mark.parametrize("key, value, read", [
    ("M1_b", 0.185, lambda t: t.min_spacing[(t.l_metal1, t.l_metal1)]),
    ("V1_a", 0.2, lambda t: t.via_size[t.l_via1]),
    ("M1_d", 0.095, lambda t: t.min_area[t.l_metal1]),
    ("Cnt_f", 0.12, lambda t: t.min_spacing[(t.l_poly, t.l_ndiff_contact)]),
    ("Mn_b", 0.22, lambda t: t.min_spacing[(t.l_metal2, t.l_metal2)]),
    ("Gat_c", 0.19, lambda t: t.gate_extension),
])
def test_changed_kit_value_reaches_the_file(tmp_path, rules, key, value, read):
    changed = dict(rules, **{key: value})
    expected = round(value * 1e6) if key.endswith("_d") else round(value * 1000)
    assert read(loaded(tmp_path, rules, "narrow")) != expected
    assert read(loaded(tmp_path, changed, "narrow")) == expected


@pytest.mark.parametrize("name", RULES)
def test_missing_kit_rule_is_named(tmp_path, rules, name):
    partial = {key: value for key, value in rules.items() if key != name.replace(".", "_")}
    with pytest.raises(KitError, match=rf"no value for {name.replace('.', '[.]')}$"):
        lctech.write(TEMPLATE, partial, lctech.COLUMNS["narrow"], tmp_path / "tech.py")
