"""The row cells' parts in the test block, read from their datasheets."""

from pathlib import Path

from tilesieve import datasheet
from tilesieve.char import sequential

PARTS = ("sequential", "inverter", "buffer", "tiehi", "tielo", "tap", "fill")


class BlockError(ValueError):
    pass


def read_cells(cells: list[str], cells_dir: Path, gds: str | None) -> dict:
    """The datasheet and [state] of every cell, refusing a cell without its layout."""
    found = {}
    for cell in cells:
        if gds is not None and not Path(gds.format(cell=cell)).is_file():
            raise BlockError(f"{cell}: no layout at {gds.format(cell=cell)}; every row cell is laid out "
                             f"before the block (run tilesieve layout)")
        path = datasheet.path_of(cells_dir, cell)
        try:
            sheet = datasheet.read(path, cell)
            state = sequential.datasheet_state(cells_dir, cell)
            if state is not None:
                state = sequential.check_state(state, sheet)
        except (datasheet.DatasheetError, sequential.SequentialError) as error:
            raise BlockError(f"{cell}: {error}") from None
        found[cell] = (sheet, state)
    return found


def roles(found: dict) -> dict:
    """Each cell's part in the block. A cell that fits none is refused, so none is left out unseen."""
    parts = {part: [] for part in PARTS}
    for cell, (sheet, state) in found.items():
        inputs = [pin for pin, direction in sheet.pins.items() if direction == "input"]
        outputs = [pin for pin, direction in sheet.pins.items() if direction == "output"]
        function = sheet.function.get(outputs[0], "").replace(" ", "") if len(outputs) == 1 else None
        if sheet.kind is not None:
            parts[sheet.kind].append(cell)
        elif state is not None:
            parts["sequential"].append(cell)
        elif len(inputs) == 1 and function == f"!{inputs[0]}":
            parts["inverter"].append(cell)
        elif len(inputs) == 1 and function == inputs[0]:
            parts["buffer"].append(cell)
        else:
            raise BlockError(f"{cell}: the block has no place for a cell with inputs {', '.join(inputs) or '(none)'} "
                             f"and the function {sheet.function}")
    for needed in ("sequential", "inverter", "buffer"):
        if not parts[needed]:
            raise BlockError(f"the library has no {needed} cell, which the block's chains need")
    return parts


def pins(found: dict, cell: str) -> dict:
    """The pins that the block connects: data, clock and out of a sequential cell, in and out of the others."""
    sheet, state = found[cell]
    inputs = [pin for pin, direction in sheet.pins.items() if direction == "input"]
    outputs = [pin for pin, direction in sheet.pins.items() if direction == "output"]
    if state is not None:
        following = [pin for pin, follows in state["outputs"].items() if follows]
        if not following:
            raise BlockError(f"{cell}: no output follows the stored value")
        return {"data": state["data"], "clock": state["clock"], "out": following[0]}
    return {"in": inputs[0] if inputs else None, "out": outputs[0] if outputs else None}
