import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest
from lclayout.layout.layers import layermap

from tilesieve import datasheet, kit
from tilesieve import template as row_template
from tilesieve.layout import build, lcrun, lctech, netlist
from tilesieve.layout.build import BuildError

CELLS = Path(__file__).resolve().parent.parent / "cells"
TEMPLATE = row_template.load()


def test_lcrun_draws_whole_nm_channel_widths(tmp_path):
    cell = "ti_inv_1"
    schematic = netlist.read(CELLS / cell / f"{cell}.sp", cell)
    (tmp_path / f"{cell}.sp").write_text(netlist.lclayout_netlist(schematic))
    tech = lctech.write(TEMPLATE, kit.rule_values(), lctech.COLUMNS["narrow"], tmp_path / "tech.py")
    shutil.copy(CELLS / cell / "placement.json", tmp_path / "placement.json")

    command = [sys.executable, "-m", "tilesieve.layout.lcrun", "--cell", cell, "--netlist", f"{cell}.sp",
               "--tech", str(tech), "--output-dir", ".", "--placement-file", "placement.json"]
    result = subprocess.run(command, cwd=tmp_path, env=dict(os.environ, PYTHONHASHSEED="0"),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]

    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    top = layout.cell(cell)
    for key, height in (("ndiffusion", 600), ("pdiffusion", 900)):
        activ = db.Region(top.shapes(layout.find_layer(*layermap[key]))).merged()
        assert activ.count() == 1, key
        assert [p.bbox().height() for p in activ.each()] == [height], key


# lclayout's own loader gives W / db_unit in floating point
def test_patched_loader_rounds_widths_to_whole_nm():
    def original(self, netlist_path, cell_name):
        self._transistors_abstract = [SimpleNamespace(channel_width=0.9e-6 / 1e-9),
                                      SimpleNamespace(channel_width=0.45e-6 / 1e-9)]

    lclayout = SimpleNamespace()
    lcrun._load_netlist_rounded(original)(lclayout, "ti_buf_1.sp", "ti_buf_1")
    widths = [t.channel_width for t in lclayout._transistors_abstract]
    assert widths == [900, 450] and all(isinstance(w, int) for w in widths)


def test_missing_placement_stops_the_build(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    (cells / "ti_inv_1" / "placement.json").unlink()
    sheet = datasheet.read(datasheet.path_of(cells, "ti_inv_1"), "ti_inv_1")
    with pytest.raises(BuildError, match=r"ti_inv_1: no stored placement .*placement\.json"):
        build.lclayout_cell("ti_inv_1", sheet, TEMPLATE, kit.rule_values(), tmp_path / "build", cells)
