# ------------------------------------------------------------------------------------------
# tap.py   ks_tap on t16, a ptap and an ntap
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from ..draw import Canvas, contact_column, li1_over_column
from ..spice import Subckt
from ..template import frame

SCHEMATIC  = "cells/ks_tap.spice"
SITES      = 1
PINS: dict[str, str] = {}
WELLTAP    = True
TAP_LENGTH = 1020                      # nm: each tap's length along y, room for two licon1 cuts


def draw(c: Canvas, sch: Subckt) -> None:
    t = c.t
    g = frame(c, SITES, kind="tap")
    xc = c.width // 2
    h = t.nm("licon.1") // 2
    # li1 beside the cuts: up to li.5, and at least li.3/2 short of the cell's sides
    side = min(t.nm("li.5"), c.width // 2 - h - t.nm("li.3") // 2)

    # ptap: one licon1 wide, one implant enclosure above the nsdm band, licon.7 past its cuts
    y0 = g.implant_band + t.nm("psd.5a")
    c.rect("tap.drawing", xc - h, y0, xc + h, y0 + TAP_LENGTH)
    cuts = contact_column(c, xc, y0, y0 + TAP_LENGTH, t.nm("licon.7"))
    li1_over_column(c, cuts, left=side, right=side, down_to=0)

    # ntap: mirrored under VPWR
    y1 = g.height - g.implant_band - t.nm("nsd.5a")
    c.rect("tap.drawing", xc - h, y1 - TAP_LENGTH, xc + h, y1)
    cuts = contact_column(c, xc, y1 - TAP_LENGTH, y1, t.nm("licon.7"))
    li1_over_column(c, cuts, left=side, right=side, up_to=g.height)
