"""`kappa-slice lib`: the Liberty files of kslib, one a corner, from a fragment a cell and corner
(BUILD/CORNER/CELL.lbg), each kept from the committed Liberty while its inputs are unchanged or
characterised afresh; and the Verilog specify lines that `kappa-slice cell` takes from them.

Only characterise.py, liberty.py and logic.py decide the tables (characterise.SOURCES): a change in
this file does not make a cell stale.
"""
from __future__ import annotations

import datetime
from pathlib import Path

from . import cells, libread, rules, spice, tools
from . import characterise as ch
from .liberty import MIDDLE, SPECIFY_CORNER, assemble, cell_group, committed_group, lib_path, provenance


# --- one cell at one corner, and the library files ----------------------------------------------

def area_um2(name: str, root: Path) -> float:
    t = rules.load(root / "rules/t16.py")
    return cells.module(name).SITES * t.nm("site_width") * t.nm("height") / 1e6


def fragment_path(build: Path, corner: ch.Corner, name: str) -> Path:
    return build / corner.name / f"{name}.lbg"


def fresh(name: str, corner: ch.Corner, root: Path, build: Path, digest: str | None = None) -> bool:
    """BUILD/CORNER/CELL.lbg exists and was made from the cell's inputs as they are now (digest: their
    hash, where the caller has it already)."""
    try:
        got = committed_group(fragment_path(build, corner, name), name)
    except ch.CharError:
        return False          # a fragment without its hash comment is made again
    if got is None:
        return False
    if digest is None:
        digest = ch.input_hash(name, corner, root, root / "build/cells" / f"{name}.gds")
    return got[1] == digest


def fragment(name: str, corner: ch.Corner, root: Path, build: Path, force: bool = False,
             log=print) -> Path:
    """BUILD/CORNER/CELL.lbg: the cell's group, kept from the committed Liberty when its inputs
    hash is unchanged (and force is not set), else characterised afresh in BUILD/CORNER/CELL/."""
    gds = root / "build/cells" / f"{name}.gds"
    digest = ch.input_hash(name, corner, root, gds)
    frag = fragment_path(build, corner, name)
    if not force and fresh(name, corner, root, build, digest):
        log(f"{name} at {corner.name}: {frag} is up to date (sha256 {digest})")
        return frag
    if not force:
        got = committed_group(lib_path(root, corner), name)
        if got and got[1] == digest:
            tools.write_atomic(frag, got[0])
            log(f"{name} at {corner.name}: inputs unchanged (sha256 {digest}), group kept from "
                f"{lib_path(root, corner).relative_to(root)}")
            return frag
    mod = cells.module(name)
    sch = spice.read(root / mod.SCHEMATIC)
    spec = ch.cell_spec(name, root)
    res = None
    if spec is not None:
        netlist = ch.extract(name, root)
        log(f"{name} at {corner.name}: characterising {len(spec.arcs)} arcs of "
            f"{len(corner.grid[0])} x {len(corner.grid[1])} points in {build / corner.name / name}")
        res = ch.characterise(spec, corner, netlist.resolve(), (build / corner.name / name).resolve())
    files = [root / mod.SCHEMATIC, Path(mod.__file__)] + [root / s for s in ch.SOURCES]
    prov = provenance(ch.git_commit(root, files), datetime.date.today(), digest)
    tools.write_atomic(frag, cell_group(name, area_um2(name, root), sch.ports, getattr(mod, "PINS", {}), res, prov))
    log(f"{name} at {corner.name}: characterised (sha256 {digest})")
    return frag


def write_library(corner: ch.Corner, names: list[str], root: Path, build: Path, command: str) -> Path:
    """lib/LIBNAME.lib from the fragments of every named cell, in that order. A fragment that is
    missing or whose inputs hash is not the cell's now is an error: nothing stale is assembled."""
    groups = []
    for n in names:
        frag = fragment_path(build, corner, n)
        if not fresh(n, corner, root, build):
            raise ch.CharError(f"{frag} is missing or stale: run `kappa-slice char {n} --corner {corner.name}`")
        groups.append(frag.read_text())
    path = lib_path(root, corner)
    tools.write_atomic(path, assemble(corner, groups, command))
    return path


# --- Verilog specify from the committed Liberty --------------------------------------------------

def specify(name: str, root: Path) -> tuple[list[str], str | None]:
    """The specify lines of cell NAME from the committed Liberty of the SPECIFY_CORNER: for each
    arc, (PIN => OUT) = (rise, fall) in ns, the tables' values at the middle grid point; and a note
    naming the file, the point and the characterisation. ([], None) where the file or the cell is
    not there yet; a file that does not read is an error."""
    (corner,) = ch.load_corners(root, [SPECIFY_CORNER])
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
    lines, point = [], None
    for pin in cell.pins.values():
        # cell_rise and cell_fall by related pin: one combinational group holds both; a latch's
        # combinational_rise and combinational_fall groups hold one each
        by_pin: dict[str, dict] = {}
        for t in pin.timings:
            for k in ("cell_rise", "cell_fall"):
                if k in t.tables:
                    if k in by_pin.setdefault(t.related_pin, {}):
                        raise ch.CharError(f"{path}: cell {name} has two {k} tables from {t.related_pin}")
                    by_pin[t.related_pin][k] = t.tables[k]
        for rp, tabs in by_pin.items():
            if set(tabs) != {"cell_rise", "cell_fall"}:
                raise ch.CharError(f"{path}: cell {name}: {rp} to {pin.name} lacks "
                                   f"{({'cell_rise', 'cell_fall'} - set(tabs)).pop()}")
            rise, fall = tabs["cell_rise"], tabs["cell_fall"]
            point = (rise.index_1[MIDDLE], rise.index_2[MIDDLE])
            lines.append(f"({rp} => {pin.name}) = ({rise.at(MIDDLE, MIDDLE):.3f}, "
                         f"{fall.at(MIDDLE, MIDDLE):.3f});")
    if not lines:
        return [], None
    prov = next((c for c in cell.comments if c.startswith("characterised by")), None)
    if prov is None:
        raise ch.CharError(f"{path}: cell {name} has no 'characterised by' comment")
    note = (f"specify: delays (ns) at the middle grid point (slew {point[0]:g} ns, load {point[1]:g} pF) "
            f"of {path.relative_to(root)}, {prov}")
    return lines, note
