"""Rule table t16: SKY130 (sky130A) design rules, GDS layers and the t16 template constants.

Read by kappa_slice.rules.load(). One Rule a kit rule: its name, layer, kind and value in um, and where
it stands in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (magic = the drc statement's keyword and
first layer field) and in $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc (klayout = the
.output("NAME", ...) name). tests/test_rules.py checks every value against both decks.
"""
from kappa_slice.rules import Const, Layer, Rule

R = Rule
RULES = [
    # diffusion and tap
    R("difftap.1", "diff", "width", 0.15, magic="width *ndiff", klayout="difftap.1_a"),
    R("difftap.3", "diff", "spacing", 0.27, magic="spacing alldiff", klayout="difftap.3"),
    R("difftap.8", "nwell/pdiff", "enclosure", 0.18, magic="surround *pdiff", klayout=None,
      reason="sky130A_mr.drc has no difftap.8"),
    R("difftap.9", "ndiff/nwell", "spacing", 0.34, magic="spacing *ndiff", klayout=None,
      reason="sky130A_mr.drc has no difftap.9"),
    R("difftap.10", "nwell/ntap", "enclosure", 0.18, magic="surround *nsd", klayout=None,
      reason="sky130A_mr.drc has no difftap.10"),
    R("difftap.11", "ptap/nwell", "spacing", 0.13, magic="spacing *psd", klayout=None,
      reason="sky130A_mr.drc has no difftap.11"),
    # poly
    R("poly.1a", "poly", "width", 0.15, magic="width allpoly", klayout="poly.1a"),
    R("poly.2", "poly", "spacing", 0.21, magic="spacing allpoly", klayout="poly.2"),
    R("poly.4", "poly/diff", "spacing", 0.075, magic="spacing allpolynonfet", klayout=None,
      reason="sky130A_mr.drc has no poly.4"),
    R("poly.7", "diff/gate", "extension", 0.25, magic="overhang *ndiff", klayout=None,
      reason="sky130A_mr.drc has no poly.7"),
    R("poly.8", "poly/gate", "extension", 0.13, magic="overhang *poly", klayout=None,
      reason="sky130A_mr.drc has no poly.8"),
    # licon1
    R("licon.1", "licon1", "exact", 0.17, magic="width ndc/li", klayout="licon.3"),
    R("licon.2", "licon1", "spacing", 0.17, magic="spacing pc", klayout="licon.2"),
    R("licon.5a", "diff/licon1", "enclosure", 0.04, magic="surround ndc/li", klayout=None,
      reason="sky130A_mr.drc has no licon.5a"),
    R("licon.5c", "diff/licon1", "enclosure", 0.06, magic="surround ndc/li", klayout=None,
      reason="sky130A_mr.drc has no licon.5c; one direction"),
    R("licon.7", "tap/licon1", "enclosure", 0.12, magic="surround nsc/li", klayout=None,
      reason="sky130A_mr.drc has no licon.7; one direction"),
    R("licon.8", "poly/licon1", "enclosure", 0.05, magic="surround pc/li", klayout=None,
      reason="sky130A_mr.drc has no licon.8"),
    R("licon.8a", "poly/licon1", "enclosure", 0.08, magic="surround pc/li", klayout=None,
      reason="sky130A_mr.drc has no licon.8a; one direction"),
    R("licon.11", "licon1/gate", "spacing", 0.055, magic="spacing ndc", klayout=None,
      reason="sky130A_mr.drc has no licon.11"),
    R("licon.14", "licon1/diff", "spacing", 0.19, magic="spacing pc", klayout=None,
      reason="sky130A_mr.drc has no licon.14"),
    # li1
    R("li.1", "li1", "width", 0.17, magic="width *li", klayout="li.1"),
    R("li.3", "li1", "spacing", 0.17, magic="spacing allli", klayout="li.3"),
    R("li.5", "li1/licon1", "enclosure", 0.08, magic="surround pc/li", klayout="li.5"),
    R("li.6", "li1", "area", 0.0561, magic="area allli", klayout="li.6"),
    # mcon and met1
    R("ct.1", "mcon", "exact", 0.17, magic="width mcon/m1", klayout="ct.1_a"),
    R("ct.2", "mcon", "spacing", 0.19, magic="spacing mcon/m1", klayout="ct.2"),
    R("m1.1", "met1", "width", 0.14, magic="width *m1", klayout="m1.1"),
    R("m1.2", "met1", "spacing", 0.14, magic="spacing allm1", klayout="m1.2"),
    R("m1.4", "met1/mcon", "enclosure", 0.03, magic="surround mcon/m1", klayout="m1.4"),
    R("m1.5", "met1/mcon", "enclosure", 0.06, magic="surround mcon/m1", klayout="m1.5"),
    R("m1.6", "met1", "area", 0.083, magic="area allm1", klayout="m1.6"),
    # wells and implants
    R("nwell.1", "nwell", "width", 0.84, magic="width allnwell", klayout="nwell.1"),
    R("nwell.2a", "nwell", "spacing", 1.27, magic="spacing allnwell", klayout="nwell.2a"),
    R("nsd.1", "nsdm", "width", 0.38, magic=None, klayout="nsd.1",
      reason="Magic has no nsdm layer rule of its own"),
    R("nsd.2", "nsdm", "spacing", 0.38, magic=None, klayout="nsd.2",
      reason="Magic has no nsdm layer rule of its own"),
    R("nsd.5a", "nsdm/ndiff", "enclosure", 0.125, magic=None, klayout="nsd.5a",
      reason="Magic has no nsdm layer rule of its own"),
    R("psd.1", "psdm", "width", 0.38, magic=None, klayout="psd.1",
      reason="Magic has no psdm layer rule of its own"),
    R("psd.2", "psdm", "spacing", 0.38, magic=None, klayout="psd.2",
      reason="Magic has no psdm layer rule of its own"),
    R("psd.5a", "psdm/pdiff", "enclosure", 0.125, magic=None, klayout="psd.5a",
      reason="Magic has no psdm layer rule of its own"),
    R("npc.1", "npc", "width", 0.27, magic=None, klayout="npc.1",
      reason="Magic has no npc layer rule of its own"),
    R("npc.2", "npc", "spacing", 0.27, magic=None, klayout="npc.2",
      reason="Magic has no npc layer rule of its own"),
    R("licon.15", "npc/licon1", "enclosure", 0.10, magic="surround pc/li", klayout=None,
      reason="to be located"),
]

L = Layer
LAYERS = [
    L("nwell.drawing", 64, 20), L("nwell.pin", 64, 16), L("nwell.label", 64, 5),
    L("pwell.pin", 122, 16), L("pwell.label", 64, 59),
    L("diff.drawing", 65, 20), L("tap.drawing", 65, 44),
    L("poly.drawing", 66, 20), L("licon1.drawing", 66, 44), L("npc.drawing", 95, 20),
    L("nsdm.drawing", 93, 44), L("psdm.drawing", 94, 20),
    L("li1.drawing", 67, 20), L("li1.pin", 67, 16), L("li1.label", 67, 5),
    L("mcon.drawing", 67, 44),
    L("met1.drawing", 68, 20), L("met1.pin", 68, 16), L("met1.label", 68, 5),
    L("via.drawing", 68, 44),
    L("met2.drawing", 69, 20), L("met2.pin", 69, 16), L("met2.label", 69, 5),
    L("areaid.sc", 81, 4), L("prBoundary.boundary", 235, 4),
]

C = Const
T16 = "architecture section 2 (template t16)"
CONSTANTS = [
    C("height", 5.44, "um", T16, "16 horizontal met1 tracks of 0.34 um"),
    C("met1_pitch", 0.34, "um", "sky130_fd_sc_hd__nom.tlef LAYER met1 PITCH 0.34"),
    C("met1_tracks", 16, "count", T16),
    C("site_width", 0.46, "um", T16 + "; sky130_fd_sc_hd__nom.tlef li1 PITCH 0.46"),
    C("vtrack_pitch", 0.46, "um", "sky130_fd_sc_hd__nom.tlef LAYER li1 PITCH 0.46"),
    C("vtrack_offset", 0.23, "um", "sky130_fd_sc_hd__nom.tlef LAYER li1 OFFSET 0.23"),
    C("rail_width", 0.48, "um", T16),
    C("li1_rail_width", 0.17, "um", T16, "li1 under each rail, li.1 wide"),
    C("nwell_bottom", 2.72, "um", T16, "nwell over the upper half"),
    C("well_overhang", 0.19, "um", T16, "nwell reaches past the top edge and the sides so that neighbours merge"),
    C("implant_band", 0.19, "um", T16, "nsdm/psdm reach this far past the rail edges (nsd.1 = 2 x 0.19)"),
    C("gate_length", 0.15, "um", T16 + ": L = 0.15 um"),
    C("poly_pitch", 0.46, "um", "architecture section 5: gates on the 0.46 um poly pitch"),
    C("npc_band_bottom", 2.065, "um", "template: the poly-contact band"),
    C("npc_band_top", 2.535, "um", "template: the poly-contact band"),
    C("nfet_w_min_sc", 0.36, "um",
      "sky130A.tech device msubcircuit sky130_fd_pr__special_nfet_01v8 scnfet: w<0.42 under areaid.sc",
      "legal under areaid.sc, but Magic extracts it as special_nfet_01v8"),
    C("nfet_w_min_used", 0.42, "um",
      "libs.tech/combined: no sky130_fd_pr__nfet_01v8 bin below W = 0.42 um at L = 0.15 um",
      "the brief's devices are nfet_01v8 and pfet_01v8 (design review F14)"),
    C("tap_distance_max", 15.0, "um", "signoff limit tap_distance_um for sky130"),
]
