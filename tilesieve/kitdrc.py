"""Runs the kit's KLayout DRC deck as it is shipped and reads its report."""

import os
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from tilesieve import kit


class DrcError(RuntimeError):
    pass


def violations(report: Path) -> dict[str, int]:
    """Count of markers for each rule in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except (FileNotFoundError, ElementTree.ParseError) as error:
        raise DrcError(f"cannot read DRC report {report}: {error}") from None
    items = root.find("items")
    if items is None:
        raise DrcError(f"DRC report {report} has no items section")
    counts: dict[str, int] = {}
    for item in items.findall("item"):
        category = item.findtext("category", "").strip().strip("'")
        if not category:
            raise DrcError(f"DRC report {report} has an item without a rule")
        counts[category] = counts.get(category, 0) + 1
    return counts


def run(gds: Path, top: str, run_dir: Path, python: str | None = None) -> dict[str, int]:
    """Run the kit's deck on one cell (no density, one part) and return its violations."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise DrcError(f"no GDS to check: {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    python = python or os.environ.get("PYTHON_EXE") or "python3"
    command = [python, str(kit.drc_deck_path()), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={run_dir}", "--no_density", "--mp=1"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(result.stdout + result.stderr)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if result.returncode != 0 and not reports:
        raise DrcError(f"the kit's DRC failed on {gds} (exit {result.returncode}); see {run_dir}/run_drc.out")
    if not reports:
        raise DrcError(f"the kit's DRC wrote no report for {gds}; see {run_dir}/run_drc.out")
    counts: dict[str, int] = {}
    for report in reports:
        for rule, count in violations(report).items():
            counts[rule] = counts.get(rule, 0) + count
    return counts
