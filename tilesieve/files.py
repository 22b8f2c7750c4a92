"""Files that tilesieve writes: named from the project's root, dated, and put in place whole; and its output."""

import os
import signal
import sys
import time
from pathlib import Path


class MoveError(RuntimeError):
    """A move of move_together that failed, after moved others had been put in place."""

    def __init__(self, moved: int, target: Path, error: OSError):
        super().__init__(f"could not be replaced ({error})")
        self.moved = moved
        self.target = target


def shown(path: Path, root: Path) -> str:
    return str(path.relative_to(root) if path.is_relative_to(root) else path)


def future(path: Path, now: int) -> str:
    """The words for a file dated after now, which no rebuild makes older; empty for any other file."""
    stamp = path.stat().st_mtime_ns
    if stamp <= now:
        return ""
    return (f", which is dated in the future ({time.strftime('%Y-%m-%d %H:%M:%S', time.localtime(stamp / 1e9))}); "
            f"set its time with `touch` or set the clock right, because rebuilding does not help")


def dated(start: int, paths: list[Path]) -> None:
    """Dates the files of a step at the time the step started, so that a source edited while it ran is newer."""
    for path in paths:
        os.utime(path, ns=(start, start))


def write_whole(path: Path, data: bytes) -> None:
    """Writes a file beside its place and then moves it there, so that a run killed meanwhile leaves no file
    cut short."""
    partial = path.with_name(f".{path.name}.writing")
    partial.write_bytes(data)
    os.replace(partial, path)


def move_together(moves: list[tuple[Path, Path]]) -> None:
    """Moves each file to its place, with SIGINT and SIGTERM held back until the last one is there."""
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
    try:
        for number, (source, target) in enumerate(moves):
            try:
                os.replace(source, target)
            except OSError as error:
                raise MoveError(number, target, error) from None
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)


def mute() -> None:
    """Sends what is left to print to /dev/null, once the reader of the output has gone."""
    devnull = os.open(os.devnull, os.O_WRONLY)
    os.dup2(devnull, sys.stdout.fileno())
    os.close(devnull)


def run_command(name: str, main) -> int:
    """Runs a command's main() and flushes its output, so that a reader gone before the end stops it with
    one line and exit status 1, whether the output is buffered or not."""
    try:
        status = main()
        sys.stdout.flush()
        return status
    except BrokenPipeError:
        mute()
        print(f"{name}: its output was closed before the end", file=sys.stderr)
        return 1
