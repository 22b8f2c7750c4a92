"""The netlist that `signoff extract` writes, the only one that is characterised."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
VALUE = re.compile(r"[0-9.+-]+(e[+-]?[0-9]+)?[a-z]*", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    ports: list
    transistors: int
    capacitance_f: dict  # net: summed wiring capacitance to every other net


def path_of(cell: str, root: Path = ROOT) -> Path:
    return root / "build" / "extracted" / f"{cell}.spice"


def read(cell: str, path: Path | None = None) -> Netlist:
    path = Path(path) if path else path_of(cell)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{cell}: {path} is missing; run `signoff extract signoff/ti.toml` first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{cell}: {path} cannot be read: {error}") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.strip()))

    ports, body, inside, closed = None, [], False, False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise NetlistError(f"{cell}: {path}:{number} defines the cell twice")
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside:
            body.append((number, words))
    if ports is None:
        raise NetlistError(f"{cell}: {path} has no .subckt {cell}")
    if not closed:
        raise NetlistError(f"{cell}: {path} has no .ends for {cell}")

    transistors, capacitance = 0, {}
    for number, words in body:
        kind = words[0][0].upper()
        if kind == "X":
            model = next((word for word in words[1:] if word in DEVICES), None)
            if model is None or words.index(model) != 5:
                raise NetlistError(f"{cell}: {path}:{number} is not a four-terminal "
                                   f"{' or '.join(DEVICES)}: {' '.join(words)}")
            sizes = {word.split("=", 1)[0].lower() for word in words[6:] if "=" in word}
            if not {"w", "l"} <= sizes:
                raise NetlistError(f"{cell}: {path}:{number} gives no w or l for its device, and ngspice "
                                   f"would take the model's default size: {' '.join(words)}")
            transistors += 1
        elif kind == "C":
            if len(words) < 4 or not VALUE.fullmatch(words[3]):
                raise NetlistError(f"{cell}: {path}:{number} is not a capacitor with a value: {' '.join(words)}")
            value = _number(words[3], path, number)
            for net in words[1:3]:
                capacitance[net] = capacitance.get(net, 0.0) + value
        elif kind == "R":
            if len(words) < 4:
                raise NetlistError(f"{cell}: {path}:{number} is not a resistor with a value: {' '.join(words)}")
        else:
            raise NetlistError(f"{cell}: {path}:{number} is an element that the characteriser does not "
                               f"expect in an extracted cell: {' '.join(words)}")
    return Netlist(cell, path, ports, transistors, capacitance)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _number(text: str, path: Path, number: int) -> float:
    match = re.fullmatch(r"([0-9.+-]+(?:e[+-]?[0-9]+)?)([a-z]*)", text, re.IGNORECASE)
    suffix = match.group(2).lower()[:1] if match else None
    if not match or suffix not in SCALE:
        raise NetlistError(f"{path}:{number}: {text!r} is not a value")
    try:
        return float(match.group(1)) * SCALE[suffix]
    except ValueError:
        raise NetlistError(f"{path}:{number}: {text!r} is not a value") from None


def check_ports(netlist: Netlist, pins: list[str]) -> None:
    if netlist.ports != pins:
        raise NetlistError(f"{netlist.cell}: {netlist.path} has ports {' '.join(netlist.ports)}, "
                           f"but the datasheet gives {' '.join(pins)}")
