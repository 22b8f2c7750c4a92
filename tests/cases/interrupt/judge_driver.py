import signal
import sys
from pathlib import Path

from tilesieve.layout import candidate

# a parent that ignores SIGINT passes that on, and the test must still reach the judge with it
signal.signal(signal.SIGINT, signal.default_int_handler)

try:
    candidate.judge(Path(sys.argv[1]))
except KeyboardInterrupt:
    print("interrupted", file=sys.stderr)
    sys.exit(130)
