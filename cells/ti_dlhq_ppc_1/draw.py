import klayout.db as db

from tilesieve.layout import stage
from tilesieve.layout.draw import (diffusion, diffusion_contact, gate_poly, metal1_wire, new_cell, pin_shape,
                                   poly_contact, rails, rule, to_rail, unit_rows, wells)

WN = 0.30
WP = 0.45
SITES = 10

# x of the diffusion contact columns (c) and gates (g): clock inverter, input
# inverter, then the clocks' contacts K between D's gate and the stage's input
C0, G0, C1, G1 = 0.26, 0.515, 0.77, 1.025
K = 1.42
C2 = 1.81
D_CONTACT = 1.68


def draw(layout, template):
    cell = new_cell(layout, "ti_dlhq_ppc_1", SITES, template)
    rails(cell, template)
    wells(cell, template)
    rows = unit_rows(template, WN, WP)
    edge = rule("Cnt.a") / 2 + rule("Cnt.c")
    for kind in ("nmos", "pmos"):
        diffusion(cell, template, rows, kind, C0 - edge, C2 + stage.width() + edge)

    # clock inverter (GATE to GN) and input inverter (D to DN)
    pads = {}
    for kind in ("nmos", "pmos"):
        pads["GN", kind] = diffusion_contact(cell, template, rows, kind, C0)
        to_rail(cell, template, diffusion_contact(cell, template, rows, kind, C1), kind)
    for x in (G0, G1):
        gate_poly(cell, template, rows, x)

    # the stage: GATE opens the transmission gate's NMOS, GN its PMOS
    latch = stage.draw(cell, template, rows, C2, K, K)

    # GATE from the clock inverter's gate, GN from its output
    gate0 = poly_contact(cell, template, rows, G0 + 0.10, stage.LOW + 0.03, along_x=False)
    gate_k = poly_contact(cell, template, rows, K, stage.LOW)
    gn = poly_contact(cell, template, rows, K, stage.CROSS)
    metal1_wire(cell, template, C0, pads["GN", "nmos"].center().y, C0, pads["GN", "pmos"].center().y)
    metal1_wire(cell, template, C0, stage.CROSS, gn.center().x, stage.CROSS)

    # Q to the feedback gate, and the pins
    half = rule("M1.a") / 2
    c6 = latch.x["c6"]
    q_column = db.DBox(c6 - half, latch.output["nmos"].center().y, c6 + half, latch.output["pmos"].center().y)
    q_wire = db.DBox(latch.feedback.left, stage.MID - half, c6 + half, stage.MID + half)
    pin_shape(cell, template, "Q", [latch.output["nmos"], latch.output["pmos"], q_column, q_wire, latch.feedback,
                                     db.DBox(4.175, stage.MID - 0.105, 4.465, stage.MID + 0.105)], (4.32, stage.MID))
    gate_wire = db.DBox(gate0.left, 0.735, gate_k.right, 0.945)
    pin_shape(cell, template, "GATE", [gate0, gate_k, gate_wire, db.DBox(0.815, 0.735, 1.105, 0.945)], (0.96, 0.84))
    d_gate = poly_contact(cell, template, rows, G1 - 0.10, D_CONTACT)
    pin_shape(cell, template, "D", [d_gate, db.DBox(0.55, 1.575, 1.105, 1.785)], (0.96, 1.68))
    return cell
