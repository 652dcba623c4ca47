# ------------------------------------------------------------------------------------------
# test_pairs.py   true/false capacitance and input-rail coupling
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from kappa_slice import pairs

ROOT = Path(__file__).resolve().parents[1]
CELL = "ks_sablxor2"


def netlist(tmp_path: Path, cards: list[str], cell: str = "hand") -> Path:
    path = tmp_path / f"{cell}.spice"
    path.write_text("\n".join([f"* {cell}, written by the test", f".subckt {cell} A A_N sx sy VGND",
                               *cards, f".ends {cell}", ""]))
    return path


# --- a hand netlist of three capacitors ---------------------------------------------------

THREE = ["C0 sx VGND 2f", "C1 sy VGND 1.5e-15", "C2 sx sy 0.5f"]


def test_totals_and_mismatch_true_larger(tmp_path):
    cap = pairs.read(netlist(tmp_path, THREE), "hand")
    (p,) = pairs.pairs(cap, [("sx", "sy")])
    assert p.c_true == pytest.approx(2.5e-15) and p.c_false == pytest.approx(2.0e-15)
    assert p.mismatch == pytest.approx(0.5 / 2.5)


def test_totals_and_mismatch_false_larger(tmp_path):
    cap = pairs.read(netlist(tmp_path, ["C0 sx VGND 1.5f", "C1 sy VGND 2e-15", "C2 sx sy 0.5f"]), "hand")
    (p,) = pairs.pairs(cap, [("sx", "sy")])
    assert p.c_true == pytest.approx(2.0e-15) and p.c_false == pytest.approx(2.5e-15)
    assert p.mismatch == pytest.approx(0.5 / 2.5)


def test_parallel_cards_add(tmp_path):
    cap = pairs.read(netlist(tmp_path, THREE + ["C3 sy sx 0.25f"]), "hand")
    assert cap.between("sx", "sy") == pytest.approx(0.75e-15)


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(pairs.PairsError, match="cannot read"):
        pairs.read(netlist(tmp_path, THREE + ["C3 sx sy zero"]), "hand")
    with pytest.raises(pairs.PairsError, match="without two nets"):
        pairs.read(netlist(tmp_path, THREE + ["C3 sx 1f"]), "hand")
    with pytest.raises(pairs.PairsError, match="neither a device"):
        pairs.read(netlist(tmp_path, THREE + ["R0 sx sy 10"]), "hand")


def test_missing_net_subckt_and_file_fail(tmp_path):
    cap = pairs.read(netlist(tmp_path, THREE), "hand")
    with pytest.raises(pairs.PairsError, match="no net dx"):
        pairs.pairs(cap, [("dx", "dy")])
    with pytest.raises(pairs.PairsError, match="no .subckt nocell"):
        pairs.read(netlist(tmp_path, THREE), "nocell")
    with pytest.raises(pairs.PairsError, match="does not exist"):
        pairs.read(tmp_path / "missing.spice", "hand")


# --- rail balance: a case just inside and just past the limit, either rail heavier --------

def rails(tmp_path: Path, a_sx: float, an_sx: float) -> pairs.Capacitance:
    cards = [f"C0 A sx {a_sx}f", "C1 A sy 0.02f", f"C2 A_N sx {an_sx}f", "C3 A_N sy 0.02f",
             "C4 A VGND 1f", "C5 A_N VGND 1f", "C6 sx VGND 1f", "C7 sy VGND 1f"]
    return pairs.read(netlist(tmp_path, cards), "hand")


@pytest.mark.parametrize("a_sx, an_sx, caught", [
    (0.0299, 0.02, False), (0.0301, 0.02, True), (0.02, 0.0299, False), (0.02, 0.0301, True)])
def test_rail_limit(tmp_path, a_sx, an_sx, caught):
    faults = pairs.unbalanced(rails(tmp_path, a_sx, an_sx), [("A", "A_N")], [("sx", "sy")])
    assert bool(faults) == caught, faults


# --- the extracted cell -------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted() -> Path:
    result = subprocess.run(["signoff", "extract", "signoff/kslib.toml", CELL], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return ROOT / "build/extracted" / f"{CELL}.spice"


def test_input_rails_couple_alike(extracted):
    cap = pairs.read(extracted, CELL)
    assert pairs.unbalanced(cap) == []
    assert {p.true for p in pairs.pairs(cap)} == {"sx", "dx", "u", "X", "A", "B"}


def test_added_a_to_sx_is_caught(extracted, tmp_path):
    copy = tmp_path / f"{CELL}.spice"
    text = extracted.read_text().replace(f".ends {CELL}", f"Cadded A sx 0.05f\n.ends {CELL}")
    copy.write_text(text)
    faults = pairs.unbalanced(pairs.read(copy, CELL))
    assert len(faults) == 1 and faults[0].startswith("A and A_N couple to sx + sy"), faults


# --- X's total against a hand estimate ----------------------------------------------------

def tech_coefficients() -> dict[str, tuple[float, float]]:
    """Nominal defaultareacap (aF/um^2) and defaultperimeter (aF/um) of li1 and met1."""
    # the first of each in the kit's Magic tech file is the nominal one
    from kappa_slice import tools
    tech = tools.pdk_root() / "sky130A/libs.tech/magic/sky130A.tech"
    found: dict[str, dict[str, float]] = {"locali": {}, "metal1": {}}
    for line in tech.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter") and words[2] in found:
            found[words[2]].setdefault(words[0], float(words[3]))
    return {layer: (v["defaultareacap"], v["defaultperimeter"]) for layer, v in found.items()}


def test_x_total_against_hand_estimate(extracted):
    """X's area and fringe capacitance to the substrate is a floor; the read value is 1 to 2 times it."""
    # X has li1 and met1, no poly; couplings to neighbours add less than the floor again
    import klayout.db as db
    from kappa_slice import build, rules, symmetry

    c, sch, _ = build.draw_cell(CELL, rules.load(ROOT / "rules/t16.py"), ROOT)
    nets, names = symmetry.name_nets(c, sch)
    coefficients = tech_coefficients()
    hand = 0.0
    for layer, drawing, tech in (("li1", "li1.drawing", "locali"), ("met1", "met1.drawing", "metal1")):
        region = db.Region()
        for r in c.on(drawing):
            if any(names.get(nets.root((layer, p))) == "X" for p in nets.layers[layer].overlapping(r)):
                region.insert(db.Box(*r))
        region.merge()
        area_cap, perimeter_cap = coefficients[tech]
        hand += (region.area() / 1e6 * area_cap + region.perimeter() / 1e3 * perimeter_cap) * 1e-18
    assert 0.4e-15 < hand < 1.0e-15, hand
    extracted_x = pairs.read(extracted, CELL).total("X")
    assert hand <= extracted_x <= 2 * hand, (hand, extracted_x)


# --- the command --------------------------------------------------------------------------

def test_command_fails_on_an_unbalanced_copy_and_a_missing_netlist(extracted, tmp_path, capsys):
    from kappa_slice import cli
    assert cli.main(["pairs", CELL, "--netlist", str(extracted)]) == 0
    assert "Each rail pair couples" in capsys.readouterr().out
    copy = tmp_path / f"{CELL}.spice"
    copy.write_text(extracted.read_text().replace(f".ends {CELL}", f"Cadded A sx 0.05f\n.ends {CELL}"))
    assert cli.main(["pairs", CELL, "--netlist", str(copy)]) == 2
    assert "1 rail pairs unbalanced" in capsys.readouterr().err
    assert cli.main(["pairs", CELL, "--netlist", str(tmp_path / "missing.spice")]) == 2


def test_continued_capacitor_card_is_joined(tmp_path):
    cap = pairs.read(netlist(tmp_path, THREE + ["C3 sx", "+ sy 0.25f"]), "hand")
    assert cap.between("sx", "sy") == pytest.approx(0.75e-15)
