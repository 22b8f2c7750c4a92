"""Process corners of the characterisation, read from the locked limits of the sign-off."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tilesieve import kit

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "ti.limits.toml"
PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self) -> str:
        return self.library_of("ti")

    def library_of(self, prefix: str) -> str:
        """The name of a library of this corner, in the kit's pattern (PREFIX_typ_1p20V_25C)."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "m")
        return f"{prefix}_{PROCESS_WORDS[self.process]}_{volts}V_{degrees}C"

    def models(self) -> tuple[Path, str, Path]:
        """The kit's MOS corner library, its section and the PSP model."""
        try:
            ngspice = kit.pdk_root() / "libs.tech" / "ngspice"
        except kit.KitError as error:
            raise CornerError(f"the kit's ngspice models cannot be found: {error}") from None
        library = ngspice / "models" / "cornerMOSlv.lib"
        osdi = ngspice / "osdi" / "psp103.osdi"
        for path in (library, osdi):
            if not path.is_file():
                raise CornerError(f"the kit's ngspice file {path} is missing")
        return library, f"mos_{self.process}", osdi


def read(limits: Path = LIMITS) -> list[Corner]:
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise CornerError(f"{limits} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{limits} is not valid TOML: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{limits}: corner {entry!r} lacks a name, process, vdd or temp ({error})") from None
        if corner.process not in PROCESS_WORDS:
            raise CornerError(f"{limits}: corner {corner.name} has process {corner.process!r}, "
                              f"not one of {', '.join(PROCESS_WORDS)}")
        # a corner's name is a folder of its runs
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner.name):
            raise CornerError(f"{limits}: corner name {corner.name!r} is not letters, digits and underscores")
        twin = next((other for other in corners if other.name == corner.name or other.library == corner.library),
                    None)
        if twin:
            raise CornerError(f"{limits}: corners {twin.name} and {corner.name} have the same name or Liberty "
                              f"file ({corner.library})")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{limits} names no [[corner]]")
    return corners
