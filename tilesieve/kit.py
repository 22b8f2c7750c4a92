"""Facts of the IHP SG13G2 kit that tilesieve reads: paths and GDS layers."""

import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# GDS layer and datatype of each drawn layer, from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "prBoundary": (189, 0),
    "prBoundary.boundary": (189, 4),
}


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"the kit {KIT} is not under PDK_ROOT ({root})")
    return path


def drc_json_path() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def tech_lef_path() -> Path:
    return pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def rule_values(path: Path | None = None) -> dict:
    """Rule values of the kit's DRC deck, keyed as the kit writes them (M1_b)."""
    path = path or drc_json_path()
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"the kit's DRC rule file is missing: {path}") from None
    except json.JSONDecodeError as error:
        raise KitError(f"the kit's DRC rule file is not JSON: {path}: {error}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"the kit's DRC rule file has no drc_rules table: {path}")
    return rules


def rule(rules: dict, name: str) -> float:
    """One rule value by its printed name (M1.b) or its key (M1_b)."""
    key = name.replace(".", "_")
    if key not in rules:
        raise KitError(f"the kit's DRC rule file has no value for {name}")
    return float(rules[key])
