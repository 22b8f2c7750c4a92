import math

import klayout.db as db

from tilesieve.layout.draw import contacts, new_cell, rails, rule, wells, wire


def draw(layout, template):
    height = template.height
    activ_margin = template.side_margins["Activ"]

    # Each side keeps a pSD strip of pSD.a for the next cell's PMOS, because at
    # the end of a row no neighbour widens it. The NWell tie therefore sits
    # pSD.a + pSD.d1 from each side, or NW.e if that is larger.
    tie_side = max(template.nwell_tie_side, rule("NW.e"), rule("pSD.a") + rule("pSD.d1"), activ_margin)
    tie_width = max(rule("Act.a"), rule("Cnt.a") + 2 * rule("Cnt.c"))
    sites = math.ceil((2 * tie_side + tie_width) / template.site_width - 1e-9)
    cell = new_cell(layout, "ti_tap", sites, template)
    width = sites * template.site_width

    # NWell tie, N+ Activ with no pSD over it. A pSD bar of pSD.a stays along
    # the top edge above the cut-out, so that taps in rows above and below each
    # other, at any offset, meet in one band of pSD and not in two strips that
    # touch at a corner.
    psd_gap = rule("pSD.d1")
    top = min(height - rule("NW.e"), height - rule("pSD.a") - psd_gap)
    ntap = db.DBox(tie_side, template.nwell_bottom + rule("NW.e"), width - tie_side, top)
    cutout = db.DBox(ntap.left - psd_gap, template.psd_bottom, ntap.right + psd_gap, top + psd_gap)
    rails(cell, template)
    wells(cell, template, psd_cutouts=[cutout])
    wire(cell, template, "Activ", ntap)
    vdd = contacts(cell, template, ntap.enlarged(-rule("Cnt.c"), -rule("Cnt.c")))
    pad = vdd.enlarged(rule("M1.c1"), rule("M1.c1"))
    wire(cell, template, "Metal1", db.DBox(pad.left, pad.bottom, pad.right, height))

    # substrate tie, P+ Activ under its own pSD in the PWell. Its pSD keeps
    # pSD.j from an NFET gate of the next cell and half of pSD.b from the
    # mirrored tap of a row flipped about VSS.
    psd_side = max(rule("pSD.j"), rule("pSD.d")) - activ_margin
    psd = db.DBox(psd_side, max(rule("pSD.b") / 2, rule("pSD.j") - template.nmos_band[0]),
                  width - psd_side, template.psd_bottom - rule("pSD.b"))
    enclosure = rule("pSD.c1")
    ptap = psd.enlarged(-enclosure, -enclosure)
    ptap.top = min(ptap.top, template.nwell_bottom - rule("NW.f"))
    wire(cell, template, "pSD", psd)
    wire(cell, template, "Activ", ptap)
    vss = contacts(cell, template, ptap.enlarged(-rule("Cnt.c"), -rule("Cnt.c")))
    pad = vss.enlarged(rule("M1.c1"), rule("M1.c1"))
    wire(cell, template, "Metal1", db.DBox(pad.left, 0, pad.right, pad.top))
    return cell
