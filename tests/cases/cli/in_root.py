"""Runs the tilesieve command on the project copy named by the first argument, as a user would run it there."""

import sys
from pathlib import Path

from tilesieve import cli

cli.ROOT = Path(sys.argv[1]).resolve()
sys.exit(cli.main(sys.argv[2:]))
