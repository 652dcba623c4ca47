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

def check_schematic(schematic: spice.Subckt, table: RuleTable) -> None:
    # nfet_w_min_used is the narrowest model bin at the template's L. A longer L on the grid is
    # drawn as a long gate by draw.diffusion_row.
    width_min = table.nm("nfet_w_min_used")
    gate_length = table.nm("gate_length")
    for d in schematic.devices:
        if d.kind == "n" and d.w_nm < width_min:
            raise DrawError(f"{schematic.path}: {d.name} W = {d.w_um} um is under nfet_w_min_used "
                            f"= {width_min / 1000} um")
        if d.l_nm < gate_length:
            raise DrawError(f"{schematic.path}: {d.name} L = {d.l_um} um; the template draws "
                            f"L = {gate_length / 1000} um or a longer gate")
        if d.l_nm % GRID:
            raise DrawError(f"{schematic.path}: {d.name} L = {d.l_um} um is off the {GRID} nm grid")


def _gap(a: Rect, b: Rect) -> float:
    """Distance between two rectangles (0 where they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _overlaps(a: Rect, b: Rect) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def check_npc(canvas: Canvas) -> None:
    """npc.1 wide, licon.15 around each poly licon, licon.13 from each diffusion or tap licon."""
    table = canvas.table
    npc = canvas.on("npc.drawing")
    active = canvas.on("diff.drawing") + canvas.on("tap.drawing")
    enclosure, space, width_min = table.nm("licon.15"), table.nm("licon.13"), table.nm("npc.1")
    for r in npc:
        if min(r[2] - r[0], r[3] - r[1]) < width_min:
            raise DrawError(f"{canvas.name}: npc {r} is under npc.1 = {width_min} nm")

    # diffusion and poly licons
    # A licon over neither diffusion nor tap is taken to be on poly.
    for cut in canvas.on("licon1.drawing"):
        if any(_overlaps(cut, a) for a in active):
            near = [r for r in npc if _gap(cut, r) < space]
            if near:
                raise DrawError(f"{canvas.name}: diffusion licon {cut} is {_gap(cut, near[0]):.0f} nm from "
                                f"npc {near[0]}, under licon.13 = {space} nm")
        elif not any(r[0] <= cut[0] - enclosure and r[1] <= cut[1] - enclosure
                     and cut[2] + enclosure <= r[2] and cut[3] + enclosure <= r[3] for r in npc):
            raise DrawError(f"{canvas.name}: poly licon {cut} is not inside npc by licon.15 = {enclosure} nm")


def check_drawing(canvas: Canvas, schematic: spice.Subckt, pins: dict[str, str]) -> None:
    table = canvas.table

    # grid
    for layer, r in canvas.shapes:
        if any(v % GRID for v in r):
            raise DrawError(f"{canvas.name}: {layer} {r} is off the {GRID} nm grid")
    for layer, text, x, y in canvas.labels:
        if x % GRID or y % GRID:
            raise DrawError(f"{canvas.name}: label {text} at {x},{y} is off the {GRID} nm grid")
    check_npc(canvas)

    # whole sites and pins on tracks
    site = table.nm("site_width")
    if canvas.width <= 0 or canvas.width % site:
        raise DrawError(f"{canvas.name}: width {canvas.width} nm is not a whole number of {site} nm sites")
    tracks, half = T16.of(table).tracks(canvas.width), table.nm("li.1") // 2
    for net in pins:
        shapes = canvas.pins.get(net)
        if not shapes:
            raise DrawError(f"{canvas.name}: signal pin {net} is not drawn")
        on_track = any(x0 <= x - half and x + half <= x1
                       for _, (x0, _, x1, _) in shapes for x in tracks)
        if not on_track:
            raise DrawError(f"{canvas.name}: pin {net} covers no vertical track")

    # pins and devices against the schematic
    for net in canvas.pins:
        if net not in schematic.ports:
            raise DrawError(f"{canvas.name}: pin {net} is not a port of {schematic.path}")
    for p in schematic.ports:
        if p not in canvas.pins:
            raise DrawError(f"{canvas.name}: port {p} of {schematic.path} has no pin in the drawing")
    drawn = {d.name: d for d in canvas.devices}
    want = {d.name: d for d in schematic.devices}
    if set(drawn) != set(want):
        raise DrawError(f"{canvas.name}: drawn devices {sorted(drawn)} differ from the schematic's "
                        f"{sorted(want)}")
    for name, wanted in want.items():
        device = drawn[name]
        if device.kind != wanted.kind or device.w_nm != wanted.w_nm or device.l_nm != wanted.l_nm:
            raise DrawError(f"{canvas.name}: {name} drawn {device.kind} W={device.w_nm} L={device.l_nm} nm, "
                            f"schematic {wanted.kind} W={wanted.w_nm} L={wanted.l_nm} nm")


# --- views -----------------------------------------------------------------------------------

def draw_cell(name: str, table: RuleTable, root: Path) -> tuple[Canvas, spice.Subckt, object]:
    module = cells.module(name)
    schematic = spice.read(root / module.SCHEMATIC)
    if schematic.name != name:
        raise DrawError(f"{module.SCHEMATIC}: the subckt is {schematic.name}, not {name}")
    check_schematic(schematic, table)
    canvas = Canvas(name, table)
    module.draw(canvas, schematic)
    check_drawing(canvas, schematic, module.PINS)
    return canvas, schematic, module


def verilog(name: str, schematic: spice.Subckt, module, root: Path) -> str:
    """The cell module's VERILOG lines, or an assign for each output of its FUNCTION."""
    body = list(getattr(module, "VERILOG", []))
    if not body:
        for output, function in getattr(module, "FUNCTION", {}).items():
            body.append(f"assign {output} = {logic.parse(function).verilog()};")

    # specify block from the committed Liberty
    lines, note = libcmd.specify(name, root)
    return views.verilog_text(name, schematic.ports, module.PINS, body, lines, note)


def write_views(names: list[str], table: RuleTable, root: Path, out: Path) -> list[Path]:
    # Every cell is drawn and checked before any view is written, and the views are renamed into
    # `out` from a folder beside it, so one failing cell leaves no new view of any cell.
    drawn = [draw_cell(name, table, root) for name in names]
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".views.", dir=out))
    try:
        files = []
        for canvas, schematic, module in drawn:
            cell = canvas.name
            views.write_gds(canvas, staging / f"{cell}.gds")
            (staging / f"{cell}.lef").write_text(views.lef_text(canvas, schematic, module.PINS,
                                                                tap=getattr(module, "WELLTAP", False)))
            (staging / f"{cell}.cdl").write_text(views.cdl_text(schematic, module.PINS, module.SCHEMATIC))
            (staging / f"{cell}.v").write_text(verilog(cell, schematic, module, root))
            files += [f"{cell}.{extension}" for extension in ("gds", "lef", "cdl", "v")]
        done = []
        for filename in files:
            os.replace(staging / filename, out / filename)
            done.append(out / filename)
        return done
    finally:
        shutil.rmtree(staging, ignore_errors=True)
