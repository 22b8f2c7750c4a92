"""ngspice runs of the characteriser: one process a folder, one thread a process, a pool of one worker a core."""

import heapq
import math
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from tilesieve.char.corners import Corner

FIGURE = re.compile(r"^@@ (\S+) (\S+)\s*$")
ERROR = re.compile(r"^(Error|ERROR)\b|\bfatal\b|doAnalyses: |simulation\(s\) aborted|"
                   r"Timestep too small|no such vector|Singular matrix", re.IGNORECASE)


# every run stops a third of a picosecond off the grid of whole steps from a breakpoint, because ngspice
# stops with "Timestep too small" when such steps reach the stop time to within rounding
STOP_OFFSET_NS = 1e-3 / 3


class SpiceError(RuntimeError):
    pass


class Stopped(Exception):
    """A run that its pool refused to start, because the batch is stopping."""


class Processes:
    """The ngspice processes of a pool, started, counted and killed under the pool's lock."""

    def __init__(self, lock: threading.Condition, stopping: Callable):
        self.lock = lock
        self.stopping = stopping
        self.running = set()

    def start(self, *args, **options) -> subprocess.Popen:
        # the check and the registration share one hold of the lock, so that a stop either comes before the
        # start and refuses it, or after it and kills the process
        with self.lock:
            if self.stopping():
                raise Stopped()
            process = subprocess.Popen(*args, **options)
            self.running.add(process)
            return process

    def release(self, process: subprocess.Popen) -> None:
        with self.lock:
            self.running.discard(process)

    def kill(self) -> None:
        with self.lock:
            for process in self.running:
                try:
                    process.kill()
                except OSError:
                    pass


# the pool of the calling worker thread, so that run() keeps its signature for callers and fakes
_worker = threading.local()


def seconds(value_ns: float) -> str:
    """A time in ns as ngspice reads it in seconds, on a grid of whole femtoseconds.

    Times that should coincide then do so to within rounding, which ngspice treats as equal: a time
    step that ends a few zeptoseconds short of a breakpoint leaves a sliver that it cannot converge on.
    """
    return f"{round(value_ns * 1e6) / 1e15:.15g}"


@dataclass
class Job:
    name: str  # folder name, unique within a cell and corner
    circuit: list  # netlist lines after the header
    control: list  # control lines after the set-up
    expect: list = field(default_factory=list)  # figure names that must be printed
    title: str = ""


@dataclass
class Follow:
    """A job that is built from the figures of earlier runs of the same batch, once those have run."""
    name: str
    after: tuple  # the earlier runs: entry indices for run_all, job names within a cell for the callers
    build: Callable  # list of their figures, in the order of after -> Job


def header(title: str, corner: Corner, netlist: Path) -> list[str]:
    library, section, _ = corner.models()
    return [title,
            f".lib {library} {section}",
            f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def deck(job: Job, corner: Corner, netlist: Path) -> str:
    _, _, osdi = corner.models()
    lines = header(job.title or f"* {job.name}", corner, netlist)
    lines += job.circuit
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1"]
    lines += job.control
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def echo(name: str, vector: str) -> str:
    """A control line that prints one figure for the reader below."""
    return f'echo "@@ {name} $&{vector}"'


def read_figures(log: str, expect: list[str], where: str) -> dict[str, float]:
    figures = {}
    for line in log.splitlines():
        if ERROR.search(line) and not line.startswith("@@"):
            raise SpiceError(f"{where}: ngspice reports: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise SpiceError(f"{where}: figure {name} is {text!r}, not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{where}: figure {name} is {text}")
            if name in figures:
                raise SpiceError(f"{where}: figure {name} is printed twice")
            figures[name] = value
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{where}: ngspice printed no {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
                         + " (a failed measurement or an aborted run; see the log)")
    return figures


def run(job: Job, corner: Corner, netlist: Path, folder: Path) -> dict[str, float]:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck(job, corner, netlist))
    processes = getattr(_worker, "processes", None)
    start = subprocess.Popen if processes is None else processes.start
    # -n keeps a user's or the kit's .spiceinit out, so every run sees the same options
    process = start([ngspice, "-n", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                    text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        if processes is not None:
            processes.release(process)
    log = stdout + stderr
    (folder / "run.log").write_text(log)
    where = str(folder / "run.log")
    if process.returncode != 0:
        lines = [line.strip() for line in log.splitlines() if line.strip()]
        first = next((line for line in lines if ERROR.search(line)), None)
        first = first or (f"no error line; its last line: {lines[-1]}" if lines else "no output")
        raise SpiceError(f"{where}: ngspice exited with {process.returncode}: {first}")
    return read_figures(log, job.expect, where)


def run_all(jobs: list, workers: int, finished: Callable | None = None) -> list:
    """Runs (job, corner, netlist, folder) tuples, one ngspice process each, and returns their figures in order.

    A job may be a Follow, which starts once the runs that it names have given their figures. The pool takes
    the ready run with the longest chain of followers first, then the earliest. The first fault stops the
    lot: no run starts after it, and the fault of the earliest entry that failed is raised.

    finished(index, seconds) is called in the worker, with the pool's lock held, once an entry's figures are
    stored; seconds is the wall time of its run, and a fault of the call stops the batch as a failed run does.
    An interrupt of the waiting caller (SIGINT, or SIGTERM when called from the main thread) stops the pool,
    kills every ngspice process that it started and is raised once the workers have returned.
    """
    count = len(jobs)
    waiting = {}  # entry: indices of the runs it still waits for
    followers = {index: [] for index in range(count)}
    for index, entry in enumerate(jobs):
        if isinstance(entry[0], Follow):
            after = tuple(entry[0].after)
            bad = [number for number in after if not (isinstance(number, int) and 0 <= number < index)]
            if not after or bad:
                raise SpiceError(f"{entry[3]}: a follower must name earlier entries of the batch, not {after}")
            waiting[index] = set(after)
            for number in set(after):
                followers[number].append(index)
    chain = [1] * count
    for index in reversed(range(count)):
        chain[index] += max((chain[number] for number in followers[index]), default=0)

    results, faults = [None] * count, {}
    ready = [(-chain[index], index) for index in range(count) if index not in waiting]
    heapq.heapify(ready)
    lock = threading.Condition()
    state = {"running": 0, "left": count, "stop": False}
    processes = Processes(lock, lambda: state["stop"] or bool(faults))

    def work():
        _worker.processes = processes
        while True:
            with lock:
                while not ready and state["running"] and not faults and not state["stop"]:
                    lock.wait()
                if faults or state["stop"] or not ready:
                    lock.notify_all()
                    return
                _, index = heapq.heappop(ready)
                state["running"] += 1
            entry = jobs[index]
            try:
                job = entry[0]
                if isinstance(job, Follow):
                    job = job.build([results[number] for number in job.after])
                start = time.monotonic()
                figures = run(job, *entry[1:])
                elapsed = time.monotonic() - start
            except Stopped:
                with lock:
                    state["running"] -= 1
                    lock.notify_all()
                return
            except BaseException as error:  # the batch stops on any fault, and the caller sees it
                with lock:
                    faults[index] = error
                    state["running"] -= 1
                    lock.notify_all()
                return
            with lock:
                results[index] = figures
                state["running"] -= 1
                state["left"] -= 1
                for number in followers[index]:
                    waiting[number].discard(index)
                    if not waiting[number]:
                        del waiting[number]
                        heapq.heappush(ready, (-chain[number], number))
                try:
                    if finished is not None:
                        finished(index, elapsed)
                except BaseException as error:
                    faults[index] = error
                lock.notify_all()

    threads = [threading.Thread(target=work, name=f"ngspice-{number}")
               for number in range(max(1, min(workers, count)))]
    main = threading.current_thread() is threading.main_thread()
    if main:
        previous = signal.signal(signal.SIGTERM, _terminate)
    try:
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    except BaseException:
        with lock:
            state["stop"] = True
            lock.notify_all()
        processes.kill()
        for thread in threads:
            if thread.ident is not None:
                thread.join()
        raise
    finally:
        if main:
            signal.signal(signal.SIGTERM, signal.SIG_DFL if previous is None else previous)
    if faults:
        raise faults[min(faults)]
    if state["left"]:
        raise SpiceError(f"{state['left']} runs of the batch never started")
    return results


def _terminate(number, frame):
    raise KeyboardInterrupt(f"signal {signal.Signals(number).name}")
