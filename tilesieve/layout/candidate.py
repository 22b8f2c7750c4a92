"""Layout candidates of a cell, built in a copy of the project and judged by signoff's drawn checks."""

import fcntl
import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tilesieve import config as configuration
from tilesieve import datasheet
from tilesieve import template as row_template
from tilesieve.layout import build, draw, fit, lctech, netlist

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = Path("signoff") / "ti.toml"
SIGNOFF = ["signoff", "run", str(CONFIG), "--only", "drawn"]

# the drawn checks that judge a candidate; routed judges the block, which is built from the kept cells
JUDGES = ("drc", "abutment", "lvs", "pex", "lef", "original")
# checks that must name the candidate; original leaves out cells with no device
NAMED = ("drc", "lvs", "pex", "lef")
RECORDED = ("sites", "area_um2", "drawn", "failed", "refused", "not_judged")
IDENTITY = ("generator", "column", "placer")
# lclayout 0.0.18's placers
PLACERS = ("meta", "flat", "hierarchical", "smt")
TIES_NOT_JUDGED = ("its ties to the wells, which signoff judges only in the routed block "
                   "(make block); a try leaves routed out")


class TryError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    cell: str
    column: str | None = None
    placer: str | None = None

    @property
    def lclayout(self) -> bool:
        return bool(self.column or self.placer)


@dataclass
class Verdict:
    drawn: str  # pass, fail, open or not built
    failed: list = field(default_factory=list)
    refused: str | None = None
    not_judged: str | None = None
    notes: list = field(default_factory=list)
    sites: int | None = None
    area_um2: float | None = None


def describe(candidate: Candidate, sheet: datasheet.Datasheet) -> dict:
    """The keys that name a candidate in [[layout.tried]]."""
    if not candidate.lclayout and sheet.generator != "lclayout":
        return {"generator": sheet.generator}
    column = candidate.column or sheet.layout.get("column")
    if column not in lctech.COLUMNS:
        raise TryError(f"{candidate.cell}: column {column!r} is not one of {', '.join(lctech.COLUMNS)}")
    placer = candidate.placer or sheet.layout.get("placer", "meta")
    if placer not in PLACERS:
        raise TryError(f"{candidate.cell}: placer {placer!r} is not one of {', '.join(PLACERS)}")
    return {"column": column, "placer": placer}


def run_folder(candidate: Candidate, names: dict, build_dir: Path) -> Path:
    if "generator" in names:
        label = "draw"
    else:
        label = f"{names['column']}-{names['placer']}" + ("" if candidate.placer else "-stored")
    return Path(build_dir) / "try" / candidate.cell / label


def copy_project(root: Path, to: Path) -> Path:
    """The project's sources in a folder of their own, without its build, environment and history."""
    if to.exists():
        shutil.rmtree(to)
    shutil.copytree(root, to, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", "*.egg-info"))
    return to


def library(config: Path, text: str | None = None) -> dict:
    """The [library] table of a sign-off configuration, read from its file or from the text given."""
    try:
        return configuration.library(config, text)
    except configuration.ConfigError as error:
        raise TryError(str(error)) from None


def add_to_library(project: Path, cell: str) -> None:
    """Put a cell that is not in the library yet into the copy's cell list, so that signoff judges it."""
    path = project / CONFIG
    new = re.sub(r"(?m)^(cells\s*=\s*\[)", rf'\1"{cell}", ', path.read_text(), count=1)
    if cell not in library(path, new)["cells"]:
        raise TryError(f"cannot add {cell} to the cell list of the copy's {CONFIG}")
    path.write_text(new)


# lclayout's log lines: time stamp, logger, level, message
LOG_LINE = re.compile(r"^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d\s+\S+\s+(ERROR|WARNING|INFO|DEBUG):\s*(.*)$")
GENERIC = "failed to create layout"


def refusal(message: str, output: str) -> str:
    """lclayout's refusal as a datasheet records it: the error's first line and lclayout's cause.

    The cause is lclayout's first error, or, where that error only says that no
    layout was made, the first warning of the three lines before it (a route
    that ran out of iterations). Output with no log line gives its last line.
    The log's path is left out, because it lies in the try's copy of the project.
    """
    head = message.strip().splitlines()[0] if message.strip() else "lclayout failed"
    head = head.split("; see ")[0]
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    logged = [(number, match.group(1), match.group(2)) for number, line in enumerate(lines)
              if (match := LOG_LINE.match(line))]
    errors = [entry for entry in logged if entry[1] == "ERROR"]
    if errors:
        number, _, cause = errors[0]
        if GENERIC in cause.lower():
            before = [text for line, level, text in logged if level == "WARNING" and number - 3 <= line < number]
            cause = before[0] if before else cause
    elif lines:
        cause = lines[-1]
    else:
        return head
    return f"{head}: {cause}"


def build_copy(candidate: Candidate, project: Path, jobs: int | None = None) -> Verdict | None:
    """Lay out the candidate and the rest of the library in the copy; a verdict only if the candidate is refused."""
    cells = library(project / CONFIG)["cells"]
    out = project / "build"
    template, rules = build.prepare(out, project / "template" / "ti7.toml")
    try:
        build.layout_cell(candidate.cell, template, rules, out, project / "cells",
                          column=candidate.column, placer=candidate.placer)
    except build.LclayoutError as error:
        # a signal or a missing module is a fault of this machine, not of the candidate
        if error.returncode < 0 or re.search(r"\b(ModuleNotFoundError|ImportError)\b", error.output):
            raise TryError(f"lclayout could not run, so the candidate cannot be judged:\n{error}") from None
        return Verdict("not built", refused=refusal(str(error), error.output))
    except (fit.FitError, draw.DrawError) as error:
        return Verdict("not built", refused=str(error).replace(f"{project}/", "").strip())
    except build.REFUSALS as error:
        raise TryError(f"the candidate's sources cannot be read: {error}") from None
    others = [cell for cell in cells if cell != candidate.cell]
    try:
        build.layout_cells(others, template, rules, out, project / "cells", jobs=jobs)
    except build.REFUSALS as error:
        raise TryError(f"the rest of the library does not build, so the candidate cannot be judged:\n{error}") from None
    build.finish(cells, template, out, project / "cells")

    # the candidate's abstract is what would be committed if it were kept
    for lef in (out / "lef").glob("*.lef"):
        shutil.copy(lef, project / "lef" / lef.name)
    return None


def judge(project: Path) -> Path:
    """Run signoff's drawn checks in the copy and return its report."""
    report = project / "build" / "signoff" / "ti" / "report.json"
    # signoff runs in a process group of its own, so that an interrupt stops its DRC and LVS runs with it
    try:
        process = subprocess.Popen(SIGNOFF, cwd=project, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        raise TryError("signoff is not on PATH; the candidate cannot be judged") from None
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise
    (project.parent / "signoff.out").write_text(stdout + stderr)
    if not report.is_file():
        raise TryError(f"signoff wrote no report (exit {process.returncode}); see {project.parent / 'signoff.out'}")
    return report


def read_verdict(report: Path, cell: str, has_devices: bool = True) -> Verdict:
    """The candidate's verdict from the items of the judging checks.

    An item that signoff could not decide, an item of another cell that fails, or a candidate that a check
    did not judge makes the whole try undecided, which is an error and never a verdict.
    """
    try:
        data = json.loads(Path(report).read_text())
    except FileNotFoundError:
        raise TryError(f"signoff's report {report} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TryError(f"signoff's report {report} cannot be read: {error}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict):
        raise TryError(f"signoff's report {report} has no checks")
    if data.get("verdict") == "ERROR":
        raise TryError(f"signoff could not read the configuration; see its report {report}")

    failed, notes = [], []
    for name in JUDGES:
        check = checks.get(name)
        items = check.get("items") if isinstance(check, dict) else None
        if not isinstance(items, list) or not isinstance(check.get("status"), str):
            raise TryError(f"signoff's report {report} lacks the check {name}")
        notes += [f"{name}: {note}" for note in check.get("notes", [])]
        own = []
        for item in items:
            if not isinstance(item, dict) or not isinstance(item.get("status"), str) \
                    or not isinstance(item.get("name"), str):
                raise TryError(f"signoff's report {report} has an item of {name} that cannot be read: {item!r}")
            status, text = item["status"], item.get("text", "")
            line = f"{name} {item['name']} {status}: {text}".rstrip()
            # a failing item is named after the cell and the rule (ti_buf_1/Cnt.b), and a failing
            # abutment row names the cell of its first marker
            mine = item["name"].split("/")[0] == cell
            if status == "error":
                raise TryError(f"signoff could not decide {line}")
            if status not in ("pass", "fail", "n/a"):
                raise TryError(f"signoff's report {report} has an item of unknown status: {line}")
            if mine:
                own.append(item)
            if status == "fail" and (mine or (name == "abutment" and re.search(rf"(?<!\w){re.escape(cell)}(?!\w)", text))):
                failed.append(line)
            elif status == "fail" and name == "abutment":
                raise TryError(f"{line}\nIts first marker is not in {cell}, so the try cannot tell whether the "
                               "candidate caused it; run signoff on the library without the candidate.")
            elif status == "fail":
                raise TryError(f"{line}\nThis fails in another cell, so the candidate cannot be judged.")
        if check["status"] not in ("pass", "n/a", "fail", "open"):
            raise TryError(f"signoff's check {name} has the unknown status {check['status']}")
        if check["status"] in ("fail", "open") and not any(item["status"] == "fail" for item in items):
            raise TryError(f"signoff's check {name} is {check['status']} with no item that says why")
        if any(item["status"] == "n/a" for item in own):
            raise TryError(f"signoff's check {name} gave {cell} no verdict (n/a)")
        if (name in NAMED or (name == "original" and has_devices)) and not own:
            raise TryError(f"signoff's check {name} did not judge {cell}")
        if name == "abutment" and not items:
            raise TryError("signoff's abutment check judged no junction")
    return Verdict("fail" if failed else "pass", failed=failed, notes=notes)


def try_candidate(candidate: Candidate, root: Path = ROOT, jobs: int | None = None) -> tuple[Verdict, dict, Path]:
    sheet = datasheet.read(datasheet.path_of(root / "cells", candidate.cell), candidate.cell)
    listed = library(root / CONFIG)
    names = describe(candidate, sheet)
    if "column" in names and not candidate.placer and not (root / "cells" / candidate.cell / "placement.json").is_file():
        raise TryError(f"{candidate.cell} has no stored placement; name a placer with --placer")
    try:
        has_devices = bool(netlist.read(root / "cells" / candidate.cell / f"{candidate.cell}.sp", candidate.cell).devices)
    except netlist.NetlistError as error:
        raise TryError(str(error)) from None
    if shutil.which(SIGNOFF[0]) is None:
        raise TryError("signoff is not on PATH; the candidate cannot be judged")
    folder = run_folder(candidate, names, root / "build")
    folder.mkdir(parents=True, exist_ok=True)

    # one try of a candidate at a time, since each empties its own folder
    with open(folder.parent / f"{folder.name}.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise TryError(f"another try of this candidate is running in {folder}") from None
        project = copy_project(root, folder / "project")
        if candidate.cell not in listed["cells"]:
            add_to_library(project, candidate.cell)
        verdict = build_copy(candidate, project, jobs)
        if verdict is None:
            verdict = read_verdict(judge(project), candidate.cell, has_devices)
            template = row_template.load(project / "template" / "ti7.toml")
            [(_, verdict.sites, verdict.area_um2)] = build.area_report([candidate.cell], project / "build" / "gds",
                                                                       template)
            if verdict.drawn == "pass" and candidate.cell in (listed.get("tap"), listed.get("endcap")):
                verdict.drawn, verdict.not_judged = "open", TIES_NOT_JUDGED
    return verdict, names, folder


def entry(names: dict, verdict: Verdict) -> dict:
    found = dict(names)
    if verdict.sites is not None:
        found["sites"] = int(verdict.sites)
        found["area_um2"] = round(verdict.area_um2, 4)
    found["drawn"] = verdict.drawn
    for key in ("failed", "refused", "not_judged"):
        if getattr(verdict, key):
            found[key] = getattr(verdict, key)
    return found


def _value(value) -> str:
    if isinstance(value, list):
        return "[" + ", ".join(_value(part) for part in value) + "]"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    return repr(value)


def _identity(tried: dict, defaults: dict) -> dict:
    """A tried entry's generator, column and placer; an lclayout entry without them has those of [layout]."""
    if "generator" in tried:
        return {key: tried[key] for key in IDENTITY if key in tried}
    return {key: tried.get(key, defaults.get(key)) for key in ("column", "placer")}


HEADER = re.compile(r"\s*\[\[\s*layout\s*\.\s*tried\s*\]\]\s*(#.*)?$")
TABLE = re.compile(r"\s*\[")
KEY = re.compile(r"\s*([A-Za-z0-9_\-]+)\s*=")


def record(path: Path, found: dict) -> str:
    """Replace the [[layout.tried]] entry of the same candidate, keeping its other keys, or append one."""
    path = Path(path)
    descriptor = os.open(path.parent, os.O_RDONLY) if path.parent.is_dir() else None
    if descriptor is None:
        raise TryError(f"cannot read {path}, so no verdict is recorded: its folder is missing")
    try:
        # two tries of one cell may record at once
        fcntl.flock(descriptor, fcntl.LOCK_EX)
        return _record(path, found)
    finally:
        os.close(descriptor)


def _record(path: Path, found: dict) -> str:
    try:
        text = path.read_bytes().decode()
    except (OSError, UnicodeDecodeError) as error:
        raise TryError(f"cannot read {path}, so no verdict is recorded: {error}") from None
    newline = "\r\n" if "\r\n" in text else "\n"
    try:
        before = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TryError(f"{path} is not valid TOML, so no verdict is recorded: {error}") from None
    layout = before.get("layout", {})
    tried = layout.get("tried", []) if isinstance(layout, dict) else None
    lines = text.splitlines()
    headers = [i for i, line in enumerate(lines) if HEADER.match(line)]
    if not isinstance(tried, list) or len(headers) != len(tried):
        raise TryError(f"{path} writes [[layout.tried]] in a form other than one table a try, "
                       "so no verdict is recorded")

    matches = [i for i, old in enumerate(tried) if _identity(old, layout) == _identity(found, layout)]
    if len(matches) > 1:
        raise TryError(f"{path} has {len(matches)} entries for {_identity(found, layout)}, "
                       "so no verdict is recorded")
    written = [f"{key} = {_value(value)}" for key, value in found.items() if key not in IDENTITY]
    if matches:
        start = headers[matches[0]] + 1
        end = next((i for i in range(start, len(lines)) if TABLE.match(lines[i])), len(lines))
        block = [line for line in lines[start:end]
                 if not (KEY.match(line) and KEY.match(line).group(1) in RECORDED)]
        present = {KEY.match(line).group(1) for line in block if KEY.match(line)}
        # the recorded keys follow the keys that name the candidate, and an older entry gets its missing ones
        at = max((i + 1 for i, line in enumerate(block)
                  if KEY.match(line) and KEY.match(line).group(1) in IDENTITY), default=0)
        missing = [f"{key} = {_value(found[key])}" for key in IDENTITY if key in found and key not in present]
        lines[start:end] = block[:at] + missing + written + block[at:]
        action = "replaced"
    else:
        while lines and not lines[-1].strip():
            lines.pop()
        lines += ["", "[[layout.tried]]"] + [f"{key} = {_value(found[key])}" for key in IDENTITY if key in found]
        lines += written
        action = "added"

    new = newline.join(lines) + newline
    try:
        after = tomllib.loads(new)
    except tomllib.TOMLDecodeError as error:
        raise TryError(f"recording into {path} would break it ({error}), so it is left as it was") from None

    # the new text must give back the entry as found, its other keys and everything else as they were
    if matches:
        old = tried[matches[0]]
        tried[matches[0]] = dict({key: value for key, value in old.items() if key not in RECORDED}, **found)
    else:
        before.setdefault("layout", {}).setdefault("tried", []).append(found)
    if after != before:
        raise TryError(f"recording into {path} would change more than the entry, so it is left as it was")

    mode = path.stat().st_mode & 0o7777
    with tempfile.NamedTemporaryFile("wb", dir=path.parent, prefix=f".{path.name}.", delete=False) as scratch:
        scratch.write(new.encode())
    # a scratch file is private, so the datasheet gets its own mode back
    os.chmod(scratch.name, mode)
    os.replace(scratch.name, path)
    return action
