# ------------------------------------------------------------------------------------------
# test_characterise.py   the characteriser's parts, corners and staleness
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from kappa_slice import characterise as ch
from kappa_slice import libcmd, liberty, libread, logic, simulation
from kappa_slice.tools import ToolError

ROOT = Path(__file__).resolve().parents[1]
TT   = simulation.Corner("tt", "tt", 1.8, 25.0)


# --- functions and arcs -------------------------------------------------------------------

@pytest.mark.parametrize("text, state, want", [
    ("!A", {"A": 0}, 1), ("!A", {"A": 1}, 0),
    ("!(A & B)", {"A": 1, "B": 1}, 0), ("!(A & B)", {"A": 1, "B": 0}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),          # & binds tighter than |
    ("A ^ B", {"A": 1, "B": 1}, 0), ("(A|B)&!C", {"A": 0, "B": 1, "C": 0}, 1),
])
def test_logic_eval(text, state, want):
    assert logic.parse(text).eval(state) == want


def test_logic_verilog():
    assert logic.parse("!A").verilog() == "~A"
    assert logic.parse("!(A&B)").verilog() == "~(A & B)"
    assert logic.parse("A|B&C").verilog() == "A | (B & C)"


@pytest.mark.parametrize("bad", ["", "A &", "(A", "A B", "A + B", "!(A))", "A & $"])
def test_logic_garbled(bad):
    with pytest.raises(logic.LogicError):
        logic.parse(bad)


def test_arcs_inverter_and_nand():
    (a,) = ch.arcs_of(logic.parse("!A"), ["A"], "Y")
    assert (a.pin, a.sense, a.sides) == ("A", "negative_unate", [{}])
    arcs = ch.arcs_of(logic.parse("!(A&B)"), ["A", "B"], "Y")
    assert [(x.pin, x.sense, x.sides) for x in arcs] == [
        ("A", "negative_unate", [{"B": 1}]), ("B", "negative_unate", [{"A": 1}])]
    arcs = ch.arcs_of(logic.parse("A|B"), ["A", "B"], "X")
    assert [(x.pin, x.sense, x.sides) for x in arcs] == [
        ("A", "positive_unate", [{"B": 0}]), ("B", "positive_unate", [{"A": 0}])]


def test_non_unate_refused():
    with pytest.raises(ch.CharError, match="not unate"):
        ch.arcs_of(logic.parse("A^B"), ["A", "B"], "X")


def test_inv_2_spec():
    spec = ch.cell_spec("ks_inv_2", ROOT)
    assert spec.inputs == ["A"] and spec.outputs == ["Y"]
    assert [(a.pin, a.out, a.sense) for a in spec.arcs] == [("A", "Y", "negative_unate")]
    assert ch.cell_spec("ks_tap", ROOT) is None


# --- the record reader --------------------------------------------------------------------

KEYS = ["tin", "tout"]


def _log(*records, end=True):
    lines = ["Circuit: * test", "Doing analysis at TEMP = 25.000000"]
    lines += [f"KS {k} {v}" for k, v in records]
    if end:
        lines.append(f"KS end {len(records)}")
    return "\n".join(lines) + "\n"


def test_records_read():
    r = simulation.read_records(_log((0, "tin=1e-10 tout=2.5e-10"), (1, "tin=1e-10 tout=3e-10")), 2, KEYS, "x")
    assert r[1]["tout"] == pytest.approx(3e-10)


@pytest.mark.parametrize("text, why", [
    (_log((0, "tin=1e-10 tout=2.5e-10"), (1, "tin=1e-10 tout=abc")), "not a number"),      # garbled
    (_log((0, "tin=1e-10 tout=2.5e-10"), (1, "tin=1e-10")), "lacks tout"),                  # a failed meas
    (_log((0, "tin=1e-10 tout=2.5e-10"), end=False), "stopped early"),                      # stops early
    (_log((0, "tin=1e-10 tout=2.5e-10"), (0, "tin=1e-10 tout=2.5e-10")), "twice"),
    (_log((0, "tin=1e-10 tout=nan"), (1, "tin=1 tout=2")), "nan"),
    (_log((0, "tin=1e-10 tout=2e-10")), "stopped early"),                                   # 1 of 2
    ("Error: no such vector tout\n" + _log((0, "tin=1 tout=2"), (1, "tin=1 tout=2")), "ngspice says"),
    ("meas tran tout when v(y)=0.9 rise=1 failed!\n" + _log((0, "tin=1 tout=2"), (1, "tin=1 tout=2")),
     "ngspice says"),
    (_log((0, "tin=1e-10 tout"), (1, "tin=1 tout=2")), "cannot read"),
])
def test_records_refused(text, why):
    with pytest.raises(simulation.SimulationError, match=why):
        simulation.read_records(text, 2, KEYS, "x")


# --- worst over side states ---------------------------------------------------------------

def test_worst_both_orders():
    """Two side states with unequal delays: the larger is taken with its own slew, in both orders."""
    d1, s1 = [[[0.10]]], [[[0.03]]]
    d2, s2 = [[[0.20]]], [[[0.05]]]
    assert ch.worst(d1 + d2, s1 + s2) == ([[0.20]], [[0.05]])
    assert ch.worst(d2 + d1, s2 + s1) == ([[0.20]], [[0.05]])
    # elementwise: each point picks its own worst
    d = [[[0.1, 0.4]], [[0.3, 0.2]]]
    s = [[[1.0, 4.0]], [[3.0, 2.0]]]
    assert ch.worst(d, s) == ([[0.3, 0.4]], [[3.0, 4.0]])


def test_median_and_mean():
    assert ch.median([3.0, 1.0, 2.0]) == 2.0
    assert ch.median([4.0, 1.0, 2.0, 3.0]) == 2.5
    assert ch.mean([[[1.0, 2.0]], [[3.0, 6.0]]]) == [[2.0, 4.0]]


# --- settle, energy booking and states ----------------------------------------------------

def _one_point(rise=True):
    spec = ch.cell_spec("ks_inv_2", ROOT)
    arc = spec.arcs[0]
    points = [p for p in ch.points(spec, arc, slews=(0.1,), loads=(0.01,)) if p.rise == rise]
    return spec, arc, points


def _record(vend, rise=True, vstart=None):
    # input rises: the inverter's output falls from 1.8 V to 0 V
    if vstart is None:
        vstart = 1.8 if rise else 0.0
    return {"tin": 1e-10, "tout": 1.3e-10, "ts1": 1.1e-10, "ts2": 1.5e-10, "vstart": vstart,
            "vend": vend, "qin": -8.7e-15 if rise else 8.7e-15, "qvpwr": -2e-15, "qvpb": 0.0}


def test_unsettled_output_fails():
    spec, arc, pts = _one_point()
    leak = {"!A": 0.004, "A": 0.67}
    ok = ch.reduce_arc(spec, arc, TT, pts, {pts[0].k: _record(0.01)}, leak, (0.1,), (0.01,))
    assert ok.delay[True][0][0][0] == pytest.approx(0.03)
    with pytest.raises(ch.CharError, match="not within"):
        ch.reduce_arc(spec, arc, TT, pts, {pts[0].k: _record(0.05)}, leak, (0.1,), (0.01,))


def test_output_off_its_rail_before_the_edge_fails():
    """2% of 1.8 V is 36 mV: an output 30 mV off its rail passes, 40 mV off fails."""
    spec, arc, pts = _one_point()
    leak = {"!A": 0.004, "A": 0.67}
    ch.reduce_arc(spec, arc, TT, pts, {pts[0].k: _record(0.0, vstart=1.77)}, leak, (0.1,), (0.01,))
    with pytest.raises(ch.CharError, match="when the input edge starts"):
        ch.reduce_arc(spec, arc, TT, pts, {pts[0].k: _record(0.0, vstart=1.76)}, leak, (0.1,), (0.01,))


def test_static_cell_needs_both_leakage_states():
    spec, arc, pts = _one_point()
    with pytest.raises(ch.CharError, match="no leakage"):
        ch.reduce_arc(spec, arc, TT, pts, {pts[0].k: _record(0.0)}, {"A": 0.67}, (0.1,), (0.01,))


def test_energy_and_charge_signs():
    """Energy from VPWR is booked positive; the input's charge is positive on either edge."""
    spec, arc, pts = _one_point()
    res = ch.reduce_arc(spec, arc, TT, pts, {pts[0].k: _record(0.0)}, {"!A": 0.0, "A": 0.0},
                        (0.1,), (0.01,))
    assert res.energy[True][0][0][0] == pytest.approx(1.8 * 2e-15 * 1e12)      # 3.6 fJ in pJ
    assert res.cin[True][0][0][0] == pytest.approx(8.7e-15 / 1.8 * 1e12)
    spec, arc, pts = _one_point(rise=False)
    res = ch.reduce_arc(spec, arc, TT, pts, {pts[0].k: _record(1.8, rise=False)}, {"!A": 0.0, "A": 0.0},
                        (0.1,), (0.01,))
    assert res.cin[False][0][0][0] == pytest.approx(8.7e-15 / 1.8 * 1e12)


# --- corners ------------------------------------------------------------------------------

def test_corner_names():
    assert [c.lib_name for c in simulation.load_corners(ROOT)] == ["kslib__tt_025C_1v80", "kslib__ss_100C_1v60"]
    assert simulation.Corner("ff", "ff", 1.95, -40).lib_name == "kslib__ff_n40C_1v95"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_grids_are_the_kits(corner):
    """Each corner's grid is the kit's sky130_fd_sc_hd__inv_2 grid at that corner."""
    import os
    (c,) = simulation.load_corners(ROOT, [corner])
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / \
        f"sky130_fd_sc_hd__{c.lib_name.removeprefix('kslib__')}.lib"
    t = libread.read(kit).cells["sky130_fd_sc_hd__inv_2"].pins["Y"].timing("A").tables["cell_rise"]
    assert c.grid[0] == pytest.approx(t.index_1, rel=1e-5)
    assert c.grid[1] == pytest.approx(t.index_2, rel=1e-5)


def test_no_grid():
    with pytest.raises(simulation.SimulationError, match="no grid"):
        simulation.Corner("nokit", "tt", 1.8, 25).grid


def test_unknown_corner():
    with pytest.raises(simulation.SimulationError, match="unknown corner nokit"):
        simulation.load_corners(ROOT, ["nokit"])


def test_garbled_limits(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/kslib.limits.toml").write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(simulation.SimulationError):
        simulation.load_corners(tmp_path)


# --- ngspice ------------------------------------------------------------------------------

def test_no_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        simulation.run_ngspice("* t\n.end\n", tmp_path, "t")


def test_wrong_sense_fails_in_ngspice(tmp_path):
    """ks_inv_2 taken as a buffer: the awaited output edge never comes, and the run fails."""
    net = simulation.extract("ks_inv_2", ROOT)
    spec = ch.cell_spec("ks_inv_2", ROOT)
    arc = ch.Arc("A", "Y", "positive_unate", [{}])
    with pytest.raises(simulation.SimulationError):
        ch.measure_arc(spec, arc, TT, net.resolve(), tmp_path, {"!A": 0.0, "A": 0.0},
                       slews=(0.1,), loads=(0.01,))


def test_one_point_in_ngspice(tmp_path):
    """One point of ks_inv_2 at tt, within 1% of the committed table."""
    net = simulation.extract("ks_inv_2", ROOT)
    spec = ch.cell_spec("ks_inv_2", ROOT)
    res = ch.measure_arc(spec, spec.arcs[0], TT, net.resolve(), tmp_path, {"!A": 0.0, "A": 0.0},
                         slews=(TT.grid[0][3],), loads=(TT.grid[1][3],))
    cell = libread.read(ROOT / "lib/kslib__tt_025C_1v80.lib").cells["ks_inv_2"]
    t = cell.pins["Y"].timing("A")
    assert res.delay[True][0][0][0] == pytest.approx(t.tables["cell_fall"].at(3, 3), rel=0.01)
    assert res.delay[False][0][0][0] == pytest.approx(t.tables["cell_rise"].at(3, 3), rel=0.01)


# --- the Liberty writer and staleness -----------------------------------------------------

def _result():
    spec = ch.cell_spec("ks_inv_2", ROOT)
    size = len(TT.grid[0])
    grid = [[0.01 * (i + 1) + 0.001 * j for j in range(size)] for i in range(size)]
    result = ch.CellResult("ks_inv_2", TT, spec, {"!A": 0.004, "A": 0.67}, *TT.grid)
    tables = {"cell_rise": grid, "rise_transition": grid, "cell_fall": grid, "fall_transition": grid}
    result.timing.append({"pin": "A", "out": "Y", "sense": "negative_unate",
                          "groups": [("combinational", None, tables)],
                          "powers": [(None, {"rise_power": grid, "fall_power": grid})]})
    result.cap["A"] = (0.0048, 0.0047)
    return result


def test_group_reads_back(tmp_path):
    prov = liberty.provenance("abc1234", __import__("datetime").date(2026, 12, 20), "0123456789abcdef")
    g = liberty.cell_group("ks_inv_2", 7.5072, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                           {"A": "INPUT", "Y": "OUTPUT"}, _result(), prov)
    p = tmp_path / "x.lib"
    p.write_text(liberty.assemble(TT, [g], "test"))
    cell = libread.read(p).cells["ks_inv_2"]
    assert cell.area == pytest.approx(7.5072)
    assert cell.pins["A"].rise_capacitance == pytest.approx(0.0048)
    assert cell.pins["A"].fall_capacitance == pytest.approx(0.0047)
    assert cell.pins["Y"].function == "(!A)"
    assert cell.pins["Y"].timing("A").tables["cell_fall"].at(2, 5) == pytest.approx(0.035)
    assert dict(cell.leakage) == {"!A": pytest.approx(0.004), "A": pytest.approx(0.67)}
    assert liberty.committed_group(p, "ks_inv_2") == (g, "0123456789abcdef")
    assert liberty.committed_group(p, "ks_nothing") is None
    p.write_text(liberty.assemble(TT, [g.replace("inputs sha256", "inputs")], "test"))
    with pytest.raises(ch.CharError, match="no 'inputs sha256'"):
        liberty.committed_group(p, "ks_inv_2")


def _copy_project(tmp_path: Path) -> Path:
    root = tmp_path / "p"
    for d in ("cells", "src", "signoff", "rules", "lib"):
        shutil.copytree(ROOT / d, root / d)
    (root / "build/cells").mkdir(parents=True)
    for n in ("ks_inv_2", "ks_tap"):
        shutil.copy(ROOT / "build/cells" / f"{n}.gds", root / "build/cells")
    return root


def test_unchanged_cell_is_kept(tmp_path, monkeypatch):
    """Unchanged inputs keep the group byte for byte without a run; a changed schematic does not."""
    root = _copy_project(tmp_path)
    calls = []
    monkeypatch.setattr(ch, "characterise", lambda *a, **k: calls.append(a) or (_ for _ in ()).throw(
        ch.CharError("characterise was called")))
    monkeypatch.setattr(simulation, "git_commit", lambda *a: "test")
    monkeypatch.setattr(simulation, "extract", lambda name, root: root / "none.spice")
    build = tmp_path / "b"
    frag = libcmd.fragment("ks_inv_2", TT, root, build, log=lambda *a: None)
    assert frag.read_text() == liberty.committed_group(root / "lib/kslib__tt_025C_1v80.lib", "ks_inv_2")[0]
    assert calls == []
    sch = root / "cells/ks_inv_2.spice"
    sch.write_text(sch.read_text() + "* one more comment\n")
    assert not libcmd.fresh("ks_inv_2", TT, root, build)
    with pytest.raises(ch.CharError, match="characterise was called"):
        libcmd.fragment("ks_inv_2", TT, root, build, log=lambda *a: None)
    with pytest.raises(ch.CharError, match="missing or stale"):
        libcmd.write_library(TT, ["ks_inv_2", "ks_tap"], root, build, "test")


def test_hash_follows_inputs(tmp_path):
    root = _copy_project(tmp_path)
    gds = root / "build/cells/ks_inv_2.gds"
    h0 = ch.input_hash("ks_inv_2", TT, root, gds)
    assert h0 == ch.input_hash("ks_inv_2", TT, root, gds)
    assert h0 != ch.input_hash("ks_inv_2", simulation.Corner("ss", "ss", 1.6, 100.0), root, gds)
    src = root / "src/kappa_slice/characterise.py"
    src.write_text(src.read_text() + "\n")
    assert ch.input_hash("ks_inv_2", TT, root, gds) != h0
    gds.unlink()
    with pytest.raises(ch.CharError, match="does not exist"):
        ch.input_hash("ks_inv_2", TT, root, gds)


# --- the commands: one line and exit 2 on bad input ---------------------------------------

def _cli(args, capsys, monkeypatch):
    from kappa_slice import cli
    monkeypatch.chdir(ROOT)
    code = cli.main(args)
    return code, capsys.readouterr().err.strip().splitlines()


@pytest.mark.parametrize("args, why", [
    (["char", "ks_nosuch", "--corner", "tt"], "unknown cell ks_nosuch"),
    (["char", "ks_inv_2", "--corner", "nokit"], "unknown corner nokit"),
    (["lib", "--corner", "tt,nokit"], "unknown corner nokit"),
    (["datasheet", "ks_tap"], "no kit peer for ks_tap"),
])
def test_commands_refuse(args, why, capsys, monkeypatch, tmp_path):
    code, err = _cli(args + (["-o", str(tmp_path / "o")]), capsys, monkeypatch)
    assert code == 2 and len(err) == 1 and why in err[0], err
    assert not (tmp_path / "o").exists()


def test_char_without_pdk(capsys, monkeypatch, tmp_path):
    """A cell that must be simulated (--force) with PDK_ROOT unset: one line, exit 2, no fragment."""
    monkeypatch.delenv("PDK_ROOT")
    code, err = _cli(["char", "ks_inv_2", "--corner", "tt", "--force", "-o", str(tmp_path / "o")],
                     capsys, monkeypatch)
    assert code == 2 and len(err) == 1 and "PDK_ROOT is not set" in err[0], err
    assert not (tmp_path / "o/tt/ks_inv_2.lbg").exists()
