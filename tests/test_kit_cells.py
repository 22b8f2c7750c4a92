import re
from pathlib import Path

import pytest

from tilesieve import cli, datasheet, kit
from tilesieve.char import cells, compare, run

ROOT = Path(__file__).resolve().parent.parent
KIT = ROOT / "kit"


def subckt_pins(cell):
    text = (kit.pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    found = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert found, f"the kit's netlist has no .subckt {cell}"
    return found.group(1).split()


def test_every_kit_counterpart_has_a_datasheet_and_nothing_else_does():
    assert run.kit_cells(KIT) == sorted(kit_name for _, kit_name in compare.PAIRS)


@pytest.mark.parametrize("cell", [kit_name for _, kit_name in compare.PAIRS])
def test_kit_datasheets_follow_the_kits_pin_order(cell):
    sheet = datasheet.read(datasheet.path_of(KIT, cell), cell)
    assert sheet.library == "sg13g2_stdcell" and sheet.generator is None
    assert list(sheet.pins) == subckt_pins(cell)


def test_the_reset_flip_flop_is_held_out_of_reset():
    sheet = datasheet.read(datasheet.path_of(KIT, "sg13g2_dfrbp_1"), "sg13g2_dfrbp_1")
    assert sheet.held == {"RESET_B": 1}
    assert compare.kit_held(KIT, ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]) == {"sg13g2_dfrbp_1": {"RESET_B": 1},
                                                                          "sg13g2_dlhq_1": {}}


def write(folder, cell, text):
    path = datasheet.path_of(folder, cell)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


PINS = '[pins]\nY = "output"\nA = "input"\nVDD = "power"\nVSS = "ground"\n'


@pytest.mark.parametrize("head, tail, message", [
    ('library = "nokit_stdcell"\n', "", "library 'nokit_stdcell' in .* is not the kit's sg13g2_stdcell"),
    ('library = "sg13g2_stdcell"\n', '[layout]\ngenerator = "klayout.db"\n', "which the project does not lay out"),
    ("", "", r"has no \[layout\] table"),
])
def test_a_kit_datasheet_names_the_kits_library_and_no_layout(tmp_path, head, tail, message):
    path = write(tmp_path, "sg13g2_inv_1", f'cell = "sg13g2_inv_1"\n{head}{PINS}{tail}')
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read(path, "sg13g2_inv_1")


def test_the_kit_folder_must_hold_kit_datasheets(tmp_path):
    with pytest.raises(cells.CharError, match="is missing; it holds the datasheets of the kit's cells"):
        run.kit_cells(tmp_path / "kit")
    (tmp_path / "kit" / "sg13g2_inv_1").mkdir(parents=True)
    with pytest.raises(cells.CharError, match="sg13g2_inv_1 has no datasheet sg13g2_inv_1.toml"):
        run.kit_cells(tmp_path / "kit")
    # a datasheet of a ti cell in kit/ is refused before any run
    write(tmp_path / "other", "sg13g2_inv_1", f'cell = "sg13g2_inv_1"\n{PINS}[layout]\ngenerator = "klayout.db"\n')
    (tmp_path / "kit" / "sg13g2_inv_1").rmdir()
    (tmp_path / "other").rename(tmp_path / "kit")
    with pytest.raises(cells.CharError, match='gives no library = "sg13g2_stdcell"'):
        run.kit_library(root=tmp_path)
    with pytest.raises(compare.CompareError, match="does not describe a cell of the kit's sg13g2_stdcell"):
        compare.kit_held(tmp_path / "kit", ["sg13g2_inv_1"])


def test_the_makefile_extracts_the_kit_folder():
    text = (ROOT / "Makefile").read_text()
    assert "KIT_CELLS := $(patsubst kit/%/,%,$(wildcard kit/*/))" in text
    assert "signoff extract signoff/ti.toml $(KIT_CELLS) --to build/kit/extracted" in text


def test_the_kit_run_needs_the_kit_netlists(tmp_path, capsys):
    (tmp_path / "kit").mkdir()
    for cell in ("sg13g2_inv_1", "sg13g2_dfrbp_1"):
        (tmp_path / "kit" / cell).mkdir()
        datasheet.path_of(tmp_path / "kit", cell).write_text(datasheet.path_of(KIT, cell).read_text())
    with pytest.raises(cells.CharError, match=r"build/kit/extracted has no netlist of sg13g2_dfrbp_1, sg13g2_inv_1; "
                                              r"run `signoff extract signoff/ti.toml sg13g2_dfrbp_1 sg13g2_inv_1 "
                                              r"--to build/kit/extracted` first"):
        run.kit_library(root=tmp_path)


def test_a_part_of_the_kit_cells_leaves_the_kit_library_alone(monkeypatch):
    calls = []
    monkeypatch.setattr(run, "kit_library", lambda *args, **options: calls.append((args, options)) or [])
    assert cli.main(["char", "--kit", "sg13g2_inv_1"]) == 0
    assert cli.main(["char", "--kit", "--corner", "tt"]) == 0
    assert cli.main(["char", "--kit"]) == 0
    partial = ROOT / "build" / "kit" / "char" / "partial"
    assert [options.get("out") for _, options in calls] == [partial, partial, None]
    assert calls[0][0] == (["sg13g2_inv_1"],) and calls[1][1]["only"] == ["tt"]


def test_a_ti_cell_with_a_held_pin_is_refused_by_the_library_run(tmp_path):
    cases = ROOT / "tests" / "cases" / "sequential"
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "ti.lef").write_text("MACRO ti_case_dfrq\n  SIZE 5.76 BY 2.94 ;\nEND ti_case_dfrq\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ti_case_dfrq").symlink_to(cases / "cells" / "ti_case_dfrq")
    with pytest.raises(cells.CharError, match=r"ti_case_dfrq: \[held\] holds RESET_B; pins are held only on the "
                                              r"kit cells of the comparison"):
        run.library(["ti_case_dfrq"], workers=1, root=tmp_path)
