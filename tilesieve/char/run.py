"""`tilesieve char`: Liberty of the library at every corner, from the netlists that `signoff extract` writes."""

import fcntl
import os
import shutil
import time
from contextlib import contextmanager
from pathlib import Path

from tilesieve import datasheet, files, kit
from tilesieve.char import cells, corners, liberty

ROOT = Path(__file__).resolve().parent.parent.parent
# the kit's counterparts of the ti cells, characterised by the same code for reports/kit_compare.md
KIT_PREFIX = "kit"
# the mark of Liberty files that a run could not put in place, which the next run must not remove
KEPT = ".not-in-place"


def library(cell_list: list[str], workers: int | None = None, root: Path = ROOT, limits: Path | None = None,
            only: list[str] | None = None, out: Path | None = None, *, cells_dir: Path | None = None,
            extracted_dir: Path | None = None, char_dir: Path | None = None, lef: Path | None = None,
            prefix: str = "ti", source: str = "build/extracted/CELL.spice (signoff extract)",
            held_allowed: bool = False, sources=None) -> list[Path]:
    """Characterises the cells at each corner (or those named in only) and writes one Liberty file a corner.

    The Liberty files replace those in out together, once every corner is done. sources(cell) gives the
    files that a cell's extracted netlist is made from (by default its schematic and its layout in build/gds).
    """
    start_of_run = time.time_ns()
    repeated = sorted({cell for cell in cell_list if cell_list.count(cell) > 1})
    if repeated:
        raise cells.CharError(f"cells named more than once: {', '.join(repeated)}")
    if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 1):
        raise cells.CharError(f"the number of workers must be a whole number of at least 1, not {workers!r}")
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
    extracted_dir = extracted_dir or root / "build" / "extracted"
    sources = sources or (lambda cell: [cells_dir / cell / f"{cell}.sp", root / "build" / "gds" / f"{cell}.gds"])
    for cell in cell_list:
        current(extracted_dir / f"{cell}.spice", sources(cell), root)
    out = out or root / "build" / "lib"
    char_dir = char_dir or root / "build" / "char"
    written = []
    with alone(char_dir, root):
        # the new files are written inside out, so that moving them in place never crosses a file system
        staging = out / ".new"
        if (staging / KEPT).exists():
            raise cells.CharError(f"{files.shown(staging, root)} holds the Liberty files of an earlier run that could "
                                  f"not be put in place; move them into {files.shown(out, root)} or remove "
                                  f"{files.shown(staging, root)}")
        if staging.exists():
            shutil.rmtree(staging)
        writable(out, staging, root)
        try:
            for corner in corners.read(limits or root / "signoff" / "ti.limits.toml"):
                if only and corner.name not in only:
                    continue
                start = time.monotonic()
                results = cells.characterise(cell_list, corner, cells_dir, extracted_dir, char_dir, workers, areas)
                name = corner.library_of(prefix)
                liberty.write(staging / f"{name}.lib", corner, results, source, name)
                cells.say(f"{corner.name}: {len(results)} cells in {time.monotonic() - start:.1f} s wall with "
                          f"{workers} workers")
                written.append(out / f"{name}.lib")
            if not written:
                raise cells.CharError(f"no corner of {', '.join(only or [])} to characterise")
            # the Liberty files carry the time the run started, so that a netlist or cell changed while it ran
            # is newer than they are
            files.dated(start_of_run, list(staging.iterdir()))
        except BaseException:
            shutil.rmtree(staging, ignore_errors=True)
            raise
        replace(staging, out, root)
    for path in written:
        cells.say(f"wrote {files.shown(path, root)}")
    return written


@contextmanager
def alone(char_dir: Path, root: Path):
    """One characterisation at a time in a tree, since every run empties the run folders it uses."""
    lock_path = char_dir.with_name(char_dir.name + ".lock")
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise cells.CharError(f"another tilesieve char is running on {files.shown(char_dir, root)} "
                                  f"(it holds {files.shown(lock_path, root)})") from None
        yield


def current(netlist: Path, sources: list[Path], root: Path) -> None:
    """Refuses an extracted netlist that is older than a file it is made from, or whose source is gone."""
    if not netlist.is_file():
        return  # plan names the missing netlist and the command that writes it
    made = netlist.stat().st_mtime_ns
    for source in sources:
        if not source.is_file():
            raise cells.CharError(f"{files.shown(netlist, root)} was extracted from {files.shown(source, root)}, which is "
                                  f"missing; run `tilesieve layout` and `signoff extract signoff/ti.toml`")
        if source.stat().st_mtime_ns > made:
            dated = files.future(source, time.time_ns())
            raise cells.CharError(f"{files.shown(netlist, root)} is older than {files.shown(source, root)}"
                                  + (dated or "; run `tilesieve layout` and `signoff extract signoff/ti.toml` again"))


def writable(out: Path, staging: Path, root: Path) -> None:
    """Fails before any run when the Liberty files could not be put in place at the end."""
    try:
        staging.mkdir(parents=True)
        probe = staging / ".write-check"
        probe.write_text("")
        os.replace(probe, out / ".write-check")
        (out / ".write-check").unlink()
    except OSError as error:
        shutil.rmtree(staging, ignore_errors=True)
        raise cells.CharError(f"{files.shown(out, root)} cannot take the new Liberty files: {error}") from None


def replace(staging: Path, out: Path, root: Path) -> None:
    """Moves every file of staging into out together: an interrupt waits until the last one is in place."""
    names = sorted(path.name for path in staging.iterdir())
    try:
        files.move_together([(staging / name, out / name) for name in names])
    except files.MoveError as error:
        (staging / KEPT).write_text(f"{error}\n")
        raise cells.CharError(f"{files.shown(error.target, root)} {error}; replaced before it: "
                              f"{', '.join(names[:error.moved]) or 'none'}; the new files not in place are kept "
                              f"in {files.shown(staging, root)}") from None
    staging.rmdir()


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
    layout = lef.parent.parent / "gds" / f"{datasheet.KIT_LIBRARY}.gds"
    build = root / "build" / "kit"
    missing = [cell for cell in cell_list if not (build / "extracted" / f"{cell}.spice").is_file()]
    if missing:
        raise cells.CharError(f"{build / 'extracted'} has no netlist of {', '.join(missing)}; run `signoff extract "
                              f"signoff/ti.toml {' '.join(missing)} --to build/kit/extracted` first, as "
                              "`make compare` does")
    return library(cell_list, workers, root, only=only, out=out or build / "lib", cells_dir=kit_dir,
                   extracted_dir=build / "extracted", char_dir=build / "char", lef=lef, prefix=KIT_PREFIX,
                   source="build/kit/extracted/CELL.spice (signoff extract of the kit's layout)", held_allowed=True,
                   sources=lambda cell: [layout])
