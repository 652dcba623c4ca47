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
    def of(cls, t: RuleTable) -> "T16":
        height = t.nm("height")
        if height != t.const("met1_tracks").value * t.nm("met1_pitch"):
            raise DrawError("t16: the height is not met1_tracks x met1_pitch")
        return cls(height, t.nm("site_width"), t.nm("vtrack_offset"), t.nm("vtrack_pitch"),
                   t.nm("rail_width"), t.nm("li1_rail_width"), t.nm("nwell_bottom"),
                   t.nm("well_overhang"), t.nm("implant_band"), t.nm("npc_band_bottom"),
                   t.nm("npc_band_top"))

    def tracks(self, width: int) -> list[int]:
        """x of the vertical (li1, met2) tracks inside a cell of this width."""
        return list(range(self.track_off, width, self.track_pitch))


def frame(c: Canvas, sites: int, kind: str = "logic", npc: tuple[int, int] | None = None,
          npc_band: bool = True) -> T16:
    """Boundary, areaid.sc, rails, wells, implants and body labels for a cell of `sites` sites."""
    # npc is the poly-contact band (lo, hi) in nm, the template's unless the cell asks for another.
    # build.check_npc checks licon.15 and licon.13 against it on the finished drawing.
    t = c.t
    t16 = T16.of(t)
    if kind != "logic" and npc is not None:
        raise DrawError(f"{c.name}: a {kind} cell has no npc band")
    npc_lo, npc_hi = npc if npc is not None else (t16.npc_lo, t16.npc_hi)
    if npc_hi - npc_lo < t.nm("npc.1"):
        raise DrawError(f"{c.name}: npc band {npc_lo}..{npc_hi} nm is under npc.1 = {t.nm('npc.1')} nm")
    if not (t16.li_rail_w // 2 < npc_lo and npc_hi < t16.height - t16.li_rail_w // 2):
        raise DrawError(f"{c.name}: npc band {npc_lo}..{npc_hi} nm reaches the rails")

    # outline
    width = sites * t16.site
    c.width = width
    height = t16.height
    c.rect("prBoundary.boundary", 0, 0, width, height)
    c.rect("areaid.sc", 0, 0, width, height)

    # rails: met1 centred on the edges, li1 under them, mcons on every track
    half_rail, half_li_rail = t16.rail_w // 2, t16.li_rail_w // 2
    for net, y in (("VGND", 0), ("VPWR", height)):
        c.pin(net, "met1", (0, y - half_rail, width, y + half_rail), at=(t16.track_off, y),
              use="GROUND" if y == 0 else "POWER")
        c.rect("li1.drawing", 0, y - half_li_rail, width, y + half_li_rail)
        mcon_row(c, y, 0, width)

    # nwell over the upper half, past the top edge and the sides so that neighbours merge
    over = t16.well_over
    c.rect("nwell.drawing", -over, t16.nwell_y, width + over, height + over)

    # implants
    band = t16.implant_band
    if kind == "logic":
        c.rect("nsdm.drawing", 0, -band, width, t16.nwell_y)
        c.rect("psdm.drawing", 0, t16.nwell_y, width, height + band)
        # The band runs the full width, so that it joins its neighbours' bands. With npc_band=False
        # the cell draws npc over each poly contact itself (draw.npc_over).
        if npc_band:
            c.rect("npc.drawing", 0, npc_lo, width, npc_hi)

        # body pins: VNB on the substrate, VPB on the nwell, labelled as the kit labels them
        half_pin = t.nm("li.1") // 2
        x = t16.track_off
        c.rect("pwell.pin", x - half_pin, -half_pin, x + half_pin, half_pin)
        c.label("pwell.label", "VNB", x, 0)
        c.rect("nwell.pin", x - half_pin, height - half_pin, x + half_pin, height + half_pin)
        c.label("nwell.label", "VPB", x, height)
        c.pins.setdefault("VNB", []).append(("pwell", (0, 0, width, t16.nwell_y)))
        c.pins.setdefault("VPB", []).append(("nwell", (-over, t16.nwell_y, width + over, height + over)))
        c.pin_use["VNB"], c.pin_use["VPB"] = "GROUND", "POWER"
    elif kind == "tap":
        gap = max(t.nm("nsd.2"), t.nm("psd.2"))
        c.rect("nsdm.drawing", 0, -band, width, band)
        c.rect("psdm.drawing", 0, band, width, t16.nwell_y - gap)
        c.rect("nsdm.drawing", 0, t16.nwell_y + gap, width, height - band)
        c.rect("psdm.drawing", 0, height - band, width, height + band)
    else:
        raise DrawError(f"{c.name}: unknown template kind {kind}")
    return t16
