"""Datasheets: a kslib cell beside its nearest sky130_fd_sc_hd cell, doc/datasheets/CELL.md.

    text("ks_inv_2", root)                  # the Markdown, as a string
    write("ks_inv_2", root, root / "doc/datasheets")   # writes doc/datasheets/ks_inv_2.md

Every figure is read from a Liberty file: ours from lib/kslib__<corner>.lib (written by `kappa-slice
lib`), the kit's from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner>.lib.
Unit changes (pF to fF, ns to ps, pJ to fJ, nW to pW) move the decimal point of the file's figure and
round nothing. The tables are read at their middle grid point, index 3 of 7 on both axes.

Corners are those of the locked limits, signoff/kslib.limits.toml (characterise.load_corners).
Refused, each with a DatasheetError (or the reader's LibertyError, ToolError for PDK_ROOT, or
CharError for the limits file) naming the file: a cell with no kit peer in KIT_PEER, a missing Liberty file, a missing cell, a kslib cell
with no 'characterised by kappa-slice lib' comment, units or thresholds other than the kit's, a
corner whose nom_voltage or nom_temperature is not the corner's, a table that is not 7 by 7, and
index values at the middle point that differ by more than 0.1% between our file and the kit's.
"""
from __future__ import annotations

from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from . import libread, tools
from .characterise import Corner, load_corners

KIT_PEER = {"ks_inv_2": "sky130_fd_sc_hd__inv_2"}

# What a reader needs to weigh the two columns; each sentence says how it was found.
NOTES = {
    "ks_inv_2": [
        "The area differs by the template: t16 cells are 5.44 um high, sky130_fd_sc_hd cells 2.72 um. "
        "ks_inv_2 is 3 sites of 0.46 um wide; sky130_fd_sc_hd__inv_2 is 3 sites of 0.46 um on its own "
        "unithd site.",
        "sky130_fd_sc_hd__inv_2 is drawn with sky130_fd_pr__pfet_01v8_hvt (two fingers of 1.0 um) and "
        "two nfet_01v8 fingers of 0.65 um: its Magic extraction, `signoff extract signoff/kslib.toml "
        "sky130_fd_sc_hd__inv_2`, names these devices. ks_inv_2 uses one pfet_01v8 of 2.0 um and one "
        "nfet_01v8 of 1.3 um, the brief's devices. The leakage with A high is the pfet's off current, "
        "which the high-threshold pfet keeps lower.",
        "The kit's figures come from its own characterisation, with its own models and netlists; they "
        "were not simulated again here.",
    ],
}

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
COMMENT = "characterised by kappa-slice lib"
GRID = 7                 # entries on each table axis
MID = 3                  # the middle grid point, index 3 of 7 on both axes
INDEX_TOL = 0.001        # 0.1%: the largest relative difference of the two files' index values there
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
ABSENT = "–"


class DatasheetError(Exception):
    pass


def _suffix(c: Corner) -> str:
    """tt_025C_1v80: the corner as both libraries name their files."""
    return c.lib_name.removeprefix("kslib__")


def ours_rel(c: Corner) -> str:
    return f"lib/{c.lib_name}.lib"


def kit_rel(c: Corner) -> str:
    return f"$PDK_ROOT/{KIT_LIB}/sky130_fd_sc_hd__{_suffix(c)}.lib"


# The kit's files are 13 MB each and take about 2 s to read; a process that writes several datasheets
# reads each once. Keyed on size and modification time, so a changed file is read again.
_KIT_CACHE: dict[tuple[str, int, int], libread.Library] = {}


def _read_kit(path: Path) -> libread.Library:
    try:
        st = path.stat()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: the kit's Liberty file does not exist") from None
    key = (str(path), st.st_size, st.st_mtime_ns)
    if key not in _KIT_CACHE:
        _KIT_CACHE[key] = libread.read(path)
    return _KIT_CACHE[key]


# ---------------------------------------------------------------------------------------------------
# figures

def _dec(v: float) -> Decimal:
    return Decimal(repr(v))


def _fmt(d: Decimal, shift: int = 0) -> str:
    """The figure with its decimal point moved `shift` places right; no rounding."""
    d = d.scaleb(shift).normalize()
    s = format(d, "f")
    return "0" if s in ("-0", "0") else s


def _num(v: float | None, shift: int = 0) -> str:
    return ABSENT if v is None else _fmt(_dec(v), shift)


def _ns(v: float | None) -> str:
    return ABSENT if v is None else f"{_fmt(_dec(v))} ({_fmt(_dec(v), 3)} ps)"


def _when(w: str | None) -> str | None:
    return None if w is None else "".join(w.split())


@dataclass
class Side:
    """One file's cell at one corner."""
    lib: libread.Library
    cell: libread.Cell
    label: str           # the file as the datasheet names it


def _check_units(s: Side) -> None:
    for k, want in UNITS.items():
        got = s.lib.attrs.get(k)
        if got is None or got.replace(" ", "").lower() != want.lower():
            raise DatasheetError(f"{s.lib.path}: {k} is {got!r}, not {want!r} as in the kit")
    clu = s.lib.group.complex("capacitive_load_unit")
    if clu is None or len(clu) != 2 or clu[1].strip().lower() != "pf":
        raise DatasheetError(f"{s.lib.path}: capacitive_load_unit is {clu!r}, not (1, pf) as in the kit")
    try:
        one = float(clu[0])
    except ValueError:
        raise DatasheetError(f"{s.lib.path}: capacitive_load_unit {clu!r} does not read") from None
    if one != 1.0:
        raise DatasheetError(f"{s.lib.path}: capacitive_load_unit is {clu!r}, not (1, pf) as in the kit")


def _lib_number(s: Side, attr: str) -> float:
    v = s.lib.attrs.get(attr)
    if v is None:
        raise DatasheetError(f"{s.lib.path}: no library attribute {attr}")
    try:
        return float(v)
    except ValueError:
        raise DatasheetError(f"{s.lib.path}: {attr} : {v!r} is not a number") from None


def _check_corner(c: Corner, ours: Side, kit: Side) -> None:
    for s in (ours, kit):
        v, t = _lib_number(s, "nom_voltage"), _lib_number(s, "nom_temperature")
        if abs(v - c.vdd) > 1e-9 or abs(t - c.temp) > 1e-9:
            raise DatasheetError(f"{s.lib.path}: nom_voltage {v} V, nom_temperature {t} C, where "
                                 f"corner {c.name} is {c.vdd} V, {c.temp} C")


def _thresholds(ours: Side, kit: Side) -> dict[str, float]:
    out = {}
    for k in THRESHOLDS:
        a, b = _lib_number(ours, k), _lib_number(kit, k)
        if a != b:
            raise DatasheetError(f"{ours.lib.path}: {k} is {a}, where {kit.lib.path} has {b}")
        out[k] = a
    return out


def _mid(t: libread.Table | None, side: Side, what: str) -> float | None:
    if t is None:
        return None
    shape_ok = len(t.index_1) == GRID and (not t.index_2 or len(t.index_2) == GRID)
    if not shape_ok:
        raise DatasheetError(f"{side.lib.path}:{t.group.line}: cell {side.cell.name} {what} {t.name} is "
                             f"{len(t.index_1)} by {len(t.index_2)}, not {GRID} by {GRID}: no middle "
                             f"point at index {MID}")
    return t.at(MID, MID if t.index_2 else 0)


class _Points:
    """The index values read at the middle point, for the sentence that states them."""

    def __init__(self):
        self.slew: list[float] = []
        self.load: list[float] = []

    def add(self, t: libread.Table) -> None:
        self.slew.append(t.index_1[MID])
        if t.index_2:
            self.load.append(t.index_2[MID])


def _same_point(a: libread.Table | None, b: libread.Table | None, ours: Side, kit: Side,
                what: str, pts: _Points) -> None:
    for t in (a, b):
        if t is not None:
            pts.add(t)
    if a is None or b is None:
        return
    if bool(a.index_2) != bool(b.index_2):
        raise DatasheetError(f"{ours.lib.path}:{a.group.line}: {what} {a.name} has "
                             f"{2 if a.index_2 else 1} axes, the kit's ({kit.lib.path}:{b.group.line}) "
                             f"{2 if b.index_2 else 1}")
    axes = [("index_1", a.index_1, b.index_1)]
    if a.index_2:
        axes.append(("index_2", a.index_2, b.index_2))
    for name, ia, ib in axes:
        x, y = ia[MID], ib[MID]
        if abs(x - y) > INDEX_TOL * max(abs(x), abs(y)):
            raise DatasheetError(
                f"{ours.lib.path}:{a.group.line}: cell {ours.cell.name} {what} {a.name} {name}[{MID}] "
                f"is {x}, {kit.lib.path}:{b.group.line} cell {kit.cell.name} has {y}: more than "
                f"{INDEX_TOL:.1%} apart, so the middle points are not the same point")


def _side(path: Path, label: str, cell: str, kit: bool) -> Side:
    if kit:
        lib = _read_kit(path)
    else:
        if not path.is_file():
            raise DatasheetError(f"{path} does not exist: `kappa-slice lib` writes it")
        lib = libread.read(path)
    if cell not in lib.cells:
        raise DatasheetError(f"{path}: no cell {cell}")
    return Side(lib, lib.cells[cell], label)


def _run_comment(s: Side) -> str:
    found = [" ".join(c.split()) for c in s.cell.comments if c.startswith(COMMENT)]
    if not found:
        raise DatasheetError(f"{s.lib.path}:{s.cell.group.line}: cell {s.cell.name} has no comment "
                             f"beginning '{COMMENT}', so the run that made its figures is unknown")
    if len(found) > 1:
        raise DatasheetError(f"{s.lib.path}:{s.cell.group.line}: cell {s.cell.name} has {len(found)} "
                             f"comments beginning '{COMMENT}', where one names the run")
    return found[0]


def _pin_names(ours: Side, kit: Side, pred) -> list[str]:
    names = [n for n, p in ours.cell.pins.items() if pred(p)]
    return names + [n for n, p in kit.cell.pins.items() if pred(p) and n not in names]


def _arcs(side: Side, pin: str, attr: str) -> dict[tuple, object]:
    p = side.cell.pins.get(pin)
    out: dict[tuple, object] = {}
    if p is None:
        return out
    for a in getattr(p, attr):
        if not a.tables:
            continue
        key = (a.related_pin, _when(a.when), getattr(a, "type", None))
        if key in out:
            raise DatasheetError(f"{side.lib.path}:{a.group.line}: cell {side.cell.name} pin {pin} has "
                                 f"two {attr[:-1]} groups from {a.related_pin} "
                                 f"(when {a.when}, type {key[2]})")
        out[key] = a
    return out


def _arc_label(pin: str, key: tuple) -> str:
    related, when, ttype = key
    s = f"{related} to {pin}" if related else pin
    if when:
        s += f", when {when}"
    if ttype and ttype != "combinational":
        s += f", {ttype}"
    return s


def _corner(c: Corner, cell: str, peer: str, root: Path, kit_dir: Path) -> list[str]:
    ours = _side(root / ours_rel(c), ours_rel(c), cell, kit=False)
    kit = _side(kit_dir / f"sky130_fd_sc_hd__{_suffix(c)}.lib", kit_rel(c), peer, kit=True)
    run = _run_comment(ours)
    for s in (ours, kit):
        _check_units(s)
    _check_corner(c, ours, kit)
    thr = _thresholds(ours, kit)
    for s in (ours, kit):
        if s.cell.area is None:
            raise DatasheetError(f"{s.lib.path}:{s.cell.group.line}: cell {s.cell.name} has no area")
    pts = _Points()
    rows: list[tuple[str, str, str, str]] = [("area", _num(ours.cell.area), _num(kit.cell.area), "um2")]

    for pin in _pin_names(ours, kit, lambda p: p.direction == "input"):
        a, b = ours.cell.pins.get(pin), kit.cell.pins.get(pin)
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            rows.append((f"{pin} {attr}", _num(getattr(a, attr, None), 3), _num(getattr(b, attr, None), 3),
                         "fF"))

    delay_rows, energy_rows = [], []
    for pin in _pin_names(ours, kit, lambda p: True):
        ta, tb = _arcs(ours, pin, "timings"), _arcs(kit, pin, "timings")
        for key in list(ta) + [k for k in tb if k not in ta]:
            label = _arc_label(pin, key)
            for table, what in (("cell_rise", f"delay {label}, {pin} rising"),
                                ("cell_fall", f"delay {label}, {pin} falling"),
                                ("rise_transition", f"slew {label}, {pin} rising"),
                                ("fall_transition", f"slew {label}, {pin} falling")):
                x = ta[key].tables.get(table) if key in ta else None
                y = tb[key].tables.get(table) if key in tb else None
                if x is None and y is None:
                    continue
                _same_point(x, y, ours, kit, f"timing {label}", pts)
                delay_rows.append((f"{what} ({table})", _ns(_mid(x, ours, label)), _ns(_mid(y, kit, label)),
                                   "ns (ps)"))
        pa, pb = _arcs(ours, pin, "internal_powers"), _arcs(kit, pin, "internal_powers")
        for key in list(pa) + [k for k in pb if k not in pa]:
            label = _arc_label(pin, key[:2] + (None,))
            got = {}
            for table in ("rise_power", "fall_power"):
                x = pa[key].tables.get(table) if key in pa else None
                y = pb[key].tables.get(table) if key in pb else None
                _same_point(x, y, ours, kit, f"internal_power {label}", pts)
                got[table] = (_mid(x, ours, label), _mid(y, kit, label))
                energy_rows.append((f"energy {label}, {table}", _num(got[table][0], 3),
                                    _num(got[table][1], 3), "fJ"))
            sums = []
            for i in (0, 1):
                r, f = got["rise_power"][i], got["fall_power"][i]
                sums.append(ABSENT if r is None or f is None else _fmt(_dec(r) + _dec(f), 3))
            energy_rows.append((f"energy {label}, rise_power + fall_power", sums[0], sums[1], "fJ"))
    rows += delay_rows + energy_rows

    la = {_when(w): v for w, v in ours.cell.leakage}
    lb = {_when(w): v for w, v in kit.cell.leakage}
    for w in list(la) + [w for w in lb if w not in la]:
        rows.append((f"leakage, when {w}" if w else "leakage, no when", _num(la.get(w), 3),
                     _num(lb.get(w), 3), "pW"))
    rows.append(("leakage, cell mean (cell_leakage_power)", _num(ours.cell.cell_leakage_power, 3),
                 _num(kit.cell.cell_leakage_power, 3), "pW"))

    v = _fmt(_dec(_lib_number(ours, "nom_voltage")))
    t = _fmt(_dec(_lib_number(ours, "nom_temperature")))
    out = [f"## {c.name}: {c.vdd:.2f} V, {c.temp:g} C", "",
           f"- Our figures: {ours.label}, cell {cell}. The run that made them: \"{run}\".",
           f"- The kit's figures: {kit.label}, cell {peer}.",
           f"- Both files: nom_voltage {v} V, nom_temperature {t} C.",
           f"- Both files: delay at {_thr(thr, 'input_threshold_pct')}% of the input and "
           f"{_thr(thr, 'output_threshold_pct')}% of the output; slew from "
           f"{_thr(thr, 'slew_lower_threshold_pct')}% to {_thr(thr, 'slew_upper_threshold_pct')}%; "
           f"slew_derate_from_library {_fmt(_dec(thr['slew_derate_from_library']))}."]
    if pts.slew:
        load = (f", load {_span(pts.load)} pF ({_span(pts.load, 3)} fF)" if pts.load else "")
        out.append(f"- Table figures are at index {MID} of {GRID} on both axes: input slew "
                   f"{_span(pts.slew)} ns{load}, as read from each table. Our file and the kit's "
                   f"agree there within {INDEX_TOL:.1%}.")
    out += ["", f"| figure | kslib {cell} | kit {peer} | unit |", "|---|---|---|---|"]
    out += [f"| {a} | {b} | {k} | {u} |" for a, b, k, u in rows]
    return out


def _thr(thr: dict[str, float], stem: str) -> str:
    r, f = _fmt(_dec(thr[stem + "_rise"])), _fmt(_dec(thr[stem + "_fall"]))
    return r if r == f else f"{r} (rise), {f} (fall)"


def _span(vals: list[float], shift: int = 0) -> str:
    lo, hi = min(vals), max(vals)
    return _fmt(_dec(lo), shift) if lo == hi else f"{_fmt(_dec(lo), shift)} to {_fmt(_dec(hi), shift)}"


def text(cell: str, root: Path) -> str:
    """The datasheet of `cell` (a kslib cell named in KIT_PEER), from root/lib and the kit's Liberty."""
    if cell not in KIT_PEER:
        raise DatasheetError(f"no kit peer for {cell}: KIT_PEER in src/kappa_slice/datasheet.py names "
                             f"{', '.join(sorted(KIT_PEER))}")
    peer = KIT_PEER[cell]
    root = Path(root)
    kit_dir = tools.pdk_root() / KIT_LIB
    corners = load_corners(root)
    files = [ours_rel(c) for c in corners] + [kit_rel(c) for c in corners]
    head = [f"Generated by `kappa-slice datasheet {cell}` (src/kappa_slice/datasheet.py) from "
            f"{', '.join(files[:-1])} and {files[-1]}. Do not edit.",
            "",
            f"# {cell} beside {peer}",
            "",
            f"{cell} is a kslib cell. Its nearest sky130_fd_sc_hd cell is {peer}.",
            "Every figure below is read from the Liberty files named above. Both files declare time in "
            "ns, capacitance in pF, voltage in V and leakage in nW, so internal energy is in pJ. Here "
            "capacitance is shown in fF, delay and slew in ns and ps, energy in fJ and leakage in pW: the "
            "file's figure with its decimal point moved, not rounded. "
            f"{ABSENT} marks a pin, arc or figure that the file does not have.",
            "",
            "The sum rise_power + fall_power is the internal energy of one output cycle, and it compares "
            "between the two files. The split between rise_power and fall_power does not compare. The kit "
            "books about +C V^2/2 of the load on rise_power and about -C V^2/2 on fall_power. kslib books "
            "rise_power as the supply energy less C V^2 of the load, and fall_power as the supply energy.",
            ""]
    notes = NOTES.get(cell, [])
    if notes:
        head += ["## Notes", "", *[f"- {n}" for n in notes], ""]
    body: list[str] = []
    for c in corners:
        body += _corner(c, cell, peer, root, kit_dir) + [""]
    return "\n".join(head + body)


def write(cell: str, root: Path, out: Path) -> Path:
    """Write out/CELL.md (out is a folder, created if absent) and return its path. The text is made
    first and the file renamed into place, so a failure leaves no half-written datasheet."""
    return tools.write_atomic(Path(out) / f"{cell}.md", text(cell, root))
