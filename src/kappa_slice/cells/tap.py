# ------------------------------------------------------------------------------------------
# tap.py   ks_tap on t16, a ptap and an ntap
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from ..draw import Canvas, contact_column, li1_over_column
from ..spice import Subckt
from ..template import frame

SCHEMATIC  = "cells/ks_tap.spice"
SITES      = 1
KIND       = "physical"
PINS: dict[str, str] = {}
WELLTAP    = True
TAP_LENGTH = 1020                      # each tap's length along y in nm, room for two licon1 cuts


def draw(canvas: Canvas, schematic: Subckt) -> None:
    table = canvas.table
    t16 = frame(canvas, SITES, kind="tap")
    xc = canvas.width // 2
    h = table.nm("licon.1") // 2
    # li1 beside the cuts
    # It reaches at most li.5 past the cuts and stays at least half an li.3 space inside the cell's
    # sides.
    side = min(table.nm("li.5"), canvas.width // 2 - h - table.nm("li.3") // 2)

    # ptap above the nsdm band
    y0 = t16.implant_band + table.nm("psd.5a")
    canvas.rect("tap.drawing", xc - h, y0, xc + h, y0 + TAP_LENGTH)
    cuts = contact_column(canvas, xc, y0, y0 + TAP_LENGTH, table.nm("licon.7"))
    li1_over_column(canvas, cuts, left=side, right=side, down_to=0)

    # ntap, mirrored under VPWR
    y1 = t16.height - t16.implant_band - table.nm("nsd.5a")
    canvas.rect("tap.drawing", xc - h, y1 - TAP_LENGTH, xc + h, y1)
    cuts = contact_column(canvas, xc, y1 - TAP_LENGTH, y1, table.nm("licon.7"))
    li1_over_column(canvas, cuts, left=side, right=side, up_to=t16.height)
