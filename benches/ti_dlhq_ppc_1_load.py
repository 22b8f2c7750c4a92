"""ti_dlhq_ppc_1 at its Liberty's setup and minimum pulse width, with the least and the greatest load on Q.

signoff runs this once a corner, with the extracted netlist. The latch is clocked as on a chip: it
opens, closes on the old value and opens again before each capture. Every case prints setup_stored or
pulse_stored, the share of the swing by which Q stands at the value it should hold, the least of the
old value before the capture and the new one after it.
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
from tilesieve.char.spice import STOP_OFFSET_NS, SpiceError, echo, read_figures, seconds

CELL = "ti_dlhq_ppc_1"
CONFIG = Path("signoff/ti.toml")
RAMP_PER_SLEW = 1 / 0.6  # the Liberty's slews are 20% to 80%, the ramps 0 to 100%
SETTLE_NS = 0.6
SETTLE_NS_PER_FF = 0.15
RELAXED_NS = 2.0
START_NS = 0.2
QUIET_NS = 0.05
STEP_PS = 10
# the flat top of a pulse narrower than its ramp, so that its breakpoints still increase
TINY_NS = 1e-6


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    check: str  # "setup" or "pulse"
    new: int  # the value stored by the capture
    gate_slew_ns: float
    data_slew_ns: float
    load_ff: float
    limit_ns: float  # the Liberty's setup or pulse width

    def describe(self) -> str:
        value = "1" if self.new else "0"
        if self.check == "setup":
            return (f"setup, D {'rise' if self.new else 'fall'} {self.limit_ns * 1e3:.1f} ps before GATE falls, "
                    f"GATE {self.gate_slew_ns:g} ns, D {self.data_slew_ns:g} ns, {self.load_ff:g} fF on Q")
        return (f"pulse, GATE high {self.limit_ns * 1e3:.1f} ps storing {value}, GATE {self.gate_slew_ns:g} ns, "
                f"D {self.data_slew_ns:g} ns, {self.load_ff:g} fF on Q")


# the Liberty

def liberty_of(corner: str, config: Path = CONFIG) -> Path:
    """The Liberty file that the sign-off configuration gives a corner."""
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise BenchError(f"{config} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{config} is not valid TOML: {error}") from None
    found = [entry for entry in data.get("corner", []) if entry.get("name") == corner]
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
    """Every setup and pulse width case of the cell's Liberty, at the least and the greatest load on Q."""
    try:
        library = libread.read(path)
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
        setup = _timing(cell.one("pin", "D"), "GATE", "setup_falling")
        pulse = _timing(cell.one("pin", "GATE"), "GATE", "min_pulse_width")
        found = []
        for load in (light * 1e3, heavy * 1e3):
            for new, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                table = libread.table(setup.one(name), library)
                if not table.index_1 or not table.index_2:
                    raise BenchError(f"{setup.where()}: the {name} of D's setup is not a table of two indices")
                for row, gate_slew in zip(table.values, table.index_1):
                    for value, data_slew in zip(row, table.index_2):
                        found.append(Case("setup", new, gate_slew, data_slew, load, value))
            table = libread.table(pulse.one("rise_constraint"), library)
            if not table.index_1 or table.index_2:
                raise BenchError(f"{pulse.where()}: GATE's min_pulse_width is not a table of one index")
            data_slew = setup_middle(library, setup)
            for gate_slew, value in zip(table.index_1, table.values[0]):
                for new in (1, 0):
                    found.append(Case("pulse", new, gate_slew, data_slew, load, value))
    except libread.LibertyError as error:
        raise BenchError(str(error)) from None
    bad = [case for case in found if not case.limit_ns > 0 and case.check == "pulse"]
    if bad:
        raise BenchError(f"{path}: {bad[0].describe()} has a pulse width of {bad[0].limit_ns:g} ns")
    return found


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

    if case.check == "setup":
        # the latch opens again, and D's 50% point lies the setup before that of GATE's closing edge
        reopen = closed
        closing = reopen + gate + settle + RELAXED_NS + max(case.limit_ns, 0) + data
        moved = closing - case.limit_ns
        gate_points += [(reopen, 0), (reopen + gate, 1), (closing - gate / 2, 1), (closing + gate / 2, 0)]
        end = closing + gate / 2 + settle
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
    old = 1 - case.new
    data_points = [(0, old), (moved - data / 2, old), (moved + data / 2, case.new)]
    return {"gate": gate_points, "data": data_points, "before": reopen, "end": end}


def deck(case: Case, header: Path, netlist: Path, osdi: Path) -> str:
    times = schedule(case)
    longest = min(5.0, max(_ramp(case.gate_slew_ns), _ramp(case.data_slew_ns)) * 1e3 / 10)
    lines = [f"* {CELL}: {case.describe()}",
             f".include {header}",
             f".include {netlist}",
             f"vgate GATE 0 {_pwl([(t, f'{{vdd*{level:g}}}') for t, level in times['gate']])}",
             f"vd D 0 {_pwl([(t, f'{{vdd*{level:g}}}') for t, level in times['data']])}",
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"cload Q 0 {case.load_ff:g}f",
             f"x1 D GATE Q VDD VSS {CELL}",
             ".control", f"pre_osdi {osdi}", "set num_threads=1",
             f"tran {STEP_PS}p {seconds(times['end'] + QUIET_NS + STOP_OFFSET_NS)} 0 {longest:.4g}p",
             f"meas tran before find v(Q) at={seconds(times['before'])}",
             f"meas tran after find v(Q) at={seconds(times['end'])}",
             echo("before", "before"), echo("after", "after"),
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def stored_share(case: Case, before: float, after: float, vdd: float) -> float:
    """The least share of the swing by which Q stands at the old value before the capture and the new after."""
    if not vdd > 0:
        raise BenchError(f"the supply must be positive, not {vdd:g} V")

    def share(volts, value):
        return volts / vdd if value else 1 - volts / vdd

    return min(share(before, 1 - case.new), share(after, case.new))


def simulate(case: Case, folder: Path, header: Path, netlist: Path, osdi: Path, vdd: float) -> float:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(case, header, netlist, osdi))
    # -n keeps any .spiceinit out, so the models are those of the header alone
    done = subprocess.run([ngspice, "-n", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{folder / 'run.log'}: ngspice exited with {done.returncode}")
    try:
        figures = read_figures(log, ["before", "after"], str(folder / "run.log"))
    except SpiceError as error:
        raise BenchError(str(error)) from None
    return stored_share(case, figures["before"], figures["after"], vdd)


def main() -> int:
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"{sys.argv[0]}: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    except ValueError:
        print(f"{sys.argv[0]}: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 2
    try:
        osdi = kit.pdk_root() / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
        if not osdi.is_file():
            raise BenchError(f"the kit's PSP model {osdi} is missing")
        found = cases(liberty_of(corner))
        # one ngspice process a core, each in a folder of its own; the figures are printed in case order
        with ThreadPoolExecutor(max_workers=max(1, min(len(os.sched_getaffinity(0)), len(found)))) as pool:
            shares = list(pool.map(lambda numbered: simulate(numbered[1], folder / f"case{numbered[0]}", header,
                                                              netlist, osdi, vdd), enumerate(found, 1)))
        for number, (case, share) in enumerate(zip(found, shares), 1):
            print(f"case {number}: {case.describe()}")
            print(f"{case.check}_stored = {share:.4f}")
    except (BenchError, kit.KitError) as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
