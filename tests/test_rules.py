# ------------------------------------------------------------------------------------------
# test_rules.py   rules/t16.py against the kit's Magic and KLayout decks
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from kappa_slice import rulecheck as rc
from kappa_slice.rules import Layer, Rule, RuleError, load

TABLE = load(Path(__file__).resolve().parents[1] / "rules" / "t16.py")

# listed misses
# tests/misses.md describes each one.
MISSES = {
    "licon.15": "npc enclosure of poly licon (0.1 um) is in neither deck: sky130A_mr.drc has no licon.15, "
                "Magic writes NPC itself and has no drc statement for it",
}


# Magic values come from a drc statement's number, KLayout values from an .output line's message.
@pytest.fixture(scope="module")
def decks():
    return rc.Decks.from_pdk()


@pytest.fixture(scope="module")
def tech():
    return rc.pdk_file("magic").read_text(encoding="utf-8")


@pytest.fixture(scope="module")
def runset():
    return rc.pdk_file("klayout").read_text(encoding="utf-8")


def _entries():
    return [pytest.param(n, marks=pytest.mark.xfail(strict=True, reason=MISSES[n])) if n in MISSES else n
            for n in TABLE.rules]


# --- the table against the decks ----------------------------------------------------------

@pytest.mark.parametrize("name", _entries())
def test_rule_matches_decks(decks, name):
    assert rc.check_rule(TABLE.rule(name), decks) == []


@pytest.mark.parametrize("name", list(TABLE.layers))
def test_layer_pair(name):
    out, inp = rc.magic_calma(rc.pdk_file("magic"))
    assert rc.check_layer(TABLE.layers[name], out, inp, rc.lyp_layers(rc.pdk_file("lyp"))) == []


def test_magic_drc_unit_is_1_nm(decks):
    # cifoutput 'scalefactor 10 nanometers' (lambda 0.01 um) over drc 'scalefactor 10' gives 1 nm.
    assert decks.unit_nm == 1.0
    # The deck's own nsd.10b message agrees, as its area 70110 reads '< 0.07011um^2'.
    assert [v for v, _, _ in decks.magic_values("area *nsd,*mvnsd (nsd.10b)", area=True)] == [70110.0]


def test_nfet_w_min_sc_source(decks):
    magic = rc.pdk_file("magic")
    special = rc.magic_devices(magic, "sky130_fd_pr__special_nfet_01v8")
    plain = rc.magic_devices(magic, "sky130_fd_pr__nfet_01v8")
    assert any(t.split()[3] == "scnfet" and " w<0.42 " in t for _, t in special)
    assert any(t.split()[1] == "msubcircuit" and " w>=0.42 " in t for _, t in plain)
    sc = decks.magic_values("edge4way *poly allfetsspecial (diff/tap.2)")
    assert [v for v, _, _ in sc] == [TABLE.nm("nfet_w_min_sc")]


def test_nfet_w_min_used_source():
    w, model = rc.least_bin_width(rc.pdk_file("models"), "sky130_fd_pr__nfet_01v8", TABLE.um("gate_length"))
    assert (w, model) == (TABLE.um("nfet_w_min_used"), "nshort_model.48")


# --- cases that must fail -----------------------------------------------------------------

@pytest.mark.parametrize("name", [n for n in TABLE.rules if n not in MISSES])
def test_looser_by_5nm_fails(decks, name):
    # A value 5 nm under the deck's (0.005 um^2 for an area rule) fails, with and without
    # stricter=True.
    rule = TABLE.rule(name)
    assert rc.check_rule(replace(rule, um=round(rule.um - 0.005, 6)), decks)
    assert rc.check_rule(replace(rule, um=round(rule.um - 0.005, 6), stricter=True, reason="test"), decks)


def test_exact_larger_fails(decks):
    assert rc.check_rule(replace(TABLE.rule("ct.1"), um=0.175), decks)
    assert rc.check_rule(replace(TABLE.rule("ct.1"), um=0.175, stricter=True), decks)


def test_stricter_flag_on_equal_value_fails(decks):
    assert rc.check_rule(replace(TABLE.rule("li.1"), stricter=True, reason="test"), decks)


def test_unflagged_stricter_value_fails(decks):
    assert rc.check_rule(replace(TABLE.rule("li.1"), um=0.175), decks)


def test_stricter_value_passes(decks):
    assert rc.check_rule(replace(TABLE.rule("li.1"), um=0.175, stricter=True, reason="test"), decks) == []


def test_unknown_rule_name_fails(decks):
    bogus = Rule("li.99", "li1", "width", 0.17, magic="width *li (li.99)", klayout="li.99")
    problems = rc.check_rule(bogus, decks)
    assert len(problems) == 2 and all("has no" in p for p in problems)


def test_wrong_kind_fails(decks):
    # sky130A_mr.drc's nsdm.1 is the spacing, not the width.
    assert rc.check_rule(replace(TABLE.rule("nsd.1"), klayout="nsdm.1"), decks)


def test_garbled_tech_line_fails(tmp_path, tech):
    assert tech.count(" width *li 170 ") == 1
    bad = tmp_path / "sky130A.tech"
    bad.write_text(tech.replace(" width *li 170 ", " width *li 17O "), encoding="utf-8")
    with pytest.raises(rc.DeckError):
        rc.check_rule(TABLE.rule("li.1"), rc.Decks(bad, rc.pdk_file("klayout")))


def test_garbled_runset_line_fails(tmp_path, runset):
    line = 'li.1 : min. li width outside or crossing areaid:ce : 0.17um")'
    assert runset.count(line) == 1
    bad = tmp_path / "sky130A_mr.drc"
    bad.write_text(runset.replace(line, line.replace("0.17um", "0.l7um")), encoding="utf-8")
    with pytest.raises(rc.DeckError):
        rc.check_rule(TABLE.rule("li.1"), rc.Decks(rc.pdk_file("magic"), bad))


def test_tech_without_drc_section_fails(tmp_path, tech):
    bad = tmp_path / "sky130A.tech"
    bad.write_text(tech.replace("\ndrc\n", "\nxdrc\n"), encoding="utf-8")
    with pytest.raises(rc.DeckError):
        rc.Decks(bad, rc.pdk_file("klayout"))


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(rc.DeckError):
        rc.Decks(tmp_path / "sky130A.tech", rc.pdk_file("klayout"))
    with pytest.raises(rc.DeckError):
        rc.magic_calma(tmp_path / "sky130A.tech")


def test_missing_kit_fails():
    with pytest.raises(rc.DeckError):
        rc.Decks.from_pdk(kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rc.DeckError):
        rc.Decks.from_pdk()


def test_wrong_layer_pair_fails():
    out, inp = rc.magic_calma(rc.pdk_file("magic"))
    lyp = rc.lyp_layers(rc.pdk_file("lyp"))
    assert rc.check_layer(Layer("li1.drawing", 67, 21), out, inp, lyp)
    assert rc.check_layer(Layer("nokit.drawing", 67, 20), out, inp, lyp)
    assert rc.check_layer(Layer("areaid.sc", 81, 4), out, inp, lyp)  # the .lyp calls 81/4 areaid.standardc


def test_bad_magic_locator_does_not_load(tmp_path):
    table = tmp_path / "t.py"
    table.write_text("from kappa_slice.rules import Rule\n"
                     "RULES = [Rule('li.1', 'li1', 'width', 0.17, magic='width *li', klayout='li.1')]\n"
                     "LAYERS = []\nCONSTANTS = []\n", encoding="utf-8")
    with pytest.raises(RuleError):
        load(table)


# --- the strictest of several matches, in both orders -------------------------------------

POLY8 = (" overhang *poly allfetsstd,allfetsspecial 130 ", " overhang *poly allfetscore 110 ")


@pytest.mark.parametrize("swap", [False, True])
def test_magic_takes_strictest_in_either_order(tmp_path, tech, swap):
    lines = tech.split("\n")
    i, j = (next(k for k, l in enumerate(lines) if l.startswith(p)) for p in POLY8)
    assert i < j  # the kit file has 130 first
    if swap:
        lines[i], lines[j] = lines[j], lines[i]
    path = tmp_path / "sky130A.tech"
    path.write_text("\n".join(lines), encoding="utf-8")
    decks = rc.Decks(path, rc.pdk_file("klayout"))
    found = [v for v, _, _ in sorted(decks.magic_values("overhang *poly (poly.8)"), key=lambda h: h[1])]
    assert found == ([110.0, 130.0] if swap else [130.0, 110.0])
    assert rc.check_rule(TABLE.rule("poly.8"), decks) == []
    assert rc.check_rule(replace(TABLE.rule("poly.8"), um=0.11), decks)


@pytest.mark.parametrize("which", [0, 1])
def test_klayout_takes_strictest_in_either_order(tmp_path, runset, which):
    # sky130A_mr.drc has two nsdm.1 outputs, with and without SRAM_EXCLUDE, both 0.38 um. Each in
    # turn is raised to 0.39 um.
    lines = runset.split("\n")
    hits = [k for k, l in enumerate(lines) if '.output("nsdm.1"' in l]
    assert len(hits) == 2
    lines[hits[which]] = lines[hits[which]].replace(': 0.38um")', ': 0.39um")')
    path = tmp_path / "sky130A_mr.drc"
    path.write_text("\n".join(lines), encoding="utf-8")
    decks = rc.Decks(rc.pdk_file("magic"), path)
    assert sorted(v for v, _, _ in decks.klayout_values("nsdm.1")) == [380.0, 390.0]
    assert rc.check_rule(TABLE.rule("nsd.2"), decks)
    assert rc.check_rule(replace(TABLE.rule("nsd.2"), um=0.39), decks) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_strictest_over_locators_in_either_order(decks, reverse):
    # licon.11 is 55 nm to nfet and pfet gates and 50 nm to standard-cell gates.
    locs = [l.strip() for l in TABLE.rule("licon.11").magic.split(";")]
    rule = replace(TABLE.rule("licon.11"), magic="; ".join(reversed(locs) if reverse else locs))
    assert rc.check_rule(rule, decks) == []
    assert rc.check_rule(replace(rule, um=0.05), decks)


BIN = ".model nshort_model.{n} nmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = {w}\n+ wmax = 1E-6\n"


@pytest.mark.parametrize("widths", [("4.2E-7", "5.5E-7"), ("5.5E-7", "4.2E-7")])
def test_least_bin_width_in_either_order(tmp_path, widths):
    path = tmp_path / "models.spice"
    path.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n"
                    + "".join(BIN.format(n=n, w=w) for n, w in enumerate(widths, 1))
                    + ".ends sky130_fd_pr__nfet_01v8\n", encoding="utf-8")
    w, model = rc.least_bin_width(path, "sky130_fd_pr__nfet_01v8", 0.15)
    assert (w, model) == (0.42, f"nshort_model.{widths.index('4.2E-7') + 1}")
    with pytest.raises(rc.DeckError):
        rc.least_bin_width(path, "sky130_fd_pr__nfet_01v8", 0.10)  # no bin at L = 0.10 um
