"""ti_dlhq_ppc_1's setup of a falling D, searched after two histories of the latch, against its Liberty.

signoff runs this once a corner, with the extracted netlist. At GATE slew 0.11 ns and D slew 0.01 ns, with
the middle load of the characterisation grid on Q, the setup is the least time from D's 50% point to that of
GATE's closing edge at which Q has crossed half the supply by PUSHOUT times the delay from D to Q with D
RELAXED_NS earlier, and ends within STORED_SHARE of the supply of its rail. It is searched after two
histories: the latch opened once from the start, and opened, closed on the old value and opened again. The
bench prints setup_written_share, the Liberty's value over the longer of the two.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ti_dlhq_ppc_1_load import CELL, BenchError, _check_units, _pwl, _ramp, _timing, command, liberty_of, run_deck

from tilesieve.char import libread
from tilesieve.char.combinational import LOADS_FF, QUIET_NS, SETTLE_NS, SETTLE_NS_PER_FF, START_NS
from tilesieve.char.sequential import PUSHOUT, RELAXED_NS, STEP_PS, STORED_SHARE
from tilesieve.char.spice import STOP_OFFSET_NS, echo, seconds

GATE_SLEW_NS = 0.11
DATA_SLEW_NS = 0.01
LOAD_FF = LOADS_FF[len(LOADS_FF) // 2]
HISTORIES = ("once", "reopened")
# D's 50% point before GATE's, in ns; the low end must fail and the high end pass
WINDOW_NS = (0.0, 1.0)
# bisections after both ends, which leave a bracket under 0.5 ps
STEPS = 11


# the Liberty

def written_setup(path: Path, gate_slew_ns: float = GATE_SLEW_NS, data_slew_ns: float = DATA_SLEW_NS) -> float:
    """The Liberty's setup of a falling D at the given slews, in ns."""
    try:
        library = libread.read(path)
        _check_units(path, library)
        cell = libread.cells(library).get(CELL)
        if cell is None:
            raise BenchError(f"{path} has no cell {CELL}")
        group = _timing(cell.one("pin", "D"), "GATE", "setup_falling")
        table = libread.table(group.one("fall_constraint"), library)
    except libread.LibertyError as error:
        raise BenchError(str(error)) from None

    def position(index, slew, pin):
        found = [number for number, value in enumerate(index or ()) if abs(value - slew) < 1e-9]
        if len(found) != 1:
            raise BenchError(f"{group.where()}: the fall_constraint of D's setup has no {pin} slew of "
                             f"{slew:g} ns")
        return found[0]

    # index_1 is the slew of GATE, index_2 that of D
    return table.values[position(table.index_1, gate_slew_ns, "GATE")][position(table.index_2, data_slew_ns, "D")]


def written_share(written_ns: float, searched_ns: dict) -> float:
    """The Liberty's setup over the longest of the searched ones."""
    if set(searched_ns) != set(HISTORIES):
        raise BenchError(f"the setup was searched after {sorted(searched_ns)}, not after {list(HISTORIES)}")
    longest = max(searched_ns.values())
    if not longest > 0:
        raise BenchError(f"the longest setup searched is {longest * 1e3:.1f} ps, not a positive time")
    return written_ns / longest


# the decks

def schedule(history: str, setup_ns: float | None, vdd: float) -> dict:
    """The breakpoints of GATE and D (ns, V) and the times at which Q is read.

    setup_ns None gives the relaxed D edge, whose delay to Q is the reference.
    """
    if history not in HISTORIES:
        raise BenchError(f"no history {history!r}; the histories are {', '.join(HISTORIES)}")
    gate, data = _ramp(GATE_SLEW_NS), _ramp(DATA_SLEW_NS)
    settle = SETTLE_NS + SETTLE_NS_PER_FF * LOAD_FF
    distance = RELAXED_NS + (gate + data) / 2

    gate_points = [(0, 0), (START_NS, 0), (START_NS + gate, vdd)]
    opened = START_NS
    if history == "reopened":
        closing = START_NS + gate + settle
        opened = closing + gate + settle
        gate_points += [(closing, vdd), (closing + gate, 0), (opened, 0), (opened + gate, vdd)]
    clock_at = opened + gate + settle + distance + data
    gate_points += [(clock_at - gate / 2, vdd), (clock_at + gate / 2, 0)]

    if setup_ns is not None and not WINDOW_NS[0] <= setup_ns <= WINDOW_NS[1]:
        raise BenchError(f"a setup of {setup_ns * 1e3:.1f} ps lies outside the window {WINDOW_NS[0]:g} to "
                         f"{WINDOW_NS[1]:g} ns")
    moved = clock_at - (distance if setup_ns is None else setup_ns)
    data_points = [(0, vdd), (moved - data / 2, vdd), (moved + data / 2, 0)]
    return {"gate": gate_points, "data": data_points, "moved": moved, "ramp": data,
            "before": moved - data / 2, "end": clock_at + max(gate, data) / 2 + settle}


def deck(history: str, setup_ns: float | None, reference_ns: float | None, vdd: float, header: Path, netlist: Path,
         osdi: Path) -> str:
    """A trial at setup_ns, judged at PUSHOUT times reference_ns after D's 50% point, or the reference run."""
    times = schedule(history, setup_ns, vdd)
    start = seconds(times["before"])
    what = "the relaxed D edge" if setup_ns is None else f"D falling {setup_ns * 1e3:.2f} ps before GATE"
    lines = [f"* {CELL}: {what}, after the history {history}",
             f".include {header}",
             f".include {netlist}",
             f"vgate GATE 0 {_pwl([(time, f'{level:g}') for time, level in times['gate']])}",
             f"vd D 0 {_pwl([(time, f'{level:g}') for time, level in times['data']])}",
             f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0",
             f"cload Q 0 {LOAD_FF:g}f",
             f"x1 D GATE Q VDD VSS {CELL}",
             ".control", f"pre_osdi {osdi}", "set num_threads=1",
             f"tran {STEP_PS}p {seconds(times['end'] + QUIET_NS + STOP_OFFSET_NS)}",
             f"meas tran before find v(Q) at={start}",
             f"meas tran after find v(Q) at={seconds(times['end'])}"]
    names = ["before", "after"]
    if setup_ns is None:
        lines.append(f"meas tran delay trig v(D) val={vdd / 2:g} td={start} fall=1 "
                     f"targ v(Q) val={vdd / 2:g} td={start} fall=1")
        names.append("delay")
    else:
        lines.append(f"meas tran check find v(Q) at={seconds(times['moved'] + PUSHOUT * reference_ns)}")
        names.append("check")
    lines += [echo(name, name) for name in names] + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# the search

def stored_old(figures: dict, vdd: float, where: str) -> None:
    """Q must stand at the old value, 1, before D moves."""
    if not figures["before"] > (1 - STORED_SHARE) * vdd:
        raise BenchError(f"{where}: Q is at {figures['before']:.3f} V before D falls, so the latch did not hold "
                         f"the old value")


def passes(figures: dict, vdd: float) -> bool:
    """Q has crossed half the supply at the check and ends within STORED_SHARE of the supply of 0 V."""
    return figures["check"] < vdd / 2 and figures["after"] < STORED_SHARE * vdd


def search(history: str, folder: Path, vdd: float, header: Path, netlist: Path, osdi: Path,
           steps: int = STEPS) -> float:
    """The setup after one history, in ns: the passing end of the last bracket."""
    where = f"{CELL} after the history {history}"
    reference = run_deck(folder / "reference", deck(history, None, None, vdd, header, netlist, osdi),
                         ["before", "after", "delay"])
    stored_old(reference, vdd, f"{where}, relaxed D edge")
    if not reference["delay"] > 0:
        raise BenchError(f"{where}: the delay from D to Q with the relaxed D edge is {reference['delay']:.4g} s")
    reference_ns = reference["delay"] * 1e9

    count = 0

    def trial(setup_ns: float) -> bool:
        nonlocal count
        count += 1
        text = deck(history, setup_ns, reference_ns, vdd, header, netlist, osdi)
        figures = run_deck(folder / f"trial{count}", text, ["before", "after", "check"])
        stored_old(figures, vdd, f"{where}, D {setup_ns * 1e3:.2f} ps before GATE")
        return passes(figures, vdd)

    low, high = WINDOW_NS
    if trial(low) or not trial(high):
        raise BenchError(f"{where}: the window {low:g} to {high:g} ns does not bracket the setup")
    for _ in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high


def measure(run, osdi: Path) -> None:
    written = written_setup(liberty_of(run.corner))
    # one search a history, each in a folder of its own and one ngspice process at a time
    with ThreadPoolExecutor(max_workers=len(HISTORIES)) as pool:
        found = dict(zip(HISTORIES, pool.map(
            lambda history: search(history, run.folder / history, run.vdd, run.header, run.netlist, osdi),
            HISTORIES)))
    for history, setup in found.items():
        print(f"history {history}: setup {setup * 1e3:.1f} ps")
    print(f"Liberty: setup {written * 1e3:.1f} ps")
    print(f"setup_written_share = {written_share(written, found):.4f}")


def main() -> int:
    return command(measure)


if __name__ == "__main__":
    sys.exit(main())
