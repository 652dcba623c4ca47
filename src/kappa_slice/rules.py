"""The design-rule table: Python data in rules/*.py, read by load().

A table module defines three names:

    RULES      list of Rule: one kit design rule each (width, spacing, enclosure, ...)
    LAYERS     list of Layer: GDS layer/datatype pairs by the kit's names (li1.drawing = 67/20)
    CONSTANTS  list of Const: template constants and device facts, each with its source

Lengths are in um in the table and in integer nm (1 dbu = 1 nm) for drawing.
"""
from __future__ import annotations

import importlib.util
import math
import re
from dataclasses import dataclass
from pathlib import Path

# 'keyword layers [more fields] (rule name)': two words or more, then the name in the last parentheses
MAGIC_LOCATOR = re.compile(r"(\S+\s+\S.*?)\s+\(([^()]*\S[^()]*)\)")
KINDS = ("width", "spacing", "enclosure", "extension", "overhang", "area", "length", "exact")
GRID_NM = 5


class RuleError(Exception):
    """A rule table that does not load, or a rule that is not in it."""


@dataclass(frozen=True)
class Rule:
    """One kit design rule.

    name      the kit's rule name (li.1, poly.7, difftap.3)
    layer     the kit layer (or 'a/b' for a rule between two layers)
    kind      one of KINDS; 'area' is in um^2, every other kind in um
    um        the value the generator draws to
    magic     locator of the rule in sky130A.tech's drc section: the statement's leading words (keyword,
              first layer field, optionally further fields) and the rule name in parentheses at the end
              of its message, as 'width *li (li.1)'; several locators are separated by ';'. None where
              Magic has no such rule
    klayout   the name in sky130A_mr.drc's .output("NAME", ...); several names are separated by ';'.
              None where KLayout has none
    stricter  the table holds a stricter value than the decks, for `reason`
    reason    why stricter, or why the rule stands in one deck only
    """

    name: str
    layer: str
    kind: str
    um: float
    magic: str | None = None
    klayout: str | None = None
    stricter: bool = False
    reason: str = ""

    @property
    def nm(self) -> int:
        if self.kind == "area":
            raise RuleError(f"rule {self.name} is an area (um^2), not a length")
        return int(round(self.um * 1000))


@dataclass(frozen=True)
class Layer:
    """A GDS layer/datatype pair by the kit's name (li1.drawing, areaid.sc).

    lyp       the name in sky130A.lyp where it differs from `name` (81/4 is areaid.standardc there)
    """

    name: str
    layer: int
    datatype: int
    lyp: str | None = None


@dataclass(frozen=True)
class Const:
    """A template constant or a device fact, with where it comes from."""

    name: str
    value: float
    unit: str
    source: str
    reason: str = ""

    @property
    def nm(self) -> int:
        if self.unit != "um":
            raise RuleError(f"constant {self.name} is in {self.unit}, not um")
        return int(round(self.value * 1000))


class RuleTable:
    def __init__(self, path: Path, rules, layers, constants):
        self.path = path
        self.rules = {r.name: r for r in rules}
        self.layers = {l.name: l for l in layers}
        self.constants = {c.name: c for c in constants}

    def rule(self, name: str) -> Rule:
        try:
            return self.rules[name]
        except KeyError:
            raise RuleError(f"rule {name} is not in {self.path}") from None

    def nm(self, name: str) -> int:
        """A rule's or a length constant's value in nm."""
        if name in self.constants:
            return self.constants[name].nm
        return self.rule(name).nm

    def um(self, name: str) -> float:
        if name in self.constants:
            return self.constants[name].value
        return self.rule(name).um

    def area_nm2(self, name: str) -> int:
        r = self.rule(name)
        if r.kind != "area":
            raise RuleError(f"rule {name} is a {r.kind}, not an area")
        return int(round(r.um * 1e6))

    def layer(self, name: str) -> tuple[int, int]:
        try:
            l = self.layers[name]
        except KeyError:
            raise RuleError(f"layer {name} is not in {self.path}") from None
        return l.layer, l.datatype

    def const(self, name: str) -> Const:
        try:
            return self.constants[name]
        except KeyError:
            raise RuleError(f"constant {name} is not in {self.path}") from None


def _check(path: Path, rules, layers, constants) -> None:
    seen = set()
    for r in rules:
        if not isinstance(r, Rule):
            raise RuleError(f"{path}: RULES holds {r!r}, not a Rule")
        if r.name in seen:
            raise RuleError(f"{path}: rule {r.name} is listed twice")
        seen.add(r.name)
        if r.kind not in KINDS:
            raise RuleError(f"{path}: rule {r.name} has kind {r.kind!r}, not one of {', '.join(KINDS)}")
        if not isinstance(r.um, (int, float)) or not math.isfinite(r.um) or r.um <= 0:
            raise RuleError(f"{path}: rule {r.name} has value {r.um!r}, not a positive number")
        if r.kind != "area" and round(r.um * 1000) % GRID_NM:
            raise RuleError(f"{path}: rule {r.name} = {r.um} um is off the {GRID_NM} nm grid")
        if r.magic is None and r.klayout is None:
            raise RuleError(f"{path}: rule {r.name} names neither deck")
        if (r.stricter or r.magic is None or r.klayout is None) and not r.reason:
            raise RuleError(f"{path}: rule {r.name} is stricter or in one deck only, and gives no reason")
        if r.stricter and r.kind == "exact":
            raise RuleError(f"{path}: rule {r.name} is exact and cannot be stricter")
        for loc in (r.magic.split(";") if r.magic is not None else []):
            if not MAGIC_LOCATOR.fullmatch(loc.strip()):
                raise RuleError(f"{path}: rule {r.name} has magic locator {loc.strip()!r}, not "
                                "'keyword layers (name)'")
        for name in (r.klayout.split(";") if r.klayout is not None else []):
            if not name.strip():
                raise RuleError(f"{path}: rule {r.name} has an empty klayout name")
    names = set()
    for l in layers:
        if not isinstance(l, Layer):
            raise RuleError(f"{path}: LAYERS holds {l!r}, not a Layer")
        if l.name in names:
            raise RuleError(f"{path}: layer {l.name} is listed twice")
        if not all(isinstance(v, int) and v >= 0 for v in (l.layer, l.datatype)):
            raise RuleError(f"{path}: layer {l.name} has {l.layer}/{l.datatype}, not two whole numbers")
        names.add(l.name)
    consts = set()
    for c in constants:
        if not isinstance(c, Const):
            raise RuleError(f"{path}: CONSTANTS holds {c!r}, not a Const")
        if c.name in consts:
            raise RuleError(f"{path}: constant {c.name} is listed twice")
        consts.add(c.name)
        if not c.source:
            raise RuleError(f"{path}: constant {c.name} names no source")


def load(path) -> RuleTable:
    """Read a rule table module. Any fault is a RuleError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} does not exist")
    spec = importlib.util.spec_from_file_location(f"_kslib_rules_{abs(hash(str(path.resolve())))}", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except Exception as e:  # a table that does not load, whatever the cause
        raise RuleError(f"rule table {path} does not load: {type(e).__name__}: {e}") from None
    try:
        rules, layers, constants = mod.RULES, mod.LAYERS, mod.CONSTANTS
    except AttributeError as e:
        raise RuleError(f"rule table {path} lacks {e.name}") from None
    _check(path, rules, layers, constants)
    return RuleTable(path, rules, layers, constants)
