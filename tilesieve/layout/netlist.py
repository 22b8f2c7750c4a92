"""Schematics of the ti cells, read as written, and the netlist that lclayout takes."""

import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int

    @property
    def kind(self) -> str:
        return MODELS[self.model]


@dataclass(frozen=True)
class Schematic:
    name: str
    pins: tuple
    devices: tuple


def _length(text: str, where: str) -> float:
    match = re.fullmatch(r"((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: length {text!r} is not a number with unit u or n")
    value = float(match.group(1))
    return value * {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]


def read(path: Path | str, cell: str | None = None) -> Schematic:
    """Read one .subckt of X instances of the kit's lv MOS subcircuits."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: schematic not found") from None

    # join continuation lines, drop comments
    cards = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
        else:
            cards.append((number, stripped))

    name = None
    pins = ()
    devices = []
    ended = False
    for number, card in cards:
        where = f"{path}:{number}"
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: a second .subckt; each schematic holds one cell")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            name, pins = words[1], tuple(words[2:])
        elif head == ".ends":
            if name is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            if ended:
                raise NetlistError(f"{where}: a second .ends")
            ended = True
        elif head.startswith("x"):
            if name is None or ended:
                raise NetlistError(f"{where}: device outside the .subckt")
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(positional) != 5:
                raise NetlistError(f"{where}: expected 4 nodes and a model, found {positional}")
            drain, gate, source, bulk, model = positional
            if model not in MODELS:
                raise NetlistError(f"{where}: model {model} is not one of {sorted(MODELS)}")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{where}: {words[0]} has no {key}=")
            if not re.fullmatch(r"[0-9]+", params.get("ng", "1")):
                raise NetlistError(f"{where}: ng={params['ng']} is not a whole number")
            ng = int(params.get("ng", "1"))
            if ng < 1:
                raise NetlistError(f"{where}: ng must be at least 1")
            if "m" in params and params["m"] != "1":
                raise NetlistError(f"{where}: m= is not used in ti schematics; draw fingers with ng=")
            w = _length(params["w"], where)
            l = _length(params["l"], where)
            for key, value in (("w", w), ("l", l)):
                if value <= 0:
                    raise NetlistError(f"{where}: {words[0]} has {key}={params[key]}; a channel's {key.upper()} "
                                       f"must be above zero")
            if abs(w * 1000 / ng - round(w * 1000 / ng)) > 1e-6:
                raise NetlistError(f"{where}: w={params['w']} over ng={ng} fingers is not a whole number of nm")
            devices.append(Device(words[0], drain, gate, source, bulk, model, w, l, ng))
        else:
            raise NetlistError(f"{where}: unexpected card {words[0]!r}")

    if name is None:
        raise NetlistError(f"{path}: no .subckt found")
    if not ended:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    if cell is not None and name != cell:
        raise NetlistError(f"{path}: holds {name}, expected {cell}")
    names = [d.name for d in devices]
    if len(set(n.lower() for n in names)) != len(names):
        raise NetlistError(f"{path}: device names repeat")
    return Schematic(name, pins, tuple(devices))


def lclayout_netlist(schematic: Schematic) -> str:
    """M cards with models nmos and pmos, which is all that lclayout reads.

    Each device keeps its schematic name with the X of the instance turned
    into the M of a MOS card (XMN1 becomes MMN1), and each finger of an ng > 1
    device becomes its own M card (MMN1_F2).
    """
    lines = [f"* lclayout netlist of {schematic.name}, written by tilesieve.layout.netlist",
             f".subckt {schematic.name} {' '.join(schematic.pins)}"]
    for device in schematic.devices:
        finger_w = device.w / device.ng
        for finger in range(device.ng):
            suffix = f"_F{finger + 1}" if device.ng > 1 else ""
            lines.append(f"M{device.name[1:]}{suffix} {device.drain} {device.gate} {device.source} {device.bulk} "
                         f"{device.kind} W={round(finger_w * 1000)}n L={round(device.l * 1000)}n")
    lines.append(f".ends {schematic.name}")
    return "\n".join(lines) + "\n"
