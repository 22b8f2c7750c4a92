import argparse
import datetime
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tilesieve import datasheet, files, kit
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

# corner, ti Liberty, the project's Liberty of the kit cells, and the kit's own Liberty
CORNERS = (
    ("tt", "ti_typ_1p20V_25C.lib", "kit_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("ss", "ti_slow_1p08V_125C.lib", "kit_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
)
# a kit Liberty figure that differs from the project's characterisation of the same cell by more than this
# share is marked
MARK_SHARE = 0.10
MARK = "†"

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


def storage(cell: libread.Group, held: dict | None = None) -> tuple[str, str, str, dict]:
    """The ff or latch group of a cell: its kind, clock pin, data pin and the levels of its other inputs that
    leave it a plain D flip-flop or latch.

    Without held, those levels are the one set of levels at which no clear or preset acts. With held, the
    levels at which the cell was characterised, every other input must be held, and a clear or preset that
    the Liberty gives must be off there.
    """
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
    if held is not None:
        if sorted(held) != sorted(others):
            raise CompareError(f"{cell.where()}: cell {cell.args[0]} has inputs {', '.join(others) or 'none'} "
                               f"besides the clock and data pins, but its datasheet holds "
                               f"{', '.join(held) or 'none'}")
        if any(control(held) for control in controls):
            levels = ", ".join(f"{name}={level}" for name, level in held.items())
            raise CompareError(f"{cell.where()}: cell {cell.args[0]} clears or presets at {levels}, where its "
                               f"datasheet holds it")
        return group.kind, clock, data, dict(held)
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


# energy of a latch or flip-flop, from the internal_power groups that hold in each state of a cycle

@dataclass
class Storage:
    cell: libread.Group
    library: libread.Group
    clock: str
    data: str
    idle: dict

    def levels(self, clock: int, data: int, stored: int, without: str) -> dict:
        """The level of every pin and of IQ and IQN in one state, without the pin whose edge is taken."""
        values = {self.clock: clock, self.data: data, **self.idle, "IQ": stored, "IQN": 1 - stored}
        for pin in pins(self.cell, "output"):
            text = pin.attrs.get("function")
            if text is None:
                raise CompareError(f"{pin.where()}: output {pin.args[0]} of cell {self.cell.args[0]} has no function")
            try:
                values[pin.args[0]] = int(logic.parse_over(text, ["IQ", "IQN"])(values))
            except logic.FunctionError as error:
                raise CompareError(f"{pin.where()}: output {pin.args[0]} of cell {self.cell.args[0]}: {error}, "
                                   "so it does not follow the stored value") from None
        values.pop(without)
        return values

    def pick(self, groups: list, values: dict, what: str) -> libread.Group:
        """The one conditional group whose when holds at values, else the one group without a when."""
        holding, plain = [], []
        for group in groups:
            if "when" not in group.attrs:
                plain.append(group)
                continue
            try:
                when = logic.parse(group.attrs["when"])
            except logic.FunctionError as error:
                raise CompareError(f"{group.where()}: {what}: when: {error}") from None
            loose = [name for name in when.variables if name not in values]
            if loose:
                raise CompareError(f"{group.where()}: {what}: when {group.attrs['when']!r} names "
                                   f"{', '.join(loose)}, which the state of the cycle does not fix")
            if when(values):
                holding.append(group)
        state = ", ".join(f"{name}={level}" for name, level in values.items())
        if len(holding) > 1:
            raise CompareError(f"{self.cell.where()}: {what}: {len(holding)} internal_power groups hold at {state}")
        if holding:
            return holding[0]
        if len(plain) != 1:
            raise CompareError(f"{self.cell.where()}: {what}: no internal_power group holds at {state}, and "
                               f"{len(plain)} have no when")
        return plain[0]

    def power(self, pin: str, kind: str, values: dict, slew: float, load: float, related: str | None = None) -> float:
        """rise_power or fall_power of a pin's group that holds at values, in fJ."""
        found = self.cell.one("pin", pin).find("internal_power")
        if related is not None:
            found = [group for group in found if group.attrs.get("related_pin") == related]
        what = f"{kind} of pin {pin}" + (f" related to {related}" if related else "")
        if not found:
            raise CompareError(f"{self.cell.where()}: cell {self.cell.args[0]} has no internal_power for {what}")
        return at(self.pick(found, values, what), kind, self.library, slew, load) * PICO

    def clock_energy(self, slew: float) -> float:
        """A rising and a falling clock edge with the data steady, the mean of data and stored value 1 and 0."""
        total = 0.0
        for level in (1, 0):
            values = self.levels(0, level, level, without=self.clock)
            total += self.power(self.clock, "rise_power", values, slew, 0.0)
            total += self.power(self.clock, "fall_power", values, slew, 0.0)
        return total / 2

    def storing(self, new: int, slew: float, load: float) -> dict[str, float]:
        """Each output's group related to the clock, for its own edge on a rising clock edge that stores new."""
        before = self.levels(0, new, 1 - new, without=self.clock)
        after = self.levels(0, new, new, without=self.clock)
        found = {}
        for pin in pins(self.cell, "output"):
            name = pin.args[0]
            kind = "rise_power" if after[name] > before[name] else "fall_power"
            found[name] = self.power(name, kind, before, slew, load, related=self.clock)
        return found

    def cycle_energy(self, slew: float, load: float) -> float:
        """One clock cycle in which the data and the outputs toggle, the mean of storing 1 and storing 0.

        The data edge comes while the clock is low, the rising clock edge stores it and switches every
        output, and the falling clock edge follows.
        """
        total = 0.0
        for new in (1, 0):
            old = 1 - new
            edge = "rise_power" if new else "fall_power"
            total += self.power(self.data, edge, self.levels(0, old, old, without=self.data), slew, 0.0)
            total += self.power(self.clock, "rise_power", self.levels(0, new, old, without=self.clock), slew, 0.0)
            total += sum(self.storing(new, slew, load).values())
            total += self.power(self.clock, "fall_power", self.levels(0, new, new, without=self.clock), slew, 0.0)
        return total / 2

    def output_shares(self, slew: float, load: float) -> dict[str, float]:
        """Each output's group on a storing clock edge, the mean of storing 1 and storing 0, in fJ."""
        edges = [self.storing(new, slew, load) for new in (1, 0)]
        return {name: (edges[0][name] + edges[1][name]) / 2 for name in edges[0]}


def sequential(cell: libread.Group, library: libread.Group, clock: libread.Group,
               slew: float, load: float, held: dict | None = None) -> list[Figure]:
    name = clock.args[0]
    _, clocked, data, idle = storage(cell, held)
    if clocked != name:
        raise CompareError(f"{cell.where()}: cell {cell.args[0]} is clocked on {clocked}, but its clock pin is {name}")
    launches = [(pin, timing) for pin in pins(cell, "output") for timing in pin.find("timing")
                if timing.attrs.get("timing_type") == "rising_edge" and timing.attrs.get("related_pin") == name]
    if len(launches) > 1:
        launches = [launch for launch in launches if launch[0].args[0] == "Q"] or launches
    output, timing = one_of(launches, f"rising_edge arcs from {name} on pin Q or a single output", cell)
    setup = constraints(cell, library, name, data, "setup", slew)
    hold = constraints(cell, library, name, data, "hold", slew)
    stored = Storage(cell, library, name, data, idle)
    energy_ = stored.clock_energy(slew)
    # the clock's driver draws the pin's charge on the rising edge
    charge = clock.number("rise_capacitance" if "rise_capacitance" in clock.attrs else "capacitance")
    vdd = library.number("nom_voltage")
    return arc_figures(timing, library, "clock-to-Q", slew, load) + [
        Figure("setup rise", "ps", setup["rise"]),
        Figure("setup fall", "ps", setup["fall"]),
        Figure("hold rise", "ps", hold["rise"]),
        Figure("hold fall", "ps", hold["fall"]),
        Figure(f"input capacitance ({data})", "fF", cell.one("pin", data).number("capacitance") * PICO),
        Figure("clock capacitance", "fF", clock.number("capacitance") * PICO),
        Figure("clock energy", "fJ", energy_),
        Figure("clock cost per cycle", "fJ", energy_ + charge * PICO * vdd * vdd),
        Figure("internal energy per cycle", "fJ", stored.cycle_energy(slew, load)),
        Figure("leakage", "pW", leakage(cell, idle)),
    ]


def figures(library: libread.Group, name: str, sizes: dict, slew: float = SLEW, load: float = LOAD,
            lef: str = "the LEF", held: dict | None = None) -> list[Figure]:
    cell = cell_of(library, name)
    if name not in sizes:
        raise CompareError(f"{lef}: the LEF has no MACRO {name}")
    width, height = sizes[name]
    clocks = [pin for pin in pins(cell, "input") if pin.attrs.get("clock") == "true"]
    if len(clocks) > 1:
        raise CompareError(f"{cell.where()}: cell {name} has {len(clocks)} clock pins")
    if clocks:
        timing = sequential(cell, library, clocks[0], slew, load, held)
    else:
        if held:
            raise CompareError(f"{cell.where()}: cell {name} has no clock pin, and held pins are read only on "
                               "latches and flip-flops")
        timing = combinational(cell, library, slew, load)
        timing.append(Figure("leakage", "pW", cell.number("cell_leakage_power")))
    return [
        Figure("area", "µm²", cell.number("area")),
        Figure("LEF size", "µm", width * height, f"{width:g} × {height:g}"),
        *timing,
    ]


# the report

def differs(theirs: float, ours: float) -> bool:
    """Whether the kit's Liberty figure lies more than MARK_SHARE from the project's figure of the same cell."""
    return abs(theirs - ours) > MARK_SHARE * abs(ours)


def kit_held(kit_dir: Path, names) -> dict:
    """The pins that each kit cell's datasheet holds at a level, which its characterisation kept there."""
    held = {}
    for name in names:
        try:
            sheet = datasheet.read(datasheet.path_of(kit_dir, name), name)
        except datasheet.DatasheetError as error:
            raise CompareError(str(error)) from None
        if sheet.library != datasheet.KIT_LIBRARY:
            raise CompareError(f"{name}: the datasheet in {kit_dir} does not describe a cell of the kit's "
                               f"{datasheet.KIT_LIBRARY}")
        held[name] = dict(sheet.held)
    return held


def corner_table(pairs, ti_library, kit_library, reference_library, ti_lef, kit_lef, held, slew, load) -> list[str]:
    ti_sizes = lef_sizes(ti_lef)
    kit_sizes = lef_sizes(kit_lef)
    lines = ["| ti cell | kit cell | figure | unit | ti | kit | ti/kit | kit Liberty | kit Liberty/kit |",
             "|---|---|---|---|---:|---:|---:|---:|---:|"]
    for ti_name, kit_name in pairs:
        ours = figures(ti_library, ti_name, ti_sizes, slew, load, ti_lef)
        theirs = figures(kit_library, kit_name, kit_sizes, slew, load, kit_lef, held.get(kit_name))
        printed = figures(reference_library, kit_name, kit_sizes, slew, load, kit_lef, held.get(kit_name))
        labels = [(figure.label, figure.unit) for figure in ours]
        for other, source in ((theirs, "the project's characterisation"), (printed, "the kit's Liberty")):
            if [(figure.label, figure.unit) for figure in other] != labels:
                raise CompareError(f"{ti_name} and {kit_name} in {source} do not have the same figures: "
                                   f"{[label for label, _ in labels]} against {[figure.label for figure in other]}")
        for row, (mine, reference, listed) in enumerate(zip(ours, theirs, printed)):
            names = f"{ti_name} | {kit_name}" if row == 0 else " | "
            mark = f" {MARK}" if differs(listed.value, reference.value) else ""
            lines.append(f"| {names} | {mine.label} | {mine.unit} | {mine.shown()} | {reference.shown()} | "
                         f"{ratio(mine.value, reference.value)} | {listed.shown()} | "
                         f"{ratio(listed.value, reference.value)}{mark} |")
    return lines


def shares(name: str, kit_library, reference_library, held: dict | None, slew: float, load: float) -> str:
    """How each Liberty shares a storing clock edge among the outputs of a kit cell that has several."""
    found = []
    for library in (kit_library, reference_library):
        cell = cell_of(library, name)
        _, clock, data, idle = storage(cell, held)
        found.append(Storage(cell, library, clock, data, idle).output_shares(slew, load))
    ours, theirs = found
    outputs = list(ours)
    listed = " and ".join(outputs)
    return (f"On a storing edge of {name}, the mean of storing 1 and storing 0, the groups of {listed} related to "
            f"the clock hold {' and '.join(number(ours[pin]) for pin in outputs)} fJ in the project's "
            f"characterisation, {number(sum(ours.values()))} fJ in all, and "
            f"{' and '.join(number(theirs[pin]) for pin in outputs)} fJ in the kit's own Liberty. The internal "
            "energy per cycle adds the groups of every output in both.")


def report(pairs, ti_libs: dict, kit_libs: dict, reference_libs: dict, ti_lef: Path, kit_lef: Path, held: dict,
           run_label: str, slew: float = SLEW, load: float = LOAD) -> str:
    if not list(ti_libs) == list(kit_libs) == list(reference_libs):
        raise CompareError(f"the corners differ: ti {list(ti_libs)}, kit {list(kit_libs)} and the kit's own "
                           f"Liberty {list(reference_libs)}")
    if not run_label.strip():
        raise CompareError("the report needs the label of the run that makes it")
    tables, notes = [], []
    for corner in ti_libs:
        ti_library = read_library(Path(ti_libs[corner]))
        kit_library = read_library(Path(kit_libs[corner]))
        reference_library = read_library(Path(reference_libs[corner]))
        rows = corner_table(pairs, ti_library, kit_library, reference_library, ti_lef, kit_lef, held, slew, load)
        tables += ["", f"## {corner} ({Path(ti_libs[corner]).name} and {Path(kit_libs[corner]).name}, with "
                       f"{Path(reference_libs[corner]).name} for reference)", "", *rows]
        if any("| n/a" in row for row in rows):
            tables += ["", "A ratio is given as n/a where the divisor is zero or the two values differ in sign."]
        for ti_name, kit_name in pairs:
            kit_cell = cell_of(kit_library, kit_name)
            outputs = [pin.args[0] for pin in pins(kit_cell, "output")]
            note = (ti_name, kit_name, tuple(held.get(kit_name, {}).items()), tuple(outputs))
            if note not in notes:
                notes.append(note)
            if len(outputs) > 1 and (kit_cell.find("ff") or kit_cell.find("latch")):
                tables += ["", shares(kit_name, kit_library, reference_library, held.get(kit_name), slew, load)]

    text = ("Each ti cell is compared with its counterpart in the kit's sg13g2_stdcell library. Both are "
            "characterised by tilesieve.char on the netlists that signoff extract writes from their layouts, "
            "with the same benches, corners and models, so each ratio of ti over kit compares the two cells and "
            "not two characterisations. The kit cells have datasheets of the project's own in kit/, and their "
            "Liberty is written to build/kit/lib. The kit's own Liberty is given beside them for reference, "
            f"and its ratio to the project's figure of the same kit cell is marked {MARK} where the two differ "
            f"by more than {MARK_SHARE:.0%}. "
            "Delays, output slews and energies are interpolated from the tables at an input slew of "
            f"{slew:g} ns and a load of {load:g} pF ({load * PICO:g} fF). "
            "The internal energy of a combinational cell is the mean of rise_power and fall_power. ")
    if any("| setup rise |" in row for row in tables):
        text += ("Clock-to-Q is the rising_edge arc from the clock pin to Q, which for a latch is the arc from its "
                 "enable. Setup and hold are those of the data pin of the ff or latch group against the clock, "
                 "taken at that slew on both pins, and rise and fall name the data edge. "
                 "The clock energy is the clock pin's rise_power plus fall_power with the data steady, the mean "
                 "of the data and stored value at 1 and at 0, each from the internal_power group whose when holds "
                 "in that state, or the group without a when where none does. "
                 "The clock cost per cycle adds to it the energy that the clock's driver draws to charge the pin, "
                 "the supply voltage squared times the clock pin's rise_capacitance. "
                 "The internal energy per cycle is that of one clock cycle in which the data and the outputs "
                 "toggle, the mean of storing 1 and storing 0: the data pin's group while the clock is low, the "
                 "clock pin's rising edge, each output's group related to the clock for its own edge, and the "
                 "clock pin's falling edge, each picked by the state in which its edge comes. "
                 "The leakage is cell_leakage_power. ")
    for ti_name, kit_name, levels, outputs in notes:
        if levels:
            shown = " and ".join(f"{name} {'high' if level else 'low'}" for name, level in levels)
            text += (f"{kit_name} has inputs besides its clock and data, so its datasheet holds {shown} and "
                     f"{ti_name} is compared with it as a plain D flip-flop or latch, where no clear or preset "
                     "acts. The arcs from those inputs and their recovery, removal and pulse-width checks are "
                     f"left out, its leakage is the mean of the leakage_power groups with {shown}, and the kit's "
                     "own Liberty is read at the same levels. ")
        if len(outputs) > 1:
            text += (f"{kit_name} has the outputs {', '.join(outputs)}. The project's characterisation loads each "
                     "with the same capacitance at every table point and shares the energy of a clock edge that "
                     "switches them equally between their internal_power groups, and a line under each table "
                     "gives how each Liberty shares that edge. ")
    text += "The LEF size is compared by its area."
    lines = ["# Comparison with the kit's cells", "", text, *tables]
    lines += ["", f"Made by {run_label}.", ""]
    return "\n".join(lines)


def write_report(pairs, ti_libs: dict, kit_libs: dict, reference_libs: dict, ti_lef: Path, kit_lef: Path,
                 held: dict, out_path: Path, run_label: str, slew: float = SLEW, load: float = LOAD) -> Path:
    text = report(pairs, ti_libs, kit_libs, reference_libs, ti_lef, kit_lef, held, run_label, slew, load)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def default_label(made_by: str = "python -m tilesieve.char.compare") -> str:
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
    return f"{made_by} on commit {commit}, {datetime.date.today().isoformat()}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tilesieve.char.compare",
                                     description="Compare the ti cells with the kit's in reports/kit_compare.md.")
    parser.add_argument("--ti-lib", default=str(ROOT / "build" / "lib"), help="folder of the ti Liberty files")
    parser.add_argument("--kit-lib", default=str(ROOT / "build" / "kit" / "lib"),
                        help="folder of the Liberty files of the kit cells that `tilesieve char --kit` writes")
    parser.add_argument("--reference-lib", default=None,
                        help="folder of the kit's own Liberty files (default from PDK_ROOT)")
    parser.add_argument("--kit-cells", default=str(ROOT / "kit"), help="folder of the kit cells' datasheets")
    parser.add_argument("--ti-lef", default=str(ROOT / "lef" / "ti.lef"), help="the ti cell LEF")
    parser.add_argument("--kit-lef", default=None, help="the kit's cell LEF (default from PDK_ROOT)")
    parser.add_argument("--out", default=str(ROOT / "reports" / "kit_compare.md"), help="the report")
    parser.add_argument("--made-by", default="python -m tilesieve.char.compare",
                        help="the command named on the report's last line, with the commit and the date")
    parser.add_argument("--label", default=None, help="the whole run named on the report's last line")
    args = parser.parse_args(argv)

    try:
        reference_dir = Path(args.reference_lib) if args.reference_lib else kit_lib_dir()
        kit_lef = Path(args.kit_lef) if args.kit_lef else kit_lef_path()
        ti_libs = {corner: Path(args.ti_lib) / ours for corner, ours, _, _ in CORNERS}
        kit_libs = {corner: Path(args.kit_lib) / kits for corner, _, kits, _ in CORNERS}
        reference_libs = {corner: reference_dir / theirs for corner, _, _, theirs in CORNERS}
        held = kit_held(Path(args.kit_cells), [kit_name for _, kit_name in PAIRS])
        label = args.label or default_label(args.made_by)
        path = write_report(PAIRS, ti_libs, kit_libs, reference_libs, Path(args.ti_lef), kit_lef, held,
                            Path(args.out), label)
    except (CompareError, LibertyError, kit.KitError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(files.run_command("compare", main))
