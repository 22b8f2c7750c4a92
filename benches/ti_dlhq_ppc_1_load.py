"""ti_dlhq_ppc_1 at its Liberty's setup, hold and minimum pulse width, with the least and the greatest load on Q.

signoff runs this once a corner, with the extracted netlist. The latch is clocked as on a chip: it
opens, closes on the old value and opens again before each capture. Every case prints setup_stored,
hold_kept or pulse_stored, the share of the swing by which Q stands at the value it should hold: the
least of the old value before the capture and the new one after it, or for a hold, the old value from
before D moves to the end.
"""

import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tilesieve import kit
from tilesieve.char import libread
from tilesieve.char.combinational import QUIET_NS, RAMP_PER_SLEW, SETTLE_NS, SETTLE_NS_PER_FF, START_NS
from tilesieve.char.sequential import RELAXED_NS, STEP_PS, TINY_S
from tilesieve.char.spice import STOP_OFFSET_NS, SpiceError, echo, read_figures, seconds

CELL = "ti_dlhq_ppc_1"
CONFIG = Path("signoff/ti.toml")
# the flat top of a pulse narrower than its ramp, so that its breakpoints still increase
TINY_NS = TINY_S * 1e9


class BenchError(RuntimeError):
    pass


CHECKS = {"setup": "setup_falling", "hold": "hold_falling"}
FIGURES = {"setup": "setup_stored", "hold": "hold_kept", "pulse": "pulse_stored"}


@dataclass(frozen=True)
class Case:
    check: str  # "setup", "hold" or "pulse"
    new: int  # the value that D moves to
    gate_slew_ns: float
    data_slew_ns: float
    load_ff: float
    limit_ns: float  # the Liberty's setup, hold or pulse width

    @property
    def expected(self) -> int:
        """The value that Q must show at the end: the new one, or the old one after a hold."""
        return 1 - self.new if self.check == "hold" else self.new

    def describe(self) -> str:
        slews = f"GATE {self.gate_slew_ns:g} ns, D {self.data_slew_ns:g} ns, {self.load_ff:g} fF on Q"
        edge = "rise" if self.new else "fall"
        if self.check == "setup":
            return f"setup, D {edge} {self.limit_ns * 1e3:.1f} ps before GATE falls, {slews}"
        if self.check == "hold":
            return f"hold, D {edge} {self.limit_ns * 1e3:.1f} ps after GATE falls, {slews}"
        return f"pulse, GATE high {self.limit_ns * 1e3:.1f} ps storing {self.new}, {slews}"


# the Liberty

def liberty_of(corner: str, config: Path = CONFIG) -> Path:
    """The Liberty file that the sign-off configuration gives a corner."""
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise BenchError(f"{config} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{config} is not valid TOML: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise BenchError(f"{config}: corner is not a list of [[corner]] tables")
    found = [entry for entry in entries if entry.get("name") == corner]
    if len(found) != 1 or not isinstance(found[0].get("lib"), list) or len(found[0]["lib"]) != 1:
        raise BenchError(f"{config} gives corner {corner!r} no single Liberty file")
    return Path(found[0]["lib"][0])


def _timing(pin: libread.Group, related: str, kind: str) -> libread.Group:
    found = [group for group in pin.find("timing")
             if group.attrs.get("related_pin", "").strip('"') == related
             and group.attrs.get("timing_type") == kind]
    if len(found) != 1:
        raise BenchError(f"{pin.where()}: pin {pin.args[0]} has {len(found)} {kind} groups related to {related}, "
                         f"not one")
    return found[0]


def cases(path: Path) -> list[Case]:
    """Every setup, hold and pulse width case of the cell's Liberty, at the least and the greatest load on Q."""
    try:
        library = libread.read(path)
        _check_units(path, library)
        cell = libread.cells(library).get(CELL)
        if cell is None:
            raise BenchError(f"{path} has no cell {CELL}")
        output = cell.one("pin", "Q")
        loads = libread.table(_timing(output, "GATE", "rising_edge").one("cell_rise"), library).index_2
        if not loads:
            raise BenchError(f"{output.where()}: the delay table of Q has no load index")
        heavy = output.number("max_capacitance")
        light = min(loads)
        if not 0 < light < heavy:
            raise BenchError(f"{output.where()}: Q's least load {light:g} pF is not below its max_capacitance "
                             f"{heavy:g} pF")
        groups = {check: _timing(cell.one("pin", "D"), "GATE", kind) for check, kind in CHECKS.items()}
        pulse = _timing(cell.one("pin", "GATE"), "GATE", "min_pulse_width")
        found = []
        for load in (light * 1e3, heavy * 1e3):
            for check, group in groups.items():
                for new, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                    table = libread.table(group.one(name), library)
                    if not table.index_1 or not table.index_2:
                        raise BenchError(f"{group.where()}: the {name} of D's {check} is not a table of two "
                                         f"indices")
                    for row, gate_slew in zip(table.values, table.index_1):
                        for value, data_slew in zip(row, table.index_2):
                            found.append(Case(check, new, gate_slew, data_slew, load, value))
            table = libread.table(pulse.one("rise_constraint"), library)
            if not table.index_1 or table.index_2:
                raise BenchError(f"{pulse.where()}: GATE's min_pulse_width is not a table of one index")
            data_slew = setup_middle(library, groups["setup"])
            for gate_slew, value in zip(table.index_1, table.values[0]):
                for new in (1, 0):
                    found.append(Case("pulse", new, gate_slew, data_slew, load, value))
    except libread.LibertyError as error:
        raise BenchError(str(error)) from None
    bad = [case for case in found if not case.limit_ns > 0 and case.check == "pulse"]
    if bad:
        raise BenchError(f"{path}: {bad[0].describe()} has a pulse width of {bad[0].limit_ns:g} ns")
    return found


def _check_units(path: Path, library: libread.Group) -> None:
    """The bench reads times in ns and loads in pF."""
    unit = library.attrs.get("time_unit", "").strip('"').replace(" ", "").lower()
    if unit != "1ns":
        raise BenchError(f"{path}: time_unit is {library.attrs.get('time_unit')!r}, not \"1ns\"")
    loads = library.complex.get("capacitive_load_unit")
    if not loads or [item.strip().lower() for item in loads[0]] != ["1", "pf"]:
        raise BenchError(f"{path}: capacitive_load_unit must be (1, pf), not {loads}")


def setup_middle(library: libread.Group, setup: libread.Group) -> float:
    """The middle data slew of the setup table, with which D moves before a pulse."""
    slews = libread.table(setup.one("rise_constraint"), library).index_2
    return slews[len(slews) // 2]


# the decks

def _pwl(points: list) -> str:
    return "pwl(" + " ".join(f"{seconds(time)} {level}" for time, level in points) + ")"


def _ramp(slew_ns: float) -> float:
    return slew_ns * RAMP_PER_SLEW


def schedule(case: Case) -> dict:
    """The breakpoints of GATE and D (ns, share of the supply), and the times at which Q is read."""
    gate, data = _ramp(case.gate_slew_ns), _ramp(case.data_slew_ns)
    settle = SETTLE_NS + SETTLE_NS_PER_FF * case.load_ff

    # the first pulse stores the old value
    first_close = START_NS + gate + settle
    closed = first_close + gate + settle
    gate_points = [(0, 0), (START_NS, 0), (START_NS + gate, 1), (first_close, 1), (first_close + gate, 0)]

    if case.check in CHECKS:
        # the latch opens again, and D's 50% point lies the setup before, or the hold after, that of
        # GATE's closing edge
        offset = -case.limit_ns if case.check == "setup" else case.limit_ns
        reopen = closed
        closing = reopen + gate + settle + RELAXED_NS + max(-offset, 0) + data
        moved = closing + offset
        gate_points += [(reopen, 0), (reopen + gate, 1), (closing - gate / 2, 1), (closing + gate / 2, 0)]
        end = max(closing + gate / 2, moved + data / 2) + settle
        watch = min(closing - gate / 2, moved - data / 2) - QUIET_NS
    else:
        # D moves while the latch is closed, and a pulse of the given width between 50% points follows;
        # a pulse narrower than its ramp is cut off below the rail, with the ramp's slope kept
        moved = closed + data / 2
        reopen = moved + data / 2 + settle
        width = case.limit_ns
        if width < gate:
            rise, top = (gate + width) / 2, TINY_NS
        else:
            rise, top = gate, width - gate + TINY_NS
        peak = rise / gate
        gate_points += [(reopen, 0), (reopen + rise, peak), (reopen + rise + top, peak),
                        (reopen + 2 * rise + top, 0)]
        end = reopen + 2 * rise + top + settle
        watch = None
    old = 1 - case.new
    data_points = [(0, old), (moved - data / 2, old), (moved + data / 2, case.new)]
    return {"gate": gate_points, "data": data_points, "before": reopen, "end": end, "watch": watch}


def deck(case: Case, header: Path, netlist: Path, osdi: Path) -> str:
    times = schedule(case)
    lines = [f"* {CELL}: {case.describe()}",
             f".include {header}",
             f".include {netlist}",
             f"vgate GATE 0 {_pwl([(t, f'{{vdd*{level:g}}}') for t, level in times['gate']])}",
             f"vd D 0 {_pwl([(t, f'{{vdd*{level:g}}}') for t, level in times['data']])}",
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"cload Q 0 {case.load_ff:g}f",
             f"x1 D GATE Q VDD VSS {CELL}",
             ".control", f"pre_osdi {osdi}", "set num_threads=1",
             # the step of the characteriser's constraint searches
             f"tran {STEP_PS}p {seconds(times['end'] + QUIET_NS + STOP_OFFSET_NS)}",
             f"meas tran before find v(Q) at={seconds(times['before'])}",
             # a hold is read at Q's worst, from before D moves to the end
             (f"meas tran after {'min' if case.expected else 'max'} v(Q) from={seconds(times['watch'])} "
              f"to={seconds(times['end'])}" if case.check == "hold" else
              f"meas tran after find v(Q) at={seconds(times['end'])}"),
             echo("before", "before"), echo("after", "after"),
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def stored_share(case: Case, before: float, after: float, vdd: float) -> float:
    """The least share of the swing by which Q stands at the old value before the capture and the expected
    value after it."""
    if not vdd > 0:
        raise BenchError(f"the supply must be positive, not {vdd:g} V")

    def share(volts, value):
        return volts / vdd if value else 1 - volts / vdd

    return min(share(before, 1 - case.new), share(after, case.expected))


def run_deck(folder: Path, text: str, names: list[str]) -> dict:
    """Runs a deck in folder with one ngspice process and returns the figures that it echoes."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    # -n keeps any .spiceinit out, so the models are those of the header alone
    done = subprocess.run([ngspice, "-n", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{folder / 'run.log'}: ngspice exited with {done.returncode}")
    try:
        return read_figures(log, names, str(folder / "run.log"))
    except SpiceError as error:
        raise BenchError(str(error)) from None


def simulate(case: Case, folder: Path, header: Path, netlist: Path, osdi: Path, vdd: float) -> float:
    figures = run_deck(folder, deck(case, header, netlist, osdi), ["before", "after"])
    return stored_share(case, figures["before"], figures["after"], vdd)


class UsageError(BenchError):
    pass


@dataclass(frozen=True)
class Run:
    """What signoff gives a command bench at one corner."""
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path


def signoff_run() -> Run:
    try:
        return Run(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise UsageError(f"{error.args[0]} is not set; signoff runs this bench") from None
    except ValueError:
        raise UsageError("SIGNOFF_VDD is not a number") from None


def psp_model() -> Path:
    """The kit's compiled PSP model, which the decks load."""
    osdi = kit.pdk_root() / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    if not osdi.is_file():
        raise BenchError(f"the kit's PSP model {osdi} is missing")
    return osdi


def command(measure) -> int:
    """Runs measure(run, osdi) as signoff's command bench: exit 2 without signoff's variables, 1 on a fault."""
    try:
        run = signoff_run()
    except UsageError as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        return 2
    try:
        measure(run, psp_model())
    except (BenchError, kit.KitError) as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


def measure(run: Run, osdi: Path) -> None:
    found = cases(liberty_of(run.corner))
    # one ngspice process a core, each in a folder of its own; the figures are printed in case order
    with ThreadPoolExecutor(max_workers=max(1, min(len(os.sched_getaffinity(0)), len(found)))) as pool:
        shares = list(pool.map(lambda numbered: simulate(numbered[1], run.folder / f"case{numbered[0]}",
                                                          run.header, run.netlist, osdi, run.vdd),
                               enumerate(found, 1)))
    for number, (case, share) in enumerate(zip(found, shares), 1):
        print(f"case {number}: {case.describe()}")
        print(f"{FIGURES[case.check]} = {share:.4f}")


def main() -> int:
    return command(measure)


if __name__ == "__main__":
    sys.exit(main())
