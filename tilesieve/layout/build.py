"""Builds the library's layout: technology files, each cell's GDS, the library GDS."""

import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from tilesieve import datasheet, files, kit
from tilesieve import template as row_template
from tilesieve.layout import draw, fit, lctech, lef, netlist

ROOT = Path(__file__).resolve().parent.parent.parent


class BuildError(RuntimeError):
    pass


class LclayoutError(BuildError):
    """lclayout stopped; its exit code is negative when a signal ended it."""

    def __init__(self, message: str, returncode: int, output: str):
        super().__init__(message)
        self.returncode = returncode
        self.output = output


def write_tech(template, rules, out_dir: Path) -> list[Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = [lctech.write(template, rules, column, out_dir / f"lclayout_{column.name}.py")
               for column in lctech.COLUMNS.values()]
    site = out_dir / f"{template.site_name.lower()}.lef"
    site.write_text(lef.site(template))
    return written + [site]


def lclayout_cell(cell: str, sheet: datasheet.Datasheet, template, rules, build: Path,
                  cells_dir: Path, column: str | None = None, place: bool = False,
                  placer: str | None = None) -> Path:
    """Lay out one cell with lclayout from its stored placement, or a new one, then fit it to the row."""
    column = column or sheet.layout.get("column")
    if column not in lctech.COLUMNS:
        raise BuildError(f"{cell}: [layout] column {column!r} is not one of {', '.join(lctech.COLUMNS)}")
    run_dir = build / "lclayout" / column / cell
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    schematic = netlist.read(cells_dir / cell / f"{cell}.sp", cell)
    (run_dir / f"{cell}.sp").write_text(netlist.lclayout_netlist(schematic))
    tech = lctech.write(template, rules, lctech.COLUMNS[column], run_dir / "tech.py")

    # lclayout rewrites the placement file it is given, so it gets a copy
    stored = cells_dir / cell / "placement.json"
    placement = run_dir / "placement.json"
    command = [sys.executable, "-m", "tilesieve.layout.lcrun", "--cell", cell, "--netlist", f"{cell}.sp",
               "--tech", str(tech), "--output-dir", ".", "--placement-file", "placement.json"]
    if place:
        command += ["--placer", placer or sheet.layout.get("placer", "meta")]
    else:
        if not stored.is_file():
            raise BuildError(f"{cell}: no stored placement {stored}; run `tilesieve layout --place {cell}`")
        shutil.copy(stored, placement)
    environment = dict(os.environ, PYTHONHASHSEED="0")
    result = subprocess.run(command, cwd=run_dir, env=environment, capture_output=True, text=True)
    (run_dir / "lclayout.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (run_dir / f"{cell}.gds").is_file():
        output = result.stdout + result.stderr
        tail = "\n".join(output.strip().splitlines()[-5:])
        shown = run_dir.relative_to(build.parent) if run_dir.is_relative_to(build.parent) else run_dir
        raise LclayoutError(f"{cell}: lclayout failed (exit {result.returncode}); see {shown}/lclayout.out\n{tail}",
                            result.returncode, output)
    if place:
        # a placement is a source of the library, so it is replaced whole
        files.write_whole(stored, placement.read_bytes())
    return fit.fit(run_dir / f"{cell}.gds", cell, sheet.pins, template, rules, build / "gds" / f"{cell}.gds")


def layout_cell(cell: str, template, rules, build: Path, cells_dir: Path, place: bool = False,
                column: str | None = None, placer: str | None = None) -> Path:
    """Lay out one cell as its datasheet says, or with lclayout when a column or placer is given."""
    sheet = datasheet.read(datasheet.path_of(cells_dir, cell), cell)
    # a drawn cell does not use its schematic, which is still read so that a garbled one stops the build
    netlist.read(cells_dir / cell / f"{cell}.sp", cell)
    if sheet.generator == "lclayout" or column or placer:
        return lclayout_cell(cell, sheet, template, rules, build, cells_dir, column=column,
                             place=place or bool(placer), placer=placer)
    return draw.build(cell, template, build / "gds", cells_dir)


def merge(cells: list[str], gds_dir: Path, out: Path) -> Path:
    """The library GDS: every cell's own GDS in one file."""
    library = db.Layout()
    library.dbu = 0.001
    for cell in cells:
        part = db.Layout()
        part.read(str(gds_dir / f"{cell}.gds"))
        source = part.cell(cell)
        if source is None:
            raise BuildError(f"{gds_dir / (cell + '.gds')} has no cell {cell}")
        target = library.create_cell(cell)
        target.copy_tree(source)
    library.write(str(out))
    return out


def area_report(cells: list[str], gds_dir: Path, template) -> list[tuple[str, int, float]]:
    rows = []
    site = template.dbu(template.site_width)
    for cell in cells:
        layout = db.Layout()
        layout.read(str(gds_dir / f"{cell}.gds"))
        box = layout.cell(cell).bbox_per_layer(layout.find_layer(*kit.LAYERS["prBoundary"]))
        rows.append((cell, box.width() // site, box.width() * box.height() / 1e6))
    return rows


# errors that name a cell and the reason its layout stopped, gathered over the library
REFUSALS = (BuildError, fit.FitError, draw.DrawError, netlist.NetlistError, datasheet.DatasheetError)


def prepare(build: Path, template_path: Path | None = None):
    """The template, checked against the kit's rule values, and the technology files in build/tech."""
    template = row_template.load(template_path)
    rules = kit.rule_values()
    row_template.require_kit_rules(template, rules)
    write_tech(template, rules, build / "tech")
    (build / "gds").mkdir(parents=True, exist_ok=True)
    return template, rules


def layout_cells(cells: list[str], template, rules, build: Path, cells_dir: Path, place: tuple = (),
                 jobs: int | None = None) -> None:
    jobs = jobs or os.cpu_count() or 1
    errors = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(layout_cell, cell, template, rules, build, cells_dir, cell in place)
                   for cell in cells}
        try:
            for cell, future in futures.items():
                try:
                    future.result()
                except REFUSALS as error:
                    errors.append(str(error))
        except BaseException:
            # an interrupt starts no further cell; the lclayout runs under way finish
            pool.shutdown(cancel_futures=True)
            raise
    if errors:
        raise BuildError("layout failed:\n" + "\n".join(errors))


def finish(cells: list[str], template, build: Path, cells_dir: Path) -> dict:
    """The library GDS and the LEF abstracts of cells already laid out, and their areas."""
    merge(cells, build / "gds", build / "gds" / "ti.gds")
    lef.write_lef(cells, build / "gds", cells_dir, template, build / "lef")
    return {"areas": area_report(cells, build / "gds", template)}


def build_all(cells: list[str], build: Path = ROOT / "build", cells_dir: Path = ROOT / "cells",
              template_path: Path | None = None, place: tuple = (), jobs: int | None = None,
              staged: bool = False) -> dict:
    """Lays out the cells into build. Staged, the whole build is made in build/layout/new first and its
    technology files, GDS and LEF are put in place together once every cell is done, so that a failed or
    interrupted run leaves those of the earlier run as they were."""
    start = time.time_ns()
    out = build / "layout" / "new" if staged else build
    if staged and out.exists():
        shutil.rmtree(out)
    template, rules = prepare(out, template_path)
    layout_cells(cells, template, rules, out, cells_dir, place, jobs)
    result = finish(cells, template, out, cells_dir)
    files.dated(start, [out / "gds" / f"{cell}.gds" for cell in cells] + [out / "gds" / "ti.gds"]
                + sorted((out / "lef").glob("*.lef")))
    if staged:
        put_in_place(out, build)
    return result


# the folders of a staged build that replace the earlier run's, file by file
PLACED = ("tech", "gds", "lef")


def put_in_place(staging: Path, build: Path) -> None:
    """Moves the technology files, GDS and LEF of a staged build into build together, and its lclayout runs
    in place of the earlier ones."""
    moves = []
    for folder in PLACED:
        (build / folder).mkdir(parents=True, exist_ok=True)
        moves += [(path, build / folder / path.name) for path in sorted((staging / folder).iterdir())]
    try:
        files.move_together(moves)
    except files.MoveError as error:
        raise BuildError(f"{files.shown(error.target, build.parent)} {error}; the new layout is left in "
                         f"{files.shown(staging, build.parent)}, and {error.moved} of its {len(moves)} files were "
                         f"put in place before it") from None
    runs = staging / "lclayout"
    if runs.exists():
        shutil.rmtree(build / "lclayout", ignore_errors=True)
        os.replace(runs, build / "lclayout")
    shutil.rmtree(staging)
