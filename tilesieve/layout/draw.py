"""Drawing helpers on klayout.db for the cells that lclayout does not lay out.

Lengths are in µm (klayout.db.DBox), and each one is checked against the
template's grid before it is drawn.
"""

import functools
import types
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tilesieve import kit
from tilesieve.template import Template, TemplateError

CELLS = Path(__file__).resolve().parent.parent.parent / "cells"
DBU = 0.001


class DrawError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    activ: db.DBox
    columns: tuple  # x of each source or drain contact column, left to right
    gates: tuple  # GatPoly of each gate, end caps included
    pads: tuple  # Metal1 over the contacts of each column


@functools.cache
def _rules() -> dict:
    return kit.rule_values()


def rule(name: str) -> float:
    """A rule value of the kit in µm, such as rule("Cnt.a")."""
    return kit.rule(_rules(), name)


def _nm(template: Template, value: float, what: str) -> int:
    try:
        return template.dbu(value)
    except TemplateError as error:
        raise DrawError(f"{what}: {error}") from None


def _box(template: Template, box: db.DBox, what: str) -> db.Box:
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DrawError(f"{what}: the box {box} has no area")
    return db.Box(_nm(template, box.left, f"{what}, left edge"), _nm(template, box.bottom, f"{what}, bottom edge"),
                  _nm(template, box.right, f"{what}, right edge"), _nm(template, box.top, f"{what}, top edge"))


def _layer(layout: db.Layout, name: str) -> int:
    if name not in kit.LAYERS:
        raise DrawError(f"layer {name} is not one of the kit's layers known to tilesieve")
    return layout.layer(*kit.LAYERS[name])


def _snap(template: Template, value: float) -> float:
    step = round(template.grid * 1000)
    return (round(value * 1000) // step) * step / 1000


def cell_width(cell: db.Cell) -> float:
    """Width of a cell in µm, read from its prBoundary."""
    layout = cell.layout()
    index = layout.find_layer(*kit.LAYERS["prBoundary"])
    if index is None or cell.shapes(index).is_empty():
        raise DrawError(f"{cell.name}: no prBoundary; draw the cell with new_cell")
    return cell.bbox_per_layer(index).width() * layout.dbu


def _check_margins(cell: db.Cell, template: Template, layer: str, box: db.DBox) -> None:
    width = cell_width(cell)
    overhang = template.overhang.get(layer, 0.0)
    if box.left < -overhang - 1e-9 or box.right > width + overhang + 1e-9:
        raise DrawError(f"{cell.name}: {layer} at {box} crosses a cell side (cell width {width:.3f} µm)")
    if layer not in template.crossing and (box.bottom < -1e-9 or box.top > template.height + 1e-9):
        raise DrawError(f"{cell.name}: {layer} at {box} crosses the top or bottom edge, "
                        f"which only {', '.join(template.crossing)} may cross")
    side = template.side_margins.get(layer)
    if side is not None and (box.left < side - 1e-9 or box.right > width - side + 1e-9):
        raise DrawError(f"{cell.name}: {layer} at {box} comes closer than {side} µm to a cell side "
                        f"(cell width {width:.3f} µm)")
    edge = template.edge_margins.get(layer)
    if edge is not None and (box.bottom < edge - 1e-9 or box.top > template.height - edge + 1e-9):
        raise DrawError(f"{cell.name}: {layer} at {box} comes closer than {edge} µm to the top or bottom edge")


def new_cell(layout: db.Layout, name: str, sites: int, template: Template) -> db.Cell:
    """A cell of whole sites with its prBoundary covering it exactly."""
    if abs(layout.dbu - DBU) > 1e-12:
        raise DrawError(f"{name}: the layout's database unit is {layout.dbu} µm; it must be {DBU}")
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise DrawError(f"{name}: a cell is a whole number of sites, at least 1, not {sites!r}")
    if layout.has_cell(name):
        raise DrawError(f"{name}: the layout already holds a cell of this name")
    cell = layout.create_cell(name)
    outline = db.DBox(0, 0, sites * template.site_width, template.height)
    cell.shapes(_layer(layout, template.outline_layer)).insert(_box(template, outline, f"{name}: outline"))
    return cell


def wire(cell: db.Cell, template: Template, layer: str, box: db.DBox) -> db.DBox:
    """One rectangle on a layer, kept within the template's margins for that layer."""
    _check_margins(cell, template, layer, box)
    cell.shapes(_layer(cell.layout(), layer)).insert(_box(template, box, f"{cell.name}: {layer}"))
    return box


def rails(cell: db.Cell, template: Template) -> tuple:
    """VSS and VDD rails across the full width, centred on the bottom and top edges, labelled."""
    layout = cell.layout()
    width = cell_width(cell)
    half = template.rail_width / 2
    drawn = []
    for name, y in (("VSS", 0.0), ("VDD", template.height)):
        box = db.DBox(0, y - half, width, y + half)
        shape = _box(template, box, f"{cell.name}: {name} rail")
        cell.shapes(_layer(layout, template.rail_layer)).insert(shape)
        cell.shapes(_layer(layout, f"{template.rail_layer}.pin")).insert(shape)
        at = db.Point(_nm(template, _snap(template, width / 2), f"{cell.name}: {name} label"), shape.center().y)
        cell.shapes(_layer(layout, f"{template.rail_layer}.text")).insert(db.Text(name, db.Trans(at)))
        drawn.append(box)
    return tuple(drawn)


def wells(cell: db.Cell, template: Template, nwell_cutouts=(), psd_cutouts=()) -> None:
    """NWell and pSD from the template's heights to the top edge, across the full width.

    A cut-out is a DBox taken out of the layer, for the ties of ti_tap.
    """
    layout = cell.layout()
    width = cell_width(cell)
    for layer, bottom, cutouts in (("NWell", template.nwell_bottom, nwell_cutouts),
                                   ("pSD", template.psd_bottom, psd_cutouts)):
        overhang = template.overhang.get(layer, 0.0)
        region = db.Region(_box(template, db.DBox(-overhang, bottom, width + overhang, template.height),
                                f"{cell.name}: {layer}"))
        for cutout in cutouts:
            region -= db.Region(_box(template, cutout, f"{cell.name}: {layer} cut-out"))
        cell.shapes(_layer(layout, layer)).insert(region.merged())


def contacts(cell: db.Cell, template: Template, box: db.DBox) -> db.DBox:
    """As many Cont as fit inside box at the kit's width and spacing, centred; returns their extent."""
    size = _nm(template, rule("Cnt.a"), "Cnt.a")
    space = _nm(template, rule("Cnt.b"), "Cnt.b")
    area = _box(template, box, f"{cell.name}: contact area")
    columns = (area.width() + space) // (size + space)
    rows = (area.height() + space) // (size + space)
    if columns < 1 or rows < 1:
        raise DrawError(f"{cell.name}: no Cont of {rule('Cnt.a')} µm fits in {box}")

    # centre the array, keeping it on the grid
    step = _nm(template, template.grid, "grid")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = area.left + (area.width() - span_x) // 2 // step * step
    bottom = area.bottom + (area.height() - span_y) // 2 // step * step
    extent = db.Box(left, bottom, left + span_x, bottom + span_y).to_dtype(cell.layout().dbu)
    _check_margins(cell, template, "Cont", extent)

    layer = _layer(cell.layout(), "Cont")
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))
    return extent


def mos(cell: db.Cell, template: Template, kind: str, x: float, width: float,
        gates: int = 1, length: float | None = None, y: float | None = None) -> Device:
    """Gates in a row on one Activ in the NMOS or PMOS band, contacted between them.

    x is the centre of the leftmost source or drain column, and the columns
    follow at the contacted gate pitch. Without y, an NMOS sits at the bottom of
    its band and a PMOS at the top of its band, next to their rails.
    """
    if kind not in ("nmos", "pmos"):
        raise DrawError(f"{cell.name}: device kind {kind!r} is neither nmos nor pmos")
    if isinstance(gates, bool) or not isinstance(gates, int) or gates < 1:
        raise DrawError(f"{cell.name}: a device row has a whole number of gates, at least 1, not {gates!r}")
    band = template.nmos_band if kind == "nmos" else template.pmos_band
    if length is None:
        length = rule("Gat.a1" if kind == "nmos" else "Gat.a2")
    cont = rule("Cnt.a")
    enclosure = rule("Cnt.c")
    if width < max(rule("Act.a"), cont + 2 * enclosure) - 1e-9:
        raise DrawError(f"{cell.name}: a {kind} of width {width} µm cannot hold a contacted source and drain")
    if y is None:
        y = band[0] if kind == "nmos" else band[1] - width
    if y < band[0] - 1e-9 or y + width > band[1] + 1e-9:
        raise DrawError(f"{cell.name}: {kind} Activ from y = {y:.3f} to {y + width:.3f} µm "
                        f"leaves its band {band[0]} to {band[1]} µm")

    pitch = cont + 2 * rule("Cnt.f") + length
    columns = tuple(x + i * pitch for i in range(gates + 1))
    activ = db.DBox(columns[0] - cont / 2 - enclosure, y, columns[-1] + cont / 2 + enclosure, y + width)
    wire(cell, template, "Activ", activ)

    endcap = rule("Gat.c")
    poly = []
    for column in columns[:-1]:
        left = column + cont / 2 + rule("Cnt.f")
        poly.append(wire(cell, template, "GatPoly", db.DBox(left, y - endcap, left + length, y + width + endcap)))

    pads = []
    inner = activ.enlarged(-enclosure, -enclosure)
    for column in columns:
        extent = contacts(cell, template, db.DBox(column - cont / 2, inner.bottom, column + cont / 2, inner.top))
        pad = extent.enlarged(rule("M1.c"), rule("M1.c1"))
        pads.append(wire(cell, template, "Metal1", pad))
    return Device(kind, activ, columns, tuple(poly), tuple(pads))


def gate_contact(cell: db.Cell, template: Template, x: float, y: float | None = None) -> db.DBox:
    """A contacted GatPoly pad centred on x in the gate-contact band; returns its Metal1 pad.

    Without y the Cont is centred in the band. The pad's Metal1 takes the end-cap
    enclosure along x, so that a wire can leave it to either side.
    """
    cont = rule("Cnt.a")
    low, high = template.gate_contact_band
    if y is None:
        y = _snap(template, (low + high) / 2)
    hole = db.DBox(x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
    if hole.bottom < low - 1e-9 or hole.top > high + 1e-9:
        raise DrawError(f"{cell.name}: gate Cont at y = {y:.3f} µm leaves the gate-contact band {low} to {high} µm")
    cell.shapes(_layer(cell.layout(), "Cont")).insert(_box(template, hole, f"{cell.name}: gate Cont"))
    poly = rule("Cnt.d")
    wire(cell, template, "GatPoly", hole.enlarged(poly, poly))
    return wire(cell, template, "Metal1", hole.enlarged(rule("M1.c1"), rule("M1.c")))


def landing(template: Template, x: float, y: float, vertical: bool = True) -> db.DBox:
    """The Metal1 pad of a Via1 at (x, y), with the end-cap enclosure along y if vertical, else along x."""
    via = rule("V1.a") / 2
    short, long = rule("V1.c"), rule("V1.c1")
    across, along = (short, long) if vertical else (long, short)
    return db.DBox(x - via - across, y - via - along, x + via + across, y + via + along)


def access_points(template: Template, box: db.DBox, width: float) -> list:
    """Crossings of a Metal1 track and a Metal2 track where box holds a Via1 landing pad."""
    found = []
    for y in template.metal1_tracks:
        for x in template.metal2_tracks(width):
            for vertical in (True, False):
                pad = landing(template, x, y, vertical)
                if box.contains(pad.p1) and box.contains(pad.p2):
                    found.append((x, y))
                    break
    return found


def pin(cell: db.Cell, template: Template, name: str, box: db.DBox, access: bool = True) -> db.DBox:
    """A signal pin on Metal1: the shape, its pin-purpose copy and its label.

    With access set the pin must hold a Metal2 access point, and the label is
    placed on the first one found.
    """
    layout = cell.layout()
    points = access_points(template, box, cell_width(cell))
    if access and not points:
        raise DrawError(f"{cell.name}: pin {name} at {box} holds no Metal2 access point "
                        f"(a Metal1 track crossing a Metal2 track with room for a Via1 pad)")
    wire(cell, template, "Metal1", box)
    shape = _box(template, box, f"{cell.name}: pin {name}")
    cell.shapes(_layer(layout, "Metal1.pin")).insert(shape)
    if points:
        x, y = points[0]
    else:
        x, y = _snap(template, box.center().x), _snap(template, box.center().y)
    at = db.Point(_nm(template, x, f"{cell.name}: label {name}"), _nm(template, y, f"{cell.name}: label {name}"))
    cell.shapes(_layer(layout, "Metal1.text")).insert(db.Text(name, db.Trans(at)))
    return box


def tie_devices(cell: db.Cell, template: Template, wn: float, wp: float) -> tuple:
    """One NMOS and one PMOS on a shared gate, as the tie cells use them.

    The right column of both devices goes on the third Metal2 track, moved right
    where needed so that the PMOS Activ keeps NW.c from the left side when the
    cell is laid alone. Returns the two devices, the gate contact and the track.
    """
    track = template.metal2_tracks(cell_width(cell))[2]
    pitch = rule("Cnt.a") + 2 * rule("Cnt.f") + rule("Gat.a2")
    first = max(track - pitch, rule("NW.c") + rule("Cnt.c") + rule("Cnt.a") / 2)
    nmos = mos(cell, template, "nmos", first, wn)
    pmos = mos(cell, template, "pmos", first, wp)
    gate = nmos.gates[0]
    wire(cell, template, "GatPoly", db.DBox(gate.left, gate.top, gate.right, pmos.gates[0].bottom))
    return nmos, pmos, gate_contact(cell, template, gate.center().x), track


def _load(cell_name: str, cells_dir: Path):
    source = Path(cells_dir) / cell_name / "draw.py"
    if not source.is_file():
        raise DrawError(f"{cell_name}: no layout source {source}")
    module = types.ModuleType(f"tilesieve_cells_{cell_name}_draw")
    module.__file__ = str(source)
    try:
        # compiled from its text on every build, because an import would take a bytecode cache written in
        # the same second for a draw.py of the same size
        exec(compile(source.read_bytes(), str(source), "exec"), module.__dict__)
    except Exception as error:
        raise DrawError(f"{cell_name}: {source} cannot be loaded: {type(error).__name__}: {error}") from error
    if not callable(getattr(module, "draw", None)):
        raise DrawError(f"{cell_name}: {source} defines no function draw(layout, template)")
    return module


def build(cell_name: str, template: Template, out_dir, cells_dir=None) -> Path:
    """Draw cells/CELL/draw.py and write OUT_DIR/CELL.gds with CELL as its top cell."""
    module = _load(cell_name, Path(cells_dir) if cells_dir else CELLS)
    layout = db.Layout()
    layout.dbu = DBU
    cell = module.draw(layout, template)
    if not isinstance(cell, db.Cell):
        raise DrawError(f"{cell_name}: draw() returned {type(cell).__name__}, not a klayout.db.Cell")
    if cell.name != cell_name:
        raise DrawError(f"{cell_name}: draw() returned the cell {cell.name}")
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell_name]:
        raise DrawError(f"{cell_name}: the layout's top cells are {', '.join(tops)}, not {cell_name} alone")
    cell_width(cell)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell_name}.gds"
    layout.write(str(path))
    return path


# Cells drawn column by column. Each transistor is one finger of the unit
# width at the rail side of its band; gates and diffusion contacts sit on
# columns at given x, and gate contacts lie anywhere between the device rows
# where Cnt.e holds from the drawn Activ.

def unit_rows(template: Template, wn: float, wp: float) -> dict:
    """Bottom and top of the NMOS and PMOS Activ of one-finger devices."""
    low, high = template.nmos_band[0], template.pmos_band[1]
    return {"nmos": (low, low + wn), "pmos": (high - wp, high)}


def diffusion(cell: db.Cell, template: Template, rows: dict, kind: str, left: float, right: float) -> db.DBox:
    """Activ of one device row from the left edge of its first contact column to the right edge of its last."""
    bottom, top = rows[kind]
    band = template.nmos_band if kind == "nmos" else template.pmos_band
    if bottom < band[0] - 1e-9 or top > band[1] + 1e-9:
        raise DrawError(f"{cell.name}: {kind} Activ from y = {bottom:.3f} to {top:.3f} µm leaves its band")
    return wire(cell, template, "Activ", db.DBox(left, bottom, right, top))


def diffusion_contact(cell: db.Cell, template: Template, rows: dict, kind: str, x: float) -> db.DBox:
    """One Cont centred on x in a device row; its Metal1 pad takes the end enclosure along x."""
    bottom, top = rows[kind]
    enclosure = rule("Cnt.c")
    extent = contacts(cell, template, db.DBox(x - rule("Cnt.a") / 2, bottom + enclosure,
                                              x + rule("Cnt.a") / 2, top - enclosure))
    return wire(cell, template, "Metal1", extent.enlarged(rule("M1.c1"), rule("M1.c")))


def gate_poly(cell: db.Cell, template: Template, rows: dict, x: float, kinds=("nmos", "pmos"),
              to: float | None = None) -> db.DBox:
    """GatPoly on column x across the named rows with their end caps.

    A gate of one row alone runs from its far end cap to the height `to`
    between the rows, where it meets its contact or a poly wire.
    """
    half = rule("Gat.a") / 2
    endcap = rule("Gat.c")
    bottom = rows["nmos"][0] - endcap if "nmos" in kinds else to
    top = rows["pmos"][1] + endcap if "pmos" in kinds else to
    if bottom is None or top is None:
        raise DrawError(f"{cell.name}: the gate at x = {x:.3f} µm of one row needs the height it runs to")
    return wire(cell, template, "GatPoly", db.DBox(x - half, bottom, x + half, top))


def poly_wire(cell: db.Cell, template: Template, x1: float, y1: float, x2: float, y2: float) -> db.DBox:
    """A straight GatPoly wire of the gate length, centred on a horizontal or vertical line."""
    half = rule("Gat.a") / 2
    if x1 != x2 and y1 != y2:
        raise DrawError(f"{cell.name}: a poly wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    return wire(cell, template, "GatPoly", db.DBox(min(x1, x2) - half, min(y1, y2) - half,
                                                    max(x1, x2) + half, max(y1, y2) + half))


def poly_contact(cell: db.Cell, template: Template, rows: dict, x: float, y: float,
                 along_x: bool = True) -> db.DBox:
    """A Cont on a GatPoly pad centred at (x, y) between the device rows; returns its Metal1 pad.

    The pad's Metal1 takes the end enclosure along x, or along y when along_x is false.
    """
    cont = rule("Cnt.a")
    hole = db.DBox(x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
    clear = rule("Cnt.e")
    if hole.bottom < rows["nmos"][1] + clear - 1e-9 or hole.top > rows["pmos"][0] - clear + 1e-9:
        raise DrawError(f"{cell.name}: gate Cont at ({x:.3f}, {y:.3f}) µm comes closer than Cnt.e "
                        f"({clear} µm) to a device row")
    cell.shapes(_layer(cell.layout(), "Cont")).insert(_box(template, hole, f"{cell.name}: gate Cont"))
    poly = rule("Cnt.d")
    wire(cell, template, "GatPoly", hole.enlarged(poly, poly))
    end, side = rule("M1.c1"), rule("M1.c")
    return wire(cell, template, "Metal1", hole.enlarged(end, side) if along_x else hole.enlarged(side, end))


def metal1_wire(cell: db.Cell, template: Template, x1: float, y1: float, x2: float, y2: float,
                width: float | None = None) -> db.DBox:
    """A straight Metal1 wire, centred on a horizontal or vertical line, of M1.a unless a width is given."""
    half = (width or rule("M1.a")) / 2
    if x1 != x2 and y1 != y2:
        raise DrawError(f"{cell.name}: a Metal1 wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    return wire(cell, template, "Metal1", db.DBox(min(x1, x2) - half, min(y1, y2) - half,
                                                   max(x1, x2) + half, max(y1, y2) + half))


def to_rail(cell: db.Cell, template: Template, pad: db.DBox, kind: str) -> db.DBox:
    """Metal1 from a diffusion contact's pad to its rail, VSS for NMOS and VDD for PMOS."""
    x = pad.center().x
    half = rule("M1.a") / 2
    if kind == "nmos":
        return wire(cell, template, "Metal1", db.DBox(x - half, 0, x + half, pad.top))
    return wire(cell, template, "Metal1", db.DBox(x - half, pad.bottom, x + half, template.height))


def pin_shape(cell: db.Cell, template: Template, name: str, boxes: list, at: tuple) -> db.Region:
    """A signal pin on Metal1 made of several rectangles, labelled at the access point `at`.

    The access point must be a Metal1 track crossing a Metal2 track whose Via1
    landing lies inside the merged shape.
    """
    layout = cell.layout()
    region = db.Region()
    for box in boxes:
        wire(cell, template, "Metal1", box)
        region.insert(_box(template, box, f"{cell.name}: pin {name}"))
    region.merge()
    x, y = at
    on_track = (any(abs(y - track) < 1e-9 for track in template.metal1_tracks)
                and any(abs(x - track) < 1e-9 for track in template.metal2_tracks(cell_width(cell))))
    if not on_track:
        raise DrawError(f"{cell.name}: pin {name}: ({x}, {y}) is not a Metal1 track crossing a Metal2 track")
    if not any((db.Region(_box(template, landing(template, x, y, vertical), f"{cell.name}: pin {name}"))
                - region).is_empty() for vertical in (True, False)):
        raise DrawError(f"{cell.name}: pin {name}: the Via1 landing at ({x}, {y}) does not lie inside the pin")
    if region.count() != 1:
        raise DrawError(f"{cell.name}: pin {name} is {region.count()} separate shapes")
    cell.shapes(_layer(layout, "Metal1.pin")).insert(region)
    point = db.Point(_nm(template, x, f"{cell.name}: label {name}"), _nm(template, y, f"{cell.name}: label {name}"))
    cell.shapes(_layer(layout, "Metal1.text")).insert(db.Text(name, db.Trans(point)))
    return region


def via1(cell: db.Cell, template: Template, x: float, y: float, vertical: bool = True) -> db.DBox:
    """A Via1 at (x, y) with its Metal1 landing (end enclosure along y if vertical, else along x); returns the landing."""
    half = rule("V1.a") / 2
    hole = db.DBox(x - half, y - half, x + half, y + half)
    cell.shapes(_layer(cell.layout(), "Via1")).insert(_box(template, hole, f"{cell.name}: Via1"))
    return wire(cell, template, "Metal1", landing(template, x, y, vertical))


def metal2_wire(cell: db.Cell, template: Template, x1: float, y: float, x2: float) -> db.DBox:
    """A horizontal Metal2 wire of Mn.a between two Via1 at (x1, y) and (x2, y), with the end enclosure past each."""
    half = rule("Mn.a") / 2
    end = rule("V1.a") / 2 + rule("V1.c1")
    return wire(cell, template, "Metal2", db.DBox(min(x1, x2) - end, y - half, max(x1, x2) + end, y + half))
