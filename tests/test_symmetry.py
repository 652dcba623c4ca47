# ------------------------------------------------------------------------------------------
# test_symmetry.py   ks_sablxor2's pair areas, a lengthened copy, garbled input
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from kappa_slice import build, rules, symmetry
from kappa_slice.draw import Canvas, Rect

ROOT  = Path(__file__).resolve().parents[1]
CELL  = "ks_sablxor2"
EXTRA = 100                            # nm added to one li1 stub

# pair and layer that differ on the drawn cell: listed misses (tests/misses.md)
MISSES = {
    (("dx", "dy"), "li1"):  "dx crosses dy at the axis in li1 while dy hops over it in met1, so dx has "
                            "691900 nm2 of li1 and dy 547400 nm2",
    (("A", "A_N"), "li1"):  "A has one li1 pad at the axis, A_N a contact cover and a run to its pin on "
                            "each half: 164900 against 593300 nm2",
    (("A", "A_N"), "poly"): "A has one poly line across the legs, A_N a line out to a poly contact on "
                            "each half: 291600 against 376200 nm2",
}


def cases() -> list:
    params = []
    for pair in symmetry.PAIRS:
        for layer in symmetry.COMPARED:
            reason = MISSES.get((pair, layer))
            marks = [pytest.mark.xfail(strict=True, reason=f"listed miss (tests/misses.md): {reason}")
                     ] if reason else []
            params.append(pytest.param(pair, layer, marks=marks, id=f"{pair[0]}/{pair[1]}-{layer}"))
    return params


def drawn() -> tuple[Canvas, object]:
    table = rules.load(ROOT / "rules/t16.py")
    canvas, schematic, _ = build.draw_cell(CELL, table, ROOT)
    return canvas, schematic


def row(rows: list[symmetry.Comparison], pair: tuple[str, str], layer: str) -> symmetry.Comparison:
    (found,) = [r for r in rows if (r.true_net, r.false_net) == pair and r.layer == layer]
    return found


@pytest.fixture(scope="module")
def rows() -> list[symmetry.Comparison]:
    canvas, schematic = drawn()
    return symmetry.compare(canvas, schematic)


# --- the drawn cell -----------------------------------------------------------------------

def test_report_covers_every_pair_and_layer(rows):
    print("\n" + symmetry.report(rows))
    pairs = {((r.true_net, r.false_net), r.layer) for r in rows}
    assert pairs == {(p, layer) for p in symmetry.PAIRS for layer in symmetry.COMPARED}


@pytest.mark.parametrize("pair, layer", cases())
def test_pair_agrees(rows, pair, layer):
    r = row(rows, pair, layer)
    assert r.agrees, symmetry.report([r])


# --- a copy with one li1 stub lengthened --------------------------------------------------

def _gap(a: Rect, b: Rect) -> float:
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def lengthen_one(canvas: Canvas, schematic, net: str) -> int:
    """Lengthen one li1 rectangle of net by EXTRA nm at one end; returns the area added."""
    nets, names = symmetry.name_nets(canvas, schematic)
    space = canvas.table.nm("li.3")
    below = [shape for layer in ("licon1.drawing", "mcon.drawing", "poly.drawing", "diff.drawing")
             for shape in canvas.on(layer)]
    li1 = [(r, {names[n] for n in nets.roots("li1", r)}) for r in canvas.on("li1.drawing")]
    for k, (layer, r) in enumerate(canvas.shapes):
        if layer != "li1.drawing" or {names[n] for n in nets.roots("li1", r)} != {net}:
            continue
        x0, y0, x1, y1 = r
        for grown, added in (((x0, y0, x1 + EXTRA, y1), (x1, y0, x1 + EXTRA, y1)),
                             ((x0 - EXTRA, y0, x1, y1), (x0 - EXTRA, y0, x0, y1)),
                             ((x0, y0, x1, y1 + EXTRA), (x0, y1, x1, y1 + EXTRA)),
                             ((x0, y0 - EXTRA, x1, y1), (x0, y0 - EXTRA, x1, y0))):
            # touching nothing, and li.3 clear of other nets
            if any(_gap(added, s) == 0 for s in below):
                continue
            if any(_gap(added, s) == 0 or (owners != {net} and _gap(added, s) < space)
                   for s, owners in li1 if s != r):
                continue
            canvas.shapes[k] = (layer, grown)
            return (added[2] - added[0]) * (added[3] - added[1])
    raise AssertionError(f"no li1 rectangle of {net} can grow by {EXTRA} nm on its own")


def test_lengthened_stub_differs():
    canvas, schematic = drawn()
    added = lengthen_one(canvas, schematic, "sx")
    rows = symmetry.compare(canvas, schematic)
    r = row(rows, ("sx", "sy"), "li1")
    assert not r.agrees and r.difference == added
    assert row(rows, ("sx", "sy"), "poly").agrees and row(rows, ("sx", "sy"), "diff").agrees


# --- garbled or missing input -------------------------------------------------------------

def test_missing_net_of_a_pair():
    canvas, schematic = drawn()
    with pytest.raises(symmetry.SymmetryError, match="nosuchnet is not in the drawing"):
        symmetry.compare(canvas, schematic, pairs=(("sx", "nosuchnet"),))


def test_device_not_in_schematic():
    canvas, schematic = drawn()
    canvas.devices[0] = replace(canvas.devices[0], name="MNOSUCH")
    with pytest.raises(symmetry.SymmetryError, match="drawn device MNOSUCH is not in the schematic"):
        symmetry.compare(canvas, schematic)


def test_schematic_device_not_drawn():
    canvas, schematic = drawn()
    gone = canvas.devices.pop()
    with pytest.raises(symmetry.SymmetryError, match=f"schematic device {gone.name} is not drawn"):
        symmetry.compare(canvas, schematic)


def test_label_off_its_layer():
    canvas, schematic = drawn()
    k = next(i for i, lab in enumerate(canvas.labels) if lab[1] == "X")
    canvas.labels[k] = ("li1.label", "X", -1000, -1000)
    with pytest.raises(symmetry.SymmetryError, match="label X at -1000,-1000 lies on no li1 shape"):
        symmetry.compare(canvas, schematic)


def test_pins_shorted():
    canvas, schematic = drawn()
    x_pin = next(r for net, shapes in canvas.pins.items() if net == "X" for _, r in shapes)
    canvas.rect("li1.drawing", x_pin[0], x_pin[1], x_pin[2] + 1000, x_pin[1] + 170)
    with pytest.raises(symmetry.SymmetryError, match="label Y is net Y, but .* is X already"):
        symmetry.compare(canvas, schematic)


def test_floating_shape():
    canvas, schematic = drawn()
    canvas.rect("li1.drawing", -1000, 2000, -800, 2200)
    with pytest.raises(symmetry.SymmetryError, match="the li1 at -1000,2000 joins no named net"):
        symmetry.compare(canvas, schematic)


def test_poly_over_diffusion_without_device():
    canvas, schematic = drawn()
    strip = next(r for r in canvas.on("diff.drawing") if r[3] - r[1] > 1000)
    x, y = (strip[0] + strip[2]) // 2, strip[1] + 40
    canvas.rect("poly.drawing", strip[0] - 200, y, strip[2] + 200, y + 50)
    with pytest.raises(symmetry.SymmetryError, match="where no device is drawn"):
        symmetry.compare(canvas, schematic)
