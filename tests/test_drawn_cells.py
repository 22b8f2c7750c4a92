import os
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tilesieve import kit
from tilesieve import template as row_template
from tilesieve.layout import draw

CELLS = ["ti_tap", "ti_fill_1", "ti_tiehi", "ti_tielo"]
TAP = "ti_tap"
CASES = Path(__file__).resolve().parent / "cases" / "draw"


@pytest.fixture(scope="module")
def template():
    return row_template.load()


def fresh_layout():
    layout = db.Layout()
    layout.dbu = draw.DBU
    return layout


@pytest.fixture
def layout():
    return fresh_layout()


def boxes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
            found.append(shape.dbbox())
        elif not shape.is_text():
            found.append(shape.dpolygon)
    return found


# helpers

def test_new_cell_is_whole_sites_with_outline(layout, template):
    cell = draw.new_cell(layout, "ti_case", 3, template)
    assert boxes(cell, "prBoundary") == [db.DBox(0, 0, 3 * template.site_width, template.height)]
    assert draw.cell_width(cell) == pytest.approx(1.44)


@pytest.mark.parametrize("sites", [2.5, 0, -1, True, "3"])
def test_new_cell_refuses_a_width_that_is_not_whole_sites(layout, template, sites):
    with pytest.raises(draw.DrawError, match="whole number of sites"):
        draw.new_cell(layout, "ti_case", sites, template)


def test_new_cell_refuses_another_database_unit(template):
    layout = db.Layout()
    layout.dbu = 0.0005
    with pytest.raises(draw.DrawError, match="database unit"):
        draw.new_cell(layout, "ti_case", 1, template)


def test_wire_on_the_grid_is_drawn(layout, template):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    draw.wire(cell, template, "Metal1", db.DBox(0.305, 0.5, 0.505, 0.8))
    assert boxes(cell, "Metal1") == [db.DBox(0.305, 0.5, 0.505, 0.8)]


@pytest.mark.parametrize("left", [0.301, 0.304, 0.3004])
def test_wire_off_the_grid_raises(layout, template, left):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    with pytest.raises(draw.DrawError, match="left edge"):
        draw.wire(cell, template, "Metal1", db.DBox(left, 0.5, 0.5, 0.8))
    assert boxes(cell, "Metal1") == []


def test_wire_keeps_the_side_margin(layout, template):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    margin = template.side_margins["Activ"]
    draw.wire(cell, template, "Activ", db.DBox(margin, 0.4, 0.5, 0.8))
    with pytest.raises(draw.DrawError, match="cell side"):
        draw.wire(cell, template, "Activ", db.DBox(margin - template.grid, 0.4, 0.5, 0.8))
    with pytest.raises(draw.DrawError, match="cell side"):
        draw.wire(cell, template, "Activ", db.DBox(0.5, 0.4, 0.96 - margin + template.grid, 0.8))


def test_wire_keeps_the_edge_margin(layout, template):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    margin = template.edge_margins["Activ"]
    draw.wire(cell, template, "Activ", db.DBox(0.3, margin, 0.6, 0.8))
    with pytest.raises(draw.DrawError, match="top or bottom edge"):
        draw.wire(cell, template, "Activ", db.DBox(0.3, margin - template.grid, 0.6, 0.8))


def test_wire_stays_inside_the_cell(layout, template):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    draw.wire(cell, template, "pSD", db.DBox(0.0, 0.2, 0.96, 1.0))
    with pytest.raises(draw.DrawError, match="crosses a cell side"):
        draw.wire(cell, template, "pSD", db.DBox(-template.grid, 0.2, 0.96, 1.0))
    with pytest.raises(draw.DrawError, match="crosses the top or bottom edge"):
        draw.wire(cell, template, "Metal2", db.DBox(0.3, 2.5, 0.6, template.height + template.grid))


def test_wire_on_an_unknown_layer_raises(layout, template):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    with pytest.raises(draw.DrawError, match="layer Metal9"):
        draw.wire(cell, template, "Metal9", db.DBox(0.3, 0.5, 0.6, 0.8))


def test_rails_and_wells_follow_the_template(layout, template):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    draw.rails(cell, template)
    draw.wells(cell, template, psd_cutouts=[db.DBox(0.31, template.psd_bottom, 0.65, template.height)])
    half = template.rail_width / 2
    rails = [db.DBox(0, -half, 0.96, half), db.DBox(0, template.height - half, 0.96, template.height + half)]
    assert sorted(boxes(cell, "Metal1"), key=str) == sorted(rails, key=str)
    assert sorted(boxes(cell, "Metal1.pin"), key=str) == sorted(rails, key=str)
    labels = cell.shapes(cell.layout().find_layer(*kit.LAYERS["Metal1.text"]))
    assert sorted(shape.text.string for shape in labels.each()) == ["VDD", "VSS"]
    assert boxes(cell, "NWell") == [db.DBox(0, template.nwell_bottom, 0.96, template.height)]
    assert sorted(boxes(cell, "pSD"), key=str) == sorted(
        [db.DBox(0, template.psd_bottom, 0.31, template.height), db.DBox(0.65, template.psd_bottom, 0.96, template.height)],
        key=str)


def test_contacts_fit_the_greatest_count(layout, template):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    two = draw.rule("Cnt.a") * 2 + draw.rule("Cnt.b")
    assert draw.contacts(cell, template, db.DBox(0.3, 0.5, 0.3 + two, 0.66)).width() == pytest.approx(two)
    assert draw.contacts(cell, template, db.DBox(0.3, 1.0, 0.3 + two - template.grid, 1.16)).width() == pytest.approx(0.16)
    with pytest.raises(draw.DrawError, match="no Cont"):
        draw.contacts(cell, template, db.DBox(0.3, 2.0, 0.455, 2.3))


def test_mos_stays_in_its_band(layout, template):
    cell = draw.new_cell(layout, "ti_case", 3, template)
    low, high = template.nmos_band
    device = draw.mos(cell, template, "nmos", 0.46, high - low)
    assert (device.activ.bottom, device.activ.top) == pytest.approx((low, high))
    with pytest.raises(draw.DrawError, match="leaves its band"):
        draw.mos(cell, template, "nmos", 0.46, 0.30, y=high - 0.30 + template.grid)
    with pytest.raises(draw.DrawError, match="leaves its band"):
        draw.mos(cell, template, "pmos", 0.46, 0.30, y=template.pmos_band[0] - template.grid)
    with pytest.raises(draw.DrawError, match="neither nmos nor pmos"):
        draw.mos(cell, template, "nfet", 0.46, 0.30)


def test_mos_places_columns_at_the_contacted_pitch(layout, template):
    cell = draw.new_cell(layout, "ti_case", 4, template)
    device = draw.mos(cell, template, "pmos", 0.46, 0.45, gates=2)
    pitch = draw.rule("Cnt.a") + 2 * draw.rule("Cnt.f") + draw.rule("Gat.a2")
    assert device.columns == pytest.approx((0.46, 0.46 + pitch, 0.46 + 2 * pitch))
    assert device.activ.top == pytest.approx(template.pmos_band[1])
    assert [gate.width() for gate in device.gates] == pytest.approx([draw.rule("Gat.a2")] * 2)
    assert len(device.pads) == 3


def test_pin_needs_an_access_point(layout, template):
    cell = draw.new_cell(layout, "ti_case", 2, template)
    pad = draw.landing(template, 0.48, template.metal1_tracks[2])
    draw.pin(cell, template, "A", pad)
    labels = cell.shapes(cell.layout().find_layer(*kit.LAYERS["Metal1.text"]))
    assert [(shape.text.string, shape.text.x, shape.text.y) for shape in labels.each()] == [("A", 480, 1260)]
    short = draw.landing(template, 0.48, template.metal1_tracks[0])
    short.bottom += template.grid
    with pytest.raises(draw.DrawError, match="no Metal2 access point"):
        draw.pin(cell, template, "B", short)


def test_access_points_take_either_pad_orientation(template):
    track = template.metal1_tracks[0]
    across = draw.landing(template, 0.48, track, vertical=False)
    assert draw.access_points(template, across, 0.96) == [(0.48, track)]
    assert draw.access_points(template, across.enlarged(-template.grid, 0), 0.96) == []


def test_build_writes_the_cell(template, tmp_path):
    path = draw.build("ti_fill_1", template, tmp_path / "gds")
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["ti_fill_1"]
    assert layout.dbu == pytest.approx(0.001)


def test_a_source_changed_within_the_second_is_drawn_from_its_new_text(template, tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "dont_write_bytecode", False)
    source = tmp_path / "cells" / "ti_fill_1" / "draw.py"
    source.parent.mkdir(parents=True)
    shutil.copy(Path(draw.__file__).parent.parent.parent / "cells" / "ti_fill_1" / "draw.py", source)
    draw.build("ti_fill_1", template, tmp_path / "one", cells_dir=tmp_path / "cells")

    # the same size and the same time stamp, so that only the text tells the two apart
    stamp = source.stat().st_mtime_ns
    source.write_text(source.read_text().replace('"ti_fill_1", 1,', '"ti_fill_1", 2,'))
    os.utime(source, ns=(stamp, stamp))
    layout = db.Layout()
    layout.read(str(draw.build("ti_fill_1", template, tmp_path / "two", cells_dir=tmp_path / "cells")))
    assert draw.cell_width(layout.cell("ti_fill_1")) == pytest.approx(2 * template.site_width)
    assert not (source.parent / "__pycache__").exists()


@pytest.mark.parametrize("case, message", [
    ("ti_case_absent", "no layout source"),
    ("ti_case_no_draw", "defines no function draw"),
    ("ti_case_wrong_name", "returned the cell ti_case_other"),
    ("ti_case_not_a_cell", "not a klayout.db.Cell"),
])
def test_build_refuses_a_missing_or_garbled_source(template, tmp_path, case, message):
    with pytest.raises(draw.DrawError, match=message):
        draw.build(case, template, tmp_path, cells_dir=CASES)
    assert not (tmp_path / f"{case}.gds").exists()


@pytest.mark.parametrize("changes, sites", [
    ({}, 3),  # pSD.a + pSD.d1 (0.34) above NW.e (0.24)
    ({"pSD_a": 0.20}, 2),  # NW.e (0.24) above pSD.a + pSD.d1 (0.23)
    ({"pSD_a": 0.20, "NW_e": 0.35}, 3),  # NW.e (0.35) above pSD.a + pSD.d1 (0.23)
])
def test_tap_width_follows_the_larger_side_rule(template, tmp_path, monkeypatch, changes, sites):
    rules = dict(kit.rule_values())
    rules.update(changes)
    monkeypatch.setattr(draw, "_rules", lambda: rules)
    layout = db.Layout()
    layout.read(str(draw.build("ti_tap", template, tmp_path)))
    assert draw.cell_width(layout.cell("ti_tap")) == pytest.approx(sites * template.site_width)
