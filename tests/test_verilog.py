import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tilesieve import kit
from tilesieve.char import verilog
from tilesieve.char.libread import LibertyError
from tilesieve.char.verilog import VerilogError

CASES = Path(__file__).resolve().parent / "cases" / "verilog"
LIBERTY = CASES / "ti_case_typ_1p20V_25C.lib"
SHEETS = CASES / "cells"
CELLS = ["ti_case_inv", "ti_case_buf", "ti_case_aoi21", "ti_case_xor2", "ti_case_tiehi", "ti_case_tielo",
         "ti_case_fill", "ti_case_dff", "ti_case_dlh"]

# centre entries of the inverter's cell_rise and cell_fall in LIBERTY, written out here
INVERTER_RISE = 0.042
INVERTER_FALL = 0.031


def sheet(cell: str, folder: Path = SHEETS) -> Path:
    return folder / cell / f"{cell}.toml"


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command: list[str], folder: Path) -> str:
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    paths = verilog.write_all(LIBERTY, SHEETS, CELLS, out)
    assert [path.name for path in paths] == [f"{cell}.v" for cell in CELLS]
    return {cell: out / f"{cell}.v" for cell in CELLS}


def simulate(model: Path, cell: str, inputs: list[str], outputs: list[str], steps: list[dict],
             folder: Path) -> list[dict]:
    """Apply each step's input values, wait 1 ns and read the outputs."""
    lines = ["`timescale 1ns/1ps", "module bench;"]
    lines += [f"\treg {name};" for name in inputs] + [f"\twire {name};" for name in outputs]
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    lines += [f"\t{cell} dut ({connections});", "\tinitial begin"]
    for step in steps:
        lines += [f"\t\t{name} = 1'b{value};" for name, value in step.items()]
        shown = " ".join("%b" for _ in outputs)
        lines.append(f'\t\t#1 $display("step {shown}"{"".join(", " + name for name in outputs)});')
    lines += ["\t\t$finish;", "\tend", "endmodule", ""]
    bench = folder / f"bench_{cell}.v"
    bench.write_text("\n".join(lines))

    run([tool("iverilog"), "-g2005", "-o", f"{cell}.vvp", str(bench), str(model)], folder)
    printed = run([tool("vvp"), "-n", f"{cell}.vvp"], folder)
    found = [line.split()[1:] for line in printed.splitlines() if line.startswith("step")]
    assert len(found) == len(steps), printed
    return [dict(zip(outputs, values)) for values in found]


def specify(text: str) -> list[str]:
    block = re.search(r"\tspecify\n(.*?)\tendspecify", text, re.DOTALL)
    assert block, text
    return [line.strip() for line in block.group(1).splitlines()]


# function in simulation

COMBINATIONAL = [
    ("ti_case_inv", ["A"], lambda a: not a),
    ("ti_case_buf", ["A"], lambda a: a),
    ("ti_case_aoi21", ["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1)),
    ("ti_case_xor2", ["A", "B"], lambda a, b: a != b),
]


@pytest.mark.parametrize("cell, inputs, expected", COMBINATIONAL, ids=[case[0] for case in COMBINATIONAL])
def test_combinational_models_give_the_function_in_every_input_vector(models, tmp_path, cell, inputs, expected):
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    steps = [dict(zip(inputs, vector)) for vector in vectors]
    outputs = simulate(models[cell], cell, inputs, ["Y"], steps, tmp_path)
    for vector, output in zip(vectors, outputs):
        assert output["Y"] == str(int(expected(*vector))), f"{cell} at {vector}"


def test_tie_models_drive_their_constants(models, tmp_path):
    assert simulate(models["ti_case_tiehi"], "ti_case_tiehi", [], ["HI"], [{}], tmp_path) == [{"HI": "1"}]
    assert simulate(models["ti_case_tielo"], "ti_case_tielo", [], ["LO"], [{}], tmp_path) == [{"LO": "0"}]


def test_the_filler_model_has_no_port_and_compiles(models, tmp_path):
    text = models["ti_case_fill"].read_text()
    assert "module ti_case_fill ();" in text and "specify" not in text
    run([tool("iverilog"), "-g2005", "-o", "fill.vvp", str(models["ti_case_fill"])], tmp_path)


def test_the_flip_flop_captures_on_the_rising_edge_only(models, tmp_path):
    steps = [
        {"CLK": 0, "D": 1},
        {"CLK": 1},  # rising edge captures 1
        {"D": 0},  # D changes while the clock is high
        {"CLK": 0},  # falling edge
        {"D": 1},  # D changes while the clock is low
        {"D": 0},
        {"CLK": 1},  # rising edge captures 0
        {"D": 1},
        {"CLK": 0},
    ]
    outputs = simulate(models["ti_case_dff"], "ti_case_dff", ["D", "CLK"], ["Q", "QN"], steps, tmp_path)
    assert [output["Q"] for output in outputs] == ["x", "1", "1", "1", "1", "1", "0", "0", "0"]
    assert [output["QN"] for output in outputs] == ["x", "0", "0", "0", "0", "0", "1", "1", "1"]


def test_the_latch_is_transparent_only_while_enabled(models, tmp_path):
    steps = [
        {"GATE": 1, "D": 1},
        {"D": 0},  # follows D while GATE is high
        {"D": 1},
        {"GATE": 0},  # closes holding 1
        {"D": 0},
        {"D": 1},
        {"D": 0},
        {"GATE": 1},  # opens and takes 0
        {"GATE": 0},
        {"D": 1},
    ]
    outputs = simulate(models["ti_case_dlh"], "ti_case_dlh", ["D", "GATE"], ["Q"], steps, tmp_path)
    assert [output["Q"] for output in outputs] == ["1", "0", "1", "1", "1", "1", "1", "0", "0", "0"]


# synthesis reading

@pytest.mark.parametrize("cell", CELLS)
def test_yosys_reads_every_model(models, tmp_path, cell):
    flops = 1 if cell == "ti_case_dff" else 0
    latches = 1 if cell == "ti_case_dlh" else 0
    script = (f"read_verilog {models[cell]}; proc; check -assert; "
              f"select -assert-count {flops} t:$dff; select -assert-count {latches} t:$dlatch")
    run([tool("yosys"), "-q", "-p", script], tmp_path)
    run([tool("yosys"), "-q", "-p", f"read_verilog -lib {models[cell]}"], tmp_path)


# specify block

def test_the_inverters_delays_are_the_centre_of_cell_rise_and_cell_fall(models):
    text = models["ti_case_inv"].read_text()
    assert specify(text) == [f"(A => Y) = ({INVERTER_RISE}, {INVERTER_FALL});"]
    assert text.splitlines()[0].startswith("// generated by tilesieve.char.verilog from ti_case_typ_1p20V_25C.lib")
    assert "do not edit by hand" in text.splitlines()[0] and "centre entry" in text.splitlines()[0]


def test_the_inverter_rises_after_cell_rise_in_simulation(models, tmp_path):
    bench = tmp_path / "bench_delay.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
	reg A;
	wire Y;
	ti_case_inv dut (.A(A), .Y(Y));
	always @(Y) $display("Y %b %.3f", Y, $realtime);
	initial begin
		A = 1'b1;
		#1 A = 1'b0;
		#1 A = 1'b1;
		#1 $finish;
	end
endmodule
""")
    run([tool("iverilog"), "-g2005", "-gspecify", "-o", "delay.vvp", str(bench), str(models["ti_case_inv"])], tmp_path)
    printed = run([tool("vvp"), "-n", "delay.vvp"], tmp_path)
    changes = [line.split()[1:] for line in printed.splitlines() if line.startswith("Y ")]
    assert ["1", f"{1 + INVERTER_RISE:.3f}"] in changes
    assert ["0", f"{2 + INVERTER_FALL:.3f}"] in changes


def test_the_flip_flop_and_latch_carry_delays_and_checks_from_the_centre_entries(models):
    assert specify(models["ti_case_dff"].read_text()) == [
        "(posedge CLK => (Q : D)) = (0.131, 0.122);",
        "(posedge CLK => (QN : D)) = (0.153, 0.144);",
        "$setuphold (posedge CLK, posedge D, 0.075, -0.025, notifier);",
        "$setuphold (posedge CLK, negedge D, 0.085, 0.015, notifier);",
        "$width (posedge CLK, 0.125, 0, notifier);",
        "$width (negedge CLK, 0.135, 0, notifier);",
    ]
    assert specify(models["ti_case_dlh"].read_text()) == [
        "(D => Q) = (0.101, 0.093);",
        "(posedge GATE => (Q : D)) = (0.112, 0.104);",
        "$setuphold (negedge GATE, posedge D, 0.065, 0.005, notifier);",
        "$setuphold (negedge GATE, negedge D, 0.095, 0.035, notifier);",
        "$width (posedge GATE, 0.115, 0, notifier);",
    ]


def test_the_buffers_even_table_takes_the_entry_after_the_middle(models):
    assert specify(models["ti_case_buf"].read_text()) == ["(A => Y) = (0.057, 0.061);"]


def test_ports_follow_the_datasheet_without_supplies(models):
    assert "module ti_case_dff (D, CLK, Q, QN);" in models["ti_case_dff"].read_text()
    assert "VDD" not in "".join(path.read_text() for path in models.values())


def test_the_kits_inverter_and_latch_from_the_kits_typical_liberty(tmp_path):
    library = kit.pdk_root() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    paths = verilog.write_all(library, CASES / "kit", ["sg13g2_inv_1", "sg13g2_dlhq_1"], tmp_path)
    inverter, latch = (path.read_text() for path in paths)
    assert specify(inverter) == ["(A => Y) = (0.363301, 0.33725);"]
    assert specify(latch)[:2] == ["(D => Q) = (0.444332, 0.387821);",
                                  "(posedge GATE => (Q : D)) = (0.420151, 0.395631);"]
    for path in paths:
        run([tool("iverilog"), "-g2005", "-o", f"{path.stem}.vvp", str(path)], tmp_path)
        run([tool("yosys"), "-q", "-p", f"read_verilog {path}; proc; check -assert"], tmp_path)


# inputs that must be refused

def test_a_cell_missing_from_the_liberty_is_refused():
    with pytest.raises(VerilogError, match="cell ti_case_absent is not in the Liberty file"):
        verilog.generate(LIBERTY, sheet("ti_case_absent"), "ti_case_absent")


def test_a_datasheet_pin_missing_from_the_liberty_is_refused():
    with pytest.raises(VerilogError, match=r"pin B of the datasheet ti_case_and2.toml is not in the Liberty"):
        verilog.generate(LIBERTY, sheet("ti_case_and2"), "ti_case_and2")


@pytest.mark.parametrize("name, message", [
    ("garbled_unclosed.lib", r"garbled_unclosed.lib:\d+: .*is never closed"),
    ("garbled_table.lib", r"garbled_table.lib:\d+: row 2 of cell_rise \(delay\) has 2 values, expected 3"),
])
def test_a_garbled_liberty_is_refused(name, message):
    with pytest.raises(LibertyError, match=message):
        verilog.generate(CASES / name, sheet("ti_case_inv"), "ti_case_inv")


def test_a_liberty_that_is_not_the_typical_corner_is_refused(tmp_path):
    slow = tmp_path / "ti_case_slow_1p08V_125C.lib"
    slow.write_text(LIBERTY.read_text().replace("ti_case_typ_1p20V_25C", "ti_case_slow_1p08V_125C"))
    with pytest.raises(VerilogError, match="is not a typical corner"):
        verilog.generate(slow, sheet("ti_case_inv"), "ti_case_inv")


def test_a_liberty_function_that_differs_from_the_datasheet_is_refused(tmp_path):
    folder = tmp_path / "ti_case_inv"
    folder.mkdir()
    (folder / "ti_case_inv.toml").write_text(sheet("ti_case_inv").read_text().replace('Y = "!A"', 'Y = "A"'))
    with pytest.raises(VerilogError, match=r"function of Y \(!A\) differs from the datasheet's \(A\)"):
        verilog.generate(LIBERTY, folder / "ti_case_inv.toml", "ti_case_inv")


def test_a_flip_flop_without_a_state_table_is_refused(tmp_path):
    folder = tmp_path / "ti_case_dff"
    folder.mkdir()
    text = sheet("ti_case_dff").read_text()
    (folder / "ti_case_dff.toml").write_text(re.sub(r"\[state\]\n(.+\n)+", "", text))
    with pytest.raises(VerilogError, match=r"has ff \(IQ, IQN\), but its datasheet has no \[state\] table"):
        verilog.generate(LIBERTY, folder / "ti_case_dff.toml", "ti_case_dff")


def test_the_command_writes_the_models_and_reports_a_refusal(tmp_path, capsys):
    arguments = ["--lib", str(LIBERTY), "--datasheets", str(SHEETS), "--out", str(tmp_path)]
    assert verilog.main(arguments + ["ti_case_inv", "ti_case_dff"]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ti_case_dff.v", "ti_case_inv.v"]
    assert verilog.main(arguments + ["ti_case_absent"]) == 1
    assert "cell ti_case_absent is not in the Liberty file" in capsys.readouterr().err
