# ------------------------------------------------------------------------------------------
# rules.py   the design-rule table and its loader
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import importlib.util
import math
import re
from dataclasses import dataclass
from pathlib import Path

# 'keyword layers [more fields] (rule name)': two words or more, then the name in the last parentheses
MAGIC_LOCATOR = re.compile(r"(\S+\s+\S.*?)\s+\(([^()]*\S[^()]*)\)")
KINDS         = ("width", "spacing", "enclosure", "extension", "overhang", "area", "length", "exact")
GRID_NM       = 5


class RuleError(Exception):
    """A rule table that does not load, or a rule that is not in it."""


# --- entries ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    """One kit design rule."""

    name:     str                      # the kit's name (li.1, poly.7, difftap.3)
    layer:    str                      # 'a/b' for a rule between two layers
    kind:     str                      # one of KINDS; an area in um^2, any other kind in um
    um:       float                    # the value the generator draws to
    magic:    str | None = None        # sky130A.tech drc locators, ';' between them
    klayout:  str | None = None        # sky130A_mr.drc .output names, ';' between them
    stricter: bool = False             # stricter than the decks, for `reason`
    reason:   str = ""                 # why stricter, or why in one deck only

    @property
    def nm(self) -> int:
        if self.kind == "area":
            raise RuleError(f"rule {self.name} is an area (um^2), not a length")
        return int(round(self.um * 1000))


@dataclass(frozen=True)
class Layer:
    """A GDS layer/datatype pair by the kit's name (li1.drawing, areaid.sc)."""

    name:     str
    layer:    int
    datatype: int
    lyp:      str | None = None        # sky130A.lyp's name where it differs (areaid.standardc)


@dataclass(frozen=True)
class Const:
    """A template constant or a device fact, with where it comes from."""

    name:   str
    value:  float
    unit:   str
    source: str
    reason: str = ""

    @property
    def nm(self) -> int:
        if self.unit != "um":
            raise RuleError(f"constant {self.name} is in {self.unit}, not um")
        return int(round(self.value * 1000))


# --- table -----------------------------------------------------------------------------------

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
        """A rule's or a length constant's value in nm (1 dbu = 1 nm)."""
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
            entry = self.layers[name]
        except KeyError:
            raise RuleError(f"layer {name} is not in {self.path}") from None
        return entry.layer, entry.datatype

    def const(self, name: str) -> Const:
        try:
            return self.constants[name]
        except KeyError:
            raise RuleError(f"constant {name} is not in {self.path}") from None


# --- loading ---------------------------------------------------------------------------------

def _check(path: Path, rules, layers, constants) -> None:
    # rules
    rule_names = set()
    for r in rules:
        if not isinstance(r, Rule):
            raise RuleError(f"{path}: RULES holds {r!r}, not a Rule")
        if r.name in rule_names:
            raise RuleError(f"{path}: rule {r.name} is listed twice")
        rule_names.add(r.name)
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

    # layers
    layer_names = set()
    for l in layers:
        if not isinstance(l, Layer):
            raise RuleError(f"{path}: LAYERS holds {l!r}, not a Layer")
        if l.name in layer_names:
            raise RuleError(f"{path}: layer {l.name} is listed twice")
        if not all(isinstance(v, int) and v >= 0 for v in (l.layer, l.datatype)):
            raise RuleError(f"{path}: layer {l.name} has {l.layer}/{l.datatype}, not two whole numbers")
        layer_names.add(l.name)

    # constants
    constant_names = set()
    for c in constants:
        if not isinstance(c, Const):
            raise RuleError(f"{path}: CONSTANTS holds {c!r}, not a Const")
        if c.name in constant_names:
            raise RuleError(f"{path}: constant {c.name} is listed twice")
        constant_names.add(c.name)
        if not c.source:
            raise RuleError(f"{path}: constant {c.name} names no source")


def load(path) -> RuleTable:
    """Read a rule table module; any fault is a RuleError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} does not exist")
    spec = importlib.util.spec_from_file_location(f"_kslib_rules_{abs(hash(str(path.resolve())))}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as e:  # a table that does not load, whatever the cause
        raise RuleError(f"rule table {path} does not load: {type(e).__name__}: {e}") from None
    try:
        rules, layers, constants = module.RULES, module.LAYERS, module.CONSTANTS
    except AttributeError as e:
        raise RuleError(f"rule table {path} lacks {e.name}") from None
    _check(path, rules, layers, constants)
    return RuleTable(path, rules, layers, constants)
