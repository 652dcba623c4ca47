# ------------------------------------------------------------------------------------------
# libread.py   a small Liberty reader
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    # The message is one line that names the file, the line and what is wrong there.
    pass


# --- generic layer -----------------------------------------------------------------------------
# Every group of the file is read as a Group.

_SPACE     = r'(?:\s|\\\r?\n)'                # white space, or a line continuation
_STRING    = r'"[^"\\]*(?:\\.[^"\\]*)*"'      # a quoted string
_STATEMENT = re.compile(                      # leading white space, then one statement
    _SPACE + r'*+(?:'
    r'(?P<comment>/\*.*?\*/)'
    r'|(?P<close>\})'
    r'|(?P<name>[A-Za-z_][\w.]*)' + _SPACE + r'*'
    r'(?:'
    r':' + _SPACE + r'*(?P<value>' + _STRING + r'|[^;"{}\n\\]*?)' + _SPACE + r'*;'
    r'|\((?P<args>(?:' + _STRING + r'|[^()"{};\\]++|\\\r?\n)*+)\)' + _SPACE + r'*(?P<end>[{;])'
    r')'
    r'|(?P<eof>\Z))',
    re.S)
_BLANK          = " \t\r\n\\"                 # what may stand beside quoted arguments
_QUOTED         = re.compile(r'"([^"\\]*)"')
_ARGUMENT_TOKEN = re.compile(r'(?P<string>' + _STRING + r')|(?P<bare>[^\s,"\\]+)|(?P<comma>,)'
                             r'|' + _SPACE + r'+|(?P<bad>.)', re.S)
_CONTINUATION   = re.compile(r'\\\r?\n')
_NUMBER_TEXT    = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
_NUMBER         = re.compile(r'\s*' + _NUMBER_TEXT + r'\s*')


class _Source:
    """The file's text, kept so that a line number is counted only when a message needs one."""
    __slots__ = ("path", "text")

    def __init__(self, path: Path, text: str):
        self.path = path
        self.text = text

    def line(self, offset: int) -> int:
        return self.text.count("\n", 0, offset) + 1

    def error(self, offset: int, message: str) -> LibertyError:
        return LibertyError(f"{self.path}:{self.line(offset)}: {message}")


class Group:
    """One Liberty group, `type (args) { ... }`."""
    __slots__ = ("type", "args", "attrs", "attr_offsets", "complex_attrs", "groups", "comments",
                 "offset", "src")

    def __init__(self, type_: str, args: list[str], offset: int, source: _Source):
        self.type = type_
        self.args = args
        self.attrs: dict[str, str] = {}                  # simple attributes, quotes stripped
        self.attr_offsets: dict[str, int] = {}
        self.complex_attrs: list[tuple[str, list[str], int]] = []   # (name, args, offset)
        self.groups: list[Group] = []
        self.comments: list[str] = []                    # stripped of /* */ and outer blanks
        self.offset = offset
        self.src = source

    @property
    def line(self) -> int:
        return self.src.line(self.offset)

    @property
    def name(self) -> str | None:
        return self.args[0] if self.args else None

    def error(self, message: str, offset: int | None = None) -> LibertyError:
        return self.src.error(self.offset if offset is None else offset, message)

    def children(self, type_: str) -> list[Group]:
        return [g for g in self.groups if g.type == type_]

    def complex(self, name: str) -> list[str] | None:
        """The arguments of the first complex attribute `name(...)`, or None."""
        for attribute, arguments, _ in self.complex_attrs:
            if attribute == name:
                return arguments
        return None

    def complex_all(self, name: str) -> list[tuple[list[str], int]]:
        """Every complex attribute `name(...)`, as (arguments, offset)."""
        return [(arguments, offset) for attribute, arguments, offset in self.complex_attrs
                if attribute == name]

    def number(self, attr: str) -> float | None:
        """A simple attribute as a number, or None if absent. A bad number is a LibertyError."""
        value = self.attrs.get(attr)
        if value is None:
            return None
        if not _NUMBER.fullmatch(value):
            raise self.error(f"{attr} : {value!r} is not a number", self.attr_offsets[attr])
        return float(value)

    def __repr__(self) -> str:
        return f"Group({self.type!r}, {self.args!r}, line {self.line})"


def _unquote(text: str) -> str:
    return _CONTINUATION.sub("", text[1:-1])


def _split_arguments(source: _Source, raw: str, offset: int) -> list[str]:
    """`"a, b", \\ "c"` -> ['a, b', 'c']; `1, 23.2` -> ['1', '23.2']. Quotes stripped."""
    if not raw.strip():
        return []

    # quoted arguments
    # index_1 and values take this path, the common case.
    parts = _QUOTED.split(raw)
    if len(parts) > 1 and parts[0].strip(_BLANK) == "" and parts[-1].strip(_BLANK) == "" \
            and all(separator.strip(_BLANK) == "," for separator in parts[2:-1:2]):
        return parts[1::2]

    # token by token
    out: list[str] = []
    want_item = True
    for match in _ARGUMENT_TOKEN.finditer(raw):
        kind = match.lastgroup
        if kind is None:
            continue
        if kind == "bad" or (kind == "comma") == want_item:
            raise source.error(offset, f"cannot parse the arguments ({raw.strip()[:60]})")
        if kind == "comma":
            want_item = True
        else:
            out.append(_unquote(match.group()) if kind == "string" else match.group())
            want_item = False
    if want_item:
        raise source.error(offset, f"cannot parse the arguments ({raw.strip()[:60]}): a trailing comma")
    return out


def parse(text: str, path: Path | str = "<text>") -> Group:
    """The library group of a Liberty text. `path` only names the source in messages."""
    source = _Source(Path(path), text)
    statement = _STATEMENT.match
    root: Group | None = None
    stack: list[Group] = []
    root_closed = 0
    position, length = 0, len(text)
    while position < length:
        match = statement(text, position)
        if match is None:
            position += len(text[position:position + 4096]) - len(text[position:position + 4096].lstrip())
            snippet = text[position:position + 60].split("\n", 1)[0]
            raise source.error(position, f"cannot parse the statement '{snippet}'")
        kind = match.lastgroup                           # eof, comment, close, or value/end of a statement
        position = match.end()
        if kind in ("value", "end"):
            kind = "name"
        start = match.start(kind)
        if kind == "eof":
            break

        # comments and closing braces
        if kind == "comment":
            if stack:
                stack[-1].comments.append(match.group("comment")[2:-2].strip())
            continue
        if kind == "close":
            if not stack:
                closed = f"; the library group closed at line {source.line(root_closed)}" if root else ""
                raise source.error(start, f"unbalanced braces: '}}' with no group open{closed}")
            stack.pop()
            if not stack:
                root_closed = start
            continue

        # simple attribute
        name = match.group("name")
        if not stack and (root is not None or match.group("end") != "{"):
            raise source.error(start, f"'{name}' is outside the library group")
        value = match.group("value")
        if value is not None:
            group = stack[-1]
            group.attrs[name] = _unquote(value) if value.startswith('"') else value.strip()
            group.attr_offsets[name] = start
            continue

        # complex attribute or group
        arguments = _split_arguments(source, match.group("args"), start)
        if match.group("end") == ";":
            stack[-1].complex_attrs.append((name, arguments, start))
            continue
        group = Group(name, arguments, start, source)
        if stack:
            stack[-1].groups.append(group)
        else:
            root = group
        stack.append(group)
    if stack:
        group = stack[-1]
        raise source.error(group.offset, f"unbalanced braces: group {group.type} ({', '.join(group.args)}) "
                                      f"opened here is not closed at the end of the file")
    if root is None:
        raise source.error(0, "no library group")
    return root


# --- typed layer -------------------------------------------------------------------------------
# These classes hold what kappa-slice reads, each object with its Group.

@dataclass
class Table:
    name: str
    template: str | None
    index_1: list[float]
    index_2: list[float]
    # A row per index_1 entry, a value per index_2 entry. A 1-D table has rows of one value, a
    # scalar table one row of one value.
    values: list[list[float]]
    group: Group = field(repr=False)

    def at(self, i: int, j: int = 0) -> float:
        return self.values[i][j]


@dataclass
class Timing:
    related_pin: str | None
    when: str | None
    sense: str | None
    type: str | None
    tables: dict[str, Table]
    group: Group = field(repr=False)


@dataclass
class Power:
    related_pin: str | None
    when: str | None
    tables: dict[str, Table]
    group: Group = field(repr=False)


@dataclass
class Pin:
    name: str
    direction: str | None
    function: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    max_transition: float | None
    max_capacitance: float | None
    timings: list[Timing]
    internal_powers: list[Power]
    cell: str
    group: Group = field(repr=False)

    def _one(self, what: str, arcs: list, related_pin: str, when: str | None):
        hit = [a for a in arcs if a.related_pin == related_pin and a.when == when]
        if len(hit) == 1:
            return hit[0]
        condition = f" when {when!r}" if when is not None else " with no when"
        got = "none" if not hit else f"{len(hit)}"
        raise self.group.error(f"cell {self.cell} pin {self.name}: {got} {what} groups from "
                               f"{related_pin}{condition}, where one was asked for")

    def timing(self, related_pin: str, when: str | None = None) -> Timing:
        """The one timing group with this related_pin and this when (None for no when)."""
        return self._one("timing", self.timings, related_pin, when)

    def power(self, related_pin: str, when: str | None = None) -> Power:
        """The one internal_power group with this related_pin and this when (None for no when)."""
        return self._one("internal_power", self.internal_powers, related_pin, when)


@dataclass
class Cell:
    name: str
    area: float | None
    leakage: list[tuple[str | None, float]]
    cell_leakage_power: float | None
    pins: dict[str, Pin]
    pg_pins: dict[str, str | None]
    comments: list[str]
    group: Group = field(repr=False)


@dataclass
class Library:
    name: str
    attrs: dict[str, str]
    cells: dict[str, Cell]
    path: Path
    group: Group = field(repr=False)


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def _numbers(group: Group, text: str, offset: int, what: str) -> list[float]:
    try:
        out = [float(x) for x in text.split(",")]
    except ValueError:
        out = None
    # float() also takes nan, inf and 1_000, so those are refused here.
    if out is not None and not ("n" in text or "N" in text or "_" in text):
        return out
    bad = next((x.strip() for x in text.split(",") if not _NUMBER.fullmatch(x)), text.strip())
    # The error names the line that holds the bad number, not only the statement's first line.
    statement = group.src.text.find(text, offset)
    at = statement + text.find(bad) if statement >= 0 and bad else offset
    raise group.src.error(at, f"{what}: {bad!r} is not a number")


def _index(group: Group, name: str, templates: dict[str, Group]) -> list[float]:
    # own index, else the template's
    found = group.complex_all(name)
    source = group
    if not found:
        template = templates.get(group.args[0]) if group.args else None
        if template is None:
            return []
        found, source = template.complex_all(name), template
        if not found:
            return []
    arguments, offset = found[0]
    return _numbers(source, ",".join(arguments), offset, f"{group.type} {name}")


def _table(group: Group, templates: dict[str, Group]) -> Table:
    template = group.args[0] if group.args else None
    index_1 = _index(group, "index_1", templates)
    index_2 = _index(group, "index_2", templates)
    found = group.complex_all("values")
    if not found:
        raise group.error(f"{group.type} table has no values")
    if len(found) > 1:
        raise group.error(f"{group.type} table has {len(found)} values statements")
    arguments, offset = found[0]
    rows = [_numbers(group, text, offset, f"{group.type} values") for text in arguments]

    # shape against the indices
    if index_2:
        if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
            shape = " ".join(str(len(r)) for r in rows)
            raise group.src.error(offset, f"{group.type} values: rows of {shape} values, where index_1 and "
                                          f"index_2 ask for {len(index_1)} rows of {len(index_2)}")
    elif index_1:
        flat = [v for r in rows for v in r]
        if len(flat) != len(index_1) or (len(rows) != 1 and any(len(r) != 1 for r in rows)):
            raise group.src.error(offset, f"{group.type} values: {len(flat)} values, where index_1 asks "
                                          f"for {len(index_1)}")
        rows = [[v] for v in flat]
    else:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise group.src.error(offset, f"{group.type} values: a table with no index holds one value, "
                                          f"not {sum(len(r) for r in rows)}")
    return Table(group.type, template, index_1, index_2, rows, group)


def _tables(group: Group, templates: dict[str, Group], keep: tuple[str, ...]) -> dict[str, Table]:
    """Reads every child table, so that each one is checked, and returns those in `keep`."""
    out = {}
    for child in group.groups:
        if child.complex("values") is None and child.type not in keep:
            continue
        table = _table(child, templates)
        if child.type in keep:
            if child.type in out:
                raise child.error(f"{group.type} holds two {child.type} tables")
            out[child.type] = table
    return out


def _pin(group: Group, cell: str, templates: dict[str, Group]) -> list[Pin]:
    timings = [Timing(t.attrs.get("related_pin"), t.attrs.get("when"), t.attrs.get("timing_sense"),
                      t.attrs.get("timing_type"), _tables(t, templates, TIMING_TABLES), t)
               for t in group.children("timing")]
    powers = [Power(p.attrs.get("related_pin"), p.attrs.get("when"),
                    _tables(p, templates, POWER_TABLES), p)
              for p in group.children("internal_power")]
    if not group.args:
        raise group.error(f"cell {cell}: a pin group with no name")

    # one Pin a name of the group
    common = dict(direction=group.attrs.get("direction"), function=group.attrs.get("function"),
                  capacitance=group.number("capacitance"),
                  rise_capacitance=group.number("rise_capacitance"),
                  fall_capacitance=group.number("fall_capacitance"),
                  max_transition=group.number("max_transition"),
                  max_capacitance=group.number("max_capacitance"))
    return [Pin(name, timings=timings, internal_powers=powers, cell=cell, group=group, **common)
            for name in group.args]


def _cell(group: Group, templates: dict[str, Group]) -> Cell:
    if not group.args:
        raise group.error("a cell group with no name")
    name = group.args[0]
    leakage = []
    for leakage_group in group.children("leakage_power"):
        value = leakage_group.number("value")
        if value is None:
            raise leakage_group.error(f"cell {name}: a leakage_power group with no value")
        leakage.append((leakage_group.attrs.get("when"), value))
    pins: dict[str, Pin] = {}
    for pin_group in group.children("pin"):
        for pin in _pin(pin_group, name, templates):
            if pin.name in pins:
                raise pin_group.error(f"cell {name}: pin {pin.name} is defined twice")
            pins[pin.name] = pin
    pg_pins = {p.args[0]: p.attrs.get("pg_type") for p in group.children("pg_pin") if p.args}
    return Cell(name, group.number("area"), leakage, group.number("cell_leakage_power"), pins, pg_pins,
                list(group.comments), group)


def load(text: str, path: Path | str = "<text>") -> Library:
    """A Library from Liberty text. `path` names the source in messages."""
    root = parse(text, path)
    if root.type != "library":
        raise root.error(f"the outer group is {root.type}, not library")
    templates = {t.args[0]: t for t in root.groups
                 if t.type in ("lu_table_template", "power_lut_template") and t.args}
    cells: dict[str, Cell] = {}
    for cell_group in root.children("cell"):
        cell = _cell(cell_group, templates)
        if cell.name in cells:
            raise cell_group.error(f"cell {cell.name} is defined twice")
        cells[cell.name] = cell
    return Library(root.name or "", dict(root.attrs), cells, Path(path), root)


def read(path: Path | str) -> Library:
    """Every failure is a LibertyError naming the file and the line."""
    file = Path(path)
    try:
        text = file.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{file}:0: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{file}:0: cannot read: {e}") from None
    return load(text, file)
