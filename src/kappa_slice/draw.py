# ------------------------------------------------------------------------------------------
# draw.py   drawing pieces on the t16 grid, in nm
# ------------------------------------------------------------------------------------------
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
    """A transistor as drawn: its gate rectangle and the schematic device it stands for. A vertical
    gate (orient "v") crosses a horizontal diffusion row; a horizontal gate ("h") crosses a
    vertical diffusion strip, so its width runs along x."""

    name: str
    kind: str  # n or p
    gate: Rect
    orient: str = "v"

    @property
    def w_nm(self) -> int:
        return self.gate[3] - self.gate[1] if self.orient == "v" else self.gate[2] - self.gate[0]

    @property
    def l_nm(self) -> int:
        return self.gate[2] - self.gate[0] if self.orient == "v" else self.gate[3] - self.gate[1]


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
            use: str = "SIGNAL", label: bool = True) -> None:
        """A pin: the drawing shape, the same shape on the pin purpose, and a label (label=False
        for a further shape of a pin that is labelled already)."""
        self.rect(f"{metal}.drawing", *r)
        self.rect(f"{metal}.pin", *r)
        if label:
            x, y = at if at else ((r[0] + r[2]) // 2, (r[1] + r[3]) // 2)
            self.label(f"{metal}.label", net, x, y)
        elif net not in self.pins:
            raise DrawError(f"{self.name}: pin {net} has no labelled shape yet")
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
    diff: Rect                       # the row's bounding box
    runs: list[Rect] = field(default_factory=list)  # the diffusion rectangles, left to right


BARE = "-"  # a diffusion_row item: bare diffusion between two gates in series, no contact


def long_gate_pitch(t: RuleTable, L: int) -> int:
    """Contact centre to contact centre around a gate of length L: the poly pitch for the template's
    gate length; for a longer gate what licon.1, licon.11 on both sides and L need, rounded up to
    whole sites (1.28 um -> 1.38 um for L = 1.0 um)."""
    if L == t.nm("gate_length"):
        return t.nm("poly_pitch")
    need = t.nm("licon.1") + 2 * t.nm("licon.11") + L
    site = t.nm("site_width")
    return -(-need // site) * site


def diffusion_row(c: Canvas, kind: str, y0: int, w: int, x_first: int, items: list[str],
                  gate_ext: tuple[int, int], widths: dict[str, int] | None = None,
                  lengths: dict[str, int] | None = None) -> Row:
    """A shared source/drain stripe. items is a left-to-right list: 'c' for a contact column, BARE
    ('-') for bare diffusion between two gates in series, or a device name for a gate. A gate of the
    template's length sits half a poly pitch from its neighbours; a longer gate (lengths, in nm) takes
    long_gate_pitch() from contact to contact. The first item sits at x_first (a contact centre or a
    gate centre).

    widths (nm, default w) gives each device its own width; the n row is aligned at its bottom y0,
    the p row at its top y0 + w. A width step sits on a shared contact: the wider gate's diffusion
    covers the whole contact column plus licon.5a, the narrower gate's poly keeps poly.4 from it and
    the wider gate keeps poly.7 of diffusion. A long gate beside a step moves inside its pitch away
    from the step, the slack shared evenly between poly.4 at the step and licon.11 on its other side.
    A step at a gate on the poly pitch, or across bare diffusion, does not fit and is refused.

    gate_ext gives how far every gate's poly runs below and above the row's diffusion (the union of
    its devices' widths), at least poly.8. Returns the contact columns, gate rectangles and the
    diffusion rectangles (one a run of equal width)."""
    t = c.t
    half_pitch = t.nm("poly_pitch") // 2
    L0 = t.nm("gate_length")
    lc = t.nm("licon.1")
    a5 = t.nm("licon.5a")
    p7, p4, l11 = t.nm("poly.7"), t.nm("poly.4"), t.nm("licon.11")
    widths = widths or {}
    lengths = lengths or {}
    ext_lo, ext_hi = gate_ext
    if min(ext_lo, ext_hi) < t.nm("poly.8"):
        raise DrawError(f"{c.name}: poly ends {gate_ext} nm past the diffusion, under poly.8")
    if kind not in ("n", "p"):
        raise DrawError(f"{c.name}: diffusion row kind {kind!r} is not n or p")
    if not items:
        raise DrawError(f"{c.name}: an empty diffusion row")
    gates_in = [it for it in items if it not in ("c", BARE)]
    if not gates_in:
        raise DrawError(f"{c.name}: a diffusion row without a gate: {items}")
    for name in list(widths) + list(lengths):
        if name not in gates_in:
            raise DrawError(f"{c.name}: {name} has a width or length but is not in the row {items}")
    # a contact next to a gate: licon.11
    if half_pitch - L0 // 2 - lc // 2 < l11:
        raise DrawError(f"{c.name}: the poly pitch leaves less than licon.11 between contact and gate")

    def length(it: str) -> int:
        L = lengths.get(it, L0)
        if L < L0 or L % GRID_NM:
            raise DrawError(f"{c.name}: {it} L = {L} nm: the row draws {L0} nm or a longer gate on "
                            f"the {GRID_NM} nm grid")
        return L

    def width(it: str) -> int:
        wd = widths.get(it, w)
        if wd < lc + 2 * t.nm("licon.5c"):
            raise DrawError(f"{c.name}: {it}: diffusion {wd} nm is too narrow for a contact")
        return wd

    def band(it: str) -> tuple[int, int]:
        wd = width(it)
        return (y0, y0 + wd) if kind == "n" else (y0 + w - wd, y0 + w)

    # x centres: half the contacted pitch of the gate between two neighbours
    for a, b in zip(items, items[1:]):
        if a in ("c", BARE) and b in ("c", BARE):
            raise DrawError(f"{c.name}: items {a!r} and {b!r} side by side in {items}")
        if a not in ("c", BARE) and b not in ("c", BARE):
            raise DrawError(f"{c.name}: gates {a} and {b} side by side; put 'c' or {BARE!r} between")
    for i, it in enumerate(items):
        if it == BARE:
            if i == 0 or i == len(items) - 1:
                raise DrawError(f"{c.name}: bare diffusion at an end of the row {items}")
            for g in (items[i - 1], items[i + 1]):
                if length(g) != L0:
                    raise DrawError(f"{c.name}: bare diffusion beside {g}, a gate longer than "
                                    f"{L0} nm; a long gate needs contacts on both sides")
            gap = 2 * half_pitch - L0
            if gap < max(p7, t.nm("poly.2")):
                raise DrawError(f"{c.name}: gates in series on the poly pitch are {gap} nm apart, "
                                f"under poly.7 or poly.2")
            if band(items[i - 1]) != band(items[i + 1]):
                raise DrawError(f"{c.name}: a width step across bare diffusion between "
                                f"{items[i - 1]} and {items[i + 1]}; steps sit on contacts")
    xs = [x_first]
    for a, b in zip(items, items[1:]):
        g = a if a not in ("c", BARE) else b
        xs.append(xs[-1] + long_gate_pitch(t, length(g)) // 2)

    # each contact: the bands of its gates; the wider band covers the column
    def neighbours(i: int) -> list[str]:
        return [items[j] for j in (i - 1, i + 1) if 0 <= j < len(items)]

    cband: dict[int, tuple[int, int]] = {}
    for i, it in enumerate(items):
        if it == "c":
            bs = [band(g) for g in neighbours(i)]
            lo, hi = min(b[0] for b in bs), max(b[1] for b in bs)
            if any(b != (lo, hi) and not (b[0] >= lo and b[1] <= hi) for b in bs):
                raise DrawError(f"{c.name}: the widths beside the contact at x = {xs[i]} nm do not nest")
            cband[i] = (lo, hi)

    def step_at(i: int) -> bool:
        return items[i] == "c" and len({band(g) for g in neighbours(i)}) > 1

    # gate x extents: a gate of length L0 centred; a long gate centred, or moved away from a step
    gx: dict[int, tuple[int, int]] = {}
    for i, it in enumerate(items):
        if it in ("c", BARE):
            continue
        L = length(it)
        if L == L0:
            gx[i] = (xs[i] - L // 2, xs[i] + L // 2)
            continue
        lo_min, hi_max = [], []
        for j, side in ((i - 1, -1), (i + 1, 1)):
            if j < 0 or j >= len(items):
                continue
            if items[j] != "c":
                raise DrawError(f"{c.name}: long gate {it} needs a contact on both sides")
            xc = xs[j]
            edge = xc - side * (lc // 2 + l11)        # licon.11 from the contact
            if step_at(j) and width(it) < max(width(g) for g in neighbours(j)):
                step = xc - side * (lc // 2 + a5)      # the wider diffusion's end
                edge = max(edge, step + p4) if side < 0 else min(edge, step - p4)
            (lo_min if side < 0 else hi_max).append(edge)
        lo = lo_min[0] if lo_min else None
        hi = hi_max[0] if hi_max else None
        if lo is None and hi is None:
            raise DrawError(f"{c.name}: long gate {it} alone in its row")
        if lo is None:
            lo = hi - L
        if hi is None:
            hi = lo + L
        free = hi - lo - L
        if free < 0:
            raise DrawError(f"{c.name}: long gate {it} (L = {L} nm) does not fit between its contacts "
                            f"at x = {xs[i - 1]} and {xs[i + 1]} nm with licon.11 and poly.4")
        x0 = lo + snap_down(free // 2)
        gx[i] = (x0, x0 + L)

    # steps: the narrower gate's poly keeps poly.4 from the wider diffusion, the wider gate poly.7
    for i, it in enumerate(items):
        if not step_at(i):
            continue
        xc = xs[i]
        for j, side in ((i - 1, -1), (i + 1, 1)):
            g = items[j]
            near = gx[j][1] if side < 0 else gx[j][0]
            wider = width(g) == max(width(n) for n in neighbours(i))
            if wider:
                end = xc - side * (lc // 2 + a5)       # the far side of the column, seen from g
                if -side * (end - near) < p7:
                    raise DrawError(f"{c.name}: width step at the contact at x = {xc} nm: {g} keeps "
                                    f"{-side * (end - near)} nm of diffusion, under poly.7 = {p7} nm")
            else:
                end = xc + side * (lc // 2 + a5)       # the wider diffusion's end, on g's side
                if side * (near - end) < p4:
                    raise DrawError(f"{c.name}: width step at the contact at x = {xc} nm: {g}'s poly "
                                    f"is {side * (near - end)} nm from the wider diffusion, under "
                                    f"poly.4 = {p4} nm")

    # diffusion: a rectangle a gate, to the far side of its contacts (the step's end where it is the
    # narrower), or to the middle of bare diffusion; joined where the bands agree
    pieces = []
    for i, it in enumerate(items):
        if it in ("c", BARE):
            continue
        ends = []
        for j, side in ((i - 1, -1), (i + 1, 1)):
            if j < 0 or j >= len(items):
                ends.append(gx[i][0] - p7 if side < 0 else gx[i][1] + p7)
            elif items[j] == BARE:
                ends.append(xs[j])
            else:
                xc = xs[j]
                narrower = width(it) < max(width(g) for g in neighbours(j))
                reach = lc // 2 + a5
                ends.append(xc + side * (-reach if narrower else reach))
        pieces.append((ends[0], *band(it), ends[1]))
    runs: list[list[int]] = []
    for x0, b0, b1, x1 in pieces:
        if runs and runs[-1][1] == b0 and runs[-1][3] == b1 and runs[-1][2] >= x0:
            runs[-1][2] = max(runs[-1][2], x1)
        else:
            runs.append([x0, b0, x1, b1])
    drawn = [c.rect("diff.drawing", *r) for r in runs]
    row_lo = min(r[1] for r in drawn)
    row_hi = max(r[3] for r in drawn)
    contacts: dict[int, list[Rect]] = {}
    gates: dict[str, Rect] = {}
    for i, (x, it) in enumerate(zip(xs, items)):
        if it == "c":
            lo, hi = cband[i]
            contacts[x] = contact_column(c, x, lo, hi, t.nm("licon.5c"))
        elif it != BARE:
            gl, gr = gx[i]
            b0, b1 = band(it)
            g = (gl, b0, gr, b1)
            c.rect("poly.drawing", gl, row_lo - ext_lo, gr, row_hi + ext_hi)
            gates[it] = g
            c.devices.append(DrawnDevice(it, kind, g))
    bbox = (min(r[0] for r in drawn), row_lo, max(r[2] for r in drawn), row_hi)
    return Row(contacts, gates, bbox, drawn)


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
    licon.8 above and below). Returns (cut, pad). npc is the template's band, or the cell's own
    (template.frame(npc=...)); build.check_drawing checks licon.15 and licon.13 against it."""
    t = c.t
    h = t.nm("licon.1") // 2
    cut = c.rect("licon1.drawing", xc - h, yc - h, xc + h, yc + h)
    ex, ey = t.nm("licon.8a"), t.nm("licon.8")
    pad = c.rect("poly.drawing", xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)
    return cut, pad


# --- contacts and vias --------------------------------------------------------------------------

def diff_contact(c: Canvas, xc: int, yc: int, enclose: str = "x") -> tuple[Rect, Rect]:
    """One licon1 on diffusion centred at (xc, yc) and its li1 cover, li.5 past the cut on the two
    sides that `enclose` names ("x": left and right, "y": below and above). Returns (cut, li1)."""
    h = c.t.nm("licon.1") // 2
    e = c.t.nm("li.5")
    cut = c.rect("licon1.drawing", xc - h, yc - h, xc + h, yc + h)
    ex, ey = (e, 0) if enclose == "x" else (0, e)
    cover = c.rect("li1.drawing", xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)
    return cut, cover


def mcon(c: Canvas, xc: int, yc: int, enclose: str = "x") -> tuple[Rect, Rect]:
    """One mcon centred at (xc, yc) and its met1 pad: m1.5 past the cut on the two sides that
    `enclose` names, m1.4 on the other two. The li1 under it is the caller's. Returns (cut, pad)."""
    h = c.t.nm("ct.1") // 2
    e5, e4 = c.t.nm("m1.5"), c.t.nm("m1.4")
    ex, ey = (e5, e4) if enclose == "x" else (e4, e5)
    cut = c.rect("mcon.drawing", xc - h, yc - h, xc + h, yc + h)
    pad = c.rect("met1.drawing", xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)
    return cut, pad


def npc_over(c: Canvas, cuts: list[Rect]) -> list[Rect]:
    """npc over poly licons: each cut grown by licon.15, then boxes closer than npc.2 merged into
    their bounding box, so that no two npc shapes sit nearer than the rule allows."""
    grow, space = c.t.nm("licon.15"), c.t.nm("npc.2")
    boxes = [(x0 - grow, y0 - grow, x1 + grow, y1 + grow) for x0, y0, x1, y1 in cuts]
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                dx = max(a[0] - b[2], b[0] - a[2], 0)
                dy = max(a[1] - b[3], b[1] - a[3], 0)
                if dx < space and dy < space:
                    boxes[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    return [c.rect("npc.drawing", *b) for b in sorted(boxes)]
