import itertools
import os
from pathlib import Path

import klayout.db as db
import pytest

from tilesieve import kit, kitdrc
from tilesieve import template as row_template
from tilesieve.layout import build, draw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "kitdrc"
CELLS = ["ti_inv_1", "ti_buf_1", "ti_tap", "ti_fill_1", "ti_tiehi", "ti_tielo"]
TAP = "ti_tap"


def place(top, cells, row, x, y, flipped):
    """Cells side by side from x; a flipped row is mirrored about its rail at y."""
    for name, mirrored in row:
        width = draw.cell_width(cells[name])
        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirrored, flipped)]
        top.insert(db.DCellInstArray(cells[name].cell_index(),
                                     db.DTrans(code, x + width if mirrored else x, y)))
        x += width


def arrangements(height):
    """Each arrangement as its name and its rows, each (cells, flipped, y offset)."""
    found = [(f"{TAP} alone", [([(TAP, False)], False, 0.0)])]
    for name, mirrored in itertools.product(CELLS, (False, True)):
        row = [(TAP, False), (name, mirrored), (TAP, False)]
        found.append((f"{TAP}, {name}{' MY' if mirrored else ''}, {TAP}", [(row, False, 0.0)]))

    # a pair in a row, the row flipped about VSS below it and the reversed
    # pair flipped about VDD above it
    for (a, b), (mirror_a, mirror_b) in itertools.product(itertools.product(CELLS, CELLS),
                                                           itertools.product((False, True), repeat=2)):
        row = [(TAP, False), (a, mirror_a), (b, mirror_b), (TAP, False)]
        reverse = [(TAP, False), (b, mirror_b), (a, mirror_a), (TAP, False)]
        label = f"{a}{' MY' if mirror_a else ''} | {b}{' MY' if mirror_b else ''}"
        found.append((label, [(row, False, 0.0), (row, True, 0.0), (reverse, True, 2 * height)]))
    return found


def build_arrangements(template, out_dir):
    rules = kit.rule_values()
    layout = db.Layout()
    layout.dbu = draw.DBU
    for name in CELLS:
        layout.read(str(build.layout_cell(name, template, rules, out_dir, ROOT / "cells")))
    cells = {name: layout.cell(name) for name in CELLS}
    top = layout.create_cell("ti_arrangements")

    # far enough apart that no tie of one arrangement reaches into another (LU.a, LU.b)
    gap = max(draw.rule("LU.a"), draw.rule("LU.b")) + 5.0
    slot = 2 * draw.cell_width(cells[TAP]) + 2 * max(draw.cell_width(cell) for cell in cells.values())
    places = []
    columns = 12
    for index, (label, rows) in enumerate(arrangements(template.height)):
        x = (index % columns) * (gap + slot)
        y = (index // columns) * (gap + 3 * template.height)
        for row, flipped, offset in rows:
            place(top, cells, row, x, y + offset, flipped)
        places.append((label, db.DBox(x, y - template.height, x + slot, y + 2 * template.height)))

    # flat, so that the deck reports markers where they lie in the arrangement
    top.flatten(-1, True)
    path = Path(out_dir) / "ti_arrangements.gds"
    layout.write(str(path))
    return path, places


def where(box, places):
    if box is None:
        return "at no readable place"
    for label, area in places:
        if area.contains(box.center()):
            return f"in {label} at {box.center()}"
    return f"outside every arrangement at {box.center()}"


def test_markers_are_read_with_their_places():
    found = kitdrc.markers(CASES / "report_two_markers.lyrdb")
    assert [(name, box) for name, box in found] == [
        ("M1.b", db.DBox(1.2, 0.4, 1.3, 0.6)), ("NW.a", db.DBox(40, 1.33, 40.48, 2.94))]
    places = [("first", db.DBox(0, -3, 8, 6)), ("second", db.DBox(30, -3, 38, 6))]
    assert where(found[0][1], places) == "in first at 1.25,0.5"
    assert where(found[1][1], places) == "outside every arrangement at 40.24,2.135"
    assert kitdrc.violations(CASES / "report_two_markers.lyrdb") == {"M1.b": 1, "NW.a": 1}


@pytest.mark.parametrize("case, message", [
    ("report_garbled.lyrdb", "is not XML"),
    ("report_no_rules.lyrdb", "names no rule"),
    ("report_absent.lyrdb", "is missing"),
])
def test_markers_refuse_a_missing_or_garbled_report(case, message):
    with pytest.raises(kitdrc.DrcError, match=message):
        kitdrc.markers(CASES / case)


def test_kit_drc_passes_every_pair_in_every_flip(tmp_path):
    template = row_template.load()
    gds, places = build_arrangements(template, tmp_path)
    report = kitdrc.run(gds, "ti_arrangements", tmp_path / "drc", parts=min(4, os.cpu_count() or 1))
    found = kitdrc.markers(report)
    faults = sorted({f"{name} {where(box, places)}" for name, box in found})
    assert not faults, f"{len(found)} DRC markers:\n" + "\n".join(faults)
