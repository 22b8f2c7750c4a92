"""Characterisation of whole cells at every corner: which runs to make, and what they give."""

import dataclasses
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from tilesieve import datasheet, files
from tilesieve.char import combinational, extracted, logic, sequential, spice
from tilesieve.char.combinational import LOADS_FF, SLEWS_NS, Point
from tilesieve.char.corners import Corner

NO_LOGIC = ("tap", "fill")
TIES = {"tiehi": "1", "tielo": "0"}


class CharError(RuntimeError):
    pass


@dataclass
class ArcResult:
    arc: logic.Arc
    sides: dict  # output edge: side state used for it
    tables: combinational.Tables


@dataclass
class CellResult:
    cell: str
    kind: str | None
    area_um2: float
    pins: dict
    function: dict
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)  # input pin: {"rise": F, "fall": F}
    leakage: list = field(default_factory=list)  # (state with outputs, watts)


@dataclass
class Plan:
    cell: str
    sheet: datasheet.Datasheet
    netlist: extracted.Netlist
    inputs: list
    arcs: list
    state: dict | None = None  # the datasheet's [state] table of a latch or flip-flop


def plan(cell: str, cells_dir: Path, extracted_dir: Path) -> Plan:
    try:
        sheet = datasheet.read(datasheet.path_of(cells_dir, cell), cell)
    except datasheet.DatasheetError as error:
        raise CharError(str(error)) from None
    try:
        netlist = extracted.read(cell, extracted_dir / f"{cell}.spice")
        extracted.check_ports(netlist, list(sheet.pins))
    except extracted.NetlistError as error:
        raise CharError(str(error)) from None
    inputs = [pin for pin, direction in sheet.pins.items() if direction == "input"]
    state = sequential.datasheet_state(cells_dir, cell)
    if state is not None:
        try:
            state = sequential.check_state(state, sheet)
        except sequential.SequentialError as error:
            raise CharError(f"{cell}: {error}") from None
        return Plan(cell, sheet, netlist, inputs, [], state)
    if sheet.held:
        raise CharError(f"{cell}: [held] holds {', '.join(sheet.held)}, and held pins are built for latches and "
                        f"flip-flops only")
    outputs = [pin for pin, direction in sheet.pins.items() if direction == "output"]
    stray = [pin for pin in sheet.function if pin not in outputs]
    if stray:
        raise CharError(f"{cell}: the datasheet gives a function for {', '.join(stray)}, which is not an output")
    if sheet.kind not in NO_LOGIC:
        bare = [pin for pin in outputs if pin not in sheet.function]
        if bare:
            raise CharError(f"{cell}: the datasheet gives no function for output {', '.join(bare)}")
    constant = TIES.get(sheet.kind)
    if constant is not None and any(text.strip() != constant for text in sheet.function.values()):
        raise CharError(f"{cell}: a {sheet.kind} cell must have the constant function {constant}, "
                        f"not {', '.join(sheet.function.values())}")
    arcs = []
    for output, text in sheet.function.items():
        try:
            arcs += logic.arcs(logic.parse_over(text, inputs), output, inputs)
        except logic.FunctionError as error:
            raise CharError(f"{cell}: the function of {output}: {error}") from None
    related = [arc.related for arc in arcs]
    shared = sorted({pin for pin in related if related.count(pin) > 1})
    if shared:
        # each output's internal_power would carry the whole energy of the input edge that switches both
        raise CharError(f"{cell}: {', '.join(shared)} switches more than one output; the internal energy of "
                        f"such an edge would be counted once on each output, and sharing it is not built")
    if sheet.kind not in NO_LOGIC and netlist.transistors == 0:
        raise CharError(f"{cell}: {netlist.path} has no transistor")
    return Plan(cell, sheet, netlist, inputs, arcs)


def say(line: str) -> None:
    """Prints a line of progress; a reader that has gone away does not stop the characterisation."""
    try:
        print(line, flush=True)
    except BrokenPipeError:
        files.mute()


class Progress:
    """Prints a line every EVERY ngspice runs of a cell, with the runs done and planned, and a line as each
    cell of a corner finishes, with the time since the corner started."""

    EVERY = 10

    def __init__(self, corner: Corner, cells: list[str]):
        self.corner = corner.name
        self.start = time.monotonic()
        self.runs = {cell: 0 for cell in cells}
        self.planned = {cell: 0 for cell in cells}
        self.seconds = {cell: 0.0 for cell in cells}
        self.left = {}
        self.width = max((len(cell) for cell in cells), default=0)

    def plan(self, cell: str, runs: int) -> None:
        """Adds runs to those planned for the cell."""
        self.planned[cell] += runs

    def ran(self, cell: str, seconds: float) -> None:
        self.runs[cell] += 1
        self.seconds[cell] += seconds
        if cell in self.left:
            self.left[cell] -= 1
            if not self.left[cell]:
                self.finish(cell)
                return
        if self.runs[cell] % self.EVERY == 0:
            say(f"  {self.corner} {cell:<{self.width}}  {self.runs[cell]} of {self.planned[cell]} ngspice runs at "
                f"{time.monotonic() - self.start:6.1f} s")

    def expect(self, owners: list[str]) -> None:
        """The cells of the last batch: each finishes with its last run of the batch."""
        for cell in owners:
            self.left[cell] = self.left.get(cell, 0) + 1

    def finish(self, cell: str) -> None:
        say(f"  {self.corner} {cell:<{self.width}}  done at {time.monotonic() - self.start:6.1f} s  "
            f"({self.runs[cell]} ngspice runs, {self.seconds[cell]:.1f} s in ngspice)")

    def hook(self, owners: list[str]):
        return lambda index, seconds: self.ran(owners[index], seconds)


def _slowest_sides(plan_: Plan, corner: Corner, base: Path, workers: int, progress: Progress | None = None) -> dict:
    """For each arc with several side states, the slowest one for each output edge, at the grid's middle."""
    middle = len(SLEWS_NS) // 2, len(LOADS_FF) // 2
    entries, keys = [], []
    for arc in plan_.arcs:
        if len(arc.sides) < 2:
            continue
        for number, side in enumerate(arc.sides):
            job = combinational.arc_job(plan_.cell, plan_.sheet.pins, arc, dict(side), middle[0],
                                        corner.vdd, [middle[1]], tag=f"_side{number}")
            entries.append((job, corner, plan_.netlist.path, base / job.name))
            keys.append((arc, side))
    hook = progress.hook([plan_.cell] * len(entries)) if progress else None
    results = spice.run_all(entries, workers, finished=hook)
    candidates = {}
    for (arc, side), figures in zip(keys, results):
        delays = {edge: figures[f"{middle[1]}.{edge}.d"] for edge in ("rise", "fall")}
        candidates.setdefault(arc, []).append((dict(side), delays))
    return {arc: slowest(found) for arc, found in candidates.items()}


def slowest(candidates: list) -> dict:
    """The side state with the greatest delay for each output edge; the first one wins a tie."""
    if not candidates:
        raise CharError("no side state to choose from")
    chosen = {}
    for edge in ("rise", "fall"):
        best = None
        for side, delays in candidates:
            if best is None or delays[edge] > best[1]:
                best = (side, delays[edge])
        chosen[edge] = best[0]
    return chosen


def characterise(cells: list[str], corner: Corner, cells_dir: Path, extracted_dir: Path, base: Path,
                 workers: int, areas: dict) -> list[CellResult]:
    plans = [plan(cell, cells_dir, extracted_dir) for cell in cells]
    progress = Progress(corner, cells)
    sequential_jobs = {plan_.cell: sequential.jobs(plan_, corner) for plan_ in plans if plan_.state is not None}
    for plan_ in plans:
        progress.plan(plan_.cell, planned_runs(plan_, sequential_jobs.get(plan_.cell, [])))
    results = [CellResult(plan_.cell, plan_.sheet.kind, areas[plan_.cell], plan_.sheet.pins, plan_.sheet.function)
               for plan_ in plans]
    logical = [(plan_, result) for plan_, result in zip(plans, results)
               if plan_.sheet.kind not in NO_LOGIC and plan_.state is None]

    # the operating points, and a latch or flip-flop's run through its events, come first: they check the
    # datasheet against the netlist before any arc is run
    entries, owners = [], []
    for plan_, result in logical:
        job, states = combinational.leakage_job(plan_.cell, plan_.sheet.pins, plan_.inputs, corner.vdd)
        entries.append((job, corner, plan_.netlist.path, base / corner.name / plan_.cell / job.name))
        owners.append((plan_, result, states))
    for plan_, result in zip(plans, results):
        if plan_.state is not None:
            job = sequential.behaviour_job(plan_, corner)
            entries.append((job, corner, plan_.netlist.path, base / corner.name / plan_.cell / job.name))
            owners.append((plan_, result, None))
    currents = {}
    hook = progress.hook([owner[0].cell for owner in owners])
    for (plan_, result, states), figures, entry in zip(owners, _run(entries, workers, hook), entries):
        if states is None:
            try:
                sequential.check_behaviour(plan_, corner, figures, str(entry[3] / "run.log"))
            except sequential.SequentialError as error:
                raise CharError(f"{result.cell}: {error}") from None
            continue
        functions = {output: logic.parse(text) for output, text in plan_.sheet.function.items()}
        for number, state in enumerate(states):
            try:
                levels = combinational.check_levels(figures, number, state, functions, corner.vdd, str(entry[3]))
            except combinational.MeasureError as error:
                raise CharError(f"{result.cell}: {error}") from None
            power = combinational.leakage_power(figures, number, plan_.sheet.pins, state, corner.vdd)
            result.leakage.append(({**state, **levels}, power))
            currents[(result.cell, _key(state))] = combinational.supply_current(figures, number, plan_.sheet.pins)

    entries, owners = [], []
    for plan_, result in zip(plans, results):
        folder = base / corner.name / plan_.cell
        if plan_.sheet.kind in NO_LOGIC:
            continue
        if plan_.state is not None:
            indices = {}
            for job in sequential_jobs[plan_.cell]:
                if isinstance(job, spice.Follow):
                    job = dataclasses.replace(job, after=tuple(indices[name] for name in job.after))
                indices[job.name] = len(entries)
                entries.append((job, corner, plan_.netlist.path, folder / job.name))
                owners.append(("sequential", result, plan_, job.name, None))
            continue
        try:
            sides = _slowest_sides(plan_, corner, folder, workers, progress)
        except spice.SpiceError as error:
            raise CharError(str(error)) from None
        for arc in plan_.arcs:
            edge_sides = sides.get(arc, {"rise": dict(arc.sides[0]), "fall": dict(arc.sides[0])})
            distinct = []
            for side in edge_sides.values():
                if side not in distinct:
                    distinct.append(side)
            record = ArcResult(arc, edge_sides, combinational.Tables())
            result.arcs.append(record)
            # planned_runs counted one side state an arc
            progress.plan(plan_.cell, (len(distinct) - 1) * len(SLEWS_NS))
            for number, side in enumerate(distinct):
                tag = f"_state{number}" if len(distinct) > 1 else ""
                for slew in range(len(SLEWS_NS)):
                    job = combinational.arc_job(plan_.cell, plan_.sheet.pins, arc, side, slew, corner.vdd, tag=tag)
                    entries.append((job, corner, plan_.netlist.path, folder / job.name))
                    owners.append(("arc", result, record, side, slew))

    owner_cells = [owner[1].cell for owner in owners]
    progress.expect(owner_cells)
    for result in results:
        if result.cell not in owner_cells:
            progress.finish(result.cell)
    sequential_figures = {}
    for owner, figures, entry in zip(owners, _run(entries, workers, progress.hook(owner_cells)), entries):
        kind, result = owner[0], owner[1]
        if kind == "sequential":
            sequential_figures.setdefault(result.cell, (owner[2], {}))[1][owner[3]] = figures
            continue
        _, _, record, side, slew = owner
        related = record.arc.related
        low = currents[(result.cell, _key({**side, related: 0}))]
        high = currents[(result.cell, _key({**side, related: 1}))]
        try:
            tables = combinational.arc_figures(figures, record.arc, slew, corner.vdd, range(len(LOADS_FF)),
                                               str(entry[3]), {"rise": (low, high), "fall": (high, low)})
        except combinational.MeasureError as error:
            raise CharError(str(error)) from None
        for edge, edge_side in record.sides.items():
            if edge_side != side:
                continue
            for name in ("delay", "slew", "energy"):
                getattr(record.tables, name)[edge].update(getattr(tables, name)[edge])
        if slew == combinational.CAPACITANCE_SLEW and related not in result.capacitance:
            result.capacitance[related] = dict(tables.capacitance)

    if sequential_figures:
        for number, result in enumerate(results):
            if result.cell in sequential_figures:
                plan_, by_job = sequential_figures[result.cell]
                try:
                    results[number] = sequential.assemble(plan_, corner, by_job, result)
                except sequential.SequentialError as error:
                    raise CharError(f"{result.cell}: {error}") from None

    for result in results:
        for record in getattr(result, "arcs", []):
            for name in ("delay", "slew", "energy"):
                for edge in ("rise", "fall"):
                    missing = [Point(s, l) for s in range(len(SLEWS_NS)) for l in range(len(LOADS_FF))
                               if Point(s, l) not in getattr(record.tables, name)[edge]]
                    if missing:
                        raise CharError(f"{result.cell}: {record.arc.related} to {record.arc.output} lacks "
                                        f"{len(missing)} {edge} {name} points")
    return results


def planned_runs(plan_: Plan, sequential_jobs: list) -> int:
    """The ngspice runs of a cell at one corner, counting one side state for each arc."""
    if plan_.sheet.kind in NO_LOGIC:
        return 0
    if plan_.state is not None:
        return 1 + len(sequential_jobs)
    sides = sum(len(arc.sides) for arc in plan_.arcs if len(arc.sides) > 1)
    return 1 + sides + len(plan_.arcs) * len(SLEWS_NS)


def _run(entries: list, workers: int, finished=None) -> list:
    try:
        return spice.run_all(entries, workers, finished=finished)
    except (spice.SpiceError, sequential.SequentialError) as error:
        raise CharError(str(error)) from None


def _key(state: dict) -> tuple:
    return tuple(sorted(state.items()))


def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)))
