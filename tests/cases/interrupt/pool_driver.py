import signal
import sys
from pathlib import Path

from tilesieve.char import spice


class Corner:
    vdd = 1.2
    temp = 25.0

    def models(self):
        return Path("cornerMOSlv.lib"), "mos_tt", Path("psp103.osdi")


# a parent that ignores SIGINT passes that on, and the test must still reach the pool with it
signal.signal(signal.SIGINT, signal.default_int_handler)

folder = Path(sys.argv[1])
jobs = [(spice.Job(f"run{number}", [], []), Corner(), folder / "netlist.spice", folder / f"run{number}")
        for number in range(6)]
try:
    spice.run_all(jobs, 2)
except KeyboardInterrupt:
    print("interrupted", file=sys.stderr)
    sys.exit(130)
