import dataclasses
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

import pytest

from tilesieve import datasheet, kit, template
from tilesieve.block import cells as block_cells
from tilesieve.block import platform, simulate, used

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
LIBRARY = ["ti_inv_1", "ti_buf_1", "ti_tiehi", "ti_tielo", "ti_tap", "ti_fill_1", "ti_dlhq_ppc_1", "ti_dfq_ppc_1"]
TYPICAL = "ti_typ_1p20V_25C.lib"

spec = importlib.util.spec_from_file_location("gen_netlist", ROOT / "block" / "gen_netlist.py")
gen_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_netlist)


def project(tmp_path: Path, drop_gds: str | None = None) -> Path:
    """A copy of what the block reads: configuration, template, datasheets and the committed views as the build."""
    root = tmp_path / "project"
    (root).mkdir()
    (root / "tilesieve").symlink_to(ROOT / "tilesieve")
    for part in ("signoff/ti.toml", "signoff/ti.limits.toml", "template/ti7.toml"):
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, root / part)
    shutil.copytree(ROOT / "cells", root / "cells")
    # each built file after those it is made from
    for folder in ("gds", "extracted", "lef", "lib"):
        (root / "build" / folder).mkdir(parents=True)
    for cell in LIBRARY:
        if cell != drop_gds:
            (root / "build" / "gds" / f"{cell}.gds").write_bytes(b"")
        (root / "build" / "extracted" / f"{cell}.spice").write_bytes(b"")
    for name in ("ti.lef", "ti_site.lef"):
        shutil.copy(ROOT / "lef" / name, root / "build" / "lef" / name)
    shutil.copy(ROOT / "lib" / TYPICAL, root / "build" / "lib" / TYPICAL)
    return root


def found_cells():
    return block_cells.read_cells(LIBRARY, ROOT / "cells", None)


def instances(text: str) -> list[tuple[str, str, dict]]:
    rows = []
    for cell, name, body in re.findall(r"^  (ti_\w+) (\w+) \((.*)\);$", text, re.M):
        rows.append((cell, name, dict(re.findall(r"\.(\w+)\((\w+)\)", body))))
    return rows


# the block's parts
def test_every_row_cell_has_its_part():
    parts = block_cells.roles(found_cells())
    assert parts == {"sequential": ["ti_dlhq_ppc_1", "ti_dfq_ppc_1"], "inverter": ["ti_inv_1"],
                     "buffer": ["ti_buf_1"], "tiehi": ["ti_tiehi"], "tielo": ["ti_tielo"], "tap": ["ti_tap"],
                     "fill": ["ti_fill_1"]}


def test_a_cell_with_no_place_is_refused():
    found = dict(found_cells())
    found["ti_nand2_1"] = (datasheet.read(CASES / "ti_nand2_1.toml", "ti_nand2_1"), None)
    with pytest.raises(block_cells.BlockError, match=r"ti_nand2_1: the block has no place for a cell with inputs A, B"):
        block_cells.roles(found)


def test_a_library_without_a_buffer_is_refused():
    found = {cell: entry for cell, entry in found_cells().items() if cell != "ti_buf_1"}
    with pytest.raises(block_cells.BlockError, match="no buffer cell"):
        block_cells.roles(found)


def test_a_cell_without_its_layout_is_refused(tmp_path):
    root = project(tmp_path, drop_gds="ti_tielo")
    with pytest.raises(block_cells.BlockError, match=r"ti_tielo: no layout at .*ti_tielo\.gds"):
        block_cells.read_cells(LIBRARY, root / "cells", str(root / "build" / "gds" / "{cell}.gds"))


def test_a_garbled_datasheet_is_refused(tmp_path):
    root = project(tmp_path)
    (root / "cells" / "ti_dfq_ppc_1" / "ti_dfq_ppc_1.toml").write_text("[pins\n")
    with pytest.raises(block_cells.BlockError, match="ti_dfq_ppc_1: .*not valid TOML"):
        block_cells.read_cells(LIBRARY, root / "cells", None)


# the generated netlist
def test_the_netlist_instantiates_every_row_cell_but_the_tap_and_the_filler():
    found = found_cells()
    rows = instances(gen_netlist.verilog(found, block_cells.roles(found), 8))
    counts = Counter(cell for cell, _, _ in rows)
    # 8 stages of each sequential cell with an inverter and a buffer each, the clock's inverter, and a flip-flop a tie
    assert counts == {"ti_dlhq_ppc_1": 8, "ti_dfq_ppc_1": 10, "ti_inv_1": 17, "ti_buf_1": 16, "ti_tiehi": 1,
                      "ti_tielo": 1}
    assert len({name for _, name, _ in rows}) == len(rows)


def test_latches_alternate_between_the_clock_and_its_inverse():
    found = found_cells()
    rows = instances(gen_netlist.verilog(found, block_cells.roles(found), 4))
    clock_bar = next(pins["Y"] for cell, _, pins in rows if cell == "ti_inv_1" and pins["A"] == "clk")
    gates = [pins["GATE"] for cell, _, pins in rows if cell == "ti_dlhq_ppc_1"]
    assert gates == ["clk", clock_bar, "clk", clock_bar]
    assert {pins["CLK"] for cell, _, pins in rows if cell == "ti_dfq_ppc_1"} == {"clk"}


def test_each_tie_feeds_a_flip_flop_with_a_port_of_its_own():
    found = found_cells()
    text = gen_netlist.verilog(found, block_cells.roles(found), 2)
    rows = instances(text)
    for tie, pin, port in (("ti_tiehi", "HI", "q_tiehi"), ("ti_tielo", "LO", "q_tielo")):
        level = next(pins[pin] for cell, _, pins in rows if cell == tie)
        assert [pins["Q"] for cell, _, pins in rows if cell == "ti_dfq_ppc_1" and pins["D"] == level] == [port]
    assert "module ti_block (clk, d, q, q_tiehi, q_tielo);" in text
    assert sum(1 for _, _, pins in rows if "q" in pins.values()) == 1


def test_every_inverter_and_buffer_of_the_library_is_placed():
    found = dict(found_cells())
    sheet = found["ti_inv_1"][0]
    found["ti_inv_4"] = (dataclasses.replace(sheet, cell="ti_inv_4"), None)
    text = gen_netlist.verilog(found, block_cells.roles(found), 2)
    counts = Counter(cell for cell, _, _ in instances(text))
    # the clock's inverter, then the four places between stages taken in turn
    assert (counts["ti_inv_1"], counts["ti_inv_4"]) == (3, 2)


def test_too_few_stages_for_the_inverters_are_refused():
    found = dict(found_cells())
    for name in ("ti_inv_4", "ti_inv_8", "ti_inv_16"):
        found[name] = (dataclasses.replace(found["ti_inv_1"][0], cell=name), None)
    with pytest.raises(block_cells.BlockError, match="1 stages give 2 places between stages, fewer than the "
                                                     "library's 4 inverters"):
        gen_netlist.verilog(found, block_cells.roles(found), 1)
    assert "ti_inv_16" in gen_netlist.verilog(found, block_cells.roles(found), 2)


@pytest.mark.parametrize("stages", [0, -1])
def test_stages_below_one_are_refused(stages):
    found = found_cells()
    with pytest.raises(block_cells.BlockError, match="stages must be at least 1"):
        gen_netlist.verilog(found, block_cells.roles(found), stages)


def test_the_command_writes_nothing_without_every_layout(tmp_path, capsys, monkeypatch):
    root = project(tmp_path, drop_gds="ti_buf_1")
    monkeypatch.setattr(gen_netlist, "ROOT", root)
    out = tmp_path / "ti_block.v"
    assert gen_netlist.main(["--config", str(root / "signoff" / "ti.toml"), "--cells", str(root / "cells"),
                             "--out", str(out)]) == 1
    assert "ti_buf_1: no layout" in capsys.readouterr().err
    assert not out.exists()


# the netlist in Icarus Verilog: a latch pair moves a bit one cycle and each flip-flop one more, less the half
# cycle from the bench's data edge to the first falling clock edge, so 8 stages give 4 + 8 - 1 = 11 cycles
@pytest.mark.parametrize("stages, cycles", [(8, 11), (2, 2), (24, 35)])
def test_the_generated_netlist_moves_d_to_q(tmp_path, stages, cycles):
    found = found_cells()
    netlist = tmp_path / "ti_block.v"
    netlist.write_text(gen_netlist.verilog(found, block_cells.roles(found), stages))
    length = simulate.cycles_for(len(used.netlist_instances(netlist)))
    trace = simulate.run(netlist, simulate.models(ROOT / "signoff" / "ti.toml", ROOT), length)
    assert simulate.latency(trace) == cycles
    assert simulate.judge(trace, trace) == []


def test_a_netlist_that_inverts_q_differs_from_the_generated_one(tmp_path):
    found = found_cells()
    text = gen_netlist.verilog(found, block_cells.roles(found), 2)
    models = simulate.models(ROOT / "signoff" / "ti.toml", ROOT)
    good, bad = tmp_path / "good.v", tmp_path / "bad.v"
    good.write_text(text)
    last = [line for line in text.splitlines() if ".Y(q)" in line][0]
    bad.write_text(text.replace(last, last.replace("ti_buf_1", "ti_inv_1")))
    faults = simulate.judge(simulate.run(good, models), simulate.run(bad, models))
    assert len(faults) == 1 and faults[0].startswith("the routed netlist differs from the generated one in")


# traces
def row(d, q, hi="1", lo="0"):
    return (d, q, hi, lo)


def test_latency_is_the_one_delay_that_fits():
    bits = "0110100111010001101100101110"
    trace = [row(bits[k], bits[k - 3] if k >= 3 else "x") for k in range(len(bits))]
    assert simulate.latency(trace) == 3
    assert simulate.latency([row(b, "0") for b in bits]) is None
    assert simulate.latency([row(b, "x") for b in bits]) is None


@pytest.mark.parametrize("change, message", [
    (lambda t: t[:5] + [row(t[5][0], t[5][1], hi="0")] + t[6:], "q_tiehi is not 1 in cycle 5"),
    (lambda t: t[:7] + [row(t[7][0], t[7][1], lo="x")] + t[8:], "q_tielo is not 0 in cycle 7"),
    (lambda t: [row(r[0], "1") for r in t], "q does not repeat d"),
])
def test_a_bad_trace_is_named(change, message):
    bits = "0110100111010001101100101110"
    trace = [row(bits[k], bits[k - 1] if k else "x") for k in range(len(bits))]
    assert simulate.judge(trace, None) == []
    assert any(message in fault for fault in simulate.judge(change(trace), None))


@pytest.mark.parametrize("text, message", [
    ("cycle 0 d 1 q 0 hi 1 lo 0\nend of trace\n", "holds 1 of 2 cycles"),
    ("cycle 0 d 1 q 0 hi 1 lo 0\ncycle 1 d 1 q 0 hi 1 lo 0\n", "did not finish"),
    ("cycle 0 d 1 q 0 hi 1 lo 0\ncycle 2 d 1 q 0 hi 1 lo 0\nend of trace\n", "out of order"),
    ("cycle 0 d 1 q 0 hi 1 lo 0\ncycle 1 d 1 q 2 hi 1 lo 0\nend of trace\n", "does not parse"),
])
def test_a_garbled_trace_is_refused(text, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.parse(text, "bench", 2)


def test_simulation_without_icarus_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulate.SimulationError, match="iverilog is not on PATH"):
        simulate.run(tmp_path / "ti_block.v", [])


def test_a_missing_routed_netlist_is_refused(tmp_path):
    with pytest.raises(simulate.SimulationError, match="6_final.v is missing"):
        simulate.run(tmp_path / "6_final.v", simulate.models(ROOT / "signoff" / "ti.toml", ROOT))


# the platform
def test_tracks_follow_the_template():
    lines = platform.make_tracks(template.load()).splitlines()
    assert lines == [
        "make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42",
        "make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42",
        "make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42",
        "make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42",
        "make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42",
    ]
    other = dataclasses.replace(template.load(), upper_tracks={"Metal3": (0.84, 0.42), "Metal4": (0.96, 0.24),
                                                               "Metal5": (0.42, 0.0)})
    lines = platform.make_tracks(other).splitlines()
    assert lines[2] == "make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0.42 -y_pitch 0.84"
    assert lines[3] == "make_tracks Metal4 -x_offset 0.24 -x_pitch 0.96 -y_offset 0 -y_pitch 0.42"


def test_the_power_grid_follows_the_template():
    text = platform.pdn(template.load())
    assert "-layer {Metal1} -width {0.26} -followpins" in text
    assert "-layer {Metal4} -width {0.96} -pitch {19.2} -offset {4.8}" in text
    assert "-layer {Metal3} -width {0.84} -pitch {17.64} -offset {1.05}" in text
    other = dataclasses.replace(template.load(), pdn={**template.load().pdn, "metal4_pitch": 9.6})
    assert "-layer {Metal4} -width {0.96} -pitch {9.6} -offset {4.8}" in platform.pdn(other)


def test_taps_stand_one_reach_less_the_tap_apart():
    # reach 15 um less the tap's 1.44 um
    assert "tapcell -distance 13.56 -tapcell_master ti_tap -endcap_master ti_tap" in platform.tapcell(
        template.load(), 1.44)
    assert "-distance 10.04 " in platform.tapcell(dataclasses.replace(template.load(), tap_reach=11.48), 1.44)


def test_the_platform_reads_the_kit_and_orfs_where_they_lie(tmp_path):
    root = project(tmp_path)
    out = platform.write(root, tmp_path / "platform")
    assert sorted(p.name for p in out.iterdir()) == ["config.mk", "fastroute.tcl", "make_tracks.tcl", "pdn.tcl",
                                                     "setRC.tcl", "tapcell.tcl"]
    text = (out / "config.mk").read_text()
    home = os.environ["FLOW_HOME"]
    assert f"export TECH_LEF = {kit.tech_lef_path()}\n" in text
    assert f"export KLAYOUT_TECH_FILE = {home}/platforms/ihp-sg13g2/sg13g2.lyt\n" in text
    assert f"export LIB_FILES = {root}/build/lib/{TYPICAL}\n" in text
    assert "export PLACE_SITE = TiSite\n" in text and "export FILL_CELLS = ti_fill_1\n" in text
    assert "export TIEHI_CELL_AND_PORT = ti_tiehi HI\n" in text
    assert "export MIN_BUF_CELL_AND_PORTS = ti_buf_1 A Y\n" in text
    assert all(f"{root}/build/gds/{cell}.gds" in text for cell in LIBRARY)
    assert (out / "setRC.tcl").read_text() == f"source {{{home}/platforms/ihp-sg13g2/setRC.tcl}}\n"
    assert "-distance 13.56 " in (out / "tapcell.tcl").read_text()


def test_the_platform_refuses_views_older_than_their_sources(tmp_path):
    root = project(tmp_path)
    # every source older than the build, and then the schematic newer, all in the past
    code = max(path.stat().st_mtime_ns for path in (ROOT / "tilesieve").rglob("*.py"))
    now = time.time_ns()
    for path in [*(root / "cells").rglob("*"), *(root / "signoff").iterdir(), *(root / "template").iterdir()]:
        os.utime(path, ns=(code, code))
    for path in (root / "build").rglob("*"):
        os.utime(path, ns=(code + (now - code) // 3,) * 2)
    schematic = root / "cells" / "ti_buf_1" / "ti_buf_1.sp"
    os.utime(schematic, ns=(code + 2 * (now - code) // 3,) * 2)
    with pytest.raises(platform.PlatformError, match=r"stale views .*build/lef/ti\.lef is older than "
                                                     r"cells/ti_buf_1/ti_buf_1\.sp; build/lib/ti_typ_1p20V_25C\.lib "
                                                     r"is older than cells/ti_buf_1/ti_buf_1\.sp$"):
        platform.write(root, tmp_path / "platform")
    assert not (tmp_path / "platform").exists()


def test_the_platform_needs_flow_home(tmp_path, monkeypatch):
    root = project(tmp_path)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform.PlatformError, match="FLOW_HOME is not set"):
        platform.write(root, tmp_path / "platform")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(platform.PlatformError, match="has no platforms/ihp-sg13g2"):
        platform.write(root, tmp_path / "platform")
    assert not (tmp_path / "platform").exists()


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / "build" / "lib" / TYPICAL).unlink(), f"{TYPICAL} is missing"),
    (lambda root: (root / "build" / "lef" / "ti_site.lef").unlink(), "ti_site.lef is missing"),
    (lambda root: (root / "build" / "lef" / "ti.lef").unlink(), "cannot read"),
    (lambda root: (root / "build" / "lef" / "ti.lef").write_text(
        (ROOT / "lef" / "ti.lef").read_text().replace("MACRO ti_tap", "MACRO ti_tab")), "no MACRO ti_tap"),
    (lambda root: (root / "build" / "lef" / "ti.lef").write_text(
        (ROOT / "lef" / "ti.lef").read_text().replace("SIZE 1.440 BY 2.940 ;\n  SYMMETRY X Y ;\n  SITE TiSite ;\n"
                                                      "  PIN VDD", "SIZE wide BY 2.940 ;\n  SYMMETRY X Y ;\n"
                                                      "  SITE TiSite ;\n  PIN VDD")), "garbled SIZE"),
    (lambda root: (root / "build" / "gds" / "ti_tap.gds").unlink(), "ti_tap: no layout"),
    (lambda root: (root / "template" / "ti7.toml").write_text(
        (ROOT / "template" / "ti7.toml").read_text().replace('cell = "ti_tap"', 'cell = "ti_fill_1"')),
     r"the template's tie cell is ti_fill_1, but the library's taps are \['ti_tap'\]"),
    (lambda root: (root / "signoff" / "ti.toml").write_text(
        (ROOT / "signoff" / "ti.toml").read_text().replace('name = "tt"', 'name = "typical"')),
     "no \\[\\[corner\\]\\] named tt"),
    (lambda root: (root / "signoff" / "ti.toml").write_text(
        (ROOT / "signoff" / "ti.toml").read_text().replace('lib = ["build/lib/ti_typ_1p20V_25C.lib"]',
                                                           'lib = ["a.lib", "b.lib"]')), "must name one Liberty file"),
])
def test_a_bad_input_stops_the_platform_before_it_writes(tmp_path, damage, message):
    root = project(tmp_path)
    damage(root)
    with pytest.raises((platform.PlatformError, block_cells.BlockError)) as caught:
        platform.write(root, tmp_path / "platform")
    assert re.search(message, str(caught.value))
    assert not (tmp_path / "platform").exists()


def test_a_second_filler_is_refused(tmp_path):
    root = project(tmp_path)
    shutil.copytree(root / "cells" / "ti_fill_1", root / "cells" / "ti_fill_2")
    sheet = root / "cells" / "ti_fill_2" / "ti_fill_1.toml"
    sheet.rename(root / "cells" / "ti_fill_2" / "ti_fill_2.toml")
    (root / "cells" / "ti_fill_2" / "ti_fill_2.toml").write_text(
        (root / "cells" / "ti_fill_2" / "ti_fill_2.toml").read_text().replace('"ti_fill_1"', '"ti_fill_2"'))
    (root / "build" / "gds" / "ti_fill_2.gds").write_bytes(b"")
    config = root / "signoff" / "ti.toml"
    config.write_text(config.read_text().replace('"ti_fill_1",', '"ti_fill_1", "ti_fill_2",', 1))
    with pytest.raises(platform.PlatformError, match=r"one fill cell, and the library has \['ti_fill_1', 'ti_fill_2'\]"):
        platform.write(root, tmp_path / "platform")


def test_the_platform_command_names_the_fault(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert platform.main(["--out", str(tmp_path / "platform")]) == 1
    assert capsys.readouterr().err == ("platform: FLOW_HOME is not set; it must name the flow folder of "
                                       "OpenROAD-flow-scripts\n")


# the cells of the routed block
def netlist_of(*rows) -> dict:
    return {name: (cell, pins) for cell, name, pins in rows}


NETLIST = netlist_of(("ti_inv_1", "inv_1_1", {"A": "clk", "Y": "n1"}),
                     ("ti_dlhq_ppc_1", "dlhq_ppc_1_1", {"D": "d", "GATE": "n1", "Q": "n2"}),
                     ("ti_buf_1", "buf_1_1", {"A": "n2", "Y": "q"}),
                     ("ti_buf_1", "buf_1_2", {"A": "n2", "Y": "n3"}))
REBUILT = {"ti_inv_1", "ti_buf_1"}


def block_of(**extra) -> dict:
    """Every row cell once under a name of its own, the netlist's instances, and the names given."""
    found = {f"fill_{cell}": cell for cell in LIBRARY}
    found.update({name: cell for name, (cell, _) in NETLIST.items()})
    found.update(extra)
    return {name: cell for name, cell in found.items() if cell is not None}


def test_every_row_cell_and_instance_kept_passes():
    assert used.compare(block_of(), LIBRARY, NETLIST, REBUILT) == []


def test_the_clock_inverter_may_give_way_to_clones():
    assert used.compare(block_of(inv_1_1=None, clkinv_1="ti_inv_1"), LIBRARY, NETLIST, REBUILT) == []


def test_a_missing_row_cell_fails():
    found = {name: cell for name, cell in block_of().items() if cell != "ti_tielo"}
    assert used.compare(found, LIBRARY, NETLIST, REBUILT) == ["ti_tielo: not used in the block"]


def test_a_foreign_master_fails():
    assert used.compare(block_of(spare="sg13g2_buf_1"), LIBRARY, NETLIST, REBUILT) == [
        "sg13g2_buf_1: in the block, but not a cell of the library"]


def test_a_lost_buffer_fails_even_when_cts_adds_one():
    faults = used.compare(block_of(buf_1_2=None, clkbuf_0_clk="ti_buf_1"), LIBRARY, NETLIST, REBUILT)
    assert faults == ["buf_1_2 (ti_buf_1): an instance of the netlist that the block lost"]


def test_a_changed_master_fails():
    faults = used.compare(block_of(buf_1_1="ti_inv_1"), LIBRARY, NETLIST, REBUILT)
    assert faults == ["buf_1_1: ti_buf_1 in the netlist, ti_inv_1 in the block"]


@pytest.mark.parametrize("block_count, netlist_count, fails", [(1, 2, True), (2, 2, False), (3, 2, False),
                                                               (2, 3, True), (2, 1, False)])
def test_a_count_below_the_netlist_fails(block_count, netlist_count, fails):
    # buffers on the clock port, which CTS may rebuild, so only the count can fail
    netlist = netlist_of(*((("ti_buf_1", f"clkin_{k}", {"A": "clk", "Y": f"c{k}"}) for k in range(netlist_count))))
    found = {f"one_{cell}": cell for cell in LIBRARY if cell != "ti_buf_1"}
    found.update({f"tree_{k}": "ti_buf_1" for k in range(block_count)})
    faults = used.compare(found, LIBRARY, netlist, REBUILT)
    assert faults == ([f"ti_buf_1: {block_count} in the block, {netlist_count} in the netlist"] if fails else [])


GOOD = """[INFO ODB-0227] LEF file
instance a ti_inv_1
instance b ti_inv_1
master ti_inv_1 1.44 2.94
figure die_um 20.0 30.0
figure core_um 16.0 24.0
figure wire_um 10.0
end of instances
"""


def test_the_reader_output_parses():
    block = used.parse(GOOD, "odb")
    assert block.instances == {"a": "ti_inv_1", "b": "ti_inv_1"} and block.masters == {"ti_inv_1": 2}
    assert block.sizes == {"ti_inv_1": (1.44, 2.94)}
    assert block.figures == {"die_um": [20.0, 30.0], "core_um": [16.0, 24.0], "wire_um": [10.0]}


@pytest.mark.parametrize("old, new, message", [
    ("instance b ti_inv_1", "instance b", "does not parse"),
    ("master ti_inv_1 1.44 2.94", "master ti_inv_1 1.44 tall", "does not parse"),
    ("figure wire_um 10.0", "figure wire_um long", "does not parse"),
    ("end of instances\n", "", "stopped before the end"),
    ("end of instances\n", "end of instances\ninstance c ti_inv_1\n", "after the end"),
    ("master ti_inv_1 1.44 2.94\n", "", "no size of ti_inv_1"),
    ("figure core_um 16.0 24.0\n", "", "not die_um, core_um and wire_um"),
    ("instance a ti_inv_1\ninstance b ti_inv_1\n", "", "no instance"),
    ("instance b ti_inv_1", "instance a ti_inv_1", "instance a is named twice"),
])
def test_garbled_reader_output_is_refused(old, new, message):
    with pytest.raises(used.UsedError, match=message):
        used.parse(GOOD.replace(old, new, 1), "odb")


def test_the_netlist_is_read_instance_by_instance(tmp_path):
    found = found_cells()
    path = tmp_path / "ti_block.v"
    path.write_text(gen_netlist.verilog(found, block_cells.roles(found), 8))
    netlist = used.netlist_instances(path)
    assert Counter(cell for cell, _ in netlist.values())["ti_dfq_ppc_1"] == 10
    assert netlist["inv_1_1"] == ("ti_inv_1", {"A": "clk", "Y": "n1"})


@pytest.mark.parametrize("text, message", [
    ("module ti_block (clk);\n  input clk;\nendmodule\n", "instantiates no cell"),
    ("module ti_block (clk);\n  ti_inv_1 a (.A(clk), .Y(n1));\n  ti_inv_1 a (.A(n1), .Y(n2));\nendmodule\n",
     "instance a is named twice"),
    ("module ti_block (clk);\n  ti_inv_1 a (.A(clk) .Y(n1));\nendmodule\n", "no instance of the generated form"),
    ("module ti_block (clk);\n  ti_inv_1 a (clk, n1);\nendmodule\n", "no instance of the generated form"),
])
def test_a_garbled_netlist_is_refused(tmp_path, text, message):
    path = tmp_path / "ti_block.v"
    path.write_text(text)
    with pytest.raises(used.UsedError, match=message):
        used.netlist_instances(path)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(used.UsedError, match="cannot read"):
        used.netlist_instances(tmp_path / "none.v")


def small_odb(tmp_path: Path, **counts) -> Path:
    out = tmp_path / "small.odb"
    result = subprocess.run(["openroad", "-python", "-no_init", "-no_splash", "-exit", str(CASES / "make_odb.py"),
                             str(kit.tech_lef_path()), str(ROOT / "lef" / "ti_site.lef"), str(ROOT / "lef" / "ti.lef"),
                             str(out), *(f"{cell}={count}" for cell, count in counts.items())],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


def test_a_database_is_read_through_openroad(tmp_path):
    block = used.read_odb(small_odb(tmp_path, ti_inv_1=2, ti_buf_1=1))
    assert block.instances == {"ti_inv_1_0": "ti_inv_1", "ti_inv_1_1": "ti_inv_1", "ti_buf_1_0": "ti_buf_1"}
    # worked out: 2 x 1.44 x 2.94 + 2.40 x 2.94 = 15.5232 um2 on a core of 16 x 24 um, and the one 10 um wire
    assert block.area(["ti_inv_1", "ti_buf_1"]) == pytest.approx(15.5232)
    assert block.figures == {"die_um": [20.0, 30.0], "core_um": [16.0, 24.0], "wire_um": [10.0]}


def test_the_command_fails_on_a_missing_row_cell(tmp_path, capsys):
    counts = {cell: 1 for cell in LIBRARY if cell != "ti_tielo"}
    netlist = tmp_path / "ti_block.v"
    netlist.write_text("module ti_block ();\n  ti_inv_1 ti_inv_1_0 (.A(a), .Y(b));\nendmodule\n")
    odb = small_odb(tmp_path, **counts)
    assert used.main([str(odb), "--netlist", str(netlist)]) == 1
    out = capsys.readouterr().out
    assert "FAIL ti_tielo: not used in the block" in out and out.splitlines()[-1].startswith("block cells: FAIL")
    # worked out: the cells but the filler, 1.44 + 2.40 + 1.44 + 1.44 + 5.76 + 9.60 = 22.08 um by 2.94 um = 64.92 um2,
    # 16.9% of the 384 um2 core
    assert "cells but fillers 64.9 um2 (16.9% of the core), signal wire 10 um" in out


def test_the_command_passes_a_block_of_every_row_cell(tmp_path, capsys):
    netlist = tmp_path / "ti_block.v"
    netlist.write_text("module ti_block ();\n  ti_inv_1 ti_inv_1_0 (.A(a), .Y(b));\nendmodule\n")
    assert used.main([str(small_odb(tmp_path, **{cell: 1 for cell in LIBRARY})), "--netlist", str(netlist)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("block cells: PASS, 8 instances of 8 cells")


def test_the_command_fails_on_a_lost_instance(tmp_path, capsys):
    netlist = tmp_path / "ti_block.v"
    netlist.write_text("module ti_block ();\n  ti_buf_1 buf_1_7 (.A(a), .Y(b));\nendmodule\n")
    assert used.main([str(small_odb(tmp_path, **{cell: 1 for cell in LIBRARY})), "--netlist", str(netlist)]) == 1
    assert "FAIL buf_1_7 (ti_buf_1): an instance of the netlist that the block lost" in capsys.readouterr().out


def test_a_missing_or_unreadable_database_is_refused(tmp_path, monkeypatch):
    with pytest.raises(used.UsedError, match="is missing; run make block"):
        used.read_odb(tmp_path / "6_final.odb")
    garbage = tmp_path / "6_final.odb"
    garbage.write_bytes(b"not a database")
    with pytest.raises(used.UsedError, match="openroad could not read"):
        used.read_odb(garbage)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(used.UsedError, match="openroad is not on PATH"):
        used.read_odb(garbage)


# the Makefile
def test_the_old_block_goes_only_after_the_inputs_and_the_new_one_comes_only_after_its_checks():
    result = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "-n", "block-stages"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    order = [next(i for i, line in enumerate(lines) if word in line)
             for word in ("tilesieve.block.platform", "gen_netlist.py", "rm -rf build/block/flow", "tilesieve.block.flow",
                          "tilesieve.block.used", "tilesieve.block.simulate", "cp build/block/flow/results")]
    assert order == sorted(order)


def test_the_block_needs_flow_home(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    result = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "block-stages"], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "make: FLOW_HOME is not set" in result.stdout + result.stderr
    assert "gen_netlist" not in result.stdout
