"""The block's ORFS flow, run in a session of its own with its whole output in flow.log."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from tilesieve import files
from tilesieve.block import platform

LOG = "flow.log"
TAIL = 40
PAUSE = 0.05
PAUSES = 100

# the tools that the flow runs for the block, found on PATH and given to ORFS by its own variables
TOOLS = {"OPENROAD_EXE": "openroad", "YOSYS_EXE": "yosys", "KLAYOUT_CMD": "klayout"}

# how a step shows in the flow's output as it starts: flow.sh names the OpenROAD script and the step,
# make echoes synth.sh with the Yosys script and the step's log, and a step run through tee names its log
STEPS = [
    (re.compile(r"Running (?P<script>[\w.-]+\.tcl), stage (?P<step>\w+)"), "{step} ({script})"),
    (re.compile(r"scripts/synth\.sh \S*?(?P<script>[\w.-]+\.tcl) \S*?(?P<step>\w+)\.log"), "{step} ({script})"),
    (re.compile(r"\| tee (-a )?\S*/logs/\S*?(?P<step>\w+)\.log\s*$"), "{step}"),
]


class FlowError(RuntimeError):
    pass


def step(line: str) -> str | None:
    """The step that a line of the flow's output starts, as printed, or None."""
    for pattern, form in STEPS:
        found = pattern.search(line)
        if found:
            return form.format(**found.groupdict())
    return None


def environment(base: dict) -> dict:
    """The flow's environment: no make variables of the calling make, and the tools of PATH."""
    env = {name: value for name, value in base.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    for variable, tool in TOOLS.items():
        found = shutil.which(tool, path=env.get("PATH"))
        if found is None:
            raise FlowError(f"{tool} is not on PATH; the block's flow runs it")
        env.setdefault(variable, found)
    return env


def alive(group: int) -> bool:
    try:
        os.killpg(group, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def stop(process: subprocess.Popen) -> None:
    """SIGTERM to the flow's process group, SIGKILL to what is left of it after PAUSES pauses."""
    for number in (signal.SIGTERM, signal.SIGKILL):
        try:
            os.killpg(process.pid, number)
        except ProcessLookupError:
            pass
        for _ in range(PAUSES):
            process.poll()
            if process.returncode is not None and not alive(process.pid):
                return
            time.sleep(PAUSE)
    process.wait()


def run(config: Path, folder: Path, cores: int, out=sys.stdout) -> int:
    """Run ORFS's make on config in folder and return its exit status, printing each step as it starts."""
    home = platform.flow_home()
    makefile = home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no Makefile of the flow")
    env = environment(dict(os.environ))
    folder.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={config}", f"NUM_CORES={cores}"]
    with (folder / LOG).open("wb") as log:
        # ORFS runs in a session of its own, so that the whole flow is stopped together and none of it reads
        # from or waits on the terminal
        process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            for raw in process.stdout:
                log.write(raw)
                log.flush()
                started = step(raw.decode(errors="replace"))
                if started:
                    print(f"block flow: {started}", file=out, flush=True)
            return process.wait()
        except BaseException:
            # a second signal must not cut the clean-up short
            for number in (signal.SIGINT, signal.SIGTERM):
                signal.signal(number, signal.SIG_IGN)
            stop(process)
            raise
        finally:
            process.stdout.close()


def tail(path: Path, count: int = TAIL) -> list[str]:
    try:
        return path.read_text(errors="replace").splitlines()[-count:]
    except OSError:
        return []


def cores(text: str) -> int:
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"must be a whole number of at least 1, not {text!r}")
    return int(text)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tilesieve.block.flow",
                                     description="Run the block's ORFS flow in FOLDER, its output in FOLDER/flow.log.")
    parser.add_argument("config", type=Path, help="the design configuration of ORFS (block/config.mk)")
    parser.add_argument("folder", type=Path, help="the flow's folder (build/block/flow)")
    parser.add_argument("--cores", type=cores, default=os.cpu_count(), help="threads of the flow (default: one a core)")
    args = parser.parse_args(argv)
    log = args.folder / LOG

    previous = signal.signal(signal.SIGTERM, _terminate)
    try:
        status = run(args.config.resolve(), args.folder, args.cores)
    except (FlowError, platform.PlatformError) as error:
        print(f"block flow: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("block flow: interrupted; the flow's processes are stopped", file=sys.stderr)
        return 130
    except OSError as error:
        print(f"block flow: {error}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)
    if status != 0:
        for line in tail(log):
            print(line)
        print(f"block flow: the flow failed (exit {status}); its log is {log}", file=sys.stderr)
        return 1
    print(f"block flow: finished; its log is {log}")
    return 0


def _terminate(number, frame):
    raise KeyboardInterrupt(signal.Signals(number).name)


if __name__ == "__main__":
    sys.exit(files.run_command("block flow", main))
