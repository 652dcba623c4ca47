# ------------------------------------------------------------------------------------------
# draw.py   drawing pieces on the t16 grid, in nm
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field

from .rules import GRID_NM, RuleTable

Rect = tuple[int, int, int, int]


class DrawError(Exception):
    pass


# --- canvas ----------------------------------------------------------------------------------

def _box(x0, y0, x1, y1) -> Rect:
    for v in (x0, y0, x1, y1):
        if not isinstance(v, int):
            raise DrawError(f"coordinate {v!r} is not an integer nm")
    if x1 <= x0 or y1 <= y0:
        raise DrawError(f"empty rectangle {x0},{y0} {x1},{y1}")
    return (x0, y0, x1, y1)


@dataclass
class DrawnDevice:
    """A transistor as drawn, under its schematic device's name."""

    name:   str
    kind:   str                        # n or p
    gate:   Rect
    orient: str = "v"                  # v on a horizontal row, h on a vertical strip with W along x

    @property
    def w_nm(self) -> int:
        return self.gate[3] - self.gate[1] if self.orient == "v" else self.gate[2] - self.gate[0]

    @property
    def l_nm(self) -> int:
        return self.gate[2] - self.gate[0] if self.orient == "v" else self.gate[3] - self.gate[1]


@dataclass
class Canvas:
    name:    str
    table:   RuleTable
    width:   int = 0
    shapes:  list[tuple[str, Rect]] = field(default_factory=list)
    labels:  list[tuple[str, str, int, int]] = field(default_factory=list)
    pins:    dict[str, list[tuple[str, Rect]]] = field(default_factory=dict)
    pin_use: dict[str, str] = field(default_factory=dict)
    devices: list[DrawnDevice] = field(default_factory=list)

    def rect(self, layer: str, x0, y0, x1, y1) -> Rect:
        self.table.layer(layer)  # the layer must be in the table
        box = _box(x0, y0, x1, y1)
        self.shapes.append((layer, box))
        return box

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        self.table.layer(layer)
        self.labels.append((layer, text, x, y))

    def pin(self, net: str, metal: str, r: Rect, at: tuple[int, int] | None = None,
            use: str = "SIGNAL", label: bool = True) -> None:
        """Drawing and pin shapes; label=False adds a shape to a pin that is labelled already."""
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
        return [r for name, r in self.shapes if name == layer]


def snap_down(value: int, grid: int = GRID_NM) -> int:
    return value - value % grid


# --- contact rows ----------------------------------------------------------------------------

def contact_column(canvas: Canvas, xc: int, y0: int, y1: int, end_enc: int) -> list[Rect]:
    """licon1 cuts on x = xc, centred in y0 + end_enc .. y1 - end_enc; at least one."""
    size, space = canvas.table.nm("licon.1"), canvas.table.nm("licon.2")
    lo, hi = y0 + end_enc, y1 - end_enc
    count = (hi - lo + space) // (size + space)
    if count < 1:
        raise DrawError(f"{canvas.name}: no room for a licon between y = {y0} and {y1} nm")
    span = count * size + (count - 1) * space
    start = snap_down(lo + (hi - lo - span) // 2)
    half = size // 2
    cuts = []
    for i in range(count):
        y = start + i * (size + space)
        cuts.append(canvas.rect("licon1.drawing", xc - half, y, xc + half, y + size))
    return cuts


def mcon_row(canvas: Canvas, yc: int, x0: int, x1: int) -> list[Rect]:
    """mcon cuts on the vertical tracks between x0 and x1, centred on y = yc."""
    size = canvas.table.nm("ct.1")
    pitch, offset = canvas.table.nm("vtrack_pitch"), canvas.table.nm("vtrack_offset")
    half = size // 2
    cuts = []
    x = offset
    while x + half <= x1:
        if x - half >= x0:
            cuts.append(canvas.rect("mcon.drawing", x - half, yc - half, x + half, yc + half))
        x += pitch
    return cuts


# --- diffusion rows --------------------------------------------------------------------------

@dataclass
class Row:
    """Where a diffusion row's contacts and gates landed."""

    contacts: dict[int, list[Rect]]                     # x centre -> licon cuts
    gates:    dict[str, Rect]                           # device name -> gate rectangle
    diff:     Rect                                      # the row's bounding box
    runs:     list[Rect] = field(default_factory=list)  # diffusion rectangles, left to right


BARE = "-"  # diffusion_row item for bare diffusion between gates in series, with no contact


def long_gate_pitch(table: RuleTable, L: int) -> int:
    """Contact centre to contact centre around a gate of length L."""
    if L == table.nm("gate_length"):
        return table.nm("poly_pitch")
    # The pitch holds licon.1, licon.11 on both sides and L, rounded up to whole sites. That is
    # 1.38 um for L = 1.0 um.
    need = table.nm("licon.1") + 2 * table.nm("licon.11") + L
    site = table.nm("site_width")
    return -(-need // site) * site


def _is_gate(item: str) -> bool:
    return item not in ("c", BARE)


class _RowPlan:
    """One diffusion_row call: its items and the rule values that place them."""

    def __init__(self, canvas: Canvas, kind: str, y0: int, w: int, items: list[str],
                 widths: dict[str, int], lengths: dict[str, int]):
        table = canvas.table
        self.canvas  = canvas
        self.kind    = kind
        self.y0      = y0
        self.w       = w
        self.items   = items
        self.widths  = widths
        self.lengths = lengths

        # rule values
        self.half_pitch  = table.nm("poly_pitch") // 2
        self.gate_length = table.nm("gate_length")
        self.cut         = table.nm("licon.1")
        self.poly7       = table.nm("poly.7")
        self.poly4       = table.nm("poly.4")
        self.licon11     = table.nm("licon.11")
        self.reach       = self.cut // 2 + table.nm("licon.5a")   # diffusion past a column's centre

    def length(self, item: str) -> int:
        L = self.lengths.get(item, self.gate_length)
        if L < self.gate_length or L % GRID_NM:
            raise DrawError(f"{self.canvas.name}: {item} L = {L} nm: the row draws {self.gate_length} nm or "
                            f"a longer gate on the {GRID_NM} nm grid")
        return L

    def width(self, item: str) -> int:
        width = self.widths.get(item, self.w)
        if width < self.cut + 2 * self.canvas.table.nm("licon.5c"):
            raise DrawError(f"{self.canvas.name}: {item}: diffusion {width} nm is too narrow for a contact")
        return width

    def band(self, item: str) -> tuple[int, int]:
        # The n row is aligned at its bottom y0 and the p row at its top y0 + w.
        width = self.width(item)
        if self.kind == "n":
            return (self.y0, self.y0 + width)
        return (self.y0 + self.w - width, self.y0 + self.w)

    def neighbours(self, i: int) -> list[str]:
        return [self.items[j] for j in (i - 1, i + 1) if 0 <= j < len(self.items)]

    def widest(self, i: int) -> int:
        return max(self.width(g) for g in self.neighbours(i))

    def step_at(self, i: int) -> bool:
        return self.items[i] == "c" and len({self.band(g) for g in self.neighbours(i)}) > 1


def _check_arguments(plan: _RowPlan, gate_ext: tuple[int, int]) -> None:
    canvas, items = plan.canvas, plan.items
    ext_lo, ext_hi = gate_ext
    if min(ext_lo, ext_hi) < canvas.table.nm("poly.8"):
        raise DrawError(f"{canvas.name}: poly ends {gate_ext} nm past the diffusion, under poly.8")
    if plan.kind not in ("n", "p"):
        raise DrawError(f"{canvas.name}: diffusion row kind {plan.kind!r} is not n or p")
    if not items:
        raise DrawError(f"{canvas.name}: an empty diffusion row")
    gates = [item for item in items if _is_gate(item)]
    if not gates:
        raise DrawError(f"{canvas.name}: a diffusion row without a gate: {items}")
    for name in list(plan.widths) + list(plan.lengths):
        if name not in gates:
            raise DrawError(f"{canvas.name}: {name} has a width or length but is not in the row {items}")

    # licon.11 between contact and gate
    if plan.half_pitch - plan.gate_length // 2 - plan.cut // 2 < plan.licon11:
        raise DrawError(f"{canvas.name}: the poly pitch leaves less than licon.11 between contact and gate")


def _check_sequence(plan: _RowPlan) -> None:
    canvas, items = plan.canvas, plan.items
    for a, b in zip(items, items[1:]):
        if not _is_gate(a) and not _is_gate(b):
            raise DrawError(f"{canvas.name}: items {a!r} and {b!r} side by side in {items}")
        if _is_gate(a) and _is_gate(b):
            raise DrawError(f"{canvas.name}: gates {a} and {b} side by side; put 'c' or {BARE!r} between")

    # bare diffusion
    for i, item in enumerate(items):
        if item != BARE:
            continue
        if i == 0 or i == len(items) - 1:
            raise DrawError(f"{canvas.name}: bare diffusion at an end of the row {items}")
        for g in (items[i - 1], items[i + 1]):
            if plan.length(g) != plan.gate_length:
                raise DrawError(f"{canvas.name}: bare diffusion beside {g}, a gate longer than "
                                f"{plan.gate_length} nm; a long gate needs contacts on both sides")
        gap = 2 * plan.half_pitch - plan.gate_length
        if gap < max(plan.poly7, canvas.table.nm("poly.2")):
            raise DrawError(f"{canvas.name}: gates in series on the poly pitch are {gap} nm apart, "
                            f"under poly.7 or poly.2")
        if plan.band(items[i - 1]) != plan.band(items[i + 1]):
            raise DrawError(f"{canvas.name}: a width step across bare diffusion between "
                            f"{items[i - 1]} and {items[i + 1]}; steps sit on contacts")


def _centres(plan: _RowPlan, x_first: int) -> list[int]:
    # half-pitch steps from x_first
    centres = [x_first]
    for a, b in zip(plan.items, plan.items[1:]):
        gate = a if _is_gate(a) else b
        centres.append(centres[-1] + long_gate_pitch(plan.canvas.table, plan.length(gate)) // 2)
    return centres


def _column_bands(plan: _RowPlan, centres: list[int]) -> dict[int, tuple[int, int]]:
    # column bands from the gates beside them
    bands: dict[int, tuple[int, int]] = {}
    for i, item in enumerate(plan.items):
        if item != "c":
            continue
        beside = [plan.band(g) for g in plan.neighbours(i)]
        lo, hi = min(b[0] for b in beside), max(b[1] for b in beside)
        if any(b != (lo, hi) and not (b[0] >= lo and b[1] <= hi) for b in beside):
            raise DrawError(f"{plan.canvas.name}: the widths beside the contact at x = {centres[i]} nm "
                            f"do not nest")
        bands[i] = (lo, hi)
    return bands


def _gate_spans(plan: _RowPlan, centres: list[int]) -> dict[int, tuple[int, int]]:
    # A long gate beside a width step moves inside its pitch away from the step, the slack shared
    # evenly between poly.4 at the step and licon.11 on its other side.
    canvas, items = plan.canvas, plan.items
    spans: dict[int, tuple[int, int]] = {}
    for i, item in enumerate(items):
        if not _is_gate(item):
            continue
        L = plan.length(item)
        if L == plan.gate_length:
            spans[i] = (centres[i] - L // 2, centres[i] + L // 2)
            continue

        # limits from the contacts on either side
        lo = hi = None
        for j, side in ((i - 1, -1), (i + 1, 1)):
            if j < 0 or j >= len(items):
                continue
            if items[j] != "c":
                raise DrawError(f"{canvas.name}: long gate {item} needs a contact on both sides")
            xc = centres[j]
            edge = xc - side * (plan.cut // 2 + plan.licon11)
            if plan.step_at(j) and plan.width(item) < plan.widest(j):
                step = xc - side * plan.reach                        # the wider diffusion's end
                edge = max(edge, step + plan.poly4) if side < 0 else min(edge, step - plan.poly4)
            if side < 0:
                lo = edge
            else:
                hi = edge
        if lo is None and hi is None:
            raise DrawError(f"{canvas.name}: long gate {item} alone in its row")
        if lo is None:
            lo = hi - L
        if hi is None:
            hi = lo + L

        # centred in the slack
        free = hi - lo - L
        if free < 0:
            raise DrawError(f"{canvas.name}: long gate {item} (L = {L} nm) does not fit between its contacts "
                            f"at x = {centres[i - 1]} and {centres[i + 1]} nm with licon.11 and poly.4")
        x0 = lo + snap_down(free // 2)
        spans[i] = (x0, x0 + L)
    return spans


def _check_steps(plan: _RowPlan, centres: list[int], spans: dict[int, tuple[int, int]]) -> None:
    # A width step sits on a shared contact. The wider gate's diffusion covers the column plus
    # licon.5a, the narrower gate's poly keeps poly.4 from it, and the wider gate keeps poly.7 of
    # diffusion. A step beside a gate on the poly pitch does not fit.
    canvas, items, reach = plan.canvas, plan.items, plan.reach
    for i in range(len(items)):
        if not plan.step_at(i):
            continue
        xc = centres[i]
        for j, side in ((i - 1, -1), (i + 1, 1)):
            gate = items[j]
            near = spans[j][1] if side < 0 else spans[j][0]
            if plan.width(gate) == plan.widest(i):
                end = xc - side * reach                  # the far side of the column, seen from the gate
                if -side * (end - near) < plan.poly7:
                    raise DrawError(f"{canvas.name}: width step at the contact at x = {xc} nm: {gate} keeps "
                                    f"{-side * (end - near)} nm of diffusion, under poly.7 = "
                                    f"{plan.poly7} nm")
            else:
                end = xc + side * reach                  # the wider diffusion's end, on the gate's side
                if side * (near - end) < plan.poly4:
                    raise DrawError(f"{canvas.name}: width step at the contact at x = {xc} nm: {gate}'s poly "
                                    f"is {side * (near - end)} nm from the wider diffusion, under "
                                    f"poly.4 = {plan.poly4} nm")


def _diffusion_runs(plan: _RowPlan, centres: list[int],
                    spans: dict[int, tuple[int, int]]) -> list[list[int]]:
    # Each gate gets one piece. It reaches the far side of its contacts (the step's end where the
    # gate is the narrower), poly.7 past a gate that ends the row, or the middle of bare diffusion.
    items, reach = plan.items, plan.reach
    pieces = []
    for i, item in enumerate(items):
        if not _is_gate(item):
            continue
        ends = []
        for j, side in ((i - 1, -1), (i + 1, 1)):
            if j < 0 or j >= len(items):
                ends.append(spans[i][0] - plan.poly7 if side < 0 else spans[i][1] + plan.poly7)
            elif items[j] == BARE:
                ends.append(centres[j])
            else:
                narrower = plan.width(item) < plan.widest(j)
                ends.append(centres[j] + side * (-reach if narrower else reach))
        pieces.append((ends[0], *plan.band(item), ends[1]))

    # pieces joined where their bands agree
    runs: list[list[int]] = []
    for x0, b0, b1, x1 in pieces:
        if runs and runs[-1][1] == b0 and runs[-1][3] == b1 and runs[-1][2] >= x0:
            runs[-1][2] = max(runs[-1][2], x1)
        else:
            runs.append([x0, b0, x1, b1])
    return runs


def _draw_row(plan: _RowPlan, centres: list[int], bands: dict[int, tuple[int, int]],
              spans: dict[int, tuple[int, int]], runs: list[list[int]],
              gate_ext: tuple[int, int]) -> Row:
    canvas = plan.canvas
    ext_lo, ext_hi = gate_ext
    drawn = [canvas.rect("diff.drawing", *r) for r in runs]
    row_lo = min(r[1] for r in drawn)
    row_hi = max(r[3] for r in drawn)

    # contact columns and gates, left to right
    contacts: dict[int, list[Rect]] = {}
    gates: dict[str, Rect] = {}
    for i, (x, item) in enumerate(zip(centres, plan.items)):
        if item == "c":
            lo, hi = bands[i]
            contacts[x] = contact_column(canvas, x, lo, hi, canvas.table.nm("licon.5c"))
        elif item != BARE:
            left, right = spans[i]
            bottom, top = plan.band(item)
            gate = (left, bottom, right, top)
            canvas.rect("poly.drawing", left, row_lo - ext_lo, right, row_hi + ext_hi)
            gates[item] = gate
            canvas.devices.append(DrawnDevice(item, plan.kind, gate))
    bbox = (min(r[0] for r in drawn), row_lo, max(r[2] for r in drawn), row_hi)
    return Row(contacts, gates, bbox, drawn)


def diffusion_row(canvas: Canvas, kind: str, y0: int, w: int, x_first: int, items: list[str],
                  gate_ext: tuple[int, int], widths: dict[str, int] | None = None,
                  lengths: dict[str, int] | None = None) -> Row:
    """A shared source/drain stripe: items left to right, 'c' a contact column, BARE or a gate."""
    # The first item sits at x_first. widths and lengths (nm) give a device its own W or a longer
    # L. gate_ext is how far gate poly runs below and above the row's diffusion, at least poly.8.
    plan = _RowPlan(canvas, kind, y0, w, items, widths or {}, lengths or {})
    _check_arguments(plan, gate_ext)
    _check_sequence(plan)
    centres = _centres(plan, x_first)
    bands = _column_bands(plan, centres)
    spans = _gate_spans(plan, centres)
    _check_steps(plan, centres, spans)
    runs = _diffusion_runs(plan, centres, spans)
    return _draw_row(plan, centres, bands, spans, runs, gate_ext)


# --- contacts and vias -----------------------------------------------------------------------

def li1_over_column(canvas: Canvas, cuts: list[Rect], left: int = 0, right: int = 0,
                    down_to: int | None = None, up_to: int | None = None, ends: int | None = None) -> Rect:
    """ends (li.5 by default) beyond the end cuts, left and right beyond the sides, stretched to
    down_to and up_to."""
    enc = canvas.table.nm("li.5")
    if ends is None:
        ends = enc
    elif ends < enc and min(left, right) < enc:
        raise DrawError(f"{canvas.name}: li1 over a contact column ends {ends} nm past its cuts "
                        f"without li.5 = {enc} nm on both sides")
    x0 = min(r[0] for r in cuts) - left
    x1 = max(r[2] for r in cuts) + right
    y0 = min(r[1] for r in cuts) - ends
    y1 = max(r[3] for r in cuts) + ends
    if down_to is not None:
        y0 = min(y0, down_to)
    if up_to is not None:
        y1 = max(y1, up_to)
    return canvas.rect("li1.drawing", x0, y0, x1, y1)


def poly_contact(canvas: Canvas, xc: int, yc: int) -> tuple[Rect, Rect]:
    """A licon1 on poly and its pad, licon.8a left and right, licon.8 above and below."""
    # This draws no npc. The template's band or the cell's own npc covers the cut, and
    # build.check_npc checks it on the finished cell.
    table = canvas.table
    half = table.nm("licon.1") // 2
    cut = canvas.rect("licon1.drawing", xc - half, yc - half, xc + half, yc + half)
    past_x, past_y = table.nm("licon.8a"), table.nm("licon.8")
    pad = canvas.rect("poly.drawing", xc - half - past_x, yc - half - past_y, xc + half + past_x,
                      yc + half + past_y)
    return cut, pad


def diff_contact(canvas: Canvas, xc: int, yc: int, enclose: str = "x") -> tuple[Rect, Rect]:
    """A licon1 on diffusion and its li1, li.5 past the cut along x or along y."""
    half = canvas.table.nm("licon.1") // 2
    enclosure = canvas.table.nm("li.5")
    cut = canvas.rect("licon1.drawing", xc - half, yc - half, xc + half, yc + half)
    past_x, past_y = (enclosure, 0) if enclose == "x" else (0, enclosure)
    cover = canvas.rect("li1.drawing", xc - half - past_x, yc - half - past_y, xc + half + past_x,
                        yc + half + past_y)
    return cut, cover


def mcon(canvas: Canvas, xc: int, yc: int, enclose: str = "x") -> tuple[Rect, Rect]:
    """An mcon and its met1 pad (m1.5 along `enclose`, m1.4 across); the li1 is the caller's."""
    half = canvas.table.nm("ct.1") // 2
    along, across = canvas.table.nm("m1.5"), canvas.table.nm("m1.4")
    past_x, past_y = (along, across) if enclose == "x" else (across, along)
    cut = canvas.rect("mcon.drawing", xc - half, yc - half, xc + half, yc + half)
    pad = canvas.rect("met1.drawing", xc - half - past_x, yc - half - past_y, xc + half + past_x,
                      yc + half + past_y)
    return cut, pad


def npc_over(canvas: Canvas, cuts: list[Rect]) -> list[Rect]:
    """npc over poly licons: each cut grown by licon.15, boxes nearer than npc.2 merged."""
    grow, space = canvas.table.nm("licon.15"), canvas.table.nm("npc.2")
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
    return [canvas.rect("npc.drawing", *b) for b in sorted(boxes)]
