"""The sign-off configuration signoff/ti.toml, whose [library] table tilesieve reads."""

import tomllib
from pathlib import Path


class ConfigError(ValueError):
    pass


def library(config: Path, text: str | None = None) -> dict:
    """The [library] table of a sign-off configuration, read from its file or from the text given."""
    try:
        found = tomllib.loads(Path(config).read_text() if text is None else text)["library"]
        cells = found["cells"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ConfigError(f"cannot read the cell list from {config}: {error}") from None
    if not isinstance(cells, list):
        raise ConfigError(f"the cell list of {config} is not a list")
    return found
