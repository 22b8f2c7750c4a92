# a layout source that defines no draw function
from tilesieve.layout.draw import new_cell


def drawing(layout, template):
    return new_cell(layout, "ti_case_no_draw", 1, template)
