# a layout source whose draw returns no cell
def draw(layout, template):
    return "ti_case_not_a_cell"
