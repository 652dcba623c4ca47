# ------------------------------------------------------------------------------------------
# template.py   the t16 frame: rails, wells, implants, boundary
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from .draw import Canvas, DrawError, mcon_row
from .rules import RuleTable


@dataclass(frozen=True)
class T16:
    """The template's numbers in nm, from the rule table's constants."""

    height:       int
    site:         int
    track_off:    int
    track_pitch:  int
    rail_w:       int
    li_rail_w:    int
    nwell_y:      int
    well_over:    int
    implant_band: int
    npc_lo:       int
    npc_hi:       int

    @classmethod
    def of(cls, table: RuleTable) -> "T16":
        height = table.nm("height")
        if height != table.const("met1_tracks").value * table.nm("met1_pitch"):
            raise DrawError("t16: the height is not met1_tracks x met1_pitch")
        return cls(height, table.nm("site_width"), table.nm("vtrack_offset"), table.nm("vtrack_pitch"),
                   table.nm("rail_width"), table.nm("li1_rail_width"), table.nm("nwell_bottom"),
                   table.nm("well_overhang"), table.nm("implant_band"), table.nm("npc_band_bottom"),
                   table.nm("npc_band_top"))

    def tracks(self, width: int) -> list[int]:
        """x of the vertical (li1, met2) tracks inside a cell of this width."""
        return list(range(self.track_off, width, self.track_pitch))


def frame(canvas: Canvas, sites: int, kind: str = "logic", npc: tuple[int, int] | None = None,
          npc_band: bool = True) -> T16:
    """Boundary, areaid.sc, rails, wells, implants and body labels for a cell of `sites` sites."""
    # npc is the poly-contact band (lo, hi) in nm, the template's unless the cell asks for another.
    # build.check_npc checks licon.15 and licon.13 against it on the finished drawing.
    table = canvas.table
    t16 = T16.of(table)
    if kind != "logic" and npc is not None:
        raise DrawError(f"{canvas.name}: a {kind} cell has no npc band")
    npc_lo, npc_hi = npc if npc is not None else (t16.npc_lo, t16.npc_hi)
    if npc_hi - npc_lo < table.nm("npc.1"):
        raise DrawError(f"{canvas.name}: npc band {npc_lo}..{npc_hi} nm is under npc.1 = "
                        f"{table.nm('npc.1')} nm")
    if not (t16.li_rail_w // 2 < npc_lo and npc_hi < t16.height - t16.li_rail_w // 2):
        raise DrawError(f"{canvas.name}: npc band {npc_lo}..{npc_hi} nm reaches the rails")

    # outline
    width = sites * t16.site
    canvas.width = width
    height = t16.height
    canvas.rect("prBoundary.boundary", 0, 0, width, height)
    canvas.rect("areaid.sc", 0, 0, width, height)

    # rails
    half_rail, half_li_rail = t16.rail_w // 2, t16.li_rail_w // 2
    for net, y in (("VGND", 0), ("VPWR", height)):
        canvas.pin(net, "met1", (0, y - half_rail, width, y + half_rail), at=(t16.track_off, y),
                   use="GROUND" if y == 0 else "POWER")
        canvas.rect("li1.drawing", 0, y - half_li_rail, width, y + half_li_rail)
        mcon_row(canvas, y, 0, width)

    # nwell over the upper half
    over = t16.well_over
    canvas.rect("nwell.drawing", -over, t16.nwell_y, width + over, height + over)

    # implants
    band = t16.implant_band
    if kind == "logic":
        canvas.rect("nsdm.drawing", 0, -band, width, t16.nwell_y)
        canvas.rect("psdm.drawing", 0, t16.nwell_y, width, height + band)
        # npc band
        # With npc_band=False the cell draws npc over each poly contact itself (draw.npc_over).
        if npc_band:
            canvas.rect("npc.drawing", 0, npc_lo, width, npc_hi)

        # body pins
        # VNB sits on the substrate and VPB on the nwell, both labelled as the kit labels them.
        half_pin = table.nm("li.1") // 2
        x = t16.track_off
        canvas.rect("pwell.pin", x - half_pin, -half_pin, x + half_pin, half_pin)
        canvas.label("pwell.label", "VNB", x, 0)
        canvas.rect("nwell.pin", x - half_pin, height - half_pin, x + half_pin, height + half_pin)
        canvas.label("nwell.label", "VPB", x, height)
        canvas.pins.setdefault("VNB", []).append(("pwell", (0, 0, width, t16.nwell_y)))
        canvas.pins.setdefault("VPB", []).append(("nwell", (-over, t16.nwell_y, width + over, height + over)))
        canvas.pin_use["VNB"], canvas.pin_use["VPB"] = "GROUND", "POWER"
    elif kind == "tap":
        gap = max(table.nm("nsd.2"), table.nm("psd.2"))
        canvas.rect("nsdm.drawing", 0, -band, width, band)
        canvas.rect("psdm.drawing", 0, band, width, t16.nwell_y - gap)
        canvas.rect("nsdm.drawing", 0, t16.nwell_y + gap, width, height - band)
        canvas.rect("psdm.drawing", 0, height - band, width, height + band)
    else:
        raise DrawError(f"{canvas.name}: unknown template kind {kind}")
    return t16
