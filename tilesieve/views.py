"""The library's committed views (LEF, Liberty, Verilog), copied from a complete and current build."""

import re
import time
from dataclasses import dataclass
from pathlib import Path

from tilesieve import files
from tilesieve.char import cells as cells_module
from tilesieve.char import corners, libread, run

MACRO = re.compile(r"^MACRO\s+(\S+)\s*$", re.MULTILINE)
TEMPLATE = Path("template") / "ti7.toml"
LIMITS = Path("signoff") / "ti.limits.toml"
# the characteriser's modules that make no view
NOT_MAKING_VIEWS = ("compare.py",)


class ViewsError(RuntimeError):
    """A build that cannot be copied; rebuild tells whether rebuilding the library would mend it."""

    def __init__(self, message: str, rebuild: bool = True):
        super().__init__(message)
        self.rebuild = rebuild


@dataclass(frozen=True)
class View:
    built: Path
    committed: Path
    sources: tuple  # files it was made from, each of which must be older


def cell_sources(root: Path, cell: str) -> list[Path]:
    """Every file of a cell's folder but its generated Verilog model and hidden files (an editor's, or a copy
    under way)."""
    folder = root / "cells" / cell
    if not folder.is_dir():
        return [folder]
    return sorted(path for path in folder.iterdir()
                  if path.is_file() and path.name != f"{cell}.v" and not path.name.startswith("."))


def code(root: Path, *parts: str) -> list[Path]:
    found = []
    for part in parts:
        path = root / "tilesieve" / part
        if path.is_dir():
            found += sorted(item for item in path.glob("*.py") if item.name not in NOT_MAKING_VIEWS)
        else:
            found.append(path)
    return found


def plan(root: Path, cells: list[str], corner_list: list) -> list[View]:
    """Each committed view, the built file that it is copied from, and what that file was made from."""
    build = root / "build"
    every_cell = [path for cell in cells for path in cell_sources(root, cell)]
    layout_code = code(root, "layout", "template.py", "datasheet.py", "kit.py")
    char_code = code(root, "char", "datasheet.py", "kit.py")
    layouts = [build / "gds" / f"{cell}.gds" for cell in cells]
    netlists = [build / "extracted" / f"{cell}.spice" for cell in cells]
    cell_lef = build / "lef" / "ti.lef"

    views = [View(cell_lef, root / "lef" / "ti.lef", (root / TEMPLATE, *layout_code, *every_cell, *layouts)),
             View(build / "lef" / "ti_site.lef", root / "lef" / "ti_site.lef", (root / TEMPLATE, *layout_code))]
    for corner in corner_list:
        name = f"{corner.library}.lib"
        views.append(View(build / "lib" / name, root / "lib" / name,
                          (root / LIMITS, *char_code, *every_cell, cell_lef, *netlists)))
    typical = next((build / "lib" / f"{corner.library}.lib" for corner in corner_list if corner.process == "tt"),
                   None)
    if typical is None:
        raise ViewsError(f"{root / LIMITS} has no typical corner, from which the Verilog models are written",
                         rebuild=False)
    for cell in cells:
        views.append(View(build / "verilog" / f"{cell}.v", root / "cells" / cell / f"{cell}.v",
                          (typical, *char_code, *cell_sources(root, cell))))
    # an extracted netlist is as old as the layout and schematic it was extracted from
    for cell, netlist, layout in zip(cells, netlists, layouts):
        views.append(View(netlist, None, (layout, root / "cells" / cell / f"{cell}.sp")))
    return views


def problems(root: Path, cells: list[str], corner_list: list) -> list[str]:
    """What is missing, incomplete or older than its sources in the build, one line each."""
    found = []
    views = plan(root, cells, corner_list)

    def shown(path: Path) -> str:
        return files.shown(path, root)

    now = time.time_ns()
    for view in views:
        found += stale(view, root, now)

    # every cell of the library, and no other, whole in the cell LEF, in each Liberty file and in its model
    lef = root / "build" / "lef" / "ti.lef"
    if lef.is_file():
        found += lef_problems(lef, shown(lef), cells)
    for corner in corner_list:
        path = root / "build" / "lib" / f"{corner.library}.lib"
        if path.is_file():
            try:
                groups = libread.cells(libread.read(path))
            except (libread.LibertyError, OSError, UnicodeDecodeError) as error:
                found.append(f"{shown(path)} cannot be read: {error}")
                continue
            found += _cell_list(shown(path), list(groups), cells, "cell")
            bare = [name for name, group in groups.items() if "area" not in group.attrs]
            if bare:
                found.append(f"{shown(path)} gives no area for {', '.join(bare)}, so a cell group is cut short")
    for cell in cells:
        path = root / "build" / "verilog" / f"{cell}.v"
        if path.is_file():
            text = path.read_text(errors="replace")
            if not re.search(rf"^\s*module\s+{re.escape(cell)}\b", text, re.MULTILINE) or \
                    not re.search(r"^\s*endmodule\b", text, re.MULTILINE):
                found.append(f"{shown(path)} is not a whole model of {cell} (no module {cell} or no endmodule)")
    return found


def stale(view: View, root: Path, now: int) -> list[str]:
    """A built file that is missing, or older than a file it is made from, one line each."""
    if not view.built.is_file():
        return [f"{files.shown(view.built, root)} is not built"]
    made = view.built.stat().st_mtime_ns
    found = []
    for source in view.sources:
        if not source.is_file():
            found.append(f"{files.shown(view.built, root)} was made from {files.shown(source, root)}, which is missing")
        elif source.stat().st_mtime_ns > made:
            found.append(f"{files.shown(view.built, root)} is older than {files.shown(source, root)}"
                         f"{files.future(source, now)}")
    return found


def lef_problems(path: Path, where: str, cells: list[str]) -> list[str]:
    """A LEF whose MACROs are the library's cells, each with its SIZE and END, and which ends with END LIBRARY."""
    text = path.read_text(errors="replace")
    found = _cell_list(where, MACRO.findall(text), cells, "MACRO")
    for cell in cells:
        start = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$", text, re.MULTILINE)
        if start is None:
            continue
        end = re.search(rf"^END\s+{re.escape(cell)}\s*$", text[start.end():], re.MULTILINE)
        if end is None or not re.search(r"^\s*SIZE\s", text[start.end():start.end() + end.start()], re.MULTILINE):
            found.append(f"{where}: MACRO {cell} has no SIZE or no END {cell}, so it is cut short")
    if not re.search(r"^END LIBRARY\s*\Z", text, re.MULTILINE):
        found.append(f"{where} does not end with END LIBRARY, so it is cut short")
    return found


def _cell_list(where: str, names: list[str], cells: list[str], kind: str) -> list[str]:
    found = []
    missing = [cell for cell in cells if cell not in names]
    if missing:
        found.append(f"{where} has no {kind} for {', '.join(missing)} ({len(cells) - len(missing)} of the "
                     f"library's {len(cells)} cells)")
    extra = [name for name in names if name not in cells]
    if extra:
        found.append(f"{where} has a {kind} for {', '.join(extra)}, which the library does not list")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        found.append(f"{where} has more than one {kind} for {', '.join(repeated)}")
    return found


def copy(root: Path, cells: list[str], limits: Path | None = None) -> list[tuple[Path, Path]]:
    """Copies every built view to its committed path, or raises ViewsError naming every fault and copies none."""
    try:
        corner_list = corners.read(limits or root / LIMITS)
    except corners.CornerError as error:
        raise ViewsError(str(error), rebuild=False) from None
    build = root / "build"
    if not build.is_dir():
        return _copy(root, cells, corner_list)
    # a characterisation under way writes the Liberty files, so the lock of tilesieve char is held meanwhile
    try:
        with run.alone(build / "char", root):
            return _copy(root, cells, corner_list)
    except cells_module.CharError as error:
        raise ViewsError(f"{error}; no view is copied while it runs", rebuild=False) from None


def _copy(root: Path, cells: list[str], corner_list: list) -> list[tuple[Path, Path]]:
    faults = problems(root, cells, corner_list)
    if faults:
        raise ViewsError("the build is not complete and current, so no view is copied:\n  " + "\n  ".join(faults))
    pairs = [(view.built, view.committed) for view in plan(root, cells, corner_list) if view.committed]

    # every copy is written beside its committed file first, and they are put in place together
    staged = []
    try:
        for built, committed in pairs:
            committed.parent.mkdir(parents=True, exist_ok=True)
            staged.append(committed.with_name(f".{committed.name}.copying"))
            staged[-1].write_bytes(built.read_bytes())
    except BaseException as error:
        for path in staged:
            if path.is_file():
                path.unlink()
        if isinstance(error, OSError):
            raise ViewsError(f"no view is copied, because a copy could not be written: {error}",
                             rebuild=False) from None
        raise
    try:
        files.move_together([(copy_path, committed) for (_, committed), copy_path in zip(pairs, staged)])
    except files.MoveError as error:
        for path in staged[error.moved:]:
            path.unlink(missing_ok=True)
        done = [files.shown(committed, root) for _, committed in pairs[:error.moved]]
        raise ViewsError(f"{files.shown(error.target, root)} {error}; copied before it: {', '.join(done) or 'none'}",
                         rebuild=False) from None
    return pairs
