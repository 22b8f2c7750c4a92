import klayout.db as db

from tilesieve.layout.draw import cell_width, gate_contact, landing, mos, new_cell, pin, rails, rule, wells, wire

WN = 0.30
WP = 0.45


def draw(layout, template):
    cell = new_cell(layout, "ti_tiehi", 3, template)
    rails(cell, template)
    wells(cell, template)

    # The right column of both devices goes on the Metal2 track between the
    # second and third sites, moved right where needed so that the PMOS Activ
    # keeps NW.c from the left side when the cell is laid alone.
    track = template.metal2_tracks(cell_width(cell))[2]
    pitch = rule("Cnt.a") + 2 * rule("Cnt.f") + rule("Gat.a2")
    first = max(track - pitch, rule("NW.c") + rule("Cnt.c") + rule("Cnt.a") / 2)
    nmos = mos(cell, template, "nmos", first, WN)
    pmos = mos(cell, template, "pmos", first, WP)
    gate = nmos.gates[0]
    wire(cell, template, "GatPoly", db.DBox(gate.left, gate.top, gate.right, pmos.gates[0].bottom))

    # diode-connected NMOS: drain to the gate, source to VSS
    contact = gate_contact(cell, template, gate.center().x)
    drain, source = nmos.pads
    wire(cell, template, "Metal1", db.DBox(drain.left, drain.bottom, drain.right, contact.top))
    wire(cell, template, "Metal1", db.DBox(drain.left, contact.bottom, contact.right, contact.top))
    wire(cell, template, "Metal1", db.DBox(source.left, 0, source.right, source.top))

    # PMOS: source to VDD, drain to HI on the nearest landing clear of the rail
    source, drain = pmos.pads
    wire(cell, template, "Metal1", db.DBox(source.left, source.bottom, source.right, template.height))
    limit = template.height - template.rail_width / 2 - rule("M1.b")
    pads = [landing(template, track, y) for y in template.metal1_tracks]
    pad = min((p for p in pads if p.top <= limit), key=lambda p: abs(p.center().y - drain.center().y))
    pin(cell, template, "HI", pad + drain)
    return cell
