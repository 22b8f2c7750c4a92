"""One PowerPC 603 style latch stage drawn column by column: transmission gate,
clocked feedback inverter and inverter, on one-finger unit devices.

The stage takes its input on the diffusion column c2 and drives its output on
c6. Two clocks reach it as poly wires under c2 from the compartment left of
c2: clock A at LOW turns the transmission gate's NMOS on, and clock B at
CROSS turns its PMOS on. The feedback inverter takes them the other way round,
so the clocks cross between the rows: B runs on in poly under the storage
column c3 to the feedback NMOS, and A reaches the feedback PMOS through a
Metal1 jumper over c3. The storage node's NMOS and PMOS drains are joined by
the inverter's gate rather than by a wire on c3, which leaves c3 open for that
jumper.
"""

from dataclasses import dataclass

import klayout.db as db

from tilesieve.layout.draw import (diffusion_contact, gate_poly, metal1_wire, poly_contact, poly_wire, rule,
                                   to_rail)

# heights between the device rows (µm)
LOW = 0.83  # clock A's poly wire and its contacts
STORE_LOW = 0.84  # the storage node from the NMOS drains to the inverter's gate
CROSS = 1.31  # clock B's poly wire, under the input and storage columns
MID = 1.26  # clock A's jumper over the storage column, and the output to the feedback gate
JOG = 1.70  # the feedback PMOS's gate turns towards its contact
STORE_HIGH = 2.025  # the storage node from the PMOS drains
STORE_HIGH_CONTACT = 1.96

# x of each column from the input column c2 (µm)
OFFSETS = {"c2": 0.0, "g2": 0.255, "k1": 0.34, "c3": 0.68, "g3": 0.935, "k2": 1.33, "g4": 1.725, "c5": 2.08,
           "g5": 2.335, "c6": 2.59}
# gate contacts beside the feedback and inverter gates, clear of their neighbours
FEEDBACK_CONTACT = 0.085
INVERTER_CONTACT = -0.085


@dataclass(frozen=True)
class Stage:
    x: dict  # x of each column
    feedback: db.DBox  # Metal1 pad of the feedback gate's contact, at MID
    output: dict  # Metal1 pads of the output column, by row


def width() -> float:
    return OFFSETS["c6"]


def draw(cell: db.Cell, template, rows: dict, c2: float, entry_a: float, entry_b: float,
         c6: float | None = None) -> Stage:
    """Draw one stage with its input column at c2; clocks A and B enter as poly wires from x = entry_a and entry_b.

    The output column c6 lies at its usual offset. A stage whose output is the
    input column of the next stage further right is given that column as c6,
    and its contacts are left to the next stage. The output is not wired to the
    feedback gate here.
    """
    x = {name: c2 + offset for name, offset in OFFSETS.items()}
    columns = ("c2", "c3", "c5", "c6")
    if c6 is not None:
        x["c6"] = c6
        columns = ("c2", "c3", "c5")

    pads = {}
    for kind in ("nmos", "pmos"):
        for name in columns:
            pads[name, kind] = diffusion_contact(cell, template, rows, kind, x[name])
        to_rail(cell, template, pads["c5", kind], kind)

    # input column
    metal1_wire(cell, template, x["c2"], pads["c2", "nmos"].center().y, x["c2"], pads["c2", "pmos"].center().y)

    # split gates: the transmission gate on g2, the feedback clock devices on g3
    gate_poly(cell, template, rows, x["g2"], ("nmos",), to=LOW)
    gate_poly(cell, template, rows, x["g2"], ("pmos",), to=CROSS)
    gate_poly(cell, template, rows, x["g3"], ("nmos",), to=CROSS)
    gate_poly(cell, template, rows, x["g3"], ("pmos",), to=JOG)
    poly_wire(cell, template, entry_a, LOW, x["k1"], LOW)
    poly_wire(cell, template, entry_b, CROSS, x["g3"], CROSS)
    poly_wire(cell, template, x["g3"], JOG, x["k2"], JOG)
    poly_wire(cell, template, x["k2"], JOG, x["k2"], MID)

    # clock A's jumper over the storage column
    poly_contact(cell, template, rows, x["k1"], LOW, along_x=False)
    poly_contact(cell, template, rows, x["k2"], MID)
    metal1_wire(cell, template, x["k1"], LOW, x["k1"], MID)
    metal1_wire(cell, template, x["k1"], MID, x["k2"], MID)

    # feedback data gate and inverter gate
    gate_poly(cell, template, rows, x["g4"])
    gate_poly(cell, template, rows, x["g5"])
    feedback = poly_contact(cell, template, rows, x["g4"] + FEEDBACK_CONTACT, MID)

    # storage node: both drains to the inverter's gate, which joins them
    low = poly_contact(cell, template, rows, x["g5"] + INVERTER_CONTACT, STORE_LOW, along_x=False)
    high = poly_contact(cell, template, rows, x["g5"] + INVERTER_CONTACT, STORE_HIGH_CONTACT, along_x=False)
    metal1_wire(cell, template, x["c3"], pads["c3", "nmos"].center().y, x["c3"], STORE_LOW)
    metal1_wire(cell, template, x["c3"], STORE_LOW, low.center().x, STORE_LOW)
    metal1_wire(cell, template, x["c3"], pads["c3", "pmos"].center().y, x["c3"], STORE_HIGH)
    metal1_wire(cell, template, x["c3"], STORE_HIGH, high.center().x, STORE_HIGH)

    output = {kind: pads["c6", kind] for kind in ("nmos", "pmos") if ("c6", kind) in pads}
    return Stage(x, feedback, output)
