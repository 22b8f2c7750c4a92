import re
import subprocess
import sys
from pathlib import Path

import pytest

from tilesieve import cli, kit
from tilesieve.decks import template as deck

ROOT = Path(__file__).resolve().parent.parent
KIT_TEMPLATE = ROOT / "template" / "sg13g2_stdcell.toml"

# Metal1 pins of the kit's cells that hold no Via1 access point on a track crossing; the kit's cells are
# routed with vias placed off the tracks, so these stand on signoff/pending as library:miss:kit_pin_access
PIN_MISSES = [
    ("sg13g2_a21o_1", "A2"), ("sg13g2_a21o_2", "A1"), ("sg13g2_a221oi_1", "A2"), ("sg13g2_a221oi_1", "Y"),
    ("sg13g2_dlhrq_1", "GATE"),
    ("sg13g2_dlhrq_1", "RESET_B"), ("sg13g2_mux4_1", "S1"), ("sg13g2_or4_1", "C"), ("sg13g2_or4_2", "C"),
    ("sg13g2_sdfbbp_1", "RESET_B"), ("sg13g2_sdfbbp_1", "SCD"), ("sg13g2_sdfbbp_1", "SCE"),
    ("sg13g2_sdfbbp_1", "SET_B"), ("sg13g2_xor2_1", "X"),
]


def library():
    folder = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell"
    return folder / "gds" / "sg13g2_stdcell.gds", folder / "doc" / "sg13g2_stdcell.celllist"


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    gds, cell_list = library()
    cells = cli.cell_names([str(cell_list)])
    return deck.check(KIT_TEMPLATE, gds, cells, out=tmp_path_factory.mktemp("kit"))


def test_the_kit_library_gives_no_marker_but_the_listed_pin_misses(report):
    assert len({item.subject for item in report.items if item.rule == "T.height"}) == 84
    assert report.checked["T.abut"] == 84 * 84 * 4
    for rule in deck.RULES:
        if rule != "T.pin":
            assert report.verdict(rule) == "pass", [item.findings for item in report.items if item.rule == rule
                                                    and item.findings]
    found = sorted((item.subject, re.match(r"pin (\S+) has no access point", text).group(1))
                   for item in report.items if item.rule == "T.pin" for text in item.findings)
    assert found == sorted(PIN_MISSES)


def test_the_pin_misses_stand_on_the_pending_list():
    pending = (ROOT / "signoff" / "pending").read_text()
    row = next(line for line in pending.splitlines() if line.startswith("library:miss:kit_pin_access"))
    assert f"{len(PIN_MISSES)} Metal1 pins of {len({cell for cell, _ in PIN_MISSES})} cells" in row


def test_check_of_another_library_prints_the_table_and_fails_on_a_marker(tmp_path):
    gds, cell_list = library()
    result = subprocess.run([sys.executable, "-m", "tilesieve.cli", "check", "--template", str(KIT_TEMPLATE),
                             "--gds", str(gds), "--cells", "sg13g2_inv_1", "sg13g2_xor2_1", "--out", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1, result.stderr
    assert re.search(r"^T\.pin +M1\.b 0\.18 um +2 +1 +0  FAIL$", result.stdout, re.M), result.stdout
    assert re.search(r"^T\.abut +NW\.b 0\.62 um +16 +0 +0  PASS$", result.stdout, re.M), result.stdout
    assert "T.pin sg13g2_xor2_1: pin X has no access point" in result.stdout
    assert (tmp_path / "template.lyrdb").is_file() and (tmp_path / "report.json").is_file()

    result = subprocess.run([sys.executable, "-m", "tilesieve.cli", "check", "--template", str(KIT_TEMPLATE),
                             "--gds", str(gds), "--cells", "sg13g2_inv_1", "--out", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("arguments, line", [
    (["--template", "template/sg13g2_stdcell.toml"], "another library needs all three of --template, --gds and --cells"),
    (["--gds", "x.gds", "--cells", "a"], "another library needs all three of --template, --gds and --cells"),
    (["--template", "template/sg13g2_stdcell.toml", "--gds", "nokit.gds", "--cells", "a"], "nokit.gds: GDS file not found"),
])
def test_another_library_with_a_part_missing_stops_with_one_line(arguments, line):
    result = subprocess.run([sys.executable, "-m", "tilesieve.cli", "check", *arguments], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.splitlines() == [f"tilesieve check: {line}"]


@pytest.mark.parametrize("text, line", [
    ("", "names no cell"),
    ("# only a comment\n\n", "names no cell"),
    ("sg13g2_inv_1\nsg13g2_inv_2 sg13g2_inv_4\n", "a line that is not one cell name"),
])
def test_a_cell_list_file_that_names_no_cell_or_two_on_a_line_is_refused(tmp_path, text, line):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    with pytest.raises(cli.Stop, match=line):
        cli.cell_names([str(path)])


def test_a_cell_list_with_a_byte_order_mark_is_read(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_bytes("\ufeffsg13g2_inv_1\r\nsg13g2_inv_2\r\n".encode("utf-8"))
    assert cli.cell_names([str(path)]) == ["sg13g2_inv_1", "sg13g2_inv_2"]


@pytest.mark.parametrize("content, line", [
    ("sg13g2_inv_1\n".encode("utf-16"), "is not UTF-8 text"),
    (None, "is not found"),
])
def test_a_cell_list_that_is_missing_or_not_utf8_is_named(tmp_path, content, line):
    path = tmp_path / "cells.txt"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(cli.Stop, match=f"the cell list {path} {line}"):
        cli.cell_names([str(path)])


def test_the_ti_check_stops_with_one_line_when_the_library_is_not_laid_out(tmp_path, monkeypatch, capsys):
    (tmp_path / "template").mkdir()
    (tmp_path / "template" / "ti7.toml").write_text((ROOT / "template" / "ti7.toml").read_text())
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ti.toml").write_text((ROOT / "signoff" / "ti.toml").read_text())
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["check"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "tilesieve check: build/gds/ti.gds is missing; `tilesieve layout` (make layout) builds it"]
