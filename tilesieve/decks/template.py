"""The template deck: every cell fits the row template and abuts its neighbours."""

import json
import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from tilesieve import files, kit
from tilesieve.template import TemplateError, _get, read_toml, to_dbu

ROOT = Path(__file__).resolve().parent.parent.parent
RULES = ("T.height", "T.site", "T.rail", "T.pin", "T.well", "T.abut", "T.tap")
WELLS = ("NWell", "pSD")
OUTLINE_LAYERS = ("prBoundary", "prBoundary.boundary")
# metals whose pin and text purposes the deck reads
RAIL_LAYERS = ("Metal1", "Metal2")
# far beyond any cell or block, in nm
FAR = 10 ** 9
# findings written out for one subject and rule; the markers hold them all
SHOWN = 8


class DeckError(ValueError):
    """An input that the deck cannot read: a missing, empty or garbled file, or a cell the GDS does not hold."""


class Unevaluable(Exception):
    """A rule that cannot be evaluated on one subject."""


@dataclass(frozen=True)
class Row:
    """The template as the deck reads it, every length in nm."""
    path: Path
    grid: int
    height: int
    site: int
    rail_layer: str
    rail_width: int
    power: str
    ground: str
    metal1_pitch: int
    metal1_first: int
    metal1_last: int
    metal2_pitch: int
    metal2_offset: int
    sides: dict
    overhang: dict
    crossing: tuple
    tie_cell: str | None
    reach: int
    outline: str


@dataclass(frozen=True)
class Limits:
    """The kit's rule values that the deck measures against, in nm."""
    via: int
    via_space: int
    via_m1: int
    via_m1_end: int
    m1_space: int
    m2_width: int
    m2_space: int
    via_m2: int
    via_m2_end: int
    well_width: dict
    well_space: dict


@dataclass
class Item:
    rule: str
    subject: str
    verdict: str
    findings: list = field(default_factory=list)
    markers: list = field(default_factory=list)


@dataclass
class Report:
    row: Row
    gds: Path
    rules: tuple
    items: list
    checked: dict
    descriptions: dict

    def verdict(self, rule: str) -> str:
        if rule not in self.rules:
            raise KeyError(rule)
        verdicts = {item.verdict for item in self.items if item.rule == rule}
        if "error" in verdicts:
            return "error"
        return "fail" if "fail" in verdicts else "pass"

    def count(self, rule: str, verdict: str) -> int:
        return sum(1 for item in self.items if item.rule == rule and item.verdict == verdict)

    @property
    def status(self) -> int:
        return 0 if all(self.verdict(rule) == "pass" for rule in self.rules) else 1


def um(nm: int) -> str:
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") if nm % 10 == 0 else f"{nm / 1000:.3f}"


def at(x: int, y: int) -> str:
    return f"({um(x)}, {um(y)})"


# the template

def read_template(path: Path | str) -> Row:
    """The keys of a row template that the deck reads; a template of another library needs only these."""
    path = Path(path)
    try:
        return _row(path, read_toml(path), str(path))
    except TemplateError as error:
        raise DeckError(str(error)) from None


def finite(value: float, key: str, where: str) -> float:
    if not math.isfinite(value):
        raise DeckError(f"{where}: key {key} must be a finite number, not {value}")
    return value


def _row(path: Path, data: dict, where: str) -> Row:
    kit_name = _get(data, "kit", str, where)
    if kit_name != kit.KIT:
        raise DeckError(f"{where}: key kit is {kit_name!r}, but tilesieve knows only the kit {kit.KIT}")
    grid_um = finite(_get(data, "grid", float, where), "grid", where)
    grid = to_dbu(grid_um, 0.001, f"{where}: key grid")
    if grid <= 0:
        raise DeckError(f"{where}: key grid must be greater than 0")

    def length(key: str, value=None, least: int = 1) -> int:
        value = finite(_get(data, key, float, where) if value is None else value, key, where)
        nm = to_dbu(value, grid_um, f"{where}: key {key}")
        if nm < least:
            raise DeckError(f"{where}: key {key} must be {'greater than 0' if least else 'at least 0'}")
        return nm

    def whole(key: str) -> int:
        value = _get(data, key, int, where)
        if value < 0:
            raise DeckError(f"{where}: key {key} must not be negative")
        return value

    height = length("row.height")
    rail_layer = _get(data, "rails.layer", str, where)
    if rail_layer not in RAIL_LAYERS:
        raise DeckError(f"{where}: key rails.layer must be one of {', '.join(RAIL_LAYERS)}, not {rail_layer!r}")
    rail_width = length("rails.width")
    if rail_width % (2 * grid):
        raise DeckError(f"{where}: key rails.width = {um(rail_width)} must be an even number of grid steps, "
                        f"so that a rail centred on an edge lies on the grid")
    first, last = whole("tracks.metal1.first"), whole("tracks.metal1.last")
    if first > last:
        raise DeckError(f"{where}: key tracks.metal1.first must not exceed tracks.metal1.last")

    # the wells at the cell sides: explicit bands, or from a bottom height to the top edge
    wells = data.get("wells")
    sides_table = wells.get("sides") if isinstance(wells, dict) else None
    sides = {}
    for layer in WELLS:
        if sides_table is not None:
            bands = sides_table.get(layer) if isinstance(sides_table, dict) else None
            if (not isinstance(bands, list) or not bands
                    or not all(isinstance(band, list) and len(band) == 2 for band in bands)):
                raise DeckError(f"{where}: key wells.sides.{layer} must be a list of [low, high] bands")
            spans = []
            for low, high in bands:
                for value in (low, high):
                    if isinstance(value, bool) or not isinstance(value, (int, float)):
                        raise DeckError(f"{where}: key wells.sides.{layer} holds {value!r}, not a number")
                spans.append((length(f"wells.sides.{layer}", low, least=-FAR),
                              length(f"wells.sides.{layer}", high, least=-FAR)))
            spans.sort()
            for (low, high), following in zip(spans, spans[1:] + [None]):
                if low >= high or (following and following[0] <= high):
                    raise DeckError(f"{where}: key wells.sides.{layer} must hold separate bands of low < high")
            sides[layer] = tuple(spans)
        else:
            bottom = length(f"wells.{layer.lower()}_bottom", least=0)
            if bottom >= height:
                raise DeckError(f"{where}: key wells.{layer.lower()}_bottom must lie below the top edge")
            sides[layer] = ((bottom, height),)

    overhang = {layer: 0 for layer in WELLS}
    if "overhang" in data:
        table = _get(data, "overhang", dict, where)
        for layer, value in table.items():
            if layer not in WELLS:
                raise DeckError(f"{where}: key overhang.{layer}: only {' and '.join(WELLS)} have a side overhang")
            overhang[layer] = length(f"overhang.{layer}", value, least=0)

    crossing = _get(data, "edges.crossing", list, where)
    for layer in crossing:
        if layer not in kit.LAYERS or "." in layer:
            raise DeckError(f"{where}: key edges.crossing names no drawn layer of the kit: {layer!r}")

    ties = data.get("ties")
    if not isinstance(ties, dict):
        raise DeckError(f"{where}: key ties is missing")
    if ("cell" in ties) == ("edges" in ties):
        raise DeckError(f"{where}: key ties must give either cell (the tie cell at the ends of a row) "
                        f"or edges = true (every cell carries its ties)")
    if "edges" in ties and ties["edges"] is not True:
        raise DeckError(f"{where}: key ties.edges must be true when it is given")
    tie_cell = _get(data, "ties.cell", str, where) if "cell" in ties else None

    outline = _get(data, "outline.layer", str, where)
    if outline not in OUTLINE_LAYERS:
        raise DeckError(f"{where}: key outline.layer must be one of {', '.join(OUTLINE_LAYERS)}, not {outline!r}")

    return Row(
        path=path, grid=grid, height=height, site=length("site.width"),
        rail_layer=rail_layer, rail_width=rail_width,
        power=_get(data, "rails.power", str, where), ground=_get(data, "rails.ground", str, where),
        metal1_pitch=length("tracks.metal1.pitch"), metal1_first=first, metal1_last=last,
        metal2_pitch=length("tracks.metal2.pitch"), metal2_offset=length("tracks.metal2.offset", least=0),
        sides=sides, overhang=overhang, crossing=tuple(crossing), tie_cell=tie_cell,
        reach=length("ties.reach"), outline=outline)


def via1_metal2_enclosure(path: Path | None = None) -> tuple:
    """Metal2's two enclosures of Via1 (side, endcap) in nm from the kit's technology LEF, for which the kit's
    DRC rule file has no endcap value."""
    path = path or kit.tech_lef_path()
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"the kit's technology LEF cannot be read: {error}") from None
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words == ["LAYER", "Via1"]:
            inside = True
        elif inside and words[:2] == ["END", "Via1"]:
            break
        elif inside and words[:2] == ["ENCLOSURE", "ABOVE"]:
            try:
                side, end = (round(float(word) * 1000) for word in words[2:4])
            except ValueError:
                break
            if words[4:] == [";"]:
                return side, end
            break
    raise DeckError(f"{path}: no ENCLOSURE ABOVE line of two values in LAYER Via1")


def read_limits() -> Limits:
    try:
        values = kit.rule_values()

        def nm(name: str) -> int:
            return round(kit.rule(values, name) * 1000)

        via_m2, via_m2_end = via1_metal2_enclosure()
        return Limits(via=nm("V1.a"), via_space=nm("V1.b"), via_m1=nm("V1.c"), via_m1_end=nm("V1.c1"),
                      m1_space=nm("M1.b"), m2_width=nm("Mn.a"), m2_space=nm("Mn.b"), via_m2=via_m2,
                      via_m2_end=via_m2_end,
                      well_width={"NWell": nm("NW.a"), "pSD": nm("pSD.a")},
                      well_space={"NWell": nm("NW.b"), "pSD": nm("pSD.b")})
    except kit.KitError as error:
        raise DeckError(str(error)) from None


def descriptions(row: Row, limits: Limits) -> dict:
    """Each rule's description, stating its limit as the kit's decks do."""
    bands = "; ".join(f"{layer} " + ", ".join(f"{um(low)} to {um(high)}" for low, high in row.sides[layer])
                      for layer in WELLS)
    overhang = ", ".join(f"{layer} {um(row.overhang[layer])}" for layer in WELLS)
    ties = f"the tie cell {row.tie_cell} at both ends of the row" if row.tie_cell else "the cell's own ties"
    return {
        "T.height": f"T.height : cell outline height equals the row height, {um(row.height)} um",
        "T.site": f"T.site : cell outline width is a whole number of {um(row.site)} um sites, on the site grid",
        "T.rail": f"T.rail : {row.rail_layer} rails {um(row.rail_width)} um wide centred on the edges over the "
                  f"full width, {row.power} on top and {row.ground} at the bottom",
        "T.pin": f"T.pin : every signal pin holds a Via1 access point on a Metal1 and Metal2 track crossing "
                 f"(V1.a {um(limits.via)}, V1.c {um(limits.via_m1)}, V1.c1 {um(limits.via_m1_end)}, "
                 f"M1.b {um(limits.m1_space)}, Mn.b {um(limits.m2_space)}, V1.b {um(limits.via_space)} um), "
                 f"every Metal2 pin is centred on a Metal2 track (Mn.a {um(limits.m2_width)} um)",
        "T.well": f"T.well : wells meet both sides at {bands} um, overhang at least {overhang} um, only "
                  f"{', '.join(row.crossing)} cross the top and bottom edges",
        "T.abut": f"T.abut : merged NWell and pSD of abutted cells, every flip, keep NW.a and NW.b "
                  f"{um(limits.well_width['NWell'])} and {um(limits.well_space['NWell'])} um, pSD.a and pSD.b "
                  f"{um(limits.well_width['pSD'])} and {um(limits.well_space['pSD'])} um at the junction",
        "T.tap": f"T.tap : every transistor Activ within {um(row.reach)} um along its row of a tie of its own "
                 f"well, with {ties}",
    }


def limit_words(rule: str, row: Row, limits: Limits) -> str:
    return {
        "T.height": f"{um(row.height)} um",
        "T.site": f"{um(row.site)} um sites",
        "T.rail": f"{um(row.rail_width)} um",
        "T.pin": f"M1.b {um(limits.m1_space)} um",
        "T.well": f"NWell {um(row.sides['NWell'][0][0])} um",
        "T.abut": f"NW.b {um(limits.well_space['NWell'])} um",
        "T.tap": f"{um(row.reach)} um",
    }[rule]


# layouts

def read_gds(path: Path | str) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: GDS file not found")
    if path.stat().st_size == 0:
        raise DeckError(f"{path}: GDS file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path}: GDS file cannot be read: {str(error).splitlines()[0]}") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise DeckError(f"{path}: the database unit is {layout.dbu} um; the deck reads layouts in 1 nm units")
    if layout.cells() == 0:
        raise DeckError(f"{path}: GDS file holds no cell")
    return layout


def layer_names() -> dict:
    return {number: name for name, number in kit.LAYERS.items()}


class Shapes:
    """One cell of a layout, flattened, one merged region a layer."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self._regions = {}

    def region(self, name: str) -> db.Region:
        if name not in self._regions:
            index = self.layout.find_layer(*kit.LAYERS[name])
            region = db.Region() if index is None else db.Region(self.drawn(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def drawn(self, index: int) -> db.RecursiveShapeIterator:
        """The shapes of a layer without its texts, which a region would take as tiny boxes."""
        shapes = self.cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        return shapes

    def texts(self, name: str) -> list:
        index = self.layout.find_layer(*kit.LAYERS[name])
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.x, text.y))
            shapes.next()
        return sorted(found)

    def layers(self):
        """(name, region) of every layer of the cell that holds shapes, texts left out."""
        names = layer_names()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            region = db.Region(self.drawn(index))
            if not region.is_empty():
                yield names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}"), region


def outline(shapes: Shapes, row: Row) -> db.Box:
    region = shapes.region(row.outline)
    layer = "/".join(str(n) for n in kit.LAYERS[row.outline])
    if region.is_empty():
        raise Unevaluable(f"no {row.outline} ({layer}) outline")
    polygons = list(region.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise Unevaluable(f"the {row.outline} ({layer}) outline is not one rectangle")
    return polygons[0].bbox()


def side_spans(region: db.Region, x: int) -> list:
    """The y spans in which the region meets the vertical line at x."""
    cut = region & db.Region(db.Box(x - 1, -FAR, x + 1, FAR))
    spans = []
    for low, high in sorted((p.bbox().bottom, p.bbox().top) for p in cut.merged().each()):
        if spans and low <= spans[-1][1]:
            spans[-1] = (spans[-1][0], max(spans[-1][1], high))
        else:
            spans.append((low, high))
    return spans


def spans_words(spans) -> str:
    return ", ".join(f"{um(low)} to {um(high)}" for low, high in spans) or "nowhere"


def region_of(shapes) -> db.Region:
    """A region of boxes or polygons, which klayout 0.28 cannot make from a list in one call."""
    region = db.Region()
    for shape in shapes:
        region.insert(shape)
    return region


def clear(box: db.Box, others: db.Region, distance: int) -> bool:
    """The box keeps at least distance (Euclidean) from every shape of others, touching counting as too close."""
    shape = db.Region(box)
    if not shape.interacting(others).is_empty():
        return False
    return shape.separation_check(others, distance).is_empty()


# rules on one cell

def rule_height(shapes: Shapes, box: db.Box, row: Row, limits: Limits) -> Item:
    item = Item("T.height", shapes.name, "pass")
    if box.height() != row.height:
        item.findings.append(f"outline is {um(box.height())} um tall, not the row height {um(row.height)} um")
        item.markers.append(box)
    return item


def rule_site(shapes: Shapes, box: db.Box, row: Row, limits: Limits) -> Item:
    item = Item("T.site", shapes.name, "pass")
    if box.width() % row.site:
        item.findings.append(f"outline is {um(box.width())} um wide, not a whole number of {um(row.site)} um sites")
        item.markers.append(box)
    if box.left % row.site or box.bottom % row.height:
        item.findings.append(f"outline starts at {at(box.left, box.bottom)}, off the site grid of "
                             f"{um(row.site)} by {um(row.height)} um")
        item.markers.append(db.Box(box.left - row.grid, box.bottom - row.grid, box.left + row.grid,
                                   box.bottom + row.grid))
    return item


def rule_rail(shapes: Shapes, box: db.Box, row: Row, limits: Limits) -> Item:
    item = Item("T.rail", shapes.name, "pass")
    metal = shapes.region(row.rail_layer)
    half = row.rail_width // 2
    labels = shapes.texts(f"{row.rail_layer}.text") + shapes.texts(f"{row.rail_layer}.pin")
    for edge, name, where in ((box.bottom, row.ground, "bottom"), (box.top, row.power, "top")):
        rail = db.Box(box.left, edge - half, box.right, edge + half)
        missing = db.Region(rail) - metal
        if not missing.is_empty():
            bounds = missing.bbox()
            item.findings.append(f"the {where} rail ({name}) leaves {row.rail_layer} missing from "
                                 f"{at(bounds.left, bounds.bottom)} to {at(bounds.right, bounds.top)}")
            item.markers.extend(missing.each())

        for side, x in (("left", box.left), ("right", box.right)):
            spans = [span for span in side_spans(metal, x) if span[0] <= edge <= span[1]]
            if spans != [(edge - half, edge + half)]:
                item.findings.append(f"the {where} rail ({name}) meets the {side} side at y "
                                     f"{spans_words(spans)}, not {um(edge - half)} to {um(edge + half)}")
                low, high = spans[0] if spans else (edge - half, edge + half)
                item.markers.append(db.Box(x - row.grid, min(low, edge - half), x + row.grid, max(high, edge + half)))

        # Metal1 beyond the sides is the side margins' concern
        beyond = (db.Box(box.left, -FAR, box.right, edge) if where == "bottom"
                  else db.Box(box.left, edge, box.right, FAR))
        outer = (db.Box(box.left, edge - half, box.right, edge) if where == "bottom"
                 else db.Box(box.left, edge, box.right, edge + half))
        wrong = (metal & db.Region(beyond)) ^ db.Region(outer)
        if not wrong.is_empty():
            bounds = wrong.bbox()
            item.findings.append(f"{row.rail_layer} beyond the {where} edge is not the outer half of the rail, "
                                 f"from {at(bounds.left, bounds.bottom)} to {at(bounds.right, bounds.top)}")
            item.markers.extend(wrong.each())

        holders = [polygon for polygon in metal.each() if polygon.touches(rail)]
        names = sorted({text for text, x, y in labels
                        if any(polygon.inside(db.Point(x, y)) for polygon in holders)})
        for text, x, y in labels:
            if text == name and not any(polygon.inside(db.Point(x, y)) for polygon in holders):
                item.findings.append(f"a {name} label at {at(x, y)} lies off the {where} rail")
                item.markers.append(db.Box(x - row.grid, y - row.grid, x + row.grid, y + row.grid))
        if name not in names:
            item.findings.append(f"the {where} rail carries no {name} label")
            item.markers.append(rail)
        others = [text for text in names if text != name]
        if others:
            item.findings.append(f"the {where} rail ({name}) carries labels of {', '.join(others)}")
            item.markers.append(rail)
    return item


def tracks(low: int, high: int, offset: int, pitch: int) -> list:
    first = math.ceil((low - offset) / pitch)
    last = math.floor((high - offset) / pitch)
    return [offset + pitch * i for i in range(first, last + 1)]


def rule_pin(shapes: Shapes, box: db.Box, row: Row, limits: Limits) -> Item:
    item = Item("T.pin", shapes.name, "pass")
    labels = shapes.texts("Metal1.text") + shapes.texts("Metal1.pin")
    pin_shapes = shapes.region("Metal1.pin")
    metal1 = shapes.region("Metal1")
    metal2 = shapes.region("Metal2")
    via1 = shapes.region("Via1")
    # a pad on a track along a cell side would lie half in the neighbour
    columns = [x for x in tracks(box.left, box.right, box.left + row.metal2_offset, row.metal2_pitch)
               if box.left < x < box.right]
    lines = [box.bottom + row.metal1_pitch * k for k in range(row.metal1_first, row.metal1_last + 1)
             if box.bottom <= box.bottom + row.metal1_pitch * k <= box.top]
    half = limits.via // 2

    def holding(region: db.Region, points: list) -> db.Region:
        return region_of(p for p in region.each() if any(p.inside(point) for point in points))

    for name in sorted({text for text, x, y in labels} - {row.power, row.ground}):
        points = [db.Point(x, y) for text, x, y in labels if text == name]
        # a pin shape counts where Metal1 is drawn under it; a label beside the pin shape on the same Metal1
        # names that pin shape
        region = holding(pin_shapes, points) & metal1
        if region.is_empty():
            under = holding(metal1, points)
            region = (pin_shapes & under) if not (pin_shapes & under).is_empty() else under
        if region.is_empty():
            item.findings.append(f"pin {name}: its label at {at(points[0].x, points[0].y)} lies on no Metal1")
            item.markers.append(db.Box(points[0].x - row.grid, points[0].y - row.grid,
                                       points[0].x + row.grid, points[0].y + row.grid))
            continue
        own = metal1.interacting(region)
        names = sorted({text for text, x, y in labels if any(p.inside(db.Point(x, y)) for p in own.each())})
        if names != [name]:
            item.findings.append(f"pin {name}: its Metal1 carries labels of {', '.join(names)}")
            item.markers.extend(own.each())
        others = metal1.not_interacting(region)
        notches = {str(pair) for pair in own.space_check(limits.m1_space).each()}

        def room(pad: db.Box) -> bool:
            """The pad keeps M1.b from other Metal1, and makes no space or notch below it with the pin's own."""
            if not clear(pad, others, limits.m1_space):
                return False
            merged = (own + db.Region(pad)).merged()
            return all(str(pair) in notches for pair in merged.space_check(limits.m1_space).each())

        bounds = region.bbox()
        reasons = Counter()
        found = None
        for y in lines:
            for x in columns:
                if not (bounds.left <= x <= bounds.right and bounds.bottom <= y <= bounds.top):
                    continue
                if not any(polygon.inside(db.Point(x, y)) for polygon in region.each()):
                    continue
                via = db.Box(x - half, y - half, x + half, y + half)
                if not any(room(pad) for pad in (via.enlarged(limits.via_m1_end, limits.via_m1),
                                                 via.enlarged(limits.via_m1, limits.via_m1_end))):
                    reasons["no room for the Metal1 pad"] += 1
                elif not any(clear(pad, metal2, limits.m2_space)
                             for pad in (via.enlarged(limits.via_m2, limits.via_m2_end),
                                         via.enlarged(limits.via_m2_end, limits.via_m2))):
                    reasons["no room for the Metal2 pad"] += 1
                elif not clear(via, via1, limits.via_space):
                    reasons["too near another Via1"] += 1
                else:
                    found = (x, y)
                    break
            if found:
                break
        if found is None:
            tried = sum(reasons.values())
            why = ", ".join(f"{count} with {reason}" for reason, count in sorted(reasons.items()))
            item.findings.append(f"pin {name} has no access point ({tried} track crossings in the pin inside the "
                                 f"sides{': ' + why if why else ''})")
            item.markers.extend(region.each())

    for polygon in shapes.region("Metal2.pin").each():
        bounds = polygon.bbox()
        width = limits.m2_width // 2
        centred = [x for x in tracks(bounds.left + width, bounds.right - width, box.left + row.metal2_offset,
                                     row.metal2_pitch)
                   if box.left < x < box.right
                   and (db.Region(db.Box(x - width, bounds.bottom, x + width, bounds.top))
                        - db.Region(polygon)).is_empty()]
        if not centred:
            item.findings.append(f"the Metal2 pin from {at(bounds.left, bounds.bottom)} to "
                                 f"{at(bounds.right, bounds.top)} is not centred on a Metal2 track inside the sides")
            item.markers.append(polygon)
    return item


def rule_well(shapes: Shapes, box: db.Box, row: Row, limits: Limits) -> Item:
    item = Item("T.well", shapes.name, "pass")
    for layer in WELLS:
        region = shapes.region(layer)
        bands = [(box.bottom + low, box.bottom + high) for low, high in row.sides[layer]]
        for side, x, outward in (("left", box.left, -1), ("right", box.right, 1)):
            spans = side_spans(region, x)
            if spans != bands:
                item.findings.append(f"{layer} meets the {side} side at y {spans_words(spans)}, "
                                     f"not {spans_words(bands)}")
                wrong = (region_of(db.Box(x - row.grid, low, x + row.grid, high) for low, high in spans)
                         ^ region_of(db.Box(x - row.grid, low, x + row.grid, high) for low, high in bands))
                item.markers.extend(wrong.each())
            reach = row.overhang[layer]
            if not reach:
                continue
            for low, high in bands:
                band = db.Box(min(x, x + outward * reach), low, max(x, x + outward * reach), high)
                missing = db.Region(band) - region
                if not missing.is_empty():
                    bounds = missing.bbox()
                    item.findings.append(f"{layer} overhangs the {side} side by less than {um(reach)} um "
                                         f"between y {um(bounds.bottom)} and {um(bounds.top)}")
                    item.markers.extend(missing.each())

    beyond = db.Region(db.Box(-FAR, box.top, FAR, FAR)) + db.Region(db.Box(-FAR, -FAR, FAR, box.bottom))
    for name, region in shapes.layers():
        if name == row.outline or name.split(".")[0] in row.crossing:
            continue
        across = region & beyond
        if not across.is_empty():
            bounds = across.bbox()
            edge = "top" if bounds.top > box.top else "bottom"
            item.findings.append(f"{name} crosses the {edge} edge, from {at(bounds.left, bounds.bottom)} to "
                                 f"{at(bounds.right, bounds.top)}; only {', '.join(row.crossing)} may")
            item.markers.extend(across.each())
    return item


CELL_RULE_FUNCTIONS = {"T.height": rule_height, "T.site": rule_site, "T.rail": rule_rail, "T.pin": rule_pin,
                       "T.well": rule_well}


# pairs

def placed(shapes: Shapes, box: db.Box, mirrored: bool) -> db.ICplxTrans:
    """The transformation that puts the cell's outline at the origin, mirrored about the y axis if asked."""
    shift = db.Trans(db.Vector(-box.left, -box.bottom))
    if not mirrored:
        return shift
    return db.Trans(db.Trans.M90, db.Vector(box.width(), 0)) * shift


def rule_abut(cells: list, row: Row, limits: Limits) -> tuple:
    """Items of the pairs that fail, and the number of pairs checked."""
    rules = max(max(limits.well_width.values()), max(limits.well_space.values()))
    window = 3 * rules + max(row.overhang.values())
    clip = db.Region(db.Box(-window, -FAR, window, FAR))
    sides = {}  # (cell, mirrored): (right strips, left strips), keyed by layer
    items = []
    good = []
    for shapes, box in cells:
        if box is None:
            continue
        good.append(shapes.name)
        for mirrored in (False, True):
            trans = placed(shapes, box, mirrored)
            right, left = {}, {}
            for layer in WELLS:
                region = shapes.region(layer).transformed(trans)
                right[layer] = region.transformed(db.Trans(db.Vector(-box.width(), 0))) & clip
                left[layer] = region & clip
            sides[(shapes.name, mirrored)] = (right, left)

    # the strips of many cells are alike, so each different junction is judged once
    def key(strips: dict) -> tuple:
        return tuple(tuple(sorted(str(p) for p in strips[layer].each())) for layer in WELLS)

    judged = {}
    checked = 0
    for first in good:
        for second in good:
            for first_mirrored in (False, True):
                for second_mirrored in (False, True):
                    checked += 1
                    right = sides[(first, first_mirrored)][0]
                    left = sides[(second, second_mirrored)][1]
                    junction = (key(right), key(left))
                    if junction not in judged:
                        judged[junction] = junction_markers(right, left, limits, window)
                    findings, markers = judged[junction]
                    if findings:
                        flips = f"{'MY' if first_mirrored else 'R0'} {'MY' if second_mirrored else 'R0'}"
                        items.append(Item("T.abut", f"{first}|{second} {flips}", "fail", list(findings),
                                          list(markers)))
    return items, checked


def well_markers(region: db.Region, layer: str, limits: Limits) -> list:
    short = "NW" if layer == "NWell" else layer
    return [(kind, f"{short}.{letter} {um(value)} um", pair)
            for kind, letter, value, pairs in (
                ("width", "a", limits.well_width[layer], region.width_check(limits.well_width[layer])),
                ("space or notch", "b", limits.well_space[layer], region.space_check(limits.well_space[layer])))
            for pair in pairs.each()]


def junction_markers(right: dict, left: dict, limits: Limits, window: int) -> tuple:
    """Width, space and notch markers of the merged wells that neither cell has alone, leaving out those on the
    edges that clipping to the window makes."""
    def clipped(edge: db.Edge) -> bool:
        return edge.p1.x == edge.p2.x and abs(edge.p1.x) == window

    findings, markers = [], []
    for layer in WELLS:
        alone = {str(pair) for strip in (right[layer], left[layer])
                 for _, _, pair in well_markers(strip.merged(), layer, limits)}
        for kind, rule, pair in well_markers((right[layer] + left[layer]).merged(), layer, limits):
            bounds = pair.bbox()
            if str(pair) in alone or clipped(pair.first) or clipped(pair.second):
                continue
            findings.append(f"merged {layer} {kind} below {rule} at the junction, from "
                            f"{at(bounds.left, bounds.bottom)} to {at(bounds.right, bounds.top)}")
            markers.append(pair)
    return findings, markers


# ties

def tap_markers(regions: dict, outlines: list, row: Row) -> tuple:
    """The parts of transistor Activ beyond the reach of a tie of its own well in its row, and the number of
    transistor pieces."""
    bottoms = {bottom % row.height for bottom in (box.bottom for box in outlines)}
    if not bottoms:
        raise Unevaluable(f"no {row.outline} outline to give the rows")
    if len(bottoms) > 1:
        raise Unevaluable(f"the cells' outlines are not on one row grid of {um(row.height)} um")
    origin = bottoms.pop()
    activ, gates, nwell, psd = (regions[name] for name in ("Activ", "GatPoly", "NWell", "pSD"))

    # Activ is split by implant, because a tie may butt on the source of a transistor in one Activ polygon:
    # N+ in NWell and P+ outside it are ties where they hold a contact, the others transistors where GatPoly
    # crosses them
    inside, outside = activ & nwell, activ - nwell
    ties = {"NWell": (inside - psd).not_overlapping(gates).overlapping(regions["Cont"]),
            "PWell": (outside & psd).not_overlapping(gates).overlapping(regions["Cont"])}
    devices = {"NWell": (inside & psd).overlapping(gates), "PWell": (outside - psd).overlapping(gates)}
    findings, markers = [], []
    for polygon in ((inside - psd) + (outside & psd)).overlapping(gates).each():
        bounds = polygon.bbox()
        findings.append(f"Activ under GatPoly from {at(bounds.left, bounds.bottom)} to {at(bounds.right, bounds.top)} "
                        f"is neither PMOS (P+ in NWell) nor NMOS (N+ outside NWell)")
        markers.append(polygon)

    for well, kind in (("NWell", "PMOS"), ("PWell", "NMOS")):
        served = db.Region()
        for tie in ties[well].each():
            bounds = tie.bbox()
            first = (bounds.bottom - origin) // row.height
            last = -((origin - bounds.top) // row.height) - 1
            reach = region_of(db.Box(bounds.left - row.reach, origin + k * row.height, bounds.right + row.reach,
                                     origin + (k + 1) * row.height) for k in range(first, last + 1))
            # an NWell tie serves only its own NWell, never an island of NWell beside it
            served += reach & nwell.interacting(db.Region(tie)) if well == "NWell" else reach
        beyond = devices[well] - served
        for polygon in beyond.each():
            bounds = polygon.bbox()
            findings.append(f"{kind} Activ from {at(bounds.left, bounds.bottom)} to {at(bounds.right, bounds.top)} "
                            f"lies beyond {um(row.reach)} um of every {well} tie in its row and well")
            markers.append(polygon)
    return findings, markers, sum(devices[well].count() for well in devices)


def layers_of(shapes: Shapes, trans=None) -> dict:
    names = ("Activ", "GatPoly", "Cont", "NWell", "pSD")
    return {name: shapes.region(name).transformed(trans) if trans else shapes.region(name) for name in names}


def rule_tap_row(shapes: Shapes, box: db.Box, tie, row: Row) -> Item:
    """The cell between two tie cells, abutted, or alone when every cell carries its ties."""
    item = Item("T.tap", shapes.name, "pass")
    members = [(shapes, box, 0)]
    if tie is not None:
        tie_shapes, tie_box = tie
        members = [(tie_shapes, tie_box, -tie_box.width()), (shapes, box, 0), (tie_shapes, tie_box, box.width())]
    regions = {name: db.Region() for name in ("Activ", "GatPoly", "Cont", "NWell", "pSD")}
    outlines = []
    for member, member_box, x in members:
        trans = db.Trans(db.Vector(x - member_box.left, -member_box.bottom))
        for name, region in layers_of(member, trans).items():
            regions[name] += region
        outlines.append(member_box.transformed(trans))
    regions = {name: region.merged() for name, region in regions.items()}
    findings, markers, _ = tap_markers(regions, outlines, row)
    item.findings.extend(findings)
    item.markers.extend(markers)
    return item


def read_block(path: Path) -> db.Layout:
    layout = read_gds(path)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise DeckError(f"{path}: a routed block must have one top cell, not {len(tops)}")
    return layout


def rule_tap_block(layout: db.Layout, row: Row) -> Item:
    top = next(iter(layout.top_cells()))
    item = Item("T.tap", f"block {top.name}", "pass")
    shapes = Shapes(layout, top)

    # the rows come from the outlines of the placed cells, never from the block's own
    outlines = []
    index = layout.find_layer(*kit.LAYERS[row.outline])
    if index is not None:
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            if iterator.cell_index() != top.cell_index():
                outlines.append(iterator.shape().bbox().transformed(iterator.trans()))
            iterator.next()
    try:
        findings, markers, count = tap_markers(layers_of(shapes), outlines, row)
        if not count:
            raise Unevaluable("it holds no transistor, as a block of abstract cells would")
    except Unevaluable as error:
        return Item("T.tap", item.subject, "error", [f"cannot be evaluated: {error}"])
    item.findings.extend(findings)
    item.markers.extend(markers)
    return item


# the run

def check(template: Path | str, gds: Path | str, cells: list, rules=None, pairs: bool = True,
          block: Path | str | None = None, out: Path | str | None = None) -> Report:
    row = read_template(template)
    chosen = tuple(RULES if rules is None else rules)
    unknown = [rule for rule in chosen if rule not in RULES]
    if unknown or not chosen:
        raise DeckError(f"no rule {', '.join(unknown) or '(none given)'}; the rules are {', '.join(RULES)}")
    if not pairs:
        chosen = tuple(rule for rule in chosen if rule != "T.abut")
        if not chosen:
            raise DeckError("T.abut is the only rule asked for, and it judges pairs, which were left out")
    cells = list(cells)
    if not cells:
        raise DeckError("the cell list is empty")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise DeckError(f"the cell list names {', '.join(repeated)} more than once")
    limits = read_limits()
    layout = read_gds(gds)
    missing = [cell for cell in cells if layout.cell(cell) is None]
    if missing:
        raise DeckError(f"{gds}: holds no cell {', '.join(missing)}")
    block_layout = read_block(Path(block)) if block is not None else None

    items = []
    checked = Counter()
    laid = []
    for cell in cells:
        shapes = Shapes(layout, layout.cell(cell))
        try:
            box = outline(shapes, row)
        except Unevaluable as error:
            for rule in chosen:
                if rule != "T.abut":
                    items.append(Item(rule, cell, "error", [f"cannot be evaluated: {error}"]))
                    checked[rule] += 1
            laid.append((shapes, None))
            continue
        laid.append((shapes, box))
        for rule in chosen:
            if rule in CELL_RULE_FUNCTIONS:
                items.append(_evaluated(rule, cell, lambda: CELL_RULE_FUNCTIONS[rule](shapes, box, row, limits)))
                checked[rule] += 1

    if "T.tap" in chosen:
        tie = None
        if row.tie_cell is not None:
            if layout.cell(row.tie_cell) is None:
                raise DeckError(f"{gds}: holds no cell {row.tie_cell}, the tie cell of {row.path}")
            tie_shapes = Shapes(layout, layout.cell(row.tie_cell))
            try:
                tie = (tie_shapes, outline(tie_shapes, row))
            except Unevaluable as error:
                tie = error
        for shapes, box in laid:
            if box is None:
                continue
            checked["T.tap"] += 1
            if isinstance(tie, Unevaluable):
                items.append(Item("T.tap", shapes.name, "error",
                                  [f"cannot be evaluated: the tie cell {row.tie_cell} has {tie}"]))
                continue
            items.append(_evaluated("T.tap", shapes.name, lambda: rule_tap_row(shapes, box, tie, row)))
        if block is not None:
            items.append(rule_tap_block(block_layout, row))
            checked["T.tap"] += 1

    if "T.abut" in chosen:
        failed = [shapes.name for shapes, box in laid if box is None]
        for name in failed:
            items.append(Item("T.abut", name, "error",
                              [f"cannot be evaluated: no pair with {name}, whose outline cannot be read"]))
        pair_items, count = rule_abut(laid, row, limits)
        items.extend(pair_items)
        checked["T.abut"] = count + len(failed)

    for item in items:
        if item.verdict == "pass" and item.findings:
            item.verdict = "fail"
    report = Report(row=row, gds=Path(gds), rules=chosen, items=items, checked=dict(checked),
                    descriptions=descriptions(row, limits))
    write(report, Path(out) if out is not None else ROOT / "build" / "tilesieve")
    return report


def _evaluated(rule: str, subject: str, run) -> Item:
    try:
        return run()
    except Unevaluable as error:
        return Item(rule, subject, "error", [f"cannot be evaluated: {error}"])


# the reports

def write(report: Report, folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    database = rdb.ReportDatabase(f"tilesieve template deck on {report.gds.name}")
    database.description = f"{report.row.path} on {report.gds}"
    categories = {}
    for rule in report.rules:
        category = database.create_category(rule)
        category.description = report.descriptions[rule]
        categories[rule] = category
    cells = {}
    for item in report.items:
        if not item.findings:
            continue
        if item.subject not in cells:
            cells[item.subject] = database.create_cell(item.subject.replace(" ", "_"))
        cell = cells[item.subject]
        for text in item.findings:
            entry = database.create_item(cell.rdb_id(), categories[item.rule].rdb_id())
            entry.add_value(text)
        for marker in item.markers:
            entry = database.create_item(cell.rdb_id(), categories[item.rule].rdb_id())
            entry.add_value(_microns(marker))
    database.save(str(folder / "template.lyrdb"))

    path = folder / "report.json"
    try:
        data = json.loads(path.read_text())
        if not isinstance(data, dict) or not isinstance(data.get("decks"), dict):
            data = {"decks": {}}
    except (FileNotFoundError, json.JSONDecodeError, UnicodeDecodeError):
        data = {"decks": {}}
    data["decks"]["template"] = {
        "template": str(report.row.path), "gds": str(report.gds),
        "rules": {rule: {"verdict": report.verdict(rule), "description": report.descriptions[rule],
                         "checked": report.checked.get(rule, 0),
                         "markers": sum(len(item.markers) for item in report.items if item.rule == rule),
                         "errors": report.count(rule, "error")} for rule in report.rules},
        "items": [{"rule": item.rule, "subject": item.subject, "verdict": item.verdict, "findings": item.findings}
                  for item in report.items],
    }
    files.write_whole(path, (json.dumps(data, indent=1) + "\n").encode())


def _microns(marker):
    scale = db.CplxTrans(0.001)
    if isinstance(marker, db.Box):
        return db.DBox(marker.left / 1000, marker.bottom / 1000, marker.right / 1000, marker.top / 1000)
    if isinstance(marker, db.EdgePair):
        return marker.transformed(scale)
    return marker.transformed(scale)


def table(report: Report, limits_of) -> list:
    lines = [f"{'rule':<9} {'limit':<20} {'checked':>7} {'markers':>7} {'errors':>6}  verdict"]
    for rule in report.rules:
        markers = sum(len(item.markers) for item in report.items if item.rule == rule)
        lines.append(f"{rule:<9} {limits_of(rule):<20} {report.checked.get(rule, 0):>7} {markers:>7} "
                     f"{report.count(rule, 'error'):>6}  {report.verdict(rule).upper()}")
    return lines


def finding_lines(report: Report) -> list:
    lines = []
    for item in report.items:
        if item.verdict == "pass":
            continue
        for text in item.findings[:SHOWN]:
            lines.append(f"{item.rule} {item.subject}: {text}")
        if len(item.findings) > SHOWN:
            lines.append(f"{item.rule} {item.subject}: and {len(item.findings) - SHOWN} more findings")
    return lines
