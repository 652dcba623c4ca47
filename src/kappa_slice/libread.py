"""A small Liberty reader: the kit's sky130_fd_sc_hd files and kslib's own.

    lib = libread.read("lib/kslib__tt_025C_1v80.lib")
    inv = lib.cells["ks_inv_2"]
    inv.area                                            # um2
    inv.pins["A"].capacitance                           # in the file's capacitive_load_unit
    inv.pins["Y"].timing("A").tables["cell_fall"].at(3, 3)

Two layers. The generic layer parses every group into a Group: its type, its arguments, its simple
attributes (`name : value ;`), its complex attributes (`name(args);`), its child groups and the
comments found directly inside it. /* */ comments and backslash line continuations are handled.
The typed layer (Library, Cell, Pin, Timing, Power, Table) reads what kappa-slice needs; each typed
object keeps its Group as `.group` for anything else.

Every failure is a LibertyError whose message is one line naming the file and the line: a missing
file, unbalanced braces, a statement that does not parse, a number that does not read, a table whose
values do not match its index lengths, a timing or power arc asked for that is absent or not alone.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


# ---------------------------------------------------------------------------------------------------
# generic layer

_WS = r'(?:\s|\\\r?\n)'                                  # white space, or a line continuation
_STR = r'"[^"\\]*(?:\\.[^"\\]*)*"'                       # a quoted string
_STMT = re.compile(                                    # leading white space, then one statement
    _WS + r'*+(?:'
    r'(?P<comment>/\*.*?\*/)'
    r'|(?P<close>\})'
    r'|(?P<name>[A-Za-z_][\w.]*)' + _WS + r'*'
    r'(?:'
    r':' + _WS + r'*(?P<sval>' + _STR + r'|[^;"{}\n\\]*?)' + _WS + r'*;'
    r'|\((?P<args>(?:' + _STR + r'|[^()"{};\\]++|\\\r?\n)*+)\)' + _WS + r'*(?P<end>[{;])'
    r')'
    r'|(?P<eof>\Z))',
    re.S)
_BLANK = " \t\r\n\\"                                   # what may stand beside quoted arguments
_QUOTED = re.compile(r'"([^"\\]*)"')
_ARG_TOKEN = re.compile(r'(?P<str>' + _STR + r')|(?P<bare>[^\s,"\\]+)|(?P<comma>,)'
                        r'|' + _WS + r'+|(?P<bad>.)', re.S)
_CONT = re.compile(r'\\\r?\n')
_NUM = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
_NUMBER = re.compile(r'\s*' + _NUM + r'\s*')


class _Source:
    """The file's text, kept so that a line number is counted only when a message needs one."""
    __slots__ = ("path", "text")

    def __init__(self, path: Path, text: str):
        self.path = path
        self.text = text

    def line(self, offset: int) -> int:
        return self.text.count("\n", 0, offset) + 1

    def error(self, offset: int, msg: str) -> LibertyError:
        return LibertyError(f"{self.path}:{self.line(offset)}: {msg}")


class Group:
    """One Liberty group: `type (args) { ... }`."""
    __slots__ = ("type", "args", "attrs", "attr_offsets", "complex_attrs", "groups", "comments",
                 "offset", "src")

    def __init__(self, type_: str, args: list[str], offset: int, src: _Source):
        self.type = type_
        self.args = args
        self.attrs: dict[str, str] = {}                  # simple attributes, quotes stripped
        self.attr_offsets: dict[str, int] = {}
        self.complex_attrs: list[tuple[str, list[str], int]] = []   # (name, args, offset)
        self.groups: list[Group] = []
        self.comments: list[str] = []                    # stripped of /* */ and outer blanks
        self.offset = offset
        self.src = src

    @property
    def line(self) -> int:
        return self.src.line(self.offset)

    @property
    def name(self) -> str | None:
        return self.args[0] if self.args else None

    def error(self, msg: str, offset: int | None = None) -> LibertyError:
        return self.src.error(self.offset if offset is None else offset, msg)

    def children(self, type_: str) -> list[Group]:
        return [g for g in self.groups if g.type == type_]

    def complex(self, name: str) -> list[str] | None:
        """The arguments of the first complex attribute `name(...)`, or None."""
        for n, a, _ in self.complex_attrs:
            if n == name:
                return a
        return None

    def complex_all(self, name: str) -> list[tuple[list[str], int]]:
        """Every complex attribute `name(...)`, as (arguments, offset)."""
        return [(a, off) for n, a, off in self.complex_attrs if n == name]

    def number(self, attr: str) -> float | None:
        """A simple attribute read as a number, None if absent; a LibertyError if it does not read."""
        v = self.attrs.get(attr)
        if v is None:
            return None
        if not _NUMBER.fullmatch(v):
            raise self.error(f"{attr} : {v!r} is not a number", self.attr_offsets[attr])
        return float(v)

    def __repr__(self) -> str:
        return f"Group({self.type!r}, {self.args!r}, line {self.line})"


def _unquote(s: str) -> str:
    return _CONT.sub("", s[1:-1])


def _split_args(src: _Source, raw: str, offset: int) -> list[str]:
    """`"a, b", \\ "c"` -> ['a, b', 'c']; `1, 23.2` -> ['1', '23.2']. Quotes stripped."""
    if not raw.strip():
        return []
    parts = _QUOTED.split(raw)                           # the common case: index_1, values
    if len(parts) > 1 and parts[0].strip(_BLANK) == "" and parts[-1].strip(_BLANK) == "" \
            and all(sep.strip(_BLANK) == "," for sep in parts[2:-1:2]):
        return parts[1::2]
    out: list[str] = []
    want_item = True
    for m in _ARG_TOKEN.finditer(raw):
        kind = m.lastgroup
        if kind is None:
            continue
        if kind == "bad" or (kind == "comma") == want_item:
            raise src.error(offset, f"cannot parse the arguments ({raw.strip()[:60]})")
        if kind == "comma":
            want_item = True
        else:
            out.append(_unquote(m.group()) if kind == "str" else m.group())
            want_item = False
    if want_item:
        raise src.error(offset, f"cannot parse the arguments ({raw.strip()[:60]}): a trailing comma")
    return out


def parse(text: str, path: Path | str = "<text>") -> Group:
    """The library group of a Liberty text. `path` only names the source in messages."""
    src = _Source(Path(path), text)
    match = _STMT.match
    root: Group | None = None
    stack: list[Group] = []
    root_closed = 0
    pos, n = 0, len(text)
    while pos < n:
        m = match(text, pos)
        if m is None:
            pos += len(text[pos:pos + 4096]) - len(text[pos:pos + 4096].lstrip())
            bit = text[pos:pos + 60].split("\n", 1)[0]
            raise src.error(pos, f"cannot parse the statement '{bit}'")
        kind = m.lastgroup                               # eof, comment, close, or sval/end of a statement
        pos = m.end()
        if kind in ("sval", "end"):
            kind = "name"
        start = m.start(kind)
        if kind == "eof":
            break
        if kind == "comment":
            if stack:
                stack[-1].comments.append(m.group("comment")[2:-2].strip())
            continue
        if kind == "close":
            if not stack:
                closed = f"; the library group closed at line {src.line(root_closed)}" if root else ""
                raise src.error(start, f"unbalanced braces: '}}' with no group open{closed}")
            stack.pop()
            if not stack:
                root_closed = start
            continue
        name = m.group("name")
        if not stack and (root is not None or m.group("end") != "{"):
            raise src.error(start, f"'{name}' is outside the library group")
        sval = m.group("sval")
        if sval is not None:
            g = stack[-1]
            g.attrs[name] = _unquote(sval) if sval.startswith('"') else sval.strip()
            g.attr_offsets[name] = start
            continue
        args = _split_args(src, m.group("args"), start)
        if m.group("end") == ";":
            stack[-1].complex_attrs.append((name, args, start))
            continue
        g = Group(name, args, start, src)
        if stack:
            stack[-1].groups.append(g)
        else:
            root = g
        stack.append(g)
    if stack:
        g = stack[-1]
        raise src.error(g.offset, f"unbalanced braces: group {g.type} ({', '.join(g.args)}) "
                                  f"opened here is not closed at the end of the file")
    if root is None:
        raise src.error(0, "no library group")
    return root


# ---------------------------------------------------------------------------------------------------
# typed layer

@dataclass
class Table:
    """A lookup table. values holds one row per index_1 entry, each row one value per index_2 entry;
    a 1-D table has index_2 empty and rows of one value; a scalar table has both indices empty and
    one row of one value."""
    name: str
    template: str | None
    index_1: list[float]
    index_2: list[float]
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
        cond = f" when {when!r}" if when is not None else " with no when"
        got = "none" if not hit else f"{len(hit)}"
        raise self.group.error(f"cell {self.cell} pin {self.name}: {got} {what} groups from "
                               f"{related_pin}{cond}, where one was asked for")

    def timing(self, related_pin: str, when: str | None = None) -> Timing:
        """The one timing group with this related_pin and this when (None: a group with no when)."""
        return self._one("timing", self.timings, related_pin, when)

    def power(self, related_pin: str, when: str | None = None) -> Power:
        """The one internal_power group with this related_pin and this when (None: no when)."""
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


def _numbers(g: Group, s: str, offset: int, what: str) -> list[float]:
    try:
        out = [float(x) for x in s.split(",")]
    except ValueError:
        out = None
    # float() also takes nan, inf and 1_000: those are refused here
    if out is not None and not ("n" in s or "N" in s or "_" in s):
        return out
    bad = next((x.strip() for x in s.split(",") if not _NUMBER.fullmatch(x)), s.strip())
    # name the line of the string that holds the bad number, not only the statement's first line
    stmt = g.src.text.find(s, offset)
    at = stmt + s.find(bad) if stmt >= 0 and bad else offset
    raise g.src.error(at, f"{what}: {bad!r} is not a number")


def _index(g: Group, name: str, templates: dict[str, Group]) -> list[float]:
    found = g.complex_all(name)
    src_g = g
    if not found:
        t = templates.get(g.args[0]) if g.args else None
        if t is None:
            return []
        found, src_g = t.complex_all(name), t
        if not found:
            return []
    args, off = found[0]
    return _numbers(src_g, ",".join(args), off, f"{g.type} {name}")


def _table(g: Group, templates: dict[str, Group]) -> Table:
    template = g.args[0] if g.args else None
    i1 = _index(g, "index_1", templates)
    i2 = _index(g, "index_2", templates)
    found = g.complex_all("values")
    if not found:
        raise g.error(f"{g.type} table has no values")
    if len(found) > 1:
        raise g.error(f"{g.type} table has {len(found)} values statements")
    args, off = found[0]
    rows = [_numbers(g, s, off, f"{g.type} values") for s in args]
    if i2:
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            shape = " ".join(str(len(r)) for r in rows)
            raise g.src.error(off, f"{g.type} values: rows of {shape} values, where index_1 and "
                                   f"index_2 ask for {len(i1)} rows of {len(i2)}")
    elif i1:
        flat = [v for r in rows for v in r]
        if len(flat) != len(i1) or (len(rows) != 1 and any(len(r) != 1 for r in rows)):
            raise g.src.error(off, f"{g.type} values: {len(flat)} values, where index_1 asks "
                                   f"for {len(i1)}")
        rows = [[v] for v in flat]
    else:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise g.src.error(off, f"{g.type} values: a table with no index holds one value, "
                                   f"not {sum(len(r) for r in rows)}")
    return Table(g.type, template, i1, i2, rows, g)


def _tables(g: Group, templates: dict[str, Group], keep: tuple[str, ...]) -> dict[str, Table]:
    """Every child table is read (so that every table of the file is checked); `keep` are returned."""
    out = {}
    for c in g.groups:
        if c.complex("values") is None and c.type not in keep:
            continue
        t = _table(c, templates)
        if c.type in keep:
            if c.type in out:
                raise c.error(f"{g.type} holds two {c.type} tables")
            out[c.type] = t
    return out


def _pin(g: Group, cell: str, templates: dict[str, Group]) -> list[Pin]:
    timings = [Timing(t.attrs.get("related_pin"), t.attrs.get("when"), t.attrs.get("timing_sense"),
                      t.attrs.get("timing_type"), _tables(t, templates, TIMING_TABLES), t)
               for t in g.children("timing")]
    powers = [Power(p.attrs.get("related_pin"), p.attrs.get("when"),
                    _tables(p, templates, POWER_TABLES), p)
              for p in g.children("internal_power")]
    if not g.args:
        raise g.error(f"cell {cell}: a pin group with no name")
    common = dict(direction=g.attrs.get("direction"), function=g.attrs.get("function"),
                  capacitance=g.number("capacitance"), rise_capacitance=g.number("rise_capacitance"),
                  fall_capacitance=g.number("fall_capacitance"),
                  max_transition=g.number("max_transition"),
                  max_capacitance=g.number("max_capacitance"))
    return [Pin(name, timings=timings, internal_powers=powers, cell=cell, group=g, **common)
            for name in g.args]


def _cell(g: Group, templates: dict[str, Group]) -> Cell:
    if not g.args:
        raise g.error("a cell group with no name")
    name = g.args[0]
    leakage = []
    for lp in g.children("leakage_power"):
        v = lp.number("value")
        if v is None:
            raise lp.error(f"cell {name}: a leakage_power group with no value")
        leakage.append((lp.attrs.get("when"), v))
    pins: dict[str, Pin] = {}
    for pg in g.children("pin"):
        for p in _pin(pg, name, templates):
            if p.name in pins:
                raise pg.error(f"cell {name}: pin {p.name} is defined twice")
            pins[p.name] = p
    pg_pins = {pp.args[0]: pp.attrs.get("pg_type") for pp in g.children("pg_pin") if pp.args}
    return Cell(name, g.number("area"), leakage, g.number("cell_leakage_power"), pins, pg_pins,
                list(g.comments), g)


def load(text: str, path: Path | str = "<text>") -> Library:
    """A Library from Liberty text; `path` names the source in messages."""
    root = parse(text, path)
    if root.type != "library":
        raise root.error(f"the outer group is {root.type}, not library")
    templates = {t.args[0]: t for t in root.groups
                 if t.type in ("lu_table_template", "power_lut_template") and t.args}
    cells: dict[str, Cell] = {}
    for cg in root.children("cell"):
        c = _cell(cg, templates)
        if c.name in cells:
            raise cg.error(f"cell {c.name} is defined twice")
        cells[c.name] = c
    return Library(root.name or "", dict(root.attrs), cells, Path(path), root)


def read(path: Path | str) -> Library:
    """Read a Liberty file. Every failure is a LibertyError naming the file and the line."""
    p = Path(path)
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{p}:0: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{p}:0: cannot read: {e}") from None
    return load(text, p)
