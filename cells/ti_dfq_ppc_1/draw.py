import klayout.db as db

from tilesieve.layout import stage
from tilesieve.layout.draw import (diffusion, diffusion_contact, gate_poly, metal1_wire, metal2_wire, new_cell,
                                   pin_shape, poly_contact, rails, rule, to_rail, unit_rows, via1, wells)

WN = 0.30
WP = 0.45
SITES = 20

# x of the diffusion contact columns (c) and gates (g): clock inverter, input
# inverter, the master's clock contacts K, the master stage from C2M
C0, G0, C1, G1 = 0.26, 0.515, 0.77, 1.025
K = 1.42
VIA = K + 0.05
C2M = 1.835

# between the master's inverter gate and the slave's input column: the master's
# output climbs from MID to HIGH at JOG_X, and the slave's clocks come down from
# Metal2 at CLOCK_X (CLK) and INVERTED_X (CN)
JOG_X = 4.425
CLOCK_X = 4.83
INVERTED_X = 5.285
C2S = 5.69

# output inverter, on its own Activ
C7, G6, C8 = 8.79, 9.045, 9.30

HIGH = 1.68
D_CONTACT = 1.76


def draw(layout, template):
    cell = new_cell(layout, "ti_dfq_ppc_1", SITES, template)
    rails(cell, template)
    wells(cell, template)
    rows = unit_rows(template, WN, WP)
    edge = rule("Cnt.a") / 2 + rule("Cnt.c")
    for kind in ("nmos", "pmos"):
        diffusion(cell, template, rows, kind, C0 - edge, C2S + stage.width() + edge)
        diffusion(cell, template, rows, kind, C7 - edge, C8 + edge)

    # clock inverter (CLK to CN), input inverter (D to DN), output inverter (SB to Q)
    pads = {}
    for kind in ("nmos", "pmos"):
        pads["CN", kind] = diffusion_contact(cell, template, rows, kind, C0)
        to_rail(cell, template, diffusion_contact(cell, template, rows, kind, C1), kind)
        to_rail(cell, template, diffusion_contact(cell, template, rows, kind, C7), kind)
        pads["Q", kind] = diffusion_contact(cell, template, rows, kind, C8)
    for x in (G0, G1, G6):
        gate_poly(cell, template, rows, x)

    # master: CN opens its transmission gate's NMOS, CLK its PMOS; slave the other way round
    master = stage.draw(cell, template, rows, C2M, K, K, c6=C2S)
    slave = stage.draw(cell, template, rows, C2S, CLOCK_X, INVERTED_X)

    # clocks into the master's compartment K
    metal1_wire(cell, template, C0, pads["CN", "nmos"].center().y, C0, pads["CN", "pmos"].center().y)
    metal1_wire(cell, template, C0, stage.LOW, K, stage.LOW)
    poly_contact(cell, template, rows, K, stage.LOW)
    clock0 = poly_contact(cell, template, rows, G0 + 0.10, stage.CROSS - 0.03, along_x=False)
    clock_k = poly_contact(cell, template, rows, K, stage.CROSS)

    # both clocks on to the slave in Metal2; the slave takes CLK low and CN high,
    # so each comes down beside its contact and crosses in Metal1
    via1(cell, template, VIA, stage.LOW)
    clock_via = via1(cell, template, VIA, stage.CROSS)
    metal2_wire(cell, template, VIA, stage.LOW, INVERTED_X)
    metal2_wire(cell, template, VIA, stage.CROSS, CLOCK_X)
    via1(cell, template, CLOCK_X, stage.CROSS, vertical=False)
    poly_contact(cell, template, rows, CLOCK_X, stage.LOW, along_x=False)
    metal1_wire(cell, template, CLOCK_X, stage.LOW, CLOCK_X, stage.CROSS)
    via1(cell, template, INVERTED_X, stage.LOW, vertical=False)
    poly_contact(cell, template, rows, INVERTED_X, stage.CROSS)
    metal1_wire(cell, template, INVERTED_X, stage.LOW, INVERTED_X, stage.CROSS)

    # MB: the master's feedback gate to the slave's input, over the master's
    # inverter gate at MID and over the slave's clock columns at HIGH
    metal1_wire(cell, template, master.feedback.center().x, stage.MID, JOG_X, stage.MID)
    metal1_wire(cell, template, JOG_X, stage.MID, JOG_X, HIGH)
    metal1_wire(cell, template, JOG_X, HIGH, C2S, HIGH)

    # SB: the slave's output column to its feedback gate and the output inverter
    sb = poly_contact(cell, template, rows, G6 - 0.085, stage.MID, along_x=False)
    c6s = slave.x["c6"]
    metal1_wire(cell, template, c6s, slave.output["nmos"].center().y, c6s, slave.output["pmos"].center().y)
    metal1_wire(cell, template, slave.feedback.center().x, stage.MID, sb.center().x, stage.MID)

    # pins
    half = rule("M1.a") / 2
    q_column = db.DBox(C8 - half, pads["Q", "nmos"].center().y, C8 + half, pads["Q", "pmos"].center().y)
    pin_shape(cell, template, "Q", [pads["Q", "nmos"], pads["Q", "pmos"], q_column,
                                     db.DBox(8.975, 1.575, C8 + half, 1.785)], (9.12, HIGH))
    clock_wire = db.DBox(clock0.left, 1.155, clock_k.right, stage.CROSS + half)
    pin_shape(cell, template, "CLK", [clock0, clock_wire, clock_k, clock_via,
                                       db.DBox(0.815, 1.155, 1.105, 1.365)], (0.96, 1.26))
    # D shares the Metal2 track at x = 0.96 with CLK. Its pin reaches up to
    # y = 1.90 so that a router can place D's via above CLK's with the Via1
    # variant whose end enclosure runs along the track.
    d_gate = poly_contact(cell, template, rows, G1 - 0.10, D_CONTACT)
    pin_shape(cell, template, "D", [d_gate, db.DBox(0.815, 1.575, 1.105, 1.90)], (0.96, HIGH))
    return cell
