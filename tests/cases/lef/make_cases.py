"""Cells for tests/test_lef.py, drawn with klayout.db into a test's own folder."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tilesieve.kit import LAYERS

INVERTER_PINS = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}


@dataclass
class Case:
    name: str
    shapes: list = field(default_factory=list)  # (layer, (left, bottom, right, top) or [(x, y), ...] in µm)
    texts: list = field(default_factory=list)  # (layer, text, x, y in µm)
    pins: dict = field(default_factory=dict)
    kind: str | None = None

    def pin(self, layer: str, name: str, box: tuple, label_layer: str | None = None):
        """Drawing and pin purpose over one box, and a label at its centre."""
        self.shapes += [(layer, box), (f"{layer}.pin", box)]
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        self.texts.append((label_layer or f"{layer}.text", name, x, y))

    def rails(self, width: float, height: float = 2.94):
        self.pin("Metal1", "VSS", (0, -0.13, width, 0.13))
        self.pin("Metal1", "VDD", (0, height - 0.13, width, height + 0.13))

    def outline(self, width: float, height: float = 2.94, left: float = 0, bottom: float = 0):
        self.shapes.append(("prBoundary", (left, bottom, left + width, bottom + height)))

    def write(self, folder: Path, gds_name: str | None = None, dbu: float = 0.001):
        """folder/gds/CELL.gds and folder/cells/CELL/CELL.toml."""
        layout = db.Layout()
        layout.dbu = dbu
        top = layout.create_cell(gds_name or self.name)
        for layer, box in self.shapes:
            index = layout.layer(*LAYERS[layer])
            if isinstance(box, list):
                top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in box]))
            else:
                top.shapes(index).insert(db.DBox(*box))
        for layer, text, x, y in self.texts:
            index = layout.layer(*LAYERS[layer])
            top.shapes(index).insert(db.DText(text, x, y))
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        layout.write(str(folder / "gds" / f"{self.name}.gds"))
        write_datasheet(folder, self.name, self.pins, self.kind)


def write_datasheet(folder: Path, cell: str, pins: dict, kind: str | None = None, extra: str = ""):
    lines = [f'cell = "{cell}"']
    if kind:
        lines.append(f'kind = "{kind}"')
    lines += ["", "[pins]"] + [f'{name} = "{direction}"' for name, direction in pins.items()]
    lines += ["", "[layout]", 'generator = "klayout.db"']
    path = folder / "cells" / cell / f"{cell}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n" + extra)


def inverter(name: str = "ti_inv_1") -> Case:
    """Four sites wide: A and Y on Metal1 (Y an L shape labelled on its pin purpose), an inner
    Metal1 wire, a Y stub outside the pin shape, and a Metal2 strap on Via1."""
    case = Case(name, pins=dict(INVERTER_PINS))
    case.outline(1.92)
    case.rails(1.92)
    case.pin("Metal1", "A", (0.38, 0.84, 0.58, 2.10))
    case.shapes += [
        ("Metal1", (1.34, 0.38, 1.54, 2.56)),
        ("Metal1", (1.34, 1.37, 1.70, 1.57)),
        ("Metal1.pin", (1.34, 0.38, 1.54, 2.56)),
        ("Metal1.pin", (1.34, 1.37, 1.70, 1.57)),
        ("Metal1", (1.54, 2.36, 1.80, 2.56)),
        ("Metal1", (0.86, 0.38, 1.06, 0.84)),
        ("Via1", (0.865, 0.515, 1.055, 0.705)),
        ("Metal2", (0.86, 0.42, 1.06, 2.52)),
    ]
    case.texts.append(("Metal1.pin", "Y", 1.44, 1.47))
    return case


def filler(name: str, kind: str | None, sites: int = 1) -> Case:
    case = Case(name, pins={"VDD": "power", "VSS": "ground"}, kind=kind)
    case.outline(0.48 * sites)
    case.rails(0.48 * sites)
    return case


def garbage(path: Path):
    path.write_bytes(b"this is not a GDS stream\n" * 4)


def empty(path: Path):
    path.write_bytes(b"")


def truncated(path: Path):
    stream = path.read_bytes()
    path.write_bytes(stream[:len(stream) // 2])
