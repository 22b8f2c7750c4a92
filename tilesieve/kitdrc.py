"""Runs the kit's KLayout DRC deck as it is shipped and reads its report."""

import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from tilesieve import kit

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class DrcError(RuntimeError):
    pass


def markers(report: Path) -> list[tuple[str, db.DBox | None]]:
    """The rule and the bounding box in µm of every marker of a KLayout report database."""
    report = Path(report)
    if not report.is_file():
        raise DrcError(f"the kit's DRC report {report} is missing")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"the kit's DRC report {report.name} is not XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise DrcError(f"the kit's DRC report {report.name} is not a KLayout report database")
    if not root.find("categories").findall("category"):
        raise DrcError(f"the kit's DRC report {report.name} names no rule, so no rule ran")
    found = []
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if not name:
            raise DrcError(f"the kit's DRC report {report.name} has a marker without a rule")
        points = [db.DPoint(float(x), float(y))
                  for value in item.iter("value")
                  for x, y in re.findall(rf"({NUMBER}),({NUMBER})", value.text or "")]
        box = db.DBox()
        for point in points:
            box += point
        found.append((name, box if points else None))
    return found


def violations(report: Path) -> dict[str, int]:
    counts: dict[str, int] = {}
    for name, _ in markers(report):
        counts[name] = counts.get(name, 0) + 1
    return counts


def run(gds: Path, top: str, run_dir: Path, parts: int = 1) -> Path:
    """Run the kit's deck (no density) on one top cell and return its full report."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise DrcError("PYTHON_EXE is not set; it must name the Python that runs the kit's run_drc.py")
    deck = kit.drc_deck_path()
    if not deck.is_file():
        raise DrcError(f"the kit's DRC runner is missing: {deck}")
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise DrcError(f"no GDS to check: {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)

    done = subprocess.run([python, str(deck), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
                           "--no_density", f"--mp={parts}"],
                          cwd=deck.parent, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(done.stdout + done.stderr)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"the kit's DRC wrote {len(reports)} full reports, expected 1 (exit {done.returncode}); "
                       f"see {run_dir / 'run_drc.out'}")
    checked = ElementTree.parse(reports[0]).getroot().findtext("top-cell")
    if checked != top:
        raise DrcError(f"the kit's DRC checked the cell {checked}, not {top}")
    if done.returncode != 0 and not markers(reports[0]):
        raise DrcError(f"the kit's DRC exited with {done.returncode} and no marker; see {run_dir / 'run_drc.out'}")
    return reports[0]
