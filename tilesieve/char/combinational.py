"""Delay, slew, energy and pin capacitance of combinational arcs, and leakage of every static state."""

from dataclasses import dataclass, field

from tilesieve.char import logic
from tilesieve.char.spice import STOP_OFFSET_NS, Job, echo, seconds

SLEWS_NS = (0.01, 0.035, 0.11, 0.36, 1.2)
LOADS_FF = (0.5, 1.5, 4.0, 11.0, 32.0)
# input ramps are straight, so the 20% to 80% slew is 0.6 of the whole ramp
RAMP_PER_SLEW = 1 / 0.6
START_NS = 0.2
QUIET_NS = 0.05
# settling time after a ramp, long enough for the weakest output at the largest load and the slow corner
SETTLE_NS = 0.6
SETTLE_NS_PER_FF = 0.15
# an output is settled when it lies within this share of the supply of its rail at the end of a window;
# the charge still to come is then below 0.1% of the load's, so the energy misses little of it
SETTLED_SHARE = 0.001
CAPACITANCE_SLEW = 2  # index of the input slew at which pin capacitance is taken


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    slew: int
    load: int


@dataclass
class Tables:
    """Both output edges of one arc over the slew and load grid, in seconds, farads and joules."""
    delay: dict = field(default_factory=lambda: {"rise": {}, "fall": {}})
    slew: dict = field(default_factory=lambda: {"rise": {}, "fall": {}})
    energy: dict = field(default_factory=lambda: {"rise": {}, "fall": {}})
    capacitance: dict = field(default_factory=dict)  # input edge: farads


def windows(slew_ns: float, load_ff: float) -> tuple[float, float, float, float]:
    """Ramp, start of the second edge and stop time, in ns, of one table point."""
    ramp = slew_ns * RAMP_PER_SLEW
    settle = SETTLE_NS + SETTLE_NS_PER_FF * load_ff
    second = START_NS + ramp + settle
    return ramp, START_NS, second, second + ramp + settle


def output_edges(sense: str) -> tuple[str, str]:
    """Output edges caused by the input rising and then falling."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def arc_circuit(cell: str, pins: dict, arc: logic.Arc, side: dict, slew_ns: float) -> list[str]:
    """Sources, load and instance of one arc's deck; cload, t1 and t2 are parameters of each table point."""
    ramp, _, second, _ = windows(slew_ns, LOADS_FF[0])
    lines = [f".param ramp={seconds(ramp)} cload={LOADS_FF[0]:g}f t1={seconds(START_NS)} t2={seconds(second)}"]
    for pin, direction in pins.items():
        if direction == "power":
            lines.append(f"v{pin} {pin} 0 {{vdd}}")
        elif direction == "ground":
            lines.append(f"v{pin} {pin} 0 0")
        elif pin == arc.related:
            lines.append(f"v{pin} {pin} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp}} 0)")
        elif direction == "input":
            lines.append(f"v{pin} {pin} 0 {'{vdd}' if side.get(pin) else '0'}")
    lines.append(f"cload {arc.output} 0 {{cload}}")
    lines.append(f"x1 {' '.join(pins)} {cell}")
    return lines


def arc_control(pins: dict, arc: logic.Arc, slew_ns: float, load_indices, vdd: float) -> tuple[list[str], list[str]]:
    """Control lines that sweep the loads of one input slew, and the figure names that they print."""
    power = [pin for pin, direction in pins.items() if direction == "power"]
    ground = [pin for pin, direction in pins.items() if direction == "ground"]
    if len(power) != 1 or len(ground) != 1:
        raise MeasureError(f"an arc needs exactly one power and one ground pin, not {power} and {ground}")
    supply, sink = f"v{power[0]}", f"v{ground[0]}"
    first, second = output_edges(arc.sense)
    lines, names = [], []
    for index in load_indices:
        load = LOADS_FF[index]
        ramp, t1, t2, stop = windows(slew_ns, load)
        step = min(5.0, ramp * 1000 / 10)
        # the run goes a little past the last window, so that every measurement lies inside it
        lines += [f"alterparam cload={load:g}f",
                  f"alterparam t2={seconds(t2)}",
                  "reset",
                  f"tran 1p {seconds(stop + QUIET_NS + STOP_OFFSET_NS)} 0 {step:.4g}p"]
        for edge, (begin, end), cross in ((first, (t1, t2), "rise"), (second, (t2, stop), "fall")):
            key = f"{index}.{edge}"
            out_cross = "rise" if edge == "rise" else "fall"
            low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
            half = 0.5 * vdd
            lines += [
                f"meas tran d{index}{edge[0]} trig v({arc.related}) val={half:g} {cross}=1 "
                f"targ v({arc.output}) val={half:g} {out_cross}=1",
                f"meas tran s{index}{edge[0]} trig v({arc.output}) val={low:g} {out_cross}=1 "
                f"targ v({arc.output}) val={high:g} {out_cross}=1",
                f"meas tran qs{index}{edge[0]} integ i({supply}) from={seconds(begin)} to={seconds(end)}",
                f"meas tran qg{index}{edge[0]} integ i({sink}) from={seconds(begin)} to={seconds(end)}",
                f"meas tran qi{index}{edge[0]} integ i(v{arc.related}) from={seconds(begin)} to={seconds(end)}",
                f"meas tran v{index}{edge[0]} find v({arc.output}) at={seconds(end)}",
            ]
            for kind in ("d", "s", "qs", "qg", "qi", "v"):
                vector = f"{kind}{index}{edge[0]}"
                lines.append(echo(f"{key}.{kind}", vector))
                names.append(f"{key}.{kind}")
    return lines, names


def arc_job(cell: str, pins: dict, arc: logic.Arc, side: dict, slew_index: int, vdd: float,
            load_indices=range(len(LOADS_FF)), tag: str = "") -> Job:
    slew_ns = SLEWS_NS[slew_index]
    control, names = arc_control(pins, arc, slew_ns, load_indices, vdd)
    side_text = logic.condition(side) or "no side input"
    return Job(name=f"arc_{arc.related}_{arc.output}{tag}_slew{slew_index}",
               title=f"* {cell}: {arc.related} to {arc.output} ({arc.sense}, {side_text}), input slew {slew_ns} ns",
               circuit=arc_circuit(cell, pins, arc, side, slew_ns), control=control, expect=names)


def arc_figures(figures: dict, arc: logic.Arc, slew_index: int, vdd: float, load_indices, where: str,
                leakage: dict) -> Tables:
    """Delay, slew, internal energy and input charge of one slew's loads, from the printed figures.

    leakage gives the supply current of the static state before and after each input edge
    ({"rise": (before, after), "fall": (before, after)}, by input edge), from their operating points.
    """
    tables = Tables()
    first, second = output_edges(arc.sense)
    for index in load_indices:
        load = LOADS_FF[index] * 1e-15
        ramp, t1, t2, stop = windows(SLEWS_NS[slew_index], LOADS_FF[index])
        for edge, input_edge, (begin, end) in ((first, "rise", (t1, t2)), (second, "fall", (t2, stop))):
            key = f"{index}.{edge}"
            final = figures[f"{key}.v"]
            target = vdd if edge == "rise" else 0.0
            if abs(final - target) > SETTLED_SHARE * vdd:
                raise MeasureError(f"{where}: {arc.output} is at {final:.4g} V at the end of the {edge} window "
                                   f"at load {LOADS_FF[index]} fF, not settled at {target:g} V")
            point = Point(slew_index, index)
            delay, slew = figures[f"{key}.d"], figures[f"{key}.s"]
            if slew <= 0:
                raise MeasureError(f"{where}: {edge} slew {slew:.4g} s at load {LOADS_FF[index]} fF "
                                   f"is not a real transition")
            tables.delay[edge][point] = delay
            tables.slew[edge][point] = slew
            tables.energy[edge][point] = internal_energy(figures, key, vdd, load, begin, end, ramp,
                                                         leakage[input_edge])
            if index == min(load_indices):
                # charge into the pin over the window from its edge to the next, once the cell has settled;
                # the source's current is counted into its + node
                charge = -figures[f"{key}.qi"]
                tables.capacitance[input_edge] = charge / vdd if input_edge == "rise" else -charge / vdd
    return tables


def internal_energy(figures: dict, key: str, vdd: float, load: float, begin: float, end: float,
                    ramp: float, currents: tuple) -> float:
    """Supply energy of one output edge less leakage and less half of the load's CV2.

    The supply energy is VDD times the mean of the charge that enters at VDD and the charge that
    leaves at VSS, so each output edge, rising or falling, carries half of the load's CV2, and a
    rise and a fall together carry all of it, as signoff's arcs check counts them. Leakage before
    and after the edge is split at the middle of the input ramp. The leakage currents of the two
    static states are best taken from their operating points: near the end of a window a slow
    output still draws its charging current, which is no leakage.
    """
    drawn = -figures[f"{key}.qs"]
    returned = figures[f"{key}.qg"]
    middle = begin + ramp / 2
    before, after = currents
    leakage = vdd * (before * (middle - begin) + after * (end - middle)) * 1e-9
    return vdd * (drawn + returned) / 2 - leakage - 0.5 * load * vdd * vdd


def leakage_job(cell: str, pins: dict, inputs: list[str], vdd: float, name: str = "leakage") -> tuple[Job, list]:
    """One operating point for every state of the inputs, in one process, with the level of every output."""
    circuit, control, names = [], [], []
    for pin, direction in pins.items():
        if direction == "power":
            circuit.append(f"v{pin} {pin} 0 {{vdd}}")
        elif direction in ("ground", "input"):
            circuit.append(f"v{pin} {pin} 0 0")
    circuit.append(f"x1 {' '.join(pins)} {cell}")
    states = list(logic.states(inputs))
    sources = [pin for pin, direction in pins.items() if direction in ("power", "ground", "input")]
    outputs = [pin for pin, direction in pins.items() if direction == "output"]
    for number, state in enumerate(states):
        for pin in inputs:
            control.append(f"alter v{pin} dc={vdd if state[pin] else 0:g}")
        control.append("op")
        for pin in sources:
            control.append(f"let p{number}_{pin} = i(v{pin})")
            control.append(echo(f"{number}.{pin}", f"p{number}_{pin}"))
            names.append(f"{number}.{pin}")
        for pin in outputs:
            control.append(f"let o{number}_{pin} = v({pin})")
            control.append(echo(f"{number}.{pin}.level", f"o{number}_{pin}"))
            names.append(f"{number}.{pin}.level")
    return Job(name=name, title=f"* {cell}: leakage of {len(states)} states", circuit=circuit,
               control=control, expect=names), states


def supply_current(figures: dict, number: int, pins: dict) -> float:
    """Mean of the current entering at the supply and leaving at ground in one static state."""
    power = [pin for pin, direction in pins.items() if direction == "power"]
    ground = [pin for pin, direction in pins.items() if direction == "ground"]
    drawn = -sum(figures[f"{number}.{pin}"] for pin in power)
    returned = sum(figures[f"{number}.{pin}"] for pin in ground)
    return (drawn + returned) / 2


def check_levels(figures: dict, number: int, state: dict, functions: dict, vdd: float, where: str) -> dict:
    """The outputs that the function gives in one state, which the netlist must drive within 10% of the rail."""
    levels = {}
    for output, function in functions.items():
        level = int(function(state))
        seen = figures[f"{number}.{output}.level"]
        if abs(seen - level * vdd) > 0.1 * vdd:
            condition = logic.condition(state) or "its only state"
            raise MeasureError(f"{where}: in {condition} the function gives {output} = {level}, but the "
                               f"netlist drives it to {seen:.3g} V")
        levels[output] = level
    return levels


def leakage_power(figures: dict, number: int, pins: dict, state: dict, vdd: float) -> float:
    """Power that the supply and the inputs deliver in one static state, in watts."""
    power = 0.0
    for pin, direction in pins.items():
        if direction == "power":
            power -= vdd * figures[f"{number}.{pin}"]
        elif direction == "input" and state.get(pin):
            power -= vdd * figures[f"{number}.{pin}"]
    return power
