import math
import shutil
from pathlib import Path

import pytest

from tilesieve.char import cells, combinational, corners, extracted, liberty, logic, sequential, spice
from tilesieve.char.combinational import LOADS_FF, SLEWS_NS, Point

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "char"
TT = corners.Corner("tt", "tt", 1.2, 25)

# functions

def test_function_parses_liberty_operators():
    function = logic.parse("!(A&B) | C'")
    assert function({"A": 1, "B": 1, "C": 1}) is False
    assert function({"A": 1, "B": 1, "C": 0}) is True
    assert logic.parse("A B")({"A": 1, "B": 0}) is False
    assert logic.parse("A ^ B")({"A": 1, "B": 0}) is True
    assert logic.parse("1")({}) is True


@pytest.mark.parametrize("text", ["", "A &", "(A", "A $ B", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_arcs_take_sense_and_side_states():
    found = logic.arcs(logic.parse("!(A&B)"), "Y", ["A", "B"])
    assert [(arc.related, arc.sense, arc.sides) for arc in found] == [
        ("A", "negative_unate", ((("B", 1),),)), ("B", "negative_unate", ((("A", 1),),))]
    assert logic.arcs(logic.parse("A"), "Y", ["A"])[0].sense == "positive_unate"
    assert logic.arcs(logic.parse("1"), "HI", []) == []


def test_non_unate_arc_is_refused():
    with pytest.raises(logic.FunctionError, match="not unate"):
        logic.arcs(logic.parse("A^B"), "Y", ["A", "B"])


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_is_taken_for_each_edge(order):
    first = ({"B": 0}, {"rise": 10e-12, "fall": 30e-12})
    second = ({"B": 1}, {"rise": 20e-12, "fall": 5e-12})
    candidates = [first, second] if order == 0 else [second, first]
    assert cells.slowest(candidates) == {"rise": {"B": 1}, "fall": {"B": 0}}


# netlists

def test_missing_netlist_names_signoff_extract(tmp_path):
    with pytest.raises(extracted.NetlistError, match="signoff extract"):
        extracted.read("ti_inv_1", tmp_path / "ti_inv_1.spice")


@pytest.mark.parametrize("body, message", [
    ("X0 VSS A Y VSS\n", "four-terminal"),
    ("Cw0 A VDD\n", "capacitor"),
    ("Cw0 A VDD lots\n", "capacitor"),
    ("L1 A Y 1n\n", "does not expect"),
    # C2: ngspice would take the model's default W and L
    ("X1 VDD A Y VDD sg13_lv_pmos\n", "no w or l"),
    ("X1 VDD A Y VDD sg13_lv_pmos w=0.9u\n", "no w or l"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    path = tmp_path / "ti_inv_1.spice"
    path.write_text(f".subckt ti_inv_1 A Y VDD VSS\n{body}.ends ti_inv_1\n")
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.read("ti_inv_1", path)


def test_netlist_without_the_cell_or_its_end_fails(tmp_path):
    path = tmp_path / "ti_inv_1.spice"
    path.write_text(".subckt ti_buf_1 A Y VDD VSS\n.ends ti_buf_1\n")
    with pytest.raises(extracted.NetlistError, match="no .subckt ti_inv_1"):
        extracted.read("ti_inv_1", path)
    path.write_text(".subckt ti_inv_1 A Y VDD VSS\nCw0 A VDD 1e-17\n")
    with pytest.raises(extracted.NetlistError, match="no .ends"):
        extracted.read("ti_inv_1", path)


def test_port_order_must_follow_the_datasheet():
    netlist = extracted.read("nand2", CASES / "extracted" / "nand2.spice")
    extracted.check_ports(netlist, ["A", "B", "Y", "VDD", "VSS"])
    with pytest.raises(extracted.NetlistError, match="datasheet gives"):
        extracted.check_ports(netlist, ["B", "A", "Y", "VDD", "VSS"])


def test_missing_netlist_stops_characterisation(tmp_path):
    with pytest.raises(cells.CharError, match="signoff extract"):
        cells.plan("nand2", CASES / "cells", tmp_path)


# ngspice output

def test_figures_are_read_and_checked():
    log = "Warning: Model issue on line 3 :\n@@ 0.rise.d 2.5E-11\n@@ 0.rise.s 1.0E-11\n"
    assert spice.read_figures(log, ["0.rise.d"], "run") == {"0.rise.d": 2.5e-11, "0.rise.s": 1e-11}


@pytest.mark.parametrize("log, message", [
    ("@@ a 1\n", "printed no b"),
    ("@@ a 1\n@@ b nan\n", "is nan"),
    ("@@ a 1\n@@ b x\n", "not a number"),
    ("@@ a 1\n@@ a 2\n@@ b 1\n", "printed twice"),
    ("Error: measure  d0f  trig(TRIG) : bad syntax\n@@ a 1\n@@ b 1\n", "ngspice reports"),
])
def test_bad_ngspice_output_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_figures(log, ["a", "b"], "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    job = spice.Job("x", [], [], ["a"])
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(job, TT, CASES / "extracted" / "nand2.spice", tmp_path / "x")


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT"):
        TT.models()


# corners

def test_library_names_follow_the_kit():
    assert TT.library == "ti_typ_1p20V_25C"
    assert corners.Corner("ss", "ss", 1.08, 125).library == "ti_slow_1p08V_125C"
    assert corners.Corner("ff", "ff", 1.32, -40).library == "ti_fast_1p32V_m40C"


def test_corners_are_read_from_the_locked_limits(tmp_path):
    assert [corner.name for corner in corners.read()] == ["tt", "ss"]
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="process"):
        corners.read(path)
    path.write_text("[[corner]\n")
    with pytest.raises(corners.CornerError, match="TOML"):
        corners.read(path)
    path.write_text('kind = "cells"\n')
    with pytest.raises(corners.CornerError, match="no"):
        corners.read(path)


@pytest.mark.parametrize("second, message", [
    ('name = "../tt"\nprocess = "ss"\nvdd = 1.08\ntemp = 125', "'../tt' is not letters"),
    ('name = "tt"\nprocess = "ss"\nvdd = 1.08\ntemp = 125', "corners tt and tt have the same name"),
    ('name = "tt2"\nprocess = "tt"\nvdd = 1.2\ntemp = 25', "same name or Liberty file \\(ti_typ_1p20V_25C\\)"),
])
def test_corners_that_would_share_a_folder_or_a_liberty_file_are_refused(tmp_path, second, message):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n[[corner]]\n{second}\n')
    with pytest.raises(corners.CornerError, match=message):
        corners.read(path)


# energy, settling and leakage against worked figures

def figures_of(key, **values):
    return {f"{key}.{name}": value for name, value in values.items()}


def test_internal_energy_against_a_hand_calculation():
    # 8 fC enter at VDD and 6 fC leave at VSS while a 4 fF load rises to 1.2 V; 10 nA before, 20 nA after
    figures = figures_of("0.rise", qs=-8e-15, qg=6e-15)
    energy = combinational.internal_energy(figures, "0.rise", 1.2, 4e-15, 0.2, 2.2, 0.4, (10e-9, 20e-9))
    supply = 1.2 * (8e-15 + 6e-15) / 2  # 8.4 fJ
    leak = 1.2 * (10e-9 * 0.2 + 20e-9 * 1.8) * 1e-9  # 0.0456 fJ
    load = 0.5 * 4e-15 * 1.2 ** 2  # 2.88 fJ
    assert energy == pytest.approx(supply - leak - load, rel=1e-9)
    assert energy == pytest.approx(5.4744e-15, rel=1e-4)


NO_LEAKAGE = {"rise": (0.0, 0.0), "fall": (0.0, 0.0)}


def arc_point(final_rise, final_fall):
    arc = logic.Arc("A", "Y", "negative_unate", ((),))
    figures = {}
    for edge, final in (("fall", final_fall), ("rise", final_rise)):
        figures.update(figures_of(f"0.{edge}", d=20e-12, s=15e-12, qs=-1e-15, qg=1e-15, qi=-2e-15 if edge == "fall"
                                  else 2e-15, v=final))
    return arc, figures


def test_settled_output_just_inside_passes_and_just_outside_fails():
    limit = combinational.SETTLED_SHARE * 1.2
    arc, figures = arc_point(1.2 - limit * 0.99, limit * 0.99)
    combinational.arc_figures(figures, arc, 0, 1.2, [0], "run", NO_LEAKAGE)
    arc, figures = arc_point(1.2 - limit * 1.01, 0.0)
    with pytest.raises(combinational.MeasureError, match="not settled"):
        combinational.arc_figures(figures, arc, 0, 1.2, [0], "run", NO_LEAKAGE)
    arc, figures = arc_point(1.2, limit * 1.01)
    with pytest.raises(combinational.MeasureError, match="not settled"):
        combinational.arc_figures(figures, arc, 0, 1.2, [0], "run", NO_LEAKAGE)


def test_input_capacitance_sign_of_each_edge():
    arc, figures = arc_point(1.2, 0.0)
    tables = combinational.arc_figures(figures, arc, 0, 1.2, [0], "run", NO_LEAKAGE)
    # the source's current is negative while it pushes charge into a rising pin
    assert tables.capacitance["rise"] == pytest.approx(2e-15 / 1.2)
    assert tables.capacitance["fall"] == pytest.approx(2e-15 / 1.2)


def test_leakage_counts_the_supply_and_high_inputs():
    figures = {"0.VDD": -50e-12, "0.A": -1e-12, "1.VDD": -40e-12, "1.A": -2e-12}
    pins = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
    assert combinational.leakage_power(figures, 0, pins, {"A": 0}, 1.2) == pytest.approx(60e-12)
    assert combinational.leakage_power(figures, 1, pins, {"A": 1}, 1.2) == pytest.approx(50.4e-12)


# against ngspice

def test_inverter_input_capacitance_against_its_gate_area(tmp_path):
    # Cox from the kit's PSP oxide thicknesses (toxo 2.2404 nm NMOS, 1.9704 nm PMOS, epsroxo 3.9): over a
    # whole swing each device is off for part of it, so the charge lies between half and all of Cox W L
    netlist = CASES / "extracted" / "inv.spice"
    epsilon = 3.9 * 8.854e-12
    hand = epsilon / 2.2404e-9 * 0.60e-6 * 0.13e-6 + epsilon / 1.9704e-9 * 0.90e-6 * 0.13e-6
    assert hand == pytest.approx(3.25e-15, rel=0.01)
    pins = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
    arc = logic.arcs(logic.parse("!A"), "Y", ["A"])[0]
    job = combinational.arc_job("inv", pins, arc, {}, combinational.CAPACITANCE_SLEW, 1.2, [0])
    figures = spice.run(job, TT, netlist, tmp_path / job.name)
    tables = combinational.arc_figures(figures, arc, combinational.CAPACITANCE_SLEW, 1.2, [0], "run", NO_LEAKAGE)
    for edge in ("rise", "fall"):
        assert 0.5 * hand < tables.capacitance[edge] < 1.0 * hand


def test_internal_energy_hardly_moves_with_the_load(tmp_path):
    # the load's half CV2 leaves each edge, so 0.5 fF and 32 fF must differ by far less than half of dC V2
    pins = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
    arc = logic.arcs(logic.parse("!A"), "Y", ["A"])[0]
    loads = [0, len(LOADS_FF) - 1]
    job = combinational.arc_job("inv", pins, arc, {}, 1, 1.2, loads)
    figures = spice.run(job, TT, CASES / "extracted" / "inv.spice", tmp_path / job.name)
    tables = combinational.arc_figures(figures, arc, 1, 1.2, loads, "run", NO_LEAKAGE)
    half_cv2 = 0.5 * (LOADS_FF[-1] - LOADS_FF[0]) * 1e-15 * 1.2 ** 2
    assert half_cv2 == pytest.approx(22.68e-15)
    for edge in ("rise", "fall"):
        small, large = (tables.energy[edge][Point(1, index)] for index in loads)
        assert 0 < small < 5e-15 and 0 < large < 5e-15
        assert abs(large - small) < 0.1 * half_cv2


def test_two_input_cell_end_to_end(tmp_path, capsys):
    results = cells.characterise(["nand2"], TT, CASES / "cells", CASES / "extracted", tmp_path, cells.workers(),
                                 {"nand2": 2.8})
    result = results[0]
    # a line at the tenth run and one as the cell finishes, with its time and its runs: the operating points,
    # and five input slews of each of two arcs, whose side inputs have one state each
    [tenth, line] = capsys.readouterr().out.splitlines()
    assert tenth.startswith("  tt nand2  10 of 11 ngspice runs at ") and tenth.endswith(" s")
    assert line.startswith("  tt nand2  done at ") and line.endswith(" s in ngspice)")
    assert "(11 ngspice runs, " in line
    assert [record.arc.related for record in result.arcs] == ["A", "B"]
    for record in result.arcs:
        assert record.sides["rise"] == record.sides["fall"] == {"B" if record.arc.related == "A" else "A": 1}
        table = record.tables.delay["rise"]
        assert len(table) == len(SLEWS_NS) * len(LOADS_FF)
        # delay grows with the load at every slew
        for slew in range(len(SLEWS_NS)):
            row = [table[Point(slew, load)] for load in range(len(LOADS_FF))]
            assert row == sorted(row)
    assert len(result.leakage) == 4
    assert [state["Y"] for state, _ in result.leakage] == [1, 1, 1, 0]
    path = tmp_path / "nand2.lib"
    liberty.write(path, TT, results, "test")
    text = path.read_text()
    assert 'when : "A&B&!Y";' in text and "timing_sense : negative_unate;" in text
    assert math.isclose(float(text.split("area : ")[1].split(";")[0]), 2.8)


def test_lef_areas(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("MACRO ti_inv_1\n  SIZE 1.44 BY 2.94 ;\nEND ti_inv_1\n")
    assert liberty.lef_areas(path) == {"ti_inv_1": pytest.approx(4.2336)}
    path.write_text("VERSION 5.8 ;\n")
    with pytest.raises(liberty.LibertyWriteError, match="no MACRO"):
        liberty.lef_areas(path)
    with pytest.raises(liberty.LibertyWriteError, match="missing"):
        liberty.lef_areas(tmp_path / "none.lef")


# the command

def test_unknown_corner_is_refused(capsys):
    from tilesieve import cli
    assert cli.main(["char", "--corner", "nokit"]) == 2
    assert "no corner nokit" in capsys.readouterr().err


def test_library_needs_the_rebuilt_lef_and_the_extracted_netlists(tmp_path):
    from tilesieve.char import run
    with pytest.raises(liberty.LibertyWriteError, match="tilesieve layout"):
        run.library(["nand2"], workers=1, root=tmp_path)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "ti.lef").write_text("MACRO ti_inv_1\n  SIZE 1.44 BY 2.94 ;\nEND ti_inv_1\n")
    with pytest.raises(cells.CharError, match="no MACRO for nand2"):
        run.library(["nand2"], workers=1, root=tmp_path)
    (tmp_path / "build" / "lef" / "ti.lef").write_text("MACRO nand2\n  SIZE 1.44 BY 2.94 ;\nEND nand2\n")
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    with pytest.raises(cells.CharError, match="signoff extract"):
        run.library(["nand2"], workers=1, root=tmp_path, limits=ROOT / "signoff" / "ti.limits.toml")


# cases of the fifth design review (doc/design_review.rst, C1 to C7)

SLOW_PINS = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
SS = corners.Corner("ss", "ss", 1.08, 125)


def slow_energy(tmp_path, cell, settle_extra, monkeypatch, currents):
    monkeypatch.setattr(combinational, "SETTLE_NS", combinational.SETTLE_NS + settle_extra)
    arc = logic.arcs(logic.parse("!A"), "Y", ["A"])[0]
    load = len(LOADS_FF) - 1
    job = combinational.arc_job(cell, SLOW_PINS, arc, {}, 2, SS.vdd, [load])
    figures = spice.run(job, SS, CASES / "extracted" / f"{cell}.spice", tmp_path / f"{job.name}_{settle_extra}")
    tables = combinational.arc_figures(figures, arc, 2, SS.vdd, [load], "run", currents)
    return {edge: tables.energy[edge][Point(2, load)] for edge in ("rise", "fall")}


def test_slow_output_energy_does_not_hang_on_the_window(tmp_path, monkeypatch):
    # C1: a 15 kohm output settles within 0.1% of its rail, and a window 5 ns longer changes its energy by little
    leakage, states = combinational.leakage_job("inv_slow", SLOW_PINS, ["A"], SS.vdd)
    figures = spice.run(leakage, SS, CASES / "extracted" / "inv_slow.spice", tmp_path / "leakage")
    low, high = (combinational.supply_current(figures, number, SLOW_PINS) for number in range(2))
    currents = {"rise": (low, high), "fall": (high, low)}
    short = slow_energy(tmp_path, "inv_slow", 0.0, monkeypatch, currents)
    long = slow_energy(tmp_path, "inv_slow", 5.0, monkeypatch, currents)
    for edge in ("rise", "fall"):
        assert short[edge] > 0
        assert short[edge] == pytest.approx(long[edge], rel=0.03)


def test_output_too_slow_for_its_window_fails(tmp_path, monkeypatch):
    # C1: at 22 kohm the output is still 0.1% off its rail when the window ends
    with pytest.raises(combinational.MeasureError, match="not settled"):
        slow_energy(tmp_path, "inv_slower", 0.0, monkeypatch, NO_LEAKAGE)


def test_function_that_the_netlist_does_not_do_fails(tmp_path):
    # C3: the operating point of every state must agree with the stated function
    with pytest.raises(cells.CharError, match="netlist drives it"):
        cells.characterise(["nor_as_nand"], TT, CASES / "cells", CASES / "extracted", tmp_path, cells.workers(),
                           {"nor_as_nand": 2.8})


def copy_cell(tmp_path, cell, edit):
    shutil.copytree(CASES / "cells" / cell, tmp_path / "cells" / cell)
    sheet = tmp_path / "cells" / cell / f"{cell}.toml"
    sheet.write_text(edit(sheet.read_text()))
    return tmp_path / "cells"


def test_function_of_an_input_or_a_wrong_tie_fails(tmp_path):
    # C3
    folder = copy_cell(tmp_path, "nand2", lambda text: text.replace('Y = "!(A&B)"', 'Y = "!(A&B)"\nA = "1"'))
    with pytest.raises(cells.CharError, match="A, which is not an output"):
        cells.plan("nand2", folder, CASES / "extracted")
    tie = tmp_path / "tie"
    shutil.copytree(ROOT / "cells" / "ti_tiehi", tie / "ti_tiehi")
    sheet = tie / "ti_tiehi" / "ti_tiehi.toml"
    sheet.write_text(sheet.read_text().replace('HI = "1"', 'HI = "0"'))
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "ti_tiehi.spice").write_text(
        ".subckt ti_tiehi HI VDD VSS\nX1 HI g VDD VDD sg13_lv_pmos w=0.45u l=0.13u\n.ends ti_tiehi\n")
    with pytest.raises(cells.CharError, match="constant function 1"):
        cells.plan("ti_tiehi", tie, tmp_path / "x")


def test_input_that_switches_two_outputs_is_refused():
    # C4: its edge's energy would stand once on each output
    with pytest.raises(cells.CharError, match="more than one output"):
        cells.plan("dual", CASES / "cells", CASES / "extracted")


def test_output_without_a_function_fails_before_any_run(tmp_path):
    # C5
    folder = copy_cell(tmp_path, "dual", lambda text: text.replace('Z = "A"\n', ""))
    with pytest.raises(cells.CharError, match="no function for output Z"):
        cells.plan("dual", folder, CASES / "extracted")


def test_cell_named_twice_fails_before_any_run(tmp_path):
    # C6
    from tilesieve.char import run
    with pytest.raises(cells.CharError, match="more than once: nand2"):
        run.library(["nand2", "nand2"], workers=1, root=tmp_path)


def test_part_of_the_library_leaves_the_library_files_alone(tmp_path, monkeypatch):
    # C7: a cell or corner named on the command line goes to build/char/partial
    from tilesieve import cli
    from tilesieve.char import run
    calls = []
    monkeypatch.setattr(run, "library", lambda cells_, **keywords: calls.append((cells_, keywords)) or [])
    assert cli.main(["char", "ti_inv_1", "--corner", "ss"]) == 0
    assert calls[0][1]["out"] == ROOT / "build" / "char" / "partial"
    assert cli.main(["char", "--corner", "tt"]) == 0
    assert calls[1][1]["out"] == ROOT / "build" / "char" / "partial"


def test_a_cell_is_reported_done_with_its_last_run(capsys):
    progress = cells.Progress(TT, ["inv", "nand2"])
    hook = progress.hook(["nand2", "inv", "nand2"])
    progress.expect(["nand2", "inv", "nand2"])
    hook(0, 2.0)
    assert capsys.readouterr().out == ""
    hook(1, 1.0)
    assert capsys.readouterr().out.split("done at")[0] == "  tt inv    "
    hook(2, 0.5)
    line = capsys.readouterr().out
    assert line.startswith("  tt nand2  done at") and line.endswith("(2 ngspice runs, 2.5 s in ngspice)\n")


def test_a_line_is_printed_every_tenth_run_of_a_cell_with_the_runs_planned(capsys):
    progress = cells.Progress(TT, ["inv", "nand2"])
    progress.plan("nand2", 21)
    progress.plan("inv", 9)
    progress.plan("nand2", 2)
    owners = ["nand2"] * 23 + ["inv"] * 9
    hook = progress.hook(owners)
    progress.expect(owners)
    for index in range(9):
        hook(index, 0.1)
    assert capsys.readouterr().out == ""
    hook(9, 0.1)
    assert capsys.readouterr().out.split(" ngspice runs at ")[0] == "  tt nand2  10 of 23"
    for index in range(23, 32):
        hook(index, 0.1)
    assert capsys.readouterr().out.split("done at")[0] == "  tt inv    "
    for index in range(10, 20):
        hook(index, 0.1)
    assert capsys.readouterr().out.split(" ngspice runs at ")[0] == "  tt nand2  20 of 23"
    for index in range(20, 23):
        hook(index, 0.1)
    line = capsys.readouterr().out
    assert line.startswith("  tt nand2  done at") and "(23 ngspice runs, " in line


def test_the_runs_planned_are_those_of_each_batch():
    nand2 = cells.plan("nand2", CASES / "cells", CASES / "extracted")
    assert cells.planned_runs(nand2, []) == 1 + 2 * len(SLEWS_NS)
    sequential_cases = CASES.parent / "sequential"
    flip_flop = cells.plan("ti_case_dfq", sequential_cases / "cells", sequential_cases / "extracted")
    jobs = sequential.jobs(flip_flop, TT)
    # the run through its events, then clock-to-Q, setup and hold, pulse width and leakage
    assert cells.planned_runs(flip_flop, jobs) == 1 + len(jobs) == 1 + 5 + 2 * 2 * 9 + 2 * 3 + 1
