"""Clock-to-Q, setup, hold, pulse width, pin capacitance, energy and leakage of latches and flip-flops."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tilesieve import datasheet
from tilesieve.char import combinational, logic
from tilesieve.char.combinational import (QUIET_NS, RAMP_PER_SLEW, SETTLE_NS, SETTLE_NS_PER_FF, SETTLED_SHARE,
                                          START_NS, Point)
from tilesieve.char.spice import STOP_OFFSET_NS, Follow, Job, echo
from tilesieve.char.spice import seconds as _time

KINDS = ("flip_flop", "latch")
CONSTRAINT_SLEWS = (0, 2, 4)  # indices of SLEWS_NS on both axes of the setup, hold and pulse width tables
MAX_STEPS = 10
# a search stops once its bracket is this narrow, or this share of the longer ramp where that is more
RESOLUTION_NS = 0.001
RESOLUTION_SHARE = 0.001
# a search started from neighbouring table points first tries this far beyond the predicted value: a share
# of the change in ramp between the points, plus a constant
MARGIN_SHARE = 0.25
MARGIN_NS = 0.01
# data edge before (setup) or after (hold) the clock edge, between 50% points, at the fastest slews
WINDOW_NS = (-0.5, 1.0)
PULSE_WINDOW_NS = (0.0, 2.0)
# the data edge of the reference clock-to-Q lies this far from the clock edge, at the fastest slews
RELAXED_NS = 2.0
PUSHOUT = 1.1
# a stored value counts when the output lies within this share of the supply of its rail
STORED_SHARE = 0.1
STEP_PS = 10
# floating stack nodes settle over microseconds, so leakage waits long and averages long
LEAKAGE_SETTLE_US = 500
LEAKAGE_AVERAGE_US = 500
LEAKAGE_STEP_US = 100
# the flat top of a pulse narrower than its ramp, so that its breakpoints still increase
TINY_S = 1e-15
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
# a latch's capture is searched after two histories, and the worse of the two is written
HISTORIES = ("once", "reopened")
HISTORY_WORDS = {"once": "once", "reopened": "again after closing on the old value"}


class SequentialError(ValueError):
    pass


# the datasheet's [state] table

def datasheet_state(cells_dir: Path, cell: str) -> dict | None:
    """The [state] table of a cell's datasheet as written, or None for a cell without one."""
    return tomllib.loads(datasheet.path_of(cells_dir, cell).read_text()).get("state")


def check_state(state: dict, sheet) -> dict:
    if not isinstance(state, dict):
        raise SequentialError("[state] is not a table")
    unknown = sorted(set(state) - {"kind", "clock", "data"})
    if unknown:
        raise SequentialError(f"[state] has {', '.join(unknown)}, which the characteriser does not know")
    kind = state.get("kind")
    if kind not in KINDS:
        raise SequentialError(f"[state] kind {kind!r} is not one of {', '.join(KINDS)}")
    inputs = [pin for pin, direction in sheet.pins.items() if direction == "input"]
    for key in ("clock", "data"):
        if state.get(key) not in inputs:
            raise SequentialError(f"[state] {key} {state.get(key)!r} is not an input pin")
    clock, data = state["clock"], state["data"]
    if clock == data:
        raise SequentialError(f"[state] names {clock} as both the clock and the data pin")
    held = dict(sheet.held)
    for key, pin in (("clock", clock), ("data", data)):
        if pin in held:
            raise SequentialError(f"[held] holds {pin}, which is the {key} pin")
    others = [pin for pin in inputs if pin not in (clock, data) and pin not in held]
    if others:
        raise SequentialError(f"input {', '.join(others)} is neither the clock nor the data pin; set, reset and "
                              f"scan inputs are not characterised, unless [held] holds them at a level")
    for direction in ("power", "ground"):
        found = [pin for pin, given in sheet.pins.items() if given == direction]
        if len(found) != 1:
            raise SequentialError(f"a latch or flip-flop needs exactly one {direction} pin, not {found}")
    inouts = [pin for pin, direction in sheet.pins.items() if direction == "inout"]
    if inouts:
        raise SequentialError(f"inout pin {', '.join(inouts)} is not characterised")
    outputs = {}
    for pin in (pin for pin, direction in sheet.pins.items() if direction == "output"):
        if pin not in sheet.function:
            raise SequentialError(f"output {pin} has no function")
        outputs[pin] = _polarity(pin, sheet.function[pin])
    if not outputs:
        raise SequentialError("a latch or flip-flop needs an output pin")
    if kind == "latch" and len(outputs) > 1:
        # each output's data arc would carry the whole energy of the data edge that switches both
        raise SequentialError(f"a latch with more than one output ({', '.join(outputs)}) is not built; the "
                              f"energy of a data edge would be counted once on each output")
    stray = [pin for pin in sheet.function if pin not in outputs]
    if stray:
        raise SequentialError(f"[function] names {', '.join(stray)}, which is not an output pin")
    found = {"kind": kind, "clock": clock, "data": data, "outputs": outputs}
    if held:
        found["held"] = held
    return found


def _polarity(pin: str, text: str) -> bool:
    """True for an output that follows the stored value IQ, False for one that follows IQN."""
    try:
        tree = logic.parse(text).tree
    except logic.FunctionError as error:
        raise SequentialError(f"function of {pin}: {error}") from None
    inverted = False
    while tree[0] == "not":
        tree, inverted = tree[1], not inverted
    if tree not in (("var", "IQ"), ("var", "IQN")):
        raise SequentialError(f"function of {pin} is {text!r}; an output of a latch or flip-flop must be "
                              f"IQ or IQN")
    return (tree[1] == "IQ") != inverted


def watched(state: dict) -> str:
    """The output on which captures are judged: the first that follows IQ, else the first output."""
    outputs = state["outputs"]
    return next((pin for pin, polarity in outputs.items() if polarity), next(iter(outputs)))


# results

@dataclass
class SearchResult:
    value: float  # seconds: the passing end of the last bracket
    low: float  # the failing end
    steps: int
    reference: float | None = None  # seconds: delay with a relaxed data edge
    delay: float | None = None  # seconds: delay at value
    start: tuple | None = None  # seconds: the start bracket of a search from neighbouring points
    missed: bool = False  # the start bracket did not hold, so the search went on to the window's end


@dataclass
class SequentialResult:
    cell: str
    kind: str | None
    area_um2: float
    pins: dict
    function: dict
    state: dict
    clock_q: dict = field(default_factory=dict)  # output: combinational.Tables over Point(clock slew, load)
    data_q: dict = field(default_factory=dict)  # output: combinational.Tables of a latch's data arc
    clock_energy: dict = field(default_factory=lambda: {"rise": {}, "fall": {}})  # clock slew index: joules
    data_energy: dict = field(default_factory=lambda: {"rise": {}, "fall": {}})  # data slew index: joules
    constraints: dict = field(default_factory=dict)  # (check, data edge): {(data slew, clock slew): SearchResult}
    pulses: dict = field(default_factory=dict)  # "high" or "low": {clock slew index: SearchResult}
    capacitance: dict = field(default_factory=dict)  # input pin: {"rise": F, "fall": F}
    leakage: list = field(default_factory=list)  # (state with outputs, watts)
    sequential: bool = True


# deck pieces

def _tran(stop_ns: float, longest: str = "") -> str:
    stop = _time(stop_ns + STOP_OFFSET_NS)
    return f"tran {STEP_PS}p {stop} 0 {longest}" if longest else f"tran {STEP_PS}p {stop}"


def _level(value) -> str:
    return "{vdd}" if value else "0"


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{time} {level}" for time, level in points) + ")"


def _edges(start: int, names, ramp: str) -> list:
    """Breakpoints of a waveform that toggles at each named time parameter."""
    points, level = [("0", _level(start))], start
    for name in names:
        points.append((f"{{{name}}}", _level(level)))
        level = 1 - level
        points.append((f"{{{name}+{ramp}}}", _level(level)))
    return points


def _circuit(plan, waves: dict, load: bool = True) -> list[str]:
    """Supplies, the clock and data sources, a load on every output and the instance."""
    lines = []
    for pin, direction in plan.sheet.pins.items():
        if direction == "power":
            lines.append(f"v{pin} {pin} 0 {{vdd}}")
        elif direction == "ground":
            lines.append(f"v{pin} {pin} 0 0")
        elif pin in waves:
            lines.append(f"v{pin} {pin} 0 {waves[pin]}")
        elif pin in plan.state.get("held", {}):
            lines.append(f"v{pin} {pin} 0 {_level(plan.state['held'][pin])}")
    if load:
        lines += [f"cload{pin} {pin} 0 {{cload}}" for pin in plan.state["outputs"]]
    lines.append(f"x1 {' '.join(plan.sheet.pins)} {plan.cell}")
    return lines


def _supplies(plan) -> tuple[str, str]:
    pins = plan.sheet.pins
    return (f"v{next(pin for pin in pins if pins[pin] == 'power')}",
            f"v{next(pin for pin in pins if pins[pin] == 'ground')}")


class _Figures:
    """Measurement lines and the names of the figures that they print."""

    def __init__(self):
        self.lines, self.names, self.count = [], [], 0

    def measure(self, name: str, text: str) -> None:
        vector = f"f{self.count}"
        self.count += 1
        self.lines += [f"meas tran {vector} {text}", echo(name, vector)]
        self.names.append(name)

    def window(self, key: str, begin: float, end: float, supply: str, sink: str, pin: str | None = None) -> None:
        """Charges of one energy window, under the names combinational.internal_energy reads."""
        self.measure(f"{key}.qs", f"integ i({supply}) from={_time(begin)} to={_time(end)}")
        self.measure(f"{key}.qg", f"integ i({sink}) from={_time(begin)} to={_time(end)}")
        if pin:
            self.measure(f"{key}.qi", f"integ i(v{pin}) from={_time(begin)} to={_time(end)}")


def _grids() -> tuple:
    slews, loads = combinational.SLEWS_NS, combinational.LOADS_FF
    bad = [index for index in CONSTRAINT_SLEWS if not 0 <= index < len(slews)]
    if bad or not CONSTRAINT_SLEWS:
        raise SequentialError(f"CONSTRAINT_SLEWS {CONSTRAINT_SLEWS} must be indices of SLEWS_NS {slews}")
    return slews, loads


def _middle(values) -> int:
    return len(values) // 2


def _check_steps(steps: int) -> None:
    if not 1 <= steps <= MAX_STEPS:
        raise SequentialError(f"a search takes 1 to {MAX_STEPS} steps, not {steps}")


def _check_window(window_ns: tuple, what: str) -> None:
    low, high = window_ns
    if not low < high:
        raise SequentialError(f"the {what} window {low:g} to {high:g} ns is empty")


# behaviour: the datasheet's kind, clock and outputs against the netlist, before any other run

# each event moves the clock or the data pin; the outputs are read at the end of the interval after it
EVENTS = (("clock", 1), ("clock", 0), ("data", 1), ("clock", 1), ("data", 0), ("clock", 0), ("data", 1),
          ("clock", 1), ("clock", 0), ("data", 0), ("clock", 1))
EVENT_NS = 1.0
MODELS = {("flip_flop", 1): "a flip-flop that stores on the rising edge of {clock}",
          ("flip_flop", 0): "a flip-flop that stores on the falling edge of {clock}",
          ("latch", 1): "a latch that is transparent while {clock} is high",
          ("latch", 0): "a latch that is transparent while {clock} is low"}


def stored_values(kind: str, active: int) -> list:
    """The value that a model stores after each of EVENTS, None while it is not yet known."""
    clock = data = 0
    value, found = None, []
    for role, level in EVENTS:
        before = clock
        if role == "clock":
            clock = level
        else:
            data = level
        if clock == active and (kind == "latch" or before != active):
            value = data
        found.append(value)
    return found


def behaviour_job(plan, corner) -> Job:
    """One transient through EVENTS with the middle slew, reading every output after each event."""
    slews, _ = _grids()
    ramp = slews[_middle(slews)] * RAMP_PER_SLEW
    pins = {"clock": plan.state["clock"], "data": plan.state["data"]}
    waves = {role: [("0", "0")] for role in pins}
    levels = {role: 0 for role in pins}
    figures = _Figures()
    for number, (role, level) in enumerate(EVENTS):
        time = START_NS + number * EVENT_NS
        waves[role] += [(_time(time), _level(levels[role])), (_time(time + ramp), _level(level))]
        levels[role] = level
        for output in plan.state["outputs"]:
            figures.measure(f"{number}.{output}", f"find v({output}) at={_time(time + EVENT_NS - QUIET_NS)}")
    circuit = [f".param cload={combinational.LOADS_FF[0]:g}f"]
    circuit += _circuit(plan, {pins[role]: _pwl(points) for role, points in waves.items()})
    control = [_tran(START_NS + len(EVENTS) * EVENT_NS, f"{min(5.0, ramp * 1000 / 10):.4g}p")] + figures.lines
    return Job(name="behaviour", title=f"* {plan.cell}: {pins['clock']} and {pins['data']} through "
                                       f"{len(EVENTS)} events", circuit=circuit, control=control,
               expect=figures.names)


def check_behaviour(plan, corner, figures: dict, where: str) -> None:
    """Refuses a netlist whose outputs do not follow the datasheet's kind, clock edge and output functions,
    and names the latch or flip-flop that they do follow, if any."""
    state, vdd = plan.state, corner.vdd
    names = {"clock": state["clock"], "data": state["data"]}
    steps = ", ".join(f"{names[role]} {'rises' if level else 'falls'}" for role, level in EVENTS)
    for output, polarity in state["outputs"].items():
        seen = []
        for number in range(len(EVENTS)):
            volts = figures[f"{number}.{output}"]
            seen.append(1 if volts > (1 - STORED_SHARE) * vdd else 0 if volts < STORED_SHARE * vdd else None)

        def fits(model, follows):
            return all(value is None or seen[number] == (value if follows else 1 - value)
                       for number, value in enumerate(stored_values(*model)))

        if fits((state["kind"], 1), polarity):
            continue
        claimed = MODELS[(state["kind"], 1)].format(clock=names["clock"])
        found = [MODELS[model].format(clock=names["clock"]) + f" with {output} following {'IQ' if follows else 'IQN'}"
                 for model in MODELS for follows in (True, False) if fits(model, follows)]
        shown = " ".join("-" if value is None else str(value) for value in seen)
        held = "".join(f", {pin} held at {level}" for pin, level in state.get("held", {}).items())
        raise SequentialError(f"the datasheet gives {claimed} with {output} = {plan.sheet.function[output]}{held}, "
                              "but "
                              + (f"the netlist behaves as {found[0]}" if found else
                                 f"the netlist follows no latch or flip-flop of {names['clock']} and {names['data']}")
                              + f": {output} reads {shown} after the events {steps} ({where})")


# clock-to-Q, clock energy and pin charge

CYCLE = ("c1r", "c1f", "d1", "c2r", "c2f", "c3r", "c3f", "d2", "c4r", "c4f", "c5r", "c5f")


def cycle_times(clock_ramp: float, data_ramp: float, load_ff: float) -> dict:
    """Start of every clock and data edge of one clock-to-Q run, in ns.

    The first clock edge stores 0; the second stores 1 and the fourth 0 again, and the third and
    fifth leave the stored value as it is, for the clock's own energy.
    """
    settle = SETTLE_NS + SETTLE_NS_PER_FF * load_ff
    lengths = {"c1r": clock_ramp + settle, "d1": data_ramp + SETTLE_NS, "d2": data_ramp + SETTLE_NS,
               "c2r": clock_ramp + settle, "c4r": clock_ramp + settle}
    times, time = {}, START_NS
    for name in CYCLE:
        times[name] = time
        time += lengths.get(name, clock_ramp + SETTLE_NS)
    times["stop"] = time
    return times


# windows of a clock-to-Q run, each from one edge to the next: the storing clock edges (q), the quiet
# clock edges (h) and the data edges (d)
WINDOWS = {"q1": ("c2r", "c2f"), "q2": ("c4r", "c4f"), "h1r": ("c3r", "c3f"), "h1f": ("c3f", "d2"),
           "h2r": ("c5r", "c5f"), "h2f": ("c5f", "stop"), "d1": ("d1", "c2r"), "d2": ("d2", "c4r")}
# the static states (clock, data, stored value) at both ends of each clock edge's window
WINDOW_STATES = {"q1": ((0, 1, 0), (1, 1, 1)), "h1r": ((0, 1, 1), (1, 1, 1)), "h1f": ((1, 1, 1), (0, 1, 1)),
                 "q2": ((0, 0, 1), (1, 0, 0)), "h2r": ((0, 0, 0), (1, 0, 0)), "h2f": ((1, 0, 0), (0, 0, 0)),
                 "d1": ((0, 0, 0), (0, 1, 0)), "d2": ((0, 1, 1), (0, 0, 1))}


def clock_q_job(plan, corner, clock_index: int) -> Job:
    slews, loads = _grids()
    state = plan.state
    clock, data = state["clock"], state["data"]
    # the data edges, which store nothing, share the clock's slew and give the data pin's energy at it
    clock_ramp = data_ramp = slews[clock_index] * RAMP_PER_SLEW
    first = cycle_times(clock_ramp, data_ramp, loads[0])
    circuit = [f".param rc={_time(clock_ramp)} rd={_time(data_ramp)} cload={loads[0]:g}f "
               + " ".join(f"{name}={_time(first[name])}" for name in CYCLE)]
    circuit += _circuit(plan, {clock: _pwl(_edges(0, [name for name in CYCLE if name[0] == "c"], "rc")),
                               data: _pwl(_edges(0, ["d1", "d2"], "rd"))})
    supply, sink = _supplies(plan)
    half = 0.5 * corner.vdd
    control, names = [], []
    for index in range(len(loads)):
        times = cycle_times(clock_ramp, data_ramp, loads[index])
        control += [f"alterparam cload={loads[index]:g}f"]
        control += [f"alterparam {name}={_time(times[name])}" for name in CYCLE]
        # the longest step follows the ramps, as in the combinational decks, so that fast slews keep 2 ps
        control += ["reset", _tran(times["stop"] + QUIET_NS, f"{min(5.0, clock_ramp * 1000 / 10):.4g}p")]
        figures = _Figures()
        for output, polarity in state["outputs"].items():
            for window, event, stored in (("q1", "c2r", 1), ("q2", "c4r", 0)):
                edge = "rise" if stored == polarity else "fall"
                low, high = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
                key = f"{index}.{output}.{window}"
                after = f"td={_time(times[event])}"
                figures.measure(f"{key}.d", f"trig v({clock}) val={half:g} {after} rise=1 "
                                            f"targ v({output}) val={half:g} {after} {edge}=1")
                figures.measure(f"{key}.s", f"trig v({output}) val={low * corner.vdd:g} {after} {edge}=1 "
                                            f"targ v({output}) val={high * corner.vdd:g} {after} {edge}=1")
                begin, end = WINDOWS[window]
                figures.measure(f"{key}.before", f"find v({output}) at={_time(times[begin])}")
                figures.measure(f"{key}.after", f"find v({output}) at={_time(times[end])}")
        for window, (begin, end) in WINDOWS.items():
            if window.startswith("q") or index == 0:
                pin = clock if window.startswith("h") else data if window.startswith("d") else None
                figures.window(f"{index}.{window}", times[begin], times[end], supply, sink, pin)
        control += figures.lines
        names += figures.names
    return Job(name=f"clock_q_slew{clock_index}",
               title=f"* {plan.cell}: {clock} to {', '.join(state['outputs'])}, clock slew {slews[clock_index]} ns",
               circuit=circuit, control=control, expect=names)


def _read_clock_q(result, plan, corner, clock_index: int, figures: dict, currents: dict, where: str) -> None:
    """Tables of one clock slew; currents gives the supply current of each static (clock, data, stored) state."""
    slews, loads = _grids()
    vdd = corner.vdd
    outputs = plan.state["outputs"]
    clock_ramp = data_ramp = slews[clock_index] * RAMP_PER_SLEW
    held = {}
    for index in range(len(loads)):
        times = cycle_times(clock_ramp, data_ramp, loads[index])

        def energy(window: str, load: float) -> float:
            begin, end = WINDOWS[window]
            before, after = WINDOW_STATES[window]
            return combinational.internal_energy(figures, f"{index}.{window}", vdd, load, times[begin], times[end],
                                                 clock_ramp, (currents[before], currents[after]))

        if index == 0:
            for window in ("h1r", "h1f", "h2r", "h2f", "d1", "d2"):
                held[window] = energy(window, 0.0)
            result.clock_energy["rise"][clock_index] = (held["h1r"] + held["h2r"]) / 2
            result.clock_energy["fall"][clock_index] = (held["h1f"] + held["h2f"]) / 2
            result.data_energy["rise"][clock_index] = held["d1"]
            result.data_energy["fall"][clock_index] = held["d2"]
            if clock_index == _middle(slews):
                _read_capacitance(result, plan, figures, vdd)
        load = loads[index] * 1e-15
        for output, polarity in outputs.items():
            tables = result.clock_q.setdefault(output, combinational.Tables())
            for window, stored, quiet in (("q1", 1, "h1r"), ("q2", 0, "h2r")):
                edge = "rise" if stored == polarity else "fall"
                key = f"{index}.{output}.{window}"
                target = vdd if edge == "rise" else 0.0
                for moment, level in (("before", vdd - target), ("after", target)):
                    value = figures[f"{key}.{moment}"]
                    if abs(value - level) > SETTLED_SHARE * vdd:
                        raise SequentialError(f"{where}: {output} is at {value:.4g} V {moment} the {edge} at load "
                                              f"{loads[index]} fF, not settled at {level:g} V")
                delay, slew = figures[f"{key}.d"], figures[f"{key}.s"]
                if slew <= 0 or delay <= 0:
                    raise SequentialError(f"{where}: {output} {edge} at load {loads[index]} fF has delay "
                                          f"{delay:.4g} s and slew {slew:.4g} s")
                point = Point(clock_index, index)
                tables.delay[edge][point] = delay
                tables.slew[edge][point] = slew
                # the clock's own energy on a quiet edge is counted on the clock pin, so it is taken out here,
                # and the rest of the event is shared among the outputs that switch with it
                event = energy(window, load * len(outputs)) - held[quiet]
                tables.energy[edge][point] = event / len(outputs)


def _read_capacitance(result, plan, figures: dict, vdd: float) -> None:
    """Charge into the clock pin on the quiet clock edges and into the data pin on its own edges."""
    clock, data = plan.state["clock"], plan.state["data"]
    rise = -(figures["0.h1r.qi"] + figures["0.h2r.qi"]) / 2
    fall = -(figures["0.h1f.qi"] + figures["0.h2f.qi"]) / 2
    result.capacitance[clock] = {"rise": rise / vdd, "fall": -fall / vdd}
    result.capacitance[data] = {"rise": -figures["0.d1.qi"] / vdd, "fall": figures["0.d2.qi"] / vdd}


# searches: one ngspice process a table point, bisection in a control loop

def _search_control(window_ns: tuple, steps: int, trial: list[str], reference: list[str], delay: bool,
                    resolution_ns: float, start: tuple | None = None) -> tuple[list[str], list[str]]:
    """A bisection of the vector value, where the larger values pass, in at most steps trials.

    Without start, both ends of the window are simulated first and must bracket the boundary. With start,
    a (prediction, margin) pair in ns, the prediction is simulated first and then the point the margin
    away on the side of the boundary, and these two ends form the start bracket. When the boundary lies
    beyond both, the bracket runs on to the window's end, which is simulated only if no later trial
    lands on that side, and then in place of the last step. The search stops once both ends are
    simulated and lie at most resolution_ns apart.
    """
    _check_steps(steps)
    low, high = window_ns
    lines = [f"let wlow = {_time(low)}", f"let whigh = {_time(high)}", "let value = 0", "let step = 0",
             "let ok = 0", "let delay = -1", "let reference = 0", "let missed = 0", "let checked = -1",
             "let done = 0", "let lowknown = 0", "let highknown = 0", "let low = wlow", "let high = whigh"]
    lines += reference
    if start is None:
        lines += ["let startlow = wlow", "let starthigh = whigh",
                  "let value = whigh", *trial, "let passhigh = ok",
                  "let value = wlow", *trial, "let passlow = ok",
                  "if (passhigh = 1) & (passlow = 0)", "let lowknown = 1", "let highknown = 1", "else",
                  "let done = 1", "end"]
    else:
        prediction, margin = start
        below, above = max(low, prediction - margin), min(high, prediction + margin)
        # a second end on the window's own end that gives the same verdict as the prediction leaves no
        # boundary in the window
        downward = ["let done = 1"] if below == low else ["let high = value", "let low = wlow", "let missed = 1"]
        upward = ["let done = 1"] if above == high else ["let low = value", "let high = whigh", "let missed = 1"]
        lines += [f"let value = {_time(prediction)}", *trial,
                  "if ok = 1",
                  "let high = value", "let highknown = 1", "let starthigh = value", "let passhigh = 1",
                  f"let value = {_time(below)}", *trial,
                  "let startlow = value", "let passlow = ok",
                  "if ok = 1", *downward, "else", "let low = value", "let lowknown = 1", "end",
                  "else",
                  "let low = value", "let lowknown = 1", "let startlow = value", "let passlow = 0",
                  f"let value = {_time(above)}", *trial,
                  "let starthigh = value", "let passhigh = ok",
                  "if ok = 1", "let high = value", "let highknown = 1", "else", *upward, "end",
                  "end"]
    resolution = _time(resolution_ns)
    lines += [f"while (step < {steps}) & (done = 0)",
              # the last step goes to a window end that no trial has yet shown to lie on its side
              f"if (lowknown = 0) & (step = {steps - 1})",
              "let value = low", *trial, "let checked = ok",
              "if ok = 0", "let lowknown = 1", "else", "let done = 1", "end",
              "else",
              f"if (highknown = 0) & (step = {steps - 1})",
              "let value = high", *trial, "let checked = ok",
              "if ok = 1", "let highknown = 1", "else", "let done = 1", "end",
              "else",
              "let value = (low + high) / 2", *trial,
              "if ok = 1", "let high = value", "let highknown = 1", "else", "let low = value", "let lowknown = 1",
              "end",
              "end",
              "end",
              "let step = step + 1",
              f"if (lowknown = 1) & (highknown = 1) & (high - low <= {resolution})", "let done = 1", "end",
              "end",
              f"let limit = {steps}", f"let resolution = {resolution}"]
    names = ["window_low", "window_high", "start_low", "start_high", "high_end", "low_end", "missed", "checked",
             "low", "high", "low_known", "high_known", "steps", "limit", "resolution"]
    vectors = ["wlow", "whigh", "startlow", "starthigh", "passhigh", "passlow", "missed", "checked",
               "low", "high", "lowknown", "highknown", "step", "limit", "resolution"]
    if reference:
        names.append("reference")
        vectors.append("reference")
    if delay:
        names.append("delay")
        vectors.append("delay")
    lines += [echo(name, vector) for name, vector in zip(names, vectors)]
    return lines, names


def resolution(*ramps_ns: float) -> float:
    """The bracket, in ns, at which a search stops."""
    return max(RESOLUTION_NS, RESOLUTION_SHARE * max(ramps_ns))


def _judge(output: str, expected: int, check_at: str, end_at: float, vdd: float, delay_lines: list[str]) -> list[str]:
    """Control lines that set ok when the output has crossed half the supply towards its expected value at
    check_at and lies within STORED_SHARE of that rail at end_at."""
    half = 0.5 * vdd
    if expected:
        condition = f"(qc > {half:g}) & (qe > {(1 - STORED_SHARE) * vdd:g})"
    else:
        condition = f"(qc < {half:g}) & (qe < {STORED_SHARE * vdd:g})"
    return [f"meas tran qc find v({output}) at={check_at}",
            f"meas tran qe find v({output}) at={_time(end_at)}",
            "set passed = 0",
            f"if {condition}",
            "set passed = 1",
            *delay_lines,
            "end"]


def _close_trial(delay: bool) -> list[str]:
    lines = ["setplot const", "destroy all", "let ok = $passed"]
    if delay:
        # the output's level at the check and its measured delay can disagree by a fraction of a time step
        # near the boundary, so a trial passes only when both meet the pushout
        lines += ["if ok = 1", "let trialdelay = $delaytext", f"if trialdelay > {PUSHOUT:g} * reference",
                  "let ok = 0", "else", "let delay = trialdelay", "end", "end"]
    return lines


def constraint_name(check: str, edge: str, data_index: int, clock_index: int, history: str | None = None) -> str:
    name = f"{check}_{edge}_data{data_index}_clock{clock_index}"
    return name if history is None else f"{name}_{history}"


def _toward(index: int, centre: int) -> int:
    """The next index of CONSTRAINT_SLEWS from index toward centre."""
    position, middle = CONSTRAINT_SLEWS.index(index), CONSTRAINT_SLEWS.index(centre)
    return CONSTRAINT_SLEWS[position + (1 if middle > position else -1)]


def constraint_points() -> list[tuple[int, int]]:
    """The (data slew, clock slew) points of a constraint table, each after the points it starts from."""
    _grids()
    middle = _middle(CONSTRAINT_SLEWS)
    points = [(data, clock) for data in CONSTRAINT_SLEWS for clock in CONSTRAINT_SLEWS]
    return sorted(points, key=lambda point: abs(CONSTRAINT_SLEWS.index(point[0]) - middle)
                  + abs(CONSTRAINT_SLEWS.index(point[1]) - middle))


def constraint_sources(data_index: int, clock_index: int) -> list[tuple[int, int]]:
    """The table points from which the search of a point starts, its neighbour toward the centre first.

    The centre has none and is searched over the whole window. A point on the centre's row or column
    starts from its neighbour there. Any other point starts from its neighbour of the same clock slew,
    shifted by the change that the same step of data slew makes on the centre's row, so the two points
    of that step follow the neighbour.
    """
    centre = CONSTRAINT_SLEWS[_middle(CONSTRAINT_SLEWS)]
    if (data_index, clock_index) == (centre, centre):
        return []
    if data_index == centre:
        return [(centre, _toward(clock_index, centre))]
    nearer = _toward(data_index, centre)
    if clock_index == centre:
        return [(nearer, centre)]
    return [(nearer, clock_index), (data_index, centre), (nearer, centre)]


def constraint_start(data_index: int, clock_index: int, found: list) -> tuple[float, float]:
    """(prediction, margin) in ns for a point, from the SearchResults of its constraint_sources."""
    slews, _ = _grids()
    sources = constraint_sources(data_index, clock_index)
    if len(found) != len(sources) or not sources:
        raise SequentialError(f"the point at data slew {slews[data_index]:g} ns and clock slew "
                              f"{slews[clock_index]:g} ns starts from {len(sources)} points, not {len(found)}")
    values = [result.value * 1e9 for result in found]
    prediction = values[0] if len(values) == 1 else values[0] + values[1] - values[2]
    data, clock = sources[0]
    change = (abs(slews[data_index] - slews[data]) + abs(slews[clock_index] - slews[clock])) * RAMP_PER_SLEW
    return prediction, MARGIN_SHARE * change + MARGIN_NS


def constraint_follow(plan, corner, check: str, edge: str, data_index: int, clock_index: int,
                      history: str | None = None) -> Follow:
    """The search of a point that is not the centre, built once the points it starts from have run after the
    same history."""
    sources = constraint_sources(data_index, clock_index)

    def build(figures: list) -> Job:
        found = []
        for source, printed in zip(sources, figures):
            where = _describe(plan, check, edge, *source, history)
            try:
                found.append(read_search(printed, where))
            except SequentialError as error:
                point = _describe(plan, check, edge, data_index, clock_index, history)
                raise SequentialError(f"{plan.cell}: {point} starts from {where}, which failed: {error}") from None
        start = constraint_start(data_index, clock_index, found)
        return constraint_job(plan, corner, check, edge, data_index, clock_index, start=start, history=history)

    return Follow(constraint_name(check, edge, data_index, clock_index, history),
                  tuple(constraint_name(check, edge, *source, history) for source in sources), build)


def _describe(plan, check: str, edge: str, data_index: int, clock_index: int, history: str | None = None) -> str:
    slews = combinational.SLEWS_NS
    after = "" if history is None else f", after the latch opened {HISTORY_WORDS[history]}"
    return (f"{check} of {plan.state['data']} {edge} at data slew {slews[data_index]:g} ns and "
            f"clock slew {slews[clock_index]:g} ns{after}")


def constraint_window(data_index: int, clock_index: int) -> tuple[float, float]:
    """WINDOW_NS widened on each side by half of both ramps, because either edge can take effect anywhere
    on its ramp. The relaxed data edge moves out by the same amount."""
    slews, _ = _grids()
    spread = (slews[clock_index] + slews[data_index]) * RAMP_PER_SLEW / 2
    return WINDOW_NS[0] - spread, WINDOW_NS[1] + spread


def constraint_job(plan, corner, check: str, edge: str, data_index: int, clock_index: int,
                   window_ns: tuple | None = None, steps: int = MAX_STEPS, start: tuple | None = None,
                   history: str | None = None) -> Job:
    """Setup or hold of one data edge at one table point, found by bisection of the data edge.

    start is a (prediction, margin) pair in ns taken from neighbouring table points; a prediction that
    does not lie inside the window leaves the search to the whole window.

    A latch is searched after one of HISTORIES: opened once from the start, or opened, closed on the old value
    and opened again. A floating node of its storage loop can be left at another voltage by the first than
    by a closing edge, which changes the capture. A flip-flop's master latch has closed once, at the first
    clock edge, before every capture, so a flip-flop takes no history.

    A flip-flop and a latch's setup are judged by the delay to the watched output, from the clock edge
    (flip-flop) or the data edge (latch), which must stay within PUSHOUT of its value with a relaxed data
    edge. A latch's hold is judged by the stored value, which must stay within STORED_SHARE of its rail
    when the data changes after the closing edge.
    """
    if check not in CHECKS or edge not in EDGES:
        raise SequentialError(f"no {check} search of a {edge} data edge")
    latch = plan.state["kind"] == "latch"
    if latch and history not in HISTORIES:
        raise SequentialError(f"{plan.cell}: a latch's search takes a history of {', '.join(HISTORIES)}, "
                              f"not {history}")
    if not latch and history is not None:
        raise SequentialError(f"{plan.cell}: a flip-flop's search takes no history, but was given {history}")
    slews, loads = _grids()
    clock_ramp = slews[clock_index] * RAMP_PER_SLEW
    data_ramp = slews[data_index] * RAMP_PER_SLEW
    spread = (clock_ramp + data_ramp) / 2
    distance = RELAXED_NS + spread
    window_ns = constraint_window(data_index, clock_index) if window_ns is None else window_ns
    _check_window(window_ns, check)
    _check_steps(steps)
    if start is not None:
        prediction, margin = start
        if not margin > 0:
            raise SequentialError(f"the margin of a start bracket must be positive, not {margin:g} ns")
        if not window_ns[0] < prediction < window_ns[1]:
            start = None
    if not (-distance < window_ns[0] and window_ns[1] <= distance):
        raise SequentialError(f"the {check} window {window_ns[0]:g} to {window_ns[1]:g} ns must lie within "
                              f"the relaxed data edge, {distance:g} ns from the clock edge")
    state, vdd = plan.state, corner.vdd
    clock, data, output = state["clock"], state["data"], watched(state)
    polarity = state["outputs"][output]
    load = loads[_middle(loads)]
    settle = SETTLE_NS + SETTLE_NS_PER_FF * load
    low, high = window_ns
    rising = edge == "rise"
    half = 0.5 * vdd

    # schedule: a flip-flop stores its first value on an opening clock edge and captures at clock; a latch
    # opens at the start, after the "reopened" history also closes on the old value and opens again, and
    # closes at clock
    first_rise = START_NS
    if latch:
        points = [("0", "0"), (_time(first_rise), "0"), (_time(first_rise + clock_ramp), "{vdd}")]
        opened = first_rise
        if history == "reopened":
            first_fall = first_rise + clock_ramp + settle
            opened = first_fall + clock_ramp + settle
            points += [(_time(first_fall), "{vdd}"), (_time(first_fall + clock_ramp), "0"),
                       (_time(opened), "0"), (_time(opened + clock_ramp), "{vdd}")]
        clock_at = opened + clock_ramp + settle + distance + 1.5 * data_ramp
        clock_wave = _pwl(points + [(_time(clock_at - clock_ramp / 2), "{vdd}"),
                                    (_time(clock_at + clock_ramp / 2), "0")])
    else:
        first_fall = first_rise + clock_ramp + SETTLE_NS
        clock_at = first_fall + clock_ramp + QUIET_NS + distance + 1.5 * data_ramp
        clock_wave = _pwl([("0", "0"), (_time(first_rise), "0"), (_time(first_rise + clock_ramp), "{vdd}"),
                           (_time(first_fall), "{vdd}"), (_time(first_fall + clock_ramp), "0"),
                           (_time(clock_at - clock_ramp / 2), "0"), (_time(clock_at + clock_ramp / 2), "{vdd}")])
    new = 1 if rising else 0
    sign = "-" if check == "setup" else "+"
    relaxed = clock_at - distance if check == "setup" else clock_at + distance
    if check == "hold" and not latch:
        # the value captured is the one before the data edge under test, set by an earlier relaxed edge
        before = clock_at - distance - data_ramp
        data_points = [("0", _level(new)), (_time(before - data_ramp / 2), _level(new)),
                       (_time(before + data_ramp / 2), _level(1 - new))]
    else:
        data_points = [("0", _level(1 - new))]
    data_points += [("{tdata-rd/2}", _level(1 - new)), ("{tdata+rd/2}", _level(new))]
    circuit = [f".param rd={_time(data_ramp)} cload={load:g}f tdata={_time(relaxed)}"]
    circuit += _circuit(plan, {clock: clock_wave, data: _pwl(data_points)})

    # the value stored by this capture, as the watched output shows it
    stored = new if check == "setup" else 1 - new
    shown = stored if polarity else 1 - stored
    output_edge = "rise" if shown else "fall"
    data_edge = "rise" if rising else "fall"
    if latch:
        end_at = clock_at + max(clock_ramp / 2, -low + data_ramp, high + data_ramp / 2) + settle
    else:
        end_at = clock_at + clock_ramp / 2 + settle
    tran = _tran(end_at + QUIET_NS)
    place = ["setplot const", f"let tdata = {_time(clock_at)} {sign} value",
             f"let tstart = tdata - {_time(data_ramp / 2)}"]
    if latch and check == "setup":
        place.append(f"let tcheck = tdata + {PUSHOUT:g} * reference")
    place += ["alterparam tdata = $&tdata", "reset", tran]
    if latch:
        trigger = f"trig v({data}) val={half:g} td=$&tstart {data_edge}=1"
        target = f"targ v({output}) val={half:g} td=$&tstart {output_edge}=1"
        reference_trigger = (f"trig v({data}) val={half:g} td={_time(relaxed - data_ramp / 2)} {data_edge}=1 "
                             f"targ v({output}) val={half:g} td={_time(relaxed - data_ramp / 2)} {output_edge}=1")
    else:
        after = _time(clock_at - clock_ramp / 2)
        trigger = f"trig v({clock}) val={half:g} td={after} rise=1"
        target = f"targ v({output}) val={half:g} td={after} {output_edge}=1"
        reference_trigger = f"{trigger} {target}"
    delay = not (latch and check == "hold")

    if delay:
        delay_lines = [f"meas tran dq {trigger} {target}", 'set delaytext = "$&dq"']
        trial = place + _judge(output, shown, "$&tcheck", end_at, vdd, delay_lines) + _close_trial(True)
        reference = ["reset", tran, f"meas tran ref {reference_trigger}", 'set reftext = "$&ref"',
                     "setplot const", "destroy all", "let reference = $reftext"]
        if not latch:
            reference.append(f"let tcheck = {_time(clock_at)} + {PUSHOUT:g} * reference")
    else:
        # the stored value must hold from before the earliest data edge to the end
        begin = clock_at + low - data_ramp / 2 - QUIET_NS
        extreme, bound = ("max", STORED_SHARE * vdd) if shown == 0 else ("min", (1 - STORED_SHARE) * vdd)
        condition = f"qx < {bound:g}" if shown == 0 else f"qx > {bound:g}"
        trial = place + [f"meas tran qx {extreme} v({output}) from={_time(begin)} to={_time(end_at)}",
                         "set passed = 0", f"if {condition}", "set passed = 1", "end"] + _close_trial(False)
        reference = []
    control, names = _search_control(window_ns, steps, trial, reference, delay,
                                     resolution(clock_ramp, data_ramp), start)
    return Job(name=constraint_name(check, edge, data_index, clock_index, history),
               title=f"* {plan.cell}: {_describe(plan, check, edge, data_index, clock_index, history)}",
               circuit=circuit, control=control, expect=names)


def pulse_job(plan, corner, level: str, clock_index: int, window_ns: tuple | None = None,
              steps: int = MAX_STEPS) -> Job:
    """The narrowest clock pulse, high or low, between 50% points, that stores a 1 and then a 0.

    A pulse narrower than its ramp is cut off below the rail, with the ramp's slope kept.
    """
    if level not in ("high", "low"):
        raise SequentialError(f"no {level} pulse")
    window_ns = PULSE_WINDOW_NS if window_ns is None else window_ns
    _check_window(window_ns, "pulse width")
    _check_steps(steps)
    if window_ns[0] < 0:
        raise SequentialError(f"a pulse width window cannot start below 0, as {window_ns} does")
    slews, loads = _grids()
    state, vdd = plan.state, corner.vdd
    clock, data, output = state["clock"], state["data"], watched(state)
    polarity = state["outputs"][output]
    clock_ramp = slews[clock_index] * RAMP_PER_SLEW
    data_ramp = slews[_middle(slews)] * RAMP_PER_SLEW
    load = loads[_middle(loads)]
    settle = SETTLE_NS + SETTLE_NS_PER_FF * load
    widest = window_ns[1]

    # a high pulse follows a first pulse that stores 0; a low pulse follows a first rising edge that does
    if level == "high":
        first_fall = START_NS + clock_ramp + settle
        data_rise = first_fall + clock_ramp + SETTLE_NS
        points = [("0", "0"), (_time(START_NS), "0"), (_time(START_NS + clock_ramp), "{vdd}"),
                  (_time(first_fall), "{vdd}"), (_time(first_fall + clock_ramp), "0")]
        base, peak = "0", "{pv}"
    else:
        data_rise = START_NS + clock_ramp + settle
        points = [("0", "0"), (_time(START_NS), "0"), (_time(START_NS + clock_ramp), "{vdd}")]
        base, peak = "{vdd}", "{vdd-pv}"
    first_pulse = data_rise + data_ramp + SETTLE_NS
    data_fall = first_pulse + clock_ramp + widest + settle
    second_pulse = data_fall + data_ramp + SETTLE_NS
    end_at = second_pulse + clock_ramp + widest + settle
    for start in (first_pulse, second_pulse):
        points += [(_time(start), base), (f"{{{_time(start)}+pa}}", peak), (f"{{{_time(start)}+pa+ph}}", peak),
                   (f"{{{_time(start)}+2*pa+ph}}", base)]
    data_wave = _pwl([("0", "0"), (_time(data_rise), "0"), (_time(data_rise + data_ramp), "{vdd}"),
                      (_time(data_fall), "{vdd}"), (_time(data_fall + data_ramp), "0")])
    ramp = _time(clock_ramp)
    circuit = [f".param cload={load:g}f pa={_time(clock_ramp)} ph={_time(widest)} pv={vdd:g}"]
    circuit += _circuit(plan, {clock: _pwl(points), data: data_wave})

    one, zero = (1, 0) if polarity else (0, 1)
    conditions = [f"(qc {'>' if one else '<'} {((1 - STORED_SHARE) if one else STORED_SHARE) * vdd:g})",
                  f"(qe {'>' if zero else '<'} {((1 - STORED_SHARE) if zero else STORED_SHARE) * vdd:g})"]
    run = ["setplot const",
           f"if value < {ramp}", f"let pa = ({ramp} + value) / 2", f"let ph = {TINY_S:g}",
           "else", f"let pa = {ramp}", f"let ph = value - {ramp} + {TINY_S:g}", "end",
           f"let pv = {vdd:g} * pa / {ramp}",
           "alterparam pa = $&pa", "alterparam ph = $&ph", "alterparam pv = $&pv",
           "reset", _tran(end_at + QUIET_NS)]
    # both stores are timed from the rising clock edge of the pulse, the opening one of a high pulse and the
    # closing one of a low pulse, and a narrow pulse must not push either beyond PUSHOUT of the widest pulse's
    half = 0.5 * vdd
    delays = []
    for number, (start, shown) in enumerate(((first_pulse, one), (second_pulse, zero)), 1):
        edge = "rise" if shown else "fall"
        delays.append(f"trig v({clock}) val={half:g} td={_time(start)} rise=1 "
                      f"targ v({output}) val={half:g} td={_time(start)} {edge}=1")
    reference = ["let value = high", *run,
                 f"meas tran r1 {delays[0]}", f"meas tran r2 {delays[1]}",
                 'set r1text = "$&r1"', 'set r2text = "$&r2"', "setplot const", "destroy all",
                 "let reference = $r1text", "let reference2 = $r2text"]
    trial = run + [f"meas tran qc find v({output}) at={_time(data_fall)}",
                   f"meas tran qe find v({output}) at={_time(end_at)}",
                   "set passed = 0", f"if {' & '.join(conditions)}",
                   f"meas tran p1 {delays[0]}", f"meas tran p2 {delays[1]}",
                   f"if (p1 <= {PUSHOUT:g} * reference) & (p2 <= {PUSHOUT:g} * reference2)",
                   "set passed = 1", "end", "end"] + _close_trial(False)
    control, names = _search_control(window_ns, steps, trial, reference, False, resolution(clock_ramp))
    control += [echo("reference2", "reference2")]
    names.append("reference2")
    return Job(name=f"pulse_{level}_slew{clock_index}",
               title=f"* {plan.cell}: {level} pulse of {clock} at clock slew {slews[clock_index]:g} ns",
               circuit=circuit, control=control, expect=names)


def worse(searched: list) -> SearchResult:
    """Of the searches of one point after different histories, the one with the greater passing value, which
    constrains the data edge more."""
    return max(searched, key=lambda result: result.value)


def read_search(figures: dict, where: str) -> SearchResult:
    window = figures["window_low"] * 1e9, figures["window_high"] * 1e9
    start = figures["start_low"] * 1e9, figures["start_high"] * 1e9
    ends = figures["high_end"], figures["low_end"]
    verdicts = {(1, 1): "both ends pass", (0, 0): "both ends fail", (0, 1): "the low end passes and the high end fails"}
    from_window = start == window
    if ends == (0, 1) or (from_window and ends != (1, 0)):
        verdict = verdicts.get(ends, f"the ends give {ends}")
        span = "window" if from_window else f"start bracket {start[0]:g} to {start[1]:g} ns in the window"
        raise SequentialError(f"{where}: the {span} {window[0]:g} to {window[1]:g} ns does not bracket the "
                              f"boundary; {verdict}")
    missed = ends != (1, 0)
    if missed:
        # the start bracket lies on one side of the boundary, and the window's end on that side must not
        side = "low" if ends == (1, 1) else "high"
        reached = start[0] == window[0] if side == "low" else start[1] == window[1]
        if reached or figures["checked"] == ends[0]:
            verdict = "both ends pass" if side == "low" else "both ends fail"
            raise SequentialError(f"{where}: the start bracket {start[0]:g} to {start[1]:g} ns did not hold, and "
                                  f"the window {window[0]:g} to {window[1]:g} ns does not bracket the boundary "
                                  f"either; {verdict}")
        if figures["missed"] != 1:
            raise SequentialError(f"{where}: the start bracket did not hold, but the search did not widen it")
    steps, limit = int(figures["steps"]), int(figures["limit"])
    if steps > limit or limit > MAX_STEPS:
        raise SequentialError(f"{where}: the search took {steps} of {limit} steps (at most {MAX_STEPS})")
    if (figures["low_known"], figures["high_known"]) != (1, 1):
        raise SequentialError(f"{where}: the search ended on a bracket with an end that was never simulated")
    width = figures["high"] - figures["low"]
    if steps < limit and width > figures["resolution"] * (1 + 1e-6):
        raise SequentialError(f"{where}: the search stopped after {steps} of {limit} steps on a bracket of "
                              f"{width:.4g} s, wider than {figures['resolution']:.4g} s")
    result = SearchResult(figures["high"], figures["low"], steps, figures.get("reference"),
                          start=None if from_window else (start[0] * 1e-9, start[1] * 1e-9), missed=missed)
    if "delay" in figures:
        result.delay = figures["delay"]
        if result.delay <= 0 or result.reference is None or result.reference <= 0:
            raise SequentialError(f"{where}: delay {result.delay:.4g} s at the boundary, reference "
                                  f"{result.reference} s")
    return result


# leakage of every static state

def leakage_states(state: dict, inputs: list[str]) -> list[dict]:
    """Every input vector with each stored value that can hold in it."""
    held = state.get("held", {})
    found = []
    for vector in logic.states([pin for pin in inputs if pin not in held]):
        for stored in (0, 1):
            if state["kind"] == "latch" and vector[state["clock"]] and vector[state["data"]] != stored:
                continue
            found.append({**vector, **held, "IQ": stored})
    return found


def leakage_job(plan, corner) -> Job:
    """One transient that sets each state with the clock and then averages the currents of a quiet interval."""
    slews, _ = _grids()
    state = plan.state
    clock, data, output = state["clock"], state["data"], watched(state)
    inputs = [pin for pin, direction in plan.sheet.pins.items() if direction == "input"]
    ramp = slews[_middle(slews)] * RAMP_PER_SLEW
    states = leakage_states(state, inputs)
    levels = {clock: 0, data: 0}
    waves = {clock: [("0", "0")], data: [("0", "0")]}
    time = START_NS
    sources = [pin for pin, direction in plan.sheet.pins.items() if direction in ("power", "ground", "input")]
    figures = _Figures()

    def move(pin, value):
        nonlocal time
        if levels[pin] != value:
            waves[pin] += [(_time(time), _level(levels[pin])), (_time(time + ramp), _level(value))]
            levels[pin] = value
            time += ramp + SETTLE_NS

    for number, vector in enumerate(states):
        stored = vector["IQ"]
        move(clock, 0)
        move(data, stored)
        move(clock, 1)
        move(clock, vector[clock])
        move(data, vector[data])
        begin = time + LEAKAGE_SETTLE_US * 1e3
        time = begin + LEAKAGE_AVERAGE_US * 1e3
        figures.measure(f"{number}.stored", f"find v({output}) at={_time(begin)}")
        for pin in sources:
            figures.measure(f"{number}.{pin}", f"avg i(v{pin}) from={_time(begin)} to={_time(time)}")
    # the trapezoidal rule rings on steps this long, and Gear's method does not
    circuit = [".option method=gear"]
    circuit += _circuit(plan, {pin: _pwl(points) for pin, points in waves.items()}, load=False)
    control = [_tran(time + QUIET_NS, f"{LEAKAGE_STEP_US}u")] + figures.lines
    return Job(name="leakage", title=f"* {plan.cell}: leakage of {len(states)} states", circuit=circuit,
               control=control, expect=figures.names)


def _data_arc(state: dict, output: str) -> logic.Arc:
    sense = "positive_unate" if state["outputs"][output] else "negative_unate"
    return logic.Arc(state["data"], output, sense, (((state["clock"], 1),),))


def _data_job(plan, corner, output: str, slew_index: int) -> Job:
    """A latch's data arc, taken with combinational's own deck while the latch is open."""
    return combinational.arc_job(plan.cell, plan.sheet.pins, _data_arc(plan.state, output),
                                 {**plan.state.get("held", {}), plan.state["clock"]: 1}, slew_index, corner.vdd,
                                 range(len(combinational.LOADS_FF)))


def _histories(state: dict) -> tuple:
    return HISTORIES if state["kind"] == "latch" else (None,)


def _levels(state: dict) -> tuple:
    return ("high",) if state["kind"] == "latch" else ("high", "low")


# the hooks of cells.characterise

def jobs(plan, corner) -> list:
    """The runs of one cell: Jobs, and a Follow for each constraint point that starts from others."""
    slews, _ = _grids()
    state = plan.state
    found = [clock_q_job(plan, corner, index) for index in range(len(slews))]
    if state["kind"] == "latch":
        for output in state["outputs"]:
            found += [_data_job(plan, corner, output, index) for index in range(len(slews))]
    for check in CHECKS:
        for edge in EDGES:
            for history in _histories(state):
                for point in constraint_points():
                    if constraint_sources(*point):
                        found.append(constraint_follow(plan, corner, check, edge, *point, history))
                    else:
                        found.append(constraint_job(plan, corner, check, edge, *point, history=history))
    for level in _levels(state):
        found += [pulse_job(plan, corner, level, index) for index in CONSTRAINT_SLEWS]
    found.append(leakage_job(plan, corner))
    return found


def assemble(plan, corner, figures_by_job: dict, result) -> SequentialResult:
    slews, loads = _grids()
    state, vdd = plan.state, corner.vdd
    made = SequentialResult(result.cell, result.kind, result.area_um2, result.pins, result.function, state)

    def figures_of(name: str) -> dict:
        if name not in figures_by_job:
            raise SequentialError(f"run {name} gave no figures")
        return figures_by_job[name]

    figures = figures_of("leakage")
    inputs = [pin for pin, direction in plan.sheet.pins.items() if direction == "input"]
    output = watched(state)
    currents = {}
    for number, vector in enumerate(leakage_states(state, inputs)):
        stored = vector.pop("IQ")
        outputs = {pin: stored if polarity else 1 - stored for pin, polarity in state["outputs"].items()}
        condition = logic.condition({**vector, **outputs})
        shown = figures[f"{number}.stored"]
        if abs(shown - outputs[output] * vdd) > SETTLED_SHARE * vdd:
            raise SequentialError(f"leakage: {output} is at {shown:.4g} V in state {condition}, so the clock "
                                  f"did not set it")
        power = combinational.leakage_power(figures, number, plan.sheet.pins, vector, vdd)
        if power <= 0:
            raise SequentialError(f"leakage: state {condition} draws {power:.4g} W, which is not a leakage")
        made.leakage.append(({**vector, **outputs}, power))
        currents[(vector[state["clock"]], vector[state["data"]], stored)] = \
            combinational.supply_current(figures, number, plan.sheet.pins)

    for index in range(len(slews)):
        _read_clock_q(made, plan, corner, index, figures_of(f"clock_q_slew{index}"),
                      currents, f"clock-to-Q at clock slew {slews[index]:g} ns")

    if state["kind"] == "latch":
        # the latch is open, so the stored value follows the data
        low, high = currents[(1, 0, 0)], currents[(1, 1, 1)]
        leakage = {"rise": (low, high), "fall": (high, low)}
        for output in state["outputs"]:
            arc = _data_arc(state, output)
            tables = combinational.Tables()
            for index in range(len(slews)):
                name = _data_job(plan, corner, output, index).name
                try:
                    part = combinational.arc_figures(figures_of(name), arc, index, vdd, range(len(loads)), name,
                                                     leakage)
                except combinational.MeasureError as error:
                    raise SequentialError(str(error)) from None
                for kind in ("delay", "slew", "energy"):
                    for edge in EDGES:
                        getattr(tables, kind)[edge].update(getattr(part, kind)[edge])
            made.data_q[output] = tables

    for check in CHECKS:
        for edge in EDGES:
            table = made.constraints.setdefault((check, edge), {})
            for data_index in CONSTRAINT_SLEWS:
                for clock_index in CONSTRAINT_SLEWS:
                    searched = []
                    for history in _histories(state):
                        where = _describe(plan, check, edge, data_index, clock_index, history)
                        found = read_search(figures_of(constraint_name(check, edge, data_index, clock_index,
                                                                       history)), where)
                        # the printed figures carry six digits
                        if found.delay is not None and found.delay > PUSHOUT * found.reference * (1 + 1e-5):
                            raise SequentialError(f"{where}: the delay at the boundary, {found.delay:.4g} s, is "
                                                  f"more than {PUSHOUT:g} times the relaxed {found.reference:.4g} s")
                        searched.append(found)
                    table[(data_index, clock_index)] = worse(searched)

    for level in _levels(state):
        made.pulses[level] = {index: read_search(figures_of(f"pulse_{level}_slew{index}"),
                                                 f"{level} pulse width at clock slew {slews[index]:g} ns")
                              for index in CONSTRAINT_SLEWS}
    return made


# Liberty

def _list(values) -> str:
    return ", ".join(f"{value:.6g}" for value in values)


def _table(name: str, template: str, rows: list, index_1, index_2=None, indent: str = "        ") -> list[str]:
    lines = [f"{indent}{name} ({template}) {{", f'{indent}  index_1 ("{_list(index_1)}");']
    if index_2 is not None:
        lines.append(f'{indent}  index_2 ("{_list(index_2)}");')
    lines.append(f"{indent}  values ( \\")
    for number, row in enumerate(rows):
        lines.append(f'{indent}    "{_list(row)}"' + (", \\" if number < len(rows) - 1 else " \\"))
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def _template_names() -> tuple[str, str, str]:
    slews, _ = _grids()
    count = len(CONSTRAINT_SLEWS)
    return (f"constraint_template_{count}x{count}", f"mpw_template_{count}",
            f"passive_energy_template_{len(slews)}")


def templates() -> list[str]:
    slews, _ = _grids()
    if list(CONSTRAINT_SLEWS) != sorted(set(CONSTRAINT_SLEWS)):
        raise SequentialError(f"CONSTRAINT_SLEWS {CONSTRAINT_SLEWS} must increase")
    constraint, pulse, energy = _template_names()
    index = f'    index_1 ("{_list(slews[i] for i in CONSTRAINT_SLEWS)}");'
    return [f"  lu_table_template ({constraint}) {{",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            index,
            index.replace("index_1", "index_2"),
            "  }",
            f"  lu_table_template ({pulse}) {{",
            "    variable_1 : constrained_pin_transition;",
            index,
            "  }",
            f"  power_lut_template ({energy}) {{",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{_list(slews)}");',
            "  }"]


def _grid_rows(values: dict, scale: float) -> list:
    slews, loads = _grids()
    return [[values[Point(slew, load)] * scale for load in range(len(loads))] for slew in range(len(slews))]


def _arc_lines(related: str, sense: str, kind: str, tables) -> list[str]:
    from tilesieve.char.liberty import DELAY_TEMPLATE, ENERGY_TEMPLATE
    slews, loads = _grids()
    axes = (slews, [load / 1000 for load in loads])
    lines = ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
             f"        timing_type : {kind};"]
    for name, edge, source in (("cell_rise", "rise", tables.delay), ("rise_transition", "rise", tables.slew),
                               ("cell_fall", "fall", tables.delay), ("fall_transition", "fall", tables.slew)):
        lines += _table(name, DELAY_TEMPLATE, _grid_rows(source[edge], 1e9), *axes)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{related}";']
    for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        lines += _table(name, ENERGY_TEMPLATE, _grid_rows(tables.energy[edge], 1e12), *axes)
    lines.append("      }")
    return lines


def _capacitance_lines(result, pin: str) -> list[str]:
    slews, _ = _grids()
    if pin not in result.capacitance:
        raise SequentialError(f"{result.cell}: input {pin} has no measured capacitance")
    rise, fall = (result.capacitance[pin][edge] * 1e12 for edge in EDGES)
    return [f"      max_transition : {slews[-1]:g};", f"      capacitance : {(rise + fall) / 2:.6g};",
            f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};"]


def cell_lines(result) -> list[str]:
    """One cell group; times in ns, capacitances in pF, energies in pJ and leakage in pW."""
    slews, loads = _grids()
    state = result.state
    clock, data = state["clock"], state["data"]
    latch = state["kind"] == "latch"
    constraint, pulse, energy = _template_names()
    constraint_slews = [slews[index] for index in CONSTRAINT_SLEWS]
    if not result.leakage:
        raise SequentialError(f"{result.cell}: no leakage was measured")

    lines = [f"  cell ({result.cell}) {{", f"    area : {result.area_um2:.6g};",
             f"    cell_leakage_power : {sum(power for _, power in result.leakage) / len(result.leakage) * 1e12:.6g};"]
    for vector, power in result.leakage:
        lines += ["    leakage_power () {", f"      value : {power * 1e12:.6g};",
                  f'      when : "{logic.condition(vector)}";', "    }"]
    if latch:
        lines += ["    latch (IQ, IQN) {", f'      enable : "{clock}";', f'      data_in : "{data}";', "    }"]
    else:
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{clock}";', f'      next_state : "{data}";', "    }"]

    for pin, direction in result.pins.items():
        if pin == data:
            lines += [f"    pin ({pin}) {{", '      direction : "input";'] + _capacitance_lines(result, pin)
            # the data edges while the clock is low store nothing; an open latch's are its data arc's
            lines += ["      internal_power () {", f'        when : "!{clock}";']
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                values = [result.data_energy[edge][index] * 1e12 for index in range(len(slews))]
                lines += _table(name, energy, [values], slews)
            lines.append("      }")
            closing = "falling" if latch else "rising"
            for check in CHECKS:
                lines += ["      timing () {", f'        related_pin : "{clock}";',
                          f"        timing_type : {check}_{closing};"]
                for edge in EDGES:
                    found = result.constraints[(check, edge)]
                    rows = [[found[(data_index, clock_index)].value * 1e9 for data_index in CONSTRAINT_SLEWS]
                            for clock_index in CONSTRAINT_SLEWS]
                    lines += _table(f"{edge}_constraint", constraint, rows, constraint_slews, constraint_slews)
                lines.append("      }")
            lines.append("    }")
        elif pin == clock:
            lines += [f"    pin ({pin}) {{", '      direction : "input";', "      clock : true;"]
            lines += _capacitance_lines(result, pin)
            lines += ["      timing () {", f'        related_pin : "{clock}";',
                      "        timing_type : min_pulse_width;"]
            for level, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
                if level in result.pulses:
                    widths = [result.pulses[level][index].value * 1e9 for index in CONSTRAINT_SLEWS]
                    lines += _table(name, pulse, [widths], constraint_slews)
            lines += ["      }", "      internal_power () {"]
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                values = [result.clock_energy[edge][index] * 1e12 for index in range(len(slews))]
                lines += _table(name, energy, [values], slews)
            lines += ["      }", "    }"]
        elif pin in state.get("held", {}):
            # a pin held at a level has no arc or measured capacitance; the leakage states name its level
            lines += [f"    pin ({pin}) {{", '      direction : "input";', "    }"]
        elif direction == "output":
            lines += [f"    pin ({pin}) {{", '      direction : "output";',
                      f'      function : "{result.function[pin]}";', f"      max_capacitance : {loads[-1] / 1000:g};"]
            lines += _arc_lines(clock, "non_unate", "rising_edge", result.clock_q[pin])
            if latch:
                lines += _arc_lines(data, _data_arc(state, pin).sense, "combinational", result.data_q[pin])
            lines.append("    }")
    lines.append("  }")
    return lines
