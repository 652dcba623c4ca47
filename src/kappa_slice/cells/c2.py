# ------------------------------------------------------------------------------------------
# c2.py   ks_c2 on t16, n and p rows in one order
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from ..draw import BARE, Canvas, DrawError, diffusion_row, li1_over_column, poly_contact
from ..spice import Subckt
from ..template import T16, frame

SCHEMATIC = "cells/ks_c2.spice"
SITES     = 9
KIND      = "static"
PINS      = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}
# Liberty latch
# IQ follows A while A = B, and Y = IQ. The characteriser and the Liberty writer read it.
LATCH     = {"out": "Y", "enable": "A&B | !A&!B", "data_in": "A"}
# the latch in Verilog
# IQ starts at 0, as Liberty takes it at power-up and as the cell holds it with both inputs low.
VERILOG   = [
    "reg IQ;",
    "initial IQ = 1'b0;",
    "always @(A or B)",
    "  if (A == B) IQ = A;",
    "assign Y = IQ;",
]

# --- placement ----------------------------------------------------------------------------
# Both rows hold the same order, so that every gate is one poly column shared by its n and p
# device. Position i, in half poly pitches, lies at x = 0.46 + 0.23 i um.
#   i0        Y
#   i1        MNO and MPO, gate state
#   i2        VGND and VPWR
#   i3        MNA and MPA, gate A
#   i4        bare diffusion, pd and pu
#   i5        MNB and MPB, gate B
#   i6        state
#   i7..i11   MNK and MPK, gate fb
#   i12       VGND and VPWR
#   i13       MNI and MPI, gate state
#   i14       fb
# The keeper's L = 1.0 um takes three sites from contact to contact.

N_BOTTOM  = 500                        # bottom of the n row in nm, as in ks_inv_2
P_TOP     = 4960                       # top of the p row in nm, as in ks_inv_2
N_ITEMS   = ["c", "MNO", "c", "MNA", BARE, "MNB", "c", "MNK", "c", "MNI", "c"]
P_ITEMS   = ["c", "MPO", "c", "MPA", BARE, "MPB", "c", "MPK", "c", "MPI", "c"]
# gates shared by the rows
SHARED    = {"MNO": "MPO", "MNA": "MPA", "MNB": "MPB", "MNK": "MPK", "MNI": "MPI"}


# --- drawing ------------------------------------------------------------------------------

def draw(canvas: Canvas, schematic: Subckt) -> None:
    table = canvas.table
    t16 = T16.of(table)
    half, lw = table.nm("licon.1") // 2, table.nm("li.1") // 2
    enc, sp = table.nm("li.5"), table.nm("li.3")
    pad_h = table.nm("licon.1") + 2 * table.nm("licon.8")  # poly_contact's pad height

    def sizes(items):
        devs = [schematic.device(item) for item in items if item not in ("c", BARE)]
        return {d.name: d.w_nm for d in devs}, {d.name: d.l_nm for d in devs}

    wn, ln = sizes(N_ITEMS)
    wp, lp = sizes(P_ITEMS)
    n_w, p_w = max(wn.values()), max(wp.values())
    n_top, p_bottom = N_BOTTOM + n_w, P_TOP - p_w

    # rows
    # The keeper and the loop inverter are 0.42 um wide, so both rows narrow at the state contact
    # (i6). diffusion_row moves the keeper's gate inside its pitch, away from that step.
    x0 = 2 * t16.track_off
    bridge = p_bottom - n_top
    n_row = diffusion_row(canvas, "n", N_BOTTOM, n_w, x0, N_ITEMS, (table.nm("poly.8"), bridge), wn, ln)
    p_row = diffusion_row(canvas, "p", p_bottom, p_w, x0, P_ITEMS, (bridge, table.nm("poly.8")), wp, lp)
    for a, b in SHARED.items():
        if (n_row.gates[a][0], n_row.gates[a][2]) != (p_row.gates[b][0], p_row.gates[b][2]):
            raise DrawError(f"{canvas.name}: gates {a} and {b} share a poly column but land at "
                            f"{n_row.gates[a]} and {p_row.gates[b]}")
    xs = sorted(n_row.contacts)
    if xs != sorted(p_row.contacts) or len(xs) != 5:
        raise DrawError(f"{canvas.name}: the rows' contacts differ: {xs}, {sorted(p_row.contacts)}")
    x_y, x_s1, x_state, x_s2, x_fb = xs

    def col(row, x) -> tuple[int, int, int, int]:
        """li1 over a contact column: the cuts' width, li.5 past the end cuts."""
        cuts = row.contacts[x]
        return (min(r[0] for r in cuts), min(r[1] for r in cuts) - enc,
                max(r[2] for r in cuts), max(r[3] for r in cuts) + enc)

    # middle region in li1
    # The state wire sits licon.14 above the n row's diffusion and li.3 above its li1, and fb one
    # li.3 above the state wire. A sits in the template's npc band and B one pad and poly.2 above A,
    # because their pads are closer than poly.2 in x.
    n_li_top = max(col(n_row, x)[3] for x in xs)
    p_li_bottom = min(col(p_row, x)[1] for x in xs)
    y_state = max(n_top + table.nm("licon.14") + half, n_li_top + sp + lw)
    y_fb = y_state + 2 * lw + sp
    y_a = (t16.npc_lo + t16.npc_hi) // 2
    y_b = y_a + pad_h + table.nm("poly.2")
    # npc over the four poly contacts
    lic15 = table.nm("licon.15")
    frame(canvas, SITES, npc=(y_state - half - lic15, y_b + half + lic15))

    def track(x_from: int, right: bool) -> int:
        """The vertical track next to x_from, to the right or the left."""
        tr = t16.tracks(canvas.width)
        return min(x for x in tr if x > x_from) if right else max(x for x in tr if x < x_from)

    # sources to the rails
    for x in (x_s1, x_s2):
        li1_over_column(canvas, n_row.contacts[x], down_to=0)
        li1_over_column(canvas, p_row.contacts[x], up_to=t16.height)

    # Y pin left of i0
    ty = track(x_y, right=False)
    yn, yp = col(n_row, x_y), col(p_row, x_y)
    canvas.pin("Y", "li1", (ty - lw, yn[1], ty + lw, yp[3]), at=(ty, t16.height // 2))
    canvas.pin("Y", "li1", (ty - lw, yn[1], yn[2], yn[3]), label=False)
    canvas.pin("Y", "li1", (ty - lw, yp[1], yp[2], yp[3]), label=False)

    # state
    # The columns at i6 join on the track to their right, at 2.07 um, which is li.3 clear of B's
    # pin on 1.61 um. state is labelled but is not a pin.
    ts = track(x_state, right=True)
    sn, spp = col(n_row, x_state), col(p_row, x_state)
    canvas.rect("li1.drawing", sn[0], sn[1], ts + lw, sn[3])
    canvas.rect("li1.drawing", spp[0], spp[1], ts + lw, spp[3])
    canvas.rect("li1.drawing", ts - lw, sn[1], ts + lw, spp[3])
    canvas.label("li1.label", "state", ts, (y_b + p_bottom) // 2)
    # state to the MNO and MNI gates
    xo = (n_row.gates["MNO"][0] + n_row.gates["MNO"][2]) // 2
    xi = (n_row.gates["MNI"][0] + n_row.gates["MNI"][2]) // 2
    poly_contact(canvas, xo, y_state)
    poly_contact(canvas, xi, y_state)
    canvas.rect("li1.drawing", xo - half - enc, y_state - lw, xi + half + enc, y_state + lw)

    # fb to the keeper's gate
    tf = track(x_fb, right=True)
    fn, fp = col(n_row, x_fb), col(p_row, x_fb)
    canvas.rect("li1.drawing", fn[0], fn[1], tf + lw, fn[3])
    canvas.rect("li1.drawing", fp[0], fp[1], tf + lw, fp[3])
    canvas.rect("li1.drawing", tf - lw, fn[1], tf + lw, fp[3])
    kg = n_row.gates["MNK"]
    xk = (kg[0] + kg[2]) // 2
    _, pad = poly_contact(canvas, xk, y_fb)
    if pad[0] < kg[0] or pad[2] > kg[2]:
        raise DrawError(f"{canvas.name}: fb's poly contact pad {pad} leaves the keeper's gate poly")
    canvas.rect("li1.drawing", xk - half - enc, y_fb - lw, tf + lw, y_fb + lw)

    # A and B pins over their gates
    # Each pin runs from li.3 above the state wire to li.3 below the p row's li1.
    pin_lo = y_state + lw + sp
    pin_hi = p_li_bottom - sp
    for net, dev, yc in (("A", "MNA", y_a), ("B", "MNB", y_b)):
        gx = (n_row.gates[dev][0] + n_row.gates[dev][2]) // 2
        if gx not in t16.tracks(canvas.width):
            raise DrawError(f"{canvas.name}: gate {dev} at x = {gx} nm is off the vertical tracks")
        cut, _ = poly_contact(canvas, gx, yc)
        if cut[1] - enc < pin_lo or cut[3] + enc > pin_hi:
            raise DrawError(f"{canvas.name}: {net}'s poly contact at y = {yc} nm is outside its pin")
        if cut[3] + table.nm("licon.9+psd.5a") > p_bottom:
            raise DrawError(f"{canvas.name}: {net}'s poly contact is under licon.9+psd.5a from the p row")
        canvas.pin(net, "li1", (gx - lw, pin_lo, gx + lw, pin_hi), at=(gx, yc))
