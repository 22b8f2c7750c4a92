"""Fits a raw lclayout cell to the row template and the kit's layers."""

import math
from pathlib import Path

import klayout.db as db

from tilesieve import kit
from tilesieve.template import Template

# lclayout's own layer numbers
RAW = {
    "nwell": (1, 0), "pwell": (2, 0), "ndiffusion": (3, 0), "pdiffusion": (4, 0),
    "nplus": (3, 1), "pplus": (4, 1), "poly": (5, 0), "pdiff_contact": (6, 0),
    "ndiff_contact": (6, 1), "poly_contact": (7, 0), "metal1": (8, 0), "metal1_label": (8, 1),
    "metal1_pin": (8, 2), "via1": (9, 0), "metal2": (10, 0), "metal2_label": (10, 1),
    "metal2_pin": (10, 2), "abutment_box": (100, 0),
}


class FitError(RuntimeError):
    pass


def _region(layout: db.Layout, cell: db.Cell, key: str) -> db.Region:
    index = layout.find_layer(*RAW[key])
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index)).merged()


def _labels(layout: db.Layout, cell: db.Cell, key: str) -> list[tuple[str, db.Point]]:
    index = layout.find_layer(*RAW[key])
    if index is None:
        return []
    return [(s.text.string, db.Point(s.text.x, s.text.y)) for s in cell.shapes(index).each() if s.is_text()]


class Fitter:
    def __init__(self, template: Template, rules: dict):
        self.template = template
        nm = lambda name: round(kit.rule(rules, name) * 1000)
        self.height = template.dbu(template.height)
        self.site = template.dbu(template.site_width)
        self.rail_half = template.dbu(template.rail_width) // 2
        self.metal1_space = nm("M1.b")
        self.metal1_area = kit.rule(rules, "M1.d") * 1e6
        self.metal1_margin = template.dbu(template.side_margins["Metal1"])
        self.via1 = nm("V1.a")
        # Via1 landing pad on a horizontal Metal1 wire: the long enclosure
        # along x, the short one across
        self.pad_half_x = self.via1 // 2 + nm("V1.c1")
        self.pad_half_y = self.via1 // 2 + nm("V1.c")
        self.grid = template.dbu(template.grid)

    def fit(self, raw_gds: Path, cell_name: str, pins: dict[str, str]) -> db.Layout:
        """Return a layout with the cell in kit layers. pins maps each pin to its direction."""
        source = db.Layout()
        try:
            source.read(str(raw_gds))
        except RuntimeError as error:
            raise FitError(f"{raw_gds}: cannot read lclayout's GDS: {error}") from None
        cell = source.cell(cell_name)
        if cell is None:
            raise FitError(f"{raw_gds}: no cell {cell_name}")
        if source.dbu != 0.001:
            raise FitError(f"{raw_gds}: database unit {source.dbu} µm, expected 0.001")

        box = _region(source, cell, "abutment_box").bbox()
        if box.empty() or box.left != 0 or box.bottom != 0 or box.height() != self.height:
            raise FitError(f"{cell_name}: lclayout's outline {box} is not at the origin with the row height")
        width = math.ceil(box.width() / self.site) * self.site

        # taps are the row's ti_tap; lclayout's own must not stay
        taps = _region(source, cell, "nplus") + _region(source, cell, "pplus")
        if not taps.is_empty():
            raise FitError(f"{cell_name}: lclayout drew well taps; set its tap keep-out so that it draws none")

        layers = {
            "Activ": _region(source, cell, "ndiffusion") + _region(source, cell, "pdiffusion"),
            "GatPoly": _region(source, cell, "poly"),
            "Cont": (_region(source, cell, "ndiff_contact") + _region(source, cell, "pdiff_contact")
                     + _region(source, cell, "poly_contact")),
            "Metal1": _region(source, cell, "metal1"),
            "Via1": _region(source, cell, "via1"),
            "Metal2": _region(source, cell, "metal2"),
        }
        layers = {name: region.merged() for name, region in layers.items()}
        self._check_bands(cell_name, _region(source, cell, "ndiffusion"), _region(source, cell, "pdiffusion"))

        # rails, wells and implant to the template
        rails = {
            "VSS": db.Box(0, -self.rail_half, width, self.rail_half),
            "VDD": db.Box(0, self.height - self.rail_half, width, self.height + self.rail_half),
        }
        rail_region = db.Region()
        for rail in rails.values():
            rail_region.insert(rail)
        layers["Metal1"] = (layers["Metal1"] + rail_region).merged()
        layers["NWell"] = db.Region(db.Box(0, self.template.dbu(self.template.nwell_bottom), width, self.height))
        layers["pSD"] = db.Region(db.Box(0, self.template.dbu(self.template.psd_bottom), width, self.height))
        layers["prBoundary"] = db.Region(db.Box(0, 0, width, self.height))

        # signal pins
        labels = _labels(source, cell, "metal1_label")
        access = {}
        for pin, direction in pins.items():
            if direction in ("power", "ground"):
                continue
            points = [p for text, p in labels if text == pin]
            if not points:
                raise FitError(f"{cell_name}: lclayout gave no Metal1 label for pin {pin}")
            net = self._net_at(layers["Metal1"], points[0])
            if net is None:
                raise FitError(f"{cell_name}: pin {pin}'s label lies on no Metal1")
            net, point = self._reach_track(cell_name, pin, net, layers["Metal1"], width)
            layers["Metal1"] = (layers["Metal1"] + net).merged()
            access[pin] = point

        layers["Metal1"] = self._grow_small(cell_name, layers["Metal1"], width)
        pin_shapes = {pin: self._net_at(layers["Metal1"], point) for pin, point in access.items()}
        self._check_grid(cell_name, layers)

        # write the cell
        target = db.Layout()
        target.dbu = 0.001
        top = target.create_cell(cell_name)
        for name, region in layers.items():
            top.shapes(target.layer(*kit.LAYERS[name])).insert(region)
        pin_layer = target.layer(*kit.LAYERS["Metal1.pin"])
        text_layer = target.layer(*kit.LAYERS["Metal1.text"])
        for name, rail in rails.items():
            top.shapes(pin_layer).insert(rail)
            top.shapes(text_layer).insert(db.Text(name, db.Trans(db.Point(width // 2, rail.center().y))))
        for pin in pin_shapes:
            top.shapes(pin_layer).insert(pin_shapes[pin])
            top.shapes(text_layer).insert(db.Text(pin, db.Trans(access[pin])))
        return target

    def _check_bands(self, cell_name: str, ndiff: db.Region, pdiff: db.Region):
        for kind, region, band in (("NMOS", ndiff, self.template.nmos_band), ("PMOS", pdiff, self.template.pmos_band)):
            if region.is_empty():
                continue
            low, high = (self.template.dbu(v) for v in band)
            bbox = region.bbox()
            if bbox.bottom < low or bbox.top > high:
                raise FitError(f"{cell_name}: {kind} Activ spans y {bbox.bottom / 1000}..{bbox.top / 1000} µm, "
                               f"outside its band {band[0]}..{band[1]}")

    @staticmethod
    def _net_at(metal: db.Region, point: db.Point) -> db.Region | None:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        hit = metal.interacting(probe)
        return hit.merged() if not hit.is_empty() else None

    def _legal(self, addition: db.Region, net: db.Region, metal: db.Region, width: int) -> bool:
        bbox = addition.bbox()
        if bbox.left < self.metal1_margin or bbox.right > width - self.metal1_margin:
            return False
        others = metal - metal.interacting(net)
        return (others.sized(self.metal1_space - 1) & addition).is_empty()

    def _reach_track(self, cell_name, pin, net, metal, width):
        """Give the pin a Via1 landing where a Metal1 track crosses a Metal2 track.

        The landing pad is joined to the pin's metal by a bar along the track,
        or by a bar along the track and a second bar down a column of the pin's
        metal, whichever adds the least area without coming within M1.b of
        another net.
        """
        wire = self.pad_half_y
        candidates = []
        for y in (self.template.dbu(v) for v in self.template.metal1_tracks):
            for x in (self.template.dbu(v) for v in self.template.metal2_tracks(width / 1000)):
                pad = db.Box(x - self.pad_half_x, y - wire, x + self.pad_half_x, y + wire)
                if (db.Region(pad) - net).is_empty():
                    return net, db.Point(x, y)
                for column in self._columns(net, x):
                    shape = db.Region(pad)
                    shape.insert(db.Box(min(column, x) - wire, y - wire, max(column, x) + wire, y + wire))
                    reach = self._vertical_reach(net, column, y, wire)
                    if reach is None:
                        continue
                    shape.insert(db.Box(column - wire, min(y, reach), column + wire, max(y, reach)))
                    joined = self._close(net + shape)
                    addition = joined - net
                    if addition.is_empty() or self._legal(addition, net, metal, width):
                        candidates.append((addition.area(), y, x, column, joined))
        if not candidates:
            raise FitError(f"{cell_name}: pin {pin} cannot be widened to any Metal2 track crossing")
        area, y, x, column, joined = min(candidates, key=lambda c: c[:4])
        return joined, db.Point(x, y)

    def _close(self, region: db.Region) -> db.Region:
        """Fill the notches and steps narrower than M1.b that joining shapes leaves."""
        half = (self.metal1_space + 1) // 2
        return region.merged().sized(half, half, 2).sized(-half, -half, 2).merged() + region

    def _columns(self, net: db.Region, x: int) -> list[int]:
        """x positions of a vertical bar of pad height that lies on the pin's metal."""
        wire = self.pad_half_y
        box = net.bbox()
        columns = {min(max(x, box.left + wire), box.right - wire)}
        for polygon in net.each():
            inner = polygon.bbox()
            columns.add(min(max(x, inner.left + wire), inner.right - wire))
        return sorted(c - c % self.grid for c in columns)

    @staticmethod
    def _vertical_reach(net: db.Region, column: int, y: int, wire: int) -> int | None:
        """The y at which a bar in this column first meets the pin's metal, seen from y."""
        strip = net & db.Region(db.Box(column - wire, -10**6, column + wire, 10**6))
        best = None
        for piece in strip.each():
            bbox = piece.bbox()
            if bbox.bottom <= y <= bbox.top:
                return y
            target = bbox.bottom if bbox.bottom > y else bbox.top
            if best is None or abs(target - y) < abs(best - y):
                best = target
        return best

    def _grow_small(self, cell_name: str, metal: db.Region, width: int) -> db.Region:
        """Extend every Metal1 shape below M1.d along one side until it meets the area."""
        for polygon in list(metal.each()):
            shape = db.Region(polygon)
            if shape.area() >= self.metal1_area:
                continue
            box = shape.bbox()
            options = []
            for side in ("left", "right", "bottom", "top"):
                span = box.height() if side in ("left", "right") else box.width()
                need = math.ceil((self.metal1_area - shape.area()) / span / self.grid) * self.grid
                grown = {
                    "left": db.Box(box.left - need, box.bottom, box.left, box.top),
                    "right": db.Box(box.right, box.bottom, box.right + need, box.top),
                    "bottom": db.Box(box.left, box.bottom - need, box.right, box.bottom),
                    "top": db.Box(box.left, box.top, box.right, box.top + need),
                }[side]
                addition = self._close(shape + db.Region(grown)) - shape
                if self._legal(addition, shape, metal, width):
                    options.append((need, side, addition))
            if not options:
                raise FitError(f"{cell_name}: a Metal1 shape at {box} is below M1.d and cannot grow")
            need, side, addition = min(options, key=lambda o: (o[0], o[1]))
            metal = (metal + addition).merged()
        return metal

    def _check_grid(self, cell_name: str, layers: dict):
        for name, region in layers.items():
            for polygon in region.each():
                for point in polygon.each_point_hull():
                    if point.x % self.grid or point.y % self.grid:
                        raise FitError(f"{cell_name}: {name} vertex {point} is off the {self.grid} nm grid")


def fit(raw_gds: Path, cell_name: str, pins: dict, template: Template, rules: dict, out_gds: Path) -> Path:
    layout = Fitter(template, rules).fit(Path(raw_gds), cell_name, pins)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return out_gds
