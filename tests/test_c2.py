# ------------------------------------------------------------------------------------------
# test_c2.py   the C-element's latch model, switching and state bench
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kappa_slice import characterise as ch
from kappa_slice import liberty, libcmd, libread, logic, simulation

ROOT = Path(__file__).resolve().parents[1]
TT = simulation.Corner("tt", "tt", 1.8, 25.0)
C2 = ch.Latch("Y", logic.parse("A&B | !A&!B"), logic.parse("A"), "A&B | !A&!B", "A")


# --- the latch model ----------------------------------------------------------------------

def test_c2_spec_is_a_latch():
    spec = ch.cell_spec("ks_c2", ROOT)
    assert spec.latch is not None and spec.outputs == ["Y"] and spec.inputs == ["A", "B"]
    assert spec.latch.enable_text == "A&B | !A&!B" and spec.latch.data_text == "A"


def test_c2_arcs():
    a, b = ch.latch_arcs(C2, ["A", "B"], "ks_c2")
    assert (a.pin, a.sense, a.edge_sides) == ("A", "positive_unate", {True: [{"B": 1}], False: [{"B": 0}]})
    assert (b.pin, b.sense, b.edge_sides) == ("B", "positive_unate", {True: [{"A": 1}], False: [{"A": 0}]})
    assert ch.when_of(a.sides_for(True), ["B"]) == "B"
    assert ch.when_of(a.sides_for(False), ["B"]) == "!B"


def test_when_of_every_state_and_two():
    assert ch.when_of([{"B": 0}, {"B": 1}], ["B"]) is None
    assert ch.when_of([{"B": 0, "C": 1}, {"B": 1, "C": 0}], ["B", "C"]) == "(!B&C) | (B&!C)"


def test_latch_with_one_edge_refused():
    # asymmetric C-element: A only raises Y
    lt = ch.Latch("Y", logic.parse("!B | A"), logic.parse("B"), "!B | A", "B")
    with pytest.raises(ch.CharError, match="only the rising edge of A"):
        ch.latch_arcs(lt, ["A", "B"], "ks_c2p")


def test_state_paths():
    assert ch.state_path(C2, ["A", "B"], {"A": 0, "B": 1}, 0) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}]
    assert ch.state_path(C2, ["A", "B"], {"A": 1, "B": 0}, 1) == [{"A": 1, "B": 1}, {"A": 1, "B": 0}]
    assert ch.state_path(C2, ["A", "B"], {"A": 1, "B": 1}, 1) == [{"A": 1, "B": 1}]


def test_state_path_impossible():
    # A = B = 1 holds only state 1
    with pytest.raises(ch.CharError, match="no sequence"):
        ch.state_path(C2, ["A", "B"], {"A": 1, "B": 1}, 0)


def test_leakage_states_and_keys():
    spec = ch.CellSpec("ks_c2", [], ["A", "B"], ["Y"], {"Y": logic.parse("IQ")}, latch=C2)
    keys = [C2.leak_key(v, q) for v, q in ch.latch_states(spec)]
    assert keys == ["!A&!B", "!A&B&!IQ", "!A&B&IQ", "A&!B&!IQ", "A&!B&IQ", "A&B"]


def test_points_set_the_state_first():
    spec = ch.CellSpec("ks_c2", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
                       {"Y": logic.parse("IQ")}, latch=C2)
    arc = ch.latch_arcs(C2, ["A", "B"])[0]
    pts = ch.points(spec, arc, (0.1,), (0.01,))
    rise = [p for p in pts if p.rise][0]
    fall = [p for p in pts if not p.rise][0]
    assert rise.seq == ({"A": 0, "B": 0}, {"A": 0, "B": 1})
    assert fall.seq == ({"A": 1, "B": 1}, {"A": 1, "B": 0})
    assert rise.t0 == pytest.approx((ch.T_START_NS + ch.STEP_NS) * 1e-9)
    # B steps up at T_START, A rises at t0
    b = ch._seq_pwl(rise.seq, "B", 1.8)
    a = ch._seq_pwl(rise.seq, "A", 1.8, (rise.t0, rise.ramp, True))
    assert b.startswith("[ 0 0 5e-11 0 1e-10 1.8")
    assert "5.5e-10 0" in a and a.split()[-2] == "1.8"


def test_edge_from_the_wrong_rail_refused():
    with pytest.raises(ch.CharError, match="not at the rail"):
        ch._seq_pwl(({"A": 1, "B": 1},), "A", 1.8, (1e-9, 1e-10, True))


def _latch_result():
    spec = ch.CellSpec("ks_c2", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
                       {"Y": logic.parse("IQ")}, latch=C2)
    spec.arcs = ch.latch_arcs(C2, ["A", "B"])
    table = [[0.1]]
    result = ch.CellResult("ks_c2", TT, spec, {"!A&!B": 1.0, "A&B": 2.0}, (0.1,), (0.01,))
    for arc, d in zip(spec.arcs, (0.11, 0.22)):
        others = [q for q in "AB" if q != arc.pin]
        groups = [("combinational_rise", ch.when_of(arc.sides_for(True), others),
                   {"cell_rise": [[d]], "rise_transition": table}),
                  ("combinational_fall", ch.when_of(arc.sides_for(False), others),
                   {"cell_fall": [[d + 0.5]], "fall_transition": table})]
        result.timing.append({"pin": arc.pin, "out": "Y", "sense": arc.sense, "groups": groups,
                              "powers": [(None, {"rise_power": table, "fall_power": table})]})
    result.cap = {"A": (0.002, 0.002), "B": (0.002, 0.002)}
    return result


def test_latch_group_text():
    g = liberty.cell_group("ks_c2", 22.5216, _latch_result().spec.ports, {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
                           _latch_result(), "/* characterised by test; inputs sha256 0123456789abcdef */")
    assert 'latch ("IQ", "IQ_N") {' in g and 'enable : "A&B | !A&!B";' in g and 'data_in : "A";' in g
    assert 'function : "IQ";' in g
    # one group per output edge, under its side state
    assert g.count('timing_type : "combinational_rise";') == 2
    assert g.count('timing_type : "combinational_fall";') == 2
    assert 'timing_type : "combinational";' not in g
    assert re.search(r'related_pin : "A";\s+timing_sense : "positive_unate";\s+'
                     r'timing_type : "combinational_rise";\s+when : "B";', g)
    assert re.search(r'related_pin : "B";\s+timing_sense : "positive_unate";\s+'
                     r'timing_type : "combinational_fall";\s+when : "!A";', g)


def _lib_with(group: str, tmp_path: Path) -> Path:
    (corner,) = simulation.load_corners(ROOT, ["tt"])
    lib = tmp_path / "lib" / f"{corner.lib_name}.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text(liberty.assemble(corner, [group], "test"))
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    return lib


def test_specify_joins_the_edges(tmp_path, monkeypatch):
    res = _latch_result()
    g = liberty.cell_group("ks_c2", 22.5216, res.spec.ports, {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
                           res, "/* characterised by test; inputs sha256 0123456789abcdef */")
    _lib_with(g, tmp_path)
    monkeypatch.setattr(libcmd, "MIDDLE", 0)      # one grid point here, so its middle is index 0
    lines, note = libcmd.specify("ks_c2", tmp_path)
    assert lines == ["(A => Y) = (0.110, 0.610);", "(B => Y) = (0.220, 0.720);"]


def test_specify_missing_edge_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(libcmd, "MIDDLE", 0)
    res = _latch_result()
    g = liberty.cell_group("ks_c2", 22.5216, res.spec.ports, {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
                           res, "/* characterised by test; inputs sha256 0123456789abcdef */")
    # drop B's falling group
    cut = re.sub(r'            timing \(\) \{\n                related_pin : "B";\n[^}]*?'
                 r'combinational_fall.*?\n            \}\n', "", g, flags=re.S)
    assert cut != g
    _lib_with(cut, tmp_path)
    with pytest.raises(ch.CharError, match="B to Y lacks cell_fall"):
        libcmd.specify("ks_c2", tmp_path)


# --- switching ----------------------------------------------------------------------------

KEEPER = re.compile(r"^(XM[NP]K .*) l=1$", re.M)


def run_switch(netlist: Path, corner: simulation.Corner, folder: Path) -> dict[str, float | str]:
    """benches/switch_c2.sp on one netlist at one corner; the KS figures."""
    # deck
    body = (ROOT / "benches/switch_c2.sp").read_text().splitlines()
    deck = [f"* switch_c2 on {netlist.name} at {corner.name}", *simulation.deck_header(corner, netlist.resolve()), *body[1:]]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"switch_{corner.name}.sp").write_text("\n".join(deck) + "\n")

    # run
    result = subprocess.run(["ngspice", "-b", f"switch_{corner.name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)

    # KS figures
    figures: dict[str, float | str] = {}
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith("KS "):
            for item in line[3:].split():
                k, _, v = item.partition("=")
                figures[k] = v
    if figures.get("pass") not in ("0", "1"):
        raise AssertionError(f"switch_c2 on {netlist} at {corner.name}: no pass line (ngspice exit {result.returncode})")
    return figures


CORNERS = simulation.load_corners(ROOT)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_switching_schematic(corner, tmp_path):
    got = run_switch(ROOT / "cells/ks_c2.spice", corner, tmp_path)
    assert got["pass"] == "1", got
    for k in ("t_rise", "t_fall", "t_rise2", "t_fall2"):
        assert 0 < float(got[k]) < 1e-9, (k, got)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_switching_extracted(corner, tmp_path):
    netlist = simulation.extract("ks_c2", ROOT)
    got = run_switch(netlist, corner, tmp_path)
    assert got["pass"] == "1", got
    for k in ("t_rise", "t_fall", "t_rise2", "t_fall2"):
        assert 0 < float(got[k]) < 1e-9, (k, got)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_switching_short_keeper_fails(corner, tmp_path):
    text = (ROOT / "cells/ks_c2.spice").read_text()
    short, n = KEEPER.subn(r"\1 l=0.15", text)
    assert n == 2, "the keeper is not the two l=1 devices MPK and MNK"
    copy = tmp_path / "ks_c2_short_keeper.spice"
    copy.write_text(short)
    got = run_switch(copy, corner, tmp_path)
    assert got["pass"] == "0", got


def test_switch_runner_needs_its_pass_line(tmp_path):
    bad = tmp_path / "empty.spice"
    bad.write_text("* no ks_c2 here\n")
    with pytest.raises(AssertionError, match="no pass line"):
        run_switch(bad, CORNERS[0], tmp_path)


# --- the state bench on the schematic, real and cut ---------------------------------------

def _project_copy(dst: Path) -> Path:
    for d in ("signoff", "cells", "benches"):
        shutil.copytree(ROOT / d, dst / d)
    return dst


def sim_state(project: Path) -> dict[str, float]:
    """held at each corner from `signoff sim ... state_c2 --schematic` in project."""
    result = subprocess.run(["signoff", "sim", "signoff/kslib.toml", "state_c2", "--schematic"], cwd=project,
                            capture_output=True, text=True, timeout=1800)
    output = (result.stdout + result.stderr)[-400:]

    # values.csv rows of c2_state
    values = project / "build/signoff/kslib.sim.state_c2/spec/values.csv"
    if not values.is_file():
        raise AssertionError(f"signoff sim wrote no values.csv: {output}")
    with values.open() as file:
        rows = [row for row in csv.DictReader(file) if row["row"] == "c2_state"]
    held = {row["where"]: float(row["value"]) for row in rows}
    if set(held) != {c.name for c in CORNERS}:
        raise AssertionError(f"c2_state has values at {sorted(held)}: {output}")
    return held


def test_state_bench_holds_on_the_schematic(tmp_path):
    assert sim_state(_project_copy(tmp_path)) == {"tt": 1.0, "ss": 1.0}


def test_state_bench_sees_a_cut_keeper(tmp_path):
    project = _project_copy(tmp_path)
    sch = project / "cells/ks_c2.spice"
    text = sch.read_text()
    # Move the keeper's drains to a net of their own in this copy; the product has no switch for it.
    cut, n = re.subn(r"^(XM[NP]K) state ", r"\1 kcut ", text, flags=re.M)
    assert n == 2, "the keeper's drains are not on state"
    sch.write_text(cut)
    assert sim_state(project) == {"tt": 0.0, "ss": 0.0}


# --- inner nodes that seed the latch's DC point -------------------------------------------

def test_inner_nodes_of_the_schematic():
    assert simulation.inner_nodes(ROOT / "cells/ks_c2.spice", "ks_c2") == ["pu", "state", "pd", "fb"]


def test_inner_nodes_refuse(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt ks_c2 A B VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nomodel w=1 l=0.15\n.ends\n")
    with pytest.raises(simulation.SimulationError, match="cannot read the nodes of X0"):
        simulation.inner_nodes(net, "ks_c2")
    net.write_text(".subckt ks_c2 A Y\nL1 A Y 1n\n.ends\n")
    with pytest.raises(simulation.SimulationError, match="cannot read"):
        simulation.inner_nodes(net, "ks_c2")
    with pytest.raises(simulation.SimulationError, match="has no subckt ks_c3"):
        simulation.inner_nodes(ROOT / "cells/ks_c2.spice", "ks_c3")


# --- scripts/state_c2_runs.py: its own checks ---------------------------------------------

def _runs_script():
    import importlib.util
    module_spec = importlib.util.spec_from_file_location("state_c2_runs", ROOT / "scripts/state_c2_runs.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


def _figs(v: float) -> dict:
    names = [n for _, _, n, _ in _runs_script().CASES]
    return {c.name: {n: v for n in names} for c in CORNERS}


def test_runs_agree_limit():
    m = _runs_script()
    assert m.agree(_figs(0.5), _figs(0.5 + 0.9e-3)) == pytest.approx(0.9e-3)
    assert m.agree(_figs(0.5 + 0.9e-3), _figs(0.5)) == pytest.approx(0.9e-3)
    with pytest.raises(SystemExit, match="from signoff on the same netlist"):
        m.agree(_figs(0.5), _figs(0.5 + 1.1e-3))
    with pytest.raises(SystemExit, match="from signoff on the same netlist"):
        m.agree(_figs(0.5 + 1.1e-3), _figs(0.5))
    short = _figs(0.5)
    del short["ss"]["held"]
    with pytest.raises(SystemExit, match="missing"):
        m.agree(short, _figs(0.5))


def test_runs_cut_needs_two_keeper_devices(tmp_path):
    m = _runs_script()
    src = tmp_path / "x.spice"
    src.write_text(".subckt ks_c2 A B VGND VNB VPB VPWR Y\n"
                   "X3 VGND fb state VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1\n.ends\n")
    with pytest.raises(SystemExit, match="found 1 keeper devices"):
        m.cut_extracted(src, tmp_path / "y.spice")
    src.write_text(".subckt ks_c2 A B VGND VNB VPB VPWR Y\n"
                   "X3 VGND fb state VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"
                   "X4 VPWR fb state VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1\n.ends\n")
    m.cut_extracted(src, tmp_path / "y.spice")
    text = (tmp_path / "y.spice").read_text()
    assert "X3 VGND fb kcut VNB" in text and "X4 VPWR fb kcut VPB" in text


def test_runs_figures_missing_log(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        _runs_script().figures(tmp_path / "run.log")
