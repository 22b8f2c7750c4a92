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


def make_report(tmp_path, ti_lib=TI_LIB, kit_lib=KIT_LIB, pairs=PAIRS, ti_lef=CASES / "ti_case.lef",
                reference_lib=None):
    """The cases' report, with the kit's case Liberty as both the project's characterisation and the kit's own
    unless reference_lib gives the latter."""
    out = tmp_path / "reports" / "kit_compare.md"
    reference_lib = reference_lib or kit_lib
    compare.write_report(pairs, {"tt": ti_lib, "ss": ti_lib}, {"tt": kit_lib, "ss": kit_lib},
                         {"tt": reference_lib, "ss": reference_lib}, ti_lef, CASES / "kit_case.lef", {}, out, LABEL)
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
                             "output slew fall", "setup rise", "setup fall", "hold rise", "hold fall",
                             "input capacitance (D)", "clock capacitance", "clock energy", "clock cost per cycle",
                             "internal energy per cycle", "leakage"]
    # pin Q, not Q_N, whose arc has no tables
    assert figures["clock-to-Q rise"] == pytest.approx(117.5, rel=1e-9)
    assert figures["clock-to-Q fall"] == pytest.approx(105.0, rel=1e-9)
    assert figures["output slew rise"] == pytest.approx(20.0, rel=1e-9)
    assert figures["output slew fall"] == pytest.approx(15.0, rel=1e-9)
    assert figures["input capacitance (D)"] == pytest.approx(1.5, rel=1e-9)
    assert figures["clock capacitance"] == pytest.approx(3.0, rel=1e-9)
    # with D and Q high the group when D holds, 0.012 plus 0.008 pJ; with both low none holds, so the group
    # without when gives rise_power 0.011 pJ plus fall_power 0.007 pJ at 0.1 ns
    assert figures["clock energy"] == pytest.approx((20.0 + 18.0) / 2, rel=1e-9)


def test_the_kits_conditional_clock_groups_are_averaged():
    figures = values(KIT_LIB, "kit_dff", CASES / "kit_case.lef")
    # when D: 0.011 + 0.007 pJ; when !D: 0.021 + 0.017 pJ
    assert figures["clock energy"] == pytest.approx((18.0 + 38.0) / 2, rel=1e-9)


def test_clock_cost_and_energy_per_cycle_by_hand():
    ti = values(TI_LIB, "ti_dff", CASES / "ti_case.lef")
    # the clock energy and VDD (1.2 V) times the charge into the clock pin, rise_capacitance 3.2 fF
    assert ti["clock cost per cycle"] == pytest.approx(19.0 + 3.2 * 1.2 * 1.2, rel=1e-9)
    # storing 1: D rises with CLK low (group when !CLK, 0.004 pJ at 0.1 ns), CLK rises with D high and Q low
    # (group when D, 0.012), Q rises (0.027 by the quarter rule) and Q_N falls (0.002), CLK falls with D and
    # Q high (when D, 0.008); storing 0: D falls (0.002), CLK rises with D low (without when, 0.011), Q falls
    # (0.017), Q_N rises (0.004), CLK falls (without when, 0.007)
    assert quarter(0.020, 0.028, 0.040, 0.048) == pytest.approx(0.027)
    assert quarter(0.010, 0.018, 0.030, 0.038) == pytest.approx(0.017)
    assert ti["internal energy per cycle"] == pytest.approx(((4 + 12 + 27 + 2 + 8) + (2 + 11 + 17 + 4 + 7)) / 2,
                                                             rel=1e-9)

    kit = values(KIT_LIB, "kit_dff", CASES / "kit_case.lef")
    # the kit's case library has a supply of 1.0 V and a rise_capacitance of 4 fF
    assert kit["clock cost per cycle"] == pytest.approx(28.0 + 4.0, rel=1e-9)
    # D rises while Q is low (group when !CLK and !Q, rise 0.003) and falls while Q is high (when !CLK and Q,
    # fall 0.005); the clock groups are those of the D level after the data edge
    assert kit["internal energy per cycle"] == pytest.approx(((3 + 11 + 30 + 7) + (5 + 21 + 20 + 17)) / 2, rel=1e-9)


def test_the_data_groups_of_the_stored_value_are_not_exchanged(tmp_path):
    # the other data group on each edge, rise 0.019 and fall 0.011, would give 68 fJ, not 57
    text = KIT_LIB.read_text()
    swapped = text.replace('when : "(!CLK * Q)"', "when : SWAP").replace('when : "(!CLK * !Q)"', 'when : "(!CLK * Q)"')
    path = tmp_path / "kit_case.lib"
    path.write_text(swapped.replace("when : SWAP", 'when : "(!CLK * !Q)"'))
    assert values(path, "kit_dff", CASES / "kit_case.lef")["internal energy per cycle"] == pytest.approx(
        ((19 + 11 + 30 + 7) + (11 + 21 + 20 + 17)) / 2, rel=1e-9)
    assert values(KIT_LIB, "kit_dff", CASES / "kit_case.lef")["internal energy per cycle"] == pytest.approx(57.0)


@pytest.mark.parametrize("old, new, message", [
    ('when : "CLK";', 'when : "!CLK";', r"rise_power of pin D: 2 internal_power groups hold at CLK=0"),
    ('when : "(!CLK * Q)";', 'when : "(!CLK * SE)";', r"when '\(!CLK \* SE\)' names SE, which the state"),
    ('when : "!D";', 'when : "!D & !Q & D";', r"rise_power of pin CLK: no internal_power group holds at "
                                               r"D=0, IQ=0, IQN=1, Q=0, and 0 have no when"),
    ('        related_pin : "CLK";\n        rise_power (power_2x2) {\n          values ("0.030',
     '        related_pin : "D";\n        rise_power (power_2x2) {\n          values ("0.030',
     r"has no internal_power for (rise|fall)_power of pin Q related to CLK"),
])
def test_energy_groups_that_do_not_single_out_one_group_fail(tmp_path, old, new, message):
    path = edited(tmp_path, old, new, KIT_LIB)
    with pytest.raises(CompareError, match=message):
        values(path, "kit_dff", CASES / "kit_case.lef")


def test_setup_and_hold_of_each_data_edge_by_hand():
    ti = values(TI_LIB, "ti_dff", CASES / "ti_case.lef")
    kit = values(KIT_LIB, "kit_dff", CASES / "kit_case.lef")
    # rise_constraint rows 0.080, 0.060 and 0.120, 0.100: 0.075 and 0.115, then 0.085 ns
    assert quarter(0.080, 0.060, 0.120, 0.100) == pytest.approx(0.085)
    assert (ti["setup rise"], ti["setup fall"]) == pytest.approx((85.0, 45.0), rel=1e-9)
    assert (ti["hold rise"], ti["hold fall"]) == pytest.approx((-20.0, -60.0), rel=1e-9)
    # the kit's case has the greater setup and hold on the other data edge
    assert (kit["setup rise"], kit["setup fall"]) == pytest.approx((45.0, 170.0), rel=1e-9)
    assert (kit["hold rise"], kit["hold fall"]) == pytest.approx((-60.0, 20.0), rel=1e-9)


# the report

def test_the_report_gives_ti_over_kit(tmp_path):
    text = make_report(tmp_path)
    assert "| ti_inv | kit_inv | area | µm² | 4.32 | 8.64 | 0.50 | 8.64 | 1.00 |" in text
    assert "|  |  | delay rise | ps | 37.5 | 75 | 0.50 | 75 | 1.00 |" in text
    assert "|  |  | leakage | pW | 50 | 200 | 0.25 | 200 | 1.00 |" in text
    assert "|  |  | LEF size | µm | 1.44 × 3 | 1.92 × 4.5 | 0.50 | 1.92 × 4.5 | 1.00 |" in text
    assert "|  |  | setup rise | ps | 85 | 45 | 1.89 | 45 | 1.00 |" in text
    assert "|  |  | setup fall | ps | 45 | 170 | 0.26 | 170 | 1.00 |" in text
    assert "|  |  | hold rise | ps | -20 | -60 | 0.33 | -60 | 1.00 |" in text
    assert "|  |  | hold fall | ps | -60 | 20 | n/a | 20 | 1.00 |" in text
    assert "|  |  | internal energy per cycle | fJ | 47 | 57 | 0.82 | 57 | 1.00 |" in text
    assert "input slew of 0.1 ns and a load of 0.004 pF (4 fF)" in text
    assert text.count("## ") == 2
    assert "## tt (ti_case.lib and kit_case.lib, with kit_case.lib for reference)" in text
    assert "†" not in text.split("## tt")[1]
    assert text.rstrip().splitlines()[-1] == f"Made by {LABEL}."


@pytest.mark.parametrize("printed, marked", [(220.1, True), (219.9, False), (179.9, True), (180.1, False)])
def test_a_kit_liberty_figure_more_than_ten_percent_off_is_marked(tmp_path, printed, marked):
    # the kit's case has a leakage of 200 pW; its own Liberty gives another value here
    reference = edited(tmp_path, "cell_leakage_power : 200;", f"cell_leakage_power : {printed};", KIT_LIB)
    text = make_report(tmp_path, reference_lib=reference, pairs=(("ti_inv", "kit_inv"),))
    row = f"|  |  | leakage | pW | 50 | 200 | 0.25 | {printed:g} | {printed / 200:.2f}{' †' if marked else ''} |"
    assert row in text, text


def test_the_mark_compares_the_kits_liberty_with_the_projects_figure():
    assert compare.differs(110.01, 100.0) and not compare.differs(109.99, 100.0)
    assert compare.differs(89.99, 100.0) and not compare.differs(90.01, 100.0)
    # negative values, a sign change and zero
    assert compare.differs(-111.0, -100.0) and not compare.differs(-109.0, -100.0)
    assert compare.differs(-1.0, 1.0) and compare.differs(0.001, 0.0) and not compare.differs(0.0, 0.0)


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
     r"ti_case.lib:44: timing \(\) has no cell_fall"),
    ("      capacitance : 0.0025;\n", "", r"ti_case.lib:86: pin \(A\) has no capacitance"),
    ('          values ("0.0010, 0.0018", "0.0030, 0.0038");', '          values ("0.0010, 0.0018");',
     r"ti_case.lib:82: fall_power \(power_2x2\) has 1 rows of values, expected 2"),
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
    with pytest.raises(CompareError, match="ti_dff has 0 hold timing groups of pin D related to CLK"):
        make_report(tmp_path, ti_lib=path)


def test_main_writes_the_report_and_fails_without_the_ti_libraries(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "PAIRS", (("ti_inv", "kit_inv"),))
    ours, theirs, printed = tmp_path / "ti", tmp_path / "kit", tmp_path / "printed"
    for folder in (ours, theirs, printed):
        folder.mkdir()
    for _, ti_name, kit_name, printed_name in compare.CORNERS:
        (ours / ti_name).write_text(TI_LIB.read_text())
        (theirs / kit_name).write_text(KIT_LIB.read_text())
        (printed / printed_name).write_text(KIT_LIB.read_text())
    sheet = tmp_path / "kitcells" / "kit_inv" / "kit_inv.toml"
    sheet.parent.mkdir(parents=True)
    sheet.write_text('library = "sg13g2_stdcell"\n[pins]\nX = "output"\nA = "input"\n[function]\nX = "!A"\n')
    out = tmp_path / "kit_compare.md"
    common = ["--kit-lib", str(theirs), "--reference-lib", str(printed), "--kit-cells", str(sheet.parent.parent),
              "--ti-lef", str(CASES / "ti_case.lef"), "--kit-lef", str(CASES / "kit_case.lef"),
              "--made-by", "make compare"]
    assert compare.main(["--ti-lib", str(ours), "--out", str(out), *common]) == 0
    text = out.read_text()
    assert ("## tt (ti_typ_1p20V_25C.lib and kit_typ_1p20V_25C.lib, with sg13g2_stdcell_typ_1p20V_25C.lib for "
            "reference)") in text
    assert ("## ss (ti_slow_1p08V_125C.lib and kit_slow_1p08V_125C.lib, with sg13g2_stdcell_slow_1p08V_125C.lib "
            "for reference)") in text
    assert text.rstrip().splitlines()[-1].startswith("Made by make compare on commit ")

    empty = tmp_path / "empty"
    empty.mkdir()
    for missing in (["--ti-lib", str(empty)], ["--ti-lib", str(ours), "--kit-lib", str(empty)]):
        assert compare.main([*common, *missing, "--out", str(tmp_path / "other.md")]) == 1
        assert "_1p20V_25C.lib: the Liberty file is missing" in capsys.readouterr().err
        assert not (tmp_path / "other.md").exists()
    sheet.unlink()
    assert compare.main(["--ti-lib", str(ours), "--out", str(tmp_path / "other.md"), *common]) == 1
    assert "kit_inv: datasheet" in capsys.readouterr().err and not (tmp_path / "other.md").exists()


# the PPC latch and flip-flop against the kit's sg13g2_dlhq_1 and sg13g2_dfrbp_1

PPC_LIB, PPC_LEF = CASES / "ti_ppc_case.lib", CASES / "ti_ppc_case.lef"
PPC_PAIRS = (("ti_dlhq_ppc_1", "sg13g2_dlhq_1"), ("ti_dfq_ppc_1", "sg13g2_dfrbp_1"))
HELD = {"sg13g2_dlhq_1": {}, "sg13g2_dfrbp_1": {"RESET_B": 1}}


def kit_libs():
    return {corner: compare.kit_lib_dir() / theirs for corner, _, _, theirs in compare.CORNERS}


def ppc_report(tmp_path, ti_lib=PPC_LIB, kits=None):
    """The PPC cases against the kit's own Liberty, which stands here for the project's Liberty of the kit cells
    as well, since that is made only by `make compare`."""
    out = tmp_path / "kit_compare.md"
    kits = kits or kit_libs()
    compare.write_report(PPC_PAIRS, {"tt": ti_lib, "ss": ti_lib}, kits, kits, PPC_LEF, compare.kit_lef_path(),
                         HELD, out, LABEL)
    return out.read_text()


def kit_edited(tmp_path, cell, old, new, corner="tt"):
    """A copy of the kit's Liberty of a corner with the first old after the start of cell replaced."""
    path = kit_libs()[corner]
    text = path.read_text()
    begin = text.index(f"cell ({cell})")
    at = text.index(old, begin)
    changed = tmp_path / path.name
    changed.write_text(text[:at] + new + text[at + len(old):])
    return {**kit_libs(), corner: changed}


def test_the_ppc_cells_are_paired_with_the_kits_latch_and_reset_flip_flop():
    assert set(PPC_PAIRS) <= set(compare.PAIRS)


def test_ppc_flip_flop_and_latch_figures_by_hand():
    flip_flop = values(PPC_LIB, "ti_dfq_ppc_1", PPC_LEF)
    # the constraint grid is 0.01, 0.11, 1.2 ns, so 0.1 ns lies 0.9 of the way along its first segment on both
    # pins: setup rise rows 0.050, 0.060 and 0.070, 0.080 give 0.059 and 0.079, then 0.077 ns
    assert flip_flop["setup rise"] == pytest.approx(77.0, rel=1e-9)
    assert flip_flop["setup fall"] == pytest.approx(154.0, rel=1e-9)
    # hold rise rows -0.010, -0.030 and 0.010, -0.010 give -0.028 and -0.008, then -0.010 ns
    assert flip_flop["hold rise"] == pytest.approx(-10.0, rel=1e-9)
    assert flip_flop["hold fall"] == pytest.approx(-50.0, rel=1e-9)
    # cell_rise rows 0.200, 0.240 and 0.220, 0.300 a quarter of the way: 0.2175 ns
    assert flip_flop["clock-to-Q rise"] == pytest.approx(217.5, rel=1e-9)
    assert flip_flop["clock-to-Q fall"] == pytest.approx(165.0, rel=1e-9)
    # rise_power 0.0045 pJ plus fall_power 0.0025 pJ at 0.1 ns
    assert flip_flop["clock energy"] == pytest.approx(7.0, rel=1e-9)
    assert (flip_flop["clock capacitance"], flip_flop["leakage"]) == pytest.approx((2.1, 250.0), rel=1e-9)

    latch = values(PPC_LIB, "ti_dlhq_ppc_1", PPC_LEF)
    # the arc from GATE, not the one from D
    assert latch["clock-to-Q rise"] == pytest.approx(quarter(0.120, 0.160, 0.140, 0.220) * 1000, rel=1e-9)
    assert latch["clock-to-Q fall"] == pytest.approx(115.0, rel=1e-9)
    # setup_falling rise rows 0.090, 0.100 and 0.110, 0.120 give 0.099 and 0.119, then 0.117 ns
    assert (latch["setup rise"], latch["setup fall"]) == pytest.approx((117.0, 96.0), rel=1e-9)
    assert (latch["hold rise"], latch["hold fall"]) == pytest.approx((-40.0, -11.0), rel=1e-9)
    assert latch["clock energy"] == pytest.approx(5.0, rel=1e-9)


def test_the_kits_reset_flip_flop_is_read_as_a_plain_d_flip_flop():
    library = compare.read_library(kit_libs()["tt"])
    kit = {figure.label: figure.value for figure in
           compare.figures(library, "sg13g2_dfrbp_1", compare.lef_sizes(compare.kit_lef_path()),
                           held={"RESET_B": 1})}
    # setup_rising rise_constraint of D at 0.1 ns on both pins, from its first two rows and columns over
    # 0.0186 and 0.51636 ns: 0.16353 of the way along both
    u = (0.1 - 0.0186) / (0.51636 - 0.0186)
    first = 0.112479 + u * (0.0401797 - 0.112479)
    second = 0.271798 + u * (0.185892 - 0.271798)
    assert kit["setup rise"] == pytest.approx((first + u * (second - first)) * 1000, rel=1e-6)
    # the eight states with RESET_B high, not cell_leakage_power's mean of all twelve, 567.01 pW
    high = (652.115, 517.585, 630.512, 637.229, 638.576, 522.0, 649.088, 603.053)
    assert kit["leakage"] == pytest.approx(sum(high) / len(high), rel=1e-9)
    cell = compare.cell_of(library, "sg13g2_dfrbp_1")
    assert compare.storage(cell) == ("ff", "CLK", "D", {"RESET_B": 1})
    assert compare.storage(cell, {"RESET_B": 1}) == ("ff", "CLK", "D", {"RESET_B": 1})
    assert compare.storage(compare.cell_of(library, "sg13g2_dlhq_1")) == ("latch", "GATE", "D", {})
    # a datasheet that holds the reset at its active level, or does not hold it
    with pytest.raises(CompareError, match="sg13g2_dfrbp_1 clears or presets at RESET_B=0, where its datasheet"):
        compare.storage(cell, {"RESET_B": 0})
    with pytest.raises(CompareError, match="has inputs RESET_B besides the clock and data pins, but its datasheet "
                                           "holds none"):
        compare.storage(cell, {})


def test_a_liberty_without_a_clear_is_read_at_the_levels_its_datasheet_holds(tmp_path):
    # as the characteriser writes a held pin: a bare input pin, and no clear in the ff group
    clock = '    pin (CLK) {\n      direction : "input";\n      clock : true;\n      capacitance : 0.0021;'
    text = PPC_LIB.read_text()
    assert clock in text
    text = text.replace(clock, '    pin (RESET_B) {\n      direction : "input";\n    }\n' + clock, 1)
    text = text.replace('when : "!CLK&!D&!Q";', 'when : "!CLK&!D&RESET_B&!Q";')
    text = text.replace('when : "!CLK&!D&Q";', 'when : "!CLK&!D&RESET_B&Q";')
    path = tmp_path / "held.lib"
    path.write_text(text)
    library = compare.read_library(path)
    sizes = compare.lef_sizes(PPC_LEF)
    figures = {figure.label: figure.value for figure in
               compare.figures(library, "ti_dfq_ppc_1", sizes, held={"RESET_B": 1})}
    assert figures["leakage"] == pytest.approx(250.0)
    with pytest.raises(CompareError, match="has inputs RESET_B besides the clock and data pins, and no single level"):
        compare.figures(library, "ti_dfq_ppc_1", sizes)
    with pytest.raises(CompareError, match="has no leakage_power group with RESET_B=0"):
        compare.figures(library, "ti_dfq_ppc_1", sizes, held={"RESET_B": 0})


def test_the_ppc_report_at_both_corners(tmp_path):
    text = ppc_report(tmp_path)
    assert ("## tt (ti_ppc_case.lib and sg13g2_stdcell_typ_1p20V_25C.lib, with sg13g2_stdcell_typ_1p20V_25C.lib "
            "for reference)") in text
    assert "## ss (ti_ppc_case.lib and sg13g2_stdcell_slow_1p08V_125C.lib, with" in text
    assert "| ti_dfq_ppc_1 | sg13g2_dfrbp_1 | area | µm² | 29.03 | 52.62 | 0.55 | 52.62 | 1.00 |" in text
    assert "| ti_dlhq_ppc_1 | sg13g2_dlhq_1 | area | µm² | 18.14 | 30.84 | 0.59 | 30.84 | 1.00 |" in text
    assert text.count("| setup rise |") == 4 and text.count("| hold fall |") == 4
    assert text.count("| clock cost per cycle |") == 4 and text.count("| internal energy per cycle |") == 4
    assert ("sg13g2_dfrbp_1 has inputs besides its clock and data, so its datasheet holds RESET_B high and "
            "ti_dfq_ppc_1 is compared with it as a plain D flip-flop or latch") in text
    assert "sg13g2_dfrbp_1 has the outputs Q, Q_N. The project's characterisation loads each" in text
    assert "sg13g2_dlhq_1 has inputs" not in text and "sg13g2_dlhq_1 has the outputs" not in text
    assert text.count("On a storing edge of sg13g2_dfrbp_1,") == 2 and "On a storing edge of sg13g2_dlhq_1" not in text
    # the slow corner's own figures
    slow = compare.read_library(kit_libs()["ss"])
    reference = compare.figures(slow, "sg13g2_dfrbp_1", compare.lef_sizes(compare.kit_lef_path()),
                                held={"RESET_B": 1})
    setup = next(figure for figure in reference if figure.label == "setup rise")
    ss = text.split("## ss")[1]
    assert f"|  |  | setup rise | ps | 77 | {compare.number(setup.value)} |" in ss


def test_ppc_flip_flop_clock_cost_and_energy_per_cycle_by_hand():
    flip_flop = values(PPC_LIB, "ti_dfq_ppc_1", PPC_LEF)
    # no rise_capacitance, so the capacitance of 2.1 fF at 1.2 V
    assert flip_flop["clock cost per cycle"] == pytest.approx(7.0 + 2.1 * 1.44, rel=1e-9)
    # D 0.002 or 0.001 pJ, the clock 0.0045 and 0.0025, Q 0.006 or 0.004
    assert flip_flop["internal energy per cycle"] == pytest.approx(((2 + 4.5 + 6 + 2.5) + (1 + 4.5 + 4 + 2.5)) / 2,
                                                                   rel=1e-9)


@pytest.mark.parametrize("side, cell, old, new, message", [
    ("ti", "ti_dfq_ppc_1", "cell (ti_dfq_ppc_1)", "cell (ti_dfq_other)", "the library has no cell ti_dfq_ppc_1"),
    ("kit", "sg13g2_dfrbp_1", "cell (sg13g2_dfrbp_1)", "cell (sg13g2_dfrbp_x)",
     "sg13g2_stdcell_typ_1p20V_25C.lib: the library has no cell sg13g2_dfrbp_1"),
    ("ti", "ti_dfq_ppc_1", "fall_constraint (constraint_template_3x3) {\n          values (\"-0.050",
     "fall_gone (constraint_template_3x3) {\n          values (\"-0.050", r"timing \(\) has no fall_constraint"),
    ("kit", "sg13g2_dfrbp_1", "fall_constraint (CONSTRAINT_4x4)", "fall_gone (CONSTRAINT_4x4)",
     r"timing \(\) has no fall_constraint"),
    ("ti", "ti_dlhq_ppc_1", 'enable : "GATE";', 'enable : "GATE&D";', "is 'GATE&D', not a single pin"),
    ("kit", "sg13g2_dfrbp_1", 'clear : "!RESET_B";', 'clear : "RESET_B";',
     "clears or presets at RESET_B=1, where its datasheet holds it"),
    ("kit", "sg13g2_dfrbp_1", 'when : "!CLK&!D&RESET_B&Q&!Q_N";', 'when : "!CLK&!D&Q&!Q_N";',
     "leakage_power when '!CLK&!D&Q&!Q_N' does not fix RESET_B"),
])
def test_a_missing_cell_or_table_of_the_ppc_pairs_fails_in_either_liberty(tmp_path, side, cell, old, new, message):
    if side == "ti":
        with pytest.raises((CompareError, LibertyError), match=message):
            ppc_report(tmp_path, ti_lib=edited(tmp_path, old, new, PPC_LIB))
    else:
        with pytest.raises((CompareError, LibertyError), match=message):
            ppc_report(tmp_path, kits=kit_edited(tmp_path, cell, old, new))
    assert not (tmp_path / "kit_compare.md").exists()


def test_the_share_of_each_output_on_a_storing_edge_by_hand(tmp_path):
    # ti_dff as its own counterpart: Q rises 0.027 and falls 0.017 pJ, Q_N falls 0.002 and rises 0.004
    text = make_report(tmp_path, kit_lib=TI_LIB, pairs=(("ti_dff", "ti_dff"),))
    assert text.count("On a storing edge of ti_dff, the mean of storing 1 and storing 0, the groups of Q and Q_N "
                      "related to the clock hold 22 and 3 fJ in the project's characterisation, 25 fJ in all, and "
                      "22 and 3 fJ in the kit's own Liberty.") == 2
    assert "ti_dff has the outputs Q, Q_N." in text
    assert "On a storing edge" not in make_report(tmp_path)
