"""The ORFS platform of the ti row, written into build/platform/ti at run time.

The kit's technology LEF is read where it lies under PDK_ROOT, and its KLayout layer
files and RC values where they lie in ORFS's ihp-sg13g2 platform under FLOW_HOME.
The site, tracks, power grid and taps come from the row template, and the cells
from the library's built LEF, Liberty and GDS. Nothing of the kit or of ORFS is
copied.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from tilesieve import config, files, kit, template as row_template, views
from tilesieve.block import cells as block_cells
from tilesieve.char import corners

ROOT = Path(__file__).resolve().parent.parent.parent
ORFS_PLATFORM = "ihp-sg13g2"
SUPPLY = {"power": "VDD", "ground": "VSS", "volts": 1.2}


class PlatformError(RuntimeError):
    pass


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PlatformError("FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts")
    platform = Path(home) / "platforms" / ORFS_PLATFORM
    if not platform.is_dir():
        raise PlatformError(f"FLOW_HOME ({home}) has no platforms/{ORFS_PLATFORM}")
    return Path(home)


def _um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def make_tracks(template) -> str:
    """A track on every Metal1 to Metal5 pitch, from the die's origin, so that rows on the grid see the template's."""
    pitches = {"Metal1": (template.metal1_pitch, 0.0), "Metal2": (template.metal2_pitch, template.metal2_offset),
               **template.upper_tracks}
    vertical = {"Metal2", "Metal4"}
    lines = []
    for layer, (pitch, offset) in pitches.items():
        # the other direction takes the pitch of a layer that runs across this one
        across = pitches["Metal1"] if layer in vertical else pitches["Metal2"]
        (x_pitch, x_offset), (y_pitch, y_offset) = ((pitch, offset), across) if layer in vertical else \
            (across, (pitch, offset))
        lines.append(f"make_tracks {layer} -x_offset {_um(x_offset)} -x_pitch {_um(x_pitch)} "
                     f"-y_offset {_um(y_offset)} -y_pitch {_um(y_pitch)}")
    return "\n".join(lines) + "\n"


def pdn(template) -> str:
    p = template.pdn
    return f"""# supplies
add_global_connection -net {{{SUPPLY['power']}}} -pin_pattern {{^{SUPPLY['power']}$}} -power
add_global_connection -net {{{SUPPLY['ground']}}} -pin_pattern {{^{SUPPLY['ground']}$}} -ground
global_connect
set_voltage_domain -name {{CORE}} -power {{{SUPPLY['power']}}} -ground {{{SUPPLY['ground']}}}

# Metal1 followpins of the rail width, Metal4 straps across the rows, Metal3 straps along them
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{Metal4}}
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{_um(template.rail_width)}}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{Metal4}} -width {{{_um(p['metal4_width'])}}} -pitch {{{_um(p['metal4_pitch'])}}} -offset {{{_um(p['metal4_offset'])}}}
add_pdn_stripe -grid {{grid}} -layer {{Metal3}} -width {{{_um(p['metal3_width'])}}} -pitch {{{_um(p['metal3_pitch'])}}} -offset {{{_um(p['metal3_offset'])}}}
add_pdn_connect -grid {{grid}} -layers {{Metal1 Metal4}}
add_pdn_connect -grid {{grid}} -layers {{Metal3 Metal4}}
"""


def tapcell(template, tap_width: float) -> str:
    # Taps stand 2 x distance apart in each row and shift by the distance in the next, so a transistor is at most
    # the distance from a tap of its own row. The tap's own width is taken off to reach its tie.
    distance = template.tap_reach - tap_width
    return (f"cut_rows\n"
            f"tapcell -distance {_um(distance)} -tapcell_master {template.tie_cell} "
            f"-endcap_master {template.tie_cell}\n")


def fastroute() -> str:
    return ("set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.05\n"
            "set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)\n")


def macro_width(lef: Path, cell: str) -> float:
    """The SIZE width of one MACRO in a LEF file."""
    try:
        lines = lef.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlatformError(f"cannot read {lef}: {error}") from None
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            try:
                return float(words[1])
            except (IndexError, ValueError):
                raise PlatformError(f"{lef}: MACRO {cell} has a garbled SIZE line: {line.strip()}") from None
        elif inside and words[:2] == ["END", cell]:
            break
    raise PlatformError(f"{lef}: no MACRO {cell} with a SIZE")


def config_mk(root: Path, out: Path, template, cells: list[str], parts: dict, liberty: Path, home: Path) -> str:
    tech_lef = kit.tech_lef_path()
    orfs = home / "platforms" / ORFS_PLATFORM
    gds = " \\\n    ".join(str(root / "build" / "gds" / f"{cell}.gds") for cell in cells)
    buffer = parts["buffer"]
    return f"""# generated by tilesieve.block.platform from {template.path.name} and the library's built views; rewritten
# on every block run, never edited

# the kit's technology LEF, and ORFS's KLayout layer files and RC values of {ORFS_PLATFORM}, where they lie
export TECH_LEF = {tech_lef}
export KLAYOUT_TECH_FILE = {orfs / 'sg13g2.lyt'}
export RCX_RULES = {orfs / 'rcx_patterns.rules'}

# the library
export SC_LEF = {root / 'build' / 'lef' / 'ti_site.lef'}
export ADDITIONAL_LEFS = {root / 'build' / 'lef' / 'ti.lef'}
export LIB_FILES = {liberty}
export GDS_FILES = {gds}
export DONT_USE_CELLS = {' '.join(parts['tap'] + parts['fill'])}
export FILL_CELLS = {' '.join(parts['fill'])}
export TIEHI_CELL_AND_PORT = {parts['tiehi']}
export TIELO_CELL_AND_PORT = {parts['tielo']}
export MIN_BUF_CELL_AND_PORTS = {buffer}
export ABC_DRIVER_CELL = {buffer.split()[0]}
export CTS_BUF_LIST = {buffer.split()[0]}

# the row
export PLACE_SITE = {template.site_name}
export MAKE_TRACKS = {out / 'make_tracks.tcl'}
export PDN_TCL = {out / 'pdn.tcl'}
export TAPCELL_TCL = {out / 'tapcell.tcl'}
export FASTROUTE_TCL = {out / 'fastroute.tcl'}
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2

export PWR_NETS_VOLTAGES = {SUPPLY['power']} {SUPPLY['volts']}
export GND_NETS_VOLTAGES = {SUPPLY['ground']} 0.0
export IR_DROP_LAYER = Metal1
"""


def corner_liberty(config_path: Path, root: Path, corner: str = "tt") -> Path:
    """The built Liberty of one corner, as the sign-off configuration names it."""
    try:
        corners = tomllib.loads(config_path.read_text()).get("corner", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PlatformError(f"cannot read the corners of {config_path}: {error}") from None
    for entry in corners:
        if isinstance(entry, dict) and entry.get("name") == corner:
            libs = entry.get("lib")
            if isinstance(libs, list) and len(libs) == 1 and isinstance(libs[0], str):
                return root / libs[0]
            raise PlatformError(f"{config_path}: corner {corner} must name one Liberty file, not {libs!r}")
    raise PlatformError(f"{config_path}: no [[corner]] named {corner}")


def write(root: Path = ROOT, out: Path | None = None, template_path: Path | None = None) -> Path:
    """Write the platform and return its folder. Every input is checked before a file is written."""
    out = out or root / "build" / "platform" / "ti"
    home = flow_home()
    template = row_template.load(template_path or root / "template" / "ti7.toml")
    config_path = root / "signoff" / "ti.toml"
    library = config.library(config_path)
    cells = list(library["cells"])
    found = block_cells.read_cells(cells, root / "cells", str(root / library["layout"]))
    parts = block_cells.roles(found)

    # one cell of each kind that the flow places, the template's tie cell as tap and end cap
    if parts["tap"] != [template.tie_cell]:
        raise PlatformError(f"the template's tie cell is {template.tie_cell}, but the library's taps are "
                            f"{parts['tap'] or 'none'}")
    for kind in ("fill", "tiehi", "tielo"):
        if len(parts[kind]) != 1:
            raise PlatformError(f"the block needs one {kind} cell, and the library has {parts[kind] or 'none'}")
    lef = root / "build" / "lef" / "ti.lef"
    tap_width = macro_width(lef, template.tie_cell)
    liberty = corner_liberty(config_path, root)
    for needed in (lef, root / "build" / "lef" / "ti_site.lef", liberty, kit.tech_lef_path(),
                   *(home / "platforms" / ORFS_PLATFORM / name for name in ("sg13g2.lyt", "setRC.tcl",
                                                                            "rcx_patterns.rules"))):
        if not needed.is_file():
            raise PlatformError(f"{needed} is missing")

    # the views the block reads must be newer than every file they are made from, as tilesieve views requires
    try:
        corner_list = corners.read(root / views.LIMITS)
        made = views.plan(root, cells, corner_list)
    except (corners.CornerError, views.ViewsError) as error:
        raise PlatformError(str(error)) from None
    stale = []
    for view in made:
        if view.built not in (lef, root / "build" / "lef" / "ti_site.lef", liberty) or not view.built.is_file():
            continue
        for source in view.sources:
            if not source.is_file():
                stale.append(f"{files.shown(view.built, root)} was made from {files.shown(source, root)}, "
                             f"which is missing")
            elif source.stat().st_mtime_ns > view.built.stat().st_mtime_ns:
                stale.append(f"{files.shown(view.built, root)} is older than {files.shown(source, root)}")
    if stale:
        raise PlatformError("the block would be built on stale views (run make char): " + "; ".join(stale))

    ports = {cell: block_cells.pins(found, cell) for cell in found}
    named = {
        "buffer": f"{parts['buffer'][0]} {ports[parts['buffer'][0]]['in']} {ports[parts['buffer'][0]]['out']}",
        "tiehi": f"{parts['tiehi'][0]} {ports[parts['tiehi'][0]]['out']}",
        "tielo": f"{parts['tielo'][0]} {ports[parts['tielo'][0]]['out']}",
        "tap": parts["tap"], "fill": parts["fill"],
    }
    written = {
        "config.mk": config_mk(root, out, template, cells, named, liberty, home),
        "make_tracks.tcl": make_tracks(template),
        "pdn.tcl": pdn(template),
        "tapcell.tcl": tapcell(template, tap_width),
        "fastroute.tcl": fastroute(),
        # ORFS sources setRC.tcl from the platform folder by that name
        "setRC.tcl": f"source {{{home / 'platforms' / ORFS_PLATFORM / 'setRC.tcl'}}}\n",
    }
    out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (out / name).write_text(text)
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tilesieve.block.platform",
                                     description="Write the ORFS platform of the ti row into build/platform/ti.")
    parser.add_argument("--out", help="platform folder (default build/platform/ti)")
    args = parser.parse_args(argv)
    try:
        out = write(ROOT, Path(args.out).resolve() if args.out else None)
    except (PlatformError, kit.KitError, row_template.TemplateError, config.ConfigError,
            block_cells.BlockError) as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"wrote the platform to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
