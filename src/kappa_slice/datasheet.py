# ------------------------------------------------------------------------------------------
# datasheet.py   a kslib cell beside its nearest kit cell
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from . import cells, libread, tools
from .characterise import CharError, clock_pin
from .libcmd import slowest
from .simulation import Corner, load_corners

KIT_PEER = {"ks_inv_2": "sky130_fd_sc_hd__inv_2", "ks_sablxor2": "sky130_fd_sc_hd__xor2_1"}

# A dual-rail cell's kit peer gives one rail; this kit cell makes the second from it.
SECOND_RAIL = {"ks_sablxor2": "sky130_fd_sc_hd__inv_1"}

# 16-transition energy of a dual-rail cell and of its kit peer: (report, leading cells of the row,
# with {corner} for the corner)
ENERGY_ROWS = {
    "ks_sablxor2": [("runs/energy-sablxor2.md", ("{corner}", "extracted")),
                    ("runs/energy-schematic.md", ("sky130_fd_sc_hd__xor2_1, extracted", "{corner}"))],
}

# What a reader needs to weigh the two columns; each sentence says how it was found.
NOTES = {
    "ks_inv_2": [
        "The area differs by the template. t16 cells are 5.44 um high and sky130_fd_sc_hd cells "
        "2.72 um. Both cells are 3 sites of 0.46 um wide, ks_inv_2 on ks_t16 and "
        "sky130_fd_sc_hd__inv_2 on its own unithd site.",
        "The Magic extraction of sky130_fd_sc_hd__inv_2, `signoff extract signoff/kslib.toml "
        "sky130_fd_sc_hd__inv_2`, names two sky130_fd_pr__pfet_01v8_hvt fingers of 1.0 um and two "
        "nfet_01v8 fingers of 0.65 um. ks_inv_2 uses one pfet_01v8 of 2.0 um and one nfet_01v8 of "
        "1.3 um. The leakage with A high is the pfet's off current, which the high-threshold pfet "
        "keeps lower.",
        "The kit's figures come from its own characterisation, with its own models and netlists. They "
        "were not simulated again here.",
    ],
    "ks_sablxor2": [
        "ks_sablxor2 takes both rails of A and B and the clock CLK, and gives both rails X and Y. While "
        "CLK = 0 it precharges, and X and Y are both 0. While CLK = 1 the data inputs may only rise, "
        "from the spacer (0, 0) to a valid pair. Its Liberty has the arcs from CLK under each data "
        "vector that evaluates an output, and the arc of each data input rising while CLK = 1.",
        "sky130_fd_sc_hd__xor2_1 takes one rail of A and of B and gives X alone, in both directions. "
        "To give both rails, the kit side also needs sky130_fd_sc_hd__inv_1 after X, whose area, "
        "capacitance, delay and energy are in the third column. The rails A_N and B_N that ks_sablxor2 "
        "takes come from the stage before it and are counted on neither side.",
        "The area differs by the template as well. t16 cells are 5.44 um high and sky130_fd_sc_hd cells "
        "2.72 um. ks_sablxor2 is 16 sites of 0.46 um wide. The Magic extractions name 18 transistors in "
        "ks_sablxor2 and 10 in sky130_fd_sc_hd__xor2_1.",
        "The kit's figures come from its own characterisation, with its own models and netlists. They "
        "were not simulated again here. The 16-transition figures of both cells come from the energy "
        "bench on the Magic extraction of each, with 2 fF on each output.",
    ],
}

KIT_LIB         = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
COMMENT         = "characterised by kappa-slice lib"
GRID            = 7          # entries on each table axis
MIDDLE          = 3          # the grid point where tables are read, index 3 of 7 on both axes
INDEX_TOLERANCE = 0.001      # the largest relative difference of the two files' index values there
UNITS           = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
THRESHOLDS      = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                   "slew_derate_from_library")
ABSENT          = "–"
EDGE            = {"rise": "rising", "fall": "falling"}


class DatasheetError(Exception):
    pass


def _suffix(corner: Corner) -> str:
    """tt_025C_1v80: the corner as both libraries name their files."""
    return corner.lib_name.removeprefix("kslib__")


def ours_label(corner: Corner) -> str:
    return f"lib/{corner.lib_name}.lib"


def kit_label(corner: Corner) -> str:
    return f"$PDK_ROOT/{KIT_LIB}/sky130_fd_sc_hd__{_suffix(corner)}.lib"


# The kit's files are 13 MB each and take about 2 s to read; a process that writes several datasheets
# reads each once. Keyed on size and modification time, so a changed file is read again.
_KIT_CACHE: dict[tuple[str, int, int], libread.Library] = {}


def _read_kit(path: Path) -> libread.Library:
    try:
        status = path.stat()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: the kit's Liberty file does not exist") from None
    key = (str(path), status.st_size, status.st_mtime_ns)
    if key not in _KIT_CACHE:
        _KIT_CACHE[key] = libread.read(path)
    return _KIT_CACHE[key]


# --- figures -----------------------------------------------------------------------------------

def _decimal(value: float) -> Decimal:
    return Decimal(repr(value))


def _format(figure: Decimal, shift: int = 0) -> str:
    # A unit change (pF to fF, ns to ps, pJ to fJ, nW to pW) moves the decimal point of the file's
    # figure `shift` places right and rounds nothing.
    figure = figure.scaleb(shift).normalize()
    digits = format(figure, "f")
    return "0" if digits in ("-0", "0") else digits


def _number(value: float | None, shift: int = 0) -> str:
    return ABSENT if value is None else _format(_decimal(value), shift)


def _ns(value: float | None) -> str:
    return ABSENT if value is None else f"{_format(_decimal(value))} ({_format(_decimal(value), 3)} ps)"


def _when(when: str | None) -> str | None:
    return None if when is None else "".join(when.split())


@dataclass
class Side:
    """One file's cell at one corner."""
    lib: libread.Library
    cell: libread.Cell
    label: str           # the file as the datasheet names it


# --- checks ------------------------------------------------------------------------------------

def _check_units(side: Side) -> None:
    for key, want in UNITS.items():
        got = side.lib.attrs.get(key)
        if got is None or got.replace(" ", "").lower() != want.lower():
            raise DatasheetError(f"{side.lib.path}: {key} is {got!r}, not {want!r} as in the kit")
    load_unit = side.lib.group.complex("capacitive_load_unit")
    wrong = f"{side.lib.path}: capacitive_load_unit is {load_unit!r}, not (1, pf) as in the kit"
    if load_unit is None or len(load_unit) != 2 or load_unit[1].strip().lower() != "pf":
        raise DatasheetError(wrong)
    try:
        one = float(load_unit[0])
    except ValueError:
        raise DatasheetError(f"{side.lib.path}: capacitive_load_unit {load_unit!r} does not read") from None
    if one != 1.0:
        raise DatasheetError(wrong)


def _lib_number(side: Side, attr: str) -> float:
    value = side.lib.attrs.get(attr)
    if value is None:
        raise DatasheetError(f"{side.lib.path}: no library attribute {attr}")
    try:
        return float(value)
    except ValueError:
        raise DatasheetError(f"{side.lib.path}: {attr} : {value!r} is not a number") from None


def _check_corner(corner: Corner, ours: Side, kit: Side) -> None:
    for side in (ours, kit):
        voltage = _lib_number(side, "nom_voltage")
        temperature = _lib_number(side, "nom_temperature")
        if abs(voltage - corner.vdd) > 1e-9 or abs(temperature - corner.temp) > 1e-9:
            raise DatasheetError(f"{side.lib.path}: nom_voltage {voltage} V, nom_temperature "
                                 f"{temperature} C, where corner {corner.name} is {corner.vdd} V, "
                                 f"{corner.temp} C")


def _thresholds(ours: Side, kit: Side) -> dict[str, float]:
    out = {}
    for key in THRESHOLDS:
        our_value, kit_value = _lib_number(ours, key), _lib_number(kit, key)
        if our_value != kit_value:
            raise DatasheetError(f"{ours.lib.path}: {key} is {our_value}, where {kit.lib.path} has "
                                 f"{kit_value}")
        out[key] = our_value
    return out


def _middle(table: libread.Table | None, side: Side, what: str) -> float | None:
    if table is None:
        return None
    shape_ok = len(table.index_1) == GRID and (not table.index_2 or len(table.index_2) == GRID)
    if not shape_ok:
        raise DatasheetError(f"{side.lib.path}:{table.group.line}: cell {side.cell.name} {what} "
                             f"{table.name} is {len(table.index_1)} by {len(table.index_2)}, not {GRID} "
                             f"by {GRID}: no middle point at index {MIDDLE}")
    return table.at(MIDDLE, MIDDLE if table.index_2 else 0)


class _Points:
    """The index values read at the middle point, for the sentence that states them."""

    def __init__(self):
        self.slew: list[float] = []
        self.load: list[float] = []

    def add(self, table: libread.Table) -> None:
        self.slew.append(table.index_1[MIDDLE])
        if table.index_2:
            self.load.append(table.index_2[MIDDLE])


def _same_point(ours_table: libread.Table | None, kit_table: libread.Table | None, ours: Side, kit: Side,
                what: str, points: _Points) -> None:
    for table in (ours_table, kit_table):
        if table is not None:
            points.add(table)
    if ours_table is None or kit_table is None:
        return
    if bool(ours_table.index_2) != bool(kit_table.index_2):
        raise DatasheetError(f"{ours.lib.path}:{ours_table.group.line}: {what} {ours_table.name} has "
                             f"{2 if ours_table.index_2 else 1} axes, the kit's "
                             f"({kit.lib.path}:{kit_table.group.line}) {2 if kit_table.index_2 else 1}")
    axes = [("index_1", ours_table.index_1, kit_table.index_1)]
    if ours_table.index_2:
        axes.append(("index_2", ours_table.index_2, kit_table.index_2))
    for name, ours_index, kit_index in axes:
        x, y = ours_index[MIDDLE], kit_index[MIDDLE]
        if abs(x - y) > INDEX_TOLERANCE * max(abs(x), abs(y)):
            raise DatasheetError(
                f"{ours.lib.path}:{ours_table.group.line}: cell {ours.cell.name} {what} {ours_table.name} "
                f"{name}[{MIDDLE}] is {x}, {kit.lib.path}:{kit_table.group.line} cell {kit.cell.name} has "
                f"{y}: more than {INDEX_TOLERANCE:.1%} apart, so the middle points are not the same point")


# --- one corner --------------------------------------------------------------------------------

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


def _run_comment(side: Side) -> str:
    found = [" ".join(c.split()) for c in side.cell.comments if c.startswith(COMMENT)]
    where = f"{side.lib.path}:{side.cell.group.line}: cell {side.cell.name}"
    if not found:
        raise DatasheetError(f"{where} has no comment beginning '{COMMENT}', so the run that made its "
                             f"figures is unknown")
    if len(found) > 1:
        raise DatasheetError(f"{where} has {len(found)} comments beginning '{COMMENT}', where one names "
                             f"the run")
    return found[0]


def _pin_names(ours: Side, kit: Side, keep) -> list[str]:
    names = [n for n, p in ours.cell.pins.items() if keep(p)]
    return names + [n for n, p in kit.cell.pins.items() if keep(p) and n not in names]


def _arcs(side: Side, pin: str, attr: str) -> dict[tuple, object]:
    """Timing or internal_power groups by (related pin, when, timing type)."""
    pin_data = side.cell.pins.get(pin)
    out: dict[tuple, object] = {}
    if pin_data is None:
        return out
    for arc in getattr(pin_data, attr):
        if not arc.tables:
            continue
        key = (arc.related_pin, _when(arc.when), getattr(arc, "type", None))
        if key in out:
            raise DatasheetError(f"{side.lib.path}:{arc.group.line}: cell {side.cell.name} pin {pin} has "
                                 f"two {attr[:-1]} groups from {arc.related_pin} "
                                 f"(when {arc.when}, type {key[2]})")
        out[key] = arc
    return out


def _arc_label(pin: str, key: tuple) -> str:
    related, when, timing_type = key
    label = f"{related} to {pin}" if related else pin
    if when:
        label += f", when {when}"
    if timing_type and timing_type != "combinational":
        label += f", {timing_type}"
    return label


def _corner(corner: Corner, cell: str, peer: str, root: Path, kit_dir: Path, number: int) -> list[str]:
    ours = _side(root / ours_label(corner), ours_label(corner), cell, kit=False)
    kit = _side(kit_dir / f"sky130_fd_sc_hd__{_suffix(corner)}.lib", kit_label(corner), peer, kit=True)

    # checks
    run = _run_comment(ours)
    for side in (ours, kit):
        _check_units(side)
    _check_corner(corner, ours, kit)
    thresholds = _thresholds(ours, kit)
    for side in (ours, kit):
        if side.cell.area is None:
            raise DatasheetError(f"{side.lib.path}:{side.cell.group.line}: cell {side.cell.name} has no area")
    points = _Points()

    # area and pin capacitance
    rows: list[tuple[str, str, str, str]] = [("area", _number(ours.cell.area), _number(kit.cell.area), "um2")]
    for pin in _pin_names(ours, kit, lambda p: p.direction == "input"):
        our_pin, kit_pin = ours.cell.pins.get(pin), kit.cell.pins.get(pin)
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            rows.append((f"{pin} {attr}", _number(getattr(our_pin, attr, None), 3),
                         _number(getattr(kit_pin, attr, None), 3), "fF"))

    # delay, slew and internal energy
    delay_rows, energy_rows = [], []
    for pin in _pin_names(ours, kit, lambda p: True):
        our_timings, kit_timings = _arcs(ours, pin, "timings"), _arcs(kit, pin, "timings")
        for key in list(our_timings) + [k for k in kit_timings if k not in our_timings]:
            label = _arc_label(pin, key)
            for table, what in (("cell_rise", f"delay {label}, {pin} rising"),
                                ("cell_fall", f"delay {label}, {pin} falling"),
                                ("rise_transition", f"slew {label}, {pin} rising"),
                                ("fall_transition", f"slew {label}, {pin} falling")):
                our_table = our_timings[key].tables.get(table) if key in our_timings else None
                kit_table = kit_timings[key].tables.get(table) if key in kit_timings else None
                if our_table is None and kit_table is None:
                    continue
                _same_point(our_table, kit_table, ours, kit, f"timing {label}", points)
                delay_rows.append((f"{what} ({table})", _ns(_middle(our_table, ours, label)),
                                   _ns(_middle(kit_table, kit, label)), "ns (ps)"))
        our_powers, kit_powers = _arcs(ours, pin, "internal_powers"), _arcs(kit, pin, "internal_powers")
        for key in list(our_powers) + [k for k in kit_powers if k not in our_powers]:
            label = _arc_label(pin, key[:2] + (None,))
            got = {}
            for table in ("rise_power", "fall_power"):
                our_table = our_powers[key].tables.get(table) if key in our_powers else None
                kit_table = kit_powers[key].tables.get(table) if key in kit_powers else None
                _same_point(our_table, kit_table, ours, kit, f"internal_power {label}", points)
                got[table] = (_middle(our_table, ours, label), _middle(kit_table, kit, label))
                energy_rows.append((f"energy {label}, {table}", _number(got[table][0], 3),
                                    _number(got[table][1], 3), "fJ"))
            sums = []
            for i in (0, 1):
                rise, fall = got["rise_power"][i], got["fall_power"][i]
                sums.append(ABSENT if rise is None or fall is None
                            else _format(_decimal(rise) + _decimal(fall), 3))
            energy_rows.append((f"energy {label}, rise_power + fall_power", sums[0], sums[1], "fJ"))
    rows += delay_rows + energy_rows

    # leakage
    our_leakage = {_when(w): v for w, v in ours.cell.leakage}
    kit_leakage = {_when(w): v for w, v in kit.cell.leakage}
    for when in list(our_leakage) + [w for w in kit_leakage if w not in our_leakage]:
        rows.append((f"leakage, when {when}" if when else "leakage, no when",
                     _number(our_leakage.get(when), 3), _number(kit_leakage.get(when), 3), "pW"))
    rows.append(("leakage, cell mean (cell_leakage_power)", _number(ours.cell.cell_leakage_power, 3),
                 _number(kit.cell.cell_leakage_power, 3), "pW"))

    # text
    voltage = _format(_decimal(_lib_number(ours, "nom_voltage")))
    temperature = _format(_decimal(_lib_number(ours, "nom_temperature")))
    out = [f"## {number}. {corner.name} at {corner.vdd:.2f} V and {corner.temp:g} C", "",
           f"Our figures are read from {ours.label}, cell {cell}. The run that made them is named in "
           f"its comment, \"{run}\". The kit's figures are read from {kit.label}, cell {peer}. "
           f"Both files give nom_voltage {voltage} V and nom_temperature {temperature} C. Both take "
           f"delay at {_threshold(thresholds, 'input_threshold_pct')}% of the input and "
           f"{_threshold(thresholds, 'output_threshold_pct')}% of the output, and slew from "
           f"{_threshold(thresholds, 'slew_lower_threshold_pct')}% to "
           f"{_threshold(thresholds, 'slew_upper_threshold_pct')}% with "
           f"slew_derate_from_library {_format(_decimal(thresholds['slew_derate_from_library']))}."]
    if points.slew:
        load = (f", load {_span(points.load)} pF ({_span(points.load, 3)} fF)" if points.load else "")
        out.append(f"Table figures are at index {MIDDLE} of {GRID} on both axes, input slew "
                   f"{_span(points.slew)} ns{load}, as read from each table. Our file and the kit's "
                   f"agree there within {INDEX_TOLERANCE:.1%}.")
    out += ["", f"The table below gives both cells' figures at {corner.name}.", "",
            f"| figure | kslib {cell} | kit {peer} | unit |", "|---|---|---|---|"]
    out += [f"| {a} | {b} | {k} | {u} |" for a, b, k, u in rows]
    return out


# --- a precharged dual-rail cell ---------------------------------------------------------------

def _clock(cell: str) -> str:
    module = cells.module(cell)
    if not hasattr(module, "PRECHARGE"):
        raise DatasheetError(f"{cell} is not precharged")
    try:
        return clock_pin(cell, module.PRECHARGE)
    except CharError as e:
        raise DatasheetError(str(e)) from None


def _output_delays(side: Side, out: str, related: list[str], edge: str) -> tuple[float, float] | None:
    """(delay, slew) at the middle point of the slowest group from any of the related pins into an
    output edge ('rise' or 'fall'), or None where the side has no such group."""
    pin = side.cell.pins.get(out)
    if pin is None:
        return None
    found = []
    for timing in pin.timings:
        if timing.related_pin in related and f"cell_{edge}" in timing.tables:
            delay = _middle(timing.tables[f"cell_{edge}"], side, f"{timing.related_pin} to {out}")
            slew = _middle(timing.tables.get(f"{edge}_transition"), side, f"{timing.related_pin} to {out}")
            found.append((delay, slew))
    if not found:
        return None
    delay = slowest([d for d, _ in found])
    return delay, next(slew for d, slew in found if d == delay)


def _energies(side: Side, out: str, related: list[str], tables: tuple[str, ...]) -> list[float]:
    """At the middle point, the sum of the named tables of each internal_power group from the pins."""
    pin = side.cell.pins.get(out)
    values = []
    for power in (pin.internal_powers if pin else []):
        if power.related_pin in related and all(t in power.tables for t in tables):
            figures = [_middle(power.tables[t], side, f"{power.related_pin} to {out}") for t in tables]
            values.append(float(sum(_decimal(figure) for figure in figures)))
    return values


def _leakages(side: Side) -> tuple[float | None, float | None, float | None]:
    """(cell_leakage_power, lowest state, highest state) in nW."""
    states = [value for _, value in side.cell.leakage]
    return (side.cell.cell_leakage_power, min(states) if states else None, max(states) if states else None)


def energy_report(root: Path, path: str, leading: tuple[str, ...]) -> tuple[dict[str, str], str]:
    """(the table row of a run report whose first cells are `leading`, by column, and the sentence
    that names its run)."""
    report = root / path
    if not report.is_file():
        raise DatasheetError(f"{report} does not exist: its generator under scripts/ writes it")
    lines = report.read_text().splitlines()
    hits = [k for k, line in enumerate(lines)
            if line.startswith("|") and [c.strip() for c in line.strip("|").split("|")][:len(leading)]
            == list(leading)]
    if len(hits) != 1:
        raise DatasheetError(f"{path}: {len(hits)} table rows begin {' | '.join(leading)}, where one "
                             "is needed")
    row = hits[0]

    # header of its table
    top = row
    while top > 0 and lines[top - 1].startswith("|"):
        top -= 1
    header = [c.strip() for c in lines[top].strip("|").split("|")]
    row_cells = [c.strip() for c in lines[row].strip("|").split("|")]
    if len(header) != len(row_cells):
        raise DatasheetError(f"{path}:{row + 1}: {len(row_cells)} cells under a header of {len(header)}")

    # the run: the last sentence above the table that names a commit
    paragraph = next((line for line in reversed(lines[:top]) if " at commit " in line), None)
    if paragraph is None:
        raise DatasheetError(f"{path}: no sentence above line {top + 1} names the run's commit")
    run = next(sentence for sentence in re.split(r"(?<=\.) (?=[A-Z`])", paragraph) if " at commit " in sentence)
    return dict(zip(header, row_cells)), run


def _report_figure(row: dict[str, str], column: str, path: str) -> str:
    if column not in row:
        raise DatasheetError(f"{path}: the table has no column '{column}'")
    try:
        return _format(Decimal(row[column]))
    except ArithmeticError:
        raise DatasheetError(f"{path}: '{column}' is {row[column]!r}, not a number") from None


def _precharged_corner(corner: Corner, cell: str, peer: str, second: str, root: Path, kit_dir: Path,
                       number: int) -> list[str]:
    ours = _side(root / ours_label(corner), ours_label(corner), cell, kit=False)
    kit_file = kit_dir / f"sky130_fd_sc_hd__{_suffix(corner)}.lib"
    kit = _side(kit_file, kit_label(corner), peer, kit=True)
    rail = _side(kit_file, kit_label(corner), second, kit=True)

    # checks
    run = _run_comment(ours)
    for side in (ours, kit):
        _check_units(side)
    _check_corner(corner, ours, kit)
    thresholds = _thresholds(ours, kit)
    for side in (ours, kit, rail):
        if side.cell.area is None:
            raise DatasheetError(f"{side.lib.path}:{side.cell.group.line}: cell {side.cell.name} has no area")
    clock = _clock(cell)
    data = [n for n, p in ours.cell.pins.items() if p.direction == "input" and n != clock]
    kit_inputs = [n for n, p in kit.cell.pins.items() if p.direction == "input"]
    outputs = [n for n, p in ours.cell.pins.items() if p.direction == "output"]
    kit_out = next(n for n, p in kit.cell.pins.items() if p.direction == "output")
    rail_out = next(n for n, p in rail.cell.pins.items() if p.direction == "output")
    rail_in = next(n for n, p in rail.cell.pins.items() if p.direction == "input")

    # area and pins
    both = _format(_decimal(kit.cell.area) + _decimal(rail.cell.area))
    pins = [("area", _number(ours.cell.area), _number(kit.cell.area), _number(rail.cell.area), "um2"),
            (f"area for both output rails (kit: {peer} and {second})", _number(ours.cell.area), both,
             ABSENT, "um2")]
    for pin in [n for n, p in ours.cell.pins.items() if p.direction == "input"]:
        kit_pin = kit.cell.pins.get(pin)
        pins.append((f"{pin} capacitance", _number(ours.cell.pins[pin].capacitance, 3),
                     _number(kit_pin.capacitance if kit_pin else None, 3), ABSENT, "fF"))
    pins.append((f"{rail_in} capacitance of {second}", ABSENT, ABSENT,
                 _number(rail.cell.pins[rail_in].capacitance, 3), "fF"))

    # delay and slew
    timing = []
    for out in outputs:
        for edge, what in (("rise", "evaluation"), ("fall", "precharge")):
            got = _output_delays(ours, out, [clock], edge)
            timing.append((f"{clock} to {out}, {out} {EDGE[edge]} ({what}), slowest data vector",
                           got, None, None))
        got = _output_delays(ours, out, data, "rise")
        timing.append((f"{', '.join(data)} to {out}, {out} rising, slowest input", got, None, None))
    for edge in ("rise", "fall"):
        timing.append((f"{' or '.join(kit_inputs)} to {kit_out} of {peer}, {kit_out} {EDGE[edge]}, "
                       "slowest arc", None, _output_delays(kit, kit_out, kit_inputs, edge), None))
        timing.append((f"{rail_in} to {rail_out} of {second}, {rail_out} {EDGE[edge]}", None, None,
                       _output_delays(rail, rail_out, [rail_in], edge)))
    delays = []
    for label, *sides in timing:
        delays.append((f"delay, {label}", *[_ns(v[0]) if v else ABSENT for v in sides], "ns (ps)"))
        delays.append((f"slew, {label}", *[_ns(v[1]) if v else ABSENT for v in sides], "ns (ps)"))

    # internal energy
    energy = []
    for out in outputs:
        cycles = _energies(ours, out, [clock], ("rise_power", "fall_power"))
        energy.append((f"{clock} to {out}, rise_power + fall_power (one evaluation and precharge), "
                       f"{len(cycles)} data vectors", _span(cycles, 3) if cycles else ABSENT, ABSENT, ABSENT, "fJ"))
        rises = _energies(ours, out, data, ("rise_power",))
        energy.append((f"{', '.join(data)} to {out}, rise_power, {len(rises)} inputs",
                       _span(rises, 3) if rises else ABSENT, ABSENT, ABSENT, "fJ"))
    cycles = _energies(kit, kit_out, kit_inputs, ("rise_power", "fall_power"))
    energy.append((f"{' or '.join(kit_inputs)} to {kit_out} of {peer}, rise_power + fall_power",
                   ABSENT, _span(cycles, 3) if cycles else ABSENT, ABSENT, "fJ"))
    cycles = _energies(rail, rail_out, [rail_in], ("rise_power", "fall_power"))
    energy.append((f"{rail_in} to {rail_out} of {second}, rise_power + fall_power", ABSENT, ABSENT,
                   _span(cycles, 3) if cycles else ABSENT, "fJ"))

    # 16-transition energy
    bench, runs = [], []
    reports = [energy_report(root, path, tuple(c.format(corner=corner.name) for c in leading)) + (path,)
               for path, leading in ENERGY_ROWS[cell]]
    for column, label in (("mean fJ", "mean energy a cycle"), ("Emin fJ", "least energy a cycle"),
                          ("Emax fJ", "greatest energy a cycle"), ("NED %", "NED"), ("NSD %", "NSD")):
        unit = "%" if column.endswith("%") else "fJ"
        values = [_report_figure(row, column, path) for row, _, path in reports]
        bench.append((f"16 transitions, {label}", values[0], values[1], ABSENT, unit))
    for (_, sentence, path), who in zip(reports, (cell, peer)):
        runs.append(f"For {who}, {path} says: \"{sentence}\"")

    # leakage
    leakage = []
    for label, k in (("cell mean (cell_leakage_power)", 0), ("lowest state", 1), ("highest state", 2)):
        leakage.append((f"leakage, {label}", *[_number(_leakages(side)[k], 3) for side in (ours, kit, rail)],
                        "pW"))

    # text
    voltage = _format(_decimal(_lib_number(ours, "nom_voltage")))
    temperature = _format(_decimal(_lib_number(ours, "nom_temperature")))
    head = f"| figure | kslib {cell} | kit {peer} | kit {second} | unit |"
    rule = "|---|---|---|---|---|"

    def table(rows) -> list[str]:
        return [head, rule, *[f"| {' | '.join(row)} |" for row in rows], ""]

    out = [f"## {number}. {corner.name} at {corner.vdd:.2f} V and {corner.temp:g} C", "",
           f"Our Liberty figures are read from {ours.label}, cell {cell}. The run that made them is named "
           f"in its comment, \"{run}\". The kit's are read from {kit.label}, cells {peer} and {second}. "
           f"Both files give nom_voltage {voltage} V and nom_temperature {temperature} C, delay at "
           f"{_threshold(thresholds, 'input_threshold_pct')}% of the input and "
           f"{_threshold(thresholds, 'output_threshold_pct')}% of the output, and slew from "
           f"{_threshold(thresholds, 'slew_lower_threshold_pct')}% to "
           f"{_threshold(thresholds, 'slew_upper_threshold_pct')}%.", "",
           f"The table below gives the area and the input capacitance at {corner.name}.", "",
           *table(pins),
           f"The table below gives delay and slew at index {MIDDLE} of {GRID} on both axes of each table. "
           "Where several groups lead into one output edge, the slowest is given, with its own slew.", "",
           *table(delays),
           f"The table below gives internal energy at the same point. Where several groups are read, the "
           "lowest and the highest are given.", "",
           *table(energy),
           "The table below gives the energy that the supply delivers in each cycle of the 16-transition "
           f"bench at {corner.name}, as the run reports hold it. {' '.join(runs)}", "",
           *table(bench),
           f"The table below gives leakage at {corner.name}, over the states that each file lists.", "",
           *table(leakage)]
    return out[:-1]


def _threshold(thresholds: dict[str, float], stem: str) -> str:
    rise = _format(_decimal(thresholds[stem + "_rise"]))
    fall = _format(_decimal(thresholds[stem + "_fall"]))
    return rise if rise == fall else f"{rise} (rise), {fall} (fall)"


def _span(values: list[float], shift: int = 0) -> str:
    low, high = min(values), max(values)
    if low == high:
        return _format(_decimal(low), shift)
    return f"{_format(_decimal(low), shift)} to {_format(_decimal(high), shift)}"


# --- the datasheet -----------------------------------------------------------------------------

def text(cell: str, root: Path) -> str:
    """The datasheet of `cell` (a kslib cell named in KIT_PEER), from root/lib and the kit's Liberty."""
    if cell not in KIT_PEER:
        raise DatasheetError(f"no kit peer for {cell}: KIT_PEER in src/kappa_slice/datasheet.py names "
                             f"{', '.join(sorted(KIT_PEER))}")
    peer = KIT_PEER[cell]
    root = Path(root)
    kit_dir = tools.pdk_root() / KIT_LIB

    # corners of the locked limits
    corners = load_corners(root)
    files = [ours_label(c) for c in corners] + [kit_label(c) for c in corners]
    files += [path for path, _ in ENERGY_ROWS.get(cell, [])]

    # head
    head = [f"Generated by `kappa-slice datasheet {cell}` (src/kappa_slice/datasheet.py) from "
            f"{', '.join(files[:-1])} and {files[-1]}. Do not edit.",
            "",
            f"# {cell} beside {peer}",
            "",
            "## 1. Scope",
            "",
            f"{cell} is a kslib cell. Its nearest sky130_fd_sc_hd cell is {peer}. Every figure below "
            "is read from the files named above.",
            "",
            "Both files declare time in ns, capacitance in pF, voltage in V and leakage in nW, so "
            "internal energy is in pJ. Here capacitance is shown in fF, delay and slew in ns and ps, "
            "energy in fJ and leakage in pW. Each is the file's figure with its decimal point moved, "
            f"not rounded. {ABSENT} marks a pin, arc or figure that the file does not have.",
            "",
            "## 2. Internal energy",
            "",
            "The sum rise_power + fall_power is the internal energy of one output cycle, and it compares "
            "between the two files. The split between rise_power and fall_power does not compare. The kit "
            "books about +C V^2/2 of the load on rise_power and about -C V^2/2 on fall_power. kslib books "
            "rise_power as the supply energy less C V^2 of the load, and fall_power as the supply energy.",
            ""]
    number = 3
    notes = NOTES.get(cell, [])
    if notes:
        head += [f"## {number}. Devices and area", "", *[line for note in notes for line in (note, "")]]
        number += 1

    # a section a corner
    body: list[str] = []
    for corner in corners:
        if cell in SECOND_RAIL:
            body += _precharged_corner(corner, cell, peer, SECOND_RAIL[cell], root, kit_dir, number) + [""]
        else:
            body += _corner(corner, cell, peer, root, kit_dir, number) + [""]
        number += 1
    return "\n".join(head + body)


def write(cell: str, root: Path, out: Path) -> Path:
    """out/CELL.md, renamed into place so that a failure leaves no half-written datasheet."""
    return tools.write_atomic(Path(out) / f"{cell}.md", text(cell, root))
