import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<block>/\*.*?\*/)
  | (?P<line>//[^\n]*)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?![/*]))+)
""", re.VERBOSE | re.DOTALL)

SKIPPED = {"space", "block", "line", "continuation"}
STRING_CONTINUATION = re.compile(r"\\[ \t\r]*\n")
DEFINES = {"define", "define_group", "define_cell_area"}
TEMPLATES = ("lu_table_template", "power_lut_template")


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = 0
    source: str = field(default="<text>", repr=False)
    lines: dict = field(default_factory=dict, repr=False)

    def where(self, name: str | None = None) -> str:
        return f"{self.source}:{self.lines.get(name, self.line)}"

    def title(self) -> str:
        return f"{self.kind} ({', '.join(self.args)})"

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        wanted = kind if name is None else f"{kind} ({name})"
        if not found:
            raise LibertyError(f"{self.where()}: {self.title()} has no {wanted}")
        if len(found) > 1:
            raise LibertyError(f"{self.where()}: {self.title()} has {len(found)} groups {wanted}, "
                               f"at lines {', '.join(str(group.line) for group in found)}")
        return found[0]

    def number(self, attr: str) -> float:
        if attr not in self.attrs:
            raise LibertyError(f"{self.where()}: {self.title()} has no {attr}")
        try:
            return float(self.attrs[attr])
        except ValueError:
            raise LibertyError(f"{self.where(attr)}: {attr} of {self.title()} is not a number: "
                               f"{self.attrs[attr]!r}") from None


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def at(self, x: float, y: float | None = None) -> float:
        if not self.index_1:
            return self.values[0][0]
        i, u = segment(self.index_1, x)
        row = self.values
        if not self.index_2:
            return along(row[0], i, u)
        if y is None:
            raise LibertyError("a two-dimensional table needs both index values")
        j, v = segment(self.index_2, y)
        low = along(row[i], j, v)
        if len(self.index_1) == 1:
            return low
        high = along(row[i + 1], j, v)
        return low + (high - low) * u


def segment(index: list[float], x: float) -> tuple[int, float]:
    """Segment of the index that holds x (the first or last one outside) and x's fraction along it."""
    if len(index) == 1:
        return 0, 0.0
    i = bisect.bisect_right(index, x) - 1
    i = min(max(i, 0), len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def along(row: list[float], i: int, u: float) -> float:
    if len(row) == 1:
        return row[0]
    return row[i] + (row[i + 1] - row[i]) * u


class Parser:
    def __init__(self, text: str, source: str):
        self.source = source
        self.line_starts = [0] + [match.end() for match in re.finditer("\n", text)]
        self.tokens = []
        position = 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if match is None:
                raise self.error(position, f"unexpected character {text[position]!r}")
            kind = match.lastgroup
            if kind not in SKIPPED:
                self.tokens.append((kind, match.group(), position))
            position = match.end()
        self.next = 0

    def line(self, position: int) -> int:
        return bisect.bisect_right(self.line_starts, position)

    def error(self, position: int, message: str) -> LibertyError:
        return LibertyError(f"{self.source}:{self.line(position)}: {message}")

    def take(self):
        if self.next >= len(self.tokens):
            return None
        token = self.tokens[self.next]
        self.next += 1
        return token

    def expect(self, wanted: str, after: str):
        token = self.take()
        if token is None:
            end = self.tokens[-1][2] if self.tokens else 0
            raise self.error(end, f"the file ends where '{wanted}' was expected after {after}")
        if token[1] != wanted or token[0] != "punct":
            raise self.error(token[2], f"'{wanted}' expected after {after}, found {token[1]!r}")
        return token

    def value(self, after: str) -> str:
        token = self.take()
        if token is None:
            end = self.tokens[-1][2] if self.tokens else 0
            raise self.error(end, f"the file ends where a value was expected after {after}")
        kind, text, position = token
        if kind == "string":
            return STRING_CONTINUATION.sub("", text[1:-1])
        if kind == "word":
            return text
        raise self.error(position, f"a value expected after {after}, found {text!r}")

    def arguments(self, name: str) -> list[str]:
        args = []
        token = self.take()
        if token is not None and token[:2] == ("punct", ")"):
            return args
        self.next -= 1
        while True:
            args.append(self.value(f"{name} ("))
            token = self.take()
            if token is None:
                end = self.tokens[-1][2]
                raise self.error(end, f"the file ends inside the arguments of {name}")
            if token[:2] == ("punct", ")"):
                return args
            if token[:2] != ("punct", ","):
                raise self.error(token[2], f"',' or ')' expected in the arguments of {name}, found {token[1]!r}")

    def statement(self, parent: Group | None):
        kind, name, position = self.take()
        if kind != "word":
            raise self.error(position, f"an attribute or group name expected, found {name!r}")
        token = self.take()
        if token is None:
            raise self.error(position, f"the file ends after {name!r}")
        line = self.line(position)

        if token[:2] == ("punct", ":"):
            value = self.value(f"{name} :")
            self.expect(";", f"{name} : {value}")
            if parent is None:
                raise self.error(position, f"attribute {name} outside any group")
            if name in parent.attrs:
                raise self.error(position, f"attribute {name} repeated in {parent.title()} "
                                           f"(first at line {parent.lines[name]})")
            parent.attrs[name] = value
            parent.lines[name] = line
            return None

        if token[:2] != ("punct", "("):
            raise self.error(token[2], f"':' or '(' expected after {name!r}, found {token[1]!r}")
        args = self.arguments(name)
        token = self.take()
        if token is not None and token[:2] == ("punct", ";"):
            if parent is None:
                if name in DEFINES:
                    return None
                raise self.error(position, f"attribute {name} outside any group")
            if name not in DEFINES:
                parent.complex.setdefault(name, []).append(args)
                parent.lines.setdefault(name, line)
            return None
        if token is None or token[:2] != ("punct", "{"):
            found = "the end of the file" if token is None else repr(token[1])
            at = position if token is None else token[2]
            raise self.error(at, f"';' or '{{' expected after {name} ({', '.join(args)}), found {found}")

        group = Group(name, args, line=line, source=self.source)
        while True:
            if self.next >= len(self.tokens):
                raise self.error(position, f"{group.title()} opened here is never closed")
            if self.tokens[self.next][:2] == ("punct", "}"):
                self.next += 1
                break
            child = self.statement(group)
            if child is not None:
                group.groups.append(child)
        return group

    def top(self) -> Group:
        library = None
        while self.next < len(self.tokens):
            position = self.tokens[self.next][2]
            group = self.statement(None)
            if group is None:
                continue
            if library is not None:
                raise self.error(position, f"a second top-level group {group.title()} after {library.title()}")
            library = group
        if library is None:
            raise LibertyError(f"{self.source}: no library group (the file is empty)")
        return library


def parse(text: str, source: str = "<text>") -> Group:
    return Parser(text, source).top()


def read(path) -> Group:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="strict")
    except FileNotFoundError:
        raise LibertyError(f"{path}: the Liberty file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: the Liberty file cannot be read: {error}") from None
    return parse(text, str(path))


def numbers(group: Group, name: str, text: str) -> list[float]:
    if not text.strip():
        return []
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise LibertyError(f"{group.where(name)}: {name} of {group.title()} holds a non-number: {text!r}") from None


def index(group: Group, template: Group | None, name: str) -> tuple[list[float], Group | None]:
    for owner in (group, template):
        if owner is not None and name in owner.complex:
            occurrences = owner.complex[name]
            if len(occurrences) != 1 or len(occurrences[0]) != 1:
                raise LibertyError(f"{owner.where(name)}: {name} of {owner.title()} must be one quoted list")
            values = numbers(owner, name, occurrences[0][0])
            if any(b <= a for a, b in zip(values, values[1:])):
                raise LibertyError(f"{owner.where(name)}: {name} of {owner.title()} does not increase: {values}")
            return values, owner
    return [], None


def template_of(group: Group, library: Group) -> Group | None:
    if not group.args or group.args[0] == "scalar":
        return None
    for kind in TEMPLATES:
        found = library.find(kind, group.args[0])
        if found:
            return found[0]
    raise LibertyError(f"{group.where()}: {group.title()} names a template that the library does not define")


def table(group: Group, template: Group | None = None) -> Table:
    """The table of a cell_rise, rise_power or similar group, with its template's indices where it gives none.

    template can be the template group itself or the library, in which case the group's template is looked up there.
    """
    if template is not None and template.kind == "library":
        template = template_of(group, template)
    if "values" not in group.complex:
        raise LibertyError(f"{group.where()}: {group.title()} has no values")
    occurrences = group.complex["values"]
    if len(occurrences) != 1:
        raise LibertyError(f"{group.where('values')}: {group.title()} has {len(occurrences)} values attributes")

    index_1, _ = index(group, template, "index_1")
    index_2, _ = index(group, template, "index_2")
    if index_2 and not index_1:
        raise LibertyError(f"{group.where()}: {group.title()} has index_2 but no index_1")
    rows = [numbers(group, "values", row) for row in occurrences[0]]
    where = group.where("values")

    # a one-dimensional table may also be written one value a row
    if index_1 and not index_2 and len(rows) == len(index_1) > 1 and all(len(row) == 1 for row in rows):
        rows = [[row[0] for row in rows]]
    expected_rows = len(index_1) if index_2 else 1
    expected_columns = len(index_2) if index_2 else max(len(index_1), 1)
    if len(rows) != expected_rows:
        raise LibertyError(f"{where}: {group.title()} has {len(rows)} rows of values, expected {expected_rows}")
    for number, row in enumerate(rows, 1):
        if len(row) != expected_columns:
            raise LibertyError(f"{where}: row {number} of {group.title()} has {len(row)} values, "
                               f"expected {expected_columns}")
    return Table(index_1, index_2, rows)


def cells(library: Group) -> dict[str, Group]:
    found = {}
    for cell in library.find("cell"):
        if len(cell.args) != 1:
            raise LibertyError(f"{cell.where()}: a cell group needs exactly one name, found {cell.args}")
        name = cell.args[0]
        if name in found:
            raise LibertyError(f"{cell.where()}: cell {name} repeated (first at line {found[name].line})")
        found[name] = cell
    return found
