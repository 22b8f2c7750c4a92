"""The tilesieve command."""

import signal
import sys
from pathlib import Path

from tilesieve import files

ROOT = Path(__file__).resolve().parent.parent
COMMANDS = ("template", "layout", "try", "char", "views", "check")
# the most lclayout or ngspice processes that --jobs starts at once
JOBS_LIMIT = 256


class Stop(RuntimeError):
    """A fault of the environment or the input that ends a command with one line."""


def library_cells(config_path: Path | None = None) -> list[str]:
    """The ti cell list, kept once in the sign-off configuration."""
    from tilesieve import config
    try:
        return list(config.library(config_path or ROOT / "signoff" / "ti.toml")["cells"])
    except config.ConfigError as error:
        raise Stop(str(error)) from None


def limits_path() -> Path:
    return ROOT / "signoff" / "ti.limits.toml"


def whole_number(text: str) -> int:
    """A count of processes: a whole number from 1 to JOBS_LIMIT."""
    import argparse
    import re
    value = int(text) if re.fullmatch(r"[0-9]+", text) else 0
    if not 1 <= value <= JOBS_LIMIT:
        raise argparse.ArgumentTypeError(f"must be a whole number from 1 to {JOBS_LIMIT}, not {text!r}")
    return value


def require_tool(name: str, use: str) -> None:
    import shutil
    if shutil.which(name) is None:
        raise Stop(f"{name} is not on PATH; it {use}")


def require_module(name: str, use: str) -> None:
    import importlib.util
    if importlib.util.find_spec(name) is None:
        raise Stop(f"the Python module {name} is not installed in {sys.executable}; it {use} (run `make venv`)")


def _layout(args) -> int:
    require_module("klayout", "reads and writes the layouts")
    require_module("lclayout", "lays out the cells that the datasheets give to lclayout")
    from tilesieve import kit
    kit.pdk_root()
    from tilesieve.layout import build, lef
    cells = args.cells or library_cells()
    unknown = [cell for cell in args.place if cell not in cells]
    if unknown:
        print(f"tilesieve layout: --place names cells not being built: {', '.join(unknown)}", file=sys.stderr)
        return 2
    # a part of the library, or another template, goes to a folder of its own, so that extraction,
    # characterisation and `tilesieve views` never take it for the library
    partial = bool(args.cells) or args.template is not None
    folder = ROOT / "build" / "layout" / "partial" if partial else ROOT / "build"
    try:
        result = build.build_all(cells, build=folder, cells_dir=ROOT / "cells",
                                 template_path=args.template or ROOT / "template" / "ti7.toml",
                                 place=tuple(args.place), jobs=args.jobs, staged=not partial)
    except (build.BuildError, lef.LefError) as error:
        print(f"tilesieve layout: {error}", file=sys.stderr)
        if not partial:
            print("tilesieve layout: build/tech, build/gds and build/lef are left as they were; this run's files "
                  "are in build/layout/new", file=sys.stderr)
        return 1
    goals = area_goals()
    print(f"{'cell':<14} {'sites':>5} {'area µm²':>9} {'goal µm²':>9}")
    for cell, sites, area in result["areas"]:
        goal = f"{goals[cell]:>9.2f}" if cell in goals else f"{'':>9}"
        print(f"{cell:<14} {sites:>5} {area:>9.4f} {goal}")
    for cell in args.place:
        print(f"stored the new placement of {cell} in cells/{cell}/placement.json")
    if partial:
        print(f"a part of the library, or another template: written to {folder.relative_to(ROOT)}, and build/gds "
              f"and build/lef are left as they were")
    return 0


def area_goals(limits: Path | None = None) -> dict[str, float]:
    """The locked area goals, printed beside each cell's area as soon as it is laid out."""
    import tomllib
    limits = limits or limits_path()
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Stop(f"cannot read the area goals from {limits}: {error}") from None
    goals = {}
    for goal in data.get("goal", []):
        cell, _, figure = goal.get("figure", "").partition(".")
        if figure == "area_um2" and "max" in goal:
            goals[cell] = goal["max"]
    return goals


def _try(args) -> int:
    require_module("klayout", "reads and writes the layouts")
    require_module("lclayout", "lays out the cells that the datasheets give to lclayout")
    require_tool("signoff", "judges the candidate")
    from tilesieve import datasheet, kit
    kit.pdk_root()
    from tilesieve.layout import candidate
    wanted = candidate.Candidate(args.cell, args.column, args.placer)
    try:
        verdict, names, folder = candidate.try_candidate(wanted, root=ROOT, jobs=args.jobs)
    except (candidate.TryError, datasheet.DatasheetError) as error:
        print(f"tilesieve try: {error}", file=sys.stderr)
        return 1
    label = ", ".join(f"{key} {value}" for key, value in names.items())
    print(f"{args.cell} ({label}), built and judged in {folder.relative_to(ROOT)}")
    if verdict.sites is not None:
        goal = area_goals().get(args.cell)
        print(f"  {verdict.sites} sites, {verdict.area_um2:.4f} µm²" + (f" (goal {goal:.2f})" if goal else ""))
    if verdict.refused:
        print(f"  not built: {verdict.refused}")
    else:
        print(f"  signoff run signoff/ti.toml --only drawn: {verdict.drawn} "
              f"({', '.join(candidate.JUDGES)}; routed judges the block, not the candidate)")
        for line in verdict.failed:
            print(f"    {line}")
        if verdict.not_judged:
            print(f"  open, because no check judges {verdict.not_judged}")
        for note in verdict.notes:
            print(f"  note: {note}")
        if args.placer:
            print(f"  its placement: {(folder / 'project' / 'cells' / args.cell / 'placement.json').relative_to(ROOT)}")
    if args.record:
        sheet = ROOT / "cells" / args.cell / f"{args.cell}.toml"
        try:
            action = candidate.record(sheet, candidate.entry(names, verdict))
        except candidate.TryError as error:
            print(f"tilesieve try: {error}", file=sys.stderr)
            return 1
        print(f"  {action} its [[layout.tried]] entry in {sheet.relative_to(ROOT)}")
    return 0


def _char(args) -> int:
    from tilesieve import datasheet
    from tilesieve.char import cells, corners, libread, liberty, run, verilog
    require_tool("ngspice", "runs every characterisation")
    try:
        known = corners.read(limits_path())
        for corner in known:
            corner.models()
    except corners.CornerError as error:
        raise Stop(str(error)) from None
    unknown = [name for name in args.corner if name not in {corner.name for corner in known}]
    if unknown:
        print(f"tilesieve char: no corner {', '.join(unknown)} in signoff/ti.limits.toml", file=sys.stderr)
        return 2
    cell_list = args.cells or ([] if args.kit else library_cells())
    try:
        if args.kit:
            if args.cells or args.corner:
                partial = ROOT / "build" / "kit" / "char" / "partial"
                run.kit_library(cell_list, workers=args.jobs, root=ROOT, only=args.corner or None, out=partial)
                print("a part of the kit cells: build/kit/lib is left as it was")
                return 0
            run.kit_library(workers=args.jobs, root=ROOT)
            return 0
        if args.cells or args.corner:
            # a part of the library goes to its own folder, so that the library's files stay whole
            partial = ROOT / "build" / "char" / "partial"
            run.library(cell_list, workers=args.jobs, root=ROOT, only=args.corner or None, out=partial)
            print("a part of the library: build/lib and build/verilog are left as they were")
            return 0
        typical = next((corner for corner in known if corner.process == "tt"), None)
        if typical is None:
            print("tilesieve char: signoff/ti.limits.toml has no typical corner for the Verilog models",
                  file=sys.stderr)
            return 1
        run.library(cell_list, workers=args.jobs, root=ROOT)
        liberty_path = ROOT / "build" / "lib" / f"{typical.library}.lib"
        models = verilog.write_all(liberty_path, ROOT / "cells", cell_list, ROOT / "build" / "verilog")
        # each model is as old as the Liberty it is made from
        files.dated(liberty_path.stat().st_mtime_ns, models)
    except (cells.CharError, corners.CornerError, liberty.LibertyWriteError, verilog.VerilogError,
            libread.LibertyError, datasheet.DatasheetError) as error:
        print(f"tilesieve char: {error}", file=sys.stderr)
        return 1
    print(f"wrote build/verilog/CELL.v for {len(cell_list)} cells from {liberty_path.relative_to(ROOT)}")
    return 0


def _views(args) -> int:
    from tilesieve import views
    try:
        pairs = views.copy(ROOT, library_cells(), limits_path())
    except views.ViewsError as error:
        print(f"tilesieve views: {error}", file=sys.stderr)
        if error.rebuild:
            print("tilesieve views: `make views` lays out, extracts and characterises the whole library, and "
                  "then copies its views", file=sys.stderr)
        return 1
    for built, committed in pairs:
        print(f"copied {built.relative_to(ROOT)} to {committed.relative_to(ROOT)}")
    return 0


def _template(args) -> int:
    from tilesieve import kit
    from tilesieve import template as row_template
    path = args.template or ROOT / "template" / "ti7.toml"
    row_template.load(path)
    kit.rule_values()
    return row_template.main_check([str(path)])


def _check(args) -> int:
    require_module("klayout", "reads the layouts")
    from tilesieve import kit
    from tilesieve import template as row_template
    from tilesieve.decks import template as deck
    other = args.template is not None or args.gds is not None or args.cells
    if other and (args.template is None or args.gds is None or not args.cells):
        raise Stop("another library needs all three of --template, --gds and --cells")
    if other:
        template, gds, cells, block = args.template, args.gds, cell_names(args.cells), args.block
    else:
        template = ROOT / "template" / "ti7.toml"
        gds = ROOT / "build" / "gds" / "ti.gds"
        kit.rule_values()
        row_template.load(template)
        cells = library_cells()
        print("row template against the kit's rule values:")
        if row_template.main_check([str(template)]):
            return 1
        print()
        if not gds.is_file():
            raise Stop(f"{gds.relative_to(ROOT)} is missing; `tilesieve layout` (make layout) builds it")
        block = args.block
        routed = ROOT / "build" / "block" / "6_final.gds"
        if block is None and routed.is_file():
            block = routed

    try:
        report = deck.check(template, gds, cells, rules=args.rule or None, block=block, out=args.out)
        limits = deck.read_limits()
    except deck.DeckError as error:
        raise Stop(str(error)) from None
    shown = block if block is None else files.shown(Path(block).resolve(), ROOT)
    print(f"template deck: {files.shown(Path(template).resolve(), ROOT)} on {files.shown(Path(gds).resolve(), ROOT)}, "
          f"{len(cells)} cells{f' and the routed block {shown}' if block else ''}")
    for line in deck.table(report, lambda rule: deck.limit_words(rule, report.row, limits)):
        print(line)
    for line in deck.finding_lines(report):
        print(line)
    folder = Path(args.out) if args.out else ROOT / "build" / "tilesieve"
    print(f"markers in {files.shown(folder.resolve() / 'template.lyrdb', ROOT)}, items in "
          f"{files.shown(folder.resolve() / 'report.json', ROOT)}")
    if not other:
        print("netlist decks (N.clock_load, N.input_gates, N.matched): not built, see library:deck:* in signoff/pending")
    return report.status


def cell_names(values: list) -> list:
    """Cell names, or the names in a file of one name a line when one existing file is given."""
    if len(values) == 1 and ("/" in values[0] or Path(values[0]).exists()):
        path = Path(values[0])
        if not path.is_file():
            raise Stop(f"the cell list {path} is not found")
        try:
            text = path.read_text(encoding="utf-8-sig")
        except UnicodeDecodeError as error:
            raise Stop(f"the cell list {path} is not UTF-8 text: {error.reason} at byte {error.start}") from None
        names = [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("#")]
        if not names:
            raise Stop(f"the cell list {path} names no cell")
        bad = [name for name in names if len(name.split()) != 1]
        if bad:
            raise Stop(f"the cell list {path} has a line that is not one cell name: {bad[0]!r}")
        return names
    return list(values)


def argument_parser():
    import argparse

    class Parser(argparse.ArgumentParser):
        # argparse drops a failed write of its help or usage, which would end a command on a closed output
        # with status 0 and no word
        def _print_message(self, message, file=None):
            if message:
                (file or sys.stderr).write(message)

    parser = Parser(prog="tilesieve")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("template", help="check the row template against the kit's rule values")
    command.add_argument("template", nargs="?", type=Path)
    command.set_defaults(run=_template)

    command = commands.add_parser("layout", help="lay out cells into build/gds and write build/lef")
    command.add_argument("cells", nargs="*", help="cells to build, into build/layout/partial "
                                                  "(default: the library's list, into build/gds and build/lef)")
    command.add_argument("--place", action="append", default=[], metavar="CELL",
                         help="run lclayout's placer for CELL and store its placement.json")
    command.add_argument("--template", type=Path, help="another row template, into build/layout/partial")
    command.add_argument("--jobs", type=whole_number,
                         help=f"lclayout processes at once, at most {JOBS_LIMIT} (default: one a core)")
    command.set_defaults(run=_layout)

    command = commands.add_parser("try", help="build a layout candidate of one cell in a copy of the project "
                                              "and judge it with signoff's drawn checks")
    command.add_argument("cell")
    command.add_argument("--column", help="lay the cell out with lclayout in this column")
    command.add_argument("--placer", help="lay the cell out with lclayout from a new placement by this placer")
    command.add_argument("--record", action="store_true",
                         help="write the verdict into the cell's [[layout.tried]] entries")
    command.add_argument("--jobs", type=whole_number,
                         help=f"lclayout processes at once, at most {JOBS_LIMIT} (default: one a core)")
    command.set_defaults(run=_try)

    command = commands.add_parser("char", help="characterise cells on the netlists of `signoff extract` into "
                                               "build/lib, and write their Verilog models into build/verilog")
    command.add_argument("cells", nargs="*", help="cells to characterise, into build/char/partial "
                                                  "(default: the library's list, into build/lib)")
    command.add_argument("--corner", action="append", default=[],
                         help="only this corner, into build/char/partial (default: every one)")
    command.add_argument("--jobs", type=whole_number,
                         help=f"ngspice processes at once, at most {JOBS_LIMIT} (default: one a core)")
    command.add_argument("--kit", action="store_true",
                         help="characterise the kit's cells of kit/ from build/kit/extracted into build/kit/lib, "
                              "for reports/kit_compare.md (cells or --corner: into build/kit/char/partial)")
    command.set_defaults(run=_char)

    command = commands.add_parser("views", help="copy the rebuilt LEF, Liberty and Verilog to their committed paths, "
                                                "once every view is built and newer than its sources")
    command.set_defaults(run=_views)

    command = commands.add_parser("check", help="run every tilesieve deck on a library (default: ti in build/)")
    command.add_argument("--template", type=Path, help="the row template of another library")
    command.add_argument("--gds", type=Path, help="the GDS file that holds another library's cells")
    command.add_argument("--cells", nargs="+", help="the cells to check, or a file of one name a line")
    command.add_argument("--rule", action="append", choices=("T.height", "T.site", "T.rail", "T.pin", "T.well",
                                                              "T.abut", "T.tap"),
                         help="run only this rule (repeatable)")
    command.add_argument("--block", type=Path, help="a routed block for T.tap (default for ti: "
                                                    "build/block/6_final.gds when it exists)")
    command.add_argument("--out", type=Path, help="the folder of template.lyrdb and report.json "
                                                  "(default: build/tilesieve)")
    command.set_defaults(run=_check)

    return parser


def main(argv=None) -> int:
    """Runs one command. SIGINT and SIGTERM stop it with one line from the moment it starts, before the
    modules that take most of its start-up time are imported."""
    argv = sys.argv[1:] if argv is None else list(argv)
    command = argv[0] if argv and argv[0] in COMMANDS else None
    name = f"tilesieve {command}" if command else "tilesieve"
    # a command started in the background by a script keeps the SIGINT ignored that it inherits
    wanted = {signal.SIGTERM: _terminate}
    if signal.getsignal(signal.SIGINT) is not signal.SIG_IGN:
        wanted[signal.SIGINT] = signal.default_int_handler
    try:
        previous = {number: signal.signal(number, handler) for number, handler in wanted.items()}
    except ValueError:
        previous = {}  # a thread other than the main one takes no signal
    try:
        return _run(argv)
    except KeyboardInterrupt:
        left = {"char": "; its ngspice runs are stopped, and the Liberty files in build/lib are replaced "
                        "together or not at all",
                "layout": "; build/tech, build/gds and build/lef are left as they were"}
        print(f"{name}: interrupted{left.get(command, '')}", file=sys.stderr)
        return 130
    except BrokenPipeError:
        files.mute()
        print(f"{name}: its output was closed before the end", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"{name}: {error}; run tilesieve from .venv (`make venv`)", file=sys.stderr)
        return 1
    except (OSError, UnicodeDecodeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        for number, handler in previous.items():
            signal.signal(number, signal.SIG_DFL if handler is None else handler)


def _run(argv: list[str]) -> int:
    from tilesieve import kit
    from tilesieve import template as row_template
    try:
        args = argument_parser().parse_args(argv)
    finally:
        # the help and usage that argparse prints before it exits reach a closed output here
        sys.stdout.flush()
    try:
        status = args.run(args)
        # a buffered output that its reader has closed fails here, not at exit
        sys.stdout.flush()
        return status
    except (Stop, kit.KitError, row_template.TemplateError) as error:
        # what the command printed before it stopped goes out first, and a closed output is found here
        sys.stdout.flush()
        print(f"tilesieve {args.command}: {error}", file=sys.stderr)
        return 1


def _terminate(number, frame):
    raise KeyboardInterrupt(signal.Signals(number).name)


if __name__ == "__main__":
    sys.exit(main())
