"""The row template: loading, checking against the kit, and writing build/tech/."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tilesieve import files, kit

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
    across_rows: float
    outline_layer: str
    upper_tracks: dict  # Metal3 to Metal5: (pitch, offset) in µm
    pdn: dict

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


def read_toml(path: Path) -> dict:
    """The table of a template file, naming the file when it is missing, unreadable, empty or not TOML."""
    where = str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"{where}: template file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{where}: template file cannot be read: {error}") from None
    if not text.strip():
        raise TemplateError(f"{where}: template file is empty")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{where}: not valid TOML: {error}") from None


def load(path: Path | str | None = None) -> Template:
    """Read a template file, naming the key at fault when it is incomplete or garbled."""
    path = Path(path) if path else DEFAULT
    where = str(path)
    data = read_toml(path)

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
        across_rows=_get(data, "ties.across_rows", float, where),
        outline_layer=_get(data, "outline.layer", str, where),
        upper_tracks={layer: (_get(data, f"tracks.{layer.lower()}.pitch", float, where),
                              _get(data, f"tracks.{layer.lower()}.offset", float, where))
                      for layer in UPPER_LAYERS},
        pdn={key: _get(data, f"pdn.{key}", float, where) for key in PDN_KEYS},
    )
    if template.kit != kit.KIT:
        raise TemplateError(f"{where}: key kit is {template.kit!r}, but tilesieve knows only the kit {kit.KIT}")
    if _get(data, "tracks.metal1.pitch", float, where) != template.metal1_pitch:
        raise TemplateError(f"{where}: key tracks.metal1.pitch must equal row.metal1_pitch")

    # every length lies on the grid
    lengths = {
        "row.height": template.height, "row.metal1_pitch": template.metal1_pitch,
        "site.width": template.site_width, "rails.width": template.rail_width,
        "tracks.metal2.pitch": template.metal2_pitch, "tracks.metal2.offset": template.metal2_offset,
        "wells.nwell_bottom": template.nwell_bottom, "wells.psd_bottom": template.psd_bottom,
        "ties.nwell_tie_side": template.nwell_tie_side,
        "ties.reach": template.tap_reach, "ties.across_rows": template.across_rows,
    }
    for layer, (pitch, offset) in template.upper_tracks.items():
        lengths[f"tracks.{layer.lower()}.pitch"] = pitch
        lengths[f"tracks.{layer.lower()}.offset"] = offset
    for key, value in template.pdn.items():
        lengths[f"pdn.{key}"] = value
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
                       ("tracks.metal2.pitch", template.metal2_pitch), ("ties.reach", template.tap_reach),
                       ("ties.across_rows", template.across_rows),
                       *((f"tracks.{layer.lower()}.pitch", pitch) for layer, (pitch, _) in template.upper_tracks.items()),
                       *((f"pdn.{key}", value) for key, value in template.pdn.items() if not key.endswith("_offset"))):
        if value <= 0:
            raise TemplateError(f"{where}: key {key} must be greater than 0")
    return template


# kit rules that the row depends on, by printed name and the kit's key
KIT_RULES = {
    "grid": "grid",
    "M1.a": "M1_a",
    "M1.b": "M1_b",
    "M1.e width": "M1_e_w",
    "V1.a": "V1_a",
    "V1.c": "V1_c",
    "Act.a": "Act_a",
    "Act.b": "Act_b",
    "Gat.b": "Gat_b",
    "Gat.c": "Gat_c",
    "Gat.d": "Gat_d",
    "Cnt.a": "Cnt_a",
    "Cnt.b": "Cnt_b",
    "Cnt.d": "Cnt_d",
    "Cnt.e": "Cnt_e",
    "NW.c": "NW_c",
    "NW.d": "NW_d",
    "NW.e": "NW_e",
    "pSD.c": "pSD_c",
    "pSD.i": "pSD_i",
    "pSD.j": "pSD_j",
    # the kit writes one value for the spacing of Metal2 to Metal5
    "M2.b": "Mn_b",
    "LU.a": "LU_a",
    "LU.b": "LU_b",
}

SIDE_SPACING = {"Activ": "Act.b", "GatPoly": "Gat.b", "Metal1": "M1.b", "Metal2": "M2.b"}
EDGE_SPACING = {"Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal2": "M2.b"}

LEF_DIRECTIONS = {"Metal1": "HORIZONTAL", "Metal2": "VERTICAL", "Metal3": "HORIZONTAL", "Metal4": "VERTICAL",
                  "Metal5": "HORIZONTAL"}

# the block's routing layers above Metal2, and the keys of its power grid
UPPER_LAYERS = ("Metal3", "Metal4", "Metal5")
PDN_KEYS = ("metal3_width", "metal3_pitch", "metal3_offset", "metal4_width", "metal4_pitch", "metal4_offset")


@dataclass(frozen=True)
class Finding:
    name: str
    ok: bool
    detail: str


def _nm(value: float, what: str) -> int:
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        raise kit.KitError(f"{what} = {value} is not a whole number of nm")
    return nm


def _um(nm: float) -> str:
    return f"{nm / 1000:g}"


def kit_rules(rules: dict) -> dict:
    """The rule values of KIT_RULES in nm, refusing a kit file that lacks any of them."""
    missing = [name for name, key in KIT_RULES.items() if key not in rules]
    if missing:
        raise kit.KitError("the kit's DRC rule file has no value for "
                           + ", ".join(f"{name} (key {KIT_RULES[name]})" for name in missing))
    values = {}
    for name, key in KIT_RULES.items():
        value = rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise kit.KitError(f"the kit's DRC rule {name} (key {key}) is not a number: {value!r}")
        values[name] = _nm(float(value), f"the kit's DRC rule {name}")
    return values


def tech_lef_layers(path: Path | str | None = None) -> dict:
    """PITCH and OFFSET in nm and DIRECTION of Metal1 to Metal5 in the kit's technology LEF."""
    path = Path(path) if path else kit.tech_lef_path()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise kit.KitError(f"the kit's technology LEF is missing: {path}") from None

    # layer blocks open with a bare LAYER line, while LAYER lines inside vias end in ;
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if current is None:
            if len(words) == 2 and words[0] == "LAYER" and words[1] in LEF_DIRECTIONS:
                current = words[1]
                blocks[current] = {}
            continue
        if words[:2] == ["END", current]:
            current = None
            continue
        if len(words) == 2 and words[0] == "LAYER":
            raise kit.KitError(f"{path}: LAYER {current} has no END line")
        if words and words[0] in ("PITCH", "OFFSET", "DIRECTION"):
            if words[0] in blocks[current]:
                raise kit.KitError(f"{path}: LAYER {current} gives {words[0]} twice")
            blocks[current][words[0]] = words[1:]
    if current is not None:
        raise kit.KitError(f"{path}: LAYER {current} has no END line")

    layers = {}
    for name in LEF_DIRECTIONS:
        if name not in blocks:
            raise kit.KitError(f"{path}: no LAYER {name} in the technology LEF")
        layer = {}
        for keyword in ("PITCH", "OFFSET", "DIRECTION"):
            words = blocks[name].get(keyword)
            if words is None:
                raise kit.KitError(f"{path}: LAYER {name} has no {keyword}")
            if len(words) != 2 or words[1] != ";":
                raise kit.KitError(f"{path}: LAYER {name} {keyword} is not one value: {' '.join(words)}")
            if keyword == "DIRECTION":
                if words[0] not in ("HORIZONTAL", "VERTICAL"):
                    raise kit.KitError(f"{path}: LAYER {name} DIRECTION {words[0]} is neither HORIZONTAL nor VERTICAL")
                layer[keyword] = words[0]
                continue
            try:
                value = float(words[0])
            except ValueError:
                raise kit.KitError(f"{path}: LAYER {name} {keyword} is not a number: {words[0]}") from None
            layer[keyword] = _nm(value, f"{path}: LAYER {name} {keyword}")
        layers[name] = layer
    return layers


def _compare(name: str, expression: str, value: float, op: str, limit_name: str, limit: float) -> Finding:
    holds = {">=": value >= limit, "<=": value <= limit, "<": value < limit, "=": value == limit}[op]
    shown = op if holds else {">=": "<", "<=": ">", "<": ">=", "=": "!="}[op]
    joint = " = " if " - " in expression or " + " in expression else " "
    return Finding(name, holds, f"{expression}{joint}{_um(value)} {shown} {limit_name} {_um(limit)}")


def check_against_kit(template: Template, rules: dict, lef_path: Path | str | None = None) -> list[Finding]:
    """Recompute each reason of the row from the kit's rule values and technology LEF."""
    if template.kit != kit.KIT:
        raise TemplateError(f"{template.path}: the template is for the kit {template.kit}, "
                            f"but the checker knows only {kit.KIT}")
    rule = kit_rules(rules)
    lef = tech_lef_layers(lef_path)
    t = {
        "height": template.dbu(template.height),
        "m1_pitch": template.dbu(template.metal1_pitch),
        "m2_pitch": template.dbu(template.metal2_pitch),
        "m2_offset": template.dbu(template.metal2_offset),
        "site": template.dbu(template.site_width),
        "rail": template.dbu(template.rail_width),
        "nwell": template.dbu(template.nwell_bottom),
        "psd": template.dbu(template.psd_bottom),
        "tie_side": template.dbu(template.nwell_tie_side),
    }
    nmos = [template.dbu(v) for v in template.nmos_band]
    gate = [template.dbu(v) for v in template.gate_contact_band]
    pmos = [template.dbu(v) for v in template.pmos_band]
    findings = []

    # grid and row
    findings.append(_compare("grid", "grid", template.dbu(template.grid), "=", "kit grid", rule["grid"]))
    findings.append(_compare("row.height", "height", t["height"], "=",
                             f"{template.tracks} x Metal1 pitch {_um(t['m1_pitch'])} =", template.tracks * t["m1_pitch"]))

    # tracks against the technology LEF
    metal1, metal2 = lef["Metal1"], lef["Metal2"]
    findings.append(_compare("lef.Metal1.pitch", "Metal1 pitch", t["m1_pitch"], "=", "LEF PITCH", metal1["PITCH"]))
    findings.append(Finding("lef.Metal1.offset", metal1["OFFSET"] % t["m1_pitch"] == 0,
                            f"tracks at y = {_um(t['m1_pitch'])} k, LEF OFFSET {_um(metal1['OFFSET'])}"))
    findings.append(Finding("lef.Metal1.direction", metal1["DIRECTION"] == LEF_DIRECTIONS["Metal1"],
                            f"tracks HORIZONTAL, LEF DIRECTION {metal1['DIRECTION']}"))
    findings.append(_compare("lef.Metal2.pitch", "Metal2 pitch", t["m2_pitch"], "=", "LEF PITCH", metal2["PITCH"]))
    findings.append(_compare("lef.Metal2.offset", "Metal2 offset", t["m2_offset"], "=", "LEF OFFSET", metal2["OFFSET"]))
    findings.append(Finding("lef.Metal2.direction", metal2["DIRECTION"] == LEF_DIRECTIONS["Metal2"],
                            f"tracks VERTICAL, LEF DIRECTION {metal2['DIRECTION']}"))
    findings.append(_compare("site.width", "site width", t["site"], "=", "Metal2 pitch", t["m2_pitch"]))
    for layer, (pitch, offset) in template.upper_tracks.items():
        lef_layer = lef[layer]
        findings.append(_compare(f"lef.{layer}.pitch", f"{layer} pitch", template.dbu(pitch), "=", "LEF PITCH",
                                 lef_layer["PITCH"]))
        findings.append(_compare(f"lef.{layer}.offset", f"{layer} offset", template.dbu(offset), "=", "LEF OFFSET",
                                 lef_layer["OFFSET"]))
        findings.append(Finding(f"lef.{layer}.direction", lef_layer["DIRECTION"] == LEF_DIRECTIONS[layer],
                                f"tracks {LEF_DIRECTIONS[layer]}, LEF DIRECTION {lef_layer['DIRECTION']}"))

    # Via1 on the outer Metal1 tracks against the rails
    pad = rule["V1.a"] / 2 + rule["V1.c"]
    rail = t["rail"] / 2
    low_track = template.metal1_first * t["m1_pitch"]
    high_track = template.metal1_last * t["m1_pitch"]
    findings.append(_compare(
        "via1.bottom", f"pad bottom {_um(low_track - pad)} - rail edge {_um(rail)}",
        low_track - pad - rail, ">=", "M1.b", rule["M1.b"]))
    findings.append(_compare(
        "via1.top", f"rail edge {_um(t['height'] - rail)} - pad top {_um(high_track + pad)}",
        t["height"] - rail - (high_track + pad), ">=", "M1.b", rule["M1.b"]))
    findings.append(_compare("rail.M1.a", "rail width", t["rail"], ">=", "M1.a", rule["M1.a"]))
    findings.append(_compare("rail.M1.e", "rail width", t["rail"], "<", "M1.e width", rule["M1.e width"]))

    # bands
    findings.append(_compare("band.nmos.Act.a", f"NMOS band {_um(nmos[1])} - {_um(nmos[0])}",
                             nmos[1] - nmos[0], ">=", "Act.a", rule["Act.a"]))
    findings.append(_compare("band.pmos.Act.a", f"PMOS band {_um(pmos[1])} - {_um(pmos[0])}",
                             pmos[1] - pmos[0], ">=", "Act.a", rule["Act.a"]))
    findings.append(_compare("band.gate_contact.Cnt.a", f"gate-contact band {_um(gate[1])} - {_um(gate[0])}",
                             gate[1] - gate[0], ">=", "Cnt.a", rule["Cnt.a"]))
    findings.append(_compare("band.nmos.Cnt.e", f"gate-contact bottom {_um(gate[0])} - NMOS top {_um(nmos[1])}",
                             gate[0] - nmos[1], ">=", "Cnt.e", rule["Cnt.e"]))
    findings.append(_compare("band.pmos.Cnt.e", f"PMOS bottom {_um(pmos[0])} - gate-contact top {_um(gate[1])}",
                             pmos[0] - gate[1], ">=", "Cnt.e", rule["Cnt.e"]))
    findings.append(_compare("band.nmos.Gat.d",
                             f"gate-contact bottom {_um(gate[0])} - Cnt.d {_um(rule['Cnt.d'])} - NMOS top {_um(nmos[1])}",
                             gate[0] - rule["Cnt.d"] - nmos[1], ">=", "Gat.d", rule["Gat.d"]))
    findings.append(_compare("band.pmos.Gat.d",
                             f"PMOS bottom {_um(pmos[0])} - gate-contact top {_um(gate[1])} - Cnt.d {_um(rule['Cnt.d'])}",
                             pmos[0] - gate[1] - rule["Cnt.d"], ">=", "Gat.d", rule["Gat.d"]))

    # NWell and pSD, with the top edge of a cell laid alone
    top_space = t["height"] - pmos[1]
    top_text = f"height {_um(t['height'])} - PMOS top {_um(pmos[1])}"
    findings.append(_compare("NW.d", f"NWell bottom {_um(t['nwell'])} - NMOS top {_um(nmos[1])}",
                             t["nwell"] - nmos[1], ">=", "NW.d", rule["NW.d"]))
    findings.append(_compare("NW.c", f"PMOS bottom {_um(pmos[0])} - NWell bottom {_um(t['nwell'])}",
                             pmos[0] - t["nwell"], ">=", "NW.c", rule["NW.c"]))
    findings.append(_compare("NW.c.top", top_text, top_space, ">=", "NW.c", rule["NW.c"]))
    findings.append(_compare("pSD.j", f"pSD bottom {_um(t['psd'])} - NMOS top {_um(nmos[1])}",
                             t["psd"] - nmos[1], ">=", "pSD.j", rule["pSD.j"]))
    findings.append(_compare("pSD.i", f"PMOS bottom {_um(pmos[0])} - pSD bottom {_um(t['psd'])}",
                             pmos[0] - t["psd"], ">=", "pSD.i", rule["pSD.i"]))
    findings.append(_compare("pSD.i.top", top_text, top_space, ">=", "pSD.i", rule["pSD.i"]))
    findings.append(_compare("pSD.c.top", top_text, top_space, ">=", "pSD.c", rule["pSD.c"]))

    # side and edge margins, half a spacing each
    for table, margins, spacing in (("side", template.side_margins, SIDE_SPACING),
                                    ("edge", template.edge_margins, EDGE_SPACING)):
        for layer in sorted(set(spacing) | set(margins)):
            name = f"{table}.{layer}"
            if layer not in spacing:
                findings.append(Finding(name, False, f"no spacing rule is known for {layer}"))
            elif layer not in margins:
                findings.append(Finding(name, False, f"margins.{table} has no {layer}"))
            else:
                findings.append(_compare(name, f"{layer} margin", template.dbu(margins[layer]), ">=",
                                         f"half {spacing[layer]}", rule[spacing[layer]] / 2))

    # bands inside the edge margins
    edge = {layer: template.dbu(v) for layer, v in template.edge_margins.items()}
    for name, layer, expression, value in (
            ("edge.nmos.Activ", "Activ", "NMOS bottom", nmos[0]),
            ("edge.pmos.Activ", "Activ", top_text, top_space),
            ("edge.nmos.Gat.c", "GatPoly", f"NMOS bottom {_um(nmos[0])} - Gat.c {_um(rule['Gat.c'])}",
             nmos[0] - rule["Gat.c"]),
            ("edge.pmos.Gat.c", "GatPoly", f"{top_text} - Gat.c {_um(rule['Gat.c'])}",
             top_space - rule["Gat.c"])):
        if layer in edge:
            findings.append(_compare(name, expression, value, ">=", f"{layer} edge margin", edge[layer]))
        else:
            findings.append(Finding(name, False, f"margins.edge has no {layer}"))

    # ties
    findings.append(_compare("tie.NW.e", f"{template.tie_cell} NWell tie from its side", t["tie_side"],
                             ">=", "NW.e", rule["NW.e"]))
    reach = template.dbu(template.tap_reach) + template.dbu(template.across_rows)
    for name in ("LU.a", "LU.b"):
        findings.append(_compare(f"tap.{name}", f"reach {template.tap_reach:g} + across rows {template.across_rows:g}",
                                 reach, "<=", name, rule[name]))
    return findings


def require_kit_rules(template: Template, rules: dict, lef_path: Path | str | None = None) -> list[Finding]:
    """check_against_kit, raising TemplateError that lists every failed finding."""
    findings = check_against_kit(template, rules, lef_path)
    failed = [f for f in findings if not f.ok]
    if failed:
        raise TemplateError(f"{template.path}: the row breaks the kit's rules in "
                            + "; ".join(f"{f.name} ({f.detail})" for f in failed))
    return findings


def main_check(argv: list[str] | None = None) -> int:
    """Print one line per finding. Exit status 1 when a finding fails, 2 when an input cannot be read."""
    parser = argparse.ArgumentParser(prog="tilesieve template", description="Check the row template against the kit.")
    parser.add_argument("template", nargs="?", default=str(DEFAULT), help="template file (default template/ti7.toml)")
    parser.add_argument("--rules", help="the kit's DRC rule JSON file (default from PDK_ROOT)")
    parser.add_argument("--lef", help="the kit's technology LEF (default from PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        template = load(args.template)
        findings = check_against_kit(template, kit.rule_values(args.rules), args.lef)
    except (TemplateError, kit.KitError) as error:
        print(f"ERROR {error}", file=sys.stderr)
        return 2

    width = max(len(f.name) for f in findings)
    for finding in findings:
        print(f"{'PASS' if finding.ok else 'FAIL'}  {finding.name:<{width}}  {finding.detail}")
    failed = sum(not f.ok for f in findings)
    print(f"{len(findings) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(files.run_command("template", main_check))
