# a layout source whose draw returns a cell of another name
from tilesieve.layout.draw import new_cell


def draw(layout, template):
    return new_cell(layout, "ti_case_other", 1, template)
