import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tilesieve.kit import LAYERS

ROOT = Path(__file__).resolve().parents[3]
TI7 = ROOT / "template" / "ti7.toml"

# the base cell, drawn to ti7.toml
WIDTH = 1.44
HEIGHT = 2.94
RAIL = 0.26
WELL_BOTTOM = 1.33
CROSSING = (0.96, 1.26)
PIN = (0.855, 1.155, 1.065, 1.60)
R3_PIN = (0.855, 0.315, 1.065, 0.76)
NMOS = (0.30, 1.02)
PMOS = (1.64, 2.63)

# the tie cell: a wide NWell tie and a narrow PWell tie, both centred on the cell, so that a mirrored tie cell
# serves the same span
TIE_WIDTH = 1.44
NWELL_TIE = (0.42, 1.70, 1.02, 2.20)
PWELL_TIE = (0.57, 0.40, 0.87, 0.80)
PWELL_TIE_PSD = (0.47, 0.30, 0.97, 0.90)
PSD_CUTOUT = (0.32, 1.33, 1.12, 2.50)

# the wide cell of T.tap, 70 sites: the left tie cell's PWell tie serves up to x = 14.43 and its NWell tie up to
# 14.58, the right tie cell's PWell tie from 19.17 and its NWell tie from 19.02
WIDE = 33.60


def nm(value: float) -> int:
    return round(value * 1000)


def box(left: float, bottom: float, right: float, top: float) -> db.Box:
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def polygon(*points) -> db.Polygon:
    return db.Polygon([db.Point(nm(x), nm(y)) for x, y in points])


def label(text: str, x: float, y: float) -> db.Text:
    return db.Text(text, db.Trans(nm(x), nm(y)))


class Cell:
    """Shapes in named parts, so that a case replaces one part of the base cell."""

    def __init__(self, name: str):
        self.name = name
        self.parts = {}
        self.instances = []  # (cell, x, y, mirrored about the x axis)

    def put(self, part: str, *shapes):
        """Replace PART with SHAPES, each (layer, box, polygon or text)."""
        self.parts[part] = list(shapes)
        return self

    def drop(self, part: str):
        del self.parts[part]
        return self

    def place(self, cell: "Cell", x: float, y: float, mirrored: bool = False):
        self.instances.append((cell, x, y, mirrored))
        return self

    def copy(self, name: str) -> "Cell":
        other = Cell(name)
        other.parts = {part: list(shapes) for part, shapes in self.parts.items()}
        other.instances = list(self.instances)
        return other

    def shifted(self, name: str, dx: float, dy: float) -> "Cell":
        other = self.copy(name)
        move = db.Trans(nm(dx), nm(dy))
        other.parts = {part: [(layer, shape.transformed(move)) for layer, shape in shapes]
                       for part, shapes in self.parts.items()}
        return other


def metal(layer: str, left: float, bottom: float, right: float, top: float) -> list:
    """A drawing shape and its pin purpose over one box."""
    return [(layer, box(left, bottom, right, top)), (f"{layer}.pin", box(left, bottom, right, top))]


def rails(cell: Cell, width: float = WIDTH, rail: float = RAIL):
    half = rail / 2
    cell.put("ground", *metal("Metal1", 0, -half, width, half))
    cell.put("power", *metal("Metal1", 0, HEIGHT - half, width, HEIGHT + half))
    cell.put("ground label", ("Metal1.text", label("VSS", width / 2, 0)))
    cell.put("power label", ("Metal1.text", label("VDD", width / 2, HEIGHT)))


def frame(name: str, width: float = WIDTH) -> Cell:
    cell = Cell(name)
    cell.put("outline", ("prBoundary", box(0, 0, width, HEIGHT)))
    rails(cell, width)
    cell.put("nwell", ("NWell", box(0, WELL_BOTTOM, width, HEIGHT)))
    cell.put("psd", ("pSD", box(0, WELL_BOTTOM, width, HEIGHT)))
    return cell


def pin(cell: Cell, name: str, area: tuple, at: tuple = CROSSING, part: str = "pin"):
    cell.put(part, *metal("Metal1", *area))
    cell.put(f"{part} label", ("Metal1.text", label(name, *at)))


def base(name: str) -> Cell:
    cell = frame(name)
    pin(cell, "A", PIN)
    cell.put("nmos", ("Activ", box(0.11, NMOS[0], 0.60, NMOS[1])))
    cell.put("pmos", ("Activ", box(0.11, PMOS[0], 0.60, PMOS[1])))
    cell.put("gate", ("GatPoly", box(0.29, 0.12, 0.42, 2.81)))
    return cell


def transistor(cell: Cell, part: str, kind: str, left: float, right: float):
    """An Activ rectangle of one band, crossed by GatPoly 0.18 from its left end."""
    bottom, top = NMOS if kind == "nmos" else PMOS
    cell.put(part, ("Activ", box(left, bottom, right, top)),
             ("GatPoly", box(left + 0.18, bottom - 0.18, left + 0.31, top + 0.18)))


def ties(cell: Cell, width: float):
    """An NWell tie and a PWell tie at the left end of the cell, with pSD cut out around the NWell tie."""
    left, bottom, right, top = PSD_CUTOUT
    cell.put("psd", ("pSD", box(0, bottom, left, HEIGHT)), ("pSD", box(right, bottom, width, HEIGHT)),
             ("pSD", box(left, top, right, HEIGHT)))
    cell.put("nwell tie", ("Activ", box(*NWELL_TIE)), ("Cont", centred(NWELL_TIE)))
    cell.put("pwell tie", ("pSD", box(*PWELL_TIE_PSD)), ("Activ", box(*PWELL_TIE)), ("Cont", centred(PWELL_TIE)))


def centred(area: tuple, size: float = 0.16) -> db.Box:
    """A contact of the kit's size in the middle of an area."""
    x, y = (area[0] + area[2]) / 2, (area[1] + area[3]) / 2
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tie_cell() -> Cell:
    cell = frame("ti_tap", TIE_WIDTH)
    ties(cell, TIE_WIDTH)
    return cell


def write_gds(path: Path, cells: list):
    layout = db.Layout()
    layout.dbu = 0.001
    made = {}

    def make(cell: Cell):
        if cell.name in made:
            return made[cell.name]
        target = layout.create_cell(cell.name)
        made[cell.name] = target
        for shapes in cell.parts.values():
            for layer, shape in shapes:
                target.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        for child, x, y, mirrored in cell.instances:
            index = make(child).cell_index()
            target.insert(db.CellInstArray(index, db.Trans(0, mirrored, nm(x), nm(y))))
        return target

    for cell in cells:
        make(cell)
    layout.write(str(path))


# template variants, made from the text of ti7.toml

def edit(text: str, section: str | None, key: str, value: str | None = None) -> str:
    """TEXT with KEY of [SECTION] (of the top table when None) set to VALUE (TOML), or dropped when VALUE is None."""
    lines = text.splitlines()
    start = 0 if section is None else lines.index(f"[{section}]") + 1
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("[")), len(lines))
    for i in range(start, end):
        if lines[i].split("=")[0].strip() == key:
            if value is None:
                del lines[i]
            else:
                lines[i] = f"{key} = {value}"
            return "\n".join(lines) + "\n"
    raise ValueError(f"ti7.toml has no key {key} in {'its top table' if section is None else f'[{section}]'}")


def add(text: str, section: str, key: str, value: str) -> str:
    lines = text.splitlines()
    start = lines.index(f"[{section}]") + 1
    lines.insert(start, f"{key} = {value}")
    return "\n".join(lines) + "\n"


def ti7() -> str:
    return TI7.read_text()


def kit_like() -> str:
    """Well bands at the sides as lists, with side overhangs, as the kit's row has them."""
    text = ti7()
    text = edit(text, "wells", "nwell_bottom")
    text = edit(text, "wells", "psd_bottom")
    text = edit(text, "overhang", "NWell", "0.24")
    text = edit(text, "overhang", "pSD", "0.065")
    return text + "\n[wells.sides]\nNWell = [[1.33, 3.18]]\npSD = [[-0.13, 0.13], [1.33, 2.80]]\n"


def kit_like_cell(name: str, nwell: tuple = (0.24, 0.24), psd: tuple = (0.065, 0.065),
                  lower_psd_top: float = 0.13) -> Cell:
    """The base cell with the kit-like bands, each layer overhanging the left and right sides by the given amounts."""
    cell = base(name)
    cell.put("nwell", ("NWell", box(-nwell[0], WELL_BOTTOM, WIDTH + nwell[1], 3.18)))
    cell.put("psd", ("pSD", box(-psd[0], WELL_BOTTOM, WIDTH + psd[1], 2.80)),
             ("pSD", box(-psd[0], -0.13, WIDTH + psd[1], lower_psd_top)))
    return cell


def own_ties() -> str:
    text = edit(ti7(), "ties", "cell")
    return add(text, "ties", "edges", "true")


@dataclass
class Spec:
    name: str
    rule: str
    verdict: str  # pass, fail or error
    cells: list = field(default_factory=list)  # the cells written to the GDS, besides the tie cell
    checked: list | None = None  # the cell names handed to the deck, the first cell's when None
    template: str | None = None  # the template's text, ti7.toml when None
    gds: bytes | None = None  # the GDS file's bytes instead of the cells
    block: Cell | None = None  # the top cell of a routed block
    missing: str | None = None  # an input left out: "gds", "template" or "block"
    raises: bool = False  # bad input, refused with deck.DeckError


@dataclass
class Case:
    name: str
    rule: str
    template: Path
    gds: Path
    cells: list
    pairs: bool
    block: Path | None
    verdict: str
    raises: bool = False


def one(name: str, rule: str, verdict: str, cell: Cell, **options) -> Spec:
    return Spec(name, rule, verdict, [cell], **options)


# T.height and T.site

def outline(name: str, left: float, bottom: float, right: float, top: float) -> Cell:
    return base(name).put("outline", ("prBoundary", box(left, bottom, right, top)))


def height_cases() -> list:
    return [
        one("height_exact", "T.height", "pass", base("height_exact")),
        one("height_over", "T.height", "fail", outline("height_over", 0, 0, WIDTH, 2.945)),
        one("height_under", "T.height", "fail", outline("height_under", 0, 0, WIDTH, 2.935)),
    ]


def site_cases() -> list:
    return [
        one("site_exact", "T.site", "pass", base("site_exact")),
        one("site_width_over", "T.site", "fail", outline("site_width_over", 0, 0, 1.445, HEIGHT)),
        one("site_width_under", "T.site", "fail", outline("site_width_under", 0, 0, 1.435, HEIGHT)),
        one("site_width_four_sites", "T.site", "pass", outline("site_width_four_sites", 0, 0, 1.92, HEIGHT)),
        one("site_left_off_grid", "T.site", "fail", base("x").shifted("site_left_off_grid", 0.005, 0)),
        one("site_left_next_site", "T.site", "pass", base("x").shifted("site_left_next_site", 0.48, 0)),
        one("site_bottom_off_grid", "T.site", "fail", base("x").shifted("site_bottom_off_grid", 0, 0.005)),
        one("site_bottom_next_row", "T.site", "pass", base("x").shifted("site_bottom_next_row", 0, HEIGHT)),
    ]


# T.rail

def rail_cases() -> list:
    specs = [one("rail_exact", "T.rail", "pass", base("rail_exact"))]

    def case(name: str, verdict: str, part: str, *shapes):
        specs.append(one(name, "T.rail", verdict, base(name).put(part, *shapes)))

    # 5 nm too wide at one side line, on the inner side
    case("rail_ground_wide_left", "fail", "extra", ("Metal1", box(0, 0.13, 0.30, 0.135)))
    case("rail_ground_wide_right", "fail", "extra", ("Metal1", box(1.14, 0.13, WIDTH, 0.135)))
    case("rail_power_wide_left", "fail", "extra", ("Metal1", box(0, 2.805, 0.30, 2.81)))
    case("rail_power_wide_right", "fail", "extra", ("Metal1", box(1.14, 2.805, WIDTH, 2.81)))

    # 5 nm short of one side
    case("rail_ground_short_left", "fail", "ground", *metal("Metal1", 0.005, -0.13, WIDTH, 0.13))
    case("rail_ground_short_right", "fail", "ground", *metal("Metal1", 0, -0.13, 1.435, 0.13))
    case("rail_power_short_left", "fail", "power", *metal("Metal1", 0.005, 2.81, WIDTH, 3.07))
    case("rail_power_short_right", "fail", "power", *metal("Metal1", 0, 2.81, 1.435, 3.07))

    # 5 nm further beyond the edge in the middle of the rail
    case("rail_ground_beyond_edge", "fail", "extra", ("Metal1", box(0.50, -0.135, 0.90, -0.13)))
    case("rail_power_beyond_edge", "fail", "extra", ("Metal1", box(0.50, 3.07, 0.90, 3.075)))
    # A rail 5 nm past a side is right between the sides, which is all that T.rail judges. Metal1 beyond a
    # side is left to the side margins of T.margin, which is not built, so these pass and stand on the pending
    # list under library:rule:T.margin.
    case("rail_ground_beyond_right", "pass", "ground", *metal("Metal1", 0, -0.13, 1.445, 0.13))
    case("rail_power_beyond_left", "pass", "power", *metal("Metal1", -0.005, 2.81, WIDTH, 3.07))

    # a Metal1 strap from the rail into the cell leaves the side lines and the outer half alone
    case("rail_with_strap", "pass", "extra", ("Metal1", box(0.70, 0.13, 0.90, 0.60)))

    # labels
    for name, part in (("rail_ground_label_missing", "ground label"), ("rail_power_label_missing", "power label")):
        specs.append(one(name, "T.rail", "fail", base(name).drop(part)))
    swapped = base("rail_labels_swapped")
    swapped.put("ground label", ("Metal1.text", label("VDD", WIDTH / 2, 0)))
    swapped.put("power label", ("Metal1.text", label("VSS", WIDTH / 2, HEIGHT)))
    specs.append(one("rail_labels_swapped", "T.rail", "fail", swapped))
    case("rail_power_label_on_ground", "fail", "extra", ("Metal1.text", label("VDD", 0.30, 0)))
    case("rail_signal_label_on_power", "fail", "extra", ("Metal1.text", label("Y", 0.30, HEIGHT)))
    pin_texts = base("rail_labels_on_pin_purpose")
    pin_texts.put("ground label", ("Metal1.pin", label("VSS", WIDTH / 2, 0)))
    pin_texts.put("power label", ("Metal1.pin", label("VDD", WIDTH / 2, HEIGHT)))
    specs.append(one("rail_labels_on_pin_purpose", "T.rail", "pass", pin_texts))
    return specs


# T.pin

def pin_cases() -> list:
    specs = [one("pin_exact", "T.pin", "pass", base("pin_exact"))]

    def case(name: str, verdict: str, part: str, *shapes, template: str | None = None):
        specs.append(one(name, "T.pin", verdict, base(name).put(part, *shapes), template=template))

    # Metal1 landing pad and an unrelated Metal1 shape: to the left only the pad long in y fits, below only the
    # pad long in x
    case("pin_metal1_left_exact", "pass", "extra", ("Metal1", box(0.43, 0.90, 0.675, 1.60)))
    case("pin_metal1_left_close", "fail", "extra", ("Metal1", box(0.43, 0.90, 0.68, 1.60)))
    case("pin_metal1_below_exact", "pass", "extra", ("Metal1", box(0.70, 0.70, 1.20, 0.975)))
    case("pin_metal1_below_close", "fail", "extra", ("Metal1", box(0.70, 0.70, 1.20, 0.98)))
    # diagonal: 0.184 µm from one pad, within M1.b along both x and y
    case("pin_metal1_diagonal_room", "pass", "extra", ("Metal1", box(1.235, 0.60, 1.35, 1.025)))
    case("pin_metal1_diagonal_close", "fail", "extra", ("Metal1", box(1.225, 0.60, 1.35, 1.035)))

    # Via1 enclosure in the pin: the router's pad makes up an enclosure that the pin lacks, so a pin 5 nm short
    # of it still has an access point
    left, bottom, right, top = PIN
    pin_area = {"left": (left + 0.005, bottom, right, top), "right": (left, bottom, right - 0.005, top),
                "bottom": (left, bottom + 0.005, right, top)}
    for side, area in pin_area.items():
        case(f"pin_enclosure_short_{side}", "pass", "pin", *metal("Metal1", *area))

    # the crossing on the pin's edge, and 5 nm outside it
    x, y = CROSSING
    edge_area = {"left": ((x, bottom, right + 0.10, top), (x + 0.005, bottom, right + 0.10, top)),
                 "right": ((left - 0.10, bottom, x, top), (left - 0.10, bottom, x - 0.005, top)),
                 "bottom": ((left, y, right, top), (left, y + 0.005, right, top))}
    for side, (edge, short) in edge_area.items():
        for name, verdict, area in ((f"pin_crossing_on_{side}_edge", "pass", edge),
                                    (f"pin_crossing_outside_{side}_edge", "fail", short)):
            cell = base(name)
            pin(cell, "A", area, at=((area[0] + area[2]) / 2, (area[1] + area[3]) / 2))
            specs.append(one(name, "T.pin", verdict, cell))

    # the R3 case: the pin's only access point is on the track at y = 0.42, next to the ground rail
    for rail, verdict in ((0.26, "pass"), (0.27, "pass"), (0.28, "fail")):
        name = f"pin_r3_rail_{round(rail * 1000)}"
        cell = base(name)
        pin(cell, "A", R3_PIN, at=(0.96, 0.42))
        rails(cell, rail=rail)
        template = None if rail == RAIL else edit(ti7(), "rails", "width", f"{rail}")
        specs.append(one(name, "T.pin", verdict, cell, template=template))

    # Metal2 pad and a Metal2 shape
    case("pin_metal2_left_exact", "pass", "extra", ("Metal2", box(0.40, 0.90, 0.65, 1.70)))
    case("pin_metal2_left_close", "fail", "extra", ("Metal2", box(0.40, 0.90, 0.655, 1.70)))
    case("pin_metal2_above_exact", "pass", "extra", ("Metal2", box(0.70, 1.57, 1.30, 1.90)))
    case("pin_metal2_above_close", "fail", "extra", ("Metal2", box(0.70, 1.565, 1.30, 1.90)))

    # a lone Via1 of the cell
    case("pin_via1_left_exact", "pass", "extra", ("Via1", box(0.455, 1.165, 0.645, 1.355)))
    case("pin_via1_left_close", "fail", "extra", ("Via1", box(0.46, 1.165, 0.65, 1.355)))

    # two pins, one without an access point: B is 0.20 wide and ends 5 nm short of the track at x = 0.48
    bad_area = (0.485, 1.55, 0.685, 2.25)
    bad_label = (0.585, 1.90)
    for name, order, names in (("pin_two_good_drawn_first", ("pin", "second"), ("A", "B")),
                               ("pin_two_bad_drawn_first", ("second", "pin"), ("A", "B")),
                               ("pin_two_bad_named_first", ("pin", "second"), ("B", "A"))):
        cell = base(name)
        cell.drop("pin").drop("pin label")
        for part in order:
            if part == "pin":
                pin(cell, names[0], PIN)
            else:
                pin(cell, names[1], bad_area, at=bad_label, part="second")
        specs.append(one(name, "T.pin", "fail", cell))

    # the pin's region
    no_pin_purpose = base("pin_without_pin_purpose").put("pin", ("Metal1", box(*PIN)))
    specs.append(one("pin_without_pin_purpose", "T.pin", "pass", no_pin_purpose))
    text_on_pin = base("pin_label_on_pin_purpose").put("pin label", ("Metal1.pin", label("A", *CROSSING)))
    specs.append(one("pin_label_on_pin_purpose", "T.pin", "pass", text_on_pin))
    part_pin = base("pin_region_is_pin_shape")
    part_pin.put("pin", ("Metal1", box(*PIN)), ("Metal1.pin", box(left, 1.30, right, top)))
    part_pin.put("pin label", ("Metal1.text", label("A", 0.96, 1.45)))
    specs.append(one("pin_region_is_pin_shape", "T.pin", "fail", part_pin))

    # a Metal2 pin on the track at x = 0.48
    def metal2_pin(name: str, verdict: str, *shapes):
        cell = base(name).put("metal2 pin", *shapes, ("Metal2.text", label("Y", 0.48, 1.50)))
        specs.append(one(name, "T.pin", verdict, cell))

    metal2_pin("pin_metal2_centred", "pass", *metal("Metal2", 0.38, 0.80, 0.58, 2.20))
    metal2_pin("pin_metal2_off_track", "fail", *metal("Metal2", 0.385, 0.80, 0.585, 2.20))
    # 0.21 from the Metal2 pad of pin A
    metal2_pin("pin_metal2_wide", "pass", *metal("Metal2", 0.28, 0.80, 0.65, 2.20))
    narrowed = polygon((0.38, 0.80), (0.58, 0.80), (0.58, 2.20), (0.385, 2.20), (0.385, 1.50), (0.38, 1.50))
    metal2_pin("pin_metal2_narrowed_part", "fail", ("Metal2", narrowed), ("Metal2.pin", narrowed))
    return specs


# T.well

def well_cases() -> list:
    specs = [one("well_exact", "T.well", "pass", base("well_exact"))]

    def case(name: str, verdict: str, part: str, *shapes, template: str | None = None):
        specs.append(one(name, "T.well", verdict, base(name).put(part, *shapes), template=template))

    # the band's bottom 5 nm high at one side, or low at both
    for layer, part in (("NWell", "nwell"), ("pSD", "psd")):
        lower = layer.lower()
        case(f"well_{lower}_high_left", "fail", part, (layer, box(0, 1.335, 0.72, HEIGHT)),
             (layer, box(0.72, WELL_BOTTOM, WIDTH, HEIGHT)))
        case(f"well_{lower}_high_right", "fail", part, (layer, box(0, WELL_BOTTOM, 0.72, HEIGHT)),
             (layer, box(0.72, 1.335, WIDTH, HEIGHT)))
        case(f"well_{lower}_low", "fail", part, (layer, box(0, 1.325, WIDTH, HEIGHT)))
        case(f"well_{lower}_short_of_top", "fail", part, (layer, box(0, WELL_BOTTOM, WIDTH, 2.935)))

    # kit-like bands and overhangs
    kit = kit_like()
    for name, verdict, options in (("well_kit_exact", "pass", {}),
                                   ("well_kit_nwell_overhang_more", "pass", {"nwell": (0.30, 0.30)}),
                                   ("well_kit_nwell_overhang_short_left", "fail", {"nwell": (0.235, 0.24)}),
                                   ("well_kit_nwell_overhang_short_right", "fail", {"nwell": (0.24, 0.235)}),
                                   ("well_kit_psd_overhang_short_left", "fail", {"psd": (0.06, 0.065)}),
                                   ("well_kit_psd_overhang_short_right", "fail", {"psd": (0.065, 0.06)}),
                                   ("well_kit_psd_lower_band_high", "fail", {"lower_psd_top": 0.135})):
        specs.append(one(name, "T.well", verdict, kit_like_cell(name, **options), template=kit))
    missing_band = kit_like_cell("well_kit_psd_lower_band_missing")
    missing_band.put("psd", ("pSD", box(-0.065, WELL_BOTTOM, WIDTH + 0.065, 2.80)))
    specs.append(one("well_kit_psd_lower_band_missing", "T.well", "fail", missing_band, template=kit))
    specs.append(one("well_kit_cell_on_ti7", "T.well", "fail", kit_like_cell("well_kit_cell_on_ti7")))

    # layers across the top and bottom edges
    case("well_gate_to_top_edge", "pass", "gate", ("GatPoly", box(0.29, 0.12, 0.42, HEIGHT)))
    case("well_gate_beyond_top_edge", "fail", "gate", ("GatPoly", box(0.29, 0.12, 0.42, 2.945)))
    case("well_gate_to_bottom_edge", "pass", "gate", ("GatPoly", box(0.29, 0, 0.42, 2.81)))
    case("well_gate_beyond_bottom_edge", "fail", "gate", ("GatPoly", box(0.29, -0.005, 0.42, 2.81)))
    activ = ("Activ", box(0.70, -0.10, 1.33, 0.10))
    case("well_activ_across_edge", "fail", "extra", activ)
    allowed = edit(ti7(), "edges", "crossing", '["Metal1", "NWell", "pSD", "Activ"]')
    case("well_activ_across_edge_allowed", "pass", "extra", activ, template=allowed)
    case("well_metal2_pin_across_edge", "fail", "extra", *metal("Metal2", 0.38, 2.40, 0.58, 3.00))
    case("well_text_beyond_edge", "pass", "extra", ("Metal2.text", label("Y", 0.48, 3.00)))
    return specs


# T.abut

def abut_cases() -> list:
    specs = [one("abut_exact", "T.abut", "pass", base("abut_exact"))]

    def layer_from(name: str, layer: str, left: float, right: float) -> Cell:
        return base(name).put(layer.lower(), (layer, box(left, WELL_BOTTOM, right, HEIGHT)))

    for layer, space in (("NWell", 0.62), ("pSD", 0.31)):
        lower = layer.lower()
        half = round(space / 2, 3)
        for name, verdict, left, right in (
                (f"abut_{lower}_short_both_exact", "pass", half, WIDTH - half),
                (f"abut_{lower}_short_both_less", "fail", half, WIDTH - (half - 0.005)),
                (f"abut_{lower}_short_left_exact", "pass", space, WIDTH),
                (f"abut_{lower}_short_left_less", "fail", space - 0.005, WIDTH),
                (f"abut_{lower}_short_right_some_flips", "fail", 0, WIDTH - half)):
            specs.append(one(name, "T.abut", verdict, layer_from(name, layer, round(left, 3), round(right, 3))))

    # every cell good alone, one ordered pair not
    half_short = layer_from("abut_nwell_short_both", "NWell", 0.31, WIDTH - 0.31)
    full = base("abut_nwell_full")
    for name, verdict, cells in (("abut_mixed_pair", "fail", [half_short, full]),
                                 ("abut_mixed_pair_reversed", "fail", [full, half_short]),
                                 ("abut_two_cells", "pass", [base("abut_first"), base("abut_second")])):
        specs.append(Spec(name, "T.abut", verdict, cells, checked=[cell.name for cell in cells]))
    return specs


# T.tap

def tap_cell(name: str, *transistors, width: float = WIDE) -> Cell:
    cell = frame(name, width)
    for number, (kind, left, right) in enumerate(transistors):
        transistor(cell, f"transistor {number}", kind, left, right)
    return cell


def block(name: str, moved: bool = False, far: bool = False) -> Cell:
    """Two rows, the second flipped about the x axis onto the first; each starts with a tie cell."""
    tie = tie_cell()
    cell = base("ti_block_cell")
    top = Cell(name)
    top.place(tie, 0, 0).place(cell, 1.44, 0.005 if moved else 0).place(cell, 2.88, 0)
    top.place(tie, 0, 2 * HEIGHT, True).place(cell, 20.16 if far else 1.44, 2 * HEIGHT, True)
    return top


def tap_cases() -> list:
    specs = [one("tap_exact", "T.tap", "pass", base("tap_exact"))]

    def case(name: str, verdict: str, *transistors, **options):
        specs.append(one(name, "T.tap", verdict, tap_cell(name, *transistors, **options)))

    # far point exactly the reach from the nearest tie of the transistor's own well, and 5 nm beyond
    case("tap_nmos_left_reach", "pass", ("nmos", 13.93, 14.43))
    case("tap_nmos_left_beyond", "fail", ("nmos", 13.935, 14.435))
    case("tap_pmos_left_reach", "pass", ("pmos", 14.08, 14.58))
    case("tap_pmos_left_beyond", "fail", ("pmos", 14.085, 14.585))
    case("tap_nmos_right_reach", "pass", ("nmos", 19.17, 19.67))
    case("tap_nmos_right_beyond", "fail", ("nmos", 19.165, 19.665))
    case("tap_pmos_right_reach", "pass", ("pmos", 19.02, 19.52))
    case("tap_pmos_right_beyond", "fail", ("pmos", 19.015, 19.515))

    # in reach of the NWell tie only
    case("tap_nmos_by_nwell_tie", "fail", ("nmos", 14.08, 14.58))

    # two transistors, one out of reach
    case("tap_two_near_first", "fail", ("nmos", 2.00, 2.50), ("nmos", 16.00, 16.50))
    case("tap_two_far_first", "fail", ("nmos", 16.00, 16.50), ("nmos", 2.00, 2.50))

    # one long transistor, served by the two ties together or with a gap between them
    case("tap_long_gap", "fail", ("nmos", 2.00, 20.00))
    case("tap_long_covered", "pass", ("nmos", 2.00, 26.00), width=28.80)

    # a routed block
    checked = [base("ti_block_cell")]
    specs.append(Spec("tap_block_in_reach", "T.tap", "pass", checked, block=block("ti_block")))
    specs.append(Spec("tap_block_out_of_reach", "T.tap", "fail", checked, block=block("ti_block", far=True)))
    specs.append(Spec("tap_block_off_row_grid", "T.tap", "error", checked, block=block("ti_block", moved=True)))

    # every cell carries its own ties
    edges = own_ties()
    for name, verdict, pmos in (("tap_own_ties", "pass", (2.00, 2.50)),
                                ("tap_own_ties_pmos_reach", "pass", (15.52, 16.02)),
                                ("tap_own_ties_pmos_beyond", "fail", (15.525, 16.025))):
        cell = tap_cell(name, ("nmos", 2.00, 2.50), ("pmos", *pmos), width=17.28)
        ties(cell, 17.28)
        specs.append(one(name, "T.tap", verdict, cell, template=edges))
    return specs


# bad input

RULES = ("T.height", "T.site", "T.rail", "T.pin", "T.well", "T.abut", "T.tap")


def input_cases() -> list:
    cell = base("input")
    raised = {"raises": True}
    specs = [
        Spec("input_gds_missing", "T.height", "error", [cell], missing="gds", **raised),
        Spec("input_gds_empty", "T.height", "error", [cell], gds=b"", **raised),
        Spec("input_gds_garbled", "T.height", "error", [cell], gds=b"this is not a GDS file\n" * 20, **raised),
        # a GDS header record, then a BGNLIB record cut short
        Spec("input_gds_cut_short", "T.height", "error", [cell],
             gds=b"\x00\x06\x00\x02\x02\x58" + b"\x00\x1c\x01\x02" + bytes(6), **raised),
        Spec("input_template_missing", "T.height", "error", [cell], missing="template", **raised),
        Spec("input_template_empty", "T.height", "error", [cell], template="", **raised),
        Spec("input_template_garbled", "T.height", "error", [cell], template="[row\nheight = = 2.94\n", **raised),
        Spec("input_template_key_missing", "T.height", "error", [cell],
             template=edit(ti7(), "row", "height"), **raised),
        Spec("input_template_key_garbled", "T.height", "error", [cell],
             template=edit(ti7(), "rails", "width", '"wide"'), **raised),
        Spec("input_template_wells_missing", "T.well", "error", [cell],
             template=edit(edit(ti7(), "wells", "nwell_bottom"), "wells", "psd_bottom"), **raised),
        Spec("input_template_off_grid", "T.rail", "error", [cell],
             template=edit(ti7(), "rails", "width", "0.263"), **raised),
        Spec("input_tie_cell_absent", "T.tap", "error", [cell],
             template=edit(ti7(), "ties", "cell", '"ti_absent"'), **raised),
        Spec("input_template_nokit", "T.height", "error", [cell],
             template=edit(ti7(), None, "kit", '"nokit"'), **raised),
        Spec("input_cell_absent", "T.height", "error", [cell], checked=["absent"], **raised),
        Spec("input_cells_empty", "T.height", "error", [cell], checked=[], **raised),
        Spec("input_block_missing", "T.tap", "error", [cell], block=Cell("unused"), missing="block", **raised),
        # the block is read first, also when T.tap is not run
        Spec("input_block_missing_other_rule", "T.height", "error", [cell], block=Cell("unused"), missing="block",
             **raised),
        # the deck reads no name
        Spec("input_template_without_name", "T.height", "pass", [cell], template=edit(ti7(), None, "name")),
    ]

    # outlines that cannot be evaluated, for every rule
    for rule in RULES:
        tag = rule[2:].lower()
        specs.append(one(f"outline_missing_{tag}", rule, "error", base(f"outline_missing_{tag}").drop("outline")))
        l_shape = polygon((0, 0), (WIDTH, 0), (WIDTH, 2.00), (0.96, 2.00), (0.96, HEIGHT), (0, HEIGHT))
        specs.append(one(f"outline_l_shape_{tag}", rule, "error",
                         base(f"outline_l_shape_{tag}").put("outline", ("prBoundary", l_shape))))
    apart = base("outline_two_apart").put("outline", ("prBoundary", box(0, 0, 0.72, HEIGHT)),
                                          ("prBoundary", box(0.96, 0, WIDTH, HEIGHT)))
    specs.append(one("outline_two_apart", "T.height", "error", apart))
    joined = base("outline_two_joined").put("outline", ("prBoundary", box(0, 0, 0.72, HEIGHT)),
                                            ("prBoundary", box(0.72, 0, WIDTH, HEIGHT)))
    specs.append(one("outline_two_joined", "T.height", "pass", joined))

    # the kit's outline purpose
    boundary = edit(ti7(), "outline", "layer", '"prBoundary.boundary"')
    on_boundary = base("outline_on_boundary").put("outline", ("prBoundary.boundary", box(0, 0, WIDTH, HEIGHT)))
    specs.append(one("outline_on_boundary", "T.height", "pass", on_boundary, template=boundary))
    specs.append(one("outline_on_drawing_purpose", "T.height", "error", base("outline_on_drawing_purpose"),
                     template=boundary))
    return specs


# faults found by the review of the deck (doc/design_review.rst, V1 to V14)

def review_cases() -> list:
    raised = {"raises": True}
    specs = []

    # V1: NWell wholly past the right side, 0.58 um from the neighbour's NWell
    stray = base("review_stray_nwell").put("stray", ("NWell", box(WIDTH + 0.45, 0.05, WIDTH + 1.15, 0.75)))
    specs.append(one("review_stray_nwell", "T.abut", "fail", stray))

    # V2: the only crossing of a pin on the right side, and a Metal2 pin centred on the left side
    side_pin = base("review_pin_on_side").drop("pin").drop("pin label")
    pin(side_pin, "A", (1.20, 1.58, WIDTH, 1.78), at=(1.32, 1.68))
    specs.append(one("review_pin_on_side", "T.pin", "fail", side_pin))
    side_metal2 = base("review_metal2_pin_on_side").put(
        "metal2 pin", *metal("Metal2", -0.10, 0.60, 0.10, 2.20), ("Metal2.text", label("Z", 0.0, 1.40)))
    specs.append(one("review_metal2_pin_on_side", "T.pin", "fail", side_metal2))

    # V5: a PMOS in an island of NWell that holds no tie, and the same PMOS in NWell joined to the ties
    for name, verdict, island in (("review_nwell_island", "fail", True), ("review_nwell_joined", "pass", False)):
        cell = frame(name, 4.80)
        if island:
            cell.put("nwell", ("NWell", box(0, WELL_BOTTOM, 0.72, HEIGHT)), ("NWell", box(4.08, WELL_BOTTOM, 4.80, HEIGHT)),
                     ("NWell", box(1.34, WELL_BOTTOM, 3.46, 2.32)))
        cell.put("pmos", ("Activ", box(2.00, 1.64, 2.80, 2.00)), ("GatPoly", box(2.30, 1.46, 2.43, 2.18)))
        specs.append(one(name, "T.tap", verdict, cell))

    # V6: pSD moved from the PMOS to the NMOS, so neither transistor is of a kind
    swapped = base("review_implants_swapped").put("psd", ("pSD", box(0, 0.20, WIDTH, 1.12)))
    specs.append(one("review_implants_swapped", "T.tap", "fail", swapped))

    # V7: a routed block of cells that have an outline and no transistor
    abstract = frame("ti_abstract")
    top = Cell("ti_block_abstract").place(abstract, 0, 0).place(abstract, WIDTH, 0).place(abstract, 0, 2 * HEIGHT, True)
    specs.append(Spec("review_block_without_transistors", "T.tap", "error", [base("review_block_cell")], block=top))

    # V8: templates that would end in a traceback
    for name, section, key, value in (("review_rails_on_nwell", "rails", "layer", '"NWell"'),
                                      ("review_height_inf", "row", "height", "inf"),
                                      ("review_grid_nan", None, "grid", "nan")):
        specs.append(Spec(name, "T.rail", "error", [base(name)], template=edit(ti7(), section, key, value), **raised))

    # V11: a second pin's label on pin A, and a VDD label on pin A
    two_names = base("review_two_names").put("second label", ("Metal1.pin", label("B", 0.96, 1.50)))
    specs.append(one("review_two_names", "T.pin", "fail", two_names))
    vdd_on_pin = base("review_vdd_on_pin").put("second label", ("Metal1.text", label("VDD", 0.96, 1.50)))
    specs.append(one("review_vdd_on_pin", "T.rail", "fail", vdd_on_pin))

    # V12: a U-shaped pin whose only crossing is between its arms; the pad long in y is exactly M1.b from both
    # arms, and 5 nm closer
    for name, verdict, inner_left, inner_right in (("review_u_pin_exact", "pass", 0.675, 1.245),
                                                    ("review_u_pin_close", "fail", 0.68, 1.24)):
        cell = base(name).drop("pin").drop("pin label")
        cell.put("pin", *metal("Metal1", 0.52, 1.18, 1.40, 1.34), *metal("Metal1", 0.52, 1.18, inner_left, 2.00),
                 *metal("Metal1", inner_right, 1.18, 1.40, 2.00))
        cell.put("pin label", ("Metal1.text", label("C", 0.60, 1.80)))
        specs.append(one(name, "T.pin", verdict, cell))

    # V13: a tie cell whose ties hold no contact
    open_tie = tie_cell().copy("ti_tap_open")
    open_tie.put("nwell tie", ("Activ", box(*NWELL_TIE)))
    open_tie.put("pwell tie", ("pSD", box(*PWELL_TIE_PSD)), ("Activ", box(*PWELL_TIE)))
    specs.append(Spec("review_tie_without_contact", "T.tap", "fail", [base("review_tie_without_contact"), open_tie],
                      template=edit(ti7(), "ties", "cell", '"ti_tap_open"')))

    # V14: the label on the pin's Metal1 beside its pin shape, which holds no crossing
    beside = base("review_label_beside_pin_shape")
    beside.put("pin", ("Metal1", box(*PIN)), ("Metal1", box(1.065, 1.40, 1.30, 1.60)),
               ("Metal1.pin", box(0.855, 1.40, 1.065, 1.60)))
    beside.put("pin label", ("Metal1.text", label("A", 1.20, 1.50)))
    specs.append(one("review_label_beside_pin_shape", "T.pin", "fail", beside))
    return specs


def specs() -> list:
    return height_cases() + site_cases() + rail_cases() + pin_cases() + well_cases() + abut_cases() + \
        tap_cases() + input_cases() + review_cases()


def make_cases(folder: Path) -> list:
    """Write every case into FOLDER and return them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tie = tie_cell()
    made = []
    for spec in specs():
        gds = folder / f"{spec.name}.gds"
        if spec.gds is not None:
            gds.write_bytes(spec.gds)
        elif spec.missing != "gds":
            write_gds(gds, spec.cells + [tie])

        template = TI7
        if spec.template is not None or spec.missing == "template":
            template = folder / f"{spec.name}.toml"
            if spec.template is not None:
                template.write_text(spec.template)

        block_path = None
        if spec.block is not None:
            block_path = folder / f"{spec.name}.block.gds"
            if spec.missing != "block":
                write_gds(block_path, [spec.block])

        checked = spec.checked if spec.checked is not None else [spec.cells[0].name]
        made.append(Case(spec.name, spec.rule, template, gds, checked, spec.rule == "T.abut", block_path,
                         spec.verdict, spec.raises))
    return made


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    for case in make_cases(Path(sys.argv[1])):
        block_text = f" block {case.block}" if case.block else ""
        expected = "DeckError" if case.raises else case.verdict
        print(f"{case.name:<40} {case.rule:<9} {expected:<9} {case.gds} {' '.join(case.cells)} "
              f"template {case.template}{block_text}{' pairs' if case.pairs else ''}")
