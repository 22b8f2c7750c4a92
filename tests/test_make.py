import os
import re
import shutil
import signal
import subprocess
import sys
import time
import uuid
from pathlib import Path

import pytest

from tilesieve.block import flow
from polling import poll

REPO = Path(__file__).resolve().parent.parent
STAGE_LINE = re.compile(r"stage (\S+): wall \d+\.\d{3} s, cpu \d+\.\d{3} s user \+ \d+\.\d{3} s system")

# what the Makefile, tools/stage and the fakes call besides the fakes, linked into the bench's only PATH folder
BASICS = ["make", "bash", "env", "seq", "nproc", "time", "true", "rm", "mkdir", "cp", "touch", "cat", "tee", "tail",
          "sleep"]
FLOW_TOOLS = ["openroad", "yosys", "klayout", "iverilog", "vvp"]

FLOW_MAKEFILE = """\
RESULTS := results/ihp-sg13g2/ti_block/base
LOGS := logs/ihp-sg13g2/ti_block/base

all:
\tmkdir -p $(RESULTS) $(LOGS)
\t$(FLOW_HOME)/scripts/synth.sh $(FLOW_HOME)/scripts/synth_canonicalize.tcl ./$(LOGS)/1_1_yosys_canonicalize.log
\t$(FLOW_HOME)/scripts/flow.sh 2_1_floorplan floorplan
\t$(FLOW_HOME)/scripts/flow.sh 5_2_route detail_route
\t(klayout -zz -rd out_file=$(RESULTS)/6_1_merged.gds) 2>&1 | tee $(CURDIR)/$(LOGS)/6_1_merge.log
\ttouch $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(RESULTS)/6_final.v
"""
FLOW_STEPS = ["block flow: 1_1_yosys_canonicalize (synth_canonicalize.tcl)",
              "block flow: 2_1_floorplan (floorplan.tcl)",
              "block flow: 5_2_route (detail_route.tcl)",
              "block flow: 6_1_merge"]


def alive(pid: int) -> bool:
    try:
        return Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()[0] != "Z"
    except OSError:
        return False


def marked(mark: bytes) -> list[int]:
    """Every live process whose environment holds mark, which each process of a bench's run inherits."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            environ = (entry / "environ").read_bytes()
        except OSError:
            continue
        if mark in environ.split(b"\0") and alive(int(entry.name)):
            found.append(int(entry.name))
    return found


def script(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(0o755)


def fake_python(path: Path, missing: str = "") -> None:
    """A PYTHON_EXE that answers make's check of a running Python, and fails to import the module missing."""
    fails = f'case "$*" in *{missing}*) exit 1;; esac\n' if missing else ""
    script(path, f'#!/bin/sh\n{fails}[ "$*" != "-c print(\\"python\\")" ] || echo python\n')


class Bench:
    """A copy of the Makefile and tools/stage in folder/project, with fake tools on folder/bin alone.

    The fake tilesieve holds two ngspice runs in `char`, and the fake openroad holds a flow step, while
    folder/hold-WHAT exists; each held process records its pid in folder/held. Every call of a fake that
    stands for a step of the run is written to folder/calls.
    """

    def __init__(self, folder: Path):
        self.folder = folder
        self.project = folder / "project"
        self.bin = folder / "bin"
        self.mark_name, self.mark_value = "TILESIEVE_MAKE_TEST", uuid.uuid4().hex
        self.calls = folder / "calls"
        self.record = folder / "held"
        self.stdout = folder / "stdout"
        self.stderr = folder / "stderr"
        self.made = []

        for path in ("Makefile", "tools/stage", "pyproject.toml", "block/config.mk", "signoff/pending"):
            (self.project / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(REPO / path, self.project / path)
        (folder / "pdk" / "ihp-sg13g2").mkdir(parents=True)

        self.bin.mkdir()
        for name in BASICS:
            found = shutil.which(name)
            assert found, f"{name} is not on PATH; the bench links it"
            (self.bin / name).symlink_to(found)
        (folder / "hold").mkdir()
        for name in ("ngspice", "openroad"):
            (folder / "hold" / name).symlink_to(shutil.which("sleep"))
        for name in FLOW_TOOLS:
            script(self.bin / name, f'#!/bin/sh\necho "{name} $*" >> "{self.calls}"\n')
        script(self.bin / "openroad", f"""#!/bin/sh
echo "openroad $*" >> "{self.calls}"
if [ -e "{folder}/hold-$1" ]; then echo $$ >> "{self.record}"; exec "{folder}/hold/openroad" 1000; fi
[ ! -e "{folder}/fail-$1" ]
""")
        script(self.bin / "signoff", f'#!/bin/sh\necho "signoff $*" >> "{self.calls}"\n')
        fake_python(self.bin / "python-exe")

        venv = folder / "venv"
        script(venv / "bin" / "python", f"""#!/bin/sh
echo "python $*" >> "{self.calls}"
if [ "$1 $2" = "-m tilesieve.block.flow" ]; then PYTHONPATH="{REPO}" exec "{sys.executable}" "$@"; fi
""")
        script(venv / "bin" / "tilesieve", f"""#!/bin/sh
echo "tilesieve $*" >> "{self.calls}"
if [ "$1" = char ] && [ -e "{folder}/hold-char" ]; then
    "{folder}/hold/ngspice" 1000 & echo $! >> "{self.record}"
    "{folder}/hold/ngspice" 1000 & echo $! >> "{self.record}"
    wait
fi
""")
        script(venv / "bin" / "pytest", f'#!/bin/sh\necho "pytest $*" >> "{self.calls}"\n')
        (venv / ".installed").touch()

        home = folder / "flow"
        (home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
        (home / "Makefile").write_text(FLOW_MAKEFILE)
        script(home / "scripts" / "flow.sh", '#!/bin/sh\necho "Running $2.tcl, stage $1"\nopenroad "$2"\n')
        script(home / "scripts" / "synth.sh", '#!/bin/sh\nyosys "$1"\n')

        self.env = {"PATH": str(self.bin), "PDK_ROOT": str(folder / "pdk"), "FLOW_HOME": str(home),
                    "PYTHON_EXE": str(self.bin / "python-exe"), self.mark_name: self.mark_value}

    def start(self, *arguments: str, env: dict | None = None) -> subprocess.Popen:
        """make in the project, in a process group of its own as a terminal's foreground job would be."""
        command = ["make", "--no-print-directory", "-C", str(self.project), f"VENV={self.folder / 'venv'}", *arguments]
        with self.stdout.open("w") as out, self.stderr.open("w") as errors:
            process = subprocess.Popen(command, env=self.env if env is None else env, stdin=subprocess.DEVNULL,
                                       stdout=out, stderr=errors, start_new_session=True)
        self.made.append(process)
        return process

    def run(self, *arguments: str, env: dict | None = None) -> subprocess.Popen:
        process = self.start(*arguments, env=env)
        assert poll(lambda: process.poll() is not None, 1200), "make did not end"
        return process

    def hold(self, what: str) -> None:
        (self.folder / f"hold-{what}").touch()

    def held(self) -> list[int]:
        return [int(line) for line in self.record.read_text().split()] if self.record.exists() else []

    def output(self) -> str:
        return self.stdout.read_text() + self.stderr.read_text()

    def called(self) -> list[str]:
        return self.calls.read_text().splitlines() if self.calls.exists() else []

    def left(self) -> list[int]:
        return marked(f"{self.mark_name}={self.mark_value}".encode())

    def clean_up(self) -> None:
        for process in self.made:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
        for pid in self.left():
            os.kill(pid, signal.SIGKILL)


@pytest.fixture
def bench(tmp_path):
    made = Bench(tmp_path)
    yield made
    made.clean_up()


def interrupt(process: subprocess.Popen, number: int) -> None:
    """SIGTERM to make's own process, or SIGINT to its whole process group, as a terminal sends it."""
    if number == signal.SIGTERM:
        os.kill(process.pid, number)
    else:
        os.killpg(process.pid, number)


SIGNALS = pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["sigterm", "sigint"])


# a signal during characterisation

@SIGNALS
def test_a_signal_during_characterisation_leaves_no_process_of_the_run(bench, number):
    bench.hold("char")
    make = bench.start("JOBS=2")
    assert poll(lambda: len(bench.held()) == 2 or make.poll() is not None, 400), bench.output()
    assert len(bench.held()) == 2, bench.output()
    assert all(alive(pid) for pid in bench.held())
    interrupt(make, number)
    assert poll(lambda: make.poll() is not None, 400), "make did not end"
    assert poll(lambda: not bench.left(), 100), f"left running: {bench.left()}"
    assert make.returncode != 0
    assert "tilesieve char --jobs 2" in bench.called()
    assert "stage characterisation: wall" in bench.stderr.read_text()


# a signal during the block's flow

@SIGNALS
@pytest.mark.parametrize("target", ["block-stages", "block"])
def test_a_signal_during_the_flow_leaves_no_process_of_the_run(bench, number, target):
    bench.hold("detail_route")
    make = bench.start(target, "JOBS=2")
    assert poll(lambda: len(bench.held()) == 1 or make.poll() is not None, 600), bench.output()
    assert len(bench.held()) == 1, bench.output()
    # the step is printed as it starts
    printed = poll(lambda: FLOW_STEPS[2] in bench.stdout.read_text(), 100)
    interrupt(make, number)
    assert poll(lambda: make.poll() is not None, 400), "make did not end"
    assert poll(lambda: not bench.left(), 100), f"left running: {bench.left()}"
    assert make.returncode != 0
    assert printed, bench.output()
    assert "block flow: interrupted; the flow's processes are stopped" in bench.stderr.read_text()
    assert not (bench.project / "build" / "block" / "6_final.odb").exists()


# the block's flow

def test_the_block_stage_prints_each_flow_step_as_it_starts(bench):
    make = bench.run("block-stages", "JOBS=2")
    assert make.returncode == 0, bench.output()
    printed = [line for line in bench.stdout.read_text().splitlines() if line.startswith("block flow: ")]
    assert printed == FLOW_STEPS + ["block flow: finished; its log is build/block/flow/flow.log"]
    log = (bench.project / "build" / "block" / "flow" / "flow.log").read_text()
    assert "Running detail_route.tcl, stage 5_2_route" in log
    assert "Running" not in bench.stdout.read_text()
    assert "openroad detail_route" in bench.called()
    assert sorted(path.name for path in (bench.project / "build" / "block").glob("6_final.*")) == [
        "6_final.gds", "6_final.odb", "6_final.v"]


def test_a_failed_flow_prints_the_end_of_its_log_and_names_it(bench):
    (bench.folder / "fail-detail_route").touch()
    make = bench.run("block-stages", "JOBS=2")
    assert make.returncode != 0
    out = bench.stdout.read_text()
    assert "Running detail_route.tcl, stage 5_2_route" in out
    assert FLOW_STEPS[3] not in out
    assert "block flow: the flow failed (exit 2); its log is build/block/flow/flow.log" in bench.stderr.read_text()
    assert "python -m tilesieve.block.used" not in " ".join(bench.called())
    assert not list((bench.project / "build" / "block").glob("6_final.*"))


@pytest.mark.parametrize("line, printed", [
    ("Running detail_route.tcl, stage 5_2_route", "5_2_route (detail_route.tcl)"),
    ("flow/scripts/synth.sh flow/scripts/synth.tcl ./logs/ihp-sg13g2/ti_block/base/1_2_yosys.log",
     "1_2_yosys (synth.tcl)"),
    ("        -r flow/util/def2stream.py) 2>&1 | tee project/build/block/flow/logs/ihp-sg13g2/ti_block/base/"
     "6_1_merge.log", "6_1_merge"),
    ("[INFO GRT-0101] Running extra iterations to remove overflow.", None),
    ("cp ./results/ihp-sg13g2/ti_block/base/5_route.sdc ./results/ihp-sg13g2/ti_block/base/6_final.sdc", None),
    ("Log                        Elapsed/s Peak Memory/MB  sha1sum .odb [0:20)", None),
])
def test_a_step_is_read_from_the_line_that_starts_it(line, printed):
    assert flow.step(line) == printed


def test_the_flow_is_given_the_tools_of_path_and_none_of_the_calling_make_s_flags(tmp_path):
    for name in FLOW_TOOLS:
        script(tmp_path / name, "#!/bin/sh\n")
    base = {"PATH": str(tmp_path), "MAKEFLAGS": "-j4", "MFLAGS": "-j4", "MAKELEVEL": "1", "OPENROAD_EXE": "given"}
    env = flow.environment(base)
    assert env == {"PATH": str(tmp_path), "OPENROAD_EXE": "given", "YOSYS_EXE": str(tmp_path / "yosys"),
                   "KLAYOUT_CMD": str(tmp_path / "klayout")}
    (tmp_path / "yosys").unlink()
    with pytest.raises(flow.FlowError, match=r"^yosys is not on PATH; the block's flow runs it$"):
        flow.environment(base)


@pytest.mark.parametrize("home, line", [
    (None, "block flow: FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"),
    ("empty", "block flow: FLOW_HOME ({home}) has no platforms/ihp-sg13g2"),
    ("no-makefile", "block flow: FLOW_HOME ({home}) holds no Makefile of the flow"),
])
def test_the_flow_module_refuses_a_wrong_flow_home_with_one_line(tmp_path, monkeypatch, capsys, home, line):
    folder = tmp_path / "flow"
    (folder / "platforms" / ("ihp-sg13g2" if home == "no-makefile" else "other")).mkdir(parents=True)
    if home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", str(folder))
    assert flow.main([str(tmp_path / "config.mk"), str(tmp_path / "run")]) == 1
    assert capsys.readouterr().err == line.format(home=folder) + "\n"
    assert not (tmp_path / "run").exists()


# the environment, before the first stage

def flow_home_without(bench, name: str) -> str:
    home = bench.folder / "broken-flow"
    shutil.copytree(bench.folder / "flow", home)
    if name == "platform":
        shutil.rmtree(home / "platforms" / "ihp-sg13g2")
    else:
        (home / name).unlink()
    return str(home)


def without(bench, variable: str) -> dict:
    return {name: value for name, value in bench.env.items() if name != variable}


@pytest.mark.parametrize("target, change, line", [
    ("block", {"FLOW_HOME": "/nokit-flow"}, "make: FLOW_HOME (/nokit-flow) holds no Makefile of the flow"),
    ("block-stages", {"FLOW_HOME": "/nokit-flow"}, "make: FLOW_HOME (/nokit-flow) holds no Makefile of the flow"),
    ("test", {"FLOW_HOME": "/nokit-flow"}, "make: FLOW_HOME (/nokit-flow) holds no Makefile of the flow"),
    ("block", {"FLOW_HOME": None},
     "make: FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"),
    ("block", {"FLOW_HOME": "platform"}, "make: FLOW_HOME ({home}) has no platforms/ihp-sg13g2"),
    ("test", {"PYTHON_EXE": None}, "make: PYTHON_EXE is not set; it must name the Python with the klayout module "
                                   "that runs the kit's DRC and LVS decks and the flow's scripts"),
    ("test", {"PYTHON_EXE": "/nokit-python"}, "make: PYTHON_EXE (/nokit-python) does not run as a Python"),
    ("test", {"PYTHON_EXE": "true"}, "make: PYTHON_EXE ({python}) does not run as a Python"),
    ("test", {"PYTHON_EXE": "klayout"},
     "make: PYTHON_EXE ({python}) cannot import klayout, which the kit's DRC and LVS decks need"),
    ("block", {"PYTHON_EXE": "yaml"},
     "make: PYTHON_EXE ({python}) cannot import yaml, with which the flow reads its defaults"),
], ids=["block-flow-home", "block-stages-flow-home", "test-flow-home", "flow-home-unset", "no-platform",
        "python-exe-unset", "python-exe-missing", "python-exe-not-python", "python-exe-without-klayout",
        "python-exe-without-yaml"])
def test_a_wrong_environment_stops_make_with_one_line_before_the_first_stage(bench, target, change, line):
    env = dict(bench.env)
    python = bench.bin / "python-without"
    for name, value in change.items():
        if value is None:
            del env[name]
        elif value == "platform":
            env[name] = flow_home_without(bench, "platform")
        elif value in ("klayout", "yaml"):
            fake_python(python, value)
            env[name] = str(python)
        elif value == "true":
            script(python, "#!/bin/sh\nexit 0\n")
            env[name] = str(python)
        else:
            env[name] = value
    make = bench.run(target, "JOBS=2", env=env)
    assert make.returncode != 0
    assert bench.stdout.read_text() == line.format(home=env.get("FLOW_HOME"), python=python) + "\n"
    assert "stage " not in bench.stderr.read_text()
    assert bench.called() == []


@pytest.mark.parametrize("tool", FLOW_TOOLS + ["time"])
@pytest.mark.parametrize("target", ["block", "test"])
def test_a_missing_tool_of_the_flow_stops_make_before_the_first_stage(bench, tool, target):
    (bench.bin / tool).unlink()
    make = bench.run(target, "JOBS=2")
    assert make.returncode != 0
    use = "the block's flow times every step with it" if tool == "time" else "the block needs it"
    assert bench.stdout.read_text() == f"make: {tool} is not on PATH; {use}\n"
    assert "stage " not in bench.stderr.read_text()
    assert bench.called() == []


# every stage's time

def test_make_block_prints_the_time_of_every_stage(bench):
    make = bench.run("block", "JOBS=2")
    assert make.returncode == 0, bench.output()
    stages = [found.group(1) for found in map(STAGE_LINE.fullmatch, bench.stderr.read_text().splitlines()) if found]
    assert stages == ["layout", "extraction", "characterisation", "block"]
    steps = [call for call in bench.called() if call != "python -c "]
    assert steps[:3] == ["tilesieve layout --jobs 2", "signoff extract signoff/ti.toml", "tilesieve char --jobs 2"]


def test_make_test_prints_the_pending_list_after_a_failed_signoff(bench):
    script(bench.bin / "signoff", f'#!/bin/sh\necho "signoff $*" >> "{bench.calls}"\n[ "$1" != run ]\n')
    make = bench.run("test", "JOBS=2")
    assert make.returncode != 0
    stages = [found.group(1) for found in map(STAGE_LINE.fullmatch, bench.stderr.read_text().splitlines()) if found]
    assert stages == ["pytest", "layout", "extraction", "characterisation", "block", "decks", "signoff"]
    assert "signoff/pending (every figure not yet met" in bench.stdout.read_text()


# JOBS

@pytest.mark.parametrize("jobs", ["0", "257", "2 3", "abc", "-1", "%"])
def test_make_refuses_jobs_out_of_bounds_before_any_stage(bench, jobs):
    make = bench.run(f"JOBS={jobs}")
    assert make.returncode != 0
    assert f'JOBS must be a whole number from 1 to 256, not "{jobs}"' in bench.stderr.read_text()
    assert "stage " not in bench.stderr.read_text()
    assert bench.called() == []


@pytest.mark.parametrize("jobs", ["1", "256"])
def test_make_takes_jobs_within_bounds(bench, jobs):
    make = bench.run("-n", f"JOBS={jobs}")
    assert make.returncode == 0, bench.output()
    assert f"tilesieve char --jobs {jobs}" in bench.stdout.read_text()


# tools/stage

def stage(folder: Path, *command: str, new_session: bool = False) -> tuple[subprocess.Popen, Path]:
    errors = folder / "stage-stderr"
    with errors.open("w") as stream:
        process = subprocess.Popen([str(REPO / "tools" / "stage"), "demo", *command], stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT, start_new_session=new_session)
    return process, errors


def test_stage_passes_on_the_exit_status_and_prints_its_line(tmp_path):
    process, errors = stage(tmp_path, "sh", "-c", "echo said; exit 3")
    assert poll(lambda: process.poll() is not None, 200)
    assert process.returncode == 3
    assert errors.read_text().splitlines()[0] == "said"
    assert STAGE_LINE.fullmatch(errors.read_text().splitlines()[1]).group(1) == "demo"


def test_stage_counts_the_cpu_time_of_the_command_s_children(tmp_path):
    busy = "i=0; while [ $i -lt 200000 ]; do i=$((i + 1)); done"
    process, errors = stage(tmp_path, "sh", "-c", f"sh -c '{busy}'")
    assert poll(lambda: process.poll() is not None, 2000)
    assert process.returncode == 0
    found = re.fullmatch(r"stage demo: wall (\S+) s, cpu (\S+) s user \+ (\S+) s system", errors.read_text().strip())
    assert float(found.group(2)) + float(found.group(3)) > 0


def test_sigterm_to_the_stage_stops_its_command_and_what_the_command_left(tmp_path):
    record = tmp_path / "held"
    process, errors = stage(tmp_path, "sh", "-c", f'sleep 1000 & echo $$ $! > "{record}"; wait')
    assert poll(lambda: record.exists() and len(record.read_text().split()) == 2, 200)
    started = [int(pid) for pid in record.read_text().split()]
    os.kill(process.pid, signal.SIGTERM)
    try:
        assert poll(lambda: process.poll() is not None and not any(alive(pid) for pid in started), 200)
    finally:
        for pid in started:
            if alive(pid):
                os.kill(pid, signal.SIGKILL)
    assert process.returncode == 143
    assert STAGE_LINE.fullmatch(errors.read_text().strip())


def test_sigint_to_the_foreground_group_reaches_the_command_with_sigint_not_ignored(tmp_path):
    ready = tmp_path / "ready"
    program = (f"import pathlib, sys, time\n"
               f"status = pathlib.Path('/proc/self/status').read_text()\n"
               f"ignored = int(status.split('SigIgn:')[1].split()[0], 16)\n"
               f"pathlib.Path({str(ready)!r}).write_text(str(ignored >> 1 & 1))\n"
               f"try:\n"
               f"    for _ in range(100000):\n"
               f"        time.sleep(0.01)\n"
               f"except KeyboardInterrupt:\n"
               f"    print('interrupted')\n"
               f"    sys.exit(130)\n")
    process, errors = stage(tmp_path, sys.executable, "-c", program, new_session=True)
    try:
        assert poll(lambda: ready.exists() and ready.read_text(), 400)
        assert ready.read_text() == "0", "the command has SIGINT ignored"
        os.killpg(process.pid, signal.SIGINT)
        assert poll(lambda: process.poll() is not None, 200)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    assert process.returncode == 130
    lines = errors.read_text().splitlines()
    assert lines[0] == "interrupted"
    assert STAGE_LINE.fullmatch(lines[1])
