import copy
import fcntl
import json
import os
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tilesieve.layout import build, candidate, fit
from tilesieve.layout.candidate import Candidate, TryError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "try"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "try"
PASSING = json.loads((CASES / "report_pass.json").read_text())


def report(tmp_path, data):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def with_item(check, position, status="fail", text="1 violation: M1.b"):
    data = copy.deepcopy(PASSING)
    items = data["checks"][check]["items"]
    items[position] = dict(items[position], status=status, text=text)
    data["checks"][check]["status"] = "fail"
    return data


# reading signoff's verdict

def test_a_passing_report_passes():
    verdict = candidate.read_verdict(CASES / "report_pass.json", "ti_inv_1")
    assert (verdict.drawn, verdict.failed) == ("pass", [])
    assert "original: fill, tap and other cells with no device are not compared" in verdict.notes


def test_signoffs_report_of_a_failing_candidate_fails():
    verdict = candidate.read_verdict(FIXTURES / "report_buf_1_two_site.json", "ti_buf_1")
    assert verdict.drawn == "fail"
    assert verdict.failed == [
        "drc ti_buf_1/Cnt.b fail: KLayout: 1 of '5.14. Cnt.b : Min. Cont space: 0.18 µm' at (0.96, 1.78)",
        "abutment rows_2.94um/Cnt.b fail: KLayout: 18 of '5.14. Cnt.b : Min. Cont space: 0.18 µm', "
        "first in ti_buf_1 (0.96, 1.78)"]


# the candidate's items come first in the case for ti_inv_1 and last for ti_tap
@pytest.mark.parametrize("cell, check, position, name", [
    ("ti_inv_1", "drc", 0, "ti_inv_1"), ("ti_tap", "drc", -1, "ti_tap"),
    ("ti_inv_1", "lvs", 0, "ti_inv_1"), ("ti_tap", "lvs", -1, "ti_tap/port_order"),
    ("ti_inv_1", "pex", 0, "ti_inv_1"), ("ti_tap", "lef", -1, "ti_tap/size"),
    ("ti_inv_1", "original", 0, "ti_inv_1"),
])
def test_a_failing_item_of_the_candidate_first_or_last_fails(tmp_path, cell, check, position, name):
    verdict = candidate.read_verdict(report(tmp_path, with_item(check, position)), cell, has_devices=cell != "ti_tap")
    assert verdict.drawn == "fail"
    assert verdict.failed == [f"{check} {name} fail: 1 violation: M1.b"]


@pytest.mark.parametrize("cell, position", [("ti_tap", 0), ("ti_inv_1", -1)])
def test_a_failing_item_of_another_cell_first_or_last_is_an_error(tmp_path, cell, position):
    with pytest.raises(TryError, match="fails in another cell"):
        candidate.read_verdict(report(tmp_path, with_item("drc", position)), cell, has_devices=cell != "ti_tap")


@pytest.mark.parametrize("text, cell, judged", [
    ("18 of 'Cnt.b', first in ti_inv_1 (0.96, 1.78)", "ti_inv_1", True),
    ("18 of 'Cnt.b', first in ti_tap (0.96, 1.78)", "ti_inv_1", False),
    ("18 of 'Cnt.b', first in ti_inv_10 (0.96, 1.78)", "ti_inv_1", False),
])
def test_a_failing_abutment_row_counts_only_where_its_first_marker_lies_in_the_candidate(tmp_path, text, cell, judged):
    path = report(tmp_path, with_item("abutment", 0, text=text))
    if judged:
        assert candidate.read_verdict(path, cell).failed == [f"abutment rows_2.94um fail: {text}"]
    else:
        with pytest.raises(TryError, match="first marker is not in ti_inv_1"):
            candidate.read_verdict(path, cell)


def test_failures_in_two_checks_are_all_listed(tmp_path):
    data = with_item("lvs", 1)
    data["checks"]["drc"] = with_item("drc", 0)["checks"]["drc"]
    verdict = candidate.read_verdict(report(tmp_path, data), "ti_inv_1")
    assert verdict.failed == ["drc ti_inv_1 fail: 1 violation: M1.b", "lvs ti_inv_1/port_order fail: 1 violation: M1.b"]


def test_a_failing_item_on_the_pending_list_fails(tmp_path):
    data = with_item("drc", 0)
    data["checks"]["drc"]["items"][0]["pending"] = "a row of signoff/pending"
    data["checks"]["drc"]["status"] = "open"
    assert candidate.read_verdict(report(tmp_path, data), "ti_inv_1").failed == ["drc ti_inv_1 fail: 1 violation: M1.b"]


def test_an_item_that_signoff_could_not_decide_is_an_error(tmp_path):
    data = with_item("lvs", 0, status="error", text="magic did not start")
    with pytest.raises(TryError, match="could not decide lvs ti_inv_1 error: magic did not start"):
        candidate.read_verdict(report(tmp_path, data), "ti_inv_1")


def test_routed_does_not_judge_a_candidate(tmp_path):
    data = copy.deepcopy(PASSING)
    data["checks"]["routed"]["items"][0]["status"] = "fail"
    assert candidate.read_verdict(report(tmp_path, data), "ti_inv_1").drawn == "pass"


def test_original_need_not_name_a_cell_without_devices():
    assert candidate.read_verdict(CASES / "report_pass.json", "ti_tap", has_devices=False).drawn == "pass"
    with pytest.raises(TryError, match="check original did not judge ti_tap"):
        candidate.read_verdict(CASES / "report_pass.json", "ti_tap", has_devices=True)


@pytest.mark.parametrize("check", candidate.JUDGES)
def test_a_report_without_a_judging_check_is_an_error(tmp_path, check):
    data = copy.deepcopy(PASSING)
    del data["checks"][check]
    with pytest.raises(TryError, match=f"lacks the check {check}"):
        candidate.read_verdict(report(tmp_path, data), "ti_inv_1")


@pytest.mark.parametrize("check", candidate.NAMED + ("original",))
def test_a_check_that_did_not_judge_the_cell_is_an_error(tmp_path, check):
    data = copy.deepcopy(PASSING)
    data["checks"][check]["items"] = [item for item in data["checks"][check]["items"]
                                      if item["name"].split("/")[0] != "ti_inv_1"]
    with pytest.raises(TryError, match=f"check {check} did not judge ti_inv_1"):
        candidate.read_verdict(report(tmp_path, data), "ti_inv_1")


@pytest.mark.parametrize("check", ["drc", "lvs", "lef"])
def test_a_candidate_item_without_a_verdict_is_an_error(tmp_path, check):
    data = with_item(check, 0, status="n/a", text="nothing to judge")
    data["checks"][check]["status"] = "pass"
    with pytest.raises(TryError, match=f"check {check} gave ti_inv_1 no verdict"):
        candidate.read_verdict(report(tmp_path, data), "ti_inv_1")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["checks"]["abutment"].update(items=[]), "judged no junction"),
    (lambda data: data["checks"]["lef"].update(status="fail"), "check lef is fail with no item"),
    (lambda data: data["checks"]["lef"].update(status="skipped"), "unknown status skipped"),
    (lambda data: data["checks"]["drc"]["items"][0].update(status="waived"), "unknown status: drc ti_inv_1 waived"),
    (lambda data: data["checks"]["drc"]["items"][0].pop("status"), "cannot be read"),
    (lambda data: data.update(verdict="ERROR"), "could not read the configuration"),
    (lambda data: data.pop("checks"), "has no checks"),
])
def test_a_report_that_decides_nothing_is_an_error(tmp_path, change, message):
    data = copy.deepcopy(PASSING)
    change(data)
    with pytest.raises(TryError, match=message):
        candidate.read_verdict(report(tmp_path, data), "ti_inv_1")


@pytest.mark.parametrize("case, message", [("report_cut_short.json", "cannot be read"),
                                           ("report_absent.json", "is missing")])
def test_a_missing_or_garbled_report_is_an_error(case, message):
    with pytest.raises(TryError, match=message):
        candidate.read_verdict(CASES / case, "ti_inv_1")


# reading the library's cell list

@pytest.mark.parametrize("text, message", [
    (None, "cannot read the cell list"),
    ('[library]\ncells = ["ti_inv_1"\n', "cannot read the cell list"),
    ('[library]\nlayout = "build/gds/{cell}.gds"\n', "cannot read the cell list"),
    ('[library]\ncells = "ti_inv_1"\n', "is not a list"),
])
def test_a_missing_or_garbled_cell_list_is_refused(tmp_path, text, message):
    config = tmp_path / "ti.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(TryError, match=message):
        candidate.library(config)


# recording the verdict in the datasheet

SHEET = '''cell = "ti_case"

[pins]
A = "input"

[layout]
generator = "lclayout"
column = "narrow"

# earlier tries
[[layout.tried]]
column = "narrow"
placer = "meta"
sites = 3
drawn = "fail"
failed = ["drc ti_case fail: old"]
result = "kept: the densest"  # why

[[layout.tried]]
column = "two_site"
placer = "meta"
sites = 4

[extra]
note = "after the tries"
'''

FOUND = {"column": "narrow", "placer": "meta", "sites": 3, "area_um2": 4.2336, "drawn": "pass"}


def test_record_replaces_the_same_candidate_and_keeps_the_rest(tmp_path):
    path = tmp_path / "ti_case.toml"
    path.write_text(SHEET)
    assert candidate.record(path, FOUND) == "replaced"
    text = path.read_text()
    assert "# earlier tries" in text and 'result = "kept: the densest"  # why' in text
    data = tomllib.loads(text)
    assert data["layout"]["tried"][0] == dict(FOUND, result="kept: the densest")
    assert data["layout"]["tried"][1] == {"column": "two_site", "placer": "meta", "sites": 4}
    assert data["extra"] == {"note": "after the tries"}


def test_record_appends_a_new_candidate(tmp_path):
    path = tmp_path / "ti_case.toml"
    path.write_text(SHEET)
    found = {"column": "two_site", "placer": "smt", "drawn": "not built", "refused": "pin A has no \"landing\""}
    assert candidate.record(path, found) == "added"
    tried = tomllib.loads(path.read_text())["layout"]["tried"]
    assert len(tried) == 3 and tried[2] == found
    assert path.read_text().startswith(SHEET.rstrip())


def test_record_keeps_crlf_line_ends(tmp_path):
    path = tmp_path / "ti_case.toml"
    path.write_bytes(SHEET.replace("\n", "\r\n").encode())
    candidate.record(path, FOUND)
    raw = path.read_bytes()
    assert raw.count(b"\r\n") == raw.count(b"\n")


@pytest.mark.parametrize("text, message", [
    (SHEET.replace('[[layout.tried]]\ncolumn = "two_site"\nplacer = "meta"\nsites = 4\n', ""
                   ).replace('failed = ["drc ti_case fail: old"]', 'failed = [\n  "drc ti_case fail: old",\n]'),
     "would break it"),
    (SHEET.replace('result = "kept: the densest"  # why', 'result = """\ndrawn = "in the text"\n"""'),
     "would change more than the entry"),
    (SHEET.replace('"two_site"', '"narrow"'), "has 2 entries"),
    (SHEET.split("# earlier tries")[0] + 'tried = [{column = "narrow", placer = "meta"}]\n', "in a form other than"),
    (SHEET.replace('cell = "ti_case"', 'cell = "ti_case'), "is not valid TOML"),
])
def test_record_refuses_and_leaves_the_datasheet_as_it_was(tmp_path, text, message):
    path = tmp_path / "ti_case.toml"
    path.write_text(text)
    with pytest.raises(TryError, match=message):
        candidate.record(path, FOUND)
    assert path.read_text() == text


def test_record_gives_an_older_entry_its_placer(tmp_path):
    path = tmp_path / "ti_case.toml"
    path.write_text(SHEET.replace('placer = "meta"\nsites = 3', 'sites = 3').replace(
        'column = "narrow"\n\n', 'column = "narrow"\nplacer = "meta"\n\n', 1))
    assert candidate.record(path, FOUND) == "replaced"
    tried = tomllib.loads(path.read_text())["layout"]["tried"]
    assert len(tried) == 2 and tried[0] == dict(FOUND, result="kept: the densest")


def test_two_records_at_once_both_land(tmp_path):
    path = tmp_path / "ti_case.toml"
    path.write_text(SHEET)
    found = [dict(FOUND, column="two_site", placer=placer) for placer in candidate.PLACERS]
    with ThreadPoolExecutor(max_workers=len(found)) as pool:
        list(pool.map(lambda one: candidate.record(path, one), found))
    tried = tomllib.loads(path.read_text())["layout"]["tried"]
    assert sorted(entry["placer"] for entry in tried if entry["column"] == "two_site") == sorted(candidate.PLACERS)
    assert not list(tmp_path.glob(".ti_case.toml.*"))


def test_record_refuses_a_missing_datasheet(tmp_path):
    with pytest.raises(TryError, match="cannot read"):
        candidate.record(tmp_path / "ti_case.toml", FOUND)


# a whole try, with a stub in place of signoff

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the project, and a signoff stub first on PATH."""
    root = candidate.copy_project(ROOT, tmp_path / "project")
    stub = tmp_path / "bin"
    stub.mkdir()
    shutil.copy(CASES / "signoff_stub.py", stub / "signoff")
    monkeypatch.setenv("PATH", f"{stub}:{os.environ['PATH']}")
    return root


def sources(root):
    return {path: path.read_bytes() for path in sorted((root / "cells").rglob("*")) + sorted((root / "lef").glob("*"))
            if path.is_file()}


def test_a_try_builds_the_candidate_in_a_copy_and_reads_the_verdict(project):
    before = sources(project)
    verdict, names, folder = candidate.try_candidate(Candidate("ti_inv_1", column="two_site"), root=project)
    assert names == {"column": "two_site", "placer": "meta"}
    assert folder == project / "build" / "try" / "ti_inv_1" / "two_site-meta-stored"
    assert (verdict.drawn, verdict.sites, verdict.area_um2) == ("pass", 4, pytest.approx(4 * 0.48 * 2.94))
    copied = folder / "project"
    assert (copied / "lef" / "ti.lef").read_bytes() == (copied / "build" / "lef" / "ti.lef").read_bytes()
    assert sources(project) == before


def test_a_failing_verdict_is_recorded(project, monkeypatch):
    monkeypatch.setenv("TI_STUB_FAIL", "ti_inv_1")
    verdict, names, _ = candidate.try_candidate(Candidate("ti_inv_1"), root=project)
    assert verdict.failed == ["drc ti_inv_1 fail: 1 violation: M1.b"]
    candidate.record(project / "cells" / "ti_inv_1" / "ti_inv_1.toml", candidate.entry(names, verdict))
    tried = tomllib.loads((project / "cells" / "ti_inv_1" / "ti_inv_1.toml").read_text())["layout"]["tried"]
    mine = [entry for entry in tried if entry["column"] == "narrow"]
    assert len(mine) == 1 and mine[0]["drawn"] == "fail" and mine[0]["sites"] == 3


def test_a_candidate_that_the_fit_refuses_is_not_built(project, monkeypatch):
    original = build.layout_cell

    def refuse(cell, *args, **kwargs):
        if cell == "ti_buf_1":
            raise fit.FitError("ti_buf_1: pin A has no Via1 landing")
        return original(cell, *args, **kwargs)

    monkeypatch.setattr(build, "layout_cell", refuse)
    verdict, _, folder = candidate.try_candidate(Candidate("ti_buf_1", column="two_site"), root=project)
    assert (verdict.drawn, verdict.refused) == ("not built", "ti_buf_1: pin A has no Via1 landing")
    assert not (folder / "signoff.out").exists()


def test_a_try_without_signoff_is_an_error(project, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(TryError, match="signoff is not on PATH"):
        candidate.try_candidate(Candidate("ti_tap"), root=project)


@pytest.mark.parametrize("wanted, message", [
    (Candidate("ti_inv_1", column="wide"), "column 'wide' is not one of"),
    (Candidate("ti_inv_1", placer="random"), "placer 'random' is not one of"),
    (Candidate("ti_tap", column="narrow"), "no stored placement"),
])
def test_a_try_of_an_unknown_cell_column_or_placer_is_refused(project, wanted, message):
    with pytest.raises(TryError, match=message):
        candidate.try_candidate(wanted, root=project)
    assert not (project / "build" / "try").exists()


@pytest.mark.parametrize("cell", ["ti_tap", "ti_nothing"])
def test_a_try_of_a_cell_without_a_datasheet_is_refused(project, cell):
    (project / "cells" / "ti_tap" / "ti_tap.toml").unlink()
    with pytest.raises(candidate.datasheet.DatasheetError, match=f"{cell}: datasheet .* is missing"):
        candidate.try_candidate(Candidate(cell), root=project)


def test_a_try_of_a_cell_with_a_garbled_schematic_is_refused(project):
    schematic = project / "cells" / "ti_inv_1" / "ti_inv_1.sp"
    schematic.write_text(schematic.read_text().replace(".ends", ""))
    with pytest.raises(TryError, match="ti_inv_1"):
        candidate.try_candidate(Candidate("ti_inv_1"), root=project)
    assert not (project / "build" / "try").exists()


def test_a_cell_outside_the_library_is_judged_in_the_copys_list_alone(project):
    cells = project / "cells"
    shutil.copytree(cells / "ti_inv_1", cells / "ti_case_inv")
    for old in (cells / "ti_case_inv").iterdir():
        old.rename(old.with_name(old.name.replace("ti_inv_1", "ti_case_inv")))
        old = old.with_name(old.name.replace("ti_inv_1", "ti_case_inv"))
        old.write_text(old.read_text().replace("ti_inv_1", "ti_case_inv"))
    config = (project / "signoff" / "ti.toml").read_text()
    verdict, _, folder = candidate.try_candidate(Candidate("ti_case_inv"), root=project)
    assert (verdict.drawn, verdict.sites) == ("pass", 3)
    assert (project / "signoff" / "ti.toml").read_text() == config
    listed = tomllib.loads((folder / "project" / "signoff" / "ti.toml").read_text())["library"]["cells"]
    assert listed[0] == "ti_case_inv" and listed[1:] == tomllib.loads(config)["library"]["cells"]


def test_the_tap_stays_open_since_only_the_routed_block_judges_its_ties(project):
    verdict, names, _ = candidate.try_candidate(Candidate("ti_tap"), root=project)
    assert names == {"generator": "klayout.db"}
    assert (verdict.drawn, verdict.not_judged) == ("open", candidate.TIES_NOT_JUDGED)


@pytest.mark.parametrize("returncode, output, refused", [
    (1, "lclayout: no routing found for net N1", True),
    (-9, "", False),
    (1, "Traceback ...\nModuleNotFoundError: No module named 'lclayout'", False),
])
def test_only_lclayouts_own_refusal_is_not_built(project, monkeypatch, returncode, output, refused):
    def stop(cell, *args, **kwargs):
        raise build.LclayoutError(f"{cell}: lclayout failed (exit {returncode})", returncode, output)

    monkeypatch.setattr(build, "layout_cell", stop)
    wanted = Candidate("ti_buf_1", column="two_site")
    if refused:
        verdict, _, _ = candidate.try_candidate(wanted, root=project)
        assert (verdict.drawn, verdict.refused) == ("not built", "ti_buf_1: lclayout failed (exit 1): "
                                                                 "lclayout: no routing found for net N1")
    else:
        with pytest.raises(TryError, match="lclayout could not run"):
            candidate.try_candidate(wanted, root=project)


ROUTE_LOG = """2026-12-20 22:57:35       pathfinder  WARNING: Failed to route: reached maximum iterations (1000)
2026-12-20 22:57:35           router  WARNING: Routing failed
2026-12-20 22:57:35       standalone     INFO: Routing with current placement failed. Try next placement if any.
2026-12-20 22:57:35       standalone    ERROR: failed to create layout: Failed to create layout
Traceback (most recent call last):
    raise Exception("Failed to create layout")
Exception: Failed to create layout
"""
AREA_LOG = """2026-12-20 22:57:40       standalone  WARNING: Well-taps could not be routed.
2026-12-20 22:57:42      drc_cleaner    ERROR: UNSAT: Constraints not satisfiable.
2026-12-20 22:57:42       standalone    ERROR: Minimum area fixing failed!
2026-12-20 22:57:42       standalone    ERROR: LVS check failed!
"""


@pytest.mark.parametrize("output, cause", [
    ("", None),
    ("Traceback (most recent call last):\n  File \"lclayout/standalone.py\", line 836\n"
     "    raise Exception(\"Failed to create layout\")\nException: Failed to create layout\n",
     "Exception: Failed to create layout"),
    (ROUTE_LOG, "Failed to route: reached maximum iterations (1000)"),
    (ROUTE_LOG.replace("WARNING: Failed to route", "INFO: Failed to route").replace("WARNING: Routing", "INFO: Routing"),
     "failed to create layout: Failed to create layout"),
    (AREA_LOG, "UNSAT: Constraints not satisfiable."),
])
def test_a_refusal_keeps_the_first_line_and_lclayouts_cause(output, cause):
    message = "ti_buf_1: lclayout failed (exit 1); see build/lclayout/two_site/ti_buf_1/lclayout.out\nmore"
    expected = "ti_buf_1: lclayout failed (exit 1)" + (f": {cause}" if cause else "")
    assert candidate.refusal(message, output) == expected


def test_recording_keeps_the_datasheets_file_mode(tmp_path):
    sheet = tmp_path / "ti_case.toml"
    sheet.write_text('cell = "ti_case"\n\n[layout]\ngenerator = "lclayout"\n')
    sheet.chmod(0o644)
    candidate.record(sheet, {"column": "narrow", "placer": "meta", "drawn": "not built", "refused": "no route"})
    assert sheet.stat().st_mode & 0o777 == 0o644
    assert 'refused = "no route"' in sheet.read_text()


def test_a_second_try_of_the_same_candidate_is_refused(project):
    folder = project / "build" / "try" / "ti_tap" / "draw"
    folder.mkdir(parents=True)
    with open(folder.parent / "draw.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        with pytest.raises(TryError, match="another try of this candidate is running"):
            candidate.try_candidate(Candidate("ti_tap"), root=project)
