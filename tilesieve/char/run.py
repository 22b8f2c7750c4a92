"""`tilesieve char`: Liberty of the library at every corner, from the netlists that `signoff extract` writes."""

import time
from pathlib import Path

from tilesieve.char import cells, corners, liberty

ROOT = Path(__file__).resolve().parent.parent.parent


def library(cell_list: list[str], workers: int | None = None, root: Path = ROOT, limits: Path | None = None,
            only: list[str] | None = None, out: Path | None = None) -> list[Path]:
    """Characterises the cells at each corner (or those named in only) and writes one Liberty file a corner."""
    repeated = sorted({cell for cell in cell_list if cell_list.count(cell) > 1})
    if repeated:
        raise cells.CharError(f"cells named more than once: {', '.join(repeated)}")
    workers = workers or cells.workers()
    areas = liberty.lef_areas(root / "build" / "lef" / "ti.lef")
    missing = [cell for cell in cell_list if cell not in areas]
    if missing:
        raise cells.CharError(f"build/lef/ti.lef has no MACRO for {', '.join(missing)}")
    out = out or root / "build" / "lib"
    written = []
    for corner in corners.read(limits or root / "signoff" / "ti.limits.toml"):
        if only and corner.name not in only:
            continue
        start = time.monotonic()
        results = cells.characterise(cell_list, corner, root / "cells", root / "build" / "extracted",
                                     root / "build" / "char", workers, areas)
        path = out / f"{corner.library}.lib"
        liberty.write(path, corner, results, "build/extracted/CELL.spice (signoff extract)")
        print(f"{corner.name}: wrote {path.relative_to(root)} ({len(results)} cells, "
              f"{time.monotonic() - start:.1f} s wall with {workers} workers)")
        written.append(path)
    return written
