import importlib.util
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tilesieve.char import cells, combinational, corners, sequential, spice
from tilesieve.char.combinational import RAMP_PER_SLEW
from tilesieve.char.sequential import PUSHOUT, RELAXED_NS, STORED_SHARE

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "latch_history"
LIBERTY = CASES / "ti_case_history.lib"

# the bench imports its helpers from its sibling, ti_dlhq_ppc_1_load, by the sibling's own module name
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("latch_history_bench", ROOT / "benches" / "ti_dlhq_ppc_1_history.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
GATE_RAMP_NS = 0.11 * RAMP_PER_SLEW
DATA_RAMP_NS = 0.01 * RAMP_PER_SLEW
# the setup_falling fall_constraint of ti_case_history.lib; both of its indices are 0.01, 0.11 and 1.2 ns, so
# that swapped indices read a wrong value rather than fail
SETUP_FALL_TABLE = ('fall_constraint (constraint_template_3x3) {\n'
                    '          index_1 ("0.01, 0.11, 1.2");\n'
                    '          index_2 ("0.01, 0.11, 1.2");\n'
                    '          values ( \\\n'
                    '            "0.301, 0.302, 0.303", \\\n'
                    '            "0.311, 0.312, 0.313", \\\n')


def variant(tmp_path, old, new):
    """ti_case_history.lib with old replaced by new, which must be found once."""
    text = LIBERTY.read_text()
    assert text.count(old) == 1, f"{old!r} is in ti_case_history.lib {text.count(old)} times"
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


def in_setup_fall(tmp_path, old, new):
    """ti_case_history.lib with old replaced by new in the setup_falling fall_constraint alone."""
    assert SETUP_FALL_TABLE.count(old) == 1
    return variant(tmp_path, SETUP_FALL_TABLE, SETUP_FALL_TABLE.replace(old, new))


# the Liberty's setup

def test_written_setup_takes_the_setup_falling_fall_constraint_at_gate_0_11_and_d_0_01():
    assert bench.written_setup(LIBERTY) == 0.311


@pytest.mark.parametrize("gate, data, value", [(0.01, 0.11, 0.302), (0.11, 1.2, 0.313), (1.2, 0.01, 0.321)])
def test_written_setup_reads_the_row_of_gate_and_the_column_of_d(gate, data, value):
    assert bench.written_setup(LIBERTY, gate, data) == value


@pytest.mark.parametrize("old, new", [('index_1 ("0.01, 0.11, 1.2")', 'index_1 ("0.01, 0.1100000001, 1.2")'),
                                      ('index_2 ("0.01, 0.11, 1.2")', 'index_2 ("0.0100000001, 0.11, 1.2")')])
def test_written_setup_takes_a_slew_within_its_match(tmp_path, old, new):
    assert bench.written_setup(in_setup_fall(tmp_path, old, new)) == 0.311


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.01, 0.11, 1.2")', 'index_1 ("0.01, 0.1100001, 1.2")', "no GATE slew of 0.11"),
    ('index_2 ("0.01, 0.11, 1.2")', 'index_2 ("0.0100001, 0.11, 1.2")', "no D slew of 0.01"),
    ("fall_constraint", "rise_constraint", "has no fall_constraint"),
    ("\"0.311, 0.312, 0.313\"", "\"0.311x, 0.312, 0.313\"", "non-number"),
    ("\"0.311, 0.312, 0.313\"", "\"0.311, 0.312\"", "row 2 .* has 2 values"),
])
def test_written_setup_refuses_a_bad_setup_table(tmp_path, old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.written_setup(in_setup_fall(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("cell (ti_dlhq_ppc_1)", "cell (ti_dlhq_ppc_2)", "has no cell ti_dlhq_ppc_1"),
    ("timing_type : setup_falling;", "timing_type : setup_rising;", "0 setup_falling groups"),
    ("timing_type : hold_falling;", "timing_type : setup_falling;", "2 setup_falling groups"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "capacitive_load_unit"),
    ("    pin (GATE) {", "    pin (GATE) {{", "variant.lib:67: an attribute or group name expected"),
])
def test_written_setup_refuses_a_bad_liberty(tmp_path, old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.written_setup(variant(tmp_path, old, new))


def test_written_setup_refuses_a_cut_off_liberty(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBERTY.read_text()[:1500])
    with pytest.raises(bench.BenchError, match="cut.lib:51: the file ends where"):
        bench.written_setup(path)


def test_written_setup_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.written_setup(tmp_path / "absent.lib")


# the share

@pytest.mark.parametrize("searched", [{"once": 0.4, "reopened": 0.25}, {"once": 0.25, "reopened": 0.4}])
def test_written_share_is_over_the_longer_setup(searched):
    assert bench.written_share(0.3, searched) == pytest.approx(0.75)


@pytest.mark.parametrize("searched", [{"once": 0.0, "reopened": -0.1}, {"once": -0.2, "reopened": -0.1}])
def test_written_share_refuses_a_longest_setup_not_above_0(searched):
    with pytest.raises(bench.BenchError, match="not a positive time"):
        bench.written_share(0.3, searched)


@pytest.mark.parametrize("searched", [{"once": 0.4}, {"reopened": 0.4},
                                      {"once": 0.4, "reopened": 0.4, "twice": 0.5}])
def test_written_share_refuses_a_missing_or_extra_history(searched):
    with pytest.raises(bench.BenchError, match="searched after"):
        bench.written_share(0.3, searched)


# the schedule, worked out from its breakpoints

def crossings(points, level):
    """The times at which the PWL passes the level, each with its direction (+1 up, -1 down)."""
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times), f"breakpoints do not increase: {points}"
    return [(t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1)
            for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v0 - level) * (v1 - level) < 0]


def ramps(points):
    return [t1 - t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


@pytest.mark.parametrize("history, directions", [("once", [1, -1]), ("reopened", [1, -1, 1, -1])])
@pytest.mark.parametrize("setup", [0.0, 0.117, 1.0, None])
def test_schedule_puts_d_the_setup_before_the_closing_edge(history, directions, setup):
    times = bench.schedule(history, setup, VDD)
    gate, data = times["gate"], times["data"]

    # GATE opens once, or opens, closes and opens again, before the closing edge; D falls once
    edges = crossings(gate, VDD / 2)
    assert [direction for _, direction in edges] == directions
    moves = crossings(data, VDD / 2)
    assert [direction for _, direction in moves] == [-1]
    assert gate[0][1] == 0 and gate[-1][1] == 0 and data[0][1] == VDD and data[-1][1] == 0
    assert ramps(gate) == [pytest.approx(GATE_RAMP_NS)] * len(directions)
    assert ramps(data) == [pytest.approx(DATA_RAMP_NS)]
    assert times["ramp"] == pytest.approx(DATA_RAMP_NS)

    # the relaxed edge lies half of both ramps further out
    distance = RELAXED_NS + (GATE_RAMP_NS + DATA_RAMP_NS) / 2 if setup is None else setup
    assert edges[-1][0] - moves[0][0] == pytest.approx(distance, abs=1e-9)
    assert times["moved"] == pytest.approx(moves[0][0], abs=1e-9)

    # D starts to fall, and Q is read, once the last opening edge is done; Q is read at the end once both are
    open_at = gate[-3][0]
    assert gate[-3][1] == VDD and gate[-4][1] == 0 and open_at < times["before"]
    assert times["before"] == pytest.approx(data[-2][0])
    assert times["end"] > max(gate[-1][0], data[-1][0])


@pytest.mark.parametrize("setup", [-1e-9, 1.0 + 1e-9])
def test_schedule_refuses_a_setup_outside_the_window(setup):
    with pytest.raises(bench.BenchError, match="outside the window"):
        bench.schedule("once", setup, VDD)


@pytest.mark.parametrize("history", ["twice", None])
def test_schedule_refuses_an_unknown_history(history):
    with pytest.raises(bench.BenchError, match="no history"):
        bench.schedule(history, 0.1, VDD)


# the verdicts of a trial

@pytest.mark.parametrize("check, after, verdict", [
    (0.6 - 1e-6, 0.0, True),
    (0.6 + 1e-6, 0.0, False),
    (0.0, STORED_SHARE * VDD - 1e-6, True),
    (0.0, STORED_SHARE * VDD + 1e-6, False),
])
def test_passes_at_half_the_supply_and_the_stored_share(check, after, verdict):
    assert bench.passes({"before": VDD, "check": check, "after": after}, VDD) is verdict


def test_stored_old_takes_q_just_above_its_limit():
    bench.stored_old({"before": (1 - STORED_SHARE) * VDD + 1e-6}, VDD, "here")


def test_stored_old_refuses_q_just_below_its_limit():
    with pytest.raises(bench.BenchError, match="here: Q is at 1.080 V before D falls"):
        bench.stored_old({"before": (1 - STORED_SHARE) * VDD - 1e-6}, VDD, "here")


# the search, with ngspice replaced by a latch of known setup

def pwl(text, source):
    levels = [float(word) for word in re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()]
    return [(time * 1e9, level) for time, level in zip(levels[::2], levels[1::2])]


def fake_latch(boundary_ns, delay_s=60e-12, reference_before=VDD, trial_before=VDD):
    """A run_deck that passes a trial whose D falls boundary_ns or more before GATE, and the folders it ran in."""
    folders = []

    def run(folder, text, names):
        folders.append(folder)
        if "delay" in names:
            assert "check" not in text
            return {"before": reference_before, "after": 0.0, "delay": delay_s}
        gate, data = pwl(text, "vgate"), pwl(text, "vd")
        moved = (data[-2][0] + data[-1][0]) / 2
        setup = (gate[-2][0] + gate[-1][0]) / 2 - moved
        checked = float(re.search(r"^meas tran check find v\(Q\) at=(\S+)$", text, re.M).group(1)) * 1e9
        assert checked == pytest.approx(moved + PUSHOUT * delay_s * 1e9, abs=1e-6)
        level = 0.0 if setup >= boundary_ns else VDD
        return {"before": trial_before, "after": level, "check": level}

    return run, folders


def search(tmp_path):
    return bench.search("reopened", tmp_path / "reopened", VDD, tmp_path / "header.sp", tmp_path / "cell.sp",
                        tmp_path / "psp103.osdi")


@pytest.mark.parametrize("boundary", [0.0001, 0.1234567, 0.9999])
def test_search_ends_on_the_passing_end_of_a_bracket_of_its_steps(tmp_path, monkeypatch, boundary):
    run, folders = fake_latch(boundary)
    monkeypatch.setattr(bench, "run_deck", run)
    found = search(tmp_path)
    assert boundary <= found <= boundary + 1 / 2 ** bench.STEPS
    assert len(folders) == len(set(folders)) == 1 + 2 + bench.STEPS
    assert all(folder.parent == tmp_path / "reopened" for folder in folders)


@pytest.mark.parametrize("changes, message", [
    ({"boundary_ns": -0.01}, "does not bracket"),
    ({"boundary_ns": 1.01}, "does not bracket"),
    ({"delay_s": 0.0}, "relaxed D edge is 0 s"),
    ({"delay_s": -1e-11}, "relaxed D edge is -1e-11 s"),
    ({"reference_before": 1.0}, "relaxed D edge: Q is at 1.000 V before D falls"),
    ({"trial_before": 1.0}, "D 0.00 ps before GATE: Q is at 1.000 V before D falls"),
])
def test_search_refuses_a_run_it_cannot_judge(tmp_path, monkeypatch, changes, message):
    run, _ = fake_latch(**{"boundary_ns": 0.1, **changes})
    monkeypatch.setattr(bench, "run_deck", run)
    with pytest.raises(bench.BenchError, match=message):
        search(tmp_path)


# the command

def signoff_environment(monkeypatch, tmp_path, corners_text=None):
    """The variables of signoff, and a signoff/ti.toml in the working folder that gives tt the case Liberty."""
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_DIR", str(tmp_path / "runs")),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.sp")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cell.sp"))):
        monkeypatch.setenv(name, value)
    (tmp_path / "signoff").mkdir()
    text = f'[[corner]]\nname = "tt"\nlib = ["{LIBERTY}"]\n' if corners_text is None else corners_text
    (tmp_path / "signoff" / "ti.toml").write_text(text)
    monkeypatch.chdir(tmp_path)


def fake_searches(monkeypatch, setups):
    def search(history, folder, vdd, header, netlist, osdi):
        assert folder.name == history and vdd == VDD and osdi.is_file()
        if isinstance(setups[history], Exception):
            raise setups[history]
        return setups[history]

    monkeypatch.setattr(bench, "search", search)


def test_main_prints_both_histories_the_liberty_and_the_share_last(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake_searches(monkeypatch, {"once": 0.2, "reopened": 0.5})
    assert bench.main() == 0
    assert capsys.readouterr().out.splitlines() == ["history once: setup 200.0 ps",
                                                    "history reopened: setup 500.0 ps",
                                                    "Liberty: setup 311.0 ps",
                                                    "setup_written_share = 0.6220"]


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


@pytest.mark.parametrize("corners_text, message", [
    ('[[corner]]\nname = "ss"\nlib = ["build/lib/ti_slow_1p08V_125C.lib"]\n', "gives corner 'tt' no single Liberty"),
    ('[[corner]]\nname = "tt"\nlib = ["build/lib/absent.lib"]\n', "absent.lib: the Liberty file is missing"),
])
def test_main_without_a_liberty_returns_1(tmp_path, monkeypatch, capsys, corners_text, message):
    signoff_environment(monkeypatch, tmp_path, corners_text)
    fake_searches(monkeypatch, {"once": 0.2, "reopened": 0.5})
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert message in captured.err and not captured.out


@pytest.mark.parametrize("kit, message", [(False, "ihp-sg13g2 is not under PDK_ROOT"),
                                          (True, "the kit's PSP model")])
def test_main_without_the_psp_model_returns_1(tmp_path, monkeypatch, capsys, kit, message):
    signoff_environment(monkeypatch, tmp_path)
    (tmp_path / "pdk" / ("ihp-sg13g2" if kit else "")).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert bench.main() == 1
    assert message in capsys.readouterr().err


def test_main_with_a_failed_search_returns_1(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake_searches(monkeypatch, {"once": 0.2, "reopened": bench.BenchError("the window does not bracket")})
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "the window does not bracket" in captured.err and not captured.out


# a second simulation of the schematic

def test_search_agrees_with_the_characterisers_after_each_history(tmp_path):
    corner = next(c for c in corners.read() if c.name == "tt")
    library, section, osdi = corner.models()
    header = tmp_path / "header.sp"
    header.write_text(f".lib {library} {section}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    netlist = ROOT / "cells" / "ti_dlhq_ppc_1" / "ti_dlhq_ppc_1.sp"

    # cells.plan reads the netlist as an extracted one, <cell>.spice in the folder it is given
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(netlist, extracted / "ti_dlhq_ppc_1.spice")
    plan = cells.plan("ti_dlhq_ppc_1", ROOT / "cells", extracted)
    data_index, clock_index = combinational.SLEWS_NS.index(0.01), combinational.SLEWS_NS.index(0.11)
    jobs = [sequential.constraint_job(plan, corner, "setup", "fall", data_index, clock_index, history=history)
            for history in bench.HISTORIES]

    # the bench's two searches on two threads and the characteriser's two on two workers, at the same time
    with ThreadPoolExecutor(max_workers=2) as pool:
        searches = [pool.submit(bench.search, history, tmp_path / "bench" / history, corner.vdd, header, netlist,
                                osdi) for history in bench.HISTORIES]
        printed = spice.run_all([(job, corner, plan.netlist.path, tmp_path / job.name) for job in jobs], 2)
        benched = {history: search.result() for history, search in zip(bench.HISTORIES, searches)}
    characterised = {history: sequential.read_search(figures, history).value * 1e9
                     for history, figures in zip(bench.HISTORIES, printed)}

    # measured: once 97.2 ps (bench) and 97.3 ps (characteriser), reopened 101.6 and 102.2 ps; the
    # characteriser's bracket is 1.7 ps wide, the bench's 0.5 ps
    for history in bench.HISTORIES:
        assert benched[history] == pytest.approx(characterised[history], abs=0.002), (benched, characterised)
    assert benched["reopened"] > benched["once"] and characterised["reopened"] > characterised["once"]
