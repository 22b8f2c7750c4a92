import importlib.util
from pathlib import Path

import klayout.db as db
import pytest
from lclayout.layout.layers import layermap

from tilesieve import kit
from tilesieve import template as row_template
from tilesieve.layout import fit
from tilesieve.layout.fit import FitError

spec = importlib.util.spec_from_file_location("fit_cases", Path(__file__).parent / "cases" / "fit" / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

TEMPLATE = row_template.load()
RULES = kit.rule_values()
TRACKS_Y = [420, 840, 1260, 1680, 2100, 2520]


def fitted(tmp_path, case) -> db.Layout:
    out = fit.fit(case.write(tmp_path), case.name, case.pins, TEMPLATE, RULES, tmp_path / "out" / f"{case.name}.gds")
    layout = db.Layout()
    layout.read(str(out))
    return layout


def region(layout, name) -> db.Region:
    index = layout.find_layer(*kit.LAYERS[name])
    return db.Region() if index is None else db.Region(layout.top_cell().shapes(index))


def labels(layout) -> dict:
    shapes = layout.top_cell().shapes(layout.find_layer(*kit.LAYERS["Metal1.text"]))
    return {s.text.string: db.Point(s.text.x, s.text.y) for s in shapes.each() if s.is_text()}


def at(region_, point) -> db.Region:
    return region_.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).merged()


def same(region_, *boxes) -> bool:
    wanted = db.Region()
    for box in boxes:
        wanted.insert(db.Box(*box))
    return (region_ ^ wanted).is_empty()


def landing_pad(point) -> db.Region:
    return db.Region(db.Box(point.x - 145, point.y - 105, point.x + 145, point.y + 105))


def fails(tmp_path, case, message, **write):
    gds = case.write(tmp_path, **write)
    with pytest.raises(FitError, match=message):
        fit.Fitter(TEMPLATE, RULES).fit(gds, case.name, case.pins)


def test_raw_layers_are_lclayouts_own():
    assert fit.RAW == {key: layermap[key] for key in fit.RAW}


def test_good_cell_fits_the_row(tmp_path):
    layout = fitted(tmp_path, cases.inverter(1200))
    assert same(region(layout, "prBoundary"), (0, 0, 1440, 2940))
    assert same(region(layout, "NWell"), (0, 1330, 1440, 2940))
    assert same(region(layout, "pSD"), (0, 1330, 1440, 2940))

    # only kit layers, and Activ is the raw diffusion alone
    assert {(info.layer, info.datatype) for info in layout.layer_infos()} <= set(kit.LAYERS.values())
    assert same(region(layout, "Activ"), (210, 310, 990, 910), (210, 1730, 990, 2630))

    # rails and their pins
    pins = region(layout, "Metal1.pin")
    names = labels(layout)
    assert set(names) == {"A", "Y", "VDD", "VSS"}
    assert same(at(pins, names["VSS"]), (0, -130, 1440, 130))
    assert same(at(pins, names["VDD"]), (0, 2810, 1440, 3070))

    # signal pins land Via1 on a track crossing
    metal = region(layout, "Metal1")
    for name in ("A", "Y"):
        point = names[name]
        assert point.x % 480 == 0 and point.y in TRACKS_Y, name
        pin = at(pins, point)
        assert (landing_pad(point) - pin).is_empty(), name
        assert (pin - metal).is_empty(), name
    assert names["A"] == db.Point(480, 1260)
    assert names["Y"] == db.Point(960, 840)

    for name in kit.LAYERS:
        for polygon in region(layout, name).each():
            assert all(p.x % 5 == 0 and p.y % 5 == 0 for p in polygon.each_point_hull()), (name, polygon)


@pytest.mark.parametrize("width, sites", [(1440, 3), (1445, 4)])
def test_width_is_padded_to_whole_sites(tmp_path, width, sites):
    layout = fitted(tmp_path, cases.inverter(width))
    assert region(layout, "prBoundary").bbox() == db.Box(0, 0, 480 * sites, 2940)
    assert region(layout, "NWell").bbox().width() == 480 * sites


@pytest.mark.parametrize("gap", [175, 180])
def test_widening_keeps_m1b_from_other_nets(tmp_path, gap):
    case = cases.blocked(gap)
    if gap < 180:
        fails(tmp_path, case, r"pin A cannot be widened")
        return
    layout = fitted(tmp_path, case)
    point = labels(layout)["A"]
    pin = at(region(layout, "Metal1.pin"), point)
    other = db.Region(db.Box(335 - gap - 100, 330, 335 - gap, 2610))
    assert point.x == 480 and (landing_pad(point) - pin).is_empty()
    assert (pin.sized(179) & other).is_empty()


@pytest.mark.parametrize("mirrored, x", [(False, 960), (True, 480)])
def test_widening_takes_the_smaller_addition(tmp_path, mirrored, x):
    layout = fitted(tmp_path, cases.two_ways(mirrored))
    point = labels(layout)["A"]
    assert point.x == x
    assert (landing_pad(point) - at(region(layout, "Metal1.pin"), point)).is_empty()


# lclayout draws its wires M1.a (0.16 µm) wide
@pytest.mark.parametrize("left, width", [(700, 160), (680, 180), (650, 210)])
def test_bare_wire_pin_reaches_a_crossing(tmp_path, left, width):
    layout = fitted(tmp_path, cases.bare_wire(left, width))
    point = labels(layout)["A"]
    assert point.x == 960 and point.y in TRACKS_Y
    assert (landing_pad(point) - at(region(layout, "Metal1.pin"), point)).is_empty()


@pytest.mark.parametrize("width, height, grown", [
    (300, 295, (300, 300)),
    (300, 300, (300, 300)),
    (400, 200, (400, 225)),
    (200, 400, (225, 400)),
])
def test_small_metal1_grows_to_m1d_along_its_long_side(tmp_path, width, height, grown):
    layout = fitted(tmp_path, cases.lone_pad(width, height))
    x, y = cases.PAD_CORNER
    shape = at(region(layout, "Metal1"), db.Point(x + 5, y + 5))
    assert (shape.bbox().width(), shape.bbox().height()) == grown
    assert shape.area() >= 90000
    if width * height >= 90000:
        assert same(shape, (x, y, x + width, y + height))


# growing left would bring the pad within 0.09 µm of the cell side at x = 0.11
@pytest.mark.parametrize("left, grown", [(110, (110, 335)), (115, (90, 315))])
def test_small_metal1_keeps_the_side_margin(tmp_path, left, grown):
    layout = fitted(tmp_path, cases.lone_pad(200, 400, (left, 1900)))
    shape = at(region(layout, "Metal1"), db.Point(left + 5, 1905))
    assert (shape.bbox().left, shape.bbox().right) == grown


@pytest.mark.parametrize("nmos_bottom, pmos_top, message", [
    (295, 2630, r"NMOS Activ spans y 0\.295"),
    (300, 2630, None),
    (310, 2635, r"PMOS Activ spans y 1\.73\.\.2\.635"),
])
def test_activ_stays_in_its_band(tmp_path, nmos_bottom, pmos_top, message):
    case = cases.inverter(nmos_bottom=nmos_bottom, pmos_top=pmos_top)
    if message:
        fails(tmp_path, case, message)
    else:
        assert region(fitted(tmp_path, case), "Activ").bbox().bottom == nmos_bottom


@pytest.mark.parametrize("key", ["nplus", "pplus"])
def test_lclayout_taps_fail(tmp_path, key):
    case = cases.inverter()
    case.box(key, 210, 1730, 990, 2630)
    fails(tmp_path, case, r"ti_case_inv: lclayout drew well taps")


def test_pin_without_label_fails(tmp_path):
    case = cases.inverter()
    case.drop("metal1_label", "Y")
    fails(tmp_path, case, r"no Metal1 label for pin Y")


def test_label_off_metal_fails(tmp_path):
    case = cases.inverter()
    case.drop("metal1_label", "A")
    case.labels.append(("metal1_label", "A", 720, 1800))
    fails(tmp_path, case, r"pin A's label lies on no Metal1")


@pytest.mark.parametrize("outline", [
    (5, 0, 1205, 2940),
    (0, 5, 1200, 2945),
    (0, 0, 1200, 2520),
    (0, 0, 1200, 2945),
    None,
])
def test_outline_must_be_the_row_at_the_origin(tmp_path, outline):
    case = cases.inverter(outline=outline)
    if outline is None:
        case.drop("abutment_box")
    fails(tmp_path, case, r"outline .* is not at the origin with the row height")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FitError, match=r"cannot read lclayout's GDS"):
        fit.Fitter(TEMPLATE, RULES).fit(tmp_path / "none.gds", "ti_case_inv", cases.INVERTER_PINS)


@pytest.mark.parametrize("spoil", [cases.garbage, cases.empty, cases.truncated])
def test_unreadable_gds_fails(tmp_path, spoil):
    case = cases.inverter()
    gds = spoil(case.write(tmp_path))
    with pytest.raises(FitError, match=r"ti_case_inv\.raw\.gds: cannot read lclayout's GDS"):
        fit.Fitter(TEMPLATE, RULES).fit(gds, case.name, case.pins)


def test_missing_top_cell_fails(tmp_path):
    fails(tmp_path, cases.inverter(), r"no cell ti_case_inv", cell_name="ti_other")


def test_other_database_unit_fails(tmp_path):
    fails(tmp_path, cases.inverter(), r"database unit 0\.0005", dbu=0.0005)
