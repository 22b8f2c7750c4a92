import time
from pathlib import Path

import pytest

from tilesieve import kit
from tilesieve.char import libread
from tilesieve.char.libread import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "libread"


@pytest.fixture(scope="module")
def small():
    return libread.read(CASES / "small.lib")


def kit_lib(corner):
    return kit.pdk_root() / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{corner}.lib"


# the kit's own files

def test_the_kits_typical_liberty_gives_the_inverters_area_and_a_delay():
    library = libread.read(kit_lib("typ_1p20V_25C"))
    assert library.kind == "library" and library.args == ["sg13g2_stdcell_typ_1p20V_25C"]
    inverter = libread.cells(library)["sg13g2_inv_1"]
    assert inverter.number("area") == 5.4432
    assert inverter.one("pin", "A").number("capacitance") == 0.00286745

    timing = inverter.one("pin", "Y").one("timing")
    assert timing.attrs["related_pin"] == "A"
    rise = libread.table(timing.one("cell_rise"), library)
    assert len(rise.index_1) == len(rise.index_2) == 7
    assert rise.values[1][2] == 0.172342
    assert rise.at(0.0966, 0.039) == 0.172342


def test_the_kits_slow_liberty_reads_quickly_with_every_table():
    start = time.monotonic()
    library = libread.read(kit_lib("slow_1p08V_125C"))
    assert time.monotonic() - start < 5
    cells = libread.cells(library)
    assert len(cells) > 50

    count = 0
    waiting = list(cells.values())
    while waiting:
        group = waiting.pop()
        waiting.extend(group.groups)
        if "values" in group.complex:
            libread.table(group, library)
            count += 1
    assert count > 1000


# the small case's forms

def test_comments_defines_strings_and_continuations(small):
    assert small.attrs["time_unit"] == "1ns"
    assert small.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert "define" not in small.complex
    inverter = small.one("cell", "small_inv")
    assert inverter.attrs["note"] == "a cell, with a comma"
    assert inverter.line == 17
    assert small.one("cell", "small_latch").one("latch").args == ["IQ", "IQN"]
    timing = inverter.one("pin", "Y").one("timing")
    assert timing.args == []
    assert timing.one("cell_rise").complex["values"] == [["0.10, 0.20, 0.40", "0.30, 0.50, 0.90"]]
    assert list(libread.cells(small)) == ["small_inv", "small_latch"]


def test_a_group_finds_its_children_and_numbers(small):
    inverter = small.one("cell", "small_inv")
    assert [pin.args[0] for pin in inverter.find("pin")] == ["Y", "A"]
    assert inverter.find("pin", "B") == []
    with pytest.raises(LibertyError, match=r"small.lib:17: cell \(small_inv\) has no pin \(B\)"):
        inverter.one("pin", "B")
    with pytest.raises(LibertyError, match="has 2 groups pin"):
        inverter.one("pin")
    with pytest.raises(LibertyError, match="has no cell_leakage_power"):
        inverter.number("cell_leakage_power")
    with pytest.raises(LibertyError, match=r"small.lib:19: note of cell \(small_inv\) is not a number"):
        inverter.number("note")


# interpolation, worked out from the rows "0.10, 0.20, 0.40" and "0.30, 0.50, 0.90"
# at index_1 0.1, 0.3 and index_2 0.01, 0.02, 0.04

def rise(small):
    timing = small.one("cell", "small_inv").one("pin", "Y").one("timing")
    return libread.table(timing.one("cell_rise"), small)


def test_the_template_gives_the_indices(small):
    table = rise(small)
    assert table.index_1 == [0.1, 0.3]
    assert table.index_2 == [0.01, 0.02, 0.04]
    template = small.one("lu_table_template", "delay_2x3")
    assert libread.table(small.one("cell", "small_inv").one("pin", "Y").one("timing").one("cell_rise"),
                         template) == table


def test_bilinear_inside_the_grid(small):
    table = rise(small)
    # x 0.15 is a quarter of the way from 0.1 to 0.3, y 0.015 half way from 0.01 to 0.02
    # row 0.1: 0.10 + 0.5 * 0.10 = 0.15; row 0.3: 0.30 + 0.5 * 0.20 = 0.40
    assert table.at(0.15, 0.015) == pytest.approx(0.15 + 0.25 * (0.40 - 0.15), abs=1e-12)
    assert table.at(0.15, 0.015) == pytest.approx(0.2125, abs=1e-12)
    # y 0.03 is half way from 0.02 to 0.04: rows 0.30 and 0.70, then half way between them
    assert table.at(0.2, 0.03) == pytest.approx(0.50, abs=1e-12)
    assert table.at(0.3, 0.04) == 0.90


def test_linear_extrapolation_on_both_sides(small):
    table = rise(small)
    # above: u = (0.5 - 0.1) / 0.2 = 2, v = (0.05 - 0.02) / 0.02 = 1.5 on the last segments
    # row 0.1: 0.20 + 1.5 * 0.20 = 0.50; row 0.3: 0.50 + 1.5 * 0.40 = 1.10; 0.50 + 2 * 0.60 = 1.70
    assert table.at(0.5, 0.05) == pytest.approx(1.70, abs=1e-12)
    # below: u = -0.5, v = -1 on the first segments
    # row 0.1: 0.10 - 0.10 = 0.00; row 0.3: 0.30 - 0.20 = 0.10; 0.00 - 0.5 * 0.10 = -0.05
    assert table.at(0.0, 0.0) == pytest.approx(-0.05, abs=1e-12)


def test_the_segment_is_chosen_by_x_whichever_side_is_greater():
    rising = libread.Table([1.0, 2.0, 4.0], [], [[10.0, 20.0, 60.0]])
    falling = libread.Table([1.0, 2.0, 4.0], [], [[60.0, 20.0, 10.0]])
    assert rising.at(1.5) == 15.0 and rising.at(3.0) == 40.0
    assert falling.at(1.5) == 40.0 and falling.at(3.0) == 15.0


def test_a_table_with_its_own_indices_and_one_and_no_dimension(small):
    timing = small.one("cell", "small_inv").one("pin", "Y").one("timing")
    fall = libread.table(timing.one("cell_fall"), small)
    assert fall.index_1 == [0.1, 0.5] and fall.index_2 == [0.01, 0.03]
    # u = 0.5, v = 0.5: rows 1.5 and 4.0, then 2.75
    assert fall.at(0.3, 0.02) == pytest.approx(2.75, abs=1e-12)

    power = small.one("cell", "small_inv").one("pin", "A").one("internal_power")
    passive = libread.table(power.one("rise_power"), small)
    assert passive.index_2 == [] and passive.values == [[1.0, 2.0, 4.0]]
    assert passive.at(0.3) == pytest.approx(3.0, abs=1e-12)
    assert passive.at(0.05) == pytest.approx(0.5, abs=1e-12)
    scalar = libread.table(power.one("fall_power"), small)
    assert scalar.index_1 == [] and scalar.at(0.3, 0.02) == 7.5


# garbled and missing inputs

GARBLED = [
    ("unclosed brace", "library (x) {\n  cell (a) {\n    area : 1 ;\n  }\n", r"bad.lib:1: library \(x\) .*never closed"),
    ("stray token", "library (x) {\n  area : 1 ;\n  stray\n}\n", r"bad.lib:4: ':' or '\(' expected after 'stray'"),
    ("no colon", "library (x) {\n  area 1 ;\n}\n", r"bad.lib:2: ':' or '\(' expected after 'area'"),
    ("no semicolon", "library (x) {\n  cell (a) {\n    area : 1\n  }\n}\n", r"bad.lib:4: ';' expected after area : 1"),
    ("extra brace", "library (x) {\n}\n}\n", r"bad.lib:3: an attribute or group name expected"),
    ("repeated attribute", "library (x) {\n  a : 1 ;\n  a : 2 ;\n}\n", r"bad.lib:3: attribute a repeated .*line 2"),
    ("empty", "/* nothing */\n", r"bad.lib: no library group"),
    ("unclosed string", 'library (x) {\n  a : "1 ;\n}\n', r"bad.lib:2: unexpected character"),
]


@pytest.mark.parametrize("name, text, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_a_garbled_file_fails_with_its_line(tmp_path, name, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        libread.read(path)


def table_of(text):
    library = libread.parse("library (x) {\n  cell (a) {\n    cell_rise () {\n" + text + "\n    }\n  }\n}\n", "bad.lib")
    return libread.table(library.one("cell").one("cell_rise"), library)


@pytest.mark.parametrize("text, message", [
    ('index_1 ("1, 2"); index_2 ("1, 2, 3");\nvalues ("1, 2, 3", "4, 5");', r"bad.lib:5: row 2 .* has 2 values, expected 3"),
    ('index_1 ("1, 2"); index_2 ("1, 2");\nvalues ("1, 2");', r"bad.lib:5: .* has 1 rows of values, expected 2"),
    ('index_1 ("1, 2"); index_2 ("1, 2");\nvalues ("1, 2", "3, x");', r"bad.lib:5: values .* holds a non-number"),
    ('index_1 ("2, 1");\nvalues ("1, 2");', r"bad.lib:4: index_1 .* does not increase"),
    ('index_1 ("1, 2");', r"bad.lib:3: cell_rise \(\) has no values"),
])
def test_a_garbled_table_fails_with_its_line(text, message):
    with pytest.raises(LibertyError, match=message):
        table_of(text)


def test_a_template_the_library_lacks_fails():
    library = libread.parse('library (x) {\n  cell (a) {\n    cell_rise (t) {\n      values ("1, 2");\n    }\n  }\n}\n',
                            "bad.lib")
    with pytest.raises(LibertyError, match=r"bad.lib:3: cell_rise \(t\) names a template"):
        libread.table(library.one("cell").one("cell_rise"), library)


def test_a_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing.lib: the Liberty file is missing"):
        libread.read(tmp_path / "missing.lib")
    with pytest.raises(LibertyError, match="cannot be read"):
        libread.read(tmp_path)
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"library (x) {\xff\xfe}")
    with pytest.raises(LibertyError, match="binary.lib: the Liberty file cannot be read"):
        libread.read(binary)
