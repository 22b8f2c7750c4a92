import dataclasses
import importlib.util
import json
import re
from pathlib import Path

import pytest

from tilesieve import kit, template
from tilesieve.template import TemplateError

ROOT = Path(__file__).resolve().parent.parent
TEXT = template.DEFAULT.read_text()

LEF = """VERSION 5.8 ;
LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.0 ;
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
END Metal3

LAYER Metal4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.0 ;
END Metal4

LAYER Metal5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
END Metal5

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
END Via1_XX
END LIBRARY
"""


@pytest.fixture(scope="module")
def rules():
    return kit.rule_values()


def edited(tmp_path, section, key, value):
    """The template text with one key set (or removed when value is None), written to tmp_path."""
    lines = TEXT.splitlines()
    start = lines.index(f"[{section}]") + 1 if section else 0
    for i in range(start, len(lines)):
        if lines[i].startswith("["):
            break
        if re.match(rf"{re.escape(key)}\s*=", lines[i]):
            if value is None:
                del lines[i]
            else:
                lines[i] = f"{key} = {value}"
            path = tmp_path / "variant.toml"
            path.write_text("\n".join(lines) + "\n")
            return path
    raise AssertionError(f"no key {key} in [{section}]")


def failed(tmp_path, rules, section, key, value, lef=None):
    findings = template.check_against_kit(template.load(edited(tmp_path, section, key, value)), rules, lef)
    return {f.name for f in findings if not f.ok}


def test_real_template_passes_every_finding(rules):
    findings = template.check_against_kit(template.load(), rules)
    assert [f for f in findings if not f.ok] == []
    assert len({f.name for f in findings}) == len(findings) == 51


# one grid step past each limit
@pytest.mark.parametrize("section, key, value, names", [
    ("bands", "pmos", "[1.64, 2.635]", {"NW.c.top"}),
    ("rails", "width", 0.28, {"via1.bottom", "via1.top"}),
    ("rails", "width", 0.30, {"via1.bottom", "via1.top", "rail.M1.e"}),
    ("rails", "width", 0.155, {"rail.M1.a"}),
    ("row", "height", 2.945, {"row.height"}),
    ("site", "width", 0.475, {"site.width"}),
    ("tracks.metal2", "offset", 0.005, {"lef.Metal2.offset"}),
    ("wells", "nwell_bottom", 1.325, {"NW.d"}),
    ("wells", "nwell_bottom", 1.335, {"NW.c"}),
    ("wells", "psd_bottom", 1.315, {"pSD.j"}),
    ("wells", "psd_bottom", 1.345, {"pSD.i"}),
    ("bands", "nmos", "[0.30, 0.445]", {"band.nmos.Act.a"}),
    ("bands", "pmos", "[2.485, 2.63]", {"band.pmos.Act.a"}),
    ("bands", "gate_contact", "[1.16, 1.315]", {"band.gate_contact.Cnt.a"}),
    ("bands", "gate_contact", "[1.155, 1.50]", {"band.nmos.Cnt.e", "band.nmos.Gat.d"}),
    ("bands", "gate_contact", "[1.16, 1.505]", {"band.pmos.Cnt.e", "band.pmos.Gat.d"}),
    ("bands", "nmos", "[0.265, 1.02]", {"edge.nmos.Gat.c"}),
    ("margins.side", "Activ", 0.10, {"side.Activ"}),
    ("margins.side", "GatPoly", 0.085, {"side.GatPoly"}),
    ("margins.side", "Metal1", 0.085, {"side.Metal1"}),
    ("margins.side", "Metal2", 0.10, {"side.Metal2"}),
    ("margins.edge", "Activ", 0.10, {"edge.Activ"}),
    ("margins.edge", "GatPoly", 0.085, {"edge.GatPoly"}),
    ("margins.edge", "Cont", 0.085, {"edge.Cont"}),
    ("margins.edge", "Metal2", 0.10, {"edge.Metal2"}),
    ("margins.edge", "Activ", 0.305, {"edge.nmos.Activ"}),
    ("margins.edge", "Activ", 0.315, {"edge.nmos.Activ", "edge.pmos.Activ"}),
    ("margins.edge", "GatPoly", 0.125, {"edge.nmos.Gat.c"}),
    ("ties", "nwell_tie_side", 0.235, {"tie.NW.e"}),
    ("ties", "reach", 15.005, {"tap.LU.a", "tap.LU.b"}),
    ("ties", "across_rows", 5.005, {"tap.LU.a", "tap.LU.b"}),
])
def test_one_step_past_a_limit_fails_only_its_finding(tmp_path, rules, section, key, value, names):
    assert failed(tmp_path, rules, section, key, value) == names


# one grid step inside the limits that the cases above cross
@pytest.mark.parametrize("section, key, value", [
    ("rails", "width", 0.27),
    ("wells", "psd_bottom", 1.32),
    ("wells", "psd_bottom", 1.325),
    ("wells", "psd_bottom", 1.335),
    ("wells", "psd_bottom", 1.34),
    ("bands", "gate_contact", "[1.16, 1.32]"),
    ("margins.side", "Activ", 0.105),
    ("margins.edge", "Activ", 0.30),
    ("ties", "reach", 14.995),
])
def test_at_the_limit_passes(tmp_path, rules, section, key, value):
    assert failed(tmp_path, rules, section, key, value) == set()


def test_top_gate_end_inside_the_edge_margin(tmp_path, rules):
    path = edited(tmp_path, "margins.edge", "GatPoly", 0.135)
    text = path.read_text().replace("nmos = [0.30, 1.02]", "nmos = [0.32, 1.02]")
    path.write_text(text)
    findings = template.check_against_kit(template.load(path), rules)
    assert {f.name for f in findings if not f.ok} == {"edge.pmos.Gat.c"}


@pytest.mark.parametrize("key, value, name", [
    ("Gat_d", 0.075, "band.nmos.Gat.d"),
    ("Gat_d", 0.075, "band.pmos.Gat.d"),
    ("LU_a", 19.995, "tap.LU.a"),
    ("LU_b", 19.995, "tap.LU.b"),
    ("grid", 0.001, "grid"),
    ("NW_c", 0.315, "NW.c"),
])
def test_a_tighter_kit_rule_fails_its_finding(rules, key, value, name):
    tighter = dict(rules, **{key: value})
    findings = template.check_against_kit(template.load(), tighter)
    assert name in {f.name for f in findings if not f.ok}


@pytest.mark.parametrize("old, new, name", [
    ("PITCH 0.42", "PITCH 0.425", "lef.Metal1.pitch"),
    ("OFFSET 0.0 ;\nEND Metal1", "OFFSET 0.21 ;\nEND Metal1", "lef.Metal1.offset"),
    ("DIRECTION HORIZONTAL", "DIRECTION VERTICAL", "lef.Metal1.direction"),
    ("PITCH 0.48", "PITCH 0.475", "lef.Metal2.pitch"),
    ("DIRECTION VERTICAL", "DIRECTION HORIZONTAL", "lef.Metal2.direction"),
    ("PITCH 0.42 ;\n  OFFSET 0.0 ;\nEND Metal3", "PITCH 0.425 ;\n  OFFSET 0.0 ;\nEND Metal3", "lef.Metal3.pitch"),
    ("OFFSET 0.0 ;\nEND Metal4", "OFFSET 0.005 ;\nEND Metal4", "lef.Metal4.offset"),
    ("DIRECTION HORIZONTAL ;\n  PITCH 0.42 ;\n  OFFSET 0.0 ;\nEND Metal5",
     "DIRECTION VERTICAL ;\n  PITCH 0.42 ;\n  OFFSET 0.0 ;\nEND Metal5", "lef.Metal5.direction"),
])
def test_lef_disagreement_fails_its_finding(tmp_path, rules, old, new, name):
    lef = tmp_path / "tech.lef"
    lef.write_text(LEF.replace(old, new, 1))
    findings = template.check_against_kit(template.load(), rules, lef)
    assert {f.name for f in findings if not f.ok} == {name}


def test_small_lef_passes(tmp_path, rules):
    lef = tmp_path / "tech.lef"
    lef.write_text(LEF)
    assert all(f.ok for f in template.check_against_kit(template.load(), rules, lef))


@pytest.mark.parametrize("old, new, message", [
    ("LAYER Metal2\n", "LAYER Metal9\n", "no LAYER Metal2"),
    ("PITCH 0.48 ;", "PITCH wide ;", "PITCH is not a number: wide"),
    ("PITCH 0.48 ;", "PITCH 0.48 0.48 ;", "PITCH is not one value"),
    ("  OFFSET 0.0 ;\nEND Metal2", "END Metal2", "Metal2 has no OFFSET"),
    ("DIRECTION VERTICAL", "DIRECTION DIAGONAL", "DIAGONAL is neither"),
    ("END Metal1\n", "", "Metal1 has no END line"),
])
def test_garbled_lef_raises(tmp_path, rules, old, new, message):
    lef = tmp_path / "tech.lef"
    lef.write_text(LEF.replace(old, new, 1))
    with pytest.raises(kit.KitError, match=message):
        template.check_against_kit(template.load(), rules, lef)


def test_lef_without_an_upper_routing_layer_raises(tmp_path, rules):
    lef = tmp_path / "tech.lef"
    lef.write_text(LEF.replace("LAYER Metal4\n", "LAYER Metal9\n", 1))
    with pytest.raises(kit.KitError, match="no LAYER Metal4"):
        template.check_against_kit(template.load(), rules, lef)


def test_missing_lef_raises(tmp_path, rules):
    with pytest.raises(kit.KitError, match="technology LEF is missing"):
        template.check_against_kit(template.load(), rules, tmp_path / "none.lef")


def test_missing_kit_rules_are_named(rules):
    partial = {k: v for k, v in rules.items() if k not in ("NW_d", "Mn_b")}
    with pytest.raises(kit.KitError, match=r"NW\.d \(key NW_d\), M2\.b \(key Mn_b\)"):
        template.check_against_kit(template.load(), partial)


def test_kit_rule_that_is_not_a_number(rules):
    with pytest.raises(kit.KitError, match=r"pSD\.j \(key pSD_j\) is not a number"):
        template.check_against_kit(template.load(), dict(rules, pSD_j="0.30"))


def test_require_lists_every_failed_finding(tmp_path, rules):
    path = edited(tmp_path, "wells", "nwell_bottom", 1.325)
    path.write_text(path.read_text().replace("width = 0.26", "width = 0.155"))
    with pytest.raises(TemplateError, match=r"rail\.M1\.a .*; NW\.d \(NWell bottom 1\.325 - NMOS top 1\.02 = 0\.305 < NW\.d 0\.31\)"):
        template.require_kit_rules(template.load(path), rules)


def test_require_returns_findings_of_the_real_template(rules):
    assert len(template.require_kit_rules(template.load(), rules)) == 51


# inputs that cannot be read
@pytest.mark.parametrize("text, message", [
    ("", "template file is empty"),
    ("name = [", "not valid TOML"),
])
def test_unreadable_template(tmp_path, text, message):
    path = tmp_path / "t.toml"
    path.write_text(text)
    with pytest.raises(TemplateError, match=message):
        template.load(path)


def test_missing_template(tmp_path):
    with pytest.raises(TemplateError, match="template file not found"):
        template.load(tmp_path / "none.toml")


@pytest.mark.parametrize("section, key, value, message", [
    ("wells", "psd_bottom", None, "key wells.psd_bottom is missing"),
    ("ties", "across_rows", None, "key ties.across_rows is missing"),
    ("wells", "nwell_bottom", 1.332, "key wells.nwell_bottom = 1.332 is off the 0.005 µm grid"),
    ("ties", "reach", 15.002, "key ties.reach = 15.002 is off the 0.005 µm grid"),
    ("rails", "width", '"0.26"', "key rails.width must be a number"),
    (None, "kit", '"nokit"', "key kit is 'nokit', but tilesieve knows only the kit ihp-sg13g2"),
    ("tracks.metal4", "pitch", None, "key tracks.metal4.pitch is missing"),
    ("tracks.metal3", "offset", 0.002, "key tracks.metal3.offset = 0.002 is off the 0.005 µm grid"),
    ("tracks.metal5", "pitch", 0, "key tracks.metal5.pitch must be greater than 0"),
    ("pdn", "metal3_offset", None, "key pdn.metal3_offset is missing"),
    ("pdn", "metal4_width", 0.962, "key pdn.metal4_width = 0.962 is off the 0.005 µm grid"),
    ("pdn", "metal4_pitch", 0, "key pdn.metal4_pitch must be greater than 0"),
    ("pdn", "metal3_width", -0.84, "key pdn.metal3_width must not be negative"),
    ("pdn", "metal4_offset", '"4.8"', "key pdn.metal4_offset must be a number"),
])
def test_bad_template_key_is_named(tmp_path, section, key, value, message):
    with pytest.raises(TemplateError, match=re.escape(message)):
        template.load(edited(tmp_path, section, key, value))


def test_checker_refuses_another_kit(rules):
    other = dataclasses.replace(template.load(), kit="nokit")
    with pytest.raises(TemplateError, match="for the kit nokit"):
        template.check_against_kit(other, rules)


# command line
def test_main_check_prints_every_finding(capsys):
    assert template.main_check([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 52 and all(line.startswith("PASS  ") for line in lines[:51])
    assert lines[-1] == "51 passed, 0 failed"


def test_main_check_fails_on_a_failed_finding(tmp_path, capsys):
    assert template.main_check([str(edited(tmp_path, "wells", "nwell_bottom", 1.335))]) == 1
    out = capsys.readouterr().out
    assert re.search(r"^FAIL  NW\.c +PMOS bottom 1\.64 - NWell bottom 1\.335 = 0\.305 < NW\.c 0\.31$", out, re.M)
    assert out.splitlines()[-1] == "50 passed, 1 failed"


@pytest.mark.parametrize("text, message", [
    (None, "DRC rule file is missing"),
    ("{ drc_rules:", "DRC rule file is not JSON"),
    (json.dumps({"rules": {}}), "has no drc_rules table"),
])
def test_main_check_refuses_a_bad_rule_file(tmp_path, capsys, text, message):
    path = tmp_path / "rules.json"
    if text is not None:
        path.write_text(text)
    assert template.main_check(["--rules", str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_main_check_refuses_a_missing_lef(tmp_path, capsys):
    assert template.main_check(["--lef", str(tmp_path / "none.lef")]) == 2
    assert "technology LEF is missing" in capsys.readouterr().err


# reference page
def test_committed_table_equals_a_fresh_generation():
    spec = importlib.util.spec_from_file_location("gen_template", ROOT / "doc" / "gen_template.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "doc" / "template_table.rst").read_text() == generator.render()
