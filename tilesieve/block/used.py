"""The cells of the routed block, against the library's row cells and the block's netlist."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from tilesieve import config, files
from tilesieve.block import cells as block_cells

ROOT = Path(__file__).resolve().parent.parent.parent
END = "end of instances"
INSTANCE = re.compile(r"instance (\S+) (\S+)")
FIGURE = re.compile(r"figure (die_um|core_um|wire_um) (\S+)(?: (\S+))?")
MASTER = re.compile(r"master (\S+) (\S+) (\S+)")
CELL_LINE = re.compile(r"  ([A-Za-z_]\w*) ([A-Za-z_]\w*) \((.*)\);")
CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule"}
CLOCK = "clk"

# run by openroad's Python: every instance with its master, the size of each master, the die, the core and
# the length of the signal wires
READER = """\
import sys
import odb

database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()
unit = block.getDbUnitsPerMicron()
sizes = {}
for instance in block.getInsts():
    master = instance.getMaster()
    print("instance", instance.getName(), master.getName())
    sizes[master.getName()] = (master.getWidth() / unit, master.getHeight() / unit)
for name, (width, height) in sizes.items():
    print("master", name, width, height)
length = sum(net.getWire().getLength() for net in block.getNets() if net.getWire())
die, core = block.getDieArea(), block.getCoreArea()
print("figure die_um", die.dx() / unit, die.dy() / unit)
print("figure core_um", core.dx() / unit, core.dy() / unit)
print("figure wire_um", length / unit)
print("%s")
""" % END


class UsedError(RuntimeError):
    pass


@dataclass
class Block:
    instances: dict  # name: master
    masters: Counter  # instances of each master
    sizes: dict  # master: (width, height) in µm
    figures: dict  # die_um, core_um: [x, y]; wire_um: [length]

    def area(self, cells) -> float:
        return sum(self.masters[cell] * self.sizes[cell][0] * self.sizes[cell][1] for cell in cells)


def read_odb(odb: Path) -> Block:
    """The instances, masters and figures of the database, read through openroad."""
    if not odb.is_file():
        raise UsedError(f"{odb} is missing; run make block")
    if shutil.which("openroad") is None:
        raise UsedError("openroad is not on PATH; it reads the block's database")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read_block.py"
        script.write_text(READER)
        result = subprocess.run(["openroad", "-python", "-no_init", "-no_splash", "-exit", str(script),
                                 str(odb.resolve())], capture_output=True, text=True)
    if result.returncode != 0:
        raise UsedError(f"openroad could not read {odb} (exit {result.returncode}): "
                        f"{(result.stderr or result.stdout).strip().splitlines()[-1:]}")
    return parse(result.stdout, str(odb))


def parse(text: str, where: str) -> Block:
    """The reader's output. Every instance, master and figure line must parse, and the end line must come last."""
    block, ended = Block({}, Counter(), {}, {}), False
    for line in text.splitlines():
        if ended and line.strip():
            raise UsedError(f"{where}: a line after the end of the instances: {line!r}")
        if line == END:
            ended = True
            continue
        kind = line.split(" ", 1)[0]
        pattern = {"instance": INSTANCE, "master": MASTER, "figure": FIGURE}.get(kind)
        if pattern is None:
            continue
        found = pattern.fullmatch(line)
        try:
            values = [float(value) for value in found.groups()[1:] if value is not None] if found else None
        except ValueError:
            values = None
        if kind == "instance" and found:
            if found.group(1) in block.instances:
                raise UsedError(f"{where}: instance {found.group(1)} is named twice")
            block.instances[found.group(1)] = found.group(2)
            block.masters[found.group(2)] += 1
        elif kind == "master" and values and len(values) == 2:
            block.sizes[found.group(1)] = tuple(values)
        elif kind == "figure" and values:
            block.figures[found.group(1)] = values
        else:
            raise UsedError(f"{where}: a line of the reader that does not parse: {line!r}")
    if not ended:
        raise UsedError(f"{where}: the reader stopped before the end of the instances")
    if not block.masters:
        raise UsedError(f"{where}: the block has no instance")
    missing = sorted(set(block.masters) - set(block.sizes))
    if missing or set(block.figures) != {"die_um", "core_um", "wire_um"}:
        raise UsedError(f"{where}: the reader gave no size of {', '.join(missing)}" if missing else
                        f"{where}: the reader gave the figures {', '.join(sorted(block.figures)) or 'none'}, "
                        f"not die_um, core_um and wire_um")
    return block


def netlist_instances(verilog: Path) -> dict:
    """Each instance of the generated structural Verilog: its cell and the net on each of its pins."""
    try:
        text = verilog.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise UsedError(f"cannot read the block's netlist {verilog}: {error}") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] in KEYWORDS or line.startswith("//"):
            continue
        match = CELL_LINE.fullmatch(line)
        pins = dict(CONNECTION.findall(match.group(3))) if match else {}
        if not match or ", ".join(f".{pin}({net})" for pin, net in pins.items()) != match.group(3):
            raise UsedError(f"{verilog}: a line that is no instance of the generated form: {line!r}")
        if match.group(2) in found:
            raise UsedError(f"{verilog}: instance {match.group(2)} is named twice")
        found[match.group(2)] = (match.group(1), pins)
    if not found:
        raise UsedError(f"{verilog} instantiates no cell")
    return found


def compare(used: dict, row_cells: list[str], netlist: dict, rebuilt_by_cts: set) -> list[str]:
    """Each fault: a row cell the block does not use, a master that is no row cell, a cell with fewer instances
    than the netlist gives it, and an instance of the netlist that is gone or changed. CTS may replace an
    inverter or buffer on the clock port by its own tree, so only those instances may be gone."""
    counts, wanted = Counter(used.values()), Counter(cell for cell, _ in netlist.values())
    faults = [f"{cell}: not used in the block" for cell in row_cells if counts[cell] == 0]
    faults += [f"{master}: in the block, but not a cell of the library" for master in sorted(counts)
               if master not in row_cells]
    faults += [f"{cell}: {counts[cell]} in the block, {count} in the netlist" for cell, count in sorted(wanted.items())
               if counts[cell] < count]
    for name, (cell, pins) in netlist.items():
        if cell in rebuilt_by_cts and CLOCK in pins.values():
            continue
        if name not in used:
            faults.append(f"{name} ({cell}): an instance of the netlist that the block lost")
        elif used[name] != cell:
            faults.append(f"{name}: {cell} in the netlist, {used[name]} in the block")
    return faults


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tilesieve.block.used",
                                     description="Compare the cells of the routed block with the row cells.")
    parser.add_argument("odb", nargs="?", default=str(ROOT / "build" / "block" / "6_final.odb"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "block" / "ti_block.v"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "ti.toml"))
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cells' datasheets")
    args = parser.parse_args(argv)
    try:
        row_cells = list(config.library(Path(args.config))["cells"])
        parts = block_cells.roles(block_cells.read_cells(row_cells, Path(args.cells), None))
        fills, rebuilt_by_cts = parts["fill"], set(parts["inverter"] + parts["buffer"])
        netlist = netlist_instances(Path(args.netlist))
        wanted = Counter(cell for cell, _ in netlist.values())
        block = read_odb(Path(args.odb))
    except (UsedError, config.ConfigError, block_cells.BlockError) as error:
        print(f"block cells: {error}", file=sys.stderr)
        return 2

    width = max(len(cell) for cell in row_cells)
    print(f"{'cell':<{width}}  netlist  block")
    for cell in row_cells:
        print(f"{cell:<{width}}  {wanted[cell]:>7}  {block.masters[cell]:>5}")
    die, core = block.figures["die_um"], block.figures["core_um"]
    placed = block.area(cell for cell in block.masters if cell not in fills)
    print(f"die {die[0]:.3f} x {die[1]:.3f} um, core {core[0]:.3f} x {core[1]:.3f} um, "
          f"cells but fillers {placed:.1f} um2 ({100 * placed / (core[0] * core[1]):.1f}% of the core), "
          f"signal wire {block.figures['wire_um'][0]:.0f} um")
    faults = compare(block.instances, row_cells, netlist, rebuilt_by_cts)
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"block cells: {'FAIL' if faults else 'PASS'}, {sum(block.masters.values())} instances of "
          f"{len(block.masters)} cells in {args.odb}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(files.run_command("block cells", main))
