"""`tilesieve char`: Liberty of the library at every corner, from the netlists that `signoff extract` writes."""

import time
from pathlib import Path

from tilesieve import datasheet, kit
from tilesieve.char import cells, corners, liberty

ROOT = Path(__file__).resolve().parent.parent.parent
# the kit's counterparts of the ti cells, characterised by the same code for reports/kit_compare.md
KIT_PREFIX = "kit"


def library(cell_list: list[str], workers: int | None = None, root: Path = ROOT, limits: Path | None = None,
            only: list[str] | None = None, out: Path | None = None, *, cells_dir: Path | None = None,
            extracted_dir: Path | None = None, char_dir: Path | None = None, lef: Path | None = None,
            prefix: str = "ti", source: str = "build/extracted/CELL.spice (signoff extract)",
            held_allowed: bool = False) -> list[Path]:
    """Characterises the cells at each corner (or those named in only) and writes one Liberty file a corner."""
    repeated = sorted({cell for cell in cell_list if cell_list.count(cell) > 1})
    if repeated:
        raise cells.CharError(f"cells named more than once: {', '.join(repeated)}")
    workers = workers or cells.workers()
    lef = lef or root / "build" / "lef" / "ti.lef"
    areas = liberty.lef_areas(lef)
    missing = [cell for cell in cell_list if cell not in areas]
    if missing:
        raise cells.CharError(f"{lef} has no MACRO for {', '.join(missing)}")
    cells_dir = cells_dir or root / "cells"
    if not held_allowed:
        for cell in cell_list:
            try:
                sheet = datasheet.read(datasheet.path_of(cells_dir, cell), cell)
            except datasheet.DatasheetError as error:
                raise cells.CharError(str(error)) from None
            if sheet.held:
                # the library's Liberty would describe a reset or set pin as a bare input
                raise cells.CharError(f"{cell}: [held] holds {', '.join(sheet.held)}; pins are held only on the kit "
                                      f"cells of the comparison, because a library's Liberty must describe every pin")
    out = out or root / "build" / "lib"
    written = []
    for corner in corners.read(limits or root / "signoff" / "ti.limits.toml"):
        if only and corner.name not in only:
            continue
        start = time.monotonic()
        results = cells.characterise(cell_list, corner, cells_dir,
                                     extracted_dir or root / "build" / "extracted", char_dir or root / "build" / "char",
                                     workers, areas)
        name = corner.library_of(prefix)
        path = out / f"{name}.lib"
        liberty.write(path, corner, results, source, name)
        shown = path.relative_to(root) if path.is_relative_to(root) else path
        print(f"{corner.name}: wrote {shown} ({len(results)} cells, "
              f"{time.monotonic() - start:.1f} s wall with {workers} workers)")
        written.append(path)
    return written


def kit_cells(kit_dir: Path) -> list[str]:
    """The kit cells that have a datasheet of the project's own: each folder of kit_dir with its CELL.toml."""
    if not kit_dir.is_dir():
        raise cells.CharError(f"{kit_dir} is missing; it holds the datasheets of the kit's cells")
    found = sorted(folder.name for folder in kit_dir.iterdir() if folder.is_dir())
    bare = [name for name in found if not datasheet.path_of(kit_dir, name).is_file()]
    if bare:
        raise cells.CharError(f"{kit_dir}: {', '.join(bare)} has no datasheet {bare[0]}.toml")
    if not found:
        raise cells.CharError(f"{kit_dir} holds no kit cell")
    return found


def kit_library(cell_list: list[str] | None = None, workers: int | None = None, root: Path = ROOT,
                only: list[str] | None = None, out: Path | None = None) -> list[Path]:
    """The kit's cells of kit/, characterised as the ti cells are, from build/kit/extracted into build/kit/lib
    (or out)."""
    kit_dir = root / "kit"
    cell_list = cell_list or kit_cells(kit_dir)
    for cell in cell_list:
        try:
            sheet = datasheet.read(datasheet.path_of(kit_dir, cell), cell)
        except datasheet.DatasheetError as error:
            raise cells.CharError(str(error)) from None
        if sheet.library != datasheet.KIT_LIBRARY:
            raise cells.CharError(f"{cell}: the datasheet in {kit_dir} gives no library = "
                                  f"\"{datasheet.KIT_LIBRARY}\", so it does not describe a kit cell")
    try:
        lef = kit.pdk_root() / "libs.ref" / datasheet.KIT_LIBRARY / "lef" / f"{datasheet.KIT_LIBRARY}.lef"
    except kit.KitError as error:
        raise cells.CharError(str(error)) from None
    build = root / "build" / "kit"
    missing = [cell for cell in cell_list if not (build / "extracted" / f"{cell}.spice").is_file()]
    if missing:
        raise cells.CharError(f"{build / 'extracted'} has no netlist of {', '.join(missing)}; run `signoff extract "
                              f"signoff/ti.toml {' '.join(missing)} --to build/kit/extracted` first, as "
                              "`make compare` does")
    return library(cell_list, workers, root, only=only, out=out or build / "lib", cells_dir=kit_dir,
                   extracted_dir=build / "extracted", char_dir=build / "char", lef=lef, prefix=KIT_PREFIX,
                   source="build/kit/extracted/CELL.spice (signoff extract of the kit's layout)", held_allowed=True)
