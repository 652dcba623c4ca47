# ------------------------------------------------------------------------------------------
# inv_2.py   ks_inv_2 on t16, one finger in each row
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from ..draw import Canvas, diffusion_row, li1_over_column, poly_contact
from ..spice import Subckt
from ..template import frame

SCHEMATIC = "cells/ks_inv_2.spice"
SITES     = 3
KIND      = "static"
PINS      = {"A": "INPUT", "Y": "OUTPUT"}
# Liberty function
# The Verilog model and the characteriser read it.
FUNCTION  = {"Y": "!A"}

N_BOTTOM  = 500                        # bottom of the n row in nm
P_TOP     = 4960                       # top of the p row in nm, 480 nm under the cell's top


def draw(canvas: Canvas, schematic: Subckt) -> None:
    table = canvas.table
    t16 = frame(canvas, SITES)
    mn, mp = schematic.device("MN"), schematic.device("MP")
    p_bottom = P_TOP - mp.w_nm
    n_top = N_BOTTOM + mn.w_nm
    bridge = p_bottom - n_top  # the gate poly runs from row to row

    # rows
    n_row = diffusion_row(canvas, "n", N_BOTTOM, mn.w_nm, 2 * t16.track_off, ["c", "MN", "c"],
                      (table.nm("poly.8"), bridge))
    p_row = diffusion_row(canvas, "p", p_bottom, mp.w_nm, 2 * t16.track_off, ["c", "MP", "c"],
                      (bridge, table.nm("poly.8")))
    xs, xd = sorted(n_row.contacts)
    enc = table.nm("li.5")

    # sources to the rails
    # The VGND column is enclosed left and right, not above its top cut, so that A's pin below
    # it reaches a third met1 track.
    source_n = li1_over_column(canvas, n_row.contacts[xs], left=enc, right=enc, down_to=0, ends=0)
    li1_over_column(canvas, p_row.contacts[xs], right=enc, up_to=t16.height)

    # Y pin over both drains
    track_y = xd + t16.track_off
    lw = table.nm("li.1") // 2
    y_lo = min(r[1] for r in n_row.contacts[xd]) - enc
    y_hi = max(r[3] for r in p_row.contacts[xd]) + enc
    cut_x0 = n_row.contacts[xd][0][0]
    canvas.pin("Y", "li1", (cut_x0, y_lo, track_y + lw, y_hi), at=(track_y, t16.height // 2))

    # A's poly contact in the npc band
    yc = (t16.npc_lo + t16.npc_hi) // 2
    half = table.nm("licon.1") // 2
    xc = table.nm("poly.2") // 2 + table.nm("licon.8a") + half
    cut, pad = poly_contact(canvas, xc, yc)
    gate = n_row.gates["MN"]
    canvas.rect("poly.drawing", pad[0], pad[1], gate[2], pad[3])

    # A pin on the first track
    src_top = source_n[3]
    src_bot = min(r[1] for r in p_row.contacts[xs]) - enc
    a = (t16.track_off - lw, src_top + table.nm("li.3"), cut[2] + enc, src_bot - table.nm("li.3"))
    canvas.pin("A", "li1", a, at=(t16.track_off, yc))
