import klayout.db as db

from tilesieve.layout.draw import landing, new_cell, pin, rails, rule, tie_devices, wells, wire

WN = 0.30
WP = 0.45


def draw(layout, template):
    cell = new_cell(layout, "ti_tielo", 3, template)
    rails(cell, template)
    wells(cell, template)
    nmos, pmos, contact, track = tie_devices(cell, template, WN, WP)

    # diode-connected PMOS: drain to the gate, source to VDD
    drain, source = pmos.pads
    wire(cell, template, "Metal1", db.DBox(drain.left, contact.bottom, drain.right, drain.top))
    wire(cell, template, "Metal1", db.DBox(drain.left, contact.bottom, contact.right, contact.top))
    wire(cell, template, "Metal1", db.DBox(source.left, source.bottom, source.right, template.height))

    # NMOS: source to VSS, drain to LO on the nearest landing clear of the rail
    source, drain = nmos.pads
    wire(cell, template, "Metal1", db.DBox(source.left, 0, source.right, source.top))
    limit = template.rail_width / 2 + rule("M1.b")
    pads = [landing(template, track, y) for y in template.metal1_tracks]
    pad = min((p for p in pads if p.bottom >= limit), key=lambda p: abs(p.center().y - drain.center().y))
    pin(cell, template, "LO", pad + drain)
    return cell
