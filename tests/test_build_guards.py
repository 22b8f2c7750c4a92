import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tilesieve import cli, views
from tilesieve.char import cells, corners, liberty, run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
IN_ROOT = CASES / "cli" / "in_root.py"
LIBRARY = cli.library_cells(ROOT / "signoff" / "ti.toml")
CORNERS = corners.read(ROOT / "signoff" / "ti.limits.toml")
SOURCES_TIME = 1_700_000_000  # every source file of a made-up build
BUILT_TIME = SOURCES_TIME + 100


def project(tmp_path: Path) -> Path:
    """A copy of the project's sources, with its committed views."""
    root = tmp_path / "project"
    for part in ("cells", "template", "signoff", "lef", "lib", "tilesieve"):
        shutil.copytree(ROOT / part, root / part, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def built(root: Path) -> Path:
    """A complete build made up from the committed views, every file newer than every source."""
    build = root / "build"
    for folder in ("lef", "lib", "gds", "extracted", "verilog"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    for name in ("ti.lef", "ti_site.lef"):
        shutil.copy(root / "lef" / name, build / "lef" / name)
    for path in (root / "lib").glob("*.lib"):
        shutil.copy(path, build / "lib" / path.name)
    for cell in LIBRARY:
        shutil.copy(root / "cells" / cell / f"{cell}.v", build / "verilog" / f"{cell}.v")
        (build / "gds" / f"{cell}.gds").write_text("made-up layout")
        (build / "extracted" / f"{cell}.spice").write_text("made-up netlist")
    for path in root.rglob("*"):
        if path.is_file():
            os.utime(path, (BUILT_TIME, BUILT_TIME) if path.is_relative_to(build) else (SOURCES_TIME, SOURCES_TIME))
    return root


def committed(root: Path) -> dict:
    return {path: path.read_bytes() for part in ("lef", "lib", "cells") for path in (root / part).rglob("*")
            if path.is_file()}


def newer(path: Path) -> None:
    """A source edited after the build."""
    os.utime(path, (BUILT_TIME + 1, BUILT_TIME + 1))


def refuse_replacing(monkeypatch, refused) -> None:
    """os.replace failing, as on a read-only file, for each target that refused picks."""
    replace = os.replace

    def failing(source, target):
        if refused(Path(target)):
            raise PermissionError("read-only")
        replace(source, target)

    monkeypatch.setattr(os, "replace", failing)


def run_in(root: Path, *args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(IN_ROOT), str(root), *args], capture_output=True, text=True,
                          env=env if env is not None else dict(os.environ), cwd=root)


# tilesieve views

def test_a_complete_and_current_build_is_copied(tmp_path, monkeypatch, capsys):
    root = built(project(tmp_path))
    for path in (root / "build" / "lib").glob("*.lib"):
        path.write_text(path.read_text() + "/* rebuilt */\n")
        os.utime(path, (BUILT_TIME, BUILT_TIME))
    monkeypatch.setattr(cli, "ROOT", root)
    assert cli.main(["views"]) == 0
    for path in (root / "build" / "lib").glob("*.lib"):
        assert (root / "lib" / path.name).read_bytes() == path.read_bytes()
    assert "copied build/lef/ti.lef to lef/ti.lef" in capsys.readouterr().out


def test_views_are_refused_while_a_characterisation_runs_and_copied_after(tmp_path, monkeypatch, capsys):
    root = built(project(tmp_path))
    for path in (root / "build" / "lib").glob("*.lib"):
        path.write_text(path.read_text() + "/* rebuilt */\n")
        os.utime(path, (BUILT_TIME, BUILT_TIME))
    before = committed(root)
    monkeypatch.setattr(cli, "ROOT", root)
    with run.alone(root / "build" / "char", root):
        assert cli.main(["views"]) == 1
    assert capsys.readouterr().err == ("tilesieve views: another tilesieve char is running on build/char (it holds "
                                       "build/char.lock); no view is copied while it runs\n")
    assert committed(root) == before

    # the lock is free again once views are copied
    assert cli.main(["views"]) == 0
    with run.alone(root / "build" / "char", root):
        pass


def test_a_one_cell_layout_then_views_loses_no_cell_of_the_lef(tmp_path, monkeypatch, capsys):
    # `tilesieve layout ti_inv_1`, then `tilesieve views`: the committed LEF kept its 8 MACROs
    root = built(project(tmp_path))
    shutil.rmtree(root / "build" / "lef")
    before = committed(root)
    monkeypatch.setattr(cli, "ROOT", root)
    assert cli.main(["layout", "ti_inv_1"]) == 0
    out = capsys.readouterr().out
    assert "build/layout/partial" in out
    assert not (root / "build" / "lef").exists()
    # every file of the build carries the time at which it started
    partial = root / "build" / "layout" / "partial"
    stamps = {path.stat().st_mtime_ns for path in [*(partial / "gds").glob("*.gds"), *(partial / "lef").glob("*.lef")]}
    assert len(stamps) == 1
    assert cli.main(["views"]) == 1
    assert "build/lef/ti.lef is not built" in capsys.readouterr().err
    assert committed(root) == before


def layout_files(root: Path) -> dict:
    build = root / "build"
    return {path: (path.read_bytes(), path.stat().st_mtime_ns) for folder in ("tech", "gds", "lef")
            for path in (build / folder).rglob("*") if path.is_file()}


@pytest.mark.parametrize("source, old, new, message", [
    ("cells/ti_tielo/ti_tielo.toml", "[pins]", "[pins", r"ti_tielo: datasheet .*ti_tielo.toml is not valid TOML"),
    ("cells/ti_dlhq_ppc_1/ti_dlhq_ppc_1.sp", "w=0.45u", "w=0",
     r"ti_dlhq_ppc_1.sp:\d+: XMP\w* has w=0; a channel's W must be above zero"),
])
def test_a_failed_layout_of_the_library_leaves_the_earlier_build(tmp_path, monkeypatch, capsys, source, old, new,
                                                                  message):
    root = built(project(tmp_path))
    (root / "build" / "tech").mkdir()
    (root / "build" / "tech" / "lclayout_narrow.py").write_text("the earlier run")
    before = layout_files(root)
    text = (root / source).read_text()
    assert old in text
    (root / source).write_text(text.replace(old, new, 1))
    monkeypatch.setattr(cli, "ROOT", root)
    assert cli.main(["layout", "--jobs", "2"]) == 1
    err = capsys.readouterr().err
    assert re.search(message, err), err
    assert err.endswith("tilesieve layout: build/tech, build/gds and build/lef are left as they were; this run's "
                        "files are in build/layout/new\n")
    assert layout_files(root) == before

    # the next run that can be built replaces every file together
    (root / source).write_text(text)
    assert cli.main(["layout", "--jobs", "2"]) == 0
    after = layout_files(root)
    assert {path.name for path in after} >= {path.name for path in before} | {"ti.gds", "ti_site.lef"}
    assert all(after[path][1] > before[path][1] for path in before)
    assert not (root / "build" / "layout" / "new").exists()
    assert (root / "build" / "lclayout" / "narrow" / "ti_inv_1" / "lclayout.out").is_file()


def test_a_one_cell_lef_is_refused_and_nothing_is_written(tmp_path, monkeypatch, capsys):
    root = built(project(tmp_path))
    lef = root / "build" / "lef" / "ti.lef"
    text = lef.read_text()
    start = text.index("MACRO ti_inv_1")
    lef.write_text(text[:text.index("MACRO")] + text[start:text.index("END ti_inv_1", start)] + "END ti_inv_1\n"
                   + "END LIBRARY\n")
    os.utime(lef, (BUILT_TIME, BUILT_TIME))
    before = committed(root)
    monkeypatch.setattr(cli, "ROOT", root)
    assert cli.main(["views"]) == 1
    err = capsys.readouterr().err
    assert "build/lef/ti.lef has no MACRO for ti_buf_1" in err and "(1 of the library's 8 cells)" in err
    assert committed(root) == before


@pytest.mark.parametrize("source, stale", [
    ("cells/ti_inv_1/ti_inv_1.sp", "build/lef/ti.lef"),
    ("cells/ti_inv_1/ti_inv_1.toml", "build/verilog/ti_inv_1.v"),
    ("template/ti7.toml", "build/lef/ti_site.lef"),
    ("signoff/ti.limits.toml", "build/lib/ti_slow_1p08V_125C.lib"),
    ("build/gds/ti_dfq_ppc_1.gds", "build/extracted/ti_dfq_ppc_1.spice"),
    ("build/extracted/ti_tap.spice", "build/lib/ti_typ_1p20V_25C.lib"),
    ("build/lib/ti_typ_1p20V_25C.lib", "build/verilog/ti_buf_1.v"),
    ("tilesieve/char/liberty.py", "build/lib/ti_typ_1p20V_25C.lib"),
    ("tilesieve/layout/lef.py", "build/lef/ti.lef"),
])
def test_a_view_older_than_a_source_is_refused(tmp_path, monkeypatch, capsys, source, stale):
    root = built(project(tmp_path))
    newer(root / source)
    before = committed(root)
    monkeypatch.setattr(cli, "ROOT", root)
    assert cli.main(["views"]) == 1
    assert f"{stale} is older than {source}" in capsys.readouterr().err
    assert committed(root) == before


def test_a_source_just_as_old_as_its_view_passes_and_one_nanosecond_newer_fails(tmp_path):
    root = built(project(tmp_path))
    source, view = root / "template" / "ti7.toml", root / "build" / "lef" / "ti.lef"
    made = view.stat().st_mtime_ns
    os.utime(source, ns=(made, made))
    assert views.problems(root, LIBRARY, CORNERS) == []
    os.utime(source, ns=(made + 1, made + 1))
    assert views.problems(root, LIBRARY, CORNERS) == ["build/lef/ti.lef is older than template/ti7.toml",
                                                      "build/lef/ti_site.lef is older than template/ti7.toml"]


def test_the_code_that_makes_no_view_does_not_make_it_stale(tmp_path):
    root = built(project(tmp_path))
    newer(root / "tilesieve" / "char" / "compare.py")
    assert views.problems(root, LIBRARY, CORNERS) == []


@pytest.mark.parametrize("fault, message", [
    (lambda root: (root / "build" / "lib" / "ti_slow_1p08V_125C.lib").unlink(),
     "build/lib/ti_slow_1p08V_125C.lib is not built"),
    (lambda root: (root / "build" / "verilog" / "ti_tielo.v").unlink(), "build/verilog/ti_tielo.v is not built"),
    (lambda root: (root / "build" / "gds" / "ti_tap.gds").unlink(),
     "build/lef/ti.lef was made from build/gds/ti_tap.gds, which is missing"),
    (lambda root: (root / "build" / "lib" / "ti_typ_1p20V_25C.lib").write_text("library (ti) {\n"),
     "build/lib/ti_typ_1p20V_25C.lib cannot be read"),
    (lambda root: (root / "build" / "lib" / "ti_typ_1p20V_25C.lib").write_bytes(b"library (ti) { \xff }\n"),
     "build/lib/ti_typ_1p20V_25C.lib cannot be read"),
    (lambda root: (root / "build" / "verilog" / "ti_inv_1.v").write_text(""),
     "build/verilog/ti_inv_1.v is not a whole model of ti_inv_1"),
    (lambda root: cut(root / "build" / "lef" / "ti.lef", "  SITE TiSite ;\n", True),
     "build/lef/ti.lef: MACRO ti_dfq_ppc_1 has no SIZE or no END ti_dfq_ppc_1"),
    (lambda root: cut(root / "build" / "lef" / "ti.lef", "END LIBRARY", False),
     "build/lef/ti.lef does not end with END LIBRARY"),
    (lambda root: emptied(root / "build" / "lib" / "ti_slow_1p08V_125C.lib", "ti_tap"),
     "build/lib/ti_slow_1p08V_125C.lib gives no area for ti_tap"),
])
def test_a_missing_or_garbled_view_is_refused(tmp_path, monkeypatch, capsys, fault, message):
    root = built(project(tmp_path))
    fault(root)
    for path in (root / "build").rglob("*"):
        os.utime(path, (BUILT_TIME, BUILT_TIME))
    before = committed(root)
    monkeypatch.setattr(cli, "ROOT", root)
    assert cli.main(["views"]) == 1
    assert message in capsys.readouterr().err
    assert committed(root) == before


def cut(path: Path, mark: str, keep_mark: bool) -> None:
    """A file cut off at the last occurrence of mark, as a writer that was killed leaves it."""
    text = path.read_text()
    place = text.rindex(mark)
    path.write_text(text[:place + (len(mark) if keep_mark else 0)])


def emptied(path: Path, cell: str) -> None:
    text = path.read_text()
    start = text.index(f"  cell ({cell}) {{\n")
    end = text.index("\n  }\n", start)
    path.write_text(text[:start] + f"  cell ({cell}) {{" + text[end:])


def test_a_liberty_without_a_cell_or_with_another_is_refused(tmp_path):
    root = built(project(tmp_path))
    path = root / "build" / "lib" / "ti_typ_1p20V_25C.lib"
    path.write_text(path.read_text().replace("cell (ti_tielo)", "cell (ti_tielo_2)"))
    os.utime(path, (BUILT_TIME, BUILT_TIME))
    found = views.problems(root, LIBRARY, CORNERS)
    assert "build/lib/ti_typ_1p20V_25C.lib has no cell for ti_tielo (7 of the library's 8 cells)" in found
    assert "build/lib/ti_typ_1p20V_25C.lib has a cell for ti_tielo_2, which the library does not list" in found


# tilesieve char

NAND2 = CASES / "char" / "cells" / "nand2"


def char_project(tmp_path: Path) -> Path:
    root = tmp_path / "project"
    shutil.copytree(NAND2, root / "cells" / "nand2")
    (root / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "ti.limits.toml", root / "signoff" / "ti.limits.toml")
    (root / "signoff" / "ti.toml").write_text('[library]\ncells = ["nand2"]\n')
    (root / "build" / "lef").mkdir(parents=True)
    (root / "build" / "lef" / "ti.lef").write_text("MACRO nand2\n  SIZE 1.44 BY 2.94 ;\nEND nand2\n")
    (root / "build" / "extracted").mkdir()
    shutil.copy(CASES / "char" / "extracted" / "nand2.spice", root / "build" / "extracted" / "nand2.spice")
    (root / "build" / "gds").mkdir()
    (root / "build" / "gds" / "nand2.gds").write_text("made-up layout")
    for path in root.rglob("*"):
        if path.is_file():
            os.utime(path, (SOURCES_TIME, SOURCES_TIME))
    os.utime(root / "build" / "extracted" / "nand2.spice", (BUILT_TIME, BUILT_TIME))
    return root


def test_a_netlist_older_than_its_schematic_is_refused(tmp_path, monkeypatch, capsys):
    # the schematic changed (a device of model nokit_nmos) after the netlist was extracted
    root = char_project(tmp_path)
    schematic = root / "cells" / "nand2" / "nand2.sp"
    schematic.write_text(schematic.read_text().replace(".ends", "XN3 Y A VSS VSS nokit_nmos w=0.60u l=0.13u ng=1\n.ends"))
    os.utime(schematic, (BUILT_TIME + 1, BUILT_TIME + 1))
    monkeypatch.setattr(cli, "ROOT", root)
    monkeypatch.setattr(cells, "characterise", lambda *args: pytest.fail("a stale netlist was characterised"))
    assert cli.main(["char", "nand2"]) == 1
    assert ("build/extracted/nand2.spice is older than cells/nand2/nand2.sp"
            in capsys.readouterr().err)
    assert not (root / "build" / "char" / "partial").exists()


def test_a_netlist_older_than_its_layout_or_without_it_is_refused(tmp_path):
    root = char_project(tmp_path)
    layout, netlist = root / "build" / "gds" / "nand2.gds", root / "build" / "extracted" / "nand2.spice"
    made = netlist.stat().st_mtime_ns
    os.utime(layout, ns=(made + 1, made + 1))
    with pytest.raises(cells.CharError, match="nand2.spice is older than build/gds/nand2.gds"):
        run.library(["nand2"], workers=1, root=root)
    os.utime(layout, ns=(made, made))
    run.current(netlist, [layout], root)
    layout.unlink()
    with pytest.raises(cells.CharError, match="extracted from build/gds/nand2.gds, which is missing"):
        run.library(["nand2"], workers=1, root=root)


def earlier_pair(tmp_path: Path) -> tuple[Path, Path]:
    """A project of one cell whose build/lib holds the Liberty pair of an earlier run."""
    root = char_project(tmp_path)
    library = root / "build" / "lib"
    library.mkdir()
    for corner in CORNERS:
        (library / f"{corner.library}.lib").write_text(f"earlier {corner.name}")
    return root, library


def test_a_failing_corner_leaves_the_earlier_liberty_pair(tmp_path, monkeypatch):
    # ss fails after tt succeeded: build/lib keeps the pair of the earlier run
    root, library = earlier_pair(tmp_path)

    def characterise(cell_list, corner, *args):
        if corner.name == "ss":
            raise cells.CharError("ss failed")
        return []

    monkeypatch.setattr(cells, "characterise", characterise)
    monkeypatch.setattr(liberty, "write", lambda path, corner, *args: path.write_text(f"new {corner.name}"))
    with pytest.raises(cells.CharError, match="ss failed"):
        run.library(["nand2"], workers=1, root=root)
    assert {path.name: path.read_text() for path in library.iterdir()} == {
        f"{corner.library}.lib": f"earlier {corner.name}" for corner in CORNERS}
    assert not (root / "build" / "lib" / ".new").exists()

    monkeypatch.setattr(cells, "characterise", lambda *args: [])
    run.library(["nand2"], workers=1, root=root)
    assert {path.name: path.read_text() for path in library.iterdir()} == {
        f"{corner.library}.lib": f"new {corner.name}" for corner in CORNERS}


def test_liberty_files_that_cannot_be_put_in_place_are_kept_and_named(tmp_path, monkeypatch):
    root, library = earlier_pair(tmp_path)
    monkeypatch.setattr(cells, "characterise", lambda *args: [])
    monkeypatch.setattr(liberty, "write", lambda path, corner, *args: path.write_text(f"new {corner.name}"))
    refuse_replacing(monkeypatch, lambda target: target.suffix == ".lib")
    with pytest.raises(cells.CharError, match="could not be replaced .*replaced before it: none; the new files not "
                                              "in place are kept in build/lib/.new"):
        run.library(["nand2"], workers=1, root=root)
    assert {path.name: path.read_text() for path in library.glob("*.lib")} == {
        f"{corner.library}.lib": f"earlier {corner.name}" for corner in CORNERS}
    assert sorted(path.read_text() for path in (library / ".new").glob("*.lib")) == ["new ss", "new tt"]

    # the next run keeps them too, until they are moved or removed
    monkeypatch.undo()
    with pytest.raises(cells.CharError, match="build/lib/.new holds the Liberty files of an earlier run"):
        run.library(["nand2"], workers=1, root=root)
    assert sorted(path.read_text() for path in (library / ".new").glob("*.lib")) == ["new ss", "new tt"]


def test_an_unwritable_library_folder_fails_before_any_run(tmp_path, monkeypatch):
    root = char_project(tmp_path)
    (root / "build" / "lib").write_text("a file where the folder belongs")
    monkeypatch.setattr(cells, "characterise", lambda *args: pytest.fail("a run started"))
    with pytest.raises(cells.CharError, match="build/lib cannot take the new Liberty files"):
        run.library(["nand2"], workers=1, root=root)
    assert not (root / "build" / "lib" / ".new").exists()


def test_a_linked_library_folder_stays_a_link(tmp_path, monkeypatch):
    root = char_project(tmp_path)
    store = tmp_path / "store"
    store.mkdir()
    (root / "build" / "lib").symlink_to(store)
    monkeypatch.setattr(cells, "characterise", lambda *args: [])
    monkeypatch.setattr(liberty, "write", lambda path, corner, *args: path.write_text(f"new {corner.name}"))
    run.library(["nand2"], workers=1, root=root)
    run.library(["nand2"], workers=1, root=root)
    assert (root / "build" / "lib").is_symlink()
    assert sorted(path.read_text() for path in store.iterdir()) == ["new ss", "new tt"]


# the environment

ENVIRONMENT_COMMANDS = [["layout"], ["try", "ti_inv_1"], ["char"], ["char", "--kit"], ["check"], ["template"]]


def one_line(result: subprocess.CompletedProcess) -> str:
    assert result.returncode != 0
    assert "Traceback" not in result.stderr + result.stdout
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


@pytest.mark.parametrize("command", ENVIRONMENT_COMMANDS)
def test_an_unset_pdk_root_stops_every_command_with_one_line(tmp_path, command):
    root = project(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert "PDK_ROOT is not set" in one_line(run_in(root, *command, env=environment))


@pytest.mark.parametrize("command", ENVIRONMENT_COMMANDS)
def test_a_pdk_root_without_the_kit_stops_every_command_with_one_line(tmp_path, command):
    root = project(tmp_path)
    (tmp_path / "empty").mkdir()
    environment = {**os.environ, "PDK_ROOT": str(tmp_path / "empty")}
    line = one_line(run_in(root, *command, env=environment))
    assert "ihp-sg13g2" in line and str(tmp_path / "empty") in line


@pytest.mark.parametrize("command", [["layout", "--template", "none.toml"], ["template", "none.toml"],
                                     ["layout"], ["check"], ["try", "ti_inv_1"]])
def test_a_missing_template_stops_with_one_line(tmp_path, command):
    root = project(tmp_path)
    (root / "template" / "ti7.toml").unlink()
    assert "template file not found" in one_line(run_in(root, *command))


@pytest.mark.parametrize("command, tool", [(["char"], "ngspice"), (["char", "--kit"], "ngspice"),
                                           (["try", "ti_inv_1"], "signoff")])
def test_a_missing_tool_stops_with_one_line(tmp_path, command, tool):
    root = project(tmp_path)
    (tmp_path / "bin").mkdir()
    assert f"{tool} is not on PATH" in one_line(run_in(root, *command, env={**os.environ,
                                                                          "PATH": str(tmp_path / "bin")}))


@pytest.mark.parametrize("module", ["lclayout", "klayout"])
def test_a_missing_python_module_stops_the_layout_with_one_line(tmp_path, monkeypatch, capsys, module):
    import importlib.util
    found = importlib.util.find_spec
    monkeypatch.setattr(importlib.util, "find_spec", lambda name, *args: None if name == module else found(name, *args))
    monkeypatch.setattr(cli, "ROOT", project(tmp_path))
    assert cli.main(["layout"]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and f"the Python module {module} is not installed" in err


def test_make_without_the_kit_stops_before_the_set_up(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAKEFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "all"], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0 and "Traceback" not in result.stdout + result.stderr
    assert result.stdout.splitlines() == ["make: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"]
    environment["PDK_ROOT"] = str(tmp_path)
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "all"], capture_output=True, text=True,
                            env=environment)
    assert result.stdout.splitlines() == [f"make: PDK_ROOT ({tmp_path}) does not hold ihp-sg13g2"]


# the number of processes

@pytest.mark.parametrize("command", [["char"], ["layout"], ["try", "ti_inv_1"]])
@pytest.mark.parametrize("jobs", ["-1", "0", "1.5", "two", "", "1_0", " 3", "+1", "２", "257", "99999"])
def test_jobs_must_be_a_whole_number_from_one_to_the_limit(capsys, command, jobs):
    with pytest.raises(SystemExit) as stop:
        cli.main([*command, "--jobs", jobs])
    assert stop.value.code == 2
    assert f"must be a whole number from 1 to 256, not {jobs!r}" in capsys.readouterr().err


def test_one_job_and_the_limit_are_accepted(capsys):
    assert cli.JOBS_LIMIT == 256
    assert cli.whole_number("1") == 1
    assert cli.whole_number("256") == 256
    assert cli.main(["char", "--jobs", "256", "--corner", "nokit"]) == 2
    assert "no corner nokit" in capsys.readouterr().err
    assert cli.main(["char", "--jobs", "1", "--corner", "nokit"]) == 2
    assert "no corner nokit" in capsys.readouterr().err
    with pytest.raises(cells.CharError, match="at least 1, not 0"):
        run.library(["nand2"], workers=0, root=ROOT)


def test_make_passes_jobs_to_layout_and_characterisation():
    def commands(*variables):
        result = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(ROOT), "all", *variables],
                                capture_output=True, text=True, check=True)
        return [line for line in result.stdout.splitlines() if "tilesieve layout" in line or "tilesieve char" in line]

    assert [line.split("tilesieve ")[1] for line in commands("JOBS=3")] == ["layout --jobs 3", "char --jobs 3"]
    assert [line.split("tilesieve ")[1].strip() for line in commands()] == ["layout", "char"]


# the Python of .venv

def test_make_needs_python_3_11(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    other = shutil.which("python3.13")
    assert other, "the machine's Python 3.13, which stands in for another Python, is missing"
    (bin_dir / "python3").symlink_to(other)
    environment = {**os.environ, "PATH": str(bin_dir)}
    environment.pop("MAKEFLAGS", None)
    make = shutil.which("make")
    venv = f"VENV={tmp_path / 'venv'}"
    result = subprocess.run([make, "--no-print-directory", "-C", str(ROOT), "venv", venv], capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout.splitlines() == ["make: python3.11 is not on PATH; the project needs Python 3.11 "
                                          "(python3.11 on PATH, or PYTHON=/path/to/python3.11)"]
    result = subprocess.run([make, "--no-print-directory", "-C", str(ROOT), "venv", venv, f"PYTHON={other}"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout.splitlines() == [f"make: {other} is not Python 3.11, which the project needs"]
    assert not (tmp_path / "venv").exists()


def test_a_second_characterisation_in_the_same_tree_is_refused(tmp_path, monkeypatch):
    import fcntl
    root = char_project(tmp_path)
    monkeypatch.setattr(cells, "characterise", lambda *args: pytest.fail("a second run was started"))
    with open(root / "build" / "char.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(cells.CharError, match="another tilesieve char is running on build/char"):
            run.library(["nand2"], workers=1, root=root)


def test_a_hidden_file_in_a_cell_folder_is_no_source(tmp_path):
    root = built(project(tmp_path))
    hidden = root / "cells" / "ti_tap" / ".ti_tap.v.copying"
    hidden.write_text("left by a copy that stopped")
    newer(hidden)
    assert views.problems(root, LIBRARY, CORNERS) == []


def test_a_source_dated_in_the_future_is_named_so(tmp_path):
    root = built(project(tmp_path))
    source = root / "cells" / "ti_inv_1" / "ti_inv_1.sp"
    later = time.time() + 7200
    os.utime(source, (later, later))
    found = [line for line in views.problems(root, LIBRARY, CORNERS) if "build/lef/ti.lef" in line]
    assert found == [f"build/lef/ti.lef is older than cells/ti_inv_1/ti_inv_1.sp, which is dated in the future "
                     f"({time.strftime('%Y-%m-%d %H:%M:%S', time.localtime(later))}); set its time with `touch` or "
                     f"set the clock right, because rebuilding does not help"]


def test_a_view_that_cannot_be_put_in_place_stops_the_copy_and_says_how_far_it_went(tmp_path, monkeypatch):
    root = built(project(tmp_path))
    for path in (root / "build" / "verilog").iterdir():
        path.write_text(path.read_text() + "// rebuilt\n")
        os.utime(path, (BUILT_TIME, BUILT_TIME))
    refuse_replacing(monkeypatch, lambda target: target.name == "ti_tap.v")
    with pytest.raises(views.ViewsError, match="cells/ti_tap/ti_tap.v could not be replaced .*copied before it: "
                                               "lef/ti.lef, lef/ti_site.lef, lib/"):
        views.copy(root, LIBRARY)
    assert not list(root.rglob(".*.copying"))
    assert views.problems(root, LIBRARY, CORNERS) == []


def test_a_copy_that_cannot_be_written_copies_nothing(tmp_path, monkeypatch):
    root = built(project(tmp_path))
    before = committed(root)
    (root / "cells" / "ti_tap" / ".ti_tap.v.copying").mkdir()
    with pytest.raises(views.ViewsError, match="no view is copied, because a copy could not be written"):
        views.copy(root, LIBRARY)
    (root / "cells" / "ti_tap" / ".ti_tap.v.copying").rmdir()
    assert committed(root) == before
    assert not list(root.rglob(".*.copying"))


def test_a_schematic_dated_in_the_future_is_named_so(tmp_path):
    root = char_project(tmp_path)
    schematic = root / "cells" / "nand2" / "nand2.sp"
    later = time.time() + 7200
    os.utime(schematic, (later, later))
    with pytest.raises(cells.CharError, match=r"nand2.sp, which is dated in the future \(.*because rebuilding does "
                                              r"not help$"):
        run.library(["nand2"], workers=1, root=root)


def test_make_refuses_jobs_of_more_than_one_word():
    result = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(ROOT), "layout", "JOBS=1 2"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert 'JOBS must be a whole number from 1 to 256, not "1 2"' in result.stderr


def test_make_names_a_broken_venv(tmp_path):
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True)
    (venv / "bin" / "python").symlink_to(tmp_path / "gone" / "python3.11")
    (venv / ".installed").write_text("")
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "venv", f"VENV={venv}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.splitlines() == [f"make: {venv} is broken (its Python does not start); remove {venv} and "
                                          f"run make again"]


# odd environments that the probe of the repaired commands found

def test_a_broken_ngspice_is_named_by_its_last_line(tmp_path, monkeypatch):
    from tilesieve.char import spice
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text("#!/bin/sh\necho 'ngspice: error while loading shared libraries: libnokit.so.3' >&2\nexit 127\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    job = spice.Job("x", [], [], ["a"])
    with pytest.raises(spice.SpiceError, match="exited with 127: no error line; its last line: ngspice: error while "
                                               "loading shared libraries: libnokit.so.3"):
        spice.run(job, corners.Corner("tt", "tt", 1.2, 25), CASES / "char" / "extracted" / "nand2.spice",
                  tmp_path / "x")


def test_a_lef_that_is_not_text_is_named(tmp_path):
    lef = tmp_path / "ti.lef"
    lef.write_bytes(b"MACRO ti_inv_1\n\xff\xfe\n")
    with pytest.raises(liberty.LibertyWriteError, match="ti.lef cannot be read"):
        liberty.lef_areas(lef)


def test_progress_goes_on_when_its_reader_has_gone():
    program = ("import sys\nfrom tilesieve.char import cells\nfor number in range(2000):\n"
               "    cells.say('a line of progress ' * 4)\nprint('finished', file=sys.stderr)\n")
    reader, writer = os.pipe()
    os.close(reader)
    result = subprocess.run([sys.executable, "-c", program], stdout=writer, stderr=subprocess.PIPE, text=True)
    os.close(writer)
    assert result.returncode == 0 and result.stderr == "finished\n"


# Python buffers the output of a pipe unless PYTHONUNBUFFERED is set, and a buffered write to a closed
# pipe fails only when the buffer is flushed
BUFFERING = {"buffered": {}, "unbuffered": {"PYTHONUNBUFFERED": "1"}}


def closed_output(command: list[str], cwd: Path, buffering: str) -> subprocess.CompletedProcess:
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONUNBUFFERED"}
    environment.update(BUFFERING[buffering])
    reader, writer = os.pipe()
    os.close(reader)
    result = subprocess.run(command, stdout=writer, stderr=subprocess.PIPE, text=True, cwd=cwd, env=environment)
    os.close(writer)
    return result


@pytest.mark.parametrize("buffering", BUFFERING)
@pytest.mark.parametrize("arguments", [["views"], ["template"], ["check"], ["--help"], ["char", "--help"]])
def test_a_command_whose_output_is_closed_stops_with_one_line(tmp_path, buffering, arguments):
    root = built(project(tmp_path))
    result = closed_output([sys.executable, str(IN_ROOT), str(root), *arguments], root, buffering)
    name = "tilesieve" + (f" {arguments[0]}" if arguments[0] in cli.COMMANDS else "")
    assert (result.returncode, result.stderr) == (1, f"{name}: its output was closed before the end\n")


@pytest.mark.parametrize("buffering", BUFFERING)
def test_a_module_whose_output_is_closed_stops_with_one_line(tmp_path, buffering):
    result = closed_output([sys.executable, "-m", "tilesieve.template"], tmp_path, buffering)
    assert (result.returncode, result.stderr) == (1, "template: its output was closed before the end\n")


@pytest.mark.parametrize("buffering", BUFFERING)
def test_the_helper_of_every_module_stops_a_closed_output_with_one_line(tmp_path, buffering):
    program = ("import sys\nfrom tilesieve import files\n"
               "sys.exit(files.run_command('block cells', lambda: print('cell ' * 20) or 0))\n")
    result = closed_output([sys.executable, "-c", program], tmp_path, buffering)
    assert (result.returncode, result.stderr) == (1, "block cells: its output was closed before the end\n")


def test_a_module_that_cannot_be_imported_stops_with_one_line(tmp_path):
    root = project(tmp_path)
    program = ("import sys\nsys.modules['klayout.db'] = None\nfrom tilesieve import cli\n"
               f"cli.ROOT = cli.Path({str(root)!r})\nsys.exit(cli.main(['layout']))\n")
    result = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True, cwd=root)
    line = one_line(result)
    assert line.startswith("tilesieve layout: import of klayout.db halted") and line.endswith("(`make venv`)")


def test_sigterm_stops_a_layout_once_its_running_cells_are_done(tmp_path):
    root = project(tmp_path)
    driver = subprocess.Popen([sys.executable, str(IN_ROOT), str(root), "layout", "--jobs", "2"],
                              stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True, cwd=root)

    def lclayout_runs() -> list[int]:
        found = []
        for stat in Path("/proc").glob("[0-9]*/stat"):
            try:
                fields = stat.read_text().rpartition(")")[2].split()
            except OSError:
                continue
            if int(fields[1]) == driver.pid:
                found.append(int(stat.parent.name))
        return found

    started = []
    for _ in range(600):
        started = lclayout_runs()
        if started or driver.poll() is not None:
            break
        time.sleep(0.02)
    assert started, "the layout started no lclayout run"
    driver.send_signal(15)
    for _ in range(1500):
        if driver.poll() is not None:
            break
        time.sleep(0.02)
    else:
        driver.kill()
        pytest.fail("the layout did not stop")
    errors = driver.stderr.read()
    assert driver.returncode == 130
    assert errors == "tilesieve layout: interrupted; build/tech, build/gds and build/lef are left as they were\n"
    assert not any(Path(f"/proc/{pid}").exists() and
                   Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()[0] != "Z" for pid in started)
    assert not (root / "build" / "lef").exists()


def test_a_netlist_changed_while_the_characterisation_runs_makes_its_liberty_stale(tmp_path, monkeypatch):
    root = char_project(tmp_path)
    netlist = root / "build" / "extracted" / "nand2.spice"

    def characterise(cell_list, corner, *args):
        if corner.name == "tt":
            os.utime(netlist)
        return []

    monkeypatch.setattr(cells, "characterise", characterise)
    monkeypatch.setattr(liberty, "write", lambda path, corner, *args: path.write_text(f"new {corner.name}"))
    before = time.time_ns()
    run.library(["nand2"], workers=1, root=root)
    for path in (root / "build" / "lib").glob("*.lib"):
        assert before <= path.stat().st_mtime_ns < netlist.stat().st_mtime_ns


def test_views_interrupted_while_staging_leaves_no_copy(tmp_path, monkeypatch):
    root = built(project(tmp_path))
    before = committed(root)
    write_bytes, calls = Path.write_bytes, []

    def interrupted(path, data):
        calls.append(path)
        if len(calls) == 3:
            raise KeyboardInterrupt
        return write_bytes(path, data)

    monkeypatch.setattr(Path, "write_bytes", interrupted)
    with pytest.raises(KeyboardInterrupt):
        views.copy(root, LIBRARY)
    monkeypatch.undo()
    assert committed(root) == before
    assert not list(root.rglob(".*.copying"))


def test_views_suggests_a_rebuild_only_where_one_helps(tmp_path, monkeypatch, capsys):
    root = built(project(tmp_path))
    monkeypatch.setattr(cli, "ROOT", root)
    newer(root / "cells" / "ti_inv_1" / "ti_inv_1.sp")
    assert cli.main(["views"]) == 1
    assert "`make views` lays out, extracts and characterises" in capsys.readouterr().err
    os.utime(root / "cells" / "ti_inv_1" / "ti_inv_1.sp", (SOURCES_TIME, SOURCES_TIME))
    refuse_replacing(monkeypatch, lambda target: target.name == "ti.lef")
    assert cli.main(["views"]) == 1
    err = capsys.readouterr().err
    assert "lef/ti.lef could not be replaced" in err and "make views" not in err
