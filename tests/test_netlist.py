import re
from collections import Counter
from pathlib import Path

import pytest
from lccommon.net_util import load_transistor_netlist
from lclayout.data_types import ChannelType

from tilesieve import datasheet
from tilesieve.layout import netlist
from tilesieve.layout.netlist import NetlistError

CELLS = Path(__file__).resolve().parent.parent / "cells"
LCLAYOUT_CELLS = sorted(path.parent.name for path in CELLS.glob("*/*.toml")
                        if datasheet.read(path, path.parent.name).generator == "lclayout")

INVERTER = """* two devices
.subckt ti_case A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends ti_case
"""
STRAY = "XMQ Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u\n"


def edited(old: str, new: str) -> str:
    assert old in INVERTER
    return INVERTER.replace(old, new, 1)


def lclayout_view(text: str, cell: str, tmp_path: Path):
    """The transistors as lclayout itself reads them."""
    path = tmp_path / f"{cell}.lc.sp"
    path.write_text(text)
    transistors, _ = load_transistor_netlist(str(path), cell)
    return transistors


def test_every_lclayout_cell_is_listed():
    assert {"ti_inv_1", "ti_buf_1"} <= set(LCLAYOUT_CELLS)


@pytest.mark.parametrize("cell", LCLAYOUT_CELLS)
def test_lclayout_netlist_keeps_counts_and_names(tmp_path, cell):
    schematic = netlist.read(CELLS / cell / f"{cell}.sp", cell)
    transistors = lclayout_view(netlist.lclayout_netlist(schematic), cell, tmp_path)

    wanted = Counter()
    for device in schematic.devices:
        wanted[device.kind] += device.ng
    found = Counter("nmos" if t.channel_type == ChannelType.NMOS else "pmos" for t in transistors)
    assert found == wanted
    assert wanted["nmos"] > 0 and wanted["pmos"] > 0

    # XMN is written MMN, which lclayout reads as MN
    assert {re.sub(r"_F\d+$", "", t.name) for t in transistors} == {d.name[1:] for d in schematic.devices}


def test_two_fingers_become_two_cards_of_half_width(tmp_path):
    path = tmp_path / "ti_case.sp"
    path.write_text(edited("ng=1", "ng=2"))
    text = netlist.lclayout_netlist(netlist.read(path, "ti_case"))
    cards = [line.split() for line in text.splitlines() if line.startswith("M")]
    assert [(c[0], c[5], c[6]) for c in cards] == [
        ("MMN_F1", "nmos", "W=300n"), ("MMN_F2", "nmos", "W=300n"), ("MMP", "pmos", "W=900n")]

    transistors = lclayout_view(text, "ti_case", tmp_path)
    # lclayout keeps widths in metres
    assert sorted(round(t.channel_width * 1e9) for t in transistors) == [300, 300, 900]


@pytest.mark.parametrize("text, message", [
    pytest.param("* nothing\n", r"no \.subckt", id="no-subckt"),
    pytest.param(edited(".ends ti_case\n", ""), r"ti_case has no \.ends", id="no-ends"),
    pytest.param(INVERTER + INVERTER, r"a second \.subckt", id="two-subckt"),
    pytest.param(INVERTER + STRAY, r"device outside the \.subckt", id="device-after-ends"),
    pytest.param(STRAY + INVERTER, r"device outside the \.subckt", id="device-before-subckt"),
    pytest.param(edited("sg13_lv_nmos", "nokit_nmos"), r"model nokit_nmos is not one of", id="nokit-model"),
    pytest.param(edited("w=0.60u ", ""), r"XMN has no w=", id="no-w"),
    pytest.param(edited("l=0.13u ng=1\nXMP", "ng=1\nXMP"), r"XMN has no l=", id="no-l"),
    pytest.param(edited("ng=1\nXMP", "ng=1 m=2\nXMP"), r"m= is not used", id="m2"),
    pytest.param(edited("Y A VSS VSS", "Y A VSS"), r"expected 4 nodes and a model", id="three-nodes"),
    pytest.param(edited("Y A VSS VSS", "Y A VSS VSS VSS"), r"expected 4 nodes and a model", id="five-nodes"),
    pytest.param(edited("w=0.60u", "w=0.60uu"), r"length '0\.60uu' is not a number", id="length-uu"),
    pytest.param(edited("w=0.60u", "w=wide"), r"length 'wide' is not a number", id="length-word"),
    pytest.param(edited("l=0.13u", "l=0..13u"), r"length '0\.\.13u' is not a number", id="length-two-points"),
    pytest.param(edited("ng=1", "ng=two"), r"ng=two is not a whole number", id="ng-word"),
    pytest.param(edited("ng=1", "ng=0"), r"ng must be at least 1", id="ng-zero"),
    pytest.param(INVERTER + ".ends ti_case\n", r"a second \.ends", id="two-ends"),
    pytest.param(edited("w=0.60u", "w=0"), r"ti_case\.sp:\d+: XMN has w=0; a channel's W must be above zero",
                 id="w-zero"),
    pytest.param(edited("w=0.60u", "w=0n"), r"XMN has w=0n; a channel's W must be above zero", id="w-zero-nm"),
    pytest.param(edited("w=0.60u", "w=0.000u"), r"XMN has w=0\.000u; a channel's W must", id="w-zero-points"),
    pytest.param(edited("l=0.13u ng=1\nXMP", "l=0 ng=1\nXMP"), r"XMN has l=0; a channel's L must be above zero",
                 id="l-zero"),
    pytest.param(edited("w=0.60u", "w=-0.60u"), r"length '-0\.60u' is not a number", id="w-negative"),
    pytest.param(edited("w=0.60u l=0.13u ng=1", "w=0.605u l=0.13u ng=2"), r"not a whole number of nm",
                 id="finger-off-nm"),
    pytest.param(edited("XMP", "XMN"), r"device names repeat", id="repeated-name"),
    pytest.param(edited("XMP", "xmn"), r"device names repeat", id="repeated-name-case"),
])
def test_bad_schematic_fails_clearly(tmp_path, text, message):
    path = tmp_path / "ti_case.sp"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        netlist.read(path, "ti_case")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match=r"ti_case\.sp: schematic not found"):
        netlist.read(tmp_path / "ti_case.sp", "ti_case")


def test_other_cell_name_fails(tmp_path):
    path = tmp_path / "ti_case.sp"
    path.write_text(INVERTER)
    with pytest.raises(NetlistError, match=r"holds ti_case, expected ti_inv_1"):
        netlist.read(path, "ti_inv_1")


def test_the_least_channel_above_zero_is_read(tmp_path):
    path = tmp_path / "ti_case.sp"
    path.write_text(edited("w=0.60u l=0.13u", "w=1n l=1n"))
    device = netlist.read(path, "ti_case").devices[0]
    assert (device.name, device.w, device.l) == ("XMN", pytest.approx(0.001), pytest.approx(0.001))
