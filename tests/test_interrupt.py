import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tilesieve.char import spice
from polling import poll

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DRIVERS = CASES / "interrupt"
LIBRARIES = ["ti_slow_1p08V_125C.lib", "ti_typ_1p20V_25C.lib"]


def children(parent: int) -> dict[int, str]:
    """Each child process of parent, with its command name, from /proc/PID/stat."""
    found = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        head, _, rest = text.rpartition(")")
        pid, _, comm = head.partition(" (")
        if int(rest.split()[1]) == parent:
            found[int(pid)] = comm
    return found


def gone(pid: int) -> bool:
    try:
        return Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()[0] == "Z"
    except OSError:
        return True


def fake_ngspice(folder: Path, real: str | None = None) -> Path:
    """An ngspice on folder/bin that records its pid in folder/held and waits, under the name ngspice.

    With real, the leakage runs go to the real ngspice, so that a characterisation gets to its arcs.
    """
    (folder / "hold").mkdir()
    (folder / "hold" / "ngspice").symlink_to(shutil.which("sleep"))
    (folder / "bin").mkdir()
    script = folder / "bin" / "ngspice"
    lines = ["#!/bin/sh"]
    if real:
        lines.append(f'case "$PWD" in */leakage) exec "{real}" "$@";; esac')
    lines += [f'echo $$ >> "{folder / "held"}"', f'exec "{folder / "hold" / "ngspice"}" 1000', ""]
    script.write_text("\n".join(lines))
    script.chmod(0o755)
    return folder / "held"


def held(path: Path) -> list[int]:
    return [int(line) for line in path.read_text().split()] if path.exists() else []


def fake_path(folder: Path) -> dict:
    return {**os.environ, "PATH": f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}"}


def start(folder: Path, script: str, argument: Path) -> tuple[subprocess.Popen, Path]:
    """A driver of tests/cases/interrupt with the fake tools of folder/bin first on PATH, and its stderr file."""
    errors = folder / "stderr"
    with errors.open("w") as stream:
        driver = subprocess.Popen([sys.executable, str(DRIVERS / script), str(argument)], env=fake_path(folder),
                                  stderr=stream)
    return driver, errors


def clean_up(driver: subprocess.Popen, record: Path) -> None:
    if driver.poll() is None:
        driver.kill()
        driver.wait()
    for pid in held(record):
        if not gone(pid):
            os.kill(pid, signal.SIGKILL)


# the pool

@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["sigint", "sigterm"])
def test_an_interrupt_kills_every_run_of_the_pool_and_starts_none(tmp_path, number):
    record = fake_ngspice(tmp_path)
    driver, errors = start(tmp_path, "pool_driver.py", tmp_path / "runs")
    try:
        assert poll(lambda: len(held(record)) == 2, 400), "the pool did not start its two workers' runs"
        first = held(record)
        assert set(first) <= {pid for pid, comm in children(driver.pid).items() if comm == "ngspice"}
        os.kill(driver.pid, number)
        assert poll(lambda: driver.poll() is not None and all(gone(pid) for pid in first), 100)
        # a run that escaped the stop would record its pid a moment later
        assert not poll(lambda: len(held(record)) > 2, 10)
    finally:
        clean_up(driver, record)
    assert driver.returncode == 130
    assert held(record) == first
    assert errors.read_text() == "interrupted\n"


def test_finished_is_called_once_an_entry_and_its_fault_stops_the_batch(monkeypatch, tmp_path):
    started = []

    def fake(job, corner, netlist, folder):
        started.append(job.name)
        time.sleep(0.001)
        return {"value": float(len(job.name))}

    monkeypatch.setattr(spice, "run", fake)
    job = lambda name: spice.Job(name, [], [])
    follow = spice.Follow("sum", (0, 1), lambda figures: job("x" * int(sum(f["value"] for f in figures))))
    entries = [(job("a" * size), None, None, tmp_path) for size in range(1, 7)] + [(follow, None, None, tmp_path)]
    calls, inside = [], []

    def finished(index, seconds):
        inside.append(index)
        time.sleep(0.001)
        calls.append((index, seconds, len(inside)))
        inside.remove(index)

    before = signal.getsignal(signal.SIGTERM)
    figures = spice.run_all(entries, 3, finished)
    assert [found["value"] for found in figures] == [1, 2, 3, 4, 5, 6, 3]
    assert sorted(index for index, _, _ in calls) == list(range(7))
    assert all(seconds >= 0 for _, seconds, _ in calls)
    assert {overlap for _, _, overlap in calls} == {1}
    assert signal.getsignal(signal.SIGTERM) is before

    started.clear()

    def failing(index, seconds):
        if index == 1:
            raise ValueError("the progress line failed")

    with pytest.raises(ValueError, match="the progress line failed"):
        spice.run_all(entries, 1, failing)
    # entries 0 and 1 go first, because the follower makes their chains the longest
    assert started == ["a", "aa"]


# tilesieve char

def project(root: Path) -> None:
    shutil.copytree(CASES / "char" / "cells" / "nand2", root / "cells" / "nand2")
    # the schematic and layout stand in for those the netlist was extracted from, and are older than it
    (root / "build" / "gds").mkdir(parents=True)
    for source in (root / "cells" / "nand2" / "nand2.sp", root / "build" / "gds" / "nand2.gds"):
        source.write_text("")
        os.utime(source, (0, 0))
    (root / "build" / "extracted").mkdir()
    shutil.copy(CASES / "char" / "extracted" / "nand2.spice", root / "build" / "extracted" / "nand2.spice")
    (root / "build" / "lef").mkdir()
    (root / "build" / "lef" / "ti.lef").write_text("MACRO nand2\n  SIZE 1.44 BY 2.94 ;\nEND nand2\n")
    (root / "signoff").mkdir()
    shutil.copy(REPO / "signoff" / "ti.limits.toml", root / "signoff" / "ti.limits.toml")
    (root / "signoff" / "ti.toml").write_text('[library]\ncells = ["nand2"]\n')


def test_tilesieve_char_stops_on_sigint_to_its_python_process_and_runs_again(tmp_path):
    root = tmp_path / "project"
    project(root)
    (root / "build" / "lib").mkdir()
    for name in LIBRARIES:
        (root / "build" / "lib" / name).write_text("the earlier run")
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    record = fake_ngspice(tmp_path, real)
    command = [sys.executable, str(DRIVERS / "char_driver.py"), str(root)]

    # interrupted among the arcs, with both workers' runs held
    errors = tmp_path / "stderr"
    with errors.open("w") as stream:
        driver = subprocess.Popen(command, env=fake_path(tmp_path), stdout=subprocess.DEVNULL, stderr=stream)
    later = set()

    def stopped():
        later.update(pid for pid, comm in children(driver.pid).items() if comm == "ngspice")
        return driver.poll() is not None and all(gone(pid) for pid in first)

    try:
        assert poll(lambda: len(held(record)) == 2 or driver.poll() is not None, 1200)
        first = held(record)
        assert len(first) == 2, errors.read_text()
        assert set(first) <= {pid for pid, comm in children(driver.pid).items() if comm == "ngspice"}
        os.kill(driver.pid, signal.SIGINT)
        assert poll(stopped, 100)
        assert not poll(lambda: len(held(record)) > 2, 10)
    finally:
        clean_up(driver, record)
    text = errors.read_text()
    assert driver.returncode == 130, text
    assert later <= set(first)
    assert held(record) == first
    assert "Traceback" not in text
    assert sum("interrupted" in line for line in text.splitlines()) == 1, text
    assert {path.name: path.read_text() for path in (root / "build" / "lib").iterdir()} == {
        name: "the earlier run" for name in LIBRARIES}

    # the next run, with the real ngspice, writes the library of each corner
    with errors.open("w") as stream:
        driver = subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=stream)
    try:
        assert poll(lambda: driver.poll() is not None, 6000)
    finally:
        clean_up(driver, record)
    assert driver.returncode == 0, errors.read_text()
    assert sorted(path.name for path in (root / "build" / "lib").iterdir()) == LIBRARIES
    assert all((root / "build" / "lib" / name).read_text().startswith("library (") for name in LIBRARIES)


# tilesieve try

def test_an_interrupted_try_stops_signoff_and_the_runs_it_started(tmp_path):
    (tmp_path / "bin").mkdir()
    record = tmp_path / "held"
    fake = tmp_path / "bin" / "signoff"
    fake.write_text(f'#!/bin/sh\nsleep 1000 &\necho $$ $! >> "{record}"\nwait\n')
    fake.chmod(0o755)
    (tmp_path / "project").mkdir()
    driver, errors = start(tmp_path, "judge_driver.py", tmp_path / "project")
    try:
        assert poll(lambda: len(held(record)) == 2, 400), "the fake signoff did not start its run"
        started = held(record)
        os.kill(driver.pid, signal.SIGINT)
        assert poll(lambda: driver.poll() is not None and all(gone(pid) for pid in started), 100)
    finally:
        clean_up(driver, record)
    assert driver.returncode == 130
    assert errors.read_text() == "interrupted\n"


# the start of every command

HEAVY = ("argparse", "tomllib", "klayout", "tilesieve.kit", "tilesieve.template", "tilesieve.config")


def test_the_command_module_imports_nothing_heavy_before_its_handlers():
    program = f"import sys\nimport tilesieve.cli\nprint(sorted(set({HEAVY!r}) & set(sys.modules)))\n"
    result = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True)
    assert (result.returncode, result.stdout, result.stderr) == (0, "[]\n", "")


@pytest.mark.parametrize("module", ["tomllib", "tilesieve.kit", "argparse"])
@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["sigint", "sigterm"])
def test_a_signal_among_the_first_imports_stops_the_command_with_one_line(tmp_path, module, number):
    # a finder that signals the process as the module is first imported, which is where a signal in the
    # first tenth of a second of a command lands
    program = (f"import os, sys\n"
               f"class Signal:\n"
               f"    def find_spec(self, name, path=None, target=None):\n"
               f"        if name == {module!r}:\n"
               f"            os.kill(os.getpid(), {int(number)})\n"
               f"sys.meta_path.insert(0, Signal())\n"
               f"from tilesieve import cli\n"
               f"cli.ROOT = cli.Path({str(tmp_path)!r})\n"
               f"sys.exit(cli.main(['views']))\n")
    result = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True, cwd=tmp_path)
    assert (result.returncode, result.stderr) == (130, "tilesieve views: interrupted\n")
