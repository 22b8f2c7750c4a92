from tilesieve.layout.draw import new_cell, rails, wells


def draw(layout, template):
    cell = new_cell(layout, "ti_fill_1", 1, template)
    rails(cell, template)
    wells(cell, template)
    return cell
