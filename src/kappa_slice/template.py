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

    height: int
    site: int
    track_off: int
    track_pitch: int
    rail_w: int
    li_rail_w: int
    nwell_y: int
    well_over: int
    implant_band: int
    npc_lo: int
    npc_hi: int

    @classmethod
    def of(cls, t: RuleTable) -> "T16":
        h = t.nm("height")
        if h != t.const("met1_tracks").value * t.nm("met1_pitch"):
            raise DrawError("t16: the height is not met1_tracks x met1_pitch")
        return cls(h, t.nm("site_width"), t.nm("vtrack_offset"), t.nm("vtrack_pitch"),
                   t.nm("rail_width"), t.nm("li1_rail_width"), t.nm("nwell_bottom"),
                   t.nm("well_overhang"), t.nm("implant_band"), t.nm("npc_band_bottom"),
                   t.nm("npc_band_top"))

    def tracks(self, width: int) -> list[int]:
        """x of the vertical (li1, met2) tracks inside a cell of this width."""
        return list(range(self.track_off, width, self.track_pitch))


def frame(c: Canvas, sites: int, kind: str = "logic", npc: tuple[int, int] | None = None,
          npc_band: bool = True) -> T16:
    """Boundary, areaid.sc, rails, wells, implants and body labels for a cell of `sites` sites.

    npc: the poly-contact band (lo, hi) in nm, the template's (npc_band_bottom, npc_band_top) unless
    a cell asks for another, at least npc.1 tall and clear of the rails. The band runs the full
    width, so that it joins its neighbours' bands. Whether it encloses each poly licon by licon.15
    and keeps licon.13 from each diffusion licon is checked on the finished drawing
    (build.check_npc, from build.check_drawing). npc_band=False leaves npc to the cell, which
    then draws it over each poly contact (draw.npc_over)."""
    t = c.t
    g = T16.of(t)
    if kind != "logic" and npc is not None:
        raise DrawError(f"{c.name}: a {kind} cell has no npc band")
    npc_lo, npc_hi = npc if npc is not None else (g.npc_lo, g.npc_hi)
    if npc_hi - npc_lo < t.nm("npc.1"):
        raise DrawError(f"{c.name}: npc band {npc_lo}..{npc_hi} nm is under npc.1 = {t.nm('npc.1')} nm")
    if not (g.li_rail_w // 2 < npc_lo and npc_hi < g.height - g.li_rail_w // 2):
        raise DrawError(f"{c.name}: npc band {npc_lo}..{npc_hi} nm reaches the rails")
    W = sites * g.site
    c.width = W
    H = g.height
    c.rect("prBoundary.boundary", 0, 0, W, H)
    c.rect("areaid.sc", 0, 0, W, H)
    # rails: met1 centred on the edges, li1 under them, mcons on every track
    hr, hl = g.rail_w // 2, g.li_rail_w // 2
    for net, y in (("VGND", 0), ("VPWR", H)):
        c.pin(net, "met1", (0, y - hr, W, y + hr), at=(g.track_off, y), use="GROUND" if y == 0 else "POWER")
        c.rect("li1.drawing", 0, y - hl, W, y + hl)
        mcon_row(c, y, 0, W)
    # nwell over the upper half, past the top edge and the sides so that neighbours merge
    c.rect("nwell.drawing", -g.well_over, g.nwell_y, W + g.well_over, H + g.well_over)
    band = g.implant_band
    if kind == "logic":
        c.rect("nsdm.drawing", 0, -band, W, g.nwell_y)
        c.rect("psdm.drawing", 0, g.nwell_y, W, H + band)
        if npc_band:
            c.rect("npc.drawing", 0, npc_lo, W, npc_hi)
        # body pins: VNB on the substrate, VPB on the nwell, labelled as the kit labels them
        p = t.nm("li.1") // 2
        x = g.track_off
        c.rect("pwell.pin", x - p, -p, x + p, p)
        c.label("pwell.label", "VNB", x, 0)
        c.rect("nwell.pin", x - p, H - p, x + p, H + p)
        c.label("nwell.label", "VPB", x, H)
        c.pins.setdefault("VNB", []).append(("pwell", (0, 0, W, g.nwell_y)))
        c.pins.setdefault("VPB", []).append(("nwell", (-g.well_over, g.nwell_y, W + g.well_over, H + g.well_over)))
        c.pin_use["VNB"], c.pin_use["VPB"] = "GROUND", "POWER"
    elif kind == "tap":
        gap = max(t.nm("nsd.2"), t.nm("psd.2"))
        c.rect("nsdm.drawing", 0, -band, W, band)
        c.rect("psdm.drawing", 0, band, W, g.nwell_y - gap)
        c.rect("nsdm.drawing", 0, g.nwell_y + gap, W, H - band)
        c.rect("psdm.drawing", 0, H - band, W, H + band)
    else:
        raise DrawError(f"{c.name}: unknown template kind {kind}")
    return g
