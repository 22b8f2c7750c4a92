import fcntl
import os
import pickle
import shutil

import pytest

from tilesieve.char import cells

# the groups that take longest, started first so that none is left running alone at the end of a parallel run
FIRST = ["sequential_characterised", "sequential_held", "sequential_delayed", "sequential_neighbours",
         "tests/test_candidate.py", "tests/test_kit_second_simulation.py", "tests/test_interrupt.py"]


def pytest_xdist_auto_num_workers(config):
    """One worker for each core that pytest may run on, which taskset narrows and the machine's count does not."""
    return len(os.sched_getaffinity(0))


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    # a module runs on one worker, so that its module fixtures are made once; a test with its own group leaves it
    for item in items:
        if item.get_closest_marker("xdist_group") is None:
            item.add_marker(pytest.mark.xdist_group(item.nodeid.split("::")[0]))

    # each worker sends the same order, and loadgroup hands out its groups in that order
    if os.environ.get("PYTEST_XDIST_WORKER"):
        def rank(item):
            mark = item.get_closest_marker("xdist_group")
            group = mark.args[0] if mark.args else mark.kwargs.get("name")
            return FIRST.index(group) if group in FIRST else len(FIRST)

        items.sort(key=rank)


@pytest.fixture(scope="session", autouse=True)
def make_of_its_own():
    """The tests' own runs of make see none of the variables of a make that runs pytest (make test JOBS=2)."""
    with pytest.MonkeyPatch.context() as patch:
        for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS"):
            patch.delenv(name, raising=False)
        yield


@pytest.fixture(scope="session", autouse=True)
def ngspice_share():
    """Shares the cores among the workers of a parallel run, so that the pools of all of them take a core each."""
    count = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    share = max(1, len(os.sched_getaffinity(0)) // count)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cells, "workers", lambda: share)
        yield share


@pytest.fixture(scope="session")
def made_once(tmp_path_factory):
    """build(folder) run once for the whole session under each name, and a copy of its result for every caller.

    The first worker to ask builds it under a lock in the folder that all workers of a parallel run share, and
    the others wait for it and read what it left there.
    """
    shared = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        shared = shared.parent

    def made(name, build):
        folder, result = shared / name, shared / f"{name}.pickle"
        with open(shared / f"{name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not result.exists():
                # a build that failed left its folder, and the next caller builds again from nothing
                shutil.rmtree(folder, ignore_errors=True)
                folder.mkdir()
                scratch = shared / f"{name}.pickle.new"
                scratch.write_bytes(pickle.dumps(build(folder)))
                scratch.replace(result)
        return pickle.loads(result.read_bytes())

    return made
