import klayout.db as db

from tilesieve.layout.draw import landing, new_cell, pin, rails, rule, tie_devices, wells, wire

WN = 0.30
WP = 0.45


def draw(layout, template):
    cell = new_cell(layout, "ti_tiehi", 3, template)
    rails(cell, template)
    wells(cell, template)
    nmos, pmos, contact, track = tie_devices(cell, template, WN, WP)

    # diode-connected NMOS: drain to the gate, source to VSS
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
