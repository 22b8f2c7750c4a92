import importlib.util
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tilesieve.char import corners

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "latch_load"
LIBERTY = CASES / "ti_case_load.lib"

spec = importlib.util.spec_from_file_location("latch_load_bench", ROOT / "benches" / "ti_dlhq_ppc_1_load.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# the indices and tables of ti_case_load.lib; index_1 is the slew of GATE, index_2 that of D
GATE_SLEWS = (0.01, 0.1, 1.0)
DATA_SLEWS = (0.03, 0.3, 0.9)
SETUP = {1: [[0.11, 0.111, 0.112], [0.12, 0.121, 0.122], [0.13, 0.131, 0.132]],
         0: [[0.21, 0.211, 0.212], [0.22, 0.221, 0.222], [-0.23, -0.231, -0.232]]}
HOLD = {1: [[-0.51, -0.511, -0.512], [-0.52, -0.521, -0.522], [-0.53, -0.531, -0.532]],
        0: [[-0.61, -0.611, -0.612], [-0.62, -0.621, -0.622], [-0.63, -0.631, -0.632]]}
PULSE_SLEWS = (0.05, 0.15, 0.5)
PULSE_WIDTHS = (0.41, 0.42, 0.43)
LOADS_FF = (0.7, 25.0)
VDD = 1.2


def variant(tmp_path, old, new, count=1):
    """ti_case_load.lib with old replaced by new, which must be found count times."""
    text = LIBERTY.read_text()
    assert text.count(old) == count, f"{old!r} is in ti_case_load.lib {text.count(old)} times"
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


# the cases of the Liberty

def test_cases_count_setup_hold_and_pulse():
    found = bench.cases(LIBERTY)
    assert len(found) == 84
    assert [case.check for case in found].count("setup") == 36
    assert [case.check for case in found].count("hold") == 36
    assert [case.check for case in found].count("pulse") == 12


@pytest.mark.parametrize("check, table", [("setup", SETUP), ("hold", HOLD)])
def test_cases_take_each_constraint_from_its_row_and_column(check, table):
    found = [case for case in bench.cases(LIBERTY) if case.check == check]
    expected = {(new, gate, data, load): table[new][row][column]
                for new in (1, 0) for load in LOADS_FF
                for row, gate in enumerate(GATE_SLEWS) for column, data in enumerate(DATA_SLEWS)}
    taken = {(case.new, case.gate_slew_ns, case.data_slew_ns, round(case.load_ff, 9)): case.limit_ns
             for case in found}
    assert len(taken) == 36
    assert taken == expected


def test_cases_take_each_pulse_width_and_the_middle_data_slew():
    found = [case for case in bench.cases(LIBERTY) if case.check == "pulse"]
    expected = {(new, slew, load): width for new in (1, 0) for load in LOADS_FF
                for slew, width in zip(PULSE_SLEWS, PULSE_WIDTHS)}
    taken = {(case.new, case.gate_slew_ns, round(case.load_ff, 9)): case.limit_ns for case in found}
    assert taken == expected
    assert {case.data_slew_ns for case in found} == {0.3}


def test_cases_load_q_with_the_least_delay_load_and_max_capacitance_in_ff():
    # the least load of Q's delay table related to D (0.4 fF) and of its cell_fall (0.6 fF) are not it
    found = bench.cases(LIBERTY)
    assert sorted({round(case.load_ff, 9) for case in found}) == [0.7, 25.0]
    for load in LOADS_FF:
        assert sum(1 for case in found if case.load_ff == pytest.approx(load)) == 42


# inputs that must fail

@pytest.mark.parametrize("old, new, count, message", [
    ("cell (ti_dlhq_ppc_1)", "cell (ti_dlhq_ppc_2)", 1, "has no cell ti_dlhq_ppc_1"),
    ("timing_type : setup_falling;", "timing_type : setup_rising;", 1, "0 setup_falling groups"),
    ("timing_type : hold_falling;", "timing_type : setup_falling;", 1, "2 setup_falling groups"),
    ("timing_type : hold_falling;", "timing_type : hold_rising;", 1, "0 hold_falling groups"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', 1, "time_unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", 1, "capacitive_load_unit"),
    ("rise_constraint (mpw_template_3) {\n          index_1 (\"0.05, 0.15, 0.5\");\n"
     "          values ( \\\n            \"0.41, 0.42, 0.43\" \\\n          );",
     "rise_constraint (mpw_template_3) {\n          index_1 (\"0.05, 0.15, 0.5\");\n"
     "          index_2 (\"0.03, 0.3\");\n"
     "          values (\"0.41, 0.44\", \"0.42, 0.45\", \"0.43, 0.46\");", 1, "not a table of one index"),
    ("index_2 (\"0.03, 0.3, 0.9\");\n          values ( \\\n            \"0.11,",
     "index_2 (\"0.03, 0.9, 0.3\");\n          values ( \\\n            \"0.11,", 1, "does not increase"),
    ("\"0.12, 0.121, 0.122\"", "\"0.12, 0.121x, 0.122\"", 1, "non-number"),
    ("max_capacitance : 0.025;", "max_capacitance : 0.0007;", 1, "not below its max_capacitance"),
    ("max_capacitance : 0.025;", "max_capacitance : 0.0007x;", 1, "not a number"),
    ("\"0.41, 0.42, 0.43\"", "\"0.41, 0, 0.43\"", 1, "pulse width of 0 ns"),
    ("\"0.41, 0.42, 0.43\"", "\"0.41, 0.42, -0.43\"", 1, "pulse width of -0.43 ns"),
])
def test_cases_refuse_a_bad_liberty(tmp_path, old, new, count, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.cases(variant(tmp_path, old, new, count))


def test_cases_take_max_capacitance_just_above_the_least_load(tmp_path):
    found = bench.cases(variant(tmp_path, "max_capacitance : 0.025;", "max_capacitance : 0.00071;"))
    assert sorted({round(case.load_ff, 9) for case in found}) == [0.7, 0.71]


def test_cases_take_a_tiny_positive_pulse_width(tmp_path):
    found = bench.cases(variant(tmp_path, "\"0.41, 0.42, 0.43\"", "\"0.41, 1e-06, 0.43\""))
    assert sorted({case.limit_ns for case in found if case.check == "pulse"}) == [1e-6, 0.41, 0.43]


def test_cases_refuse_a_missing_liberty(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.cases(tmp_path / "absent.lib")


# the Liberty of a corner

def config(tmp_path, text):
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    return path


def test_liberty_of_gives_the_corners_file(tmp_path):
    path = config(tmp_path, '[[corner]]\nname = "tt"\nlib = ["build/lib/a.lib"]\n\n'
                            '[[corner]]\nname = "fast"\nlib = ["build/lib/b.lib"]\n')
    assert bench.liberty_of("fast", path) == Path("build/lib/b.lib")
    assert bench.liberty_of("tt", path) == Path("build/lib/a.lib")


def test_liberty_of_the_project_config_gives_tt_a_liberty():
    assert bench.liberty_of("tt", ROOT / "signoff" / "ti.toml").suffix == ".lib"


@pytest.mark.parametrize("text, corner, message", [
    (None, "tt", "is missing"),
    ('[[corner]\nname = "tt"\n', "tt", "not valid TOML"),
    ('[[corner]]\nname = "tt"\nlib = ["build/lib/a.lib"]\n', "fast", "corner 'fast' no single Liberty"),
    ('[[corner]]\nname = "fast"\nlib = ["build/lib/a.lib", "build/lib/b.lib"]\n', "fast",
     "corner 'fast' no single Liberty"),
    ('[[corner]]\nname = "fast"\nlib = "build/lib/a.lib"\n', "fast", "corner 'fast' no single Liberty"),
    ('corner = "tt"\n', "tt", "not a list of"),
])
def test_liberty_of_refuses_a_bad_config(tmp_path, text, corner, message):
    path = tmp_path / "signoff.toml" if text is None else config(tmp_path, text)
    with pytest.raises(bench.BenchError, match=message):
        bench.liberty_of(corner, path)


# the share of the swing

def case(check="setup", new=1, gate=0.1, data=0.1, load=4.0, limit=0.2):
    return bench.Case(check, new, gate, data, load, limit)


@pytest.mark.parametrize("new, before, after, share", [
    # the worse of the two, first after and then before
    (1, 0.06, 0.96, 0.8),
    (1, 0.24, 1.14, 0.8),
    (0, 1.14, 0.24, 0.8),
    (0, 0.96, 0.06, 0.8),
    # Q at the new value throughout, or at the old one throughout
    (1, 1.2, 1.2, 0.0),
    (1, 0.0, 0.0, 0.0),
    (0, 1.2, 1.2, 0.0),
    (0, 0.0, 0.0, 0.0),
    (1, 0.0, 1.2, 1.0),
    (0, 1.2, 0.0, 1.0),
])
def test_stored_share_is_the_worse_of_before_and_after(new, before, after, share):
    assert bench.stored_share(case(new=new), before, after, VDD) == pytest.approx(share, abs=1e-12)


@pytest.mark.parametrize("new, before, worst, share", [
    # a hold keeps the old value: the worse of Q before the capture and at its worst after it
    (1, 0.06, 0.24, 0.8),
    (1, 0.24, 0.06, 0.8),
    (0, 1.14, 0.96, 0.8),
    (0, 0.96, 1.14, 0.8),
    (1, 0.0, 1.2, 0.0),
    (0, 1.2, 0.0, 0.0),
])
def test_stored_share_of_a_hold_is_that_of_the_old_value(new, before, worst, share):
    assert bench.stored_share(case("hold", new=new), before, worst, VDD) == pytest.approx(share, abs=1e-12)


@pytest.mark.parametrize("vdd", [0.0, -1.2])
def test_stored_share_refuses_a_supply_not_above_0(vdd):
    with pytest.raises(bench.BenchError, match="supply must be positive"):
        bench.stored_share(case(), 0.0, 1.2, vdd)


# the schedule, worked out from its breakpoints

def level_at(points, time):
    """The PWL's level at a time, by linear interpolation between its breakpoints."""
    times = [point[0] for point in points]
    assert times == sorted(times) and len(set(times)) == len(times), f"breakpoints do not increase: {points}"
    if time <= times[0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def crossings(points, level=0.5):
    """The times at which the PWL passes the level, each with its direction (+1 up, -1 down)."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            assert level_at(points, time) == pytest.approx(level, abs=1e-12)
            found.append((time, 1 if v1 > v0 else -1))
    return found


def settled(points, value, after):
    """The first breakpoint after a time from which the PWL stays at value."""
    for number, (time, level) in enumerate(points):
        if time > after and all(later == value for _, later in points[number:]):
            return time
    raise AssertionError(f"{points} does not settle at {value} after {after}")


@pytest.mark.parametrize("new", [1, 0])
@pytest.mark.parametrize("limit", [0.15, -0.08])
def test_schedule_puts_d_the_setup_before_the_closing_edge(new, limit):
    times = bench.schedule(case("setup", new, gate=0.1, data=0.3, load=4.0, limit=limit))
    gate, data = times["gate"], times["data"]

    # GATE opens and closes twice, D moves once
    edges = crossings(gate)
    assert [direction for _, direction in edges] == [1, -1, 1, -1]
    moves = crossings(data)
    assert [direction for _, direction in moves] == [1 if new else -1]
    assert moves[0][0] == pytest.approx(edges[3][0] - limit, abs=1e-9)

    # the first pulse stores the old value and closes before Q is read
    first_closed = settled(gate[:5], 0, edges[1][0])
    assert first_closed < times["before"]
    assert level_at(gate, times["before"]) == 0
    assert level_at(data, first_closed) == 1 - new
    assert level_at(data, times["before"]) == 1 - new

    # Q is read after the closing edge is done
    assert times["end"] > settled(gate, 0, edges[3][0])


@pytest.mark.parametrize("new", [1, 0])
@pytest.mark.parametrize("limit", [0.12, -0.3])
def test_schedule_puts_d_the_hold_after_the_closing_edge(new, limit):
    times = bench.schedule(case("hold", new, gate=0.1, data=0.3, load=4.0, limit=limit))
    gate, data = times["gate"], times["data"]
    edges = crossings(gate)
    assert [direction for _, direction in edges] == [1, -1, 1, -1]
    moves = crossings(data)
    assert [direction for _, direction in moves] == [1 if new else -1]
    assert moves[0][0] == pytest.approx(edges[3][0] + limit, abs=1e-9)

    # Q is watched from before D starts to move and before GATE starts to close, to the end
    assert times["watch"] < data[-2][0] and times["watch"] < edges[3][0] - 0.1 / 0.6 / 2
    assert times["before"] < times["watch"]
    assert times["end"] > data[-1][0] and times["end"] > settled(gate, 0, edges[3][0])


def test_deck_reads_a_hold_at_q_worst_and_a_setup_at_the_end(tmp_path):
    paths = (tmp_path / "header.sp", tmp_path / "cell.sp", tmp_path / "psp103.osdi")
    rising = bench.deck(case("hold", 1, limit=0.1), *paths)
    falling = bench.deck(case("hold", 0, limit=0.1), *paths)
    setup = bench.deck(case("setup", 1, limit=0.1), *paths)
    # D rising must not pull a stored 0 up, nor D falling a stored 1 down
    assert "meas tran after max v(Q) from=" in rising
    assert "meas tran after min v(Q) from=" in falling
    assert "meas tran after find v(Q) at=" in setup


def test_schedule_ramps_follow_the_slews():
    times = bench.schedule(case("setup", 1, gate=0.12, data=0.3, load=4.0, limit=0.2))
    rising = [(t1 - t0) for (t0, v0), (t1, v1) in zip(times["gate"], times["gate"][1:]) if v1 > v0]
    assert rising == [pytest.approx(0.2), pytest.approx(0.2)]
    (t0, _), (t1, _) = times["data"][1:]
    assert t1 - t0 == pytest.approx(0.5)


@pytest.mark.parametrize("new", [1, 0])
@pytest.mark.parametrize("slew, width", [(0.1, 0.5), (0.3, 0.1)])
def test_schedule_gives_the_pulse_its_width_between_50_points(new, slew, width):
    ramp = slew / 0.6
    times = bench.schedule(case("pulse", new, gate=slew, data=0.3, load=4.0, limit=width))
    gate, data = times["gate"], times["data"]

    edges = crossings(gate)
    assert [direction for _, direction in edges] == [1, -1, 1, -1]
    # TINY_NS, a femtosecond, keeps the breakpoints of the top apart
    assert edges[3][0] - edges[2][0] == pytest.approx(width, abs=2e-6)

    # a pulse below its ramp is cut off with the ramp's slope
    peak = max(level for time, level in gate if time >= times["before"])
    (t0, v0), (t1, v1) = gate[5:7]
    assert (v1 - v0) / (t1 - t0) == pytest.approx(1 / ramp)
    if width < ramp:
        assert peak == pytest.approx(0.5 + width / (2 * ramp))
    else:
        assert peak == 1

    # D moves after the first pulse closes and is done before the second opens
    moves = crossings(data)
    assert [direction for _, direction in moves] == [1 if new else -1]
    assert data[-2][0] > settled(gate[:5], 0, edges[1][0])
    assert data[-1][0] < times["before"] == gate[5][0]
    assert level_at(gate, times["before"]) == 0
    assert times["end"] > gate[-1][0]


# a second simulation of the schematic

def header(tmp_path):
    corner = next(c for c in corners.read() if c.name == "tt")
    library, section, osdi = corner.models()
    path = tmp_path / "header.sp"
    path.write_text(f".lib {library} {section}\n.temp 25\n.param vdd={VDD:g}\n")
    return path, osdi


def test_simulate_stores_inside_the_limits_and_not_outside(tmp_path):
    path, osdi = header(tmp_path)
    netlist = ROOT / "cells" / "ti_dlhq_ppc_1" / "ti_dlhq_ppc_1.sp"
    runs = {
        "setup 2 ns, D rises": (case("setup", 1, limit=2.0), True),
        "setup 2 ns, D falls": (case("setup", 0, limit=2.0), True),
        "D rises 0.3 ns after closing": (case("setup", 1, limit=-0.3), False),
        "D falls 0.3 ns after closing": (case("setup", 0, limit=-0.3), False),
        "1 ns pulse storing 1": (case("pulse", 1, limit=1.0), True),
        "1 ns pulse storing 0": (case("pulse", 0, limit=1.0), True),
        "5 ps pulse storing 1": (case("pulse", 1, limit=0.005), False),
        "5 ps pulse storing 0": (case("pulse", 0, limit=0.005), False),
        "D rises 2 ns after closing": (case("hold", 1, limit=2.0), True),
        "D falls 2 ns after closing": (case("hold", 0, limit=2.0), True),
        "D rises 0.3 ns before closing": (case("hold", 1, limit=-0.3), False),
        "D falls 0.3 ns before closing": (case("hold", 0, limit=-0.3), False),
    }

    def run(numbered):
        number, (one, _) = numbered
        return bench.simulate(one, tmp_path / f"run{number}", path, netlist, osdi, VDD)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        shares = dict(zip(runs, pool.map(run, enumerate(runs.values()))))
    failed = {name: share for name, share in shares.items()
              if not (share > 0.9 if runs[name][1] else share < 0.1)}
    assert not failed, shares


# ngspice that fails

def fake_ngspice(tmp_path, monkeypatch, body):
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setattr(bench.shutil, "which", lambda name: str(script) if name == "ngspice" else None)


def simulate_fake(tmp_path):
    return bench.simulate(case(), tmp_path / "run", tmp_path / "header.sp", tmp_path / "cell.sp",
                          tmp_path / "psp103.osdi", VDD)


def test_simulate_reads_the_figures_of_ngspice(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "@@ before 0.12"\necho "@@ after 1.08"')
    assert simulate_fake(tmp_path) == pytest.approx(0.9)
    assert "vgate GATE 0 pwl(" in (tmp_path / "run" / "deck.sp").read_text()


@pytest.mark.parametrize("body, message", [
    ('echo "@@ before 0.12"', "printed no after"),
    ('echo "@@ before 0.12"\necho "@@ after 1.08"\nexit 3', "exited with 3"),
    ('echo "@@ before 0.12"\necho "@@ after 1.08"\necho "Error: no such vector q"', "ngspice reports"),
    ('echo "@@ before 0.12"\necho "@@ after nan"', "after is nan"),
])
def test_simulate_refuses_a_failed_run(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(bench.BenchError, match=message):
        simulate_fake(tmp_path)


def test_simulate_refuses_a_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    with pytest.raises(bench.BenchError, match="ngspice is not on PATH"):
        simulate_fake(tmp_path)


# the command

def signoff_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.sp")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cell.sp"))):
        monkeypatch.setenv(name, value)


def test_main_without_a_corner_returns_2(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert bench.main() == 2
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_main_with_a_supply_not_a_number_returns_2(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert bench.main() == 2
    assert "SIGNOFF_VDD is not a number" in capsys.readouterr().err
