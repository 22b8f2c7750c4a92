import klayout.db as db

from tilesieve.layout import stage
from tilesieve.layout.draw import (diffusion, diffusion_contact, gate_poly, metal1_wire, new_cell, pin_shape,
                                   poly_contact, poly_wire, rails, rule, to_rail, unit_rows, wells)

WN = 0.30
WP = 0.45
SITES = 12

# x of the diffusion contact columns (c) and gates (g): clock inverter, input
# inverter, then the clocks' contacts K between D's gate and the stage's input
C0, G0, C1, G1 = 0.26, 0.515, 0.77, 1.025
K = 1.42
C2 = 1.81
D_CONTACT = 1.68

# output inverter, on its own Activ: the storage node's poly runs on from the
# stage's inverter gate at MID, under the stage's output column
C7, G6, C8 = 4.91, 5.165, 5.42


def draw(layout, template):
    cell = new_cell(layout, "ti_dlhq_ppc_1", SITES, template)
    rails(cell, template)
    wells(cell, template)
    rows = unit_rows(template, WN, WP)
    edge = rule("Cnt.a") / 2 + rule("Cnt.c")
    for kind in ("nmos", "pmos"):
        diffusion(cell, template, rows, kind, C0 - edge, C2 + stage.width() + edge)
        diffusion(cell, template, rows, kind, C7 - edge, C8 + edge)

    # clock inverter (GATE to GN) and input inverter (D to DN)
    pads = {}
    for kind in ("nmos", "pmos"):
        pads["GN", kind] = diffusion_contact(cell, template, rows, kind, C0)
        to_rail(cell, template, diffusion_contact(cell, template, rows, kind, C1), kind)
        to_rail(cell, template, diffusion_contact(cell, template, rows, kind, C7), kind)
        pads["Q", kind] = diffusion_contact(cell, template, rows, kind, C8)
    for x in (G0, G1, G6):
        gate_poly(cell, template, rows, x)

    # the stage: GATE opens the transmission gate's NMOS, GN its PMOS
    latch = stage.draw(cell, template, rows, C2, K, K)

    # GATE from the clock inverter's gate, GN from its output
    gate0 = poly_contact(cell, template, rows, G0 + 0.10, stage.LOW + 0.03, along_x=False)
    gate_k = poly_contact(cell, template, rows, K, stage.LOW)
    gn = poly_contact(cell, template, rows, K, stage.CROSS)
    metal1_wire(cell, template, C0, pads["GN", "nmos"].center().y, C0, pads["GN", "pmos"].center().y)
    metal1_wire(cell, template, C0, stage.CROSS, gn.center().x, stage.CROSS)

    # XB, the stage's output, to the feedback gate
    c6 = latch.x["c6"]
    metal1_wire(cell, template, c6, latch.output["nmos"].center().y, c6, latch.output["pmos"].center().y)
    metal1_wire(cell, template, latch.feedback.center().x, stage.MID, c6, stage.MID)

    # the storage node on to the output inverter's gate
    poly_wire(cell, template, latch.x["g5"], stage.MID, G6, stage.MID)

    # pins
    half = rule("M1.a") / 2
    q_column = db.DBox(C8 - half, pads["Q", "nmos"].center().y, C8 + half, pads["Q", "pmos"].center().y)
    pin_shape(cell, template, "Q", [pads["Q", "nmos"], pads["Q", "pmos"], q_column,
                                     db.DBox(5.135, stage.MID - 0.105, C8 + half, stage.MID + 0.105)],
              (5.28, stage.MID))
    gate_wire = db.DBox(gate0.left, 0.735, gate_k.right, 0.945)
    pin_shape(cell, template, "GATE", [gate0, gate_k, gate_wire, db.DBox(0.815, 0.735, 1.105, 0.945)], (0.96, 0.84))
    d_gate = poly_contact(cell, template, rows, G1 - 0.10, D_CONTACT)
    pin_shape(cell, template, "D", [d_gate, db.DBox(0.55, 1.575, 1.105, 1.785)], (0.96, 1.68))
    return cell
