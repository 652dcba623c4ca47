# ------------------------------------------------------------------------------------------
# symmetry.py   per-net layer areas of true and false halves
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from bisect import bisect_left, bisect_right
from dataclasses import dataclass

from .draw import Canvas, DrawnDevice, Rect
from .pairs import SABLXOR2_PAIRS
from .rules import GRID_NM
from .spice import Subckt

# ks_sablxor2's true and false nets
# A and A_N are compared although the mirror does not swap them.
PAIRS = SABLXOR2_PAIRS

# compared layers, as keys of net_areas()
COMPARED = ("li1", "poly", "diff")

# Every drawn edge sits on the grid, so every area is a whole number of grid squares and mirrored
# shapes give equal areas. One square of slack still catches an edge moved by a single grid step.
AREA_TOLERANCE_NM2 = GRID_NM * GRID_NM

# conducting layer of each label layer
# Body labels name wells, which carry no compared shape.
LABEL_LAYERS = {"li1.label": "li1", "met1.label": "met1"}
BODY_LABELS  = {"pwell.label", "nwell.label"}

# layers that each cut joins
CUTS = {
    "licon1.drawing": ("diff", "poly", "li1"),
    "mcon.drawing":   ("li1", "met1"),
}


class SymmetryError(Exception):
    pass


# --- merged regions -------------------------------------------------------------------------

class Region:
    """Rectangles merged on the grid of their own edges."""

    def __init__(self, rects: list[Rect], holes: list[Rect] = (), within: list[Rect] | None = None):
        every = [*rects, *holes, *(within or [])]
        self.xs = sorted({v for r in every for v in (r[0], r[2])})
        self.ys = sorted({v for r in every for v in (r[1], r[3])})

        # covered cells
        covered: set[tuple[int, int]] = set()
        for r in rects:
            covered |= self._inside(r)
        for r in holes:
            covered -= self._inside(r)
        if within is not None:
            kept: set[tuple[int, int]] = set()
            for r in within:
                kept |= self._inside(r)
            covered &= kept

        # pieces by flood fill
        # Cells join edge to edge, and a corner alone joins nothing.
        self.piece: dict[tuple[int, int], int] = {}
        self.count = 0
        for start in sorted(covered):
            if start in self.piece:
                continue
            stack = [start]
            self.piece[start] = self.count
            while stack:
                i, j = stack.pop()
                for cell in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
                    if cell in covered and cell not in self.piece:
                        self.piece[cell] = self.count
                        stack.append(cell)
            self.count += 1

        # piece areas
        self.areas = [0] * self.count
        for (i, j), p in self.piece.items():
            self.areas[p] += (self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j])

    def _inside(self, r: Rect) -> set[tuple[int, int]]:
        i0, i1 = bisect_left(self.xs, r[0]), bisect_left(self.xs, r[2])
        j0, j1 = bisect_left(self.ys, r[1]), bisect_left(self.ys, r[3])
        return {(i, j) for i in range(i0, i1) for j in range(j0, j1)}

    def overlapping(self, r: Rect) -> set[int]:
        """Pieces that share a positive area with r; r's edges need not lie on the region's grid."""
        i0 = max(bisect_right(self.xs, r[0]) - 1, 0)
        j0 = max(bisect_right(self.ys, r[1]) - 1, 0)
        found = set()
        for i in range(i0, len(self.xs) - 1):
            if self.xs[i] >= r[2]:
                break
            if self.xs[i + 1] <= r[0]:
                continue
            for j in range(j0, len(self.ys) - 1):
                if self.ys[j] >= r[3]:
                    break
                if self.ys[j + 1] > r[1] and (i, j) in self.piece:
                    found.add(self.piece[i, j])
        return found

    def at(self, x: int, y: int) -> set[int]:
        """Pieces whose closed outline holds the point (x, y): those under one of its four unit squares."""
        found = set()
        for dx in (-1, 0):
            for dy in (-1, 0):
                found |= self.overlapping((x + dx, y + dy, x + dx + 1, y + dy + 1))
        return found

    def first_cell(self, index: int) -> tuple[int, int]:
        i, j = min(cell for cell, q in self.piece.items() if q == index)
        return self.xs[i], self.ys[j]


# --- connectivity ---------------------------------------------------------------------------

class Nets:
    """Pieces of diffusion (cut by gates), poly, li1 and met1 joined through licon1 and mcon."""

    def __init__(self, canvas: Canvas):
        active = canvas.on("diff.drawing") + canvas.on("tap.drawing")
        poly = canvas.on("poly.drawing")
        self.layers = {
            "diff": Region(active, holes=poly),
            "poly": Region(poly),
            "li1":  Region(canvas.on("li1.drawing")),
            "met1": Region(canvas.on("met1.drawing")),
        }
        self.gates = Region(poly, within=active)
        self.parent: dict[tuple[str, int], tuple[str, int]] = {}
        for layer, region in self.layers.items():
            for p in range(region.count):
                self.parent[layer, p] = (layer, p)

        # joins through cuts
        for cut_layer, joined in CUTS.items():
            for cut in canvas.on(cut_layer):
                nodes = [(layer, p) for layer in joined for p in self.layers[layer].overlapping(cut)]
                for node in nodes[1:]:
                    self.join(nodes[0], node)

    def root(self, node: tuple[str, int]) -> tuple[str, int]:
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a: tuple[str, int], b: tuple[str, int]) -> None:
        root_a, root_b = self.root(a), self.root(b)
        if root_a != root_b:
            self.parent[max(root_a, root_b)] = min(root_a, root_b)

    def roots(self, layer: str, r: Rect) -> set[tuple[str, int]]:
        return {self.root((layer, p)) for p in self.layers[layer].overlapping(r)}

    def where(self, node: tuple[str, int]) -> str:
        layer, index = node
        x, y = self.layers[layer].first_cell(index)
        return f"{layer} at {x},{y}"


def _sides(d: DrawnDevice) -> tuple[Rect, Rect]:
    """One-nm strips just outside the gate's two source/drain edges."""
    x0, y0, x1, y1 = d.gate
    if d.orient == "v":
        return (x0 - 1, y0, x0, y1), (x1, y0, x1 + 1, y1)
    if d.orient == "h":
        return (x0, y0 - 1, x1, y0), (x0, y1, x1, y1 + 1)
    raise SymmetryError(f"{d.name}: gate orientation {d.orient!r} is neither v nor h")


# --- naming ---------------------------------------------------------------------------------

class Naming:
    def __init__(self, cell: str, nets: Nets):
        self.cell = cell
        self.nets = nets
        self.name: dict[tuple[str, int], str] = {}

    def give(self, node: tuple[str, int], name: str, why: str) -> None:
        root = self.nets.root(node)
        have = self.name.setdefault(root, name)
        if have != name:
            raise SymmetryError(f"{self.cell}: {why} is net {name}, but the {self.nets.where(root)} "
                                f"is {have} already")


def name_nets(canvas: Canvas, schematic: Subckt) -> tuple[Nets, dict[tuple[str, int], str]]:
    """Every net of the drawing named from the pin labels and the devices' schematic nets."""
    nets = Nets(canvas)
    naming = Naming(canvas.name, nets)

    # pins by their labels
    for layer, text, x, y in canvas.labels:
        if layer in BODY_LABELS:
            continue
        if layer not in LABEL_LAYERS:
            raise SymmetryError(f"{canvas.name}: label {text} is on {layer}, not on li1 or met1")
        pieces = nets.layers[LABEL_LAYERS[layer]].at(x, y)
        if not pieces:
            raise SymmetryError(f"{canvas.name}: label {text} at {x},{y} lies on no "
                                f"{LABEL_LAYERS[layer]} shape")
        for p in pieces:
            naming.give((LABEL_LAYERS[layer], p), text, f"label {text}")

    # drawn devices against the schematic
    wanted = {d.name: d for d in schematic.devices}
    drawn = {d.name for d in canvas.devices}
    for d in canvas.devices:
        if d.name not in wanted:
            raise SymmetryError(f"{canvas.name}: drawn device {d.name} is not in the schematic "
                                f"{schematic.name}")
    for name in wanted:
        if name not in drawn:
            raise SymmetryError(f"{canvas.name}: schematic device {name} is not drawn")

    # gate regions under devices
    under_devices = set().union(*(nets.gates.overlapping(d.gate) for d in canvas.devices))
    for p in range(nets.gates.count):
        if p not in under_devices:
            x, y = nets.gates.first_cell(p)
            raise SymmetryError(f"{canvas.name}: poly crosses diffusion at {x},{y} where no device is drawn")

    # gate nets
    pending = []
    for d in canvas.devices:
        want = wanted[d.name]
        gate = nets.roots("poly", d.gate)
        if len(gate) != 1:
            raise SymmetryError(f"{canvas.name}: {d.name}'s gate lies on {len(gate)} poly nets, not one")
        naming.give(gate.pop(), want.g, f"{d.name}'s gate")
        sides = [nets.roots("diff", r) for r in _sides(d)]
        for side in sides:
            if len(side) != 1:
                raise SymmetryError(f"{canvas.name}: {d.name} has {len(side)} diffusion nets on one side "
                                    f"of its gate, not one")
        pending.append((d.name, want.d, want.s, [side.pop() for side in sides]))

    # source and drain nets
    progress = True
    while pending and progress:
        progress = False
        for item in list(pending):
            name, drain, source, sides = item
            have = [naming.name.get(nets.root(s)) for s in sides]
            for net in have:
                if net is not None and net not in (drain, source):
                    raise SymmetryError(f"{canvas.name}: {name} joins net {net}; the schematic has "
                                        f"{drain} and {source}")
            if have == [None, None] and drain != source:
                continue
            if None not in have:
                if sorted(have) != sorted((drain, source)):
                    raise SymmetryError(f"{canvas.name}: {name} joins {have[0]} and {have[1]}; the "
                                        f"schematic has {drain} and {source}")
            for k, s in enumerate(sides):
                other = have[1 - k]
                if have[k] is None:
                    net = drain if other is None else (source if other == drain else drain)
                    naming.give(s, net, f"{name}'s source or drain")
            pending.remove(item)
            progress = True
    if pending:
        names = ", ".join(item[0] for item in pending)
        raise SymmetryError(f"{canvas.name}: cannot tell source from drain of {names}")

    # each net drawn in one piece
    seen: dict[str, tuple[str, int]] = {}
    for node in nets.parent:
        root = nets.root(node)
        if root not in naming.name:
            raise SymmetryError(f"{canvas.name}: the {nets.where(root)} joins no named net")
        name = naming.name[root]
        if seen.setdefault(name, root) != root:
            raise SymmetryError(f"{canvas.name}: net {name} is drawn apart, at the {nets.where(seen[name])} "
                                f"and the {nets.where(root)}")
    return nets, naming.name


# --- areas and pairs ------------------------------------------------------------------------

def net_areas(canvas: Canvas, schematic: Subckt) -> dict[str, dict[str, int]]:
    """Net name -> layer -> merged area in nm^2 (diffusion without its gates, poly with them)."""
    nets, names = name_nets(canvas, schematic)
    areas: dict[str, dict[str, int]] = {n: dict.fromkeys(nets.layers, 0) for n in names.values()}
    for layer, region in nets.layers.items():
        for p in range(region.count):
            areas[names[nets.root((layer, p))]][layer] += region.areas[p]
    return areas


@dataclass(frozen=True)
class Comparison:
    true_net:   str
    false_net:  str
    layer:      str
    true_area:  int
    false_area: int

    @property
    def difference(self) -> int:
        return self.true_area - self.false_area

    @property
    def agrees(self) -> bool:
        return abs(self.difference) <= AREA_TOLERANCE_NM2


def compare(canvas: Canvas, schematic: Subckt, pairs=PAIRS) -> list[Comparison]:
    """Each pair's areas on each compared layer; a net missing from the drawing is an error."""
    areas = net_areas(canvas, schematic)
    rows = []
    for true_net, false_net in pairs:
        for net in (true_net, false_net):
            if net not in areas:
                raise SymmetryError(f"{canvas.name}: net {net} is not in the drawing")
        for layer in COMPARED:
            rows.append(Comparison(true_net, false_net, layer, areas[true_net][layer],
                                   areas[false_net][layer]))
    return rows


def report(rows: list[Comparison]) -> str:
    lines = [f"{'pair':<10} {'layer':<5} {'true nm2':>10} {'false nm2':>10} {'diff nm2':>9}"]
    for r in rows:
        mark = "" if r.agrees else "  differs"
        lines.append(f"{r.true_net + '/' + r.false_net:<10} {r.layer:<5} {r.true_area:>10} "
                     f"{r.false_area:>10} {r.difference:>9}{mark}")
    return "\n".join(lines)
