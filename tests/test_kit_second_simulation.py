import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tilesieve import kit

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "cases" / "compare" / "second_simulation"
REPORT = ROOT / "reports" / "kit_compare.md"
CORNER = "tt"
COLUMNS = ["ti cell", "kit cell", "figure", "unit", "ti", "kit", "ti/kit", "kit Liberty", "kit Liberty/kit"]
INVERTER, FLIP_FLOP = "sg13g2_inv_1", "sg13g2_dfrbp_1"
PINS = {INVERTER: "Y A VDD VSS", FLIP_FLOP: "Q Q_N CLK D RESET_B VDD VSS"}
VDD = 1.2
HEADER = ["{title}", ".lib {models} mos_tt", ".include {netlist}", ".temp 25", f".param vdd={VDD:g}"]
# each deck and the cell that it simulates, in the order of running: the two longest first
RUNS = {"flip_flop": FLIP_FLOP, "hold": FLIP_FLOP, "setup": FLIP_FLOP, "inverter": INVERTER}
NGSPICE_RUNS = 2
SCALES = {"ps": 1e12, "fF": 1e15, "fJ": 1e15, "pW": 1e12}
# the inverter's delays lie 5% apart, so 5% would let a swap of them through
DELAY_SHARE = 0.03
SHARE = 0.05
# setup and hold are tried this far either side of the report's value
MARGIN_PS = 5.0
MARGIN_SHARE = 0.05
# a stored value counts when Q ends within this share of the supply of its rail
STORED_SHARE = 0.1
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses: |Singular matrix", re.IGNORECASE)


class ReportError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


# the report

def shown(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_report(path: Path, corner: str = CORNER) -> dict:
    """The unit and the kit column of each row of one corner's table, keyed by kit cell and figure."""
    where = shown(Path(path))
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{where} is missing") from None
    starts = [number for number, line in enumerate(lines) if line.startswith(f"## {corner} (")]
    if len(starts) != 1:
        raise ReportError(f"{where} has {len(starts)} sections headed '## {corner} (', not one")
    rows = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if len(rows) < 2 or rows[0] != COLUMNS:
        raise ReportError(f"{where}: the {corner} table has the columns {rows[0] if rows else 'of no table'}, "
                          f"not {COLUMNS}")
    table, cell = {}, None
    for row in rows[2:]:
        if len(row) != len(COLUMNS):
            raise ReportError(f"{where}: the {corner} row {' | '.join(row)} has {len(row)} columns, "
                              f"not {len(COLUMNS)}")
        cell = row[1] or cell
        if cell is None:
            raise ReportError(f"{where}: the first row of the {corner} table names no kit cell")
        if (cell, row[2]) in table:
            raise ReportError(f"{where}: the {corner} table has two rows {row[2]!r} of {cell}")
        table[(cell, row[2])] = (row[3], row[5])
    return table


def kit_value(table: dict, cell: str, figure: str, unit: str, where: str = "the report") -> float:
    if (cell, figure) not in table:
        raise ReportError(f"{where}: the {CORNER} table has no row {figure!r} of {cell}")
    found, text = table[(cell, figure)]
    if found != unit:
        raise ReportError(f"{where}: {figure} of {cell} is in {found!r}, not {unit}")
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: the kit column of {figure} of {cell} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: the kit column of {figure} of {cell} reads {text!r}")
    return value


def reported(cell: str, figure: str, unit: str, path: Path | None = None) -> float:
    path = path or REPORT
    try:
        return kit_value(read_report(path), cell, figure, unit, shown(path))
    except ReportError as error:
        message = str(error)
    pytest.fail(message, pytrace=False)


def margin(value_ps: float) -> float:
    return max(MARGIN_PS, MARGIN_SHARE * abs(value_ps))


# the runs

def extract(folder: Path) -> dict:
    signoff = shutil.which("signoff")
    if signoff is None:
        raise SimulationError("signoff is not on PATH, so the kit cells cannot be extracted")
    netlists = folder / "extracted"
    # --out keeps signoff from emptying the project's own build/signoff folder
    result = subprocess.run([signoff, "extract", "signoff/ti.toml", *PINS, "-j", str(NGSPICE_RUNS),
                             "--out", str(folder / "signoff"), "--to", str(netlists)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise SimulationError(f"signoff extract exited with {result.returncode}: {' / '.join(tail)}")
    found = {}
    for cell, pins in PINS.items():
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"signoff extract wrote no {path.name}")
        line = f".subckt {cell} {pins}"
        if line not in path.read_text().splitlines():
            raise SimulationError(f"{path.name} has no line '{line}'")
        found[cell] = path
    return found


def models() -> tuple[Path, Path]:
    try:
        ngspice = kit.pdk_root() / "libs.tech" / "ngspice"
    except kit.KitError as error:
        raise SimulationError(str(error)) from None
    found = ngspice / "models" / "cornerMOSlv.lib", ngspice / "osdi" / "psp103.osdi"
    for path in found:
        if not path.is_file():
            raise SimulationError(f"the kit's ngspice file {path} is missing")
    return found


def deck(name: str, netlist: Path, parameters: dict) -> str:
    library, osdi = models()
    try:
        lines = (DECKS / f"{name}.sp").read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"the deck {shown(DECKS / f'{name}.sp')} is missing") from None
    if not lines or not lines[0].startswith("*") or lines.count(".control") != 1:
        raise SimulationError(f"{name}.sp must open with its title and hold one .control line")
    header = [line.format(title=lines[0], models=library, netlist=netlist) for line in HEADER]
    if parameters:
        header.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()))
    body = lines[1:]
    start = body.index(".control") + 1
    return "\n".join(header + body[:start] + [f"pre_osdi {osdi}"] + body[start:]) + "\n"


def simulate(name: str, text: str, folder: Path) -> dict:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run([ngspice, "-n", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    where = f"{name}.sp ({folder / 'run.log'})"
    aborted = [line.strip() for line in log.splitlines() if ABORTED.search(line)]
    if result.returncode != 0 or aborted:
        raise SimulationError(f"{where}: ngspice exited with {result.returncode}"
                              + (f": {aborted[0]}" if aborted else ""))
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            key, value = match.groups()
            if key in figures:
                raise SimulationError(f"{where}: {key} is printed twice")
            try:
                figures[key] = float(value)
            except ValueError:
                raise SimulationError(f"{where}: {key} is {value!r}, not a number") from None
    return {"where": where, "figures": figures}


def constraint_parameters(check: str) -> dict:
    parameters = {}
    for edge in ("rise", "fall"):
        try:
            value = kit_value(read_report(REPORT), FLIP_FLOP, f"{check} {edge}", "ps", shown(REPORT))
        except ReportError as error:
            raise SimulationError(str(error)) from None
        parameters[f"{check}_{edge}"] = value * 1e-12
        parameters[f"margin_{edge}"] = margin(value) * 1e-12
    return parameters


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Each deck's printed figures, or the reason why it has none."""
    base = tmp_path_factory.mktemp("second_simulation")
    try:
        netlists = extract(base)
    except SimulationError as error:
        return {name: str(error) for name in RUNS}

    def run(name: str):
        try:
            parameters = constraint_parameters(name) if name in ("setup", "hold") else {}
            return simulate(name, deck(name, netlists[RUNS[name]], parameters), base / name)
        except SimulationError as error:
            return str(error)

    with ThreadPoolExecutor(NGSPICE_RUNS) as pool:
        return dict(zip(RUNS, pool.map(run, RUNS)))


def figure(runs: dict, name: str, key: str) -> float:
    run = runs[name]
    if isinstance(run, str):
        pytest.fail(run, pytrace=False)
    if key not in run["figures"]:
        pytest.fail(f"{run['where']}: ngspice printed no {key} (a failed measurement)", pytrace=False)
    return run["figures"][key]


def check_level(runs: dict, name: str, key: str, level: int, what: str) -> None:
    value = figure(runs, name, key)
    assert abs(value - level * VDD) <= STORED_SHARE * VDD, \
        f"{name}.sp: {what} is at {value:.3g} V, not at {level * VDD:g} V, so the run is no measurement"


def compare(cell: str, label: str, unit: str, simulated: float, share: float) -> None:
    expected = reported(cell, label, unit)
    if expected == 0:
        pytest.fail(f"{cell} {label}: the report gives 0 {unit}", pytrace=False)
    value = simulated * SCALES[unit]
    difference = value / expected - 1
    assert abs(difference) <= share, (f"{cell} {label}: the report gives {expected:.4g} {unit}, the second "
                                      f"simulation {value:.4g} {unit} ({difference:+.1%}, more than {share:.0%})")


# the inverter: A rises at 0.2 ns and falls at 2.2 ns

INVERTER_FIGURES = [
    ("delay rise", "ps", "delay_rise", DELAY_SHARE),
    ("delay fall", "ps", "delay_fall", DELAY_SHARE),
    ("output slew rise", "ps", "slew_rise", SHARE),
    ("output slew fall", "ps", "slew_fall", SHARE),
    ("input capacitance", "fF", "capacitance", SHARE),
    ("internal energy", "fJ", "internal_energy", SHARE),
    ("leakage", "pW", "leakage", SHARE),
]


@pytest.mark.parametrize("label, unit, key, share", INVERTER_FIGURES, ids=[row[0] for row in INVERTER_FIGURES])
def test_inverter(runs, label, unit, key, share):
    for state, level, what in (("low_level", 1, "Y with A low"), ("high_level", 0, "Y with A high"),
                               ("output_fall", 0, "Y after A rises"), ("output_rise", 1, "Y after A falls")):
        check_level(runs, "inverter", state, level, what)
    compare(INVERTER, label, unit, figure(runs, "inverter", key), share)


# the flip-flop: stores 0, 1 and 0, with a quiet clock cycle after each of the last two

FLIP_FLOP_FIGURES = [
    ("clock-to-Q rise", "ps", "clock_q_rise", DELAY_SHARE),
    ("clock-to-Q fall", "ps", "clock_q_fall", DELAY_SHARE),
    ("output slew rise", "ps", "slew_rise", SHARE),
    ("output slew fall", "ps", "slew_fall", SHARE),
    ("input capacitance (D)", "fF", "d_capacitance", SHARE),
    ("clock capacitance", "fF", "clk_capacitance", SHARE),
    ("clock energy", "fJ", "clock_energy", SHARE),
    ("clock cost per cycle", "fJ", "clock_cost", SHARE),
    ("internal energy per cycle", "fJ", "cycle_energy", SHARE),
]


@pytest.mark.parametrize("label, unit, key, share", FLIP_FLOP_FIGURES, ids=[row[0] for row in FLIP_FLOP_FIGURES])
def test_flip_flop(runs, label, unit, key, share):
    for state, level, what in (("stored_first", 0, "Q after the first clock edge"),
                               ("stored_one", 1, "Q after storing 1"), ("stored_zero", 0, "Q after storing 0")):
        check_level(runs, "flip_flop", state, level, what)
    compare(FLIP_FLOP, label, unit, figure(runs, "flip_flop", key), share)


# setup and hold: a capture with the report's value widened by the margin must store the value, and one
# with it narrowed must not; setup is counted before the clock edge and hold after it

def captured(runs: dict, check: str, edge: str, trial: str, stored: int) -> tuple[bool, str]:
    at_limit = figure(runs, check, f"{edge}_{trial}_check")
    at_end = figure(runs, check, f"{edge}_{trial}_end")
    crossed = at_limit > VDD / 2 if stored else at_limit < VDD / 2
    settled = abs(at_end - stored * VDD) <= STORED_SHARE * VDD
    return crossed and settled, f"Q is at {at_limit:.3g} V at the pushout limit and {at_end:.3g} V at the end"


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_constraint(runs, check, edge):
    value = reported(FLIP_FLOP, f"{check} {edge}", "ps")
    relaxed = figure(runs, check, f"{edge}_relaxed") * 1e12
    new = 1 if edge == "rise" else 0
    stored = new if check == "setup" else 1 - new
    step = margin(value)
    side = "before" if check == "setup" else "after"
    for trial, sign, wanted in (("wide", 1, True), ("narrow", -1, False)):
        passed, seen = captured(runs, check, edge, trial, stored)
        assert passed == wanted, (
            f"{FLIP_FLOP} {check} {edge}: with the D edge {value + sign * step:.4g} ps {side} CLK (the report's "
            f"{value:.4g} ps {'+' if sign > 0 else '-'} {step:.3g} ps), Q should {'' if wanted else 'not '}store "
            f"{stored} within the decks' pushout of the relaxed clock-to-Q, {relaxed:.4g} ps, but {seen}")


# the report's reader

SAMPLE = """# Comparison with the kit's cells

## tt (ti_typ_1p20V_25C.lib and kit_typ_1p20V_25C.lib, with sg13g2_stdcell_typ_1p20V_25C.lib for reference)

| ti cell | kit cell | figure | unit | ti | kit | ti/kit | kit Liberty | kit Liberty/kit |
|---|---|---|---|---:|---:|---:|---:|---:|
| ti_inv_1 | sg13g2_inv_1 | area | µm² | 4.234 | 5.443 | 0.78 | 5.443 | 1.00 |
|  |  | delay rise | ps | 60.86 | 56.44 | 1.08 | 52.12 | 0.92 |
|  |  | delay fall | ps | 57.94 | 53.81 | 1.08 | 50.76 | 0.94 |
| ti_dfq_ppc_1 | sg13g2_dfrbp_1 | area | µm² | 28.22 | 52.62 | 0.54 | 52.62 | 1.00 |
|  |  | setup rise | ps | 94.08 | 164.5 | 0.57 | 126.3 | 0.77 † |
|  |  | hold rise | ps | -27.02 | -26.33 | 1.03 | -69.31 | 2.63 † |

## ss (ti_slow_1p08V_125C.lib and kit_slow_1p08V_125C.lib, with sg13g2_stdcell_slow_1p08V_125C.lib for reference)

| ti cell | kit cell | figure | unit | ti | kit | ti/kit | kit Liberty | kit Liberty/kit |
|---|---|---|---|---:|---:|---:|---:|---:|
| ti_inv_1 | sg13g2_inv_1 | delay fall | ps | 76.79 | 70.02 | 1.10 | 70.02 | 1.00 |
"""


def sample(tmp_path, old: str = "", new: str = "") -> Path:
    assert old in SAMPLE
    path = tmp_path / "kit_compare.md"
    path.write_text(SAMPLE.replace(old, new, 1))
    return path


def test_the_sample_reads_by_kit_cell_and_corner(tmp_path):
    path = sample(tmp_path)
    assert reported(INVERTER, "delay fall", "ps", path) == 53.81
    assert reported(FLIP_FLOP, "setup rise", "ps", path) == 164.5
    assert reported(FLIP_FLOP, "hold rise", "ps", path) == -26.33


@pytest.mark.parametrize("old, new, message", [
    ("|  |  | delay fall | ps | 57.94 | 53.81 | 1.08 | 50.76 | 0.94 |\n", "",
     "the tt table has no row 'delay fall' of sg13g2_inv_1"),
    ("| 53.81 |", "| fast |", "the kit column of delay fall of sg13g2_inv_1 reads 'fast', not a number"),
    ("| 53.81 |", "| |", "the kit column of delay fall of sg13g2_inv_1 reads '', not a number"),
    ("| delay fall | ps |", "| delay fall | ns |", "delay fall of sg13g2_inv_1 is in 'ns', not ps"),
    ("| 57.94 | 53.81 |", "| 53.81 |", "has 8 columns, not 9"),
    ("## tt (", "## typical (", "sections headed '## tt (', not one"),
    ("| ti/kit | kit Liberty | kit Liberty/kit |\n|---|---|---|---|---:|---:|---:|---:|---:|\n| ti_inv_1",
     "| ti/kit |\n|---|---|---|---|---:|---:|---:|\n| ti_inv_1", "the tt table has the columns"),
])
def test_a_garbled_or_missing_row_fails(tmp_path, old, new, message):
    path = sample(tmp_path, old, new)
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        reported(INVERTER, "delay fall", "ps", path)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        reported(INVERTER, "delay fall", "ps", tmp_path / "kit_compare.md")
