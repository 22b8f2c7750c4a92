import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from tilesieve import kit
from tilesieve import template as row_template
from tilesieve.layout import draw, netlist, stage

ROOT = Path(__file__).resolve().parent.parent
WN, WP = 0.30, 0.45


@pytest.fixture(scope="module")
def template():
    return row_template.load()


@pytest.fixture
def cell(template):
    layout = db.Layout()
    layout.dbu = draw.DBU
    yield draw.new_cell(layout, "ti_case", 6, template)


def region(cell, layer):
    index = cell.layout().find_layer(*kit.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def layer_boxes(cell, layer):
    return sorted((shape.dbbox() for shape in cell.shapes(cell.layout().find_layer(*kit.LAYERS[layer])).each()),
                  key=str)


# gate contacts between the rows

def test_poly_contact_keeps_cnt_e_from_both_rows(cell, template):
    rows = draw.unit_rows(template, WN, WP)
    half = draw.rule("Cnt.a") / 2
    clear = draw.rule("Cnt.e")
    low = rows["nmos"][1] + clear + half
    high = rows["pmos"][0] - clear - half
    draw.poly_contact(cell, template, rows, 0.9, low)
    draw.poly_contact(cell, template, rows, 2.1, high)
    with pytest.raises(draw.DrawError, match="Cnt.e"):
        draw.poly_contact(cell, template, rows, 1.5, low - template.grid)
    with pytest.raises(draw.DrawError, match="Cnt.e"):
        draw.poly_contact(cell, template, rows, 2.7, high + template.grid)


def test_poly_contact_pad_takes_the_end_enclosure_either_way(cell, template):
    rows = draw.unit_rows(template, WN, WP)
    along_x = draw.poly_contact(cell, template, rows, 0.9, 1.26)
    along_y = draw.poly_contact(cell, template, rows, 2.1, 1.26, along_x=False)
    cont, end = draw.rule("Cnt.a"), draw.rule("M1.c1")
    assert (along_x.width(), along_x.height()) == pytest.approx((cont + 2 * end, cont))
    assert (along_y.width(), along_y.height()) == pytest.approx((cont, cont + 2 * end))


def test_gate_of_one_row_needs_its_height(cell, template):
    rows = draw.unit_rows(template, WN, WP)
    with pytest.raises(draw.DrawError, match="needs the height"):
        draw.gate_poly(cell, template, rows, 0.9, ("nmos",))
    box = draw.gate_poly(cell, template, rows, 0.9, ("nmos",), to=1.0)
    assert (box.bottom, box.top) == pytest.approx((rows["nmos"][0] - draw.rule("Gat.c"), 1.0))


@pytest.mark.parametrize("wire", [draw.poly_wire, draw.metal1_wire])
def test_wires_are_straight(cell, template, wire):
    wire(cell, template, 0.5, 1.0, 1.5, 1.0)
    with pytest.raises(draw.DrawError, match="not straight"):
        wire(cell, template, 0.5, 1.0, 1.5, 1.1)


def test_diffusion_stays_in_its_band(cell, template):
    with pytest.raises(draw.DrawError, match="leaves its band"):
        draw.diffusion(cell, template, draw.unit_rows(template, 1.0, WP), "nmos", 0.3, 1.0)


def test_via_and_metal2_enclose_the_cut(cell, template):
    landing = draw.via1(cell, template, 0.96, 1.26)
    wire = draw.metal2_wire(cell, template, 0.96, 1.26, 1.92)
    cut = draw.rule("V1.a")
    assert (landing.width(), landing.height()) == pytest.approx(
        (cut + 2 * draw.rule("V1.c"), cut + 2 * draw.rule("V1.c1")))
    assert wire.left == pytest.approx(0.96 - cut / 2 - draw.rule("V1.c1"))
    assert wire.right == pytest.approx(1.92 + cut / 2 + draw.rule("V1.c1"))
    assert wire.height() == pytest.approx(draw.rule("Mn.a"))


# pins of several rectangles

def test_pin_shape_is_labelled_at_its_access_point(cell, template):
    pad = draw.landing(template, 0.96, 1.26, vertical=False)
    draw.pin_shape(cell, template, "A", [pad, db.DBox(0.7, 1.18, 1.0, 1.34)], (0.96, 1.26))
    labels = cell.shapes(cell.layout().find_layer(*kit.LAYERS["Metal1.text"]))
    assert [(shape.text.string, shape.text.x, shape.text.y) for shape in labels.each()] == [("A", 960, 1260)]
    assert region(cell, "Metal1.pin").count() == 1


def test_pin_shape_refuses_a_point_off_the_tracks(cell, template):
    pad = draw.landing(template, 0.96, 1.26)
    with pytest.raises(draw.DrawError, match="not a Metal1 track crossing"):
        draw.pin_shape(cell, template, "A", [pad], (0.96, 1.25))
    with pytest.raises(draw.DrawError, match="not a Metal1 track crossing"):
        draw.pin_shape(cell, template, "A", [pad], (0.95, 1.26))


def test_pin_shape_must_hold_the_whole_landing(cell, template):
    pad = draw.landing(template, 0.96, 1.26, vertical=False)
    draw.pin_shape(cell, template, "A", [pad], (0.96, 1.26))
    short = db.DBox(pad.left + template.grid, pad.bottom, pad.right, pad.top)
    with pytest.raises(draw.DrawError, match="does not lie inside"):
        draw.pin_shape(cell, template, "B", [short], (0.96, 1.26))


def test_pin_shape_refuses_separate_pieces(cell, template):
    pad = draw.landing(template, 0.96, 1.26)
    with pytest.raises(draw.DrawError, match="2 separate shapes"):
        draw.pin_shape(cell, template, "A", [pad, db.DBox(2.0, 0.7, 2.3, 0.9)], (0.96, 1.26))


# the stage

def test_stage_offsets_keep_the_clock_contacts_apart(template):
    offsets = stage.OFFSETS
    assert list(offsets) == sorted(offsets, key=offsets.get)
    # the jumper's contacts clear the storage column and the feedback gate's contact
    assert offsets["c3"] - offsets["k1"] >= draw.rule("M1.a") + draw.rule("M1.b") - 1e-9
    pad = draw.rule("Cnt.a") + 2 * draw.rule("Cnt.d")
    assert offsets["g4"] + stage.FEEDBACK_CONTACT - offsets["k2"] >= pad + draw.rule("Gat.b") - 1e-9
    assert stage.width() == offsets["c6"]


# the PPC cells

@pytest.mark.parametrize("name, sites, pins", [
    ("ti_dlhq_ppc_1", 12, {"D", "GATE", "Q"}),
    ("ti_dfq_ppc_1", 20, {"D", "CLK", "Q"}),
])
def test_ppc_cells_build_with_their_pins(template, tmp_path, name, sites, pins):
    layout = db.Layout()
    layout.read(str(draw.build(name, template, tmp_path)))
    top = layout.cell(name)
    assert draw.cell_width(top) == pytest.approx(sites * template.site_width)
    labels = {shape.text.string for shape in top.shapes(layout.find_layer(*kit.LAYERS["Metal1.text"])).each()}
    assert labels == pins | {"VDD", "VSS"}
    width = draw.cell_width(top)
    pin_region = region(top, "Metal1.pin")
    for shape in top.shapes(layout.find_layer(*kit.LAYERS["Metal1.text"])).each():
        if shape.text.string in pins:
            x, y = shape.text.x * layout.dbu, shape.text.y * layout.dbu
            assert y in template.metal1_tracks and round(x, 6) in template.metal2_tracks(width)
            assert pin_region.interacting(db.Region(db.Box(shape.text.x - 1, shape.text.y - 1,
                                                            shape.text.x + 1, shape.text.y + 1))).count() == 1


@pytest.mark.parametrize("name", ["ti_dlhq_ppc_1", "ti_dfq_ppc_1"])
def test_clock_gate_count_matches_the_schematic(name):
    sheet = tomllib.loads((ROOT / "cells" / name / f"{name}.toml").read_text())
    schematic = netlist.read(ROOT / "cells" / name / f"{name}.sp", name)
    for clock, count in sheet["clock_gates"].items():
        assert sum(device.gate == clock for device in schematic.devices) == count


# taps in rows above and below each other

@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_taps_stacked_at_any_offset_keep_psd_width(template, tmp_path, offset):
    tap = db.Layout()
    tap.read(str(draw.build("ti_tap", template, tmp_path)))
    psd = db.Region(tap.cell("ti_tap").begin_shapes_rec(tap.find_layer(*kit.LAYERS["pSD"])))

    # the upper row is flipped about the shared VDD rail and shifted by whole sites
    height = template.dbu(template.height)
    shift = template.dbu(offset * template.site_width)
    upper = psd.transformed(db.Trans(db.Trans.M0, db.Vector(shift, 2 * height)))
    merged = (psd + upper).merged()
    limit = template.dbu(draw.rule("pSD.a"))
    assert merged.width_check(limit).is_empty()
    assert merged.space_check(template.dbu(draw.rule("pSD.b"))).is_empty()
