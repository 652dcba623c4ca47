# ------------------------------------------------------------------------------------------
# sablxor2.py   ks_sablxor2 on t16, true and false halves mirrored
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from ..draw import (Canvas, DrawError, DrawnDevice, diff_contact, diffusion_row, li1_over_column,
                    mcon, npc_over, poly_contact)
from ..spice import Subckt
from ..template import frame

SCHEMATIC = "cells/ks_sablxor2.spice"
SITES     = 16
KIND      = "differential"
PINS      = {"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT", "CLK": "INPUT",
             "X": "OUTPUT", "Y": "OUTPUT"}
# Liberty function, precharge and legal inputs
# The Verilog model and the characteriser read them. The spacer (0,0) of a rail pair is legal.
FUNCTION  = {"X": "CLK & (A & B_N | A_N & B)", "Y": "CLK & (A & B | A_N & B_N)"}
PRECHARGE = "!CLK"
LEGAL     = "!(A & A_N) & !(B & B_N)"

# --- placement ----------------------------------------------------------------------------
# x is in nm from the cell's vertical axis and given for the left (true) half, which the right
# half mirrors under the false half's names. y is in nm from the cell's bottom edge.

TRUE_FALSE = {
    "MB": "MBN", "MANX": "MANY", "MNX": "MNY", "MAY": "MAX", "MNOX": "MNOY", "MPOX": "MPOY",
    "MPX": "MPY", "MPPX": "MPPY", "B": "B_N", "X": "Y",
}

STEM_HALF   = 210                      # MF, the foot, on the axis
LEG         = (-710, -290)             # MAY's strip
MAIN        = (-1600, -1180)           # MB, MANX and MNX in one strip
CM_HEIGHT   = 200
BAR_HEIGHT  = 150
DIFF_BOTTOM = 160
SENSE_GAP   = 130                      # extra dx diffusion between MANX's and MNX's gates
TOP_CONTACT = -360                     # top bar contacts, either side of MBAL
INPUT_X     = -1875                    # B and A_N contacts, outside the main strip
CLK_X       = -2325                    # clock poly column
OUT_ROW     = (-3420, -3190, -2960)    # X contact, output gates, VGND or VPWR contact
P_ROW       = (-2440, -2210, -1980, -1750, -1520)   # VPWR, MPPX, sx, MPX, VPWR
OUT_CONTACT = (-2800, 2740)            # output gates' poly contact
P_TOP       = 4960
CLK_JOG     = 4200
SX_JOG      = 4230
MBAL_TIE    = 5110

# crossings over the top bar
D_LO        = 2580
D_HI        = 2920
D_UP        = -1050                    # dx's li1 beside the top bar
D_DIVE      = 340                      # met1 hop's contacts
D_HOP       = 1                        # 1 when dy hops over dx in met1, -1 when dx hops over dy
LANES       = (3290, 3630, 3910, 4250)
LANE_DIVE   = 360                      # li1 dives' contacts
X_BRANCH    = 4700

# met1 lines of A and A_N
AN_LINE      = 450
AN_IN_HEIGHT = 170                     # A_N's li1 from its contacts in to its pins
A_LINE       = 1500
A_SPAN       = -1590
A_RISE       = 1850                    # A's stub up the axis

# pins as (x, y0, y1)
PIN_B   = (-230, 540, 1080)
PIN_A   = (-230, 1250, 1590)
PIN_AN  = (-690, 1250, 1590)
PIN_X   = (-230, 4505, 4855)
PIN_CLK = (-2530, 300, 1100)


class Halves:
    """Shapes given in the left half's coordinates, drawn there and mirrored into the right half."""

    def __init__(self, canvas: Canvas):
        self.canvas = canvas
        self.axis = canvas.width // 2

    def one(self, layer: str, x0: int, y0: int, x1: int, y1: int):
        if x0 > x1:
            x0, x1 = x1, x0
        return self.canvas.rect(layer, self.axis + x0, y0, self.axis + x1, y1)

    def both(self, layer: str, x0: int, y0: int, x1: int, y1: int):
        self.one(layer, x0, y0, x1, y1)
        self.one(layer, -x1, y0, -x0, y1)

    def device(self, name: str, kind: str, x0: int, y0: int, x1: int, y1: int, orient: str):
        self.both("poly.drawing", x0, y0, x1, y1)
        a = self.axis
        self.canvas.devices.append(DrawnDevice(name, kind, (a + x0, y0, a + x1, y1), orient))
        self.canvas.devices.append(DrawnDevice(TRUE_FALSE[name], kind, (a - x1, y0, a - x0, y1), orient))

    def x(self, x: int, side: int) -> int:
        """Left-half x on the left (side -1) or mirrored on the right (side +1)."""
        return self.axis + x if side < 0 else self.axis - x


def levels(table) -> dict[str, tuple[int, int]]:
    """The n region's stack from the bottom, each level (y0, y1) in nm."""
    lc, e5a, e11 = table.nm("licon.1"), table.nm("licon.5a"), table.nm("licon.11")
    L, p4, p7 = table.nm("gate_length"), table.nm("poly.4"), table.nm("poly.7")
    y = {}
    y["vgnd"] = (DIFF_BOTTOM + e5a, DIFF_BOTTOM + e5a + lc)
    y["clk"] = (y["vgnd"][1] + e11, y["vgnd"][1] + e11 + L)
    y["cm"] = (y["clk"][1] + p4, y["clk"][1] + p4 + CM_HEIGHT)
    b0 = max(y["cm"][0] + p7, y["cm"][1] + p4)
    y["b"] = (b0, b0 + L)
    y["ubar"] = (y["b"][1] + p4, y["b"][1] + p4 + BAR_HEIGHT)
    a0 = max(y["ubar"][0] + p7, y["ubar"][1] + p4)
    y["a"] = (a0, a0 + L)
    y["dx"] = (y["a"][1] + e11, y["a"][1] + e11 + lc)
    y["sense"] = (y["dx"][1] + e11 + SENSE_GAP, y["dx"][1] + e11 + SENSE_GAP + L)
    y["sx"] = (y["sense"][1] + e11, y["sense"][1] + e11 + lc)
    y["strip_top"] = (y["sx"][1] + e5a, y["sx"][1] + e5a)
    mid = (y["a"][0] + y["a"][1]) // 2
    y["a_cut"] = (mid - lc // 2, mid + lc // 2)
    bar0 = y["a_cut"][1] + table.nm("licon.8") + table.nm("poly.2") + table.nm("poly.8")
    y["tbar"] = (bar0, bar0 + 420)
    mid = bar0 + 210
    y["tbar_cut"] = (mid - lc // 2, mid + lc // 2)
    top = table.nm("nwell_bottom") - table.nm("difftap.9")
    if max(y["tbar"][1], y["strip_top"][1]) > top:
        raise DrawError(f"ks_sablxor2: the n region's stack reaches "
                        f"{max(y['tbar'][1], y['strip_top'][1])} nm, above {top} nm "
                        f"(nwell less difftap.9)")
    return y


# --- drawing ------------------------------------------------------------------------------

def draw(canvas: Canvas, schematic: Subckt) -> None:
    table = canvas.table
    t16 = frame(canvas, SITES, npc_band=False)
    h = Halves(canvas)
    y = levels(table)
    a = h.axis
    half = table.nm("licon.1") // 2
    li5, lw = table.nm("li.5"), table.nm("li.1") // 2
    m1w = table.nm("m1.1") // 2
    p8 = table.nm("poly.8")
    L = table.nm("gate_length")
    gl = L // 2
    H = t16.height
    poly_cuts: list = []

    # --- n diffusion ----------------------------------------------------------------------
    # from the foot's stem up to the top bar
    h.one("diff.drawing", -STEM_HALF, DIFF_BOTTOM, STEM_HALF, y["cm"][1])
    h.one("diff.drawing", MAIN[0], y["cm"][0], -MAIN[0], y["cm"][1])
    h.both("diff.drawing", MAIN[0], y["cm"][0], MAIN[1], y["strip_top"][1])
    h.both("diff.drawing", MAIN[0], y["ubar"][0], LEG[1], y["ubar"][1])
    h.both("diff.drawing", LEG[0], y["ubar"][0], LEG[1], y["tbar"][0])
    h.one("diff.drawing", LEG[0], y["tbar"][0], -LEG[0], y["tbar"][1])

    # horizontal gates
    h.device("MB", "n", MAIN[0], y["b"][0], MAIN[1], y["b"][1], "h")
    h.device("MANX", "n", MAIN[0], y["a"][0], MAIN[1], y["a"][1], "h")
    h.device("MNX", "n", MAIN[0], y["sense"][0], MAIN[1], y["sense"][1], "h")
    h.device("MAY", "n", LEG[0], y["a"][0], LEG[1], y["a"][1], "h")
    canvas.devices.append(DrawnDevice("MF", "n", (a - STEM_HALF, y["clk"][0], a + STEM_HALF, y["clk"][1]),
                                      "h"))

    # MBAL across the top bar
    # Its gate poly runs up the axis to a tie above the p row, where li1 joins it to VPWR.
    canvas.devices.append(DrawnDevice("MBAL", "n", (a - gl, y["tbar"][0], a + gl, y["tbar"][1]), "v"))
    h.one("poly.drawing", -gl, y["tbar"][0] - p8, gl, MBAL_TIE)

    # clock to the foot and precharge gates
    h.one("poly.drawing", CLK_X - gl, y["clk"][0], -CLK_X + gl, y["clk"][1])
    h.both("poly.drawing", CLK_X - gl, y["clk"][0], CLK_X + gl, CLK_JOG + L)
    h.both("poly.drawing", CLK_X - gl, CLK_JOG, P_ROW[1] + gl, CLK_JOG + L)

    # input lines
    pad_w = half + table.nm("licon.8a")
    h.both("poly.drawing", INPUT_X - pad_w, y["b"][0], MAIN[1] + p8, y["b"][1])
    h.both("poly.drawing", INPUT_X - pad_w, y["a"][0], MAIN[1] + p8, y["a"][1])
    h.one("poly.drawing", LEG[0] - p8, y["a"][0], -LEG[0] + p8, y["a"][1])

    # sy from MNX's gate up to MPX's
    g1 = P_ROW[3]
    h.both("poly.drawing", g1 - gl, y["sense"][0], MAIN[1] + p8, y["sense"][1])
    h.both("poly.drawing", g1 - gl, y["sense"][0], g1 + gl, CLK_JOG + L)

    # --- output inverters and p row -------------------------------------------------------
    n_top = table.nm("nwell_bottom") - table.nm("difftap.9")
    n_out_w, p_out_w = schematic.device("MNOX").w_nm, schematic.device("MPOX").w_nm
    rise = P_TOP - p_out_w - n_top
    rows = {}
    for s, (xo, names) in ((-1, (a + OUT_ROW[0], ("MNOX", "MPOX"))),
                           (1, (a - OUT_ROW[2], ("MNOY", "MPOY")))):
        rows["n", s] = diffusion_row(canvas, "n", n_top - n_out_w, n_out_w, xo, ["c", names[0], "c"],
                                     (p8, rise), {names[0]: n_out_w})
        rows["po", s] = diffusion_row(canvas, "p", P_TOP - p_out_w, p_out_w, xo, ["c", names[1], "c"],
                                      (p8, p8), {names[1]: p_out_w})
    pw = schematic.device("MPX").w_nm
    rows["p", -1] = diffusion_row(canvas, "p", P_TOP - pw, pw, a + P_ROW[0], ["c", "MPPX", "c", "MPX", "c"],
                                  (P_TOP - pw - CLK_JOG, p8))
    rows["p", 1] = diffusion_row(canvas, "p", P_TOP - pw, pw, a - P_ROW[4], ["c", "MPY", "c", "MPPY", "c"],
                                 (P_TOP - pw - CLK_JOG, p8))

    # output gates' jog to their contact
    ox, oy = OUT_CONTACT
    pad_h = half + table.nm("licon.8")
    h.both("poly.drawing", OUT_ROW[1] - gl, oy - pad_h, ox, oy + pad_h)

    # --- contacts on diffusion and their li1 ----------------------------------------------

    # foot's source to VGND
    h.one("licon1.drawing", -half, y["vgnd"][0], half, y["vgnd"][1])
    h.one("li1.drawing", -half - li5, 0, half + li5, y["vgnd"][1])

    # main strips and top bar
    # Each main strip has dx below and sx above (dy and sy on the right). The top bar's contacts
    # either side of MBAL are dy on the left and dx on the right.
    strip_x = (MAIN[0] + MAIN[1]) // 2
    dx_y, sx_y, tb_y = sum(y["dx"]) // 2, sum(y["sx"]) // 2, sum(y["tbar_cut"]) // 2
    for s in (-1, 1):
        diff_contact(canvas, h.x(strip_x, s), dx_y, "x")
        diff_contact(canvas, h.x(strip_x, s), sx_y, "y")
        diff_contact(canvas, h.x(TOP_CONTACT, s), tb_y, "y")

    # row sources and drains
    for s in (-1, 1):
        for key, rail in (("n", {"down_to": 0}), ("po", {"up_to": H})):
            li1_over_column(canvas, rows[key, s].contacts[h.x(OUT_ROW[2], s)], **rail)
            li1_over_column(canvas, rows[key, s].contacts[h.x(OUT_ROW[0], s)])
        for x in (P_ROW[0], P_ROW[4]):
            li1_over_column(canvas, rows["p", s].contacts[h.x(x, s)], up_to=H)
        li1_over_column(canvas, rows["p", s].contacts[h.x(P_ROW[2], s)])

    # X (Y) between the drains
    n_lo = min(r[1] for r in rows["n", -1].contacts[a + OUT_ROW[0]]) - li5
    p_hi = max(r[3] for r in rows["po", -1].contacts[a + OUT_ROW[0]]) + li5
    h.both("li1.drawing", OUT_ROW[0] - lw, n_lo, OUT_ROW[0] + lw, p_hi)

    # sx (sy) up to the p row
    h.both("li1.drawing", strip_x - lw, sx_y, strip_x + lw, SX_JOG + 2 * lw)
    h.both("li1.drawing", P_ROW[2] - lw, SX_JOG, strip_x + lw, SX_JOG + 2 * lw)
    p_sx_lo = min(r[1] for r in rows["p", -1].contacts[a + P_ROW[2]])
    h.both("li1.drawing", P_ROW[2] - lw, SX_JOG, P_ROW[2] + lw, p_sx_lo)

    # --- poly contacts --------------------------------------------------------------------

    def pc(x: int, yc: int, sides=(-1, 1)) -> list:
        cuts = []
        for s in sides:
            cut, _ = poly_contact(canvas, h.x(x, s), yc)
            poly_cuts.append(cut)
            cuts.append(cut)
        return cuts

    an_in = (PIN_B[2] + table.nm("li.3"), PIN_B[2] + table.nm("li.3") + AN_IN_HEIGHT)
    b_y = sum(y["b"]) // 2 - 5
    a_y = sum(y["a"]) // 2
    clk_y = sum(y["clk"]) // 2
    pc(INPUT_X, b_y)
    pc(INPUT_X, a_y)
    pc(CLK_X, clk_y)
    (a_cut,) = pc(0, a_y, sides=(-1,))
    pc(ox, oy)
    (g_cut, _) = pc(g1, (LANES[1] + LANES[2]) // 2)
    (tie_cut,) = pc(0, MBAL_TIE, sides=(-1,))
    npc_over(canvas, poly_cuts)

    # --- li1 ------------------------------------------------------------------------------

    # B (B_N) to its pin
    h.both("li1.drawing", INPUT_X - half - li5, b_y - half, PIN_B[0] + lw, b_y + half)

    # A_N down and in to its pins
    h.both("li1.drawing", INPUT_X - half, an_in[0], INPUT_X + half, a_y + half + li5)
    h.both("li1.drawing", INPUT_X - half, an_in[0], PIN_AN[0] + lw, an_in[1])

    # A from the axis to both pins
    h.one("li1.drawing", PIN_A[0] - lw, a_cut[1], -PIN_A[0] + lw, a_cut[3])

    # clock out to its pins
    h.both("li1.drawing", PIN_CLK[0] - lw, clk_y - half, CLK_X + half + li5, clk_y + half)

    # output gates' contact to sx (sy)
    h.both("li1.drawing", ox - half, oy - half - li5, ox + half, oy + half + li5)
    h.both("li1.drawing", ox - half, oy - half, strip_x + lw, oy + half)

    # sense lines' contacts under the lanes
    h.both("li1.drawing", g1 - half, g_cut[1] - li5, g1 + half, g_cut[3] + li5)

    # MBAL's tie to the VPWR rail
    canvas.rect("li1.drawing", tie_cut[0] - li5, tie_cut[1], tie_cut[2] + li5, H)

    # --- dx and dy over the top bar, twisted at the axis ----------------------------------
    # dx rises beside the top bar at D_UP to the upper level and comes down to the top bar's
    # right contact on the lower level, and dy mirrors it. At the axis one crosses in li1 and the
    # other hops over it in met1.
    k = D_HOP
    d_lo, d_hi = (D_LO - lw, D_LO + lw), (D_HI - lw, D_HI + lw)
    h.both("li1.drawing", strip_x - half - li5, y["dx"][0], D_UP + lw, y["dx"][1])
    h.both("li1.drawing", D_UP - lw, y["dx"][0], D_UP + lw, d_hi[1])
    h.both("li1.drawing", TOP_CONTACT - half, y["tbar_cut"][0] - li5, TOP_CONTACT + half, d_lo[1])
    # crossing net in li1
    h.one("li1.drawing", k * (D_UP - lw), d_hi[0], k * lw, d_hi[1])
    h.one("li1.drawing", -lw, d_lo[0], lw, d_hi[1])
    h.one("li1.drawing", -k * lw, d_lo[0], k * (-TOP_CONTACT + half), d_lo[1])
    # hopping net over it in met1
    h.one("li1.drawing", k * (D_DIVE - half), d_hi[0], k * (-D_UP + lw), d_hi[1])
    h.one("li1.drawing", k * (TOP_CONTACT - half), d_lo[0], -k * (D_DIVE - half), d_lo[1])
    _, hi_pad = mcon(canvas, a + k * D_DIVE, D_HI, "x")
    _, lo_pad = mcon(canvas, a - k * D_DIVE, D_LO, "x")
    canvas.rect("met1.drawing", min(a - m1w, hi_pad[0]), hi_pad[1], max(a + m1w, hi_pad[2]), hi_pad[3])
    canvas.rect("met1.drawing", a - m1w, lo_pad[1], a + m1w, hi_pad[3])
    canvas.rect("met1.drawing", min(a - m1w, lo_pad[0]), lo_pad[1], max(a + m1w, lo_pad[2]), lo_pad[3])

    # --- met1 -----------------------------------------------------------------------------

    # A_N join along the bottom
    an_via = sum(an_in) // 2
    for s in (-1, 1):
        mcon(canvas, h.x(INPUT_X, s), an_via, "y")
    h.both("met1.drawing", INPUT_X - m1w, AN_LINE - m1w, INPUT_X + m1w, an_via)
    h.one("met1.drawing", INPUT_X - m1w, AN_LINE - m1w, -INPUT_X + m1w, AN_LINE + m1w)

    # A's balancing line and stub
    # A_N's gates face the sense gates and A's gates do not, so A carries met1 sized to give it
    # A_N's coupling to sx + sy and to the nodes that VPWR recharges. A falling rail draws that
    # coupling's charge from VPWR in every precharge.
    _, a_pad = mcon(canvas, a, a_y, "x")
    h.one("met1.drawing", A_SPAN, A_LINE - m1w, -A_SPAN, A_LINE + m1w)
    h.one("met1.drawing", -m1w, a_pad[3], m1w, A_RISE)

    # sense nodes' lanes
    # Each net has two levels on each half, the near net outside and the far net inside, so that
    # every mirrored neighbour sees them alike. The lanes swap halves at two crossings on the axis.
    # At the lower one sx jogs up in met1 and sy dives under it in li1, and at the upper one the
    # roles are reversed, so that each net has one jog and one dive.
    y1, y2, y3, y4 = LANES
    g_y = (y2 + y3) // 2
    for s in (-1, 1):
        for yy in (y1, y4):
            mcon(canvas, h.x(strip_x, s), yy, "x")
        mcon(canvas, h.x(g1, s), g_y, "y")
    h.both("met1.drawing", g1 - m1w, y2 - m1w, g1 + m1w, y3 + m1w)

    def lane(x0: int, x1: int, yy: int) -> None:
        h.one("met1.drawing", x0, yy - m1w, x1, yy + m1w)

    def dive(x_from: int, y_from: int, x_to: int, y_to: int) -> None:
        mcon(canvas, a + x_from, y_from, "x")
        mcon(canvas, a + x_to, y_to, "x")
        ym = (y_from + y_to) // 2
        h.one("li1.drawing", x_from - half, min(y_from, ym) - half, x_from + half, max(y_from, ym) + half)
        h.one("li1.drawing", min(x_from, x_to) - half, ym - lw, max(x_from, x_to) + half, ym + lw)
        h.one("li1.drawing", x_to - half, min(y_to, ym) - half, x_to + half, max(y_to, ym) + half)

    e = LANE_DIVE
    # lower crossing, sx jogs and sy dives
    lane(strip_x, m1w, y1)
    h.one("met1.drawing", -m1w, y1 - m1w, m1w, y2 + m1w)
    lane(-m1w, -g1, y2)
    lane(e, -strip_x, y1)
    dive(e, y1, -e, y2)
    lane(g1, -e, y2)
    # upper crossing, sy jogs and sx dives
    lane(g1, m1w, y3)
    h.one("met1.drawing", -m1w, y3 - m1w, m1w, y4 + m1w)
    lane(-m1w, -strip_x, y4)
    lane(strip_x, -e, y4)
    dive(-e, y4, e, y3)
    lane(e, -g1, y3)
    # dives' inner contacts to their own lanes
    pad = half + table.nm("m1.5")
    h.both("met1.drawing", -e - pad, y2, -e + pad, y3)

    # X (Y) branch to the pin
    for s in (-1, 1):
        mcon(canvas, h.x(OUT_ROW[0], s), X_BRANCH, "x")
        mcon(canvas, h.x(PIN_X[0], s), X_BRANCH, "x")
    h.both("met1.drawing", OUT_ROW[0], X_BRANCH - m1w, PIN_X[0], X_BRANCH + m1w)

    # --- pins -----------------------------------------------------------------------------
    # pins, mirrored about the axis
    for net, (px, y0, y1) in (("B", PIN_B), ("X", PIN_X)):
        canvas.pin(net, "li1", (a + px - lw, y0, a + px + lw, y1))
        canvas.pin(TRUE_FALSE[net], "li1", (a - px - lw, y0, a - px + lw, y1))
    for net, (px, y0, y1) in (("A", PIN_A), ("A_N", PIN_AN), ("CLK", PIN_CLK)):
        canvas.pin(net, "li1", (a + px - lw, y0, a + px + lw, y1))
        canvas.pin(net, "li1", (a - px - lw, y0, a - px + lw, y1), label=False)
