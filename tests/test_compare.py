from pathlib import Path

import pytest

from tilesieve.char import compare
from tilesieve.char.compare import CompareError
from tilesieve.char.libread import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "compare"
TI_LIB = CASES / "ti_case.lib"
KIT_LIB = CASES / "kit_case.lib"
PAIRS = (("ti_inv", "kit_inv"), ("ti_dff", "kit_dff"))
LABEL = "a test run on commit 0000000, 2026-01-01"


def values(path, cell, lef):
    library = compare.read_library(path)
    return {figure.label: figure.value for figure in compare.figures(library, cell, compare.lef_sizes(lef))}


def make_report(tmp_path, ti_lib=TI_LIB, kit_lib=KIT_LIB, pairs=PAIRS, ti_lef=CASES / "ti_case.lef"):
    out = tmp_path / "reports" / "kit_compare.md"
    compare.write_report(pairs, {"tt": ti_lib, "ss": ti_lib}, {"tt": kit_lib, "ss": kit_lib},
                         ti_lef, CASES / "kit_case.lef", out, LABEL)
    return out.read_text()


def edited(tmp_path, old, new, path=TI_LIB):
    text = path.read_text()
    assert old in text
    changed = tmp_path / path.name
    changed.write_text(text.replace(old, new, 1))
    return changed


# every interpolation is at slew 0.1 ns and load 0.004 pF, which lie a quarter of the way
# along the indices 0.05, 0.25 and 0.002, 0.010 of the cases' 2x2 tables

def quarter(low_low, low_high, high_low, high_high):
    first = low_low + 0.25 * (low_high - low_low)
    second = high_low + 0.25 * (high_high - high_low)
    return first + 0.25 * (second - first)


def test_the_operating_point():
    assert (compare.SLEW, compare.LOAD) == (0.1, 0.004)
    assert compare.PAIRS[:2] == (("ti_inv_1", "sg13g2_inv_1"), ("ti_buf_1", "sg13g2_buf_1"))


def test_combinational_figures_by_hand():
    figures = values(TI_LIB, "ti_inv", CASES / "ti_case.lef")
    # cell_rise rows 0.020, 0.060 and 0.040, 0.120: 0.030 and 0.060, then 0.0375 ns
    assert quarter(0.020, 0.060, 0.040, 0.120) == pytest.approx(0.0375)
    assert figures["delay rise"] == pytest.approx(37.5, rel=1e-9)
    # cell_fall rows 0.010, 0.050 and 0.030, 0.070: 0.020 and 0.040, then 0.025 ns
    assert figures["delay fall"] == pytest.approx(25.0, rel=1e-9)
    # rise_transition rows 0.008, 0.040 and 0.024, 0.056: 0.016 and 0.032, then 0.020 ns
    assert figures["output slew rise"] == pytest.approx(20.0, rel=1e-9)
    # fall_transition rows 0.004, 0.020 and 0.012, 0.036: 0.008 and 0.018, then 0.0105 ns
    assert figures["output slew fall"] == pytest.approx(10.5, rel=1e-9)
    # capacitance, not rise_capacitance 0.0030 or fall_capacitance 0.0020
    assert figures["input capacitance"] == pytest.approx(2.5, rel=1e-9)
    # rise_power 0.0027 pJ and fall_power 0.0017 pJ, so a mean of 0.0022 pJ
    assert quarter(0.0020, 0.0028, 0.0040, 0.0048) == pytest.approx(0.0027)
    assert quarter(0.0010, 0.0018, 0.0030, 0.0038) == pytest.approx(0.0017)
    assert figures["internal energy"] == pytest.approx(2.2, rel=1e-9)
    assert figures["area"] == 4.32
    assert figures["LEF size"] == pytest.approx(1.44 * 3.00)
    assert figures["leakage"] == 50.0


def test_indices_from_the_template_give_the_same_point():
    figures = values(KIT_LIB, "kit_inv", CASES / "kit_case.lef")
    assert figures["delay rise"] == pytest.approx(75.0, rel=1e-9)
    assert figures["delay fall"] == pytest.approx(50.0, rel=1e-9)
    assert figures["internal energy"] == pytest.approx(4.4, rel=1e-9)


def test_sequential_figures_by_hand():
    figures = values(TI_LIB, "ti_dff", CASES / "ti_case.lef")
    assert list(figures) == ["area", "LEF size", "clock-to-Q rise", "clock-to-Q fall", "output slew rise",
                             "output slew fall", "setup", "hold", "input capacitance (D)", "clock capacitance",
                             "clock energy", "leakage"]
    # pin Q, not Q_N, whose arc has no tables
    assert figures["clock-to-Q rise"] == pytest.approx(117.5, rel=1e-9)
    assert figures["clock-to-Q fall"] == pytest.approx(105.0, rel=1e-9)
    assert figures["output slew rise"] == pytest.approx(20.0, rel=1e-9)
    assert figures["output slew fall"] == pytest.approx(15.0, rel=1e-9)
    assert figures["input capacitance (D)"] == pytest.approx(1.5, rel=1e-9)
    assert figures["clock capacitance"] == pytest.approx(3.0, rel=1e-9)
    # the group without when: rise_power 0.011 pJ plus fall_power 0.007 pJ at 0.1 ns
    assert figures["clock energy"] == pytest.approx(18.0, rel=1e-9)


def test_the_kits_conditional_clock_groups_are_averaged():
    figures = values(KIT_LIB, "kit_dff", CASES / "kit_case.lef")
    # when D: 0.011 + 0.007 pJ; when !D: 0.021 + 0.017 pJ
    assert figures["clock energy"] == pytest.approx((18.0 + 38.0) / 2, rel=1e-9)


def test_setup_and_hold_take_the_greater_constraint_in_either_order():
    ti = values(TI_LIB, "ti_dff", CASES / "ti_case.lef")
    kit = values(KIT_LIB, "kit_dff", CASES / "kit_case.lef")
    # ti: setup rise 85 ps over fall 45 ps, hold rise -20 ps over fall -60 ps
    assert ti["setup"] == pytest.approx(85.0, rel=1e-9)
    assert ti["hold"] == pytest.approx(-20.0, rel=1e-9)
    # kit: setup fall 170 ps over rise 45 ps, hold fall 20 ps over rise -60 ps
    assert kit["setup"] == pytest.approx(170.0, rel=1e-9)
    assert kit["hold"] == pytest.approx(20.0, rel=1e-9)


# the report

def test_the_report_gives_ti_over_kit(tmp_path):
    text = make_report(tmp_path)
    assert "| ti_inv | kit_inv | area | µm² | 4.32 | 8.64 | 0.50 |" in text
    assert "|  |  | delay rise | ps | 37.5 | 75 | 0.50 |" in text
    assert "|  |  | leakage | pW | 50 | 200 | 0.25 |" in text
    assert "|  |  | LEF size | µm | 1.44 × 3 | 1.92 × 4.5 | 0.50 |" in text
    assert "|  |  | setup | ps | 85 | 170 | 0.50 |" in text
    assert "|  |  | hold | ps | -20 | 20 | n/a |" in text
    assert "input slew of 0.1 ns and a load of 0.004 pF (4 fF)" in text
    assert text.count("## ") == 2 and "## tt (ti_case.lib against kit_case.lib)" in text
    assert text.rstrip().splitlines()[-1] == f"Made by {LABEL}."


def test_combinational_cells_have_no_sequential_columns(tmp_path):
    text = make_report(tmp_path, pairs=(("ti_inv", "kit_inv"),))
    assert "setup" not in text and "clock" not in text.lower()
    assert "n/a" not in text


def test_a_ratio_is_ti_over_kit():
    assert compare.ratio(1.0, 4.0) == "0.25"
    assert compare.ratio(4.0, 1.0) == "4.00"
    assert compare.ratio(-1.0, 2.0) == "n/a"
    assert compare.ratio(1.0, 0.0) == "n/a"


# missing and garbled inputs

def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(CompareError, match="kit_case.lib: the library has no cell kit_nand"):
        make_report(tmp_path, pairs=(("ti_inv", "kit_nand"),))
    assert not (tmp_path / "reports" / "kit_compare.md").exists()


def test_a_cell_missing_from_the_lef_fails(tmp_path):
    lef = edited(tmp_path, "MACRO ti_inv\n  CLASS CORE ;\n  SIZE 1.44 BY 3.00 ;\nEND ti_inv\n", "", CASES / "ti_case.lef")
    with pytest.raises(CompareError, match="ti_case.lef: the LEF has no MACRO ti_inv"):
        make_report(tmp_path, ti_lef=lef)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="ti_typ_1p20V_25C.lib: the Liberty file is missing"):
        make_report(tmp_path, ti_lib=tmp_path / "ti_typ_1p20V_25C.lib")
    with pytest.raises(CompareError, match="missing.lef: the LEF file is missing"):
        make_report(tmp_path, ti_lef=tmp_path / "missing.lef")


@pytest.mark.parametrize("old, new, message", [
    ("        cell_fall (delay_2x2) {\n          index_1", "        cell_gone (delay_2x2) {\n          index_1",
     r"ti_case.lib:43: timing \(\) has no cell_fall"),
    ("      capacitance : 0.0025;\n", "", r"ti_case.lib:85: pin \(A\) has no capacitance"),
    ('          values ("0.0010, 0.0018", "0.0030, 0.0038");', '          values ("0.0010, 0.0018");',
     r"ti_case.lib:81: fall_power \(power_2x2\) has 1 rows of values, expected 2"),
    ("    cell_leakage_power : 50;\n", "", r"cell \(ti_inv\) has no cell_leakage_power"),
    ('  time_unit : "1ns";', '  time_unit : "1ps";', "time_unit is 1ps, but the comparison reads 1ns"),
    ("  capacitive_load_unit (1, pf);", "  capacitive_load_unit (1, ff);", "capacitive_load_unit must be"),
    ("timing_type : combinational;", "timing_type : combinational;\n      }\n      timing () {\n"
     "        related_pin : \"A\";", "ti_inv has 2 combinational timing arcs"),
])
def test_a_missing_table_pin_or_figure_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises((CompareError, LibertyError), match=message):
        make_report(tmp_path, ti_lib=path)


def test_a_missing_constraint_fails(tmp_path):
    path = edited(tmp_path, "timing_type : hold_rising;", "timing_type : removal_rising;")
    with pytest.raises(CompareError, match="ti_dff has 0 hold timing groups related to CLK"):
        make_report(tmp_path, ti_lib=path)


def test_main_writes_the_report_and_fails_without_the_ti_libraries(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "PAIRS", (("ti_inv", "kit_inv"),))
    ours, theirs = tmp_path / "ti", tmp_path / "kit"
    ours.mkdir()
    theirs.mkdir()
    for _, ti_name, kit_name in compare.CORNERS:
        (ours / ti_name).write_text(TI_LIB.read_text())
        (theirs / kit_name).write_text(KIT_LIB.read_text())
    out = tmp_path / "kit_compare.md"
    common = ["--kit-lib", str(theirs), "--ti-lef", str(CASES / "ti_case.lef"),
              "--kit-lef", str(CASES / "kit_case.lef"), "--label", LABEL]
    assert compare.main(["--ti-lib", str(ours), "--out", str(out), *common]) == 0
    text = out.read_text()
    assert "## tt (ti_typ_1p20V_25C.lib against sg13g2_stdcell_typ_1p20V_25C.lib)" in text
    assert "## ss (ti_slow_1p08V_125C.lib against sg13g2_stdcell_slow_1p08V_125C.lib)" in text

    empty = tmp_path / "empty"
    empty.mkdir()
    assert compare.main(["--ti-lib", str(empty), "--out", str(tmp_path / "other.md"), *common]) == 1
    assert "ti_typ_1p20V_25C.lib: the Liberty file is missing" in capsys.readouterr().err
    assert not (tmp_path / "other.md").exists()
