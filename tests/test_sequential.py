import dataclasses
import subprocess
from pathlib import Path

import pytest

from tilesieve.char import cells, combinational, corners, liberty, libread, sequential, spice
from tilesieve.char.cells import CharError
from tilesieve.char.sequential import MAX_STEPS, PUSHOUT, WINDOW_NS, SequentialError

CASES = Path(__file__).resolve().parent / "cases" / "sequential"
LATCH, FLIP_FLOP = "ti_case_dlhq", "ti_case_dfq"
AREAS = {LATCH: 10.0, FLIP_FLOP: 15.0}
# two clock slews and one load keep the run to a few seconds; the middle slew, 0.11 ns, is the data slew
SLEWS_NS = (0.035, 0.11)
LOADS_FF = (4.0,)
POINT = (1, 1)


def tt():
    return next(corner for corner in corners.read() if corner.name == "tt")


def plan(cell, cells_dir=CASES / "cells"):
    return cells.plan(cell, cells_dir, CASES / "extracted")


@pytest.fixture(scope="module")
def small_grid():
    patch = pytest.MonkeyPatch()
    for module in (combinational, liberty, cells):
        patch.setattr(module, "SLEWS_NS", SLEWS_NS)
        patch.setattr(module, "LOADS_FF", LOADS_FF)
    patch.setattr(sequential, "CONSTRAINT_SLEWS", (1,))
    yield
    patch.undo()


@pytest.fixture(scope="module")
def characterised(small_grid, tmp_path_factory):
    base = tmp_path_factory.mktemp("char")
    results = cells.characterise([LATCH, FLIP_FLOP], tt(), CASES / "cells", CASES / "extracted", base,
                                 cells.workers(), AREAS)
    path = base / "ti_case_typ.lib"
    liberty.write(path, tt(), results, "tests/cases/sequential")
    return {result.cell: result for result in results}, path


# end to end at tt

def test_liberty_of_the_latch_and_flip_flop_reads_in_opensta_and_yosys_without_a_warning(characterised, tmp_path):
    _, path = characterised
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert sta.returncode == 0 and sta.stdout + sta.stderr == ""

    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0 and "warning" not in (yosys.stdout + yosys.stderr).lower()


def test_liberty_groups_and_units(characterised):
    results, path = characterised
    library = libread.read(path)
    found = libread.cells(library)

    flip_flop = found[FLIP_FLOP]
    assert flip_flop.one("ff").attrs == {"clocked_on": "CLK", "next_state": "D"}
    clock = flip_flop.one("pin", "CLK")
    assert clock.attrs["clock"] == "true"
    assert clock.number("capacitance") == pytest.approx(
        sum(results[FLIP_FLOP].capacitance["CLK"].values()) / 2 * 1e12, rel=1e-5)
    width = clock.one("timing")
    assert width.attrs["timing_type"] == "min_pulse_width"
    assert libread.table(width.one("fall_constraint"), library).values[0][0] == pytest.approx(
        results[FLIP_FLOP].pulses["low"][1].value * 1e9, rel=1e-5)
    setup = next(timing for timing in flip_flop.one("pin", "D").find("timing")
                 if timing.attrs["timing_type"] == "setup_rising")
    assert libread.table(setup.one("rise_constraint"), library).at(0.11, 0.11) == pytest.approx(
        results[FLIP_FLOP].constraints[("setup", "rise")][POINT].value * 1e9, rel=1e-5)
    launch = flip_flop.one("pin", "Q").one("timing")
    assert (launch.attrs["timing_type"], launch.attrs["timing_sense"]) == ("rising_edge", "non_unate")
    assert libread.table(launch.one("cell_rise"), library).at(0.11, 0.004) == pytest.approx(
        results[FLIP_FLOP].clock_q["Q"].delay["rise"][combinational.Point(1, 0)] * 1e9, rel=1e-5)
    assert len(flip_flop.find("leakage_power")) == 8

    latch = found[LATCH]
    assert latch.one("latch").attrs == {"enable": "GATE", "data_in": "D"}
    kinds = {timing.attrs["timing_type"] for timing in latch.one("pin", "D").find("timing")}
    assert kinds == {"setup_falling", "hold_falling"}
    arcs = {(timing.attrs["related_pin"], timing.attrs["timing_type"], timing.attrs["timing_sense"])
            for timing in latch.one("pin", "Q").find("timing")}
    assert arcs == {("GATE", "rising_edge", "non_unate"), ("D", "combinational", "positive_unate")}
    # a latch holds no value that differs from its data while it is open
    whens = {group.attrs["when"] for group in latch.find("leakage_power")}
    assert len(whens) == 6 and "!D&GATE&Q" not in whens and "D&GATE&!Q" not in whens


def test_setup_and_hold_lie_inside_the_window_and_meet_the_pushout(characterised):
    results, _ = characterised
    low, high = sequential.constraint_window(*POINT)
    assert low < WINDOW_NS[0] and WINDOW_NS[1] < high
    resolution = (high - low) / 2 ** MAX_STEPS * 1e-9
    for cell in (LATCH, FLIP_FLOP):
        for (check, edge), table in results[cell].constraints.items():
            found = table[POINT]
            where = f"{cell} {check} {edge}"
            assert low * 1e-9 < found.low < found.value < high * 1e-9, where
            assert found.value - found.low == pytest.approx(resolution, rel=1e-3), where
            assert found.steps == MAX_STEPS, where
            if cell == LATCH and check == "hold":
                assert found.delay is None and found.reference is None
            else:
                assert 0 < found.reference < found.delay <= PUSHOUT * found.reference * (1 + 1e-5), where


def test_clock_to_q_pulse_width_capacitance_and_leakage_are_physical(characterised):
    results, _ = characterised
    for cell, clock in ((LATCH, "GATE"), (FLIP_FLOP, "CLK")):
        result = results[cell]
        for edge in ("rise", "fall"):
            delays = result.clock_q["Q"].delay[edge]
            # a slower clock edge starts the output later
            assert 20e-12 < delays[combinational.Point(0, 0)] < delays[combinational.Point(1, 0)] < 500e-12
            assert all(energy > 0 for energy in result.clock_energy[edge].values())
            assert 1e-15 < result.capacitance[clock][edge] < 10e-15
            assert 0.5e-15 < result.capacitance["D"][edge] < result.capacitance[clock][edge]
        for pulses in result.pulses.values():
            assert 0 < pulses[1].value < 0.5e-9
        assert all(1e-12 < power < 1e-9 for _, power in result.leakage)
    assert set(results[FLIP_FLOP].pulses) == {"high", "low"} and set(results[LATCH].pulses) == {"high"}


# searches at and past their bounds

def test_a_window_that_does_not_bracket_the_boundary_fails_and_the_tightest_one_that_does_passes(
        characterised, tmp_path):
    results, _ = characterised
    found = results[FLIP_FLOP].constraints[("setup", "rise")][POINT]
    failing, passing = found.low * 1e9, found.value * 1e9
    flip_flop, corner = plan(FLIP_FLOP), tt()
    windows = {"below": (failing - 0.3, failing), "above": (passing, passing + 0.3), "tight": (failing, passing)}
    jobs = {name: sequential.constraint_job(flip_flop, corner, "setup", "rise", *POINT, window_ns=window, steps=1)
            for name, window in windows.items()}
    runs = spice.run_all([(job, corner, flip_flop.netlist.path, tmp_path / name) for name, job in jobs.items()],
                         cells.workers())
    figures = dict(zip(jobs, runs))

    for name, verdict in (("below", "both ends fail"), ("above", "both ends pass")):
        with pytest.raises(SequentialError, match=rf"setup of D rise at data slew 0.11 ns and clock slew 0.11 ns: "
                                                  rf"the window .* does not bracket the boundary; {verdict}"):
            sequential.read_search(figures[name], "setup of D rise at data slew 0.11 ns and clock slew 0.11 ns")
    tight = sequential.read_search(figures["tight"], "tight")
    assert tight.steps == 1 and found.low <= tight.low < tight.value <= found.value


def test_one_step_past_the_bound_is_refused(small_grid):
    flip_flop, corner = plan(FLIP_FLOP), tt()
    job = sequential.constraint_job(flip_flop, corner, "hold", "fall", *POINT, steps=MAX_STEPS)
    assert f"while step < {MAX_STEPS}" in job.control
    for build in (lambda steps: sequential.constraint_job(flip_flop, corner, "hold", "fall", *POINT, steps=steps),
                  lambda steps: sequential.pulse_job(flip_flop, corner, "low", 1, steps=steps)):
        with pytest.raises(SequentialError, match=rf"a search takes 1 to {MAX_STEPS} steps, not {MAX_STEPS + 1}"):
            build(MAX_STEPS + 1)
        with pytest.raises(SequentialError, match="not 0"):
            build(0)

    printed = {"high_end": 1, "low_end": 0, "low": 1e-10, "high": 1.01e-10, "steps": MAX_STEPS + 1,
               "limit": MAX_STEPS + 1, "window_low": -5e-10, "window_high": 1e-9}
    with pytest.raises(SequentialError, match=rf"took {MAX_STEPS + 1} of {MAX_STEPS + 1} steps"):
        sequential.read_search(printed, "here")


def test_a_window_past_the_relaxed_data_edge_is_refused(small_grid):
    relaxed = sequential.RELAXED_NS + SLEWS_NS[1] * combinational.RAMP_PER_SLEW
    with pytest.raises(SequentialError, match=f"must lie within the relaxed data edge, {relaxed:g} ns"):
        sequential.constraint_job(plan(FLIP_FLOP), tt(), "setup", "rise", *POINT, window_ns=(-0.5, relaxed + 0.005))
    sequential.constraint_job(plan(FLIP_FLOP), tt(), "setup", "rise", *POINT, window_ns=(-0.5, relaxed))


# garbled and missing inputs

@pytest.mark.parametrize("folder, message", [
    ("kind", r"ti_case_dlhq: \[state\] kind 'register' is not one of flip_flop, latch"),
    ("clock", r"ti_case_dlhq: \[state\] clock 'Q' is not an input pin"),
])
def test_a_garbled_state_table_fails(folder, message):
    with pytest.raises(CharError, match=message):
        plan(LATCH, CASES / "garbled" / folder)


@pytest.mark.parametrize("change, message", [
    (lambda state: state.pop("data"), r"\[state\] data None is not an input pin"),
    (lambda state: state.update(data="CLK"), "names CLK as both the clock and the data pin"),
    (lambda state: state.update(reset="RN"), r"\[state\] has reset"),
    (lambda state: state.update(kind=None), r"kind None is not one of"),
])
def test_check_state_refuses(change, message):
    sheet = plan(FLIP_FLOP).sheet
    state = {"kind": "flip_flop", "clock": "CLK", "data": "D"}
    change(state)
    with pytest.raises(SequentialError, match=message):
        sequential.check_state(state, sheet)


def test_outputs_must_follow_the_stored_value():
    sheet = plan(FLIP_FLOP).sheet
    state = {"kind": "flip_flop", "clock": "CLK", "data": "D"}
    with pytest.raises(SequentialError, match="function of Q is 'D'; an output of a latch or flip-flop must be"):
        sequential.check_state(state, dataclasses.replace(sheet, function={"Q": "D"}))
    with pytest.raises(SequentialError, match="output Q has no function"):
        sequential.check_state(state, dataclasses.replace(sheet, function={}))


def test_captures_are_judged_on_the_output_that_follows_iq_in_either_pin_order():
    sheet = plan(FLIP_FLOP).sheet
    state = {"kind": "flip_flop", "clock": "CLK", "data": "D"}
    for pins in ({"D": "input", "CLK": "input", "QN": "output", "Q": "output", "VDD": "power", "VSS": "ground"},
                 {"D": "input", "CLK": "input", "Q": "output", "QN": "output", "VDD": "power", "VSS": "ground"}):
        both = dataclasses.replace(sheet, pins=pins, function={"Q": "IQ", "QN": "!IQ"})
        checked = sequential.check_state(state, both)
        assert checked["outputs"] == {pin: pin == "Q" for pin in pins if pins[pin] == "output"}
        assert sequential.watched(checked) == "Q"
    alone = dataclasses.replace(sheet, pins={**sheet.pins, "Q": "output"}, function={"Q": "IQN"})
    assert sequential.watched(sequential.check_state(state, alone)) == "Q"


def test_a_run_without_figures_fails(small_grid):
    flip_flop = plan(FLIP_FLOP)
    result = cells.CellResult(FLIP_FLOP, None, 15.0, flip_flop.sheet.pins, flip_flop.sheet.function)
    with pytest.raises(SequentialError, match="run leakage gave no figures"):
        sequential.assemble(flip_flop, tt(), {}, result)


def test_the_case_datasheets_give_a_latch_and_a_flip_flop():
    assert plan(LATCH).state == {"kind": "latch", "clock": "GATE", "data": "D", "outputs": {"Q": True}}
    assert plan(FLIP_FLOP).state == {"kind": "flip_flop", "clock": "CLK", "data": "D", "outputs": {"Q": True}}
    assert plan(FLIP_FLOP).netlist.transistors == 24 and plan(LATCH).netlist.transistors == 14


# cases of the sixth design review (doc/design_review.rst, D1 to D4)

def test_the_data_pin_carries_its_own_energy_while_the_clock_is_low(characterised):
    # D1: data edges that store nothing draw energy, which the data pin's internal_power holds
    results, path = characterised
    text = path.read_text()
    for cell, clock in ((LATCH, "GATE"), (FLIP_FLOP, "CLK")):
        energy = results[cell].data_energy
        for edge in ("rise", "fall"):
            assert all(0 < value < 50e-15 for value in energy[edge].values())
        cell_text = text.split(f"cell ({cell})")[1].split("\n  cell (")[0]
        data_pin = cell_text.split("pin (D)")[1].split("\n    pin (")[0]
        assert f'when : "!{clock}";' in data_pin and "rise_power" in data_pin and "fall_power" in data_pin


def test_a_latch_with_two_outputs_is_refused():
    # D2: each output's data arc would carry the whole energy of the data edge
    sheet = plan(LATCH).sheet
    pins = {"D": "input", "GATE": "input", "Q": "output", "QN": "output", "VDD": "power", "VSS": "ground"}
    both = dataclasses.replace(sheet, pins=pins, function={"Q": "IQ", "QN": "IQN"})
    with pytest.raises(SequentialError, match="more than one output"):
        sequential.check_state({"kind": "latch", "clock": "GATE", "data": "D"}, both)


def test_clock_to_q_runs_limit_their_step_to_the_ramp():
    # D3: steps of 10 ps put the output slew 2 ps off at the fastest clock
    job = sequential.clock_q_job(plan(FLIP_FLOP), tt(), 0)
    trans = [line for line in job.control if line.startswith("tran ")]
    ramp_ps = combinational.SLEWS_NS[0] * combinational.RAMP_PER_SLEW * 1000
    assert trans and all(float(line.split()[-1].rstrip("p")) <= ramp_ps / 10 + 1e-9 for line in trans)


def test_pulse_width_holds_clock_to_q_within_the_pushout(tmp_path, monkeypatch):
    # D4: the narrowest pulse that merely stores leaves Q near metastable, so the width must also keep both
    # stores within PUSHOUT of the widest pulse's delay, which makes it wider
    latch = plan(LATCH)

    def width(pushout, name):
        monkeypatch.setattr(sequential, "PUSHOUT", pushout)
        job = sequential.pulse_job(latch, tt(), "high", 0)
        return sequential.read_search(spice.run(job, tt(), latch.netlist.path, tmp_path / name), name).value

    stored_only = width(1e6, "stored")
    held = width(PUSHOUT, "held")
    assert held > stored_only + 5e-12
