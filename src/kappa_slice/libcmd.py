# ------------------------------------------------------------------------------------------
# libcmd.py   kappa-slice lib: fragments, Liberty files, specify lines
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import datetime
from pathlib import Path

from . import cells, libread, rules, simulation, spice, tools
from . import characterise as ch
from .simulation import Corner
from .liberty import MIDDLE, SPECIFY_CORNER, assemble, cell_group, committed_group, lib_path, provenance


# --- one cell at one corner, and the library files ---------------------------------------------

def area_um2(name: str, root: Path) -> float:
    rule_table = rules.load(root / "rules/t16.py")
    return cells.module(name).SITES * rule_table.nm("site_width") * rule_table.nm("height") / 1e6


def fragment_path(build: Path, corner: Corner, name: str) -> Path:
    return build / corner.name / f"{name}.lbg"


def fresh(name: str, corner: Corner, root: Path, build: Path, digest: str | None = None) -> bool:
    """BUILD/CORNER/CELL.lbg exists and has the inputs hash digest, computed where None."""
    try:
        got = committed_group(fragment_path(build, corner, name), name)
    except ch.CharError:
        return False          # a fragment without its hash comment is made again
    if got is None:
        return False
    if digest is None:
        digest = ch.input_hash(name, corner, root, root / "build/cells" / f"{name}.gds")
    return got[1] == digest


def fragment(name: str, corner: Corner, root: Path, build: Path, force: bool = False,
             log=print) -> Path:
    """BUILD/CORNER/CELL.lbg, the cell's group."""
    # The hash covers characterise.SOURCES and not this file, so a change here makes no cell stale.
    gds = root / "build/cells" / f"{name}.gds"
    digest = ch.input_hash(name, corner, root, gds)
    path = fragment_path(build, corner, name)

    # kept fragment
    # An up-to-date fragment stays, and a group whose inputs are unchanged is copied from the
    # committed Liberty.
    if not force and fresh(name, corner, root, build, digest):
        log(f"{name} at {corner.name}: {path} is up to date (sha256 {digest})")
        return path
    if not force:
        got = committed_group(lib_path(root, corner), name)
        if got and got[1] == digest:
            tools.write_atomic(path, got[0])
            log(f"{name} at {corner.name}: inputs unchanged (sha256 {digest}), group kept from "
                f"{lib_path(root, corner).relative_to(root)}")
            return path

    # characterised afresh
    module = cells.module(name)
    schematic = spice.read(root / module.SCHEMATIC)
    spec = ch.cell_spec(name, root)
    result = None
    if spec is not None:
        netlist = simulation.extract(name, root)
        log(f"{name} at {corner.name}: characterising {len(spec.arcs)} arcs of "
            f"{len(corner.grid[0])} x {len(corner.grid[1])} points in {build / corner.name / name}")
        result = ch.characterise(spec, corner, netlist.resolve(), (build / corner.name / name).resolve())
    files = [root / module.SCHEMATIC, Path(module.__file__)] + [root / s for s in ch.SOURCES]
    comment = provenance(simulation.git_commit(root, files), datetime.date.today(), digest)
    tools.write_atomic(path, cell_group(name, area_um2(name, root), schematic.ports,
                                        getattr(module, "PINS", {}), result, comment))
    log(f"{name} at {corner.name}: characterised (sha256 {digest})")
    return path


def write_library(corner: Corner, names: list[str], root: Path, build: Path, command: str) -> Path:
    """lib/LIBNAME.lib from the fragments of the named cells, in that order. None may be stale."""
    groups = []
    for name in names:
        fragment_file = fragment_path(build, corner, name)
        if not fresh(name, corner, root, build):
            raise ch.CharError(f"{fragment_file} is missing or stale: run `kappa-slice char {name} "
                               f"--corner {corner.name}`")
        groups.append(fragment_file.read_text())
    path = lib_path(root, corner)
    tools.write_atomic(path, assemble(corner, groups, command))
    return path


# --- Verilog specify from the committed Liberty ------------------------------------------------

def specify(name: str, root: Path) -> tuple[list[str], str | None]:
    """(specify lines, note) of cell NAME, or ([], None) where the file or the cell is not there."""
    # Each line is (PIN => OUT) = (rise, fall) in ns, at the middle grid point of the
    # SPECIFY_CORNER's tables, the slowest of the groups under different `when`s. A precharged
    # cell's data input has one edge and one delay. The note names the file, the point and the
    # characterisation.
    (corner,) = simulation.load_corners(root, [SPECIFY_CORNER])
    path = lib_path(root, corner)
    if not path.is_file():
        return [], None
    try:
        lib = libread.read(path)
    except libread.LibertyError as e:
        raise ch.CharError(str(e)) from None
    cell = lib.cells.get(name)
    if cell is None:
        return [], None
    module = cells.module(name)
    clock = ch.clock_pin(name, module.PRECHARGE) if hasattr(module, "PRECHARGE") else None
    lines, point = [], None
    for pin in cell.pins.values():
        # tables by related pin
        by_pin: dict[str, dict[str, list]] = {}
        for timing in pin.timings:
            for kind in ("cell_rise", "cell_fall"):
                if kind in timing.tables:
                    by_pin.setdefault(timing.related_pin, {}).setdefault(kind, []).append(timing.tables[kind])
        for related, tables in by_pin.items():
            one_edge = clock is not None and related != clock
            if one_edge and len(tables) != 1:
                raise ch.CharError(f"{path}: cell {name}: data input {related} to {pin.name} has both "
                                   "edges, where a precharged cell's data input only rises")
            if not one_edge and set(tables) != {"cell_rise", "cell_fall"}:
                raise ch.CharError(f"{path}: cell {name}: {related} to {pin.name} lacks "
                                   f"{({'cell_rise', 'cell_fall'} - set(tables)).pop()}")
            first = next(iter(tables.values()))[0]
            point = (first.index_1[MIDDLE], first.index_2[MIDDLE])
            delays = [slowest([table.at(MIDDLE, MIDDLE) for table in tables[kind]])
                      for kind in ("cell_rise", "cell_fall") if kind in tables]
            values = ", ".join(f"{delay:.3f}" for delay in delays)
            lines.append(f"({related} => {pin.name}) = ({values});" if len(delays) > 1
                         else f"({related} => {pin.name}) = {values};")
    if not lines:
        return [], None

    # note
    characterised = next((c for c in cell.comments if c.startswith("characterised by")), None)
    if characterised is None:
        raise ch.CharError(f"{path}: cell {name} has no 'characterised by' comment")
    note = (f"specify: delays (ns) at the middle grid point (slew {point[0]:g} ns, load {point[1]:g} pF) "
            f"of {path.relative_to(root)}, {characterised}")
    return lines, note


def slowest(delays: list[float]) -> float:
    """The largest of the delays of one path under its `when` groups."""
    if not delays:
        raise ch.CharError("a path with no delay")
    return max(delays)
