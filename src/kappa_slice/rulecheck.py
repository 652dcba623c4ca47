# ------------------------------------------------------------------------------------------
# rulecheck.py   rule table against the kit's Magic and KLayout decks
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
from pathlib import Path

from kappa_slice.rules import MAGIC_LOCATOR, Layer, Rule

KIT   = "sky130A"
FILES = {
    "magic":   "libs.tech/magic/{kit}.tech",
    "klayout": "libs.tech/klayout/drc/{kit}_mr.drc",
    "lyp":     "libs.tech/klayout/tech/{kit}.lyp",
    "models":  "libs.tech/combined/continuous/models_fet.spice",
}

# value field of each Magic drc keyword, counted from the keyword as 0
VALUE_FIELD = {"width": 2, "area": 2, "spacing": 3, "surround": 3, "overhang": 3, "extend": 3, "edge4way": 3}

# Magic keywords for each kind
# edge4way is a general edge rule, and check_rule accepts it for any kind but area.
MAGIC_KIND = {"width": {"width"}, "exact": {"width"}, "spacing": {"spacing"}, "enclosure": {"surround"},
              "extension": {"overhang", "extend"}, "overhang": {"overhang"}, "length": {"extend"},
              "area": {"area"}}

# KLayout message words for each kind
KLAYOUT_KIND = {"width": ("width",), "exact": ("width", "length"), "spacing": ("spacing",),
                "enclosure": ("enclosure",), "extension": ("extension",), "overhang": ("overhang",),
                "length": ("length",), "area": ("area",)}

# KLayout outputs and message values
# A message ends in its value, such as ': 0.17um' or ': 0.0561um²'.
OUTPUT        = re.compile(r"""\.output\(\s*(["'])(.*?)\1\s*,\s*(["'])(.*?)\3\s*\)""")
MESSAGE_VALUE = re.compile(r":\s*(\d*\.?\d+)\s*um(²|\^2)?\s*$")


class DeckError(Exception):
    """A deck that is missing, or a line that the check needs and cannot read."""


# --- reading the decks ------------------------------------------------------------------------

def pdk_file(key: str, kit: str = KIT, root: str | os.PathLike | None = None) -> Path:
    """Path of one kit file (magic, klayout, lyp, models) under $PDK_ROOT/KIT; it must exist."""
    if root is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DeckError("PDK_ROOT is not set")
    path = Path(root) / kit / FILES[key].format(kit=kit)
    if not path.is_file():
        raise DeckError(f"{key} file {path} does not exist")
    return path


def _read(path: Path) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as e:
        raise DeckError(f"{path}: {e.strerror or e}") from None


def _section(lines: list[str], name: str, path) -> list[tuple[int, str]]:
    """The numbered lines of a top-level section of a Magic tech file (header and 'end' unindented)."""
    try:
        start = [l.rstrip() for l in lines].index(name)
    except ValueError:
        raise DeckError(f"{path}: no {name} section") from None
    for i in range(start + 1, len(lines)):
        if lines[i].rstrip() == "end":
            return list(enumerate(lines[start + 1:i], start + 2))
    raise DeckError(f"{path}: {name} section has no end")


def _statements(numbered: list[tuple[int, str]]) -> list[tuple[int, tuple[str, ...], str, str]]:
    """Statements of a Magic tech file, backslash continuations joined, comments dropped."""
    # Each statement is (first line, words before the message, rule name in the message's last
    # parentheses, text).
    out, statement, first = [], "", None
    for n, line in numbered:
        stripped = line.strip()
        if not statement and (not stripped or stripped.startswith("#")):
            continue
        first = n if first is None else first
        statement += " " + stripped
        if statement.endswith("\\"):
            statement = statement[:-1]
            continue
        head, _, message = statement.partition('"')
        name = re.search(r"\(([^()]*)\)\s*\"?\s*$", message)
        out.append((first, tuple(head.split()), name.group(1).strip() if name else "", statement.strip()))
        statement, first = "", None
    return out


class Decks:
    """The two DRC decks, read once: Magic's drc section and KLayout's runset text."""

    def __init__(self, magic, klayout):
        self.magic_path, self.klayout_path = Path(magic), Path(klayout)
        lines = _read(self.magic_path).splitlines()

        # drc unit
        # It is the cifoutput lambda ('scalefactor 10 nanometers') over the drc section's
        # 'scalefactor 10'.
        cifoutput = _section(lines, "cifoutput", magic)
        cif_scale = [w for _, l in cifoutput if (w := l.split())[:1] == ["scalefactor"]]
        drc = _section(lines, "drc", magic)
        drc_scale = [w for _, l in drc if (w := l.split())[:1] == ["scalefactor"]]
        if (not cif_scale or len(cif_scale[0]) < 3 or cif_scale[0][2] != "nanometers" or not drc_scale
                or len(drc_scale[0]) < 2):
            raise DeckError(f"{magic}: no 'scalefactor N nanometers' in cifoutput or no scalefactor in drc")
        try:
            self.unit_nm = float(cif_scale[0][1]) / float(drc_scale[0][1])
        except ValueError:
            raise DeckError(f"{magic}: scalefactor lines {cif_scale[0]} {drc_scale[0]} do not "
                            f"parse") from None
        self.statements = _statements(drc)
        self.klayout = _read(self.klayout_path).splitlines()

    @classmethod
    def from_pdk(cls, kit: str = KIT, root=None) -> "Decks":
        return cls(pdk_file("magic", kit, root), pdk_file("klayout", kit, root))

    def magic_values(self, locator: str, area: bool = False) -> list[tuple[float, int, str]]:
        """(value in nm or nm², line, keyword) of every drc statement the locator finds."""
        # For example, the locator 'width *li (li.1)' finds this statement.
        #   width *li 170 "Local interconnect width < %d (li.1)"
        match = MAGIC_LOCATOR.fullmatch(locator.strip())
        if not match:
            raise DeckError(f"magic locator {locator!r} is not 'keyword layers (name)'")
        words, name = tuple(match.group(1).split()), match.group(2).strip()
        hits = []
        for line, statement_words, statement_name, text in self.statements:
            if statement_words[:len(words)] != words or statement_name != name:
                continue
            field = VALUE_FIELD.get(statement_words[0])
            if field is None or len(statement_words) <= field or not statement_words[field].isdigit():
                raise DeckError(f"{self.magic_path}:{line}: no value field in {text!r}")
            hits.append((int(statement_words[field]) * self.unit_nm ** (2 if area else 1), line,
                         statement_words[0]))
        return hits

    def klayout_values(self, name: str, area: bool = False) -> list[tuple[float, int, str]]:
        """(value in nm or nm², line, message) of every .output("name", ...) in the runset."""
        # The value is the one that ends the message text, not the argument of the check.
        named = re.compile(r"""\.output\(\s*["']%s["']""" % re.escape(name))
        hits = []
        for n, line in enumerate(self.klayout, 1):
            stripped = line.strip()
            if stripped.startswith("#") or not named.search(stripped):
                continue
            found = [m for m in OUTPUT.finditer(stripped) if m.group(2) == name]
            if not found:
                raise DeckError(f"{self.klayout_path}:{n}: .output of {name} does not parse")
            for m in found:
                value = MESSAGE_VALUE.search(m.group(4))
                if not value or bool(value.group(2)) != area:
                    raise DeckError(f"{self.klayout_path}:{n}: no {'area' if area else 'length'} value "
                                    f"at the end of {m.group(4)!r}")
                hits.append((float(value.group(1)) * (1e6 if area else 1e3), n, m.group(4)))
        return hits


# --- checks ----------------------------------------------------------------------------------

def check_rule(rule: Rule, decks: Decks) -> list[str]:
    """What is wrong with one table entry against the decks it names; [] when nothing is."""
    area = rule.kind == "area"
    unit = "um^2" if area else "um"
    scale = 1e6 if area else 1e3
    want = round(rule.um * scale)
    problems = [] if (rule.magic or rule.klayout) else [f"{rule.name}: names neither deck"]
    for deck, field in (("magic", rule.magic), ("klayout", rule.klayout)):
        if field is None:
            continue
        path = decks.magic_path if deck == "magic" else decks.klayout_path
        hits = []
        for loc in (l.strip() for l in field.split(";")):
            found = decks.magic_values(loc, area) if deck == "magic" else decks.klayout_values(loc, area)
            if not found:
                problems.append(f"{rule.name}: {path.name} has no {loc!r}")
            for _, line, what in found:
                ok = (what in MAGIC_KIND[rule.kind] or (what == "edge4way" and not area)) if deck == "magic" \
                    else any(w in what.lower() for w in KLAYOUT_KIND[rule.kind])
                if not ok:
                    problems.append(f"{rule.name}: {path.name}:{line} ({what!r}) is not a {rule.kind} rule")
            hits += found
        if not hits:
            continue

        # Every kind in the table is a minimum, so the largest of several matches is the deck's.
        value, line, _ = max(hits)
        have = round(value)
        where = f"{path.name}:{line}"
        if rule.stricter and rule.kind == "exact":
            problems.append(f"{rule.name}: stricter=True on an exact rule")
        elif rule.stricter and want <= have:
            problems.append(f"{rule.name}: stricter=True, but table {rule.um} {unit} is not above "
                            f"{have / scale} {unit} ({where})")
        if not rule.stricter and want != have:
            problems.append(f"{rule.name}: table {rule.um} {unit}, deck {have / scale} {unit} ({where})")
    return problems


def magic_calma(path) -> tuple[set[tuple[int, int]], set[tuple[int, int]]]:
    """GDS pairs of a Magic tech file's cifoutput ('calma L D') and cifinput ('calma NAME L D')."""
    lines = _read(path).splitlines()
    outputs, inputs = set(), set()
    for pairs, section, word_count in ((outputs, "cifoutput", 3), (inputs, "cifinput", 4)):
        for n, line in _section(lines, section, path):
            words = line.split()
            if words[:1] != ["calma"]:
                continue
            if len(words) != word_count or not (words[-2].isdigit() and words[-1].isdigit()):
                raise DeckError(f"{path}:{n}: calma line {line.strip()!r} does not parse")
            pairs.add((int(words[-2]), int(words[-1])))
        if not pairs:
            raise DeckError(f"{path}: no calma lines in {section}")
    return outputs, inputs


def lyp_layers(path) -> dict[str, tuple[int, int]]:
    """KLayout layer properties: '<name>li1.drawing - 67/20</name>' as {'li1.drawing': (67, 20)}."""
    found = re.findall(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>", _read(path))
    if not found:
        raise DeckError(f"{path}: no '<name>NAME - L/D</name>' entries")
    return {name: (int(l), int(d)) for name, l, d in found}


def check_layer(layer: Layer, calma_out, calma_in, lyp: dict) -> list[str]:
    """What is wrong with one GDS pair against the tech file's calma lines and the .lyp; [] when nothing."""
    pair = (layer.layer, layer.datatype)
    problems = [f"{layer.name}: {pair[0]}/{pair[1]} is in no calma line of {s}"
                for s, pairs in (("cifoutput", calma_out), ("cifinput", calma_in)) if pair not in pairs]
    lyp_name = layer.lyp or layer.name
    if lyp.get(lyp_name) != pair:
        problems.append(f"{layer.name}: the .lyp has {lyp_name} = {lyp.get(lyp_name)}, the table {pair}")
    return problems


def magic_devices(path, model: str) -> list[tuple[int, str]]:
    """(line, text) of every 'device ... MODEL ...' statement of a Magic tech file."""
    statements = _statements(list(enumerate(_read(path).splitlines(), 1)))
    return [(n, text) for n, w, _, text in statements
            if w[:1] == ("device",) and len(w) > 2 and w[2] == model]


def least_bin_width(path, subckt: str, l_um: float) -> tuple[float, str]:
    """Least wmin (um) and its bin's name among the bins of SUBCKT whose lmin..lmax holds l_um."""
    text = _read(path)
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends\s+%s\b" % ((re.escape(subckt),) * 2), text, re.S | re.M)
    if not match:
        raise DeckError(f"{path}: no .subckt {subckt} ... .ends {subckt}")
    bins = []
    for block in re.split(r"^\.model\s+", match.group(0), flags=re.M)[1:]:
        found = re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", block)
        if sorted(k for k, _ in found) != ["lmax", "lmin", "wmax", "wmin"]:
            raise DeckError(f"{path}: bin {block.split()[0]} of {subckt} has not one each of lmin, lmax, "
                            "wmin, wmax")
        limits = {k: round(float(v) * 1e9) for k, v in found}  # nm
        if limits["lmin"] <= round(l_um * 1e3) <= limits["lmax"]:
            bins.append((limits["wmin"] / 1e3, block.split()[0]))
    if not bins:
        raise DeckError(f"{path}: {subckt} has no bin at L = {l_um} um")
    return min(bins)
