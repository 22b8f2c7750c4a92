"""The block's netlist in Icarus Verilog, as generated and as routed."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from tilesieve import config, files
from tilesieve.block import used

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "block" / "tb_block.v"
LINE = re.compile(r"cycle (\d+) d ([01xz]) q ([01xz]) hi ([01xz]) lo ([01xz])")
END = "end of trace"
CYCLES = 64


class SimulationError(RuntimeError):
    pass


def run(netlist: Path, models: list[Path], cycles: int = CYCLES, bench: Path = BENCH) -> list[tuple]:
    """One (d, q, hi, lo) a cycle, from iverilog and vvp."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH; the block's netlist is simulated with Icarus Verilog")
    for path in (netlist, bench, *models):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    with tempfile.TemporaryDirectory() as folder:
        program = Path(folder) / "tb_block.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_block", f"-Ptb_block.CYCLES={cycles}",
                                   "-o", str(program), str(bench), str(netlist), *map(str, models)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise SimulationError(f"iverilog refused {netlist}: {compiled.stderr.strip()[:2000]}")
        result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"vvp stopped on {netlist} (exit {result.returncode}): {result.stderr.strip()[:2000]}")
    return parse(result.stdout, str(netlist), cycles)


def parse(text: str, where: str, cycles: int) -> list[tuple]:
    trace, ended = [], False
    for line in text.splitlines():
        if line == END:
            ended = True
        elif line.startswith("cycle "):
            found = LINE.fullmatch(line)
            if not found or int(found.group(1)) != len(trace):
                raise SimulationError(f"{where}: a trace line that does not parse or is out of order: {line!r}")
            trace.append(found.groups()[1:])
    if not ended or len(trace) != cycles:
        raise SimulationError(f"{where}: the trace holds {len(trace)} of {cycles} cycles"
                              + ("" if ended else ", and the bench did not finish"))
    return trace


def latency(trace: list[tuple]) -> int | None:
    """The one delay in cycles with which q repeats d over the trace's second half, or None."""
    count = len(trace)
    found = [lag for lag in range(count // 2)
             if all(trace[k + lag][1] == trace[k][0] for k in range(count // 2 - lag, count - lag))]
    return found[0] if len(found) == 1 else None


def judge(source: list[tuple], routed: list[tuple] | None) -> list[str]:
    """Faults of the generated netlist's trace, and each cycle where the routed one differs from it."""
    faults = []
    if latency(source) is None:
        faults.append("q does not repeat d with one delay in the generated netlist")
    if {row[1] for row in source[len(source) // 2:]} != {"0", "1"}:
        faults.append("q does not take both levels in the second half of the trace")
    for name, index, level in (("q_tiehi", 2, "1"), ("q_tielo", 3, "0")):
        wrong = [k for k, row in enumerate(source) if k > 0 and row[index] != level]
        if wrong:
            faults.append(f"{name} is not {level} in cycle {wrong[0]}")
    if routed is not None:
        differ = [k for k, (a, b) in enumerate(zip(source, routed)) if a != b]
        if differ:
            faults.append(f"the routed netlist differs from the generated one in {len(differ)} cycles, first "
                          f"in cycle {differ[0]}: {routed[differ[0]]} against {source[differ[0]]}")
    return faults


def cycles_for(instances: int) -> int:
    """Cycles enough that the delay from d to q, at most a cycle an instance, lies in the trace's first half."""
    return max(CYCLES, 2 * instances + 4)


def models(config_path: Path, root: Path) -> list[Path]:
    library = config.library(config_path)
    pattern = library.get("verilog")
    if not isinstance(pattern, str):
        raise SimulationError(f"{config_path} names no Verilog model of the cells")
    return [root / pattern.format(cell=cell) for cell in library["cells"]]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tilesieve.block.simulate",
                                     description="Simulate the block's netlist before and after the flow.")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "block" / "ti_block.v"))
    parser.add_argument("--routed", default=str(ROOT / "build" / "block" / "6_final.v"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "ti.toml"))
    args = parser.parse_args(argv)
    try:
        cell_models = models(Path(args.config), ROOT)
        cycles = cycles_for(len(used.netlist_instances(Path(args.netlist))))
        source = run(Path(args.netlist), cell_models, cycles)
        routed = run(Path(args.routed), cell_models, cycles)
    except (SimulationError, config.ConfigError, used.UsedError) as error:
        print(f"block simulation: {error}", file=sys.stderr)
        return 2
    faults = judge(source, routed)
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"block simulation: {'FAIL' if faults else 'PASS'}, {len(source)} cycles, q repeats d after "
          f"{latency(source)} cycles in the generated and the routed netlist")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(files.run_command("block simulation", main))
