# ------------------------------------------------------------------------------------------
# test_lef.py   LEF pins as their nets' metal, and ks_inv_2's A pin
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from kappa_slice import build, rules, views
from kappa_slice.draw import DrawError, li1_over_column

ROOT = Path(__file__).resolve().parents[1]

# met1 tracks of t16 in nm, and the mcon an access via drops on a li1 pin
TRACK_OFFSET = 170
TRACK_PITCH  = 340
MCON_HALF    = 85


@pytest.fixture(scope="module")
def table():
    return rules.load(ROOT / "rules/t16.py")


def block(text: str, head: str, end: str) -> list[tuple[str, tuple[int, ...]]]:
    """LAYER and RECT lines between a line equal to head and the next line equal to end."""
    lines = text.splitlines()
    start = lines.index(head)
    stop = lines.index(end, start)
    shapes, layer = [], None
    for line in lines[start:stop]:
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            shapes.append((layer, tuple(round(float(v) * 1000) for v in words[1:5])))
    return shapes


# --- LEF pins as their nets' metal -----------------------------------------------------------

def test_pin_writes_its_own_metal(table):
    canvas, schematic, module = build.draw_cell("ks_inv_2", table, ROOT)

    # a li1 stub, an mcon and a met1 strap on Y, none of them a pin shape
    stub = canvas.rect("li1.drawing", 835, 4900, 1000, 5100)
    canvas.rect("mcon.drawing", 950, 2465, 1120, 2635)
    strap = canvas.rect("met1.drawing", 890, 2405, 1180, 2695)
    text = views.lef_text(canvas, schematic, module.PINS)

    # every li1 and met1 rectangle of Y is its PORT, and none is an obstruction
    net_y = views.net_metal(canvas, schematic)["Y"]
    assert {("li1", stub), ("met1", strap)} <= net_y
    assert set(block(text, "  PIN Y", "  END Y")) == net_y
    obstructions = set(block(text, "  OBS", "  END"))
    assert not net_y & obstructions

    # supply metal outside the rails' pin shapes stays an obstruction
    source = [r for layer, r in canvas.shapes if layer == "li1.drawing" and r[1] == 0]
    assert source and all(("li1", r) in obstructions for r in source)
    assert block(text, "  PIN VGND", "  END VGND") == [("met1", (0, -240, 1380, 240))]


def test_unnamed_metal_fails(table):
    canvas, schematic, module = build.draw_cell("ks_inv_2", table, ROOT)
    canvas.rect("li1.drawing", 700, 5700, 900, 5900)
    with pytest.raises(DrawError, match="^ks_inv_2: the li1 at 700,5700 joins no named net, so the LEF "
                                        "cannot tell pin metal from obstructions$"):
        views.lef_text(canvas, schematic, module.PINS)


def test_met2_fails(table):
    canvas, schematic, module = build.draw_cell("ks_inv_2", table, ROOT)
    canvas.rect("met2.drawing", 0, 2000, 1380, 2140)
    with pytest.raises(DrawError, match=r"^ks_inv_2: met2 \(0, 2000, 1380, 2140\) is drawn"):
        views.lef_text(canvas, schematic, module.PINS)


# --- ks_inv_2's A pin ------------------------------------------------------------------------

def tracks_in(r: tuple[int, int, int, int]) -> list[int]:
    """met1 track heights at which an mcon fits inside the rectangle's height."""
    found, y = [], TRACK_OFFSET
    while y + MCON_HALF <= r[3]:
        if y - MCON_HALF >= r[1]:
            found.append(y)
        y += TRACK_PITCH
    return found


def test_inv_2_a_pin_spans_three_tracks(table):
    canvas, _, _ = build.draw_cell("ks_inv_2", table, ROOT)
    (pin,) = [r for layer, r in canvas.pins["A"] if layer == "li1"]
    assert tracks_in(pin) == [1870, 2210, 2550]


def test_tracks_in_counts_a_case_either_side_of_a_track():
    assert tracks_in((0, 1785, 100, 1955)) == [1870]
    assert tracks_in((0, 1790, 100, 1955)) == []
    assert tracks_in((0, 1785, 100, 1950)) == []


def test_column_ends_without_side_enclosure_refused(table):
    from kappa_slice.draw import Canvas
    canvas = Canvas("ks_probe", table)
    cut = canvas.rect("licon1.drawing", 375, 600, 545, 770)
    with pytest.raises(DrawError, match="^ks_probe: li1 over a contact column ends 0 nm past its cuts "
                                        "without li.5 = 80 nm on both sides$"):
        li1_over_column(canvas, [cut], right=80, ends=0)
    drawn = li1_over_column(canvas, [cut], left=80, right=80, ends=0)
    assert drawn == (295, 600, 625, 770)
