import dataclasses
import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tilesieve.char import cells, combinational, corners, liberty, libread, sequential, spice
from tilesieve.char.cells import CharError
from tilesieve.char.sequential import MAX_STEPS, PUSHOUT, WINDOW_NS, SequentialError

CASES = Path(__file__).resolve().parent / "cases" / "sequential"
LATCH, FLIP_FLOP = "ti_case_dlhq", "ti_case_dfq"
# a flip-flop whose data input passes four inverters before the master latch
DELAYED = "ti_case_dfqd"
AREAS = {LATCH: 10.0, FLIP_FLOP: 15.0}
# two clock slews and one load keep the run to a few seconds; the middle slew, 0.11 ns, is the data slew
SLEWS_NS = (0.035, 0.11)
LOADS_FF = (4.0,)
POINT = (1, 1)
FULL_SLEWS_NS = combinational.SLEWS_NS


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


# made once for every worker of a parallel run (made_once in conftest.py); its tests run on one worker, all
# but the longest, which reads it on another
CHARACTERISED = pytest.mark.xdist_group("sequential_characterised")


@pytest.fixture(scope="module")
def characterised(small_grid, made_once):
    def build(base):
        results = cells.characterise([LATCH, FLIP_FLOP], tt(), CASES / "cells", CASES / "extracted", base,
                                     cells.workers(), AREAS)
        path = base / "ti_case_typ.lib"
        liberty.write(path, tt(), results, "tests/cases/sequential")
        return {result.cell: result for result in results}, path

    return made_once("sequential_characterised", build)


# end to end at tt

@CHARACTERISED
def test_opensta_reads_the_ff_and_latch_groups_without_a_warning(characterised, tmp_path):
    _, path = characterised
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH, so the Liberty of the latch and flip-flop cannot be read"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"foreach cell {{{LATCH} {FLIP_FLOP}}} {{ report_lib_cell ti_typ_1p20V_25C/$cell }}\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    lines = (run.stdout + run.stderr).splitlines()
    warnings = [line for line in lines if "warning" in line.lower() or "error" in line.lower()]
    assert run.returncode == 0 and not warnings, "\n".join(lines)
    # OpenSTA names the arcs of its register and latch models only when it took in the ff and latch groups
    reports = {part.split()[0]: part for part in "\n".join(lines).split("Cell ")[1:]}
    assert set(reports) == {LATCH, FLIP_FLOP}, "\n".join(lines)
    for cell, roles in ((FLIP_FLOP, ("CLK -> Q\n  Reg Clk to Q", "CLK -> D\n  setup", "CLK -> D\n  hold")),
                        (LATCH, ("GATE -> Q\n  Latch En to Q", "D -> Q\n  Latch D to Q", "GATE -> D\n  setup\n  v -> ^",
                                 "GATE -> D\n  hold\n  v -> ^"))):
        for role in roles:
            assert role in reports[cell], f"{cell}: no {role!r} in\n{reports[cell]}"


@CHARACTERISED
def test_yosys_reads_the_liberty_without_a_warning(characterised):
    _, path = characterised
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH, so the Liberty of the latch and flip-flop cannot be read"
    run = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert run.returncode == 0 and "warning" not in (run.stdout + run.stderr).lower()


@CHARACTERISED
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


@CHARACTERISED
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


@CHARACTERISED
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


# a trial of a delay search passes on both readings of the output's crossing

@pytest.mark.parametrize("delay, passed", [(109.999e-12, 1), (110.001e-12, 0)])
def test_a_trial_whose_measured_delay_is_just_past_the_pushout_fails(tmp_path, delay, passed):
    control = ["let reference = 100e-12", "let delay = -1", "set passed = 1", f'set delaytext = "{delay:.6g}"',
               *sequential._close_trial(True), 'echo "@@ ok $&ok"', 'echo "@@ delay $&delay"']
    (tmp_path / "deck.sp").write_text("\n".join(["* close of one trial", "r1 a 0 1", ".control", *control, "quit",
                                                 ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-n", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = spice.read_figures(run.stdout, ["ok", "delay"], "close of one trial")
    assert figures == {"ok": passed, "delay": pytest.approx(delay if passed else -1)}


# a latch's two histories

def clock_levels(job, clock):
    """The levels of the clock's breakpoints in a job's deck."""
    line = next(line for line in job.circuit if line.startswith(f"v{clock} {clock} 0 pwl("))
    return line[line.index("(") + 1:line.rindex(")")].split()[1::2]


def test_a_latch_searches_every_constraint_point_after_both_histories_and_a_flip_flop_once(full_grid):
    latch = {job.name for job in sequential.jobs(plan(LATCH), tt())}
    flip_flop = {job.name for job in sequential.jobs(plan(FLIP_FLOP), tt())}
    for check in sequential.CHECKS:
        for edge in sequential.EDGES:
            for point in sequential.constraint_points():
                names = {sequential.constraint_name(check, edge, *point, history)
                         for history in sequential.HISTORIES}
                assert len(names) == 2 and names <= latch and not names & flip_flop
                assert sequential.constraint_name(check, edge, *point) in flip_flop - latch


def test_the_reopened_latch_closes_on_the_old_value_and_opens_again_before_the_data_edge(small_grid):
    latch, corner = plan(LATCH), tt()
    for check in sequential.CHECKS:
        once, reopened = (sequential.constraint_job(latch, corner, check, "fall", *POINT, history=history)
                          for history in sequential.HISTORIES)
        assert clock_levels(once, "GATE") == ["0", "0", "{vdd}", "{vdd}", "0"]
        assert clock_levels(reopened, "GATE") == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]
        # D holds the old value, 1, from the start until its edge
        data = next(line for line in reopened.circuit if line.startswith("vD D 0 pwl("))
        assert data.startswith("vD D 0 pwl(0 {vdd} {tdata-rd/2} {vdd} {tdata+rd/2} 0"), data


@pytest.mark.parametrize("cell, history, message", [
    (LATCH, None, "ti_case_dlhq: a latch's search takes a history of once, reopened, not None"),
    (LATCH, "twice", "ti_case_dlhq: a latch's search takes a history of once, reopened, not twice"),
    (FLIP_FLOP, "once", "ti_case_dfq: a flip-flop's search takes no history, but was given once"),
])
def test_a_history_that_does_not_fit_the_cell_is_refused(small_grid, cell, history, message):
    with pytest.raises(SequentialError, match=message):
        sequential.constraint_job(plan(cell), tt(), "setup", "rise", *POINT, history=history)


@pytest.mark.parametrize("values", [(-80e-12, -70e-12), (120e-12, 100e-12)])
def test_the_worse_of_two_histories_is_the_greater_value_in_either_order(values):
    results = [sequential.SearchResult(value, value - 1e-12, 10) for value in values]
    greater = max(results, key=lambda result: result.value)
    assert sequential.worse(results) is greater and sequential.worse(results[::-1]) is greater


@CHARACTERISED
def test_the_latch_writes_the_worse_of_its_own_searches_after_each_history(characterised, tmp_path):
    results, _ = characterised
    latch, corner = plan(LATCH), tt()
    entries, keys = [], []
    for check in sequential.CHECKS:
        for history in sequential.HISTORIES:
            job = sequential.constraint_job(latch, corner, check, "fall", *POINT, history=history)
            entries.append((job, corner, latch.netlist.path, tmp_path / job.name))
            keys.append((check, history))
    found = {key: sequential.read_search(figures, str(key))
             for key, figures in zip(keys, spice.run_all(entries, cells.workers()))}
    for check in sequential.CHECKS:
        written = results[LATCH].constraints[(check, "fall")][POINT].value
        assert written == max(found[(check, history)].value for history in sequential.HISTORIES), check


# searches at and past their bounds

@CHARACTERISED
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


def printed(**changes):
    """The figures of a search over the whole window that brackets its boundary after MAX_STEPS steps."""
    figures = {"window_low": -5e-10, "window_high": 1e-9, "start_low": -5e-10, "start_high": 1e-9, "high_end": 1,
               "low_end": 0, "missed": 0, "checked": -1, "low": 1e-10, "high": 1.0015e-10, "low_known": 1,
               "high_known": 1, "steps": MAX_STEPS, "limit": MAX_STEPS, "resolution": 1e-12}
    figures.update(changes)
    return figures


def test_one_step_past_the_bound_is_refused(small_grid):
    flip_flop, corner = plan(FLIP_FLOP), tt()
    job = sequential.constraint_job(flip_flop, corner, "hold", "fall", *POINT, steps=MAX_STEPS)
    assert f"while (step < {MAX_STEPS}) & (done = 0)" in job.control
    for build in (lambda steps: sequential.constraint_job(flip_flop, corner, "hold", "fall", *POINT, steps=steps),
                  lambda steps: sequential.constraint_job(flip_flop, corner, "hold", "fall", *POINT, steps=steps,
                                                          start=(-0.1, 0.02)),
                  lambda steps: sequential.pulse_job(flip_flop, corner, "low", 1, steps=steps)):
        with pytest.raises(SequentialError, match=rf"a search takes 1 to {MAX_STEPS} steps, not {MAX_STEPS + 1}"):
            build(MAX_STEPS + 1)
        with pytest.raises(SequentialError, match="not 0"):
            build(0)

    sequential.read_search(printed(), "here")
    with pytest.raises(SequentialError, match=rf"took {MAX_STEPS + 1} of {MAX_STEPS + 1} steps"):
        sequential.read_search(printed(steps=MAX_STEPS + 1, limit=MAX_STEPS + 1), "here")
    with pytest.raises(SequentialError, match=rf"took {MAX_STEPS + 1} of {MAX_STEPS} steps"):
        sequential.read_search(printed(steps=MAX_STEPS + 1), "here")


def test_a_window_past_the_relaxed_data_edge_is_refused(small_grid):
    relaxed = sequential.RELAXED_NS + SLEWS_NS[1] * combinational.RAMP_PER_SLEW
    with pytest.raises(SequentialError, match=f"must lie within the relaxed data edge, {relaxed:g} ns"):
        sequential.constraint_job(plan(FLIP_FLOP), tt(), "setup", "rise", *POINT, window_ns=(-0.5, relaxed + 0.005))
    sequential.constraint_job(plan(FLIP_FLOP), tt(), "setup", "rise", *POINT, window_ns=(-0.5, relaxed))


# searches started from neighbouring table points (doc/design_review.rst D5 and D6)

@pytest.fixture
def full_grid(monkeypatch):
    monkeypatch.setattr(combinational, "SLEWS_NS", FULL_SLEWS_NS)
    monkeypatch.setattr(sequential, "CONSTRAINT_SLEWS", (0, 2, 4))


def test_the_centre_comes_first_and_every_point_follows_the_points_it_starts_from(full_grid):
    order = sequential.constraint_points()
    assert order[0] == (2, 2) and sorted(order) == [(d, c) for d in (0, 2, 4) for c in (0, 2, 4)]
    for position, point in enumerate(order):
        assert all(order.index(source) < position for source in sequential.constraint_sources(*point)), point
    assert sequential.constraint_sources(2, 2) == []
    assert sequential.constraint_sources(2, 0) == [(2, 2)] and sequential.constraint_sources(4, 2) == [(2, 2)]
    assert sequential.constraint_sources(0, 4) == [(2, 4), (0, 2), (2, 2)]


def test_a_start_is_the_neighbour_shifted_as_the_centre_row_shifts(full_grid):
    ps = 1e-12

    def found(*values_ps):
        return [sequential.SearchResult(value * ps, value * ps - ps, 5) for value in values_ps]

    # (0, 0) from (2, 0) at 130 ps, shifted by (0, 2) at 59 ps less (2, 2) at 97 ps: 92 ps, and the data
    # slew steps from 0.11 to 0.01 ns, so the ramp by 1/6 ns and the margin by a quarter of it and 10 ps
    prediction, margin = sequential.constraint_start(0, 0, found(130, 59, 97))
    assert prediction == pytest.approx(0.092) and margin == pytest.approx(0.25 / 6 + 0.01)
    # on the centre's column the neighbour alone: clock slew 0.11 to 1.2 ns
    prediction, margin = sequential.constraint_start(2, 4, found(97))
    assert prediction == pytest.approx(0.097) and margin == pytest.approx(0.25 * 1.09 / 0.6 + 0.01)
    with pytest.raises(SequentialError, match="starts from 3 points, not 1"):
        sequential.constraint_start(0, 0, found(130))


def test_a_prediction_outside_the_window_leaves_the_search_to_the_whole_window(small_grid):
    flip_flop, corner = plan(FLIP_FLOP), tt()
    low, high = sequential.constraint_window(*POINT)
    whole = sequential.constraint_job(flip_flop, corner, "setup", "rise", *POINT).control
    for prediction in (low, high, high + 0.1):
        assert sequential.constraint_job(flip_flop, corner, "setup", "rise", *POINT,
                                         start=(prediction, 0.02)).control == whole
    assert sequential.constraint_job(flip_flop, corner, "setup", "rise", *POINT, start=(0.1, 0.02)).control != whole
    with pytest.raises(SequentialError, match="the margin of a start bracket must be positive, not 0 ns"):
        sequential.constraint_job(flip_flop, corner, "setup", "rise", *POINT, start=(0.1, 0.0))


def test_the_last_bracket_stops_at_the_resolution_and_not_before():
    assert sequential.resolution(0.0167, 0.183) == 0.001 and sequential.resolution(2.0, 0.0167) == 0.002
    width = 1e-12
    sequential.read_search(printed(steps=6, low=1e-10, high=1e-10 + width), "here")
    with pytest.raises(SequentialError, match=r"here: the search stopped after 6 of 10 steps on a bracket of "
                                              r"1.01e-12 s, wider than 1e-12 s"):
        sequential.read_search(printed(steps=6, low=1e-10, high=1e-10 + 1.01 * width), "here")
    # after every step, a wider bracket is the search's last
    sequential.read_search(printed(low=1e-10, high=1e-10 + 2 * width), "here")


def test_a_start_bracket_that_did_not_hold_must_have_been_widened_to_a_window_end_that_brackets():
    start = {"start_low": 2e-10, "start_high": 2.2e-10}
    downward = printed(**start, low_end=1, missed=1, low=1e-10, high=1.001e-10)
    assert sequential.read_search(downward, "here").missed
    upward = printed(**start, high_end=0, missed=1, low=3e-10, high=3.001e-10)
    assert sequential.read_search(upward, "here").missed
    with pytest.raises(SequentialError, match="did not hold, but the search did not widen it"):
        sequential.read_search({**downward, "missed": 0}, "here")
    for figures, verdict in ((downward, "both ends pass"), (upward, "both ends fail")):
        with pytest.raises(SequentialError, match=r"here: the start bracket 0.2 to 0.22 ns did not hold, and the "
                                                  rf"window -0.5 to 1 ns does not bracket the boundary either; {verdict}"):
            sequential.read_search({**figures, "checked": figures["high_end"]}, "here")
    with pytest.raises(SequentialError, match="an end that was never simulated"):
        sequential.read_search({**downward, "low_known": 0}, "here")
    with pytest.raises(SequentialError, match="the low end passes and the high end fails"):
        sequential.read_search(printed(**start, high_end=0, low_end=1), "here")


def test_a_follower_of_a_failed_point_names_it(full_grid):
    follow = sequential.constraint_follow(plan(FLIP_FLOP), tt(), "setup", "rise", 0, 2)
    assert follow.name == "setup_rise_data0_clock2" and follow.after == ("setup_rise_data2_clock2",)
    with pytest.raises(SequentialError, match=r"ti_case_dfq: setup of D rise at data slew 0.01 ns and clock slew "
                                              r"0.11 ns starts from setup of D rise at data slew 0.11 ns and clock "
                                              r"slew 0.11 ns, which failed: .* does not bracket the boundary; "
                                              r"both ends pass"):
        follow.build([printed(low_end=1)])


def test_the_pool_runs_followers_after_their_sources_and_stops_at_the_first_fault(monkeypatch, tmp_path):
    started = []

    def fake(job, corner, netlist, folder):
        started.append(job.name)
        if job.name == "bad":
            raise spice.SpiceError("bad: no figures")
        return {"value": float(len(job.name))}

    monkeypatch.setattr(spice, "run", fake)
    job = lambda name: spice.Job(name, [], [])
    follow = spice.Follow("sum", (0, 1), lambda figures: job("x" * int(sum(f["value"] for f in figures))))
    entries = [(job("ab"), None, None, tmp_path), (job("abc"), None, None, tmp_path),
               (follow, None, None, tmp_path), (job("d"), None, None, tmp_path)]
    figures = spice.run_all(entries, 1)
    assert [found["value"] for found in figures] == [2, 3, 5, 1]
    # the sources of a follower go first, because their chain is longer, and the follower after both
    assert started == ["ab", "abc", "xxxxx", "d"]
    # a longer chain goes first though it comes later in the batch, and equal chains go in batch order
    started.clear()
    later = [(job("d"), None, None, tmp_path), (job("ab"), None, None, tmp_path),
             (spice.Follow("next", (1,), lambda figures: job("x" * int(figures[0]["value"]))), None, None, tmp_path)]
    assert [found["value"] for found in spice.run_all(later, 1)] == [1, 2, 2]
    assert started == ["ab", "d", "xx"]

    started.clear()
    failing = [(job("bad"), None, None, tmp_path), (spice.Follow("next", (0,), lambda _: job("never")), None, None,
                                                     tmp_path), (job("later"), None, None, tmp_path)]
    with pytest.raises(spice.SpiceError, match="bad: no figures"):
        spice.run_all(failing, 1)
    assert started == ["bad"]
    with pytest.raises(spice.SpiceError, match="a follower must name earlier entries of the batch, not \\(2,\\)"):
        spice.run_all([(spice.Follow("early", (2,), lambda _: job("x")), None, None, tmp_path)] + entries[:2], 1)


@pytest.fixture(scope="module")
def neighbour_table(small_grid, tmp_path_factory):
    """The flip-flop's rising setup on a 2 by 2 grid, each point also searched over its whole window."""
    patch = pytest.MonkeyPatch()
    patch.setattr(sequential, "CONSTRAINT_SLEWS", (0, 1))
    flip_flop, corner, base = plan(FLIP_FLOP), tt(), tmp_path_factory.mktemp("neighbours")
    entries, indices = [], {}
    for point in sequential.constraint_points():
        if sequential.constraint_sources(*point):
            job = sequential.constraint_follow(flip_flop, corner, "setup", "rise", *point)
            job = dataclasses.replace(job, after=tuple(indices[name] for name in job.after))
        else:
            job = sequential.constraint_job(flip_flop, corner, "setup", "rise", *point)
        indices[job.name] = len(entries)
        entries.append((job, corner, flip_flop.netlist.path, base / job.name))
    for point in sequential.constraint_points():
        job = sequential.constraint_job(flip_flop, corner, "setup", "rise", *point)
        entries.append((job, corner, flip_flop.netlist.path, base / f"whole_{job.name}"))
    figures = spice.run_all(entries, cells.workers())
    count = len(indices)
    found = {}
    for point, started, whole in zip(sequential.constraint_points(), figures[:count], figures[count:]):
        where = sequential._describe(flip_flop, "setup", "rise", *point)
        found[point] = (sequential.read_search(started, where), sequential.read_search(whole, where))
    patch.undo()
    return found


@pytest.mark.xdist_group("sequential_neighbours")
def test_searches_from_neighbours_hold_their_start_and_end_finer_in_fewer_steps(neighbour_table):
    centre, _ = neighbour_table[(1, 1)]
    assert centre.start is None and centre.steps == MAX_STEPS
    for point in ((0, 1), (1, 0), (0, 0)):
        started, whole = neighbour_table[point]
        assert started.start is not None and not started.missed, point
        assert started.start[0] <= started.low < started.value <= started.start[1], point
        # never worse than the whole window, and the same boundary
        assert started.value - started.low <= sequential.RESOLUTION_NS * 1e-9 * (1 + 1e-6), point
        assert started.value - started.low < whole.value - whole.low, point
        assert started.low < whole.value and whole.low < started.value, point
        assert started.steps < MAX_STEPS and whole.steps == MAX_STEPS, point


@pytest.mark.xdist_group("sequential_searches")
def test_a_start_bracket_that_does_not_hold_is_widened_and_finds_the_boundary(characterised, tmp_path):
    results, _ = characterised
    whole = results[FLIP_FLOP].constraints[("setup", "rise")][POINT]
    passing, failing = whole.value * 1e9, whole.low * 1e9
    window = sequential.constraint_window(*POINT)
    flip_flop, corner = plan(FLIP_FLOP), tt()
    cases = {"above": dict(start=(passing + 0.3, 0.02)), "below": dict(start=(failing - 0.3, 0.02)),
             # the start holds no boundary, and the window's low end, simulated last, none either
             "short": dict(start=(passing + 0.3, 0.02), window_ns=(passing + 0.01, window[1])),
             # the margin reaches past the window's low end, which passes
             "edge": dict(start=(passing + 0.02, 0.05), window_ns=(passing + 0.01, window[1]))}
    jobs = {name: sequential.constraint_job(flip_flop, corner, "setup", "rise", *POINT, **case)
            for name, case in cases.items()}
    runs = spice.run_all([(job, corner, flip_flop.netlist.path, tmp_path / name) for name, job in jobs.items()],
                         cells.workers())
    figures = dict(zip(jobs, runs))

    for name in ("above", "below"):
        found = sequential.read_search(figures[name], name)
        assert found.missed and found.steps <= MAX_STEPS, name
        assert found.value - found.low <= whole.value - whole.low, name
        assert found.low < whole.value and whole.low < found.value, name
    assert figures["above"]["checked"] == -1 and figures["below"]["checked"] == -1
    for name in ("short", "edge"):
        with pytest.raises(SequentialError, match=r"did not hold, and the window .* does not bracket the boundary "
                                                  r"either; both ends pass"):
            sequential.read_search(figures[name], name)
    assert figures["short"]["checked"] == 1 and figures["short"]["steps"] == MAX_STEPS
    assert figures["edge"]["steps"] == 0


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

@CHARACTERISED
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


# figures checked against a plain transient written out here

def plain_transient(tmp_path, name, cell, sources, control, corner=None):
    """Runs a deck of the cell with the given sources and control lines, and returns its @@ figures."""
    corner = corner or tt()
    library, section, osdi = corner.models()
    netlist = (CASES / "extracted" / f"{cell}.spice").resolve()
    deck = [f"* {cell}: {name}, a plain transient of the tests", f".lib {library} {section}", f".include {netlist}",
            f".temp {corner.temp:g}", f"vVDD VDD 0 {corner.vdd:g}", "vVSS VSS 0 0", *sources, "cQ Q 0 4f",
            f"x1 D CLK Q VDD VSS {cell}", ".control", f"pre_osdi {osdi}", "set num_threads=1", *control, "quit",
            ".endc", ".end", ""]
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-n", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return {line.split()[1]: float(line.split()[2]) for line in run.stdout.splitlines()
            if line.startswith("@@ ") and len(line.split()) == 3}


@CHARACTERISED
def test_one_clock_to_q_entry_against_a_plain_transient(characterised, tmp_path):
    # clock slew 0.11 ns and 4 fF: the clock rises at 3 ns to store 1 and at 6 ns to store 0
    results, _ = characterised
    vdd, ramp = tt().vdd, 0.11 / 0.6
    clock = " ".join(f"{time:g}n {level:g}" for start in (0.5, 3, 6) for time, level in
                     ((start, 0), (start + ramp, vdd), (start + 1, vdd), (start + 1 + ramp, 0)))
    sources = [f"vCLK CLK 0 pwl(0 0 {clock})", f"vD D 0 pwl(0 0 2n 0 2.1n {vdd:g} 5n {vdd:g} 5.1n 0)"]
    control = ["tran 1p 8n 0 1p",
               f"meas tran rise trig v(CLK) val={vdd / 2:g} td=2.9n rise=1 targ v(Q) val={vdd / 2:g} td=2.9n rise=1",
               f"meas tran fall trig v(CLK) val={vdd / 2:g} td=5.9n rise=1 targ v(Q) val={vdd / 2:g} td=5.9n fall=1",
               'echo "@@ rise $&rise"', 'echo "@@ fall $&fall"']
    plain = plain_transient(tmp_path, "clock_to_q", FLIP_FLOP, sources, control)
    table = results[FLIP_FLOP].clock_q["Q"].delay
    point = combinational.Point(1, 0)
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert table[edge][point] == pytest.approx(plain[edge], rel=0.01), edge
        # the edges differ by far more than the tolerance, so swapped edges would fail
        assert abs(table[edge][point] - plain[other]) > 0.1 * plain[other], edge


def capture_deck(edge, data_at_ns):
    """Sources and control of the delayed flip-flop with a data edge at data_at_ns from the clock edge (between
    50% points, slews 0.11 ns, 4 fF) that changes the value stored before it."""
    vdd, ramp, clock_at = tt().vdd, 0.11 / 0.6, 4.0
    new = vdd if edge == "rise" else 0.0
    old = vdd - new
    clock = (f"vCLK CLK 0 pwl(0 0 0.2n 0 {0.2 + ramp:g}n {vdd:g} 1.2n {vdd:g} {1.2 + ramp:g}n 0 "
             f"{clock_at - ramp / 2:g}n 0 {clock_at + ramp / 2:g}n {vdd:g})")
    data = (f"vD D 0 pwl(0 {new:g} 2n {new:g} {2 + ramp:g}n {old:g} {clock_at + data_at_ns - ramp / 2:.6f}n {old:g} "
            f"{clock_at + data_at_ns + ramp / 2:.6f}n {new:g})")
    output = "rise" if old else "fall"
    control = ["tran 1p 7n 0 2p",
               f"meas tran dq trig v(CLK) val={vdd / 2:g} td=3.5n rise=1 targ v(Q) val={vdd / 2:g} td=3.5n {output}=1",
               "meas tran qend find v(Q) at=6.9n", 'echo "@@ qend $&qend"', 'echo "@@ dq $&dq"']
    return [clock, data], control, old


@pytest.mark.xdist_group("sequential_delayed")
def test_a_delayed_data_input_gives_a_negative_hold_that_a_plain_transient_confirms(small_grid, tmp_path):
    delayed, corner = plan(DELAYED), tt()
    jobs = {edge: sequential.constraint_job(delayed, corner, "hold", edge, *POINT) for edge in ("rise", "fall")}
    runs = spice.run_all([(job, corner, delayed.netlist.path, tmp_path / edge) for edge, job in jobs.items()],
                         cells.workers())
    found = {edge: sequential.read_search(figures, f"hold {edge}") for edge, figures in zip(jobs, runs)}
    for edge, search in found.items():
        assert search.value < -100e-12, edge
        assert search.value - search.low < 3e-12, edge

    # near the boundary the delay grows by about 1.2 ps for each ps that the data edge comes earlier, and the
    # plain deck's delay differs from the search's by about 1 ps at the same edge, so the verdict is taken
    # 3 ps either side of the hold, with the data edge 2 ns after the clock edge as the reference
    trials = {(edge, label): found[edge].value * 1e9 + shift
              for edge in found for label, shift in (("relaxed", 2.0), ("after", 0.003), ("before", -0.003))}
    with ThreadPoolExecutor(max_workers=cells.workers()) as pool:
        plain = dict(zip(trials, pool.map(
            lambda key: plain_transient(tmp_path, f"{key[0]}_{key[1]}", DELAYED, *capture_deck(key[0], trials[key])[:2]),
            trials)))
    for edge, search in found.items():
        old = capture_deck(edge, 0.0)[2]
        reference = plain[(edge, "relaxed")]["dq"]
        assert reference == pytest.approx(search.reference, rel=0.01), edge
        for label, kept in (("after", True), ("before", False)):
            figures = plain[(edge, label)]
            keeps = abs(figures["qend"] - old) < 0.1 * tt().vdd and figures.get("dq", math.inf) <= PUSHOUT * reference
            assert keeps == kept, (edge, label, figures, reference)


# datasheets that do not match their netlists (doc/design_review.rst D7)

BEHAVIOUR = CASES / "behaviour"


def test_every_model_of_the_event_run_reads_differently():
    patterns = [tuple(value if follows or value is None else 1 - value for value in sequential.stored_values(*model))
                for model in sequential.MODELS for follows in (True, False)]
    assert len(set(patterns)) == 8
    # an output stuck at either rail follows none of them
    for stuck in (0, 1):
        assert all(any(value not in (None, stuck) for value in pattern) for pattern in patterns)


@pytest.mark.parametrize("cell, cells_dir, extracted_dir, message", [
    ("ti_case_dfn", BEHAVIOUR / "cells", BEHAVIOUR / "extracted",
     "the datasheet gives a flip-flop that stores on the rising edge of CLK with Q = IQ, but the netlist behaves "
     "as a flip-flop that stores on the falling edge of CLK with Q following IQ"),
    ("ti_case_dllq", BEHAVIOUR / "cells", BEHAVIOUR / "extracted",
     "the datasheet gives a latch that is transparent while GATE is high with Q = IQ, but the netlist behaves as "
     "a latch that is transparent while GATE is low with Q following IQ"),
    ("ti_case_dfqn", BEHAVIOUR / "cells", BEHAVIOUR / "extracted",
     "the datasheet gives a flip-flop that stores on the rising edge of CLK with Q = IQ, but the netlist behaves "
     "as a flip-flop that stores on the rising edge of CLK with Q following IQN"),
    (LATCH, BEHAVIOUR / "latch_as_flip_flop", CASES / "extracted",
     "the datasheet gives a flip-flop that stores on the rising edge of GATE with Q = IQ, but the netlist behaves "
     "as a latch that is transparent while GATE is high with Q following IQ"),
])
def test_a_datasheet_that_does_not_match_its_netlist_stops_before_any_arc(small_grid, tmp_path, cell, cells_dir,
                                                                          extracted_dir, message):
    with pytest.raises(CharError, match=rf"{cell}: {message}: Q reads .* after the events CLK rises|"
                                        rf"{cell}: {message}: Q reads .* after the events GATE rises"):
        cells.characterise([cell], tt(), cells_dir, extracted_dir, tmp_path, cells.workers(), {cell: 10.0})
    assert [path.name for path in (tmp_path / "tt" / cell).iterdir()] == ["behaviour"]


def test_an_output_that_follows_no_latch_or_flip_flop_is_named(small_grid):
    flip_flop = plan(FLIP_FLOP)
    # Q stuck low
    figures = {f"{number}.Q": 0.0 for number in range(len(sequential.EVENTS))}
    with pytest.raises(SequentialError, match="the netlist follows no latch or flip-flop of CLK and D: Q reads "
                                              "0 0 0 0 0 0 0 0 0 0 0 after the events CLK rises, CLK falls"):
        sequential.check_behaviour(flip_flop, tt(), figures, "here")
    # a level between the thresholds reads as neither value
    middle = dict(figures, **{"0.Q": 0.6})
    with pytest.raises(SequentialError, match="Q reads - 0 0"):
        sequential.check_behaviour(flip_flop, tt(), middle, "here")


# a pin held at a level: a reset flip-flop characterised as a plain one, as the kit's sg13g2_dfrbp_1 is

RESET = "ti_case_dfrq"


@pytest.fixture(scope="module")
def reset_characterised(small_grid, made_once):
    def build(base):
        results = cells.characterise([RESET], tt(), CASES / "cells", CASES / "extracted", base, cells.workers(),
                                     {RESET: 16.0})
        path = base / "ti_case_typ.lib"
        liberty.write(path, tt(), results, "tests/cases/sequential")
        return results[0], path

    return made_once("sequential_held", build)


def test_a_held_pin_is_driven_at_its_level_in_every_deck():
    reset = plan(RESET)
    assert reset.state["held"] == {"RESET_B": 1}
    decks = [sequential.behaviour_job(reset, tt()), sequential.clock_q_job(reset, tt(), 0),
             sequential.constraint_job(reset, tt(), "setup", "rise", 0, 0),
             sequential.pulse_job(reset, tt(), "high", 0), sequential.leakage_job(reset, tt())]
    for job in decks:
        assert "vRESET_B RESET_B 0 {vdd}" in job.circuit, job.name
    # the second output is loaded as the first
    assert {"cloadQ Q 0 {cload}", "cloadQN QN 0 {cload}"} <= set(sequential.clock_q_job(reset, tt(), 0).circuit)
    assert all(vector["RESET_B"] == 1 for vector in sequential.leakage_states(reset.state, ["D", "CLK", "RESET_B"]))


@pytest.mark.xdist_group("sequential_held")
def test_a_flip_flop_with_its_reset_held_high_is_characterised(reset_characterised, tmp_path):
    result, path = reset_characterised
    library = libread.read(path)
    cell = libread.cells(library)[RESET]
    held = cell.one("pin", "RESET_B")
    assert held.attrs == {"direction": "input"} and not held.groups
    whens = [group.attrs["when"] for group in cell.find("leakage_power")]
    assert len(whens) == 8 and all("RESET_B" in when and "!RESET_B" not in when for when in whens)
    # both outputs switch on each storing edge, and each carries half of its energy
    for edge in ("rise", "fall"):
        assert result.clock_q["Q"].energy[edge] and result.clock_q["QN"].energy[edge]
    assert result.clock_q["Q"].delay["rise"][combinational.Point(1, 0)] > 0
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH, so the Liberty of the reset flip-flop cannot be read"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell ti_typ_1p20V_25C/{RESET}\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    lines = (run.stdout + run.stderr).splitlines()
    assert run.returncode == 0 and not [line for line in lines if "warning" in line.lower() or "error" in line.lower()]


def test_a_reset_held_at_its_active_level_is_refused_by_the_behaviour_run(tmp_path):
    with pytest.raises(CharError, match=r"ti_case_dfrq: .* RESET_B held at 0, but the netlist follows no latch or "
                                        r"flip-flop of CLK and D: "
                                        r"Q reads 0 0 0 0 0 0 0 0 0 0 0"):
        cells.characterise([RESET], tt(), CASES / "held" / "low", CASES / "extracted", tmp_path, 2, {RESET: 16.0})
    assert [path.name for path in (tmp_path / "tt" / RESET).iterdir()] == ["behaviour"]


@pytest.mark.parametrize("folder, message", [
    ("none", r"input RESET_B is neither the clock nor the data pin; set, reset and scan inputs are not "
             r"characterised, unless \[held\] holds them at a level"),
    ("clock", r"\[held\] holds CLK, which is the clock pin"),
    ("output", r"\[held\] in .* names QN, which is not an input pin"),
    ("unknown", r"\[held\] in .* names SET_B, which is not an input pin"),
    ("level", r"\[held\] in .* holds RESET_B at 2, not at 0 or 1"),
    ("word", r"\[held\] in .* holds RESET_B at True, not at 0 or 1"),
    ("float", r"\[held\] in .* holds RESET_B at 1.0, not at 0 or 1"),
    ("table", r"\[held\] in .* must map input pins to the level 0 or 1"),
])
def test_a_reset_that_is_not_held_or_a_garbled_held_table_is_refused(folder, message):
    with pytest.raises(CharError, match=message):
        plan(RESET, CASES / "held" / folder)


def test_a_held_pin_on_a_combinational_cell_is_refused():
    cases = CASES.parent / "char"
    with pytest.raises(CharError, match=r"nand2: \[held\] holds B, and held pins are built for latches and "
                                        r"flip-flops only"):
        cells.plan("nand2", cases / "held", cases / "extracted")
