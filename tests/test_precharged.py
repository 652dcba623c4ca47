# ------------------------------------------------------------------------------------------
# test_precharged.py   arcs, states and Liberty of precharged cells
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import datetime
import shutil
from pathlib import Path

import pytest

from kappa_slice import characterise as ch
from kappa_slice import datasheet, libcmd, liberty, libread, logic, simulation

ROOT  = Path(__file__).resolve().parents[1]
TT    = simulation.Corner("tt", "tt", 1.8, 25.0)
PORTS = ["A", "A_N", "B", "B_N", "CLK", "VGND", "VNB", "VPB", "VPWR", "X", "Y"]
PINS  = {"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT", "CLK": "INPUT",
         "X": "OUTPUT", "Y": "OUTPUT"}


@pytest.fixture(scope="module")
def spec():
    return ch.cell_spec("ks_sablxor2", ROOT)


# --- arcs ---------------------------------------------------------------------------------

def test_sablxor2_arcs(spec):
    """CLK under each evaluating data vector, and each data rail's rise with its partner rail set."""
    assert spec.precharge.clock == "CLK" and spec.precharge.evaluate == 1
    assert spec.precharge.rest == {"X": 0, "Y": 0}
    got = [(a.out, a.pin, a.role, a.sense, [logic.when(s) for s in a.sides]) for a in spec.arcs]
    assert got == [
        ("X", "CLK", "clock", "positive_unate", ["!A&A_N&B&!B_N", "A&!A_N&!B&B_N"]),
        ("X", "A",   "data",  "positive_unate", ["!A_N&!B&B_N&CLK"]),
        ("X", "A_N", "data",  "positive_unate", ["!A&B&!B_N&CLK"]),
        ("X", "B",   "data",  "positive_unate", ["!A&A_N&!B_N&CLK"]),
        ("X", "B_N", "data",  "positive_unate", ["A&!A_N&!B&CLK"]),
        ("Y", "CLK", "clock", "positive_unate", ["!A&A_N&!B&B_N", "A&!A_N&B&!B_N"]),
        ("Y", "A",   "data",  "positive_unate", ["!A_N&B&!B_N&CLK"]),
        ("Y", "A_N", "data",  "positive_unate", ["!A&!B&B_N&CLK"]),
        ("Y", "B",   "data",  "positive_unate", ["A&!A_N&!B_N&CLK"]),
        ("Y", "B_N", "data",  "positive_unate", ["!A&A_N&!B&CLK"]),
    ]

    # A data input has no falling edge; the clock has both.
    for arc in spec.arcs:
        assert arc.sides_for(True) == arc.sides
        assert arc.sides_for(False) == (arc.sides if arc.role == "clock" else [])


def test_no_illegal_vector_is_simulated(spec):
    """Every vector of every point and leakage state keeps A, A_N and B, B_N off (1, 1)."""
    vectors = []
    for arc in spec.arcs:
        for point in ch.points(spec, arc, slews=(0.1,), loads=(0.01,)):
            vectors += list(point.seq)
            vectors.append({**point.seq[-1], arc.pin: 1 - point.seq[-1][arc.pin]})
    for state in ch.precharged_states(spec):
        vectors += list(state.sequence)
    assert vectors
    for v in vectors:
        assert not (v["A"] and v["A_N"]) and not (v["B"] and v["B_N"]), logic.when(v)


def test_illegal_vector_refused_before_any_run(spec, monkeypatch, tmp_path):
    """A side state with A = A_N = 1 is refused, and ngspice is never started."""
    runs = []
    monkeypatch.setattr(ch, "run_ngspice", lambda *a, **k: runs.append(a) or "")
    illegal = {"A_N": 1, "B": 0, "B_N": 1, "CLK": 1}
    arc = ch.Arc("A", "X", "positive_unate", [illegal], {True: [illegal], False: []}, "data")
    with pytest.raises(ch.CharError, match="A&A_N&!B&B_N&CLK is not legal"):
        ch.measure_arc(spec, arc, TT, tmp_path / "none.spice", tmp_path, {}, slews=(0.1,), loads=(0.01,))
    clock = ch.Arc("CLK", "X", "positive_unate", [{"A": 1, "A_N": 1, "B": 0, "B_N": 1}], role="clock")
    with pytest.raises(ch.CharError, match="is not legal"):
        ch.points(spec, clock, slews=(0.1,), loads=(0.01,))
    assert runs == []


@pytest.mark.parametrize("load", [0.2, 0.25, 0.5])
def test_setting_steps(spec, load):
    """The clock's falling edge follows a whole evaluation, or a longer settling window."""
    clock = spec.arcs[0]
    rising, falling = (ch.points(spec, clock, slews=(0.1,), loads=(load,))[k] for k in (0, 2))
    assert rising.rise and [v["CLK"] for v in rising.seq] == [0]
    assert rising.t0 == pytest.approx(ch.T_START_NS * 1e-9)
    assert not falling.rise and [v["CLK"] for v in falling.seq] == [0, 1]
    settle_ns = ch.SETTLE_BASE_NS + spec.settle_ns_per_pf * load
    step = max(settle_ns, ch.EVALUATE_NS)
    assert (settle_ns < ch.EVALUATE_NS) == (load < 0.225)
    assert falling.step == pytest.approx(step)
    assert falling.t0 == pytest.approx((ch.T_START_NS + step) * 1e-9)
    assert falling.tstop == pytest.approx(falling.t0 + falling.ramp + settle_ns * 1e-9)

    # a data edge after the clock's step, which moves no output
    (data,) = ch.points(spec, spec.arcs[1], slews=(0.1,), loads=(load,))
    assert [logic.when(v) for v in data.seq] == ["!A&!A_N&!B&B_N&!CLK", "!A&!A_N&!B&B_N&CLK"]
    assert data.step == ch.STEP_NS


def test_leakage_states(spec):
    """Nine legal data vectors in precharge and the four that evaluate; no floating state."""
    states = ch.precharged_states(spec)
    assert len(states) == 13
    precharge = [s for s in states if len(s.sequence) == 1]
    evaluated = [s for s in states if len(s.sequence) == 2]
    assert len(precharge) == 9 and all(s.levels == {"X": 0, "Y": 0} for s in precharge)
    assert {s.when: s.levels for s in evaluated} == {
        "!A&A_N&!B&B_N&CLK": {"X": 0, "Y": 1}, "!A&A_N&B&!B_N&CLK": {"X": 1, "Y": 0},
        "A&!A_N&!B&B_N&CLK": {"X": 1, "Y": 0}, "A&!A_N&B&!B_N&CLK": {"X": 0, "Y": 1}}
    assert "!A&!A_N&!B&!B_N&CLK" not in {s.when for s in states}


@pytest.mark.parametrize("precharge, legal, functions, why", [
    ("!CLK & A", "1", {"X": "CLK & A"}, "must read one input"),
    ("CLK | !CLK", "1", {"X": "CLK & A"}, "does not depend on CLK"),
    ("!CLK", "1", {"X": "A"}, "does not rest at one level"),
    ("!CLK", "!(A & D)", {"X": "CLK & A"}, "LEGAL reads"),
])
def test_precharge_refused(precharge, legal, functions, why):
    parsed = {o: logic.parse(f) for o, f in functions.items()}
    with pytest.raises(ch.CharError, match=why):
        ch.precharge_of("ks_test", precharge, legal, ["A", "CLK"], parsed)


# --- leakage over a window ----------------------------------------------------------------

def test_window_takes_the_known_leakage(spec):
    """A data edge starts where the sense nodes float: its window takes the after state's leakage."""
    arc = spec.arcs[1]
    (point,) = ch.points(spec, arc, slews=(0.1,), loads=(0.01,))
    record = {"tin": 1e-10, "tout": 3e-10, "ts1": 2e-10, "ts2": 4e-10, "vstart": 0.0, "vend": 1.8,
              "qin": -2e-15, "qvpwr": -10e-15, "qvpb": 0.0}
    after = "A&!A_N&!B&B_N&CLK"
    one = ch.reduce_arc(spec, arc, TT, [point], {0: record}, {after: 1.0}, (0.1,), (0.01,))
    two = ch.reduce_arc(spec, arc, TT, [point], {0: record}, {after: 2.0}, (0.1,), (0.01,))
    window = point.tstop - point.t0
    assert one.energy[True][0][0][0] - two.energy[True][0][0][0] == pytest.approx(1e-9 * window * 1e12)
    with pytest.raises(ch.CharError, match="no leakage"):
        ch.reduce_arc(spec, arc, TT, [point], {0: record}, {}, (0.1,), (0.01,))


# --- inner nodes before a clock edge --------------------------------------------------------

NETLIST = """\
.subckt ks_sablxor2 A A_N B B_N CLK VGND VNB VPB VPWR X Y
XMA dx A cm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMB cm B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 dx VGND 0.1f
.ends
"""


# leakage of CLK to X's first side state, before and after the edge
CLOCK_LEAK = {"!A&A_N&B&!B_N&CLK": 1.0, "!A&A_N&B&!B_N&!CLK": 1.0}


def _clock_record(moves: tuple[float, float]) -> dict[str, float]:
    # CLK falls at tt: X falls from 1.8 V
    record = {"tin": 1e-10, "tout": 4e-10, "ts1": 2e-10, "ts2": 5e-10, "vstart": 1.8, "vend": 0.0,
              "qin": 1e-15, "qvpwr": -10e-15, "qvpb": 0.0}
    return {**record, "dn0": moves[0], "dn1": moves[1]}


def test_clock_deck_probes_inner_nodes(spec, tmp_path):
    """Each inner node at the edge and one span before it, in the clock's deck and no other."""
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    clock, data = spec.arcs[0], spec.arcs[1]
    falling = ch.points(spec, clock, slews=(0.1,), loads=(0.01,))[2]
    deck = ch.arc_deck(spec, clock, TT, netlist, [falling], (0.01,))
    before = falling.t0 - ch.NODE_SPAN_NS * 1e-9
    for n, node in enumerate(("dx", "cm")):
        assert f"meas tran na{n} find v(xdut.{node}) at={simulation.spice_number(before)}" in deck
        assert f"meas tran nb{n} find v(xdut.{node}) at={simulation.spice_number(falling.t0)}" in deck
    assert " dn0=$&dn0 dn1=$&dn1\"" in deck and "dn2" not in deck
    data_deck = ch.arc_deck(spec, data, TT, netlist, ch.points(spec, data, slews=(0.1,), loads=(0.01,)),
                            (0.01,))
    assert "xdut.dx" not in data_deck and "dn0" not in data_deck


@pytest.mark.parametrize("moves", [(0.0, 0.035), (0.035, 0.0), (-0.035, 0.01), (0.01, -0.035)])
def test_inner_nodes_settled(spec, moves):
    """2% of 1.8 V is 36 mV: a node that moves 35 mV in either sense, with the other still, passes."""
    clock = spec.arcs[0]
    falling = ch.points(spec, clock, slews=(0.1,), loads=(0.01,))[2]
    result = ch.reduce_arc(spec, clock, TT, [falling], {falling.k: _clock_record(moves)}, CLOCK_LEAK, (0.1,),
                           (0.01,), ("dx", "cm"))
    assert result.delay[False][0][0][0] == pytest.approx(0.3)


@pytest.mark.parametrize("moves,node", [((0.0, 0.037), "cm"), ((0.037, 0.0), "dx"),
                                        ((0.02, -0.04), "cm"), ((-0.04, 0.02), "dx")])
def test_inner_node_still_moving_fails(spec, moves, node):
    """37 mV is past 2% of 1.8 V; the message names the node that moves most, in either order."""
    clock = spec.arcs[0]
    falling = ch.points(spec, clock, slews=(0.1,), loads=(0.01,))[2]
    with pytest.raises(ch.CharError, match=f"inner node {node} moves"):
        ch.reduce_arc(spec, clock, TT, [falling], {falling.k: _clock_record(moves)}, CLOCK_LEAK, (0.1,),
                      (0.01,), ("dx", "cm"))


def test_inner_node_record_missing_fails(spec, tmp_path, monkeypatch):
    """A record of the clock's deck without an inner node's movement is refused."""
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    clock = spec.arcs[0]
    count = len(ch.points(spec, clock, slews=(0.1,), loads=(0.01,)))
    whole = " ".join(f"{key}={value}" for key, value in _clock_record((0.0, 0.0)).items())
    short = whole.replace(" dn1=0.0", "")
    log = "".join(f"KS {k} {short if k == 0 else whole}\n" for k in range(count)) + f"KS end {count}\n"
    runs = []
    monkeypatch.setattr(ch, "run_ngspice", lambda deck, folder, stem: runs.append(deck) or log)
    with pytest.raises(simulation.SimulationError, match="record 0.*dn1"):
        ch.measure_arc(spec, clock, TT, netlist, tmp_path, {}, slews=(0.1,), loads=(0.01,))
    assert len(runs) == 1


# --- Liberty ------------------------------------------------------------------------------

def _grid(value: float, size: int = 7) -> list[list[float]]:
    return [[value + 0.001 * i + 0.0001 * j for j in range(size)] for i in range(size)]


def _result(spec, clock_delays=(0.30, 0.40)) -> ch.CellResult:
    """Made-up tables: CLK to X under its two data vectors has the delays given, in that order."""
    result = ch.CellResult("ks_sablxor2", TT, spec, {"A&!A_N&!B&B_N&!CLK": 1.0, "A&!A_N&!B&B_N&CLK": 0.5},
                           *TT.grid)
    for arc in spec.arcs:
        timing = {"pin": arc.pin, "out": arc.out, "sense": arc.sense, "groups": [], "powers": []}
        if arc.role == "clock":
            for side, delay in zip(arc.sides, clock_delays if arc.out == "X" else (0.3, 0.3)):
                when = logic.when(side)
                timing["groups"].append(("combinational", when, {
                    "cell_rise": _grid(delay), "rise_transition": _grid(0.05),
                    "cell_fall": _grid(delay + 0.2), "fall_transition": _grid(0.04)}))
                timing["powers"].append((when, {"rise_power": _grid(0.015), "fall_power": _grid(0.03)}))
        else:
            when = ch.when_of(arc.sides, [q for q in spec.inputs if q != arc.pin])
            timing["groups"].append(("combinational_rise", when,
                                     {"cell_rise": _grid(0.25), "rise_transition": _grid(0.05)}))
            timing["powers"].append((when, {"rise_power": _grid(0.02)}))
        result.timing.append(timing)
    result.cap = {p: (0.002, 0.0015) for p in spec.inputs}
    return result


def _group(spec, result: ch.CellResult | None = None, **kwargs) -> str:
    prov = liberty.provenance("abc1234", datetime.date(2026, 12, 20), "0123456789abcdef")
    return liberty.cell_group("ks_sablxor2", 40.038, PORTS, PINS, result or _result(spec, **kwargs), prov)


def test_group_reads_back(spec, tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(liberty.assemble(TT, [_group(spec)], "test"))
    cell = libread.read(path).cells["ks_sablxor2"]
    x = cell.pins["X"]
    assert x.function == "(CLK & ((A & B_N) | (A_N & B)))"
    clock = x.timing("CLK", "A&!A_N&!B&B_N")
    assert clock.type == "combinational" and clock.tables["cell_fall"].at(0, 0) == pytest.approx(0.6)
    data = x.timing("A", "!A_N&!B&B_N&CLK")
    assert data.type == "combinational_rise" and set(data.tables) == {"cell_rise", "rise_transition"}
    assert set(x.power("A", "!A_N&!B&B_N&CLK").tables) == {"rise_power"}
    assert x.power("CLK", "!A&A_N&B&!B_N").tables["fall_power"].at(0, 0) == pytest.approx(0.03)
    assert dict(cell.leakage) == {"A&!A_N&!B&B_N&!CLK": pytest.approx(1.0),
                                  "A&!A_N&!B&B_N&CLK": pytest.approx(0.5)}


def _project(tmp_path: Path, group: str) -> Path:
    root = tmp_path / "p"
    shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / "lib").mkdir()
    (root / "lib/kslib__tt_025C_1v80.lib").write_text(liberty.assemble(TT, [group], "test"))
    return root


@pytest.mark.parametrize("delays", [(0.30, 0.40), (0.40, 0.30)])
def test_specify_takes_the_slowest_when(spec, tmp_path, delays):
    """CLK to X is 0.30 ns under one data vector and 0.40 ns under the other, in both orders."""
    lines, note = libcmd.specify("ks_sablxor2", _project(tmp_path, _group(spec, clock_delays=delays)))
    middle = 0.0001 * liberty.MIDDLE + 0.001 * liberty.MIDDLE
    assert lines[0] == f"(CLK => X) = ({0.40 + middle:.3f}, {0.60 + middle:.3f});"
    assert lines[1] == f"(A => X) = {0.25 + middle:.3f};"
    assert "characterised by kappa-slice lib at commit abc1234" in note


def test_slowest_both_orders():
    assert libcmd.slowest([0.3, 0.4]) == 0.4 and libcmd.slowest([0.4, 0.3]) == 0.4
    with pytest.raises(ch.CharError, match="no delay"):
        libcmd.slowest([])


def test_specify_refuses_a_data_input_with_two_edges(spec, tmp_path):
    result = _result(spec)
    result.timing[1]["groups"][0][2]["cell_fall"] = _grid(0.2)
    with pytest.raises(ch.CharError, match="A to X has both edges"):
        libcmd.specify("ks_sablxor2", _project(tmp_path, _group(spec, result)))


def test_specify_refuses_a_clock_without_its_fall(spec, tmp_path):
    result = _result(spec)
    for _, _, tables in result.timing[0]["groups"]:
        del tables["cell_fall"]
    with pytest.raises(ch.CharError, match="CLK to X lacks cell_fall"):
        libcmd.specify("ks_sablxor2", _project(tmp_path, _group(spec, result)))


# --- the datasheet ------------------------------------------------------------------------

@pytest.mark.parametrize("delays", [(0.30, 0.40), (0.40, 0.30)])
def test_datasheet_takes_the_slowest_data_vector(spec, tmp_path, delays):
    """CLK to X at 0.30 and 0.40 ns under its two data vectors: 0.40 ns and its own slew, both orders."""
    result = _result(spec, clock_delays=delays)
    slower = delays.index(0.40)
    result.timing[0]["groups"][slower][2]["rise_transition"] = _grid(0.07)
    path = tmp_path / "x.lib"
    path.write_text(liberty.assemble(TT, [_group(spec, result)], "test"))
    lib = libread.read(path)
    side = datasheet.Side(lib, lib.cells["ks_sablxor2"], "x.lib")
    middle = 0.0011 * liberty.MIDDLE
    delay, slew = datasheet._output_delays(side, "X", ["CLK"], "rise")
    assert delay == pytest.approx(0.40 + middle) and slew == pytest.approx(0.07 + middle)
    assert datasheet._output_delays(side, "X", ["A", "B"], "fall") is None


RUN_SENTENCE = "The figures below come from `kappa-slice energy ks_sablxor2` at commit abc1234 on 2026-12-20."
REPORT = f"""# a run report

{RUN_SENTENCE} Each output carries 2 fF.

| corner | netlist | Emin fJ | mean fJ | NSD % |
|---|---|---|---|---|
| tt | schematic | 27.342 | 27.343 | 0.0017 |
| tt | extracted | 49.051 | 49.114 | 0.1036 |
"""


def _report(tmp_path: Path, text: str) -> Path:
    (tmp_path / "runs").mkdir(exist_ok=True)
    (tmp_path / "runs/r.md").write_text(text)
    return tmp_path


def test_energy_report_row(tmp_path):
    row, run = datasheet.energy_report(_report(tmp_path, REPORT), "runs/r.md", ("tt", "extracted"))
    assert row == {"corner": "tt", "netlist": "extracted", "Emin fJ": "49.051", "mean fJ": "49.114",
                   "NSD %": "0.1036"}
    assert run == RUN_SENTENCE
    assert datasheet._report_figure(row, "mean fJ", "runs/r.md") == "49.114"


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("| tt | extracted", "| ss | extracted"), "0 table rows begin"),
    (lambda t: t + "| tt | extracted | 1 | 2 | 3 |\n", "2 table rows begin"),
    (lambda t: t.replace(RUN_SENTENCE, "No run is named."), "names the run's commit"),
    (lambda t: t.replace("| 49.114 | 0.1036 |", "| 49.114 |"), "cells under a header of 5"),
])
def test_energy_report_refused(tmp_path, edit, why):
    with pytest.raises(datasheet.DatasheetError, match=why):
        datasheet.energy_report(_report(tmp_path, edit(REPORT)), "runs/r.md", ("tt", "extracted"))


def test_energy_report_missing_and_garbled(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="does not exist"):
        datasheet.energy_report(tmp_path, "runs/none.md", ("tt", "extracted"))
    row, _ = datasheet.energy_report(_report(tmp_path, REPORT.replace("49.114", "n/a")), "runs/r.md",
                                     ("tt", "extracted"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet._report_figure(row, "mean fJ", "runs/r.md")
    with pytest.raises(datasheet.DatasheetError, match="no column 'NED %'"):
        datasheet._report_figure(row, "NED %", "runs/r.md")
