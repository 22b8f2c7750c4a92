import pytest

from tilesieve import datasheet

HEAD = """cell = "ti_case"
[pins]
D = "input"
GATE = "input"
Q = "output"
VDD = "power"
VSS = "ground"
"""
LAYOUT = '[layout]\ngenerator = "lclayout"\ncolumn = "narrow"\n'


def read(tmp_path, text: str) -> datasheet.Datasheet:
    path = datasheet.path_of(tmp_path, "ti_case")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return datasheet.read(path, "ti_case")


def tried(**values) -> str:
    return "\n[[layout.tried]]\nplacer = \"meta\"\n" + "".join(f"{key} = {value}\n" for key, value in values.items())


@pytest.mark.parametrize("entry", [tried(sites=1, area_um2=0.0001), tried(sites=6, area_um2=8.4672), tried()])
def test_a_tried_candidate_of_at_least_one_site_and_some_area_is_read(tmp_path, entry):
    sheet = read(tmp_path, HEAD + LAYOUT + entry)
    assert sheet.layout["tried"][0]["placer"] == "meta"


@pytest.mark.parametrize("entry, message", [
    (tried(sites=0), "entry 1 .* gives sites = 0; it must be a whole number of at least 1"),
    (tried(sites=-5), "gives sites = -5"),
    (tried(sites=2.5), "gives sites = 2.5"),
    (tried(sites="true"), "gives sites = True"),
    (tried(sites='"6"'), "gives sites = '6'"),
    (tried(area_um2=0.0), "entry 1 .* gives area_um2 = 0.0; it must be a number of square micrometres above zero"),
    (tried(area_um2=-7.056), "gives area_um2 = -7.056"),
    (tried(area_um2="nan"), "gives area_um2 = nan"),
    (tried(area_um2='"7.056"'), "gives area_um2 = '7.056'"),
    (tried(sites=3) + tried(sites=-1), "entry 2 .* gives sites = -1"),
    ("\n[layout.tried]\nsites = 3\n", "in .* must be tables, one a candidate"),
])
def test_a_tried_candidate_with_no_sites_or_area_is_refused(tmp_path, entry, message):
    with pytest.raises(datasheet.DatasheetError, match=f"ti_case: \\[\\[layout.tried\\]\\] .*{message}"):
        read(tmp_path, HEAD + LAYOUT + entry)


def test_clock_gates_of_one_and_more_are_read(tmp_path):
    read(tmp_path, HEAD + "[clock_gates]\nGATE = 1\nD = 6\n" + LAYOUT)


@pytest.mark.parametrize("table, message", [
    ("GATE = 0", "gives GATE = 0; it must be a whole number of at least 1"),
    ("GATE = -4", "gives GATE = -4"),
    ("GATE = 1.5", "gives GATE = 1.5"),
    ("GATE = false", "gives GATE = False"),
    ("Q = 2", "names Q, which is not an input pin"),
    ("CLK = 2", "names CLK, which is not an input pin"),
])
def test_clock_gates_below_one_or_on_another_pin_are_refused(tmp_path, table, message):
    with pytest.raises(datasheet.DatasheetError, match=f"ti_case: \\[clock_gates\\] in .*{message}"):
        read(tmp_path, HEAD + f"[clock_gates]\n{table}\n" + LAYOUT)


def test_clock_gates_that_are_not_a_table_are_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="must map input pins to counts of transistor gates"):
        read(tmp_path, 'clock_gates = 4\n' + HEAD + LAYOUT)
