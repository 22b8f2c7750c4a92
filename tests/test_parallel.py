import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tilesieve.char import cells
from polling import poll

ROOT = Path(__file__).resolve().parent.parent


# the workers

def run_pytest(tmp_path, cores, *arguments):
    """pytest of this project, bare but for its arguments, held to the given cores."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("PYTEST_")}
    return subprocess.run([sys.executable, "-m", "pytest", "-v", "-p", "no:cacheprovider", "--basetemp",
                           str(tmp_path / "run"), *arguments], cwd=ROOT, env=environment, capture_output=True,
                          text=True, preexec_fn=lambda: os.sched_setaffinity(0, cores))


def test_a_bare_run_takes_a_worker_for_each_core_it_may_run_on_and_keeps_each_module_on_one(tmp_path):
    cores = sorted(os.sched_getaffinity(0))[:2]
    result = run_pytest(tmp_path, cores, "tests/test_faults.py", "tests/test_fit.py")
    assert result.returncode == 0, result.stdout + result.stderr
    count = len(cores)
    assert f"created: {count}/{count} worker" in result.stdout, result.stdout
    ran = re.findall(r"^\[(gw\d+)\] \[ *\d+%\] PASSED (tests/\w+\.py)::", result.stdout, re.MULTILINE)
    assert {module for _, module in ran} == {"tests/test_faults.py", "tests/test_fit.py"}, result.stdout
    for module in ("tests/test_faults.py", "tests/test_fit.py"):
        assert len({worker for worker, found in ran if found == module}) == 1, result.stdout


def test_make_gives_pytest_jobs_workers_and_otherwise_leaves_the_count_to_it():
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def commands(target, *variables):
        result = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(ROOT), target, *variables],
                                capture_output=True, text=True, env=environment)
        assert result.returncode == 0, result.stdout + result.stderr
        return [line.rstrip() for line in result.stdout.splitlines() if "bin/pytest" in line]

    for target, before in (("pytest", ""), ("test", "tools/stage pytest ")):
        assert commands(target, "JOBS=3") == [f"{before}.venv/bin/pytest -q -n 3"]
        assert commands(target) == [f"{before}.venv/bin/pytest -q"]


def test_the_pools_of_every_worker_together_take_a_core_each(ngspice_share):
    count = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    cores = len(os.sched_getaffinity(0))
    assert cells.workers() == ngspice_share >= 1
    assert cells.workers() * count <= max(cores, count)


# a result made once for the session

def test_each_caller_gets_its_own_copy_of_one_build(made_once):
    builds = []

    def build(folder):
        builds.append(folder)
        (folder / "made").write_text("once")
        return {"folder": folder, "values": [1]}

    first = made_once("parallel_copies", build)
    first["values"].append(2)
    second = made_once("parallel_copies", build)
    assert len(builds) == 1 and second == {"folder": builds[0], "values": [1]}
    assert (builds[0] / "made").read_text() == "once"


def test_callers_at_once_wait_for_the_one_build(made_once):
    called, builds = [], []

    def call(number):
        called.append(number)
        return made_once("parallel_at_once", build)

    def build(folder):
        builds.append(folder)
        assert poll(lambda: len(called) == 4, 400), "the other callers did not call"
        # callers that the lock did not hold back would start a build of their own here
        poll(lambda: len(builds) > 1, 10)
        return len(builds)

    with ThreadPoolExecutor(max_workers=4) as pool:
        found = list(pool.map(call, range(4)))
    assert found == [1, 1, 1, 1] and len(builds) == 1


def test_a_build_that_fails_leaves_nothing_and_the_next_caller_builds_again(made_once):
    def failing(folder):
        (folder / "part").write_text("half")
        raise RuntimeError("the build failed")

    with pytest.raises(RuntimeError, match="the build failed"):
        made_once("parallel_failed", failing)
    assert made_once("parallel_failed", lambda folder: sorted(path.name for path in folder.iterdir())) == []
