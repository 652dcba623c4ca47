# ------------------------------------------------------------------------------------------
# build.py   draw a cell, check it, write its views
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import shutil
import tempfile
from pathlib import Path

from . import cells, libcmd, logic, spice, views
from .draw import Canvas, DrawError, Rect
from .rules import GRID_NM as GRID, RuleTable
from .template import T16


# --- checks ----------------------------------------------------------------------------------

def check_schematic(sch: spice.Subckt, t: RuleTable) -> None:
    # nfet_w_min_used is the narrowest model bin at the template's L; a longer L on the grid is
    # drawn as a long gate (draw.diffusion_row).
    width_min = t.nm("nfet_w_min_used")
    gate_length = t.nm("gate_length")
    for d in sch.devices:
        if d.kind == "n" and d.w_nm < width_min:
            raise DrawError(f"{sch.path}: {d.name} W = {d.w_um} um is under nfet_w_min_used "
                            f"= {width_min / 1000} um")
        if d.l_nm < gate_length:
            raise DrawError(f"{sch.path}: {d.name} L = {d.l_um} um; the template draws "
                            f"L = {gate_length / 1000} um or a longer gate")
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
    """npc.1 wide, licon.15 around each poly licon, licon.13 from each diffusion or tap licon."""
    t = c.t
    npc = c.on("npc.drawing")
    active = c.on("diff.drawing") + c.on("tap.drawing")
    enclosure, space, width_min = t.nm("licon.15"), t.nm("licon.13"), t.nm("npc.1")
    for r in npc:
        if min(r[2] - r[0], r[3] - r[1]) < width_min:
            raise DrawError(f"{c.name}: npc {r} is under npc.1 = {width_min} nm")

    # licons: diffusion or tap below the cut, or else poly
    for cut in c.on("licon1.drawing"):
        if any(_overlaps(cut, a) for a in active):
            near = [r for r in npc if _gap(cut, r) < space]
            if near:
                raise DrawError(f"{c.name}: diffusion licon {cut} is {_gap(cut, near[0]):.0f} nm from "
                                f"npc {near[0]}, under licon.13 = {space} nm")
        elif not any(r[0] <= cut[0] - enclosure and r[1] <= cut[1] - enclosure
                     and cut[2] + enclosure <= r[2] and cut[3] + enclosure <= r[3] for r in npc):
            raise DrawError(f"{c.name}: poly licon {cut} is not inside npc by licon.15 = {enclosure} nm")


def check_drawing(c: Canvas, sch: spice.Subckt, pins: dict[str, str]) -> None:
    t = c.t

    # grid
    for layer, r in c.shapes:
        if any(v % GRID for v in r):
            raise DrawError(f"{c.name}: {layer} {r} is off the {GRID} nm grid")
    for layer, text, x, y in c.labels:
        if x % GRID or y % GRID:
            raise DrawError(f"{c.name}: label {text} at {x},{y} is off the {GRID} nm grid")
    check_npc(c)

    # whole sites, signal pins over a vertical track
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

    # pins against ports, devices against the schematic's names, kinds, W and L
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
    for name, schematic in want.items():
        device = drawn[name]
        if device.kind != schematic.kind or device.w_nm != schematic.w_nm or device.l_nm != schematic.l_nm:
            raise DrawError(f"{c.name}: {name} drawn {device.kind} W={device.w_nm} L={device.l_nm} nm, "
                            f"schematic {schematic.kind} W={schematic.w_nm} L={schematic.l_nm} nm")


# --- views -----------------------------------------------------------------------------------

def draw_cell(name: str, t: RuleTable, root: Path) -> tuple[Canvas, spice.Subckt, object]:
    module = cells.module(name)
    sch = spice.read(root / module.SCHEMATIC)
    if sch.name != name:
        raise DrawError(f"{module.SCHEMATIC}: the subckt is {sch.name}, not {name}")
    check_schematic(sch, t)
    c = Canvas(name, t)
    module.draw(c, sch)
    check_drawing(c, sch, module.PINS)
    return c, sch, module


def verilog(name: str, sch: spice.Subckt, module, root: Path) -> str:
    """The cell module's VERILOG lines, or an assign for each output of its FUNCTION."""
    body = list(getattr(module, "VERILOG", []))
    if not body:
        for output, function in getattr(module, "FUNCTION", {}).items():
            body.append(f"assign {output} = {logic.parse(function).verilog()};")

    # specify block from the committed Liberty
    lines, note = libcmd.specify(name, root)
    return views.verilog_text(name, sch.ports, module.PINS, body, lines, note)


def write_views(names: list[str], t: RuleTable, root: Path, out: Path) -> list[Path]:
    # Every cell is drawn and checked before any view is written, and the views are renamed into
    # `out` from a folder beside it, so one failing cell leaves no new view of any cell.
    drawn = [draw_cell(name, t, root) for name in names]
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".views.", dir=out))
    try:
        files = []
        for c, sch, module in drawn:
            cell = c.name
            views.write_gds(c, staging / f"{cell}.gds")
            (staging / f"{cell}.lef").write_text(views.lef_text(c, module.PINS,
                                                                tap=getattr(module, "WELLTAP", False)))
            (staging / f"{cell}.cdl").write_text(views.cdl_text(sch, module.PINS, module.SCHEMATIC))
            (staging / f"{cell}.v").write_text(verilog(cell, sch, module, root))
            files += [f"{cell}.{extension}" for extension in ("gds", "lef", "cdl", "v")]
        done = []
        for filename in files:
            os.replace(staging / filename, out / filename)
            done.append(out / filename)
        return done
    finally:
        shutil.rmtree(staging, ignore_errors=True)
