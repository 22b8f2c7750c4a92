import argparse
import datetime
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tilesieve import kit
from tilesieve.char import libread, logic
from tilesieve.char.libread import LibertyError

ROOT = Path(__file__).resolve().parent.parent.parent

# the one operating point of every interpolated figure
SLEW = 0.1
LOAD = 0.004

PAIRS = (
    ("ti_inv_1", "sg13g2_inv_1"),
    ("ti_buf_1", "sg13g2_buf_1"),
    ("ti_dlhq_ppc_1", "sg13g2_dlhq_1"),
    # the kit has no D flip-flop without a reset, so sg13g2_dfrbp_1 is compared as one with RESET_B high
    ("ti_dfq_ppc_1", "sg13g2_dfrbp_1"),
)

# corner, ti Liberty, kit Liberty
CORNERS = (
    ("tt", "ti_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("ss", "ti_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
)

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
LOAD_UNIT = ["1", "pf"]

# report units from Liberty units: ns, pF and pJ (pF times V squared) are all a thousand times the report's
PICO = 1000.0
LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class CompareError(ValueError):
    pass


@dataclass
class Figure:
    label: str
    unit: str
    value: float
    text: str = ""

    def shown(self) -> str:
        return self.text or number(self.value)


def number(value: float) -> str:
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def ratio(ti: float, reference: float) -> str:
    if reference == 0 or (ti < 0) != (reference < 0):
        return "n/a"
    return f"{ti / reference:.2f}"


def kit_lib_dir() -> Path:
    return kit.pdk_root() / "libs.ref/sg13g2_stdcell/lib"


def kit_lef_path() -> Path:
    return kit.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


# library files

def read_library(path: Path) -> libread.Group:
    library = libread.read(path)
    for name, unit in UNITS.items():
        found = library.attrs.get(name)
        if found is None:
            raise CompareError(f"{path}: the library gives no {name} (expected {unit})")
        if found.replace(" ", "").lower() != unit.lower():
            raise CompareError(f"{path}: {name} is {found}, but the comparison reads {unit}")
    loads = library.complex.get("capacitive_load_unit")
    if not loads or [item.strip().lower() for item in loads[0]] != LOAD_UNIT:
        raise CompareError(f"{path}: capacitive_load_unit must be (1, pf), found {loads}")
    return library


def lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: the LEF file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: the LEF file cannot be read: {error}") from None

    sizes = {}
    for match in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        name, body = match.groups()
        found = LEF_SIZE.findall(body)
        if len(found) != 1:
            raise CompareError(f"{path}: MACRO {name} has {len(found)} SIZE statements, expected one")
        try:
            sizes[name] = (float(found[0][0]), float(found[0][1]))
        except ValueError:
            raise CompareError(f"{path}: MACRO {name} has a SIZE that is not two numbers: {found[0]}") from None
    if not sizes:
        raise CompareError(f"{path}: no MACRO with its END was found")
    return sizes


# figures of one cell

def cell_of(library: libread.Group, name: str) -> libread.Group:
    cells = libread.cells(library)
    if name not in cells:
        raise CompareError(f"{library.source}: the library has no cell {name}")
    return cells[name]


def pins(cell: libread.Group, direction: str) -> list[libread.Group]:
    return [pin for pin in cell.find("pin") if pin.attrs.get("direction") == direction]


def related(group: libread.Group) -> str:
    if "related_pin" not in group.attrs:
        raise LibertyError(f"{group.where()}: {group.title()} has no related_pin")
    return group.attrs["related_pin"]


def at(group: libread.Group, kind: str, library: libread.Group, x: float, y: float) -> float:
    return libread.table(group.one(kind), library).at(x, y)


def energy(power: libread.Group, library: libread.Group, slew: float, load: float) -> float:
    """Mean of rise_power and fall_power, in fJ."""
    rise = at(power, "rise_power", library, slew, load)
    fall = at(power, "fall_power", library, slew, load)
    return (rise + fall) / 2 * PICO


def one_of(found: list, what: str, cell: libread.Group):
    if len(found) != 1:
        raise CompareError(f"{cell.where()}: cell {cell.args[0]} has {len(found)} {what}, "
                           "and the comparison needs exactly one")
    return found[0]


def arc_figures(timing: libread.Group, library: libread.Group, name: str, slew: float, load: float) -> list[Figure]:
    return [
        Figure(f"{name} rise", "ps", at(timing, "cell_rise", library, slew, load) * PICO),
        Figure(f"{name} fall", "ps", at(timing, "cell_fall", library, slew, load) * PICO),
        Figure("output slew rise", "ps", at(timing, "rise_transition", library, slew, load) * PICO),
        Figure("output slew fall", "ps", at(timing, "fall_transition", library, slew, load) * PICO),
    ]


def combinational(cell: libread.Group, library: libread.Group, slew: float, load: float) -> list[Figure]:
    arcs = [(pin, timing) for pin in pins(cell, "output") for timing in pin.find("timing")
            if timing.attrs.get("timing_type", "combinational") == "combinational"]
    output, timing = one_of(arcs, "combinational timing arcs", cell)
    source = related(timing)
    powers = [power for power in output.find("internal_power") if power.attrs.get("related_pin") == source]
    power = one_of(powers, f"internal_power groups of pin {output.args[0]} related to {source}", cell)
    return arc_figures(timing, library, "delay", slew, load) + [
        Figure("input capacitance", "fF", cell.one("pin", source).number("capacitance") * PICO),
        Figure("internal energy", "fJ", energy(power, library, slew, load)),
    ]


def storage(cell: libread.Group) -> tuple[str, str, str, dict]:
    """The ff or latch group of a cell: its kind, clock pin, data pin and the levels of its other inputs that
    leave it a plain D flip-flop or latch (a clear or preset off)."""
    groups = cell.find("ff") + cell.find("latch")
    group = one_of(groups, "ff or latch groups", cell)
    clock_key, data_key = ("clocked_on", "next_state") if group.kind == "ff" else ("enable", "data_in")
    names = {}
    for key in (clock_key, data_key):
        text = group.attrs.get(key, "").strip()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
            raise CompareError(f"{group.where()}: {group.kind} {key} of cell {cell.args[0]} is {text!r}, not a "
                               "single pin, so the cell is not a plain D flip-flop or latch")
        names[key] = text
    clock, data = names[clock_key], names[data_key]
    others = [pin.args[0] for pin in pins(cell, "input") if pin.args[0] not in (clock, data)]
    controls = []
    for key in ("clear", "preset"):
        if key in group.attrs:
            try:
                controls.append(logic.parse_over(group.attrs[key], others))
            except logic.FunctionError as error:
                raise CompareError(f"{group.where()}: {key} of cell {cell.args[0]}: {error}") from None
    idle = [state for state in logic.states(others) if not any(control(state) for control in controls)]
    if len(idle) != 1 or (others and not controls):
        raise CompareError(f"{cell.where()}: cell {cell.args[0]} has inputs {', '.join(others)} besides the clock "
                           f"and data pins, and no single level of them that sets no clear or preset")
    return group.kind, clock, data, idle[0]


def constraints(cell: libread.Group, library: libread.Group, clock: str, data: str, check: str,
                slew: float) -> dict[str, float]:
    """The data pin's rise and fall constraints of one check against the clock, in ps."""
    pin = cell.one("pin", data)
    found = [timing for timing in pin.find("timing")
             if timing.attrs.get("timing_type", "").startswith(f"{check}_") and timing.attrs.get("related_pin") == clock]
    timing = one_of(found, f"{check} timing groups of pin {data} related to {clock}", cell)
    return {edge: at(timing, f"{edge}_constraint", library, slew, slew) * PICO for edge in ("rise", "fall")}


def leakage(cell: libread.Group, idle: dict) -> float:
    """cell_leakage_power, or with other inputs the mean of the leakage_power groups whose when holds them
    at their idle levels, in pW."""
    if not idle:
        return cell.number("cell_leakage_power")
    values = []
    for group in cell.find("leakage_power"):
        try:
            when = logic.parse(group.attrs.get("when", "1"))
        except logic.FunctionError as error:
            raise CompareError(f"{group.where()}: cell {cell.args[0]}: leakage_power when: {error}") from None
        rest = [name for name in when.variables if name not in idle]
        holds = set()
        for state in logic.states(rest + list(idle)):
            if when(state):
                holds.add(all(state[name] == level for name, level in idle.items()))
        if holds != {True} and holds != {False}:
            raise CompareError(f"{group.where()}: cell {cell.args[0]}: leakage_power when "
                               f"{group.attrs.get('when', '')!r} does not fix {', '.join(idle)}")
        if holds == {True}:
            values.append(group.number("value"))
    if not values:
        raise CompareError(f"{cell.where()}: cell {cell.args[0]} has no leakage_power group with "
                           + ", ".join(f"{name}={level}" for name, level in idle.items()))
    return sum(values) / len(values)


def clock_energy(pin: libread.Group, library: libread.Group, slew: float, load: float) -> float:
    """Energy of one clock cycle (rise_power plus fall_power) in fJ, from the clock pin's own internal_power.

    The group without a when condition is used, or the mean of the conditional groups if the library has none.
    """
    powers = pin.find("internal_power")
    if not powers:
        raise LibertyError(f"{pin.where()}: clock pin {pin.args[0]} has no internal_power")
    plain = [power for power in powers if "when" not in power.attrs]
    if len(plain) > 1:
        raise LibertyError(f"{pin.where()}: clock pin {pin.args[0]} has {len(plain)} internal_power groups "
                           "without a when condition")
    chosen = plain or powers
    return sum(2 * energy(power, library, slew, load) for power in chosen) / len(chosen)


def sequential(cell: libread.Group, library: libread.Group, clock: libread.Group,
               slew: float, load: float) -> list[Figure]:
    name = clock.args[0]
    _, clocked, data, idle = storage(cell)
    if clocked != name:
        raise CompareError(f"{cell.where()}: cell {cell.args[0]} is clocked on {clocked}, but its clock pin is {name}")
    launches = [(pin, timing) for pin in pins(cell, "output") for timing in pin.find("timing")
                if timing.attrs.get("timing_type") == "rising_edge" and timing.attrs.get("related_pin") == name]
    if len(launches) > 1:
        launches = [launch for launch in launches if launch[0].args[0] == "Q"] or launches
    output, timing = one_of(launches, f"rising_edge arcs from {name} on pin Q or a single output", cell)
    setup = constraints(cell, library, name, data, "setup", slew)
    hold = constraints(cell, library, name, data, "hold", slew)
    return arc_figures(timing, library, "clock-to-Q", slew, load) + [
        Figure("setup rise", "ps", setup["rise"]),
        Figure("setup fall", "ps", setup["fall"]),
        Figure("hold rise", "ps", hold["rise"]),
        Figure("hold fall", "ps", hold["fall"]),
        Figure(f"input capacitance ({data})", "fF", cell.one("pin", data).number("capacitance") * PICO),
        Figure("clock capacitance", "fF", clock.number("capacitance") * PICO),
        Figure("clock energy", "fJ", clock_energy(clock, library, slew, load)),
        Figure("leakage", "pW", leakage(cell, idle)),
    ]


def figures(library: libread.Group, name: str, sizes: dict, slew: float = SLEW, load: float = LOAD,
            lef: str = "the LEF") -> list[Figure]:
    cell = cell_of(library, name)
    if name not in sizes:
        raise CompareError(f"{lef}: the LEF has no MACRO {name}")
    width, height = sizes[name]
    clocks = [pin for pin in pins(cell, "input") if pin.attrs.get("clock") == "true"]
    if len(clocks) > 1:
        raise CompareError(f"{cell.where()}: cell {name} has {len(clocks)} clock pins")
    if clocks:
        timing = sequential(cell, library, clocks[0], slew, load)
    else:
        timing = combinational(cell, library, slew, load)
        timing.append(Figure("leakage", "pW", cell.number("cell_leakage_power")))
    return [
        Figure("area", "µm²", cell.number("area")),
        Figure("LEF size", "µm", width * height, f"{width:g} × {height:g}"),
        *timing,
    ]


# the report

def corner_table(pairs, ti_library, kit_library, ti_lef, kit_lef, slew, load) -> list[str]:
    ti_sizes = lef_sizes(ti_lef)
    kit_sizes = lef_sizes(kit_lef)
    lines = ["| ti cell | kit cell | figure | unit | ti | kit | ti/kit |",
             "|---|---|---|---|---:|---:|---:|"]
    for ti_name, kit_name in pairs:
        ours = figures(ti_library, ti_name, ti_sizes, slew, load, ti_lef)
        theirs = figures(kit_library, kit_name, kit_sizes, slew, load, kit_lef)
        if [(figure.label, figure.unit) for figure in ours] != [(figure.label, figure.unit) for figure in theirs]:
            raise CompareError(f"{ti_name} and {kit_name} do not have the same figures: "
                               f"{[figure.label for figure in ours]} against {[figure.label for figure in theirs]}")
        for row, (mine, reference) in enumerate(zip(ours, theirs)):
            names = f"{ti_name} | {kit_name}" if row == 0 else " | "
            lines.append(f"| {names} | {mine.label} | {mine.unit} | {mine.shown()} | {reference.shown()} | "
                         f"{ratio(mine.value, reference.value)} |")
    return lines


def report(pairs, ti_libs: dict, kit_libs: dict, ti_lef: Path, kit_lef: Path, run_label: str,
           slew: float = SLEW, load: float = LOAD) -> str:
    if list(ti_libs) != list(kit_libs):
        raise CompareError(f"the ti and kit corners differ: {list(ti_libs)} against {list(kit_libs)}")
    if not run_label.strip():
        raise CompareError("the report needs the label of the run that makes it")
    tables, held = [], []
    for corner in ti_libs:
        ti_library = read_library(Path(ti_libs[corner]))
        kit_library = read_library(Path(kit_libs[corner]))
        for ti_name, kit_name in pairs:
            kit_cell = cell_of(kit_library, kit_name)
            if kit_cell.find("ff") or kit_cell.find("latch"):
                idle = storage(kit_cell)[3]
                if idle and (ti_name, kit_name, idle) not in held:
                    held.append((ti_name, kit_name, idle))
        rows = corner_table(pairs, ti_library, kit_library, ti_lef, kit_lef, slew, load)
        tables += ["", f"## {corner} ({Path(ti_libs[corner]).name} against {Path(kit_libs[corner]).name})", "", *rows]
        if any(row.endswith("| n/a |") for row in rows):
            tables += ["", "A ratio is given as n/a where the kit's value is zero or the two values differ in sign."]

    text = ("Each ti cell is compared with its counterpart in the kit's sg13g2_stdcell library, every figure "
            "read from each library's own Liberty and LEF files, and the ratio is ti over kit. "
            "Delays, output slews and energies are interpolated from the tables at an input slew of "
            f"{slew:g} ns and a load of {load:g} pF ({load * PICO:g} fF). "
            "The internal energy is the mean of rise_power and fall_power. ")
    if any("| setup rise |" in row for row in tables):
        text += ("Clock-to-Q is the rising_edge arc from the clock pin to Q, which for a latch is the arc from its "
                 "enable. Setup and hold are those of the data pin of the ff or latch group against the clock, "
                 "taken at that slew on both pins, and rise and fall name the data edge. "
                 "The clock energy is the clock pin's rise_power plus fall_power, from its internal_power "
                 "group without a when condition, or the mean of its conditional groups where it has none. "
                 "The leakage is cell_leakage_power. ")
    for ti_name, kit_name, idle in held:
        levels = " and ".join(f"{name} {'high' if level else 'low'}" for name, level in idle.items())
        text += (f"{kit_name} has inputs besides its clock and data, so {ti_name} is compared with it as a plain "
                 f"D flip-flop or latch with {levels}, where no clear or preset acts: the arcs from those inputs "
                 "and their recovery, removal and pulse-width checks are left out, and its leakage is the mean "
                 f"of the leakage_power groups with {levels}. ")
    text += "The LEF size is compared by its area."
    lines = ["# Comparison with the kit's cells", "", text, *tables]
    lines += ["", f"Made by {run_label}.", ""]
    return "\n".join(lines)


def write_report(pairs, ti_libs: dict, kit_libs: dict, ti_lef: Path, kit_lef: Path, out_path: Path,
                 run_label: str, slew: float = SLEW, load: float = LOAD) -> Path:
    text = report(pairs, ti_libs, kit_libs, ti_lef, kit_lef, run_label, slew, load)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def default_label() -> str:
    def git(*args) -> subprocess.CompletedProcess:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)

    try:
        head = git("rev-parse", "--short", "HEAD")
        changes = git("status", "--porcelain", "--untracked-files=no")
    except OSError as error:
        raise CompareError(f"the run label needs the commit, but git cannot be run: {error}") from None
    if head.returncode != 0 or not head.stdout.strip():
        raise CompareError(f"the run label needs the commit, but git rev-parse failed: {head.stderr.strip()}")
    commit = head.stdout.strip()
    if changes.returncode == 0 and changes.stdout.strip():
        commit += " with uncommitted changes"
    return f"python -m tilesieve.char.compare on commit {commit}, {datetime.date.today().isoformat()}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tilesieve.char.compare",
                                     description="Compare the ti cells with the kit's in reports/kit_compare.md.")
    parser.add_argument("--ti-lib", default=str(ROOT / "build" / "lib"), help="folder of the ti Liberty files")
    parser.add_argument("--kit-lib", default=None, help="folder of the kit's Liberty files (default from PDK_ROOT)")
    parser.add_argument("--ti-lef", default=str(ROOT / "lef" / "ti.lef"), help="the ti cell LEF")
    parser.add_argument("--kit-lef", default=None, help="the kit's cell LEF (default from PDK_ROOT)")
    parser.add_argument("--out", default=str(ROOT / "reports" / "kit_compare.md"), help="the report")
    parser.add_argument("--label", default=None, help="the run named on the report's last line "
                                                      "(default from the commit and the date)")
    args = parser.parse_args(argv)

    try:
        kit_dir = Path(args.kit_lib) if args.kit_lib else kit_lib_dir()
        kit_lef = Path(args.kit_lef) if args.kit_lef else kit_lef_path()
        ti_libs = {corner: Path(args.ti_lib) / ours for corner, ours, _ in CORNERS}
        kit_libs = {corner: kit_dir / theirs for corner, _, theirs in CORNERS}
        label = args.label or default_label()
        path = write_report(PAIRS, ti_libs, kit_libs, Path(args.ti_lef), kit_lef, Path(args.out), label)
    except (CompareError, LibertyError, kit.KitError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
