# ------------------------------------------------------------------------------------------
# test_cells.py   drawing, the generator's checks and bad input
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import shutil
from pathlib import Path

import pytest

from kappa_slice import build, cells, cli, rules, spice
from kappa_slice.draw import BARE, Canvas, DrawError, diffusion_row
from kappa_slice.tools import ToolError, require

ROOT  = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules/t16.py"


@pytest.fixture(scope="module")
def table():
    return rules.load(RULES)


def draw(name, table):
    return build.draw_cell(name, table, ROOT)


# --- determinism --------------------------------------------------------------------------

def test_same_sources_same_bytes(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    assert cli.main(["cell", "all", "--rules", str(RULES), "-o", str(a)]) == 0
    assert cli.main(["cell", "all", "--rules", str(RULES), "-o", str(b)]) == 0
    files = sorted(p.name for p in a.iterdir())
    assert files == sorted(p.name for p in b.iterdir())
    assert {f"{n}.{e}" for n in cells.names() for e in ("gds", "lef", "cdl", "v")} == set(files)
    for f in files:
        assert (a / f).read_bytes() == (b / f).read_bytes(), f


# --- geometry of the drawn cells ----------------------------------------------------------

@pytest.mark.parametrize("name", cells.names())
def test_grid_sites_tracks(name, table):
    canvas, schematic, module = draw(name, table)
    assert canvas.width == module.SITES * table.nm("site_width")
    assert all(v % 5 == 0 for _, r in canvas.shapes for v in r)
    half = table.nm("li.1") // 2
    tracks = range(table.nm("vtrack_offset"), canvas.width, table.nm("vtrack_pitch"))
    for net in module.PINS:
        assert any(r[0] <= x - half and x + half <= r[2] for _, r in canvas.pins[net] for x in tracks), net


def test_rails_on_edges(table):
    canvas, _, _ = draw("ks_inv_2", table)
    H, hw = table.nm("height"), table.nm("rail_width") // 2
    assert canvas.pins["VGND"] == [("met1", (0, -hw, canvas.width, hw))]
    assert canvas.pins["VPWR"] == [("met1", (0, H - hw, canvas.width, H + hw))]
    # nwell over the upper half, past the top edge
    (nw,) = canvas.on("nwell.drawing")
    assert nw[1] == H // 2 and nw[3] > H


def test_inv_2_devices_as_schematic(table):
    canvas, schematic, _ = draw("ks_inv_2", table)
    got = {d.name: (d.kind, d.w_nm, d.l_nm) for d in canvas.devices}
    assert got == {"MN": ("n", 1300, 150), "MP": ("p", 2000, 150)}


# committed ks_inv_2: shapes and labels in drawing order
INV_2_DIGEST = "c33f032a997ee5d926740171d1b1525e5c5dbbc034c8b12756e34b3e9fe741a4"


def test_inv_2_unchanged(table):
    import hashlib
    from kappa_slice import views
    canvas, schematic, module = draw("ks_inv_2", table)
    assert hashlib.sha256(repr((canvas.shapes, canvas.labels)).encode()).hexdigest() == INV_2_DIGEST
    assert views.lef_text(canvas, schematic, module.PINS) == (ROOT / "lef/ks_inv_2.lef").read_text()


def test_c2_devices_as_schematic(table):
    canvas, schematic, _ = draw("ks_c2", table)
    got = {d.name: (d.kind, d.w_nm, d.l_nm) for d in canvas.devices}
    assert got == {d.name: (d.kind, d.w_nm, d.l_nm) for d in schematic.devices}
    assert got == {"MPA": ("p", 1000, 150), "MPB": ("p", 1000, 150), "MNA": ("n", 650, 150),
                   "MNB": ("n", 650, 150), "MPI": ("p", 420, 150), "MNI": ("n", 420, 150),
                   "MPK": ("p", 420, 1000), "MNK": ("n", 420, 1000), "MPO": ("p", 1000, 150),
                   "MNO": ("n", 650, 150)}


def test_c2_state_labelled_not_a_pin(table):
    canvas, schematic, module = draw("ks_c2", table)
    (lab,) = [l for l in canvas.labels if l[1] == "state"]
    layer, _, x, y = lab
    assert layer == "li1.label"
    assert any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in canvas.on("li1.drawing"))
    assert "state" not in canvas.pins and "state" not in module.PINS
    from kappa_slice import views
    assert "PIN state" not in views.lef_text(canvas, schematic, module.PINS)


def test_c2_keeper_pitch_and_offset(table):
    """Keeper contacts three sites apart, its gate 30 nm off the middle, away from the width step."""
    canvas, _, _ = draw("ks_c2", table)
    gates = {d.name: d.gate for d in canvas.devices}
    assert gates["MNK"] == (2060, 500, 3060, 920) and gates["MPK"] == (2060, 4540, 3060, 4960)
    cuts = {(r[0] + r[2]) // 2 for r in canvas.on("licon1.drawing") if r[3] <= 1150}
    assert {1840, 3220} <= cuts and 3220 - 1840 == 3 * table.nm("site_width")


def _row(table, items, widths=None, lengths=None, w=650):
    canvas = Canvas("t", table)
    endcap = table.nm("poly.8")
    return canvas, diffusion_row(canvas, "n", 500, w, 460, items, (endcap, endcap), widths, lengths)


def test_long_gate_centred_without_step(table):
    _, row = _row(table, ["c", "MK", "c"], lengths={"MK": 1000})
    assert sorted(row.contacts) == [460, 1840]
    assert row.gates["MK"] == (650, 500, 1650, 1150)  # centred: 0.69 um from each contact


def test_long_gate_moves_away_from_step(table):
    _, row = _row(table, ["c", "MW", "c", "MK", "c"], widths={"MK": 420}, lengths={"MK": 1000})
    assert row.gates["MK"] == (920 + 220, 500, 920 + 1220, 920)
    assert [r[2] for r in row.runs] == [920 + 85 + 40, 920 + 1380 + 85 + 40]


def test_long_gate_at_row_end(table):
    """licon.11 from the contact's cut, and poly.7 of diffusion past the far edge."""
    _, row = _row(table, ["c", "MK"], lengths={"MK": 1000})
    g = row.gates["MK"]
    assert g[2] - g[0] == 1000
    assert g[0] - (460 + table.nm("licon.1") // 2) >= table.nm("licon.11")
    assert row.runs[-1][2] - g[2] >= table.nm("poly.7")


def test_long_gate_wider_side_of_step(table):
    """The narrower gate moves away from the step; the wider keeps poly.7 of diffusion past it."""
    _, row = _row(table, ["c", "MW", "c", "MK", "c"], widths={"MK": 420},
                  lengths={"MW": 1000, "MK": 1000})
    mw, mk = row.gates["MW"], row.gates["MK"]
    step = 460 + 1380 + 85 + 40                       # the wider run's end: contact + licon.1/2 + licon.5a
    assert mk[0] - step >= table.nm("poly.4")
    wide = [r for r in row.runs if r[3] - r[1] == 650][0]
    assert wide[2] - mw[2] >= table.nm("poly.7")


@pytest.mark.parametrize("wd", [420, 650, 1000])
def test_p_row_aligned_at_its_top(table, wd):
    """A p row hangs from y0 + w: a device narrower than w starts higher, one wider reaches below y0."""
    canvas = Canvas("t", table)
    p8 = table.nm("poly.8")
    row = diffusion_row(canvas, "p", 4000, 650, 460, ["c", "MA", "c"], (p8, p8), {"MA": wd})
    assert row.gates["MA"][1:4:2] == (4650 - wd, 4650)


def test_step_beside_short_gate_refused(table):
    with pytest.raises(DrawError, match="poly.4"):
        _row(table, ["c", "MW", "c", "MN", "c"], widths={"MN": 420})


def test_step_across_bare_diffusion_refused(table):
    with pytest.raises(DrawError, match="width step across bare diffusion"):
        _row(table, ["c", "M1", BARE, "M2", "c"], widths={"M2": 420})


def test_long_gate_beside_bare_diffusion_refused(table):
    with pytest.raises(DrawError, match="long gate needs contacts"):
        _row(table, ["c", "M1", BARE, "MK", "c"], lengths={"MK": 1000})


@pytest.mark.parametrize("l_um, ok", [(1.0, True), (0.15, True), (0.1, False), (1.002, False)])
def test_gate_length_accepted(table, tmp_path, l_um, ok):
    p = tmp_path / "x.spice"
    p.write_text(".subckt x A Y VGND VNB\nXMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=%g\n.ends\n" % l_um)
    schematic = spice.read(p)
    if ok:
        build.check_schematic(schematic, table)
    else:
        with pytest.raises(DrawError, match="L = "):
            build.check_schematic(schematic, table)


def test_long_nfet_under_floor_refused(table, tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt x A Y VGND VNB\nXMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=1\n.ends\n")
    with pytest.raises(DrawError, match="nfet_w_min_used"):
        build.check_schematic(spice.read(p), table)


def test_poly_licon_outside_npc_refused(table):
    canvas, schematic, module = draw("ks_c2", table)
    canvas.shapes = [(l, r) for l, r in canvas.shapes if l != "npc.drawing"]
    canvas.shapes.append(("npc.drawing", (0, 2065, canvas.width, 2535)))  # the template's band
    with pytest.raises(DrawError, match="licon.15"):
        build.check_drawing(canvas, schematic, module.PINS)


# --- the generator's checks refuse what they guard ----------------------------------------

def _drawn(table):
    return draw("ks_inv_2", table)


def test_off_grid_shape_refused(table):
    canvas, schematic, module = _drawn(table)
    canvas.shapes.append(("li1.drawing", (0, 1000, 172, 1170)))
    with pytest.raises(DrawError, match="off the 5 nm grid"):
        build.check_drawing(canvas, schematic, module.PINS)


def test_part_site_width_refused(table):
    canvas, schematic, module = _drawn(table)
    canvas.width += 5
    with pytest.raises(DrawError, match="whole number"):
        build.check_drawing(canvas, schematic, module.PINS)


def test_pin_off_track_refused(table):
    canvas, schematic, module = _drawn(table)
    # pin A 5 nm right, off its track
    canvas.pins["A"] = [(m, (r[0] + 5, r[1], r[2] + 5, r[3])) for m, r in canvas.pins["A"]]
    with pytest.raises(DrawError, match="pin A covers no vertical track"):
        build.check_drawing(canvas, schematic, module.PINS)


def test_drawn_width_differs_from_schematic(table):
    canvas, schematic, module = _drawn(table)
    d = canvas.devices[0]
    g = d.gate
    canvas.devices[0] = dataclasses.replace(d, gate=(g[0], g[1], g[2], g[3] - 5))
    with pytest.raises(DrawError, match="schematic"):
        build.check_drawing(canvas, schematic, module.PINS)


@pytest.mark.parametrize("w_um, ok", [(0.42, True), (0.415, False)])
def test_nfet_width_floor(table, tmp_path, w_um, ok):
    """nfet_w_min_used is 0.42 um; 5 nm under it is refused."""
    p = tmp_path / "x.spice"
    p.write_text(".subckt x A Y VGND VNB\nXMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=%g l=0.15\n.ends\n" % w_um)
    schematic = spice.read(p)
    if ok:
        build.check_schematic(schematic, table)
    else:
        with pytest.raises(DrawError, match="nfet_w_min_used"):
            build.check_schematic(schematic, table)


# --- bad input: one line, non-zero exit, nothing written ----------------------------------

def run_cli(args, capsys):
    code = cli.main(args)
    err = capsys.readouterr().err.strip().splitlines()
    return code, err


def test_unknown_cell(tmp_path, capsys):
    out = tmp_path / "o"
    code, err = run_cli(["cell", "ks_nosuch", "--rules", str(RULES), "-o", str(out)], capsys)
    assert code == 2 and len(err) == 1 and "unknown cell ks_nosuch" in err[0]
    assert not out.exists()


def test_missing_rule_table(tmp_path, capsys):
    out = tmp_path / "o"
    code, err = run_cli(["cell", "ks_inv_2", "--rules", str(tmp_path / "none.py"), "-o", str(out)], capsys)
    assert code == 2 and len(err) == 1 and "does not exist" in err[0]
    assert not out.exists()


def test_broken_rule_table(tmp_path, capsys):
    bad = tmp_path / "t16.py"
    bad.write_text(RULES.read_text().replace("RULES = [", "RULES = [[", 1))
    out = tmp_path / "o"
    code, err = run_cli(["cell", "ks_inv_2", "--rules", str(bad), "-o", str(out)], capsys)
    assert code == 2 and len(err) == 1 and "does not load" in err[0]
    assert not out.exists()


def test_rule_missing_from_table(tmp_path, capsys):
    bad = tmp_path / "t16.py"
    text = RULES.read_text()
    line = next(l for l in text.splitlines() if l.strip().startswith('R("licon.11"'))
    start = text.index(line)
    end = text.index("\n    R(", start + 1)
    bad.write_text(text[:start] + text[end + 1:])
    out = tmp_path / "o"
    code, err = run_cli(["cell", "ks_inv_2", "--rules", str(bad), "-o", str(out)], capsys)
    assert code == 2 and len(err) == 1 and "licon.11" in err[0]
    assert not any(out.glob("*.gds")) if out.exists() else True


def test_failed_draw_leaves_nothing(tmp_path, capsys, monkeypatch):
    """A schematic under the nfet floor: the draw fails and no view of any cell is written."""
    root = tmp_path / "proj"
    shutil.copytree(ROOT / "cells", root / "cells")
    schematic = root / "cells/ks_inv_2.spice"
    schematic.write_text(schematic.read_text().replace("w=1.3", "w=0.36"))
    monkeypatch.chdir(root)
    out = root / "o"
    code, err = run_cli(["cell", "all", "--rules", str(RULES), "-o", str(out)], capsys)
    assert code == 2 and len(err) == 1 and "nfet_w_min_used" in err[0]
    assert not out.exists() or not any(out.iterdir())


def test_pdk_root_unset(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "o"
    code, err = run_cli(["techlef", "--rules", str(RULES), "-o", str(out)], capsys)
    assert code == 2 and err == ["kappa-slice: PDK_ROOT is not set"]
    assert not out.exists() or not any(out.iterdir())


def test_pdk_root_wrong(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, err = run_cli(["techlef", "--rules", str(RULES), "-o", str(tmp_path / "o")], capsys)
    assert code == 2 and len(err) == 1 and "holds no sky130A" in err[0]


def test_tool_not_on_path(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ToolError, match="magic is not on PATH"):
        require("magic")


# --- views --------------------------------------------------------------------------------

def test_techlef_adds_site(tmp_path):
    assert cli.main(["techlef", "--rules", str(RULES), "-o", str(tmp_path)]) == 0
    tlef = (tmp_path / "ks_t16.tlef").read_text()
    assert tlef.splitlines()[0].startswith("# Generated by kappa-slice techlef")
    assert "SITE ks_t16" in tlef and "SIZE 0.460 BY 5.440 ;" in tlef
    assert tlef.index("SITE ks_t16") < tlef.index("LAYER nwell")
    assert "SITE unithd" in tlef  # the kit's own sites stay


def test_openroad_reads_the_views(tmp_path):
    """OpenROAD reads the technology LEF and every cell LEF; each cell sits on SITE ks_t16."""
    import subprocess
    openroad = require("openroad")
    assert cli.main(["techlef", "--rules", str(RULES), "-o", str(tmp_path)]) == 0
    assert cli.main(["cell", "all", "--rules", str(RULES), "-o", str(tmp_path)]) == 0
    script = tmp_path / "read.tcl"
    lines = [f"read_lef {tmp_path / 'ks_t16.tlef'}"]
    lines += [f"read_lef {tmp_path / (n + '.lef')}" for n in cells.names()]
    lines += ["foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {",
              '  puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName]" } }']
    script.write_text("\n".join(lines) + "\n")
    r = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "ERROR" not in r.stdout + r.stderr and "WARNING" not in r.stdout + r.stderr, r.stdout + r.stderr
    got = {l.split()[1]: l.split()[2:] for l in r.stdout.splitlines() if l.startswith("MASTER ")}
    assert got == {"ks_c2": ["4140", "5440", "ks_t16"], "ks_inv_2": ["1380", "5440", "ks_t16"],
                   "ks_sablxor2": ["7360", "5440", "ks_t16"], "ks_tap": ["460", "5440", "ks_t16"]}


# --- schematics ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", cells.names())
def test_schematic_parses(name):
    module = cells.module(name)
    schematic = spice.read(ROOT / module.SCHEMATIC)
    assert schematic.name == name


def test_schematic_garbled_line(tmp_path):
    p = tmp_path / "g.spice"
    p.write_text(".subckt g A Y\nXMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1..3 l=0.15\n.ends\n")
    with pytest.raises(spice.SpiceError, match="cannot read the value"):
        spice.read(p)


def test_schematic_without_ends(tmp_path):
    p = tmp_path / "g.spice"
    p.write_text(".subckt g A Y\n")
    with pytest.raises(spice.SpiceError, match="no .ends"):
        spice.read(p)


def test_constant_listed_twice(tmp_path):
    bad = tmp_path / "t16.py"
    bad.write_text(RULES.read_text() + '\nCONSTANTS = CONSTANTS + [C("height", 2.72, "um", "twice")]\n')
    with pytest.raises(rules.RuleError, match="constant height is listed twice"):
        rules.load(bad)
