"""LEF abstracts of the library, written from each cell's GDS and datasheet."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tilesieve import datasheet
from tilesieve import template as row_template
from tilesieve.kit import LAYERS

# The cell LEF is read after the kit's technology LEF, which defines the units
# (DATABASE MICRONS 1000) and the manufacturing grid, so neither is repeated here.
HEADER = ('VERSION 5.8 ;\n'
          'BUSBITCHARS "[]" ;\n'
          'DIVIDERCHAR "/" ;\n')

DIRECTIONS = {
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout": ("INOUT", "SIGNAL"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}

CLASSES = {
    None: "CORE",
    "tap": "CORE WELLTAP",
    "fill": "CORE SPACER",
    "tiehi": "CORE TIEHIGH",
    "tielo": "CORE TIELOW",
}

# LEF layer, drawing, pin purpose, text purpose
METALS = (
    ("Metal1", LAYERS["Metal1"], LAYERS["Metal1.pin"], LAYERS["Metal1.text"]),
    ("Metal2", LAYERS["Metal2"], LAYERS["Metal2.pin"], LAYERS["Metal2.text"]),
)
CUT = ("Via1", LAYERS["Via1"])

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")


class LefError(ValueError):
    pass


@dataclass(frozen=True)
class Datasheet:
    pins: dict  # name: direction word, in the order of the .subckt line
    kind: str | None


def microns(nm: int) -> str:
    sign = "-" if nm < 0 else ""
    return f"{sign}{abs(nm) // 1000}.{abs(nm) % 1000:03d}"


def read_datasheet(path: Path, cell: str) -> Datasheet:
    try:
        sheet = datasheet.read(path, cell)
    except datasheet.DatasheetError as error:
        raise LefError(str(error)) from None
    return Datasheet(sheet.pins, sheet.kind)


class Drawing:
    """The named cell of one GDS file, read flat, with the grid in database units."""

    def __init__(self, path: Path, cell: str, grid: float):
        self.cell = cell
        if not path.is_file():
            raise LefError(f"{cell}: layout {path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except (RuntimeError, OSError) as error:
            raise LefError(f"{cell}: layout {path} cannot be read: {error}") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            names = sorted(c.name for c in self.layout.each_cell())
            raise LefError(f"{cell}: layout {path} has no cell {cell} (it holds {', '.join(names) or 'no cell'})")

        # lengths are kept in database units and checked against the grid
        self.step = round(grid / self.layout.dbu)
        if self.step < 1 or abs(self.step * self.layout.dbu - grid) > 1e-9:
            raise LefError(f"{cell}: the database unit {self.layout.dbu} µm of {path} "
                           f"does not divide the {grid} µm grid")
        self.grid_nm = round(grid * 1000)

    def region(self, layer: tuple) -> db.Region:
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, layer: tuple) -> list:
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        found = [(text.string, text.x, text.y) for text in db.Texts(self.top.begin_shapes_rec(index)).each()]
        return sorted(found)

    def nm(self, value: int) -> int:
        return value // self.step * self.grid_nm

    def at(self, x: int, y: int) -> str:
        return f"({x * self.layout.dbu:.3f}, {y * self.layout.dbu:.3f})"

    def box_text(self, box: db.Box) -> str:
        return f"{self.at(box.left, box.bottom)} to {self.at(box.right, box.top)}"

    def check_grid(self, region: db.Region, name: str):
        off = region.grid_check(self.step, self.step)
        if off.count():
            point = next(off.each()).first.p1
            raise LefError(f"{self.cell}: {name} has a corner off the {self.grid_nm} nm grid at {self.at(point.x, point.y)}")
        slanted = region.non_rectilinear()
        if not slanted.is_empty():
            raise LefError(f"{self.cell}: {name} has a slanted edge in the shape at {self.box_text(slanted.bbox())}")

    def rectangles(self, region: db.Region, name: str) -> list:
        """The region as rectangles (left, bottom, right, top) in nm, sorted."""
        found = []
        for polygon in region.merged().each():
            for piece in polygon.decompose_convex(db.Polygon.PO_any):
                if not piece.is_box():
                    raise LefError(f"{self.cell}: {name} at {self.box_text(piece.bbox())} "
                                   f"does not split into rectangles")
                box = piece.bbox()
                found.append((self.nm(box.left), self.nm(box.bottom), self.nm(box.right), self.nm(box.top)))
        return sorted(found, key=lambda r: (r[1], r[0], r[3], r[2]))


def outline(drawing: Drawing, template) -> tuple:
    cell = drawing.cell
    boundary = drawing.region(LAYERS["prBoundary"])
    if boundary.is_empty():
        raise LefError(f"{cell}: no prBoundary (189/0) in the top cell")
    if boundary.count() != 1 or not next(boundary.each()).is_box():
        raise LefError(f"{cell}: the prBoundary (189/0) is not one rectangle")
    drawing.check_grid(boundary, "the prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell}: the prBoundary starts at {drawing.at(box.left, box.bottom)}, not at the origin")

    width, height = drawing.nm(box.width()), drawing.nm(box.height())
    site = template.dbu(template.site_width)
    row = template.dbu(template.height)
    if width % site:
        raise LefError(f"{cell}: the prBoundary is {microns(width)} µm wide, "
                       f"not a whole number of {microns(site)} µm sites")
    if height != row:
        raise LefError(f"{cell}: the prBoundary is {microns(height)} µm tall, not the row height {microns(row)} µm")
    return width, height


def pin_shapes(drawing: Drawing, sheet: Datasheet, datasheet_path: Path) -> dict:
    """{pin: {LEF layer: region}} from the labelled pin-purpose shapes."""
    cell = drawing.cell
    found = {name: {} for name in sheet.pins}
    for layer, drawn, pin_purpose, text_purpose in METALS:
        shapes = list(drawing.region(pin_purpose).each())
        drawing.check_grid(db.Region(shapes), f"the {layer} pin shapes")
        labels = [[] for _ in shapes]
        for text, x, y in sorted(drawing.texts(text_purpose) + drawing.texts(pin_purpose)):
            if text not in sheet.pins:
                raise LefError(f"{cell}: label {text} on {layer} at {drawing.at(x, y)} "
                               f"names no pin of the datasheet {datasheet_path}")
            holders = [i for i, shape in enumerate(shapes) if shape.inside(db.Point(x, y))]
            if not holders:
                raise LefError(f"{cell}: label {text} on {layer} at {drawing.at(x, y)} lies in no {layer} pin shape")
            for i in holders:
                labels[i].append(text)

        metal = drawing.region(drawn)
        for shape, names in zip(shapes, labels):
            where = drawing.box_text(shape.bbox())
            if not names:
                raise LefError(f"{cell}: the {layer} pin shape at {where} has no label")
            if len(set(names)) > 1:
                raise LefError(f"{cell}: the {layer} pin shape at {where} carries labels of "
                               f"different pins: {', '.join(sorted(set(names)))}")
            bare = db.Region(shape) - metal
            if not bare.is_empty():
                raise LefError(f"{cell}: pin {names[0]}: its {layer} pin shape at {where} "
                               f"is not covered by {layer} drawing")
            found[names[0]].setdefault(layer, db.Region()).insert(shape)

    for name, layers in found.items():
        if not layers:
            raise LefError(f"{cell}: pin {name} of the datasheet has no labelled pin shape in the layout")
    return found


def macro(cell: str, gds_path: Path, datasheet_path: Path, template) -> str:
    """The MACRO text of one cell."""
    sheet = read_datasheet(datasheet_path, cell)
    drawing = Drawing(gds_path, cell, template.grid)
    width, height = outline(drawing, template)
    pins = pin_shapes(drawing, sheet, datasheet_path)

    lines = [
        f"MACRO {cell}",
        f"  CLASS {CLASSES[sheet.kind]} ;",
        f"  FOREIGN {cell} 0.000 0.000 ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {microns(width)} BY {microns(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site_name} ;",
    ]

    # pins, in the order of the .subckt line
    for name, word in sheet.pins.items():
        direction, use = DIRECTIONS[word]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, *_ in METALS:
            if layer in pins[name]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {' '.join(map(microns, r))} ;"
                          for r in drawing.rectangles(pins[name][layer], f"pin {name} on {layer}")]
        lines += ["    END", f"  END {name}"]

    # obstructions
    blocked = {}
    for layer, drawn, *_ in METALS:
        metal = drawing.region(drawn)
        drawing.check_grid(metal, f"the {layer} drawing")
        covered = db.Region()
        for layers in pins.values():
            covered += layers.get(layer, db.Region())
        blocked[layer] = drawing.rectangles(metal - covered, f"{layer} drawing")
    cut = drawing.region(CUT[1])
    drawing.check_grid(cut, f"the {CUT[0]} drawing")
    blocked[CUT[0]] = drawing.rectangles(cut, f"{CUT[0]} drawing")
    if any(blocked.values()):
        lines.append("  OBS")
        for layer in ("Metal1", CUT[0], "Metal2"):
            if blocked[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {' '.join(map(microns, r))} ;" for r in blocked[layer]]
        lines.append("  END")

    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def site(template) -> str:
    """The site LEF text of the row template."""
    width, height = template.dbu(template.site_width), template.dbu(template.height)
    return (f"# generated by tilesieve.layout.lef from the row template {template.path.name}\n"
            f"{HEADER}\n"
            f"SITE {template.site_name}\n"
            f"  CLASS {template.site_class} ;\n"
            f"  SYMMETRY {' '.join(template.site_symmetry.split())} ;\n"
            f"  SIZE {microns(width)} BY {microns(height)} ;\n"
            f"END {template.site_name}\n\n"
            "END LIBRARY\n")


def write_lef(cells, gds_dir, cells_dir, template, out_dir, library: str = "ti") -> tuple:
    """Write LIBRARY.lef (one MACRO a cell, in the order given) and LIBRARY_site.lef into out_dir."""
    cells = list(cells)
    out_dir = Path(out_dir)
    cell_path, site_path = out_dir / f"{library}.lef", out_dir / f"{library}_site.lef"

    # A failed run leaves no LEF behind, so that a stale file is never taken for a rebuilt one.
    for path in (cell_path, site_path):
        path.unlink(missing_ok=True)

    if not cells:
        raise LefError("no cell is given")
    for cell in cells:
        if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
            raise LefError(f"cell name {cell!r} is not a LEF name")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise LefError(f"cells named more than once: {', '.join(repeated)}")

    macros = [macro(cell, Path(gds_dir) / f"{cell}.gds", Path(cells_dir) / cell / f"{cell}.toml", template)
              for cell in cells]
    text = ("# generated by tilesieve.layout.lef from the cells' GDS and datasheets\n"
            f"{HEADER}\n" + "\n".join(macros) + "\nEND LIBRARY\n")

    out_dir.mkdir(parents=True, exist_ok=True)
    site_path.write_bytes(site(template).encode("ascii"))
    cell_path.write_bytes(text.encode("ascii"))
    return cell_path, site_path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tilesieve lef", description="Write the library's LEF from its GDS and datasheets.")
    parser.add_argument("cells", nargs="+", help="cell names, in the order of the LEF")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds (default build/gds)")
    parser.add_argument("--datasheets", default="cells", help="folder of CELL/CELL.toml (default cells)")
    parser.add_argument("--template", default=None, help="row template (default template/ti7.toml)")
    parser.add_argument("--out", default="build/lef", help="output folder (default build/lef)")
    parser.add_argument("--library", default="ti", help="library name, which names the LEF files (default ti)")
    args = parser.parse_args(argv)

    try:
        template = row_template.load(args.template)
        paths = write_lef(args.cells, args.gds, args.datasheets, template, args.out, args.library)
    except (LefError, row_template.TemplateError) as error:
        print(f"tilesieve lef: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
