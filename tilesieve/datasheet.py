"""The datasheet cells/CELL/CELL.toml: what the schematic cannot say about a cell."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DIRECTIONS = ("input", "output", "inout", "power", "ground")
KINDS = ("tap", "fill", "tiehi", "tielo")
GENERATORS = ("lclayout", "klayout.db")
# the kit's library whose cells have datasheets of the project's own, for characterising them the same way
KIT_LIBRARY = "sg13g2_stdcell"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Datasheet:
    cell: str
    pins: dict  # name: direction, in the order of the .subckt line
    kind: str | None
    function: dict
    generator: str | None
    layout: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)  # input pin: the level, 0 or 1, at which it is held
    library: str | None = None  # the kit's library of a kit cell, which the project does not lay out

    @property
    def signal_pins(self) -> list[str]:
        return [name for name, direction in self.pins.items() if direction not in ("power", "ground")]


def read(path: Path | str, cell: str) -> Datasheet:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{cell}: datasheet {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{cell}: datasheet {path} cannot be read: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{cell}: datasheet {path} is not valid TOML: {error}") from None

    if "cell" in data and data["cell"] != cell:
        raise DatasheetError(f"{cell}: datasheet {path} describes cell {data['cell']!r}")
    pins = data.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise DatasheetError(f"{cell}: datasheet {path} has no [pins] table")
    for name, direction in pins.items():
        if not NAME.fullmatch(name):
            raise DatasheetError(f"{cell}: pin name {name!r} in {path} is not a LEF name")
        if not isinstance(direction, str) or direction not in DIRECTIONS:
            raise DatasheetError(f"{cell}: pin {name} has direction {direction!r} in {path}; "
                                 f"it must be one of {', '.join(DIRECTIONS)}")
    kind = data.get("kind")
    if kind is not None and (not isinstance(kind, str) or kind not in KINDS):
        raise DatasheetError(f"{cell}: kind {kind!r} in {path} is not one of {', '.join(KINDS)}")
    function = data.get("function", {})
    if not isinstance(function, dict) or not all(isinstance(v, str) for v in function.values()):
        raise DatasheetError(f"{cell}: [function] in {path} must map output pins to Liberty expressions")
    for output in function:
        if output not in pins:
            raise DatasheetError(f"{cell}: [function] in {path} names {output}, which is not a pin")
    held = data.get("held", {})
    if not isinstance(held, dict):
        raise DatasheetError(f"{cell}: [held] in {path} must map input pins to the level 0 or 1")
    for name, level in held.items():
        if pins.get(name) != "input":
            raise DatasheetError(f"{cell}: [held] in {path} names {name}, which is not an input pin")
        if isinstance(level, bool) or not isinstance(level, int) or level not in (0, 1):
            raise DatasheetError(f"{cell}: [held] in {path} holds {name} at {level!r}, not at 0 or 1")
    _check_counts(data.get("clock_gates", {}), pins, cell, path)

    library = data.get("library")
    layout = data.get("layout")
    if library is not None:
        if library != KIT_LIBRARY:
            raise DatasheetError(f"{cell}: library {library!r} in {path} is not the kit's {KIT_LIBRARY}")
        if layout is not None:
            raise DatasheetError(f"{cell}: datasheet {path} describes a cell of the kit's {library}, which the "
                                 f"project does not lay out, so it can have no [layout] table")
        return Datasheet(cell, dict(pins), kind, dict(function), None, {}, dict(held), library)
    if not isinstance(layout, dict):
        raise DatasheetError(f"{cell}: datasheet {path} has no [layout] table")
    generator = layout.get("generator")
    if generator not in GENERATORS:
        raise DatasheetError(f"{cell}: [layout] generator {generator!r} in {path} is not one of "
                             f"{', '.join(GENERATORS)}")
    _check_tried(layout.get("tried", []), cell, path)
    return Datasheet(cell, dict(pins), kind, dict(function), generator, dict(layout), dict(held))


def _whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def _check_counts(counts, pins: dict, cell: str, path: Path) -> None:
    """[clock_gates]: the transistor gates on each clock pin's net, a whole number of at least 1."""
    if not isinstance(counts, dict):
        raise DatasheetError(f"{cell}: [clock_gates] in {path} must map input pins to counts of transistor gates")
    for pin, count in counts.items():
        if pins.get(pin) != "input":
            raise DatasheetError(f"{cell}: [clock_gates] in {path} names {pin}, which is not an input pin")
        if not _whole(count) or count < 1:
            raise DatasheetError(f"{cell}: [clock_gates] in {path} gives {pin} = {count!r}; it must be a whole "
                                 f"number of at least 1")


def _check_tried(tried, cell: str, path: Path) -> None:
    """[[layout.tried]]: the sites and area of each candidate that was laid out."""
    if not isinstance(tried, list) or not all(isinstance(entry, dict) for entry in tried):
        raise DatasheetError(f"{cell}: [[layout.tried]] in {path} must be tables, one a candidate")
    for number, entry in enumerate(tried, 1):
        sites, area = entry.get("sites"), entry.get("area_um2")
        if sites is not None and (not _whole(sites) or sites < 1):
            raise DatasheetError(f"{cell}: [[layout.tried]] entry {number} in {path} gives sites = {sites!r}; it "
                                 f"must be a whole number of at least 1")
        if area is not None and (not isinstance(area, (int, float)) or isinstance(area, bool)
                                 or not math.isfinite(area) or area <= 0):
            raise DatasheetError(f"{cell}: [[layout.tried]] entry {number} in {path} gives area_um2 = {area!r}; it "
                                 f"must be a number of square micrometres above zero")


def path_of(cells_dir: Path | str, cell: str) -> Path:
    return Path(cells_dir) / cell / f"{cell}.toml"
