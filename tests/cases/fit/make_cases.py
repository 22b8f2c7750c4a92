"""Raw cells in lclayout's own layers for tests/test_fit.py, written with klayout.db. Lengths are in nm."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lclayout.layout.layers import layermap

HEIGHT = 2940
INVERTER_PINS = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
BUFFER_PINS = {"A": "input", "VDD": "power", "VSS": "ground"}


@dataclass
class RawCell:
    name: str
    pins: dict
    shapes: list = field(default_factory=list)  # (lclayout layer name, (left, bottom, right, top))
    labels: list = field(default_factory=list)  # (lclayout layer name, text, x, y)

    def box(self, key: str, left: int, bottom: int, right: int, top: int):
        self.shapes.append((key, (left, bottom, right, top)))

    def pin(self, name: str, left: int, bottom: int, right: int, top: int):
        """Metal1 with lclayout's label at its centre."""
        self.box("metal1", left, bottom, right, top)
        self.labels.append(("metal1_label", name, (left + right) // 2, (bottom + top) // 2))

    def drop(self, key: str, text: str | None = None):
        self.shapes = [s for s in self.shapes if s[0] != key]
        self.labels = [t for t in self.labels if not (t[0] == key and text in (None, t[1]))]

    def write(self, folder: Path, cell_name: str | None = None, dbu: float = 0.001) -> Path:
        layout = db.Layout()
        layout.dbu = dbu
        top = layout.create_cell(cell_name or self.name)
        for key, box in self.shapes:
            top.shapes(layout.layer(*layermap[key])).insert(db.DBox(*(v / 1000 for v in box)))
        for key, text, x, y in self.labels:
            top.shapes(layout.layer(*layermap[key])).insert(db.DText(text, x / 1000, y / 1000))
        path = Path(folder) / f"{self.name}.raw.gds"
        layout.write(str(path))
        return path


def frame(name: str, pins: dict, width: int, outline: tuple | None = None) -> RawCell:
    """Outline, wells and rails as lclayout draws them."""
    cell = RawCell(name, dict(pins))
    cell.box("abutment_box", *(outline or (0, 0, width, HEIGHT)))
    cell.box("pwell", 0, 0, width, HEIGHT // 2)
    cell.box("nwell", 0, HEIGHT // 2, width, HEIGHT)
    cell.box("metal1", 0, -130, width, 130)
    cell.box("metal1", 0, HEIGHT - 130, width, HEIGHT + 130)
    cell.labels += [("metal1_label", "VSS", width // 2, 0), ("metal1_label", "VDD", width // 2, HEIGHT)]
    return cell


def inverter(width: int = 1200, nmos_bottom: int = 310, pmos_top: int = 2630,
             outline: tuple | None = None) -> RawCell:
    """Pin A covers the landing pad at x = 0.48, y = 1.26, and pin Y ends 0.035 µm short of the pads at x = 0.96."""
    cell = frame("ti_case_inv", INVERTER_PINS, width, outline)

    # devices
    cell.box("ndiffusion", 210, nmos_bottom, 990, 910)
    cell.box("pdiffusion", 210, 1730, 990, pmos_top)
    cell.box("poly", 415, 130, 545, 2810)
    cell.box("poly_contact", 400, 1180, 560, 1340)
    cell.box("ndiff_contact", 830, 530, 990, 690)
    cell.box("pdiff_contact", 830, 2000, 990, 2160)

    # pins
    cell.pin("A", 330, 1110, 630, 1410)
    cell.pin("Y", 810, 330, 1070, 2610)
    return cell


def blocked(gap: int) -> RawCell:
    """Pin A can reach only the Metal2 track at x = 0.48, and another net stands gap nm from that widening."""
    cell = frame("ti_case_blocked", BUFFER_PINS, 960)
    cell.pin("A", 560, 330, 820, 2610)
    cell.box("metal1", 335 - gap - 100, 330, 335 - gap, 2610)
    return cell


def two_ways(mirrored: bool) -> RawCell:
    """Pin A lies 0.205 µm short of one landing pad and 0.305 µm short of the other."""
    cell = frame("ti_case_two_ways", BUFFER_PINS, 1440)
    if mirrored:
        cell.pin("A", 540, 330, 800, 2610)
    else:
        cell.pin("A", 640, 330, 900, 2610)
    return cell


def bare_wire(left: int, width: int) -> RawCell:
    """Pin A is a vertical Metal1 wire across every track and nothing else, with no other net near it."""
    cell = frame("ti_case_wire", BUFFER_PINS, 1440)
    cell.pin("A", left, 330, left + width, 2610)
    return cell


PAD_CORNER = (1400, 1060)


def lone_pad(width: int, height: int, corner: tuple = PAD_CORNER) -> RawCell:
    """The inverter, 4 sites wide, with one Metal1 pad of another net at corner (lower left)."""
    cell = inverter(1920)
    x, y = corner
    cell.box("metal1", x, y, x + width, y + height)
    return cell


def garbage(path: Path) -> Path:
    path.write_bytes(b"this is not a GDS stream\n" * 4)
    return path


def empty(path: Path) -> Path:
    path.write_bytes(b"")
    return path


def truncated(path: Path) -> Path:
    stream = path.read_bytes()
    path.write_bytes(stream[:len(stream) // 2])
    return path
