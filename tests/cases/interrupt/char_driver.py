import signal
import sys
from pathlib import Path

import tilesieve.cli
from tilesieve.char import run

root = Path(sys.argv[1]).resolve()
tilesieve.cli.ROOT = root

# a cli that took its paths at import would characterise into the project's own build, so it is refused
library = run.library


def guarded(*args, **options):
    given = Path(options.get("root", args[2] if len(args) > 2 else run.ROOT)).resolve()
    if given != root:
        raise SystemExit(f"char_driver: tilesieve char characterises under {given}, not under {root}")
    return library(*args, **options)


run.library = guarded

# a parent that ignores SIGINT passes that on, and the test must still reach tilesieve char with it
signal.signal(signal.SIGINT, signal.default_int_handler)

sys.exit(tilesieve.cli.main(["char", "--jobs", "2"]))
