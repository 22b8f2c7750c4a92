import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

from tilesieve.decks import template as deck

spec = importlib.util.spec_from_file_location("template_cases",
                                              Path(__file__).parent / "cases" / "template" / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

NAMES = [case.name for case in cases.specs()]
TILESIEVE = Path(sys.executable).with_name("tilesieve")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return {case.name: case for case in cases.make_cases(tmp_path_factory.mktemp("template_cases"))}


def run(case, out: Path):
    return deck.check(template=case.template, gds=case.gds, cells=case.cells, rules=[case.rule], pairs=case.pairs,
                      block=case.block, out=out)


@pytest.mark.parametrize("name", NAMES)
def test_case(name, written, tmp_path):
    case = written[name]
    if case.raises:
        with pytest.raises(deck.DeckError) as raised:
            run(case, tmp_path)
        message = str(raised.value)
        assert message and "\n" not in message.strip()
        return

    report = run(case, tmp_path)
    findings = [f"{item.subject} {item.verdict}: {line}" for item in report.items for line in item.findings]
    assert report.verdict(case.rule) == case.verdict, "\n".join(findings)
    assert report.status == (0 if case.verdict == "pass" else 1)

    # an item that could not be evaluated says so, and a failed item says what was found
    for item in report.items:
        if item.verdict == "error":
            assert any("cannot be evaluated" in line for line in item.findings), item
        if item.verdict == "fail":
            assert item.findings, item


def check_command(case, out: Path):
    return subprocess.run([str(TILESIEVE), "check", "--template", str(case.template), "--gds", str(case.gds),
                           "--cells", *case.cells, "--out", str(out)], capture_output=True, text=True)


def test_command_passes_and_fails(written, tmp_path):
    good = check_command(written["height_exact"], tmp_path / "good")
    assert good.returncode == 0, good.stdout + good.stderr
    for rule in cases.RULES:
        assert rule in good.stdout

    bad = check_command(written["height_over"], tmp_path / "bad")
    assert bad.returncode == 1, bad.stdout + bad.stderr
    row = next(line for line in bad.stdout.splitlines() if line.split()[:1] == ["T.height"])
    assert row.split()[-1].lower() == "fail"

    # the report database: a category for every rule, a T.height item of the cell
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "bad" / "template.lyrdb"))
    categories = {category.name(): category for category in database.each_category()}
    assert set(cases.RULES) <= set(categories)
    height = categories["T.height"]
    assert "2.94" in height.description
    assert height.num_items() >= 1
    cells = {cell.rdb_id(): cell.name() for cell in database.each_cell()}
    items = [item for item in database.each_item() if item.category_id() == height.rdb_id()]
    assert items and cells[items[0].cell_id()] == "height_over"

    report = json.loads((tmp_path / "bad" / "report.json").read_text())["decks"]["template"]
    assert report["rules"]["T.height"]["verdict"] == "fail"
    assert report["rules"]["T.height"]["markers"] >= 1


def test_command_refuses_a_missing_gds(written, tmp_path):
    case = written["input_gds_missing"]
    result = check_command(case, tmp_path)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1 and "Traceback" not in result.stderr
    assert str(case.gds) in result.stderr


def test_a_run_that_leaves_every_asked_rule_out_is_refused(written, tmp_path):
    case = written["abut_exact"]
    with pytest.raises(deck.DeckError, match="T.abut is the only rule"):
        deck.check(case.template, case.gds, case.cells, rules=["T.abut"], pairs=False, out=tmp_path)
    with pytest.raises(deck.DeckError, match="no rule T.nokit"):
        deck.check(case.template, case.gds, case.cells, rules=["T.nokit"], out=tmp_path)
