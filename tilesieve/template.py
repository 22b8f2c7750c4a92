"""The row template: loading, checking against the kit, and writing build/tech/."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "template" / "ti7.toml"


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    path: Path
    name: str
    kit: str
    grid: float
    height: float
    metal1_pitch: float
    tracks: int
    site_name: str
    site_width: float
    site_class: str
    site_symmetry: str
    rail_layer: str
    rail_width: float
    metal1_first: int
    metal1_last: int
    metal2_pitch: float
    metal2_offset: float
    nmos_band: tuple
    gate_contact_band: tuple
    pmos_band: tuple
    nwell_bottom: float
    psd_bottom: float
    side_margins: dict
    edge_margins: dict
    crossing: tuple
    overhang: dict
    tie_cell: str
    nwell_tie_side: float
    tap_reach: float
    outline_layer: str

    @property
    def metal1_tracks(self) -> list[float]:
        return [round(self.metal1_pitch * k, 6) for k in range(self.metal1_first, self.metal1_last + 1)]

    def metal2_tracks(self, width: float) -> list[float]:
        count = int(math.floor((width - self.metal2_offset) / self.metal2_pitch + 1e-9))
        return [round(self.metal2_offset + self.metal2_pitch * i, 6) for i in range(count + 1)]

    def dbu(self, value: float) -> int:
        """A length in µm as integer nm, which must lie on the grid."""
        return to_dbu(value, self.grid, "value")


def to_dbu(value: float, grid: float, key: str) -> int:
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        raise TemplateError(f"{key} = {value} is not a whole number of nm")
    step = round(grid * 1000)
    if step <= 0 or nm % step:
        raise TemplateError(f"{key} = {value} is off the {grid} µm grid")
    return nm


def _get(data: dict, key: str, kind, where: str):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise TemplateError(f"{where}: key {key} is missing")
        node = node[part]
    if kind is float:
        if isinstance(node, bool) or not isinstance(node, (int, float)):
            raise TemplateError(f"{where}: key {key} must be a number, not {node!r}")
        return float(node)
    if kind is int:
        if isinstance(node, bool) or not isinstance(node, int):
            raise TemplateError(f"{where}: key {key} must be a whole number, not {node!r}")
        return node
    if kind is str:
        if not isinstance(node, str) or not node:
            raise TemplateError(f"{where}: key {key} must be a non-empty string, not {node!r}")
        return node
    if kind is tuple:
        if (not isinstance(node, list) or len(node) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in node)):
            raise TemplateError(f"{where}: key {key} must be a pair of numbers [low, high], not {node!r}")
        if node[0] >= node[1]:
            raise TemplateError(f"{where}: key {key} must have low < high, not {node!r}")
        return (float(node[0]), float(node[1]))
    if kind is dict:
        if not isinstance(node, dict) or not node:
            raise TemplateError(f"{where}: key {key} must be a non-empty table")
        for name, value in node.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise TemplateError(f"{where}: key {key}.{name} must be a number of at least 0, not {value!r}")
        return {name: float(value) for name, value in node.items()}
    if kind is list:
        if not isinstance(node, list) or not all(isinstance(v, str) for v in node):
            raise TemplateError(f"{where}: key {key} must be a list of layer names")
        return tuple(node)
    raise AssertionError(kind)


def load(path: Path | str | None = None) -> Template:
    """Read a template file, naming the key at fault when it is incomplete or garbled."""
    path = Path(path) if path else DEFAULT
    where = str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"{where}: template file not found") from None
    if not text.strip():
        raise TemplateError(f"{where}: template file is empty")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{where}: not valid TOML: {error}") from None

    template = Template(
        path=path,
        name=_get(data, "name", str, where),
        kit=_get(data, "kit", str, where),
        grid=_get(data, "grid", float, where),
        height=_get(data, "row.height", float, where),
        metal1_pitch=_get(data, "row.metal1_pitch", float, where),
        tracks=_get(data, "row.tracks", int, where),
        site_name=_get(data, "site.name", str, where),
        site_width=_get(data, "site.width", float, where),
        site_class=_get(data, "site.class", str, where),
        site_symmetry=_get(data, "site.symmetry", str, where),
        rail_layer=_get(data, "rails.layer", str, where),
        rail_width=_get(data, "rails.width", float, where),
        metal1_first=_get(data, "tracks.metal1.first", int, where),
        metal1_last=_get(data, "tracks.metal1.last", int, where),
        metal2_pitch=_get(data, "tracks.metal2.pitch", float, where),
        metal2_offset=_get(data, "tracks.metal2.offset", float, where),
        nmos_band=_get(data, "bands.nmos", tuple, where),
        gate_contact_band=_get(data, "bands.gate_contact", tuple, where),
        pmos_band=_get(data, "bands.pmos", tuple, where),
        nwell_bottom=_get(data, "wells.nwell_bottom", float, where),
        psd_bottom=_get(data, "wells.psd_bottom", float, where),
        side_margins=_get(data, "margins.side", dict, where),
        edge_margins=_get(data, "margins.edge", dict, where),
        crossing=_get(data, "edges.crossing", list, where),
        overhang=_get(data, "overhang", dict, where) if "overhang" in data else {},
        tie_cell=_get(data, "ties.cell", str, where),
        nwell_tie_side=_get(data, "ties.nwell_tie_side", float, where),
        tap_reach=_get(data, "ties.reach", float, where),
        outline_layer=_get(data, "outline.layer", str, where),
    )
    if _get(data, "tracks.metal1.pitch", float, where) != template.metal1_pitch:
        raise TemplateError(f"{where}: key tracks.metal1.pitch must equal row.metal1_pitch")

    # every length lies on the grid
    lengths = {
        "row.height": template.height, "row.metal1_pitch": template.metal1_pitch,
        "site.width": template.site_width, "rails.width": template.rail_width,
        "tracks.metal2.pitch": template.metal2_pitch, "tracks.metal2.offset": template.metal2_offset,
        "wells.nwell_bottom": template.nwell_bottom, "wells.psd_bottom": template.psd_bottom,
        "ties.nwell_tie_side": template.nwell_tie_side,
    }
    for key in ("nmos", "gate_contact", "pmos"):
        low, high = getattr(template, f"{key}_band")
        lengths[f"bands.{key}[0]"] = low
        lengths[f"bands.{key}[1]"] = high
    for table, values in (("margins.side", template.side_margins), ("margins.edge", template.edge_margins)):
        for layer, value in values.items():
            lengths[f"{table}.{layer}"] = value
    for key, value in lengths.items():
        if value < 0:
            raise TemplateError(f"{where}: key {key} must not be negative")
        to_dbu(value, template.grid, f"{where}: key {key}")
    for key, value in (("row.height", template.height), ("site.width", template.site_width),
                       ("rails.width", template.rail_width), ("row.metal1_pitch", template.metal1_pitch),
                       ("tracks.metal2.pitch", template.metal2_pitch), ("ties.reach", template.tap_reach)):
        if value <= 0:
            raise TemplateError(f"{where}: key {key} must be greater than 0")
    return template
