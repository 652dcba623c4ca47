"""Draw a cell and write its views: CELL.gds, CELL.lef, CELL.cdl and CELL.v.

Before anything is written the drawing is checked: every coordinate on the 5 nm grid, the width
whole sites, every signal pin over a vertical track, and the drawn devices equal to the schematic's
(names, kinds, W and L). Views are written into a temporary folder beside the output and renamed at
the end, so a failure leaves no half-written view that looks finished.
"""
from __future__ import annotations

import os
import shutil
import tempfile
from pathlib import Path

from . import cells, libcmd, logic, spice, views
from .draw import Canvas, DrawError, Rect
from .rules import GRID_NM as GRID, RuleTable
from .template import T16


def check_schematic(sch: spice.Subckt, t: RuleTable) -> None:
    """Every nfet at least nfet_w_min_used wide (F14); every L the template's gate length, or a
    longer one on the grid that diffusion_row draws as a long gate (architecture section 5)."""
    w_min = t.nm("nfet_w_min_used")
    L = t.nm("gate_length")
    for d in sch.devices:
        if d.kind == "n" and d.w_nm < w_min:
            raise DrawError(f"{sch.path}: {d.name} W = {d.w_um} um is under nfet_w_min_used "
                            f"= {w_min / 1000} um (design review F14)")
        if d.l_nm < L:
            raise DrawError(f"{sch.path}: {d.name} L = {d.l_um} um; the template draws L = {L / 1000} um "
                            f"or a longer gate")
        if d.l_nm % GRID:
            raise DrawError(f"{sch.path}: {d.name} L = {d.l_um} um is off the {GRID} nm grid")


def _gap(a: Rect, b: Rect) -> float:
    """Distance between two rectangles (0 where they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _overlaps(a: Rect, b: Rect) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def check_npc(c: Canvas) -> None:
    """npc encloses every poly licon by licon.15 and keeps licon.13 from every diffusion or tap
    licon; each npc shape is at least npc.1 wide."""
    t = c.t
    npc = c.on("npc.drawing")
    active = c.on("diff.drawing") + c.on("tap.drawing")
    enc, space, w_min = t.nm("licon.15"), t.nm("licon.13"), t.nm("npc.1")
    for r in npc:
        if min(r[2] - r[0], r[3] - r[1]) < w_min:
            raise DrawError(f"{c.name}: npc {r} is under npc.1 = {w_min} nm")
    for cut in c.on("licon1.drawing"):
        if any(_overlaps(cut, a) for a in active):
            near = [r for r in npc if _gap(cut, r) < space]
            if near:
                raise DrawError(f"{c.name}: diffusion licon {cut} is {_gap(cut, near[0]):.0f} nm from "
                                f"npc {near[0]}, under licon.13 = {space} nm")
        elif not any(r[0] <= cut[0] - enc and r[1] <= cut[1] - enc and cut[2] + enc <= r[2]
                     and cut[3] + enc <= r[3] for r in npc):
            raise DrawError(f"{c.name}: poly licon {cut} is not inside npc by licon.15 = {enc} nm")


def check_drawing(c: Canvas, sch: spice.Subckt, pins: dict[str, str]) -> None:
    t = c.t
    for layer, r in c.shapes:
        if any(v % GRID for v in r):
            raise DrawError(f"{c.name}: {layer} {r} is off the {GRID} nm grid")
    for layer, text, x, y in c.labels:
        if x % GRID or y % GRID:
            raise DrawError(f"{c.name}: label {text} at {x},{y} is off the {GRID} nm grid")
    check_npc(c)
    site = t.nm("site_width")
    if c.width <= 0 or c.width % site:
        raise DrawError(f"{c.name}: width {c.width} nm is not a whole number of {site} nm sites")
    tracks, half = T16.of(t).tracks(c.width), t.nm("li.1") // 2
    for net in pins:
        shapes = c.pins.get(net)
        if not shapes:
            raise DrawError(f"{c.name}: signal pin {net} is not drawn")
        on_track = any(x0 <= x - half and x + half <= x1
                       for _, (x0, _, x1, _) in shapes for x in tracks)
        if not on_track:
            raise DrawError(f"{c.name}: pin {net} covers no vertical track")
    for net in c.pins:
        if net not in sch.ports:
            raise DrawError(f"{c.name}: pin {net} is not a port of {sch.path}")
    for p in sch.ports:
        if p not in c.pins:
            raise DrawError(f"{c.name}: port {p} of {sch.path} has no pin in the drawing")
    drawn = {d.name: d for d in c.devices}
    want = {d.name: d for d in sch.devices}
    if set(drawn) != set(want):
        raise DrawError(f"{c.name}: drawn devices {sorted(drawn)} differ from the schematic's {sorted(want)}")
    for n, d in want.items():
        g = drawn[n]
        if g.kind != d.kind or g.w_nm != d.w_nm or g.l_nm != d.l_nm:
            raise DrawError(f"{c.name}: {n} drawn {g.kind} W={g.w_nm} L={g.l_nm} nm, schematic "
                            f"{d.kind} W={d.w_nm} L={d.l_nm} nm")


def draw_cell(name: str, t: RuleTable, root: Path) -> tuple[Canvas, spice.Subckt, object]:
    mod = cells.module(name)
    sch = spice.read(root / mod.SCHEMATIC)
    if sch.name != name:
        raise DrawError(f"{mod.SCHEMATIC}: the subckt is {sch.name}, not {name}")
    check_schematic(sch, t)
    c = Canvas(name, t)
    mod.draw(c, sch)
    check_drawing(c, sch, mod.PINS)
    return c, sch, mod


def verilog(name: str, sch: spice.Subckt, mod, root: Path) -> str:
    """The behavioural model: the cell module's VERILOG lines, or one assign an output from its
    FUNCTION; the specify block from the committed Liberty (libcmd.specify)."""
    body = list(getattr(mod, "VERILOG", []))
    if not body:
        for out, f in getattr(mod, "FUNCTION", {}).items():
            body.append(f"assign {out} = {logic.parse(f).verilog()};")
    lines, note = libcmd.specify(name, root)
    return views.verilog_text(name, sch.ports, mod.PINS, body, lines, note)


def write_views(names: list[str], t: RuleTable, root: Path, out: Path) -> list[Path]:
    """Draw and check every named cell first, then write all views into a temporary folder and
    rename them into `out`: one failing cell leaves no new view of any cell."""
    drawn = [draw_cell(n, t, root) for n in names]
    out.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=".views.", dir=out))
    try:
        files = []
        for c, sch, mod in drawn:
            n = c.name
            views.write_gds(c, tmp / f"{n}.gds")
            (tmp / f"{n}.lef").write_text(views.lef_text(c, mod.PINS, tap=getattr(mod, "WELLTAP", False)))
            (tmp / f"{n}.cdl").write_text(views.cdl_text(sch, mod.PINS, mod.SCHEMATIC))
            (tmp / f"{n}.v").write_text(verilog(n, sch, mod, root))
            files += [f"{n}.{e}" for e in ("gds", "lef", "cdl", "v")]
        done = []
        for fn in files:
            os.replace(tmp / fn, out / fn)
            done.append(out / fn)
        return done
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
