"""Drawing pieces on the t16 grid, in integer nm (1 dbu = 1 nm).

A Canvas collects rectangles by the kit's layer names (li1.drawing, licon1.drawing, ...), labels,
pins and the devices drawn. The pieces below take their sizes from the rule table, never from
literals: contact columns, diffusion rows with gates on the poly pitch, poly contacts, wires on
tracks and pins.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .rules import GRID_NM, RuleTable

Rect = tuple[int, int, int, int]


class DrawError(Exception):
    pass


def _box(x0, y0, x1, y1) -> Rect:
    for v in (x0, y0, x1, y1):
        if not isinstance(v, int):
            raise DrawError(f"coordinate {v!r} is not an integer nm")
    if x1 <= x0 or y1 <= y0:
        raise DrawError(f"empty rectangle {x0},{y0} {x1},{y1}")
    return (x0, y0, x1, y1)


@dataclass
class DrawnDevice:
    """A transistor as drawn: its gate rectangle and the schematic device it stands for."""

    name: str
    kind: str  # n or p
    gate: Rect

    @property
    def w_nm(self) -> int:
        return self.gate[3] - self.gate[1]

    @property
    def l_nm(self) -> int:
        return self.gate[2] - self.gate[0]


@dataclass
class Canvas:
    name: str
    t: RuleTable
    width: int = 0
    shapes: list[tuple[str, Rect]] = field(default_factory=list)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)
    pins: dict[str, list[tuple[str, Rect]]] = field(default_factory=dict)
    pin_use: dict[str, str] = field(default_factory=dict)
    devices: list[DrawnDevice] = field(default_factory=list)

    def rect(self, layer: str, x0, y0, x1, y1) -> Rect:
        self.t.layer(layer)  # the layer must be in the table
        r = _box(x0, y0, x1, y1)
        self.shapes.append((layer, r))
        return r

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        self.t.layer(layer)
        self.labels.append((layer, text, x, y))

    def pin(self, net: str, metal: str, r: Rect, at: tuple[int, int] | None = None,
            use: str = "SIGNAL") -> None:
        """A pin: the drawing shape, the same shape on the pin purpose, and a label."""
        self.rect(f"{metal}.drawing", *r)
        self.rect(f"{metal}.pin", *r)
        x, y = at if at else ((r[0] + r[2]) // 2, (r[1] + r[3]) // 2)
        self.label(f"{metal}.label", net, x, y)
        self.pins.setdefault(net, []).append((metal, r))
        self.pin_use[net] = use

    def on(self, layer: str) -> list[Rect]:
        return [r for l, r in self.shapes if l == layer]


def snap_down(v: int, grid: int = GRID_NM) -> int:
    return v - v % grid


def contact_column(c: Canvas, xc: int, y0: int, y1: int, end_enc: int) -> list[Rect]:
    """licon1 cuts of licon.1 size at licon.1 + licon.2 pitch, centred on x = xc, centred in y
    inside [y0 + end_enc, y1 - end_enc]. Returns the cuts (at least one, or an error)."""
    size, space = c.t.nm("licon.1"), c.t.nm("licon.2")
    lo, hi = y0 + end_enc, y1 - end_enc
    n = (hi - lo + space) // (size + space)
    if n < 1:
        raise DrawError(f"{c.name}: no room for a licon between y = {y0} and {y1} nm")
    span = n * size + (n - 1) * space
    start = snap_down(lo + (hi - lo - span) // 2)
    half = size // 2
    cuts = []
    for i in range(n):
        y = start + i * (size + space)
        cuts.append(c.rect("licon1.drawing", xc - half, y, xc + half, y + size))
    return cuts


def mcon_row(c: Canvas, yc: int, x0: int, x1: int) -> list[Rect]:
    """mcon cuts on the vertical tracks between x0 and x1, centred on y = yc."""
    size = c.t.nm("ct.1")
    pitch, off = c.t.nm("vtrack_pitch"), c.t.nm("vtrack_offset")
    half = size // 2
    cuts = []
    x = off
    while x + half <= x1:
        if x - half >= x0:
            cuts.append(c.rect("mcon.drawing", x - half, yc - half, x + half, yc + half))
        x += pitch
    return cuts


@dataclass
class Row:
    """Where a diffusion row's contacts and gates landed."""

    contacts: dict[int, list[Rect]]  # x centre -> licon cuts
    gates: dict[str, Rect]           # device name -> gate rectangle
    diff: Rect


def diffusion_row(c: Canvas, kind: str, y0: int, w: int, x_first: int, items: list[str],
                  gate_ext: tuple[int, int]) -> Row:
    """A shared source/drain stripe. items is a left-to-right list: 'c' for a contact column,
    or a device name for a gate. Contact columns and gates alternate on the poly pitch, a gate
    half a pitch from its neighbours: the first item sits at x_first (a contact centre or a gate
    centre). gate_ext gives how far the poly runs below and above the diffusion (at least poly.8).
    Returns the contact columns and gate rectangles."""
    t = c.t
    half_pitch = t.nm("poly_pitch") // 2
    L = t.nm("gate_length")
    lc = t.nm("licon.1")
    ext_lo, ext_hi = gate_ext
    if min(ext_lo, ext_hi) < t.nm("poly.8"):
        raise DrawError(f"{c.name}: poly ends {gate_ext} nm past the diffusion, under poly.8")
    if w < t.nm("licon.1") + 2 * t.nm("licon.5c"):
        raise DrawError(f"{c.name}: diffusion {w} nm is too narrow for a contact")
    xs = [x_first + i * half_pitch for i in range(len(items))]
    # diffusion ends: a contact column needs licon.5a beyond its cut; a gate needs poly.7
    first, last = items[0], items[-1]
    x_lo = xs[0] - lc // 2 - t.nm("licon.5a") if first == "c" else xs[0] - L // 2 - t.nm("poly.7")
    x_hi = xs[-1] + lc // 2 + t.nm("licon.5a") if last == "c" else xs[-1] + L // 2 + t.nm("poly.7")
    # a contact next to a gate: licon.11
    if half_pitch - L // 2 - lc // 2 < t.nm("licon.11"):
        raise DrawError(f"{c.name}: the poly pitch leaves less than licon.11 between contact and gate")
    diff = c.rect("diff.drawing", x_lo, y0, x_hi, y0 + w)
    contacts: dict[int, list[Rect]] = {}
    gates: dict[str, Rect] = {}
    for x, it in zip(xs, items):
        if it == "c":
            contacts[x] = contact_column(c, x, y0, y0 + w, t.nm("licon.5c"))
        else:
            g = (x - L // 2, y0, x + L // 2, y0 + w)
            c.rect("poly.drawing", x - L // 2, y0 - ext_lo, x + L // 2, y0 + w + ext_hi)
            gates[it] = g
            c.devices.append(DrawnDevice(it, kind, g))
    return Row(contacts, gates, diff)


def li1_over_column(c: Canvas, cuts: list[Rect], left: int = 0, right: int = 0,
                    down_to: int | None = None, up_to: int | None = None) -> Rect:
    """li1 over a contact column: li.5 beyond the end cuts, `left`/`right` beyond its sides, and
    stretched to down_to/up_to where it joins a rail or another wire."""
    enc = c.t.nm("li.5")
    x0 = min(r[0] for r in cuts) - left
    x1 = max(r[2] for r in cuts) + right
    y0 = min(r[1] for r in cuts) - enc
    y1 = max(r[3] for r in cuts) + enc
    if down_to is not None:
        y0 = min(y0, down_to)
    if up_to is not None:
        y1 = max(y1, up_to)
    return c.rect("li1.drawing", x0, y0, x1, y1)


def poly_contact(c: Canvas, xc: int, yc: int) -> tuple[Rect, Rect]:
    """A licon1 on poly: the cut centred at (xc, yc) and its poly pad (licon.8a left and right,
    licon.8 above and below). Returns (cut, pad). npc is the template's band."""
    t = c.t
    h = t.nm("licon.1") // 2
    cut = c.rect("licon1.drawing", xc - h, yc - h, xc + h, yc + h)
    ex, ey = t.nm("licon.8a"), t.nm("licon.8")
    pad = c.rect("poly.drawing", xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)
    return cut, pad
