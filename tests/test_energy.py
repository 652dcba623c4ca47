# ------------------------------------------------------------------------------------------
# test_energy.py   the energy method, its benches and study copy
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kappa_slice import cli, energy, simulation, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import nombal  # noqa: E402

SABL    = ["A", "A_N", "B", "B_N", "CLK", "VGND", "VNB", "VPB", "VPWR", "X", "Y"]
KIT_XOR = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
DNAND   = ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"]
TT      = simulation.load_corners(ROOT, ["tt"])[0]


def spec_max(name: str) -> float:
    """A row's limit in the locked signoff/kslib.limits.toml."""
    rows = tomllib.loads((ROOT / "signoff/kslib.limits.toml").read_text())["spec"]
    (row,) = [r for r in rows if r["name"] == name]
    return float(row["max"])


NSD_MAX = spec_max("sablxor2_nsd")
NED_MAX = spec_max("sablxor2_ned")


# --- the integrator: a 10 fF capacitor through a resistor ---------------------------------

def rc_run(tmp_path: Path, edge_ps: float, cycles: int = 3) -> list[float]:
    """E of each cycle in fJ: a 1.8 V pulse into 100 kohm and 10 fF (tau = 1 ns), 20 ns a cycle."""
    header = [".subckt rc10f VPWR VGND", "r1 VPWR n 100k", "c1 n VGND 10f", ".ends"]
    edge = edge_ps * 1e-12
    supply = f"vvpwr VPWR 0 pulse(0 1.8 0 {edge:g} {edge:g} {10e-9 - edge:g} 20e-9)"
    text = energy.deck((ROOT / energy.TEMPLATE).read_text(), "RC hand case", header, "rc10f",
                       ["VPWR", "0"], supply, [], [], "0*time", "0*time", 20.0, [], cycles)
    log = simulation.run_ngspice(text, tmp_path, "rc")
    return [r["e"] * 1e15 for r in energy.read_log(log, "rc", [], cycles)]


def test_rc_energy_is_cv2(tmp_path):
    """10 ps edges: E = C V^2 = 32.4 fJ a cycle within 1%, and positive."""
    # the exact figure for these edges is 0.9967 C V^2
    for e in rc_run(tmp_path, 10.0)[1:]:
        assert e > 0
        assert abs(e - 32.4) / 32.4 < 0.01, e


def test_rc_energy_with_slow_edges(tmp_path):
    """50 ps edges: 31.87 fJ within 0.3%, so told apart from the 32.4 fJ of a step."""
    # per edge C V^2 (tau/Tr) (1 - (tau/Tr)(1 - exp(-Tr/tau))), twice a cycle
    x = 0.05
    want = 2 * 32.4 * (1 / x) * (1 - (1 / x) * (1 - math.exp(-x)))
    assert abs(want - 31.87) < 0.01
    for e in rc_run(tmp_path, 50.0)[1:]:
        assert abs(e - want) / want < 0.003, (e, want)


# --- the integrator under the power clock: 10 fF behind 10 kohm ---------------------------

RC_NS, RAMP_NS = 0.1, 5.0


def ramp_energy(ramp_ns: float, c: float = 10e-15, v: float = 1.8) -> float:
    """fJ that both ramps of one cycle dissipate in the resistor."""
    y = RC_NS / ramp_ns
    return 2 * y * c * v * v * (1 - y * (1 - math.exp(-1 / y))) * 1e15


def hand_case_holds(e_fj: float) -> bool:
    return e_fj > 0 and abs(e_fj - ramp_energy(RAMP_NS)) / ramp_energy(RAMP_NS) < 0.02


def rc10k_run(tmp_path: Path, supply: str, template: Path = ROOT / energy.TEMPLATE,
              cycles: int = 3) -> list[float]:
    header = [".subckt rc10k VPWR VGND", "r1 VPWR n 10k", "c1 n VGND 10f", ".ends"]
    text = energy.deck(template.read_text(), "RC hand case", header, "rc10k", ["VPWR", "0"], supply,
                       [], [], "0*time", "0*time", 20.0, [], cycles)
    log = simulation.run_ngspice(text, tmp_path, "rc")
    return [r["e"] * 1e15 for r in energy.read_log(log, "rc", [], cycles)]


def test_powerclock_rc_energy_is_both_ramps(tmp_path):
    """Under the trapezoid of 20 ns, 1.270 fJ a cycle within 2%, a 25th of the 32.4 fJ of a step."""
    assert ramp_energy(RAMP_NS) == pytest.approx(1.270, abs=0.0005)
    supply = energy.supply("powerclock", 1.8, 20.0, cycles=3)
    for e in rc10k_run(tmp_path, supply):
        assert hand_case_holds(e), e


def test_rc_step_on_the_same_circuit(tmp_path):
    """A 1.8 V pulse with 1 ps edges on the same circuit: C V^2 within 1%."""
    assert ramp_energy(0.001) == pytest.approx(32.4, rel=0.005)
    supply = "vvpwr VPWR 0 pulse(0 1.8 0 1e-12 1e-12 10e-9 20e-9)"
    for e in rc10k_run(tmp_path, supply)[1:]:
        assert abs(e - 32.4) / 32.4 < 0.01, e


@pytest.mark.parametrize("e_fj", [0.635, -1.270, 32.4])
def test_hand_check_refuses_one_ramp_a_swapped_sign_and_a_step(e_fj):
    assert not hand_case_holds(e_fj)


def test_planted_sign_swap_fails_the_hand_case(tmp_path):
    """tests/planted/energy16_sign.patch on a copy of the bench: every cycle fails the hand case."""
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    (copy / "benches/energy16.sp").write_text((ROOT / energy.TEMPLATE).read_text())
    applied = subprocess.run(["git", "apply", str(ROOT / "tests/planted/energy16_sign.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    supply = energy.supply("powerclock", 1.8, 20.0, cycles=3)
    energies = rc10k_run(tmp_path / "run", supply, copy / "benches/energy16.sp")
    assert not any(hand_case_holds(e) for e in energies), energies


# --- the figures --------------------------------------------------------------------------

def test_ned_nsd_of_hand_list():
    f = energy.figures([1.0, 2.0, 3.0, 4.0])
    assert f["ned_pct"] == pytest.approx(75.0)
    assert f["nsd_pct"] == pytest.approx(44.72, abs=0.005)
    assert f["sigma_fj"] == pytest.approx(math.sqrt(1.25))      # population sigma
    r = energy.figures([4.0, 3.0, 2.0, 1.0])
    assert r == pytest.approx(f)


@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [5.0, 1.0, 3.0]])
def test_emin_emax_in_either_place(values):
    f = energy.figures(values)
    assert (f["emin_fj"], f["emax_fj"]) == (1.0, 5.0)
    assert f["ned_pct"] == pytest.approx(80.0)


def test_negative_energies_are_kept():
    # a static gate can return charge: kept with its sign, so NED passes 100%
    f = energy.figures([-1.0, 1.001])
    assert f["emin_fj"] == -1.0 and f["ned_pct"] > 100.0


@pytest.mark.parametrize("values, why", [
    ([-1.0, 1.0], "mean energy is 0"),
    ([-3.0, 1.0], "mean energy is -1"),
    ([-1.0, -2.0], "Emax is -1"),
    ([0.0, 0.0], "Emax is 0"),
    ([], "no energy"),
])
def test_figures_refuse(values, why):
    with pytest.raises(energy.EnergyError, match=why):
        energy.figures(values)


# --- pins and stimulus --------------------------------------------------------------------

def test_pins_of_sabl_and_kit():
    p = energy.pins_of(SABL, "ks_sablxor2", energy.kind_of("ks_sablxor2"))
    assert p.inputs == [("A", "A_N"), ("B", "B_N")] and p.clock == "CLK" and p.outputs == ["X", "Y"]
    assert p.period_ns == 20.0 and p.kind == "differential"
    k = energy.pins_of(KIT_XOR, "sky130_fd_sc_hd__xor2_1", energy.kind_of("sky130_fd_sc_hd__xor2_1"))
    assert k.inputs == [("A",), ("B",)] and k.clock is None and k.period_ns == 20.0
    d = energy.pins_of(DNAND, "ks_dnand2", "dynamic")
    assert d.period_ns == 10.0 and d.style == "single-rail, precharged"


@pytest.mark.parametrize("ports, why", [
    (["A", "B", "C", "VGND", "VPWR", "X"], "3 logical inputs"),
    (["A", "VGND", "VPWR", "X"], "1 logical inputs"),
    (["A", "B", "VGND", "VPWR"], "no output"),
    (["A", "B", "VGND", "X"], "no VPWR"),
])
def test_pins_refused(ports, why):
    with pytest.raises(energy.EnergyError, match=why):
        energy.pins_of(ports, "cell", "static")


@pytest.mark.parametrize("ports, kind, why", [
    (SABL, "static", "declared static, but its ports make it dual-rail, precharged"),
    (SABL, "dynamic", "declared dynamic"),
    (KIT_XOR, "differential", "declared differential, but its ports make it single-rail, no clock"),
    (DNAND, "static", "declared static"),
    (KIT_XOR, "physical", "unknown kind 'physical'"),
])
def test_kind_must_fit_the_ports(ports, kind, why):
    with pytest.raises(energy.EnergyError, match=why):
        energy.pins_of(ports, "cell", kind)


def test_sequence_covers_each_pair_once():
    tr = energy.transitions()
    want = {(f"{a}{b}", f"{c}{d}") for a in "01" for b in "01" for c in "01" for d in "01"}
    assert len(tr) == 16 and set(tr) == want
    assert energy.cycle_values()[0] == energy.SEQUENCE[0] and energy.CYCLES == 18


def waves(pins, vdd=1.8, step_ns=0.001, mode="dc"):
    """Each driven pin sampled every step_ns from its PWL text."""
    times = np.arange(0, energy.CYCLES * pins.period_ns, step_ns)
    samples = {}
    for p, ev in energy.levels(pins, mode).items():
        numbers = [float(x.rstrip("n")) for x in re.findall(r"[-0-9.e]+n?", energy.pwl(ev, vdd)[4:-1])]
        samples[p] = np.interp(times, numbers[0::2], numbers[1::2])
    return times, samples


def test_dual_rail_never_one_one_and_values_in_evaluation():
    pins = energy.pins_of(SABL, "ks_sablxor2", "differential")
    t, w = waves(pins)
    for a, an in pins.inputs:
        assert np.all(np.minimum(w[a], w[an]) == 0.0), f"{a} and {an} both above 0"
    T = pins.period_ns
    vals = energy.cycle_values()
    for c in range(energy.CYCLES):
        pre = np.searchsorted(t, c * T + 0.2)           # in precharge: CLK 0, spacer
        ev = np.searchsorted(t, (c + 1) * T - 0.2)      # late in evaluation: CLK 1, the value
        assert w["CLK"][pre] == 0 and w["CLK"][ev] == 1.8
        assert all(w[p][pre] == 0 for p in ("A", "A_N", "B", "B_N"))
        a, b = int(vals[c][0]), int(vals[c][1])
        assert (w["A"][ev], w["A_N"][ev], w["B"][ev], w["B_N"][ev]) == \
            (1.8 * a, 1.8 * (1 - a), 1.8 * b, 1.8 * (1 - b))
        # the new value arrives 1 ns after CLK rises, with a 50 ps edge
        rail = "A" if a else "A_N"
        t_on = t[np.argmax((t > c * T + T / 2) & (w[rail] > 0))]
        assert t_on == pytest.approx(c * T + T / 2 + 1.0, abs=0.002)


def test_static_inputs_change_once_a_cycle():
    pins = energy.pins_of(KIT_XOR, "sky130_fd_sc_hd__xor2_1", "static")
    ev = energy.levels(pins)
    for p in ("A", "B"):
        times = [t for t, _ in ev[p][1:]]
        assert times == [c * 20.0 + 11.0 for c in range(energy.CYCLES)]


def supply_points(card: str) -> list[tuple[float, float]]:
    match = re.fullmatch(r"vvpwr VPWR 0 pwl\((.*)\)", card)
    assert match, card
    numbers = match.group(1).split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(numbers[0::2], numbers[1::2])]


def assert_four_quarters(card: str, period: float, vdd: float) -> None:
    points = supply_points(card)
    quarter = period / 4
    assert len(points) == 4 * energy.CYCLES + 1
    for c in range(energy.CYCLES):
        t0 = c * period
        want = [(t0, 0), (t0 + quarter, 0), (t0 + 2 * quarter, vdd), (t0 + 3 * quarter, vdd)]
        for got, expected in zip(points[4 * c:4 * c + 4], want):
            assert got == pytest.approx(expected), (c, got, expected)
    assert points[-1] == pytest.approx((energy.CYCLES * period, 0))


@pytest.fixture
def dnand_module(monkeypatch):
    """A test copy of the cell list that adds a single-rail dynamic ks_dnand2."""
    import types
    from kappa_slice import cells
    module = types.ModuleType("kappa_slice.cells.dnand2_probe")
    module.KIND = "dynamic"
    monkeypatch.setitem(sys.modules, module.__name__, module)
    monkeypatch.setattr(cells, "MODULES", {**cells.MODULES, "ks_dnand2": "dnand2_probe"})
    return module


def written_supply(cell: str, ports: list[str], vdd: float = 1.8) -> str:
    pins = energy.pins_of(ports, cell, energy.kind_of(cell))
    text = energy.cell_deck((ROOT / energy.TEMPLATE).read_text(), cell, pins, [], vdd, energy.LOAD_F,
                            "deck", "powerclock")
    (card,) = [line for line in text.splitlines() if line.startswith("vvpwr ")]
    return card


def test_powerclock_supply_of_sabl_is_20_ns():
    assert_four_quarters(written_supply("ks_sablxor2", SABL), 20.0, 1.8)
    assert_four_quarters(written_supply("ks_sablxor2", SABL, 1.6), 20.0, 1.6)


def test_powerclock_supply_of_dynamic_cell_is_10_ns(dnand_module):
    assert_four_quarters(written_supply("ks_dnand2", DNAND), 10.0, 1.8)


def test_dc_supply_is_flat():
    assert energy.supply("dc", 1.6, 20.0) == "vvpwr VPWR 0 1.6"


@pytest.mark.parametrize("vdd", [0.0, -1.8])
def test_supply_needs_a_voltage(vdd):
    for mode in energy.MODES:
        with pytest.raises(energy.EnergyError, match="supply voltage"):
            energy.supply(mode, vdd, 20.0)


def test_powerclock_clock_and_dual_rail_inputs():
    """CLK is 0 in wait and ramp up and 1 in hold and ramp down; the value holds from ramp up."""
    pins = energy.pins_of(SABL, "ks_sablxor2", "differential")
    t, w = waves(pins, mode="powerclock")
    for a, an in pins.inputs:
        assert np.all(np.minimum(w[a], w[an]) == 0.0), f"{a} and {an} both above 0"
    T, Q = pins.period_ns, pins.period_ns / 4
    vals = energy.cycle_values()
    for c in range(energy.CYCLES):
        at = [np.searchsorted(t, c * T + (k + 0.5) * Q) for k in range(4)]
        assert [w["CLK"][i] for i in at] == [0, 0, 1.8, 1.8]
        a, b = int(vals[c][0]), int(vals[c][1])
        assert all(w[p][at[0]] == 0 for p in ("A", "A_N", "B", "B_N"))
        for i in at[1:]:
            assert (w["A"][i], w["A_N"][i], w["B"][i], w["B_N"][i]) == \
                (1.8 * a, 1.8 * (1 - a), 1.8 * b, 1.8 * (1 - b))
    events = energy.levels(pins, "powerclock")
    assert [t for t, _ in events["CLK"][1:]][:4] == [0.0, 10.0, 20.0, 30.0]
    assert [t for t, _ in events["A"][1:]][:4] == [0.0, 5.0, 20.0, 25.0]


def test_powerclock_single_rail_inputs_change_as_ramp_up_starts():
    pins = energy.pins_of(KIT_XOR, "sky130_fd_sc_hd__xor2_1", "static")
    events = energy.levels(pins, "powerclock")
    for p in ("A", "B"):
        assert [t for t, _ in events[p][1:]] == [c * 20.0 + 5.0 for c in range(energy.CYCLES)]


def test_outputs_are_read_late_in_evaluation():
    assert energy.read_at_ns("dc", 20.0) == pytest.approx(19.9)
    assert energy.read_at_ns("powerclock", 20.0) == pytest.approx(14.9)
    assert energy.read_at_ns("powerclock", 10.0) == pytest.approx(7.4)


def test_template_fields_must_match():
    with pytest.raises(energy.EnergyError, match="NOPE"):
        energy.fill("x @CELL@", {"CELL": "a", "NOPE": "b"})
    with pytest.raises(energy.EnergyError, match="CELL"):
        energy.fill("x @CELL@", {})


@pytest.mark.parametrize("text, want", [("2f", 2e-15), ("0.002p", 2e-15), ("2e-15", 2e-15)])
def test_load(text, want):
    assert energy.parse_load(text) == pytest.approx(want)


@pytest.mark.parametrize("text", ["2x", "f", "0f", "-2f", ""])
def test_load_refused(text):
    with pytest.raises(energy.EnergyError):
        energy.parse_load(text)


# --- the command: a garbled log, an unknown cell or mode ----------------------------------

def good_records(e=27.34e-15, n=energy.CYCLES) -> list[str]:
    return [f"KS {c} e={e:.6g} q={e / 1.8:.6g} eclk=2.7e-16 ein=1.26e-15 v_X={1.8 * (c % 2)} "
            f"v_Y={1.8 * (1 - c % 2)}"
            for c in range(n)]


def run_with_log(tmp_path, monkeypatch, capsys, lines: list[str], code: int = 0, mode: str = "dc"):
    """kappa-slice energy on the schematic at tt, with an ngspice on PATH that prints lines."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (tmp_path / "log.txt").write_text("\n".join(lines) + "\n")
    (fake / "ngspice").write_text(f"#!/bin/sh\ncat {tmp_path / 'log.txt'}\nexit {code}\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    monkeypatch.chdir(ROOT)
    status = cli.main(["energy", "ks_sablxor2", "--schematic", "--corner", "tt", "--mode", mode,
                       "-o", str(tmp_path / "out")])
    return status, capsys.readouterr()


def test_good_log_gives_table(tmp_path, monkeypatch, capsys):
    rc, out = run_with_log(tmp_path, monkeypatch, capsys, good_records() + ["KS end 18"])
    assert rc == 0
    assert "NSD    0.0000 %" in out.out and "=" not in out.out
    assert "  supply: DC 1.80 V\n" in out.out
    assert "  window: each starts as CLK falls and the inputs return to the spacer; one whole " \
           "precharge, then one evaluation\n" in out.out
    assert (tmp_path / "out/ks_sablxor2/dc/tt/values.csv").is_file()
    assert not (tmp_path / "out/ks_sablxor2/dc/.tt.partial").exists()


@pytest.mark.parametrize("edit, why", [
    (lambda r: [r[0].replace(" ein=1.26e-15", "")] + r[1:] + ["KS end 18"], "record 0 lacks ein"),
    (lambda r: r[:3] + [r[3].replace("e=2.734e-14", "e=nan3")] + r[4:] + ["KS end 18"],
     "record 3: e is 'nan3', not a number"),
    (lambda r: r[:10], "stopped early"),
    (lambda r: r[:10] + ["KS end 18"], "records [10, 11, 12, 13, 14] are missing"),
    (lambda r: [x.replace("e=2.734e-14", f"e={-3e-15 if i % 2 else 1e-15:g}") for i, x in enumerate(r)]
     + ["KS end 18"], "mean energy is -1"),
    (lambda r: r + ["Error: no such vector sb", "KS end 18"], "ngspice says"),
])
def test_garbled_log_fails(tmp_path, monkeypatch, capsys, edit, why):
    rc, out = run_with_log(tmp_path, monkeypatch, capsys, edit(good_records()))
    assert rc == 2
    lines = out.err.strip().splitlines()
    assert why in lines[-1] and lines[-1].startswith("kappa-slice: ")
    assert len([x for x in lines if x.startswith("kappa-slice")]) == 1
    assert not (tmp_path / "out/ks_sablxor2/dc/tt").exists()


def test_powerclock_table_states_supply_and_window(tmp_path, monkeypatch, capsys):
    rc, out = run_with_log(tmp_path, monkeypatch, capsys, good_records() + ["KS end 18"],
                           mode="powerclock")
    assert rc == 0
    assert "  supply: power clock from 0 to 1.80 V in four quarters of 5 ns" in out.out
    assert "  window: each starts with the wait quarter, as CLK falls and the inputs return" in out.out
    assert (tmp_path / "out/ks_sablxor2/powerclock/tt/values.csv").is_file()


def test_powerclock_session_that_stops_early_fails(tmp_path, monkeypatch, capsys):
    rc, out = run_with_log(tmp_path, monkeypatch, capsys, good_records()[:17], mode="powerclock")
    assert rc == 2
    lines = out.err.strip().splitlines()
    assert "stopped early (17 of 18 records" in lines[-1]
    assert len([x for x in lines if x.startswith("kappa-slice")]) == 1
    assert not (tmp_path / "out/ks_sablxor2/powerclock/tt").exists()


def test_module_without_kind_is_refused(monkeypatch, capsys):
    from kappa_slice.cells import sablxor2
    monkeypatch.chdir(ROOT)
    monkeypatch.delattr(sablxor2, "KIND")
    assert cli.main(["energy", "ks_sablxor2", "--mode", "powerclock", "--schematic"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1
    assert "ks_sablxor2: its module kappa_slice.cells.sablxor2 declares no KIND" in err[0]


def test_physical_cell_is_refused(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["energy", "ks_tap", "--schematic"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "ks_tap is a physical cell" in err[0]


@pytest.mark.parametrize("edit, why", [
    (lambda text: text.replace("vdd = 1.6\n", "", 1), "corner ss has no vdd"),
    (lambda text: text.replace("vdd = 1.6\n", "vdd = 0.0\n", 1),
     "corner ss has a supply voltage of 0 V"),
    (lambda text: text.replace("vdd = 1.6\n", 'vdd = "high"\n', 1), "is not a number"),
])
def test_corner_without_supply_voltage(tmp_path, monkeypatch, capsys, edit, why):
    copy = nombal.copy_project(tmp_path / "p", ("signoff", "cells", "benches"))
    limits = copy / "signoff/kslib.limits.toml"
    text = limits.read_text()
    assert "vdd = 1.6\n" in text
    limits.write_text(edit(text))
    monkeypatch.chdir(copy)
    assert cli.main(["energy", "ks_sablxor2", "--mode", "powerclock", "--schematic", "--corner", "ss",
                     "-o", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and why in err[0], err
    assert not (tmp_path / "out").exists()


def test_signoff_mode_with_zero_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    header = tmp_path / "header.sp"
    header.write_text("* empty\n")
    for key, value in (("NETLIST", str(ROOT / "cells/ks_sablxor2.spice")), ("HEADER", str(header)),
                       ("CORNER", "ss"), ("VDD", "0"), ("TEMP", "100"), ("DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    assert cli.main(["energy", "ks_sablxor2", "--mode", "powerclock", "--signoff"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "supply voltage 0 V" in err[0]
    assert not (tmp_path / "run").exists()


def test_ngspice_exit_fails(tmp_path, monkeypatch, capsys):
    rc, out = run_with_log(tmp_path, monkeypatch, capsys, good_records() + ["KS end 18"], code=1)
    assert rc == 2 and "ngspice exited 1" in out.err


@pytest.mark.parametrize("args, why", [
    (["energy", "ks_nokit", "--schematic"], "unknown cell ks_nokit"),
    (["energy", "sky130_fd_sc_hd__nokit_1"], "unknown cell sky130_fd_sc_hd__nokit_1"),
    (["energy", "ks_sablxor2", "--mode", "ac", "--schematic"], "unknown mode ac"),
    (["energy", "ks_sablxor2", "--schematic", "--corner", "nokit"], "unknown corner nokit"),
    (["energy", "ks_sablxor2", "--schematic", "--load", "2x"], "cannot read the load"),
])
def test_command_refuses(monkeypatch, capsys, args, why):
    monkeypatch.chdir(ROOT)
    assert cli.main(args) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and why in err[0]


def test_signoff_mode_needs_its_variables(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    for k in ("NETLIST", "HEADER", "CORNER", "VDD", "TEMP", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{k}", raising=False)
    assert cli.main(["energy", "ks_sablxor2", "--signoff"]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# --- the schematic, and a second simulation of one cycle ----------------------------------

def test_mbal_in_schematic():
    d = spice.read(ROOT / "cells/ks_sablxor2.spice").device("MBAL")
    assert (d.d, d.g, d.s, d.kind) == ("dx", "VPWR", "dy", "n")


SECOND = """* second simulation: cycle 3 of the energy bench (transition 00 to 01) of ks_sablxor2, by .meas
.lib "{lib}" tt
.temp 25
.include "{cell}"
.option method=gear reltol=1e-5 chgtol=1e-16
vvpwr VPWR 0 1.8
xdut A A_N B B_N CLK 0 0 VPWR VPWR X Y ks_sablxor2
cx X 0 2f
cy Y 0 2f
* cycles 0 to 3 hold 00 00 00 01; CLK falls at 0, 20, 40 and 60 ns and rises at 10, 30, 50 and 70 ns
vclk CLK 0 pwl(0 0 10n 0 10.05n 1.8 20n 1.8 20.05n 0 30n 0 30.05n 1.8 40n 1.8 40.05n 0
+ 50n 0 50.05n 1.8 60n 1.8 60.05n 0 70n 0 70.05n 1.8)
* A = 0 in every cycle: A stays low; A_N rises 1 ns after CLK and falls with it
va A 0 0
van A_N 0 pwl(0 0 11n 0 11.05n 1.8 20n 1.8 20.05n 0 31n 0 31.05n 1.8 40n 1.8 40.05n 0
+ 51n 0 51.05n 1.8 60n 1.8 60.05n 0 71n 0 71.05n 1.8)
* B = 0 in cycles 0 to 2, 1 in cycle 3
vb B 0 pwl(0 0 71n 0 71.05n 1.8)
vbn B_N 0 pwl(0 0 11n 0 11.05n 1.8 20n 1.8 20.05n 0 31n 0 31.05n 1.8 40n 1.8 40.05n 0
+ 51n 0 51.05n 1.8 60n 1.8 60.05n 0)
bpsup psup 0 v=-v(VPWR)*i(vvpwr)
.tran 5p 80.5n 0 10p
.meas tran e3 integ v(psup) from=60n to=80n
.end
"""


@pytest.fixture(scope="module")
def sabl_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return energy.run_corner("ks_sablxor2", "dc", TT, ROOT, folder,
                                 energy.netlist_for("ks_sablxor2", ROOT, True), energy.LOAD_F, "test")
    finally:
        os.chdir(cwd)


def test_second_simulation(sabl_tt, tmp_path):
    """E of transition 2 (00 to 01) against ngspice's own .meas integ, within 1%."""
    lib = simulation.deck_header(TT, ROOT / "cells/ks_sablxor2.spice")[0].split('"')[1]
    deck = SECOND.format(lib=lib, cell=ROOT / "cells/ks_sablxor2.spice")
    (tmp_path / "second.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    m = re.search(r"^e3\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)
    assert m, r.stdout[-2000:] + r.stderr[-2000:]
    e3 = float(m.group(1)) * 1e15
    assert energy.transitions()[1] == ("00", "01")
    mine = sabl_tt.e_fj[1]
    assert abs(mine - e3) / e3 < 0.01, (mine, e3)


def test_charge_times_supply_is_the_energy(sabl_tt):
    """On a DC supply Q_k V = E_k, within 0.1% in every cycle."""
    for e, q in zip(sabl_tt.e_fj, sabl_tt.q_fc):
        assert abs(q * TT.vdd - e) / e < 0.001, (e, q)


def test_sabl_schematic_evaluates_and_is_flat(sabl_tt):
    """X = A^B and Y = !(A^B) in each cycle, and NSD and NED within their rows at tt."""
    for (_, to), r in zip(energy.transitions(), sabl_tt.measured):
        x = int(to[0]) ^ int(to[1])
        assert sabl_tt.bits(r) == f"{x} {1 - x}", to
    f = sabl_tt.figures
    assert f["nsd_pct"] <= NSD_MAX and f["ned_pct"] <= NED_MAX
    assert (ROOT / "benches/energy16.sp").read_text().splitlines()[0].startswith("* energy16")


# --- signoff's bench on the schematic, and the study copy without MBAL --------------------

def signoff_sim(project: Path, *extra: str) -> dict[str, dict[str, float]]:
    figures, text = nombal.signoff_energy(project, *extra)
    assert figures, text[-2000:]
    return figures


def test_signoff_sim_schematic_meets_rows(tmp_path):
    """signoff's run of the bench on the schematic at tt and ss, within both rows."""
    figs = signoff_sim(nombal.copy_project(tmp_path / "p"))
    assert set(figs) == {"tt", "ss"}
    for c, f in figs.items():
        assert set(f) == set(energy.FIGURES), c
        assert f["nsd_pct"] <= NSD_MAX and f["ned_pct"] <= NED_MAX, (c, f)
        assert 0 < f["emin_fj"] <= f["mean_fj"] <= f["emax_fj"], (c, f)


@pytest.fixture(scope="module")
def no_mbal_tt(tmp_path_factory):
    project = nombal.copy_without_mbal(tmp_path_factory.mktemp("nombal") / "p")
    return signoff_sim(project, "--corner", "tt")["tt"]["nsd_pct"]


def test_no_mbal_copy_is_less_flat(no_mbal_tt, sabl_tt):
    """Without MBAL, NSD is at least ten times that of the cell with it."""
    assert no_mbal_tt > 10 * sabl_tt.figures["nsd_pct"]


def test_no_mbal_copy_fails_nsd_limit(no_mbal_tt):
    assert no_mbal_tt > NSD_MAX


# --- signoff's power-clock bench on the schematic, with and without MBAL ------------------

PC_BENCH   = "energy_sablxor2_pc"
NSD_PC_MAX = spec_max("sablxor2_nsd_pc")
NED_PC_MAX = spec_max("sablxor2_ned_pc")


@pytest.fixture(scope="module")
def powerclock_schematic(tmp_path_factory):
    """signoff's power-clock bench at tt and ss on the schematic, with MBAL and without."""
    folder = tmp_path_factory.mktemp("powerclock")
    runs = {}
    for name, project in (("mbal", nombal.copy_project(folder / "mbal")),
                          ("no_mbal", nombal.copy_without_mbal(folder / "no_mbal"))):
        figures, text = nombal.signoff_energy(project, bench=PC_BENCH)
        assert set(figures) == {"tt", "ss"}, text[-2000:]
        runs[name] = figures
    return runs


def test_powerclock_schematic_meets_rows(powerclock_schematic):
    for corner, f in powerclock_schematic["mbal"].items():
        assert f["nsd_pct"] <= NSD_PC_MAX and f["ned_pct"] <= NED_PC_MAX, (corner, f)


def test_powerclock_no_mbal_copy_fails_nsd_row(powerclock_schematic):
    """Without MBAL, NSD over sablxor2_nsd_pc at each corner, on the schematic."""
    for corner, f in powerclock_schematic["no_mbal"].items():
        assert f["nsd_pct"] > NSD_PC_MAX, (corner, f)


def test_powerclock_no_mbal_copy_is_less_flat(powerclock_schematic):
    for corner in ("tt", "ss"):
        with_mbal = powerclock_schematic["mbal"][corner]["nsd_pct"]
        assert powerclock_schematic["no_mbal"][corner]["nsd_pct"] > 4 * with_mbal, corner


# --- the signoff keys of ks_sablxor2 ------------------------------------------------------

def test_sabl_keys_allow_the_spacer():
    """The spacer (0,0) is legal, (1,1) is not, and every state the bench drives is legal."""
    import tomllib
    from kappa_slice import logic
    cfg = tomllib.loads((ROOT / "signoff/kslib.toml").read_text())
    (cell,) = [c for c in cfg["cell"] if c["name"] == "ks_sablxor2"]
    assert cell["precharge"] == "!CLK"
    legal = logic.parse(cell["legal"])
    base = {"A": 0, "A_N": 0, "B": 0, "B_N": 0}
    assert legal.eval(base) == 1                                   # both spacers
    assert legal.eval({**base, "A": 1, "B_N": 1}) == 1             # a valid value
    assert legal.eval({**base, "A": 1, "A_N": 1}) == 0             # (1,1) on A
    assert legal.eval({**base, "B": 1, "B_N": 1}) == 0             # (1,1) on B
    pins = energy.pins_of(SABL, "ks_sablxor2", "differential")
    t, w = waves(pins)
    for i in range(0, len(t), 50):
        v = {p: int(w[p][i] > 0.9) for p in ("A", "A_N", "B", "B_N")}
        assert legal.eval(v) == 1, (t[i], v)


def test_extracted_own_cell(tmp_path, monkeypatch):
    """ks_c2 as `signoff extract` writes it: Y follows A and B when they agree, else holds."""
    monkeypatch.chdir(ROOT)
    if not (ROOT / "build/cells/ks_c2.gds").is_file():
        pytest.fail("build/cells/ks_c2.gds does not exist: run `make gds` first")
    res = energy.run_corner("ks_c2", "dc", TT, ROOT, tmp_path, energy.netlist_for("ks_c2", ROOT, False),
                            energy.LOAD_F, "test")
    assert res.source.startswith("extracted build/extracted/ks_c2.spice")
    assert res.pins.style == "single-rail, no clock" and res.pins.outputs == ["Y"]
    y = 0
    for (_, to), r in zip([("00", "00")] + energy.transitions(), res.records[1:]):
        if to[0] == to[1]:
            y = int(to[0])
        assert res.bits(r) == str(y), to
    assert res.figures["mean_fj"] > 0
    assert (tmp_path / "ks_c2/dc/tt/values.csv").read_text().startswith("# generated by test")
