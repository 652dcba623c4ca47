"""A second, separately written check of the committed Liberty of ks_inv_2 (Y = !A), at tt and at ss.

One plain ngspice deck a corner, written below from DECK, run with `ngspice -b deck.sp` in a
tmp_path folder, one thread (`.options num_threads=1`, and OMP_NUM_THREADS=1 in the environment). It
simulates the extracted netlist build/extracted/ks_inv_2.spice (`signoff extract signoff/kslib.toml
ks_inv_2` writes it) with the kit's libs.tech/combined models, and reads the `name = value` lines of
its .meas statements. It shares no code with characterise.py or liberty.py; the Liberty is read with
libread.

The deck holds two instances, each with its own input source and its own supply, in one .tran:

- xd: load index_2[3], the delay, output slew and pin-capacitance instance;
- xe: load index_2[6] (the largest), the energy instance.

Both inputs are the same straight ramp, rail to rail, whose 20-80% time is index_1[3] (the whole
ramp is slew / 0.6). A rises at T1 = 1 ns (Y falls) and falls at T2 = 31 ns (Y rises); the run stops
at 61 ns. Each edge has a 30 ns window, in which the largest load settles also at ss (0.33 pF needs
about 25 ns); the deck measures the outputs at the end of each window and the test asserts that they
are within 0.01% of VDD of the rail (0.18 mV at tt: about 0.1 fJ left on 0.33 pF). Max time
step 1 ps (0.5 ps and 2 ps move every figure by under 0.04 ps, 0.001 fF and 0.002 fJ). VPWR and
VPB share a source; VGND and VNB are node 0 (they deliver no energy at 0 V).

Conventions checked: delay 50% in to 50% out; slew the 20-80% time; ns, pF, pJ; rise_power = energy
that VPWR and VPB deliver over the output-rising edge less C*VDD^2 of the load; fall_power = the
supplies' energy over the output-falling edge; pin capacitance = the input source's charge over a
whole settled edge, over VDD.

A missing ngspice, PDK_ROOT, model file, Liberty file or netlist, a deck that does not run, or a
.meas line that is absent or does not read fails the test; nothing here skips.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from kappa_slice import libread

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/ks_inv_2.spice"
LIMITS = ROOT / "signoff/kslib.limits.toml"
LIBS = {"tt": ROOT / "lib/kslib__tt_025C_1v80.lib", "ss": ROOT / "lib/kslib__ss_100C_1v60.lib"}
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CELL = "ks_inv_2"

SLEW_I, LOAD_I, BIG_I = 3, 3, 6        # index_1[3]; index_2[3] for timing, index_2[6] for energy
SLOW_I, SMALL_I = 6, 0                 # xf: the slowest input and the smallest load (fall_power)
T1, T2, TSTOP = 1e-9, 31e-9, 61e-9     # s: A rises at T1, falls at T2; 30 ns a window
TMAX = 1e-12                           # s: max time step

DECK = """\
* kslib crosscheck: ks_inv_2 at {corner} ({process}, {vdd} V, {temp} C), slew {slew} ns
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.options num_threads=1
* xd: delay, output slew, pin capacitance; load {cd} pF
vpd pd 0 {vdd}
vad ad 0 pwl(0 0 {t1:.6e} 0 {t1e:.6e} {vdd} {t2:.6e} {vdd} {t2e:.6e} 0)
xd ad 0 0 pd pd yd ks_inv_2
cd yd 0 {cd}p
* xe: supply energy; load {ce} pF
vpe pe 0 {vdd}
vae ae 0 pwl(0 0 {t1:.6e} 0 {t1e:.6e} {vdd} {t2:.6e} {vdd} {t2e:.6e} 0)
xe ae 0 0 pe pe ye ks_inv_2
ce ye 0 {ce}p
* xf: supply energy with the slowest input, index_1[6]; load {cf} pF
vpf pf 0 {vdd}
vaf af 0 pwl(0 0 {t1:.6e} 0 {t1f:.6e} {vdd} {t2:.6e} {vdd} {t2f:.6e} 0)
xf af 0 0 pf pf yf ks_inv_2
cf yf 0 {cf}p
.tran 1p {tstop:.6e} 0 {tmax:.6e}
.meas tran tphl trig v(ad) val={v50} rise=1 targ v(yd) val={v50} fall=1
.meas tran tplh trig v(ad) val={v50} fall=1 targ v(yd) val={v50} rise=1
.meas tran tf trig v(yd) val={v80} fall=1 targ v(yd) val={v20} fall=1
.meas tran tr trig v(yd) val={v20} rise=1 targ v(yd) val={v80} rise=1
.meas tran qa_rise integ i(vad) from={t1:.6e} to={t2:.6e}
.meas tran qa_fall integ i(vad) from={t2:.6e} to={tstop:.6e}
.meas tran qe_fall integ i(vpe) from={t1:.6e} to={t2:.6e}
.meas tran qe_rise integ i(vpe) from={t2:.6e} to={tstop:.6e}
.meas tran qf_fall integ i(vpf) from={t1:.6e} to={t2:.6e}
.meas tran yf_low find v(yf) at={t2:.6e}
.meas tran yf_high find v(yf) at={tstop:.6e}
.meas tran yd_low find v(yd) at={t2:.6e}
.meas tran yd_high find v(yd) at={tstop:.6e}
.meas tran ye_low find v(ye) at={t2:.6e}
.meas tran ye_high find v(ye) at={tstop:.6e}
.end
"""
MEASURES = ("tphl", "tplh", "tf", "tr", "qa_rise", "qa_fall", "qe_fall", "qe_rise", "qf_fall",
            "yd_low", "yd_high", "ye_low", "ye_high", "yf_low", "yf_high")
_MEAS = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def corner_of(name: str) -> dict:
    if not LIMITS.is_file():
        pytest.fail(f"{LIMITS} does not exist")
    hit = [c for c in tomllib.loads(LIMITS.read_text()).get("corner", []) if c.get("name") == name]
    if len(hit) != 1:
        pytest.fail(f"{LIMITS}: {len(hit)} [[corner]] entries named {name!r}, where one is needed")
    return hit[0]


def run_deck(deck: str, folder: Path) -> dict[str, float]:
    """Run `ngspice -b deck.sp` in folder; every name of MEASURES, read from its `name = value` line."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                       timeout=600)
    out = p.stdout + p.stderr
    (folder / "deck.log").write_text(out)
    if p.returncode != 0:
        pytest.fail(f"ngspice -b deck.sp exited {p.returncode} in {folder}:\n{out[-2000:]}")
    got: dict[str, list[str]] = {}
    for line in out.splitlines():
        m = _MEAS.match(line)
        if m and m.group(1).lower() in MEASURES:
            got.setdefault(m.group(1).lower(), []).append(m.group(2))
    vals = {}
    for name in MEASURES:
        if len(got.get(name, [])) != 1:
            pytest.fail(f"{folder}/deck.log: {len(got.get(name, []))} lines '{name} = ...', "
                        f"where one is needed:\n{out[-2000:]}")
        try:
            vals[name] = float(got[name][0])
        except ValueError:
            pytest.fail(f"{folder}/deck.log: '{name} = {got[name][0]}' does not read as a number")
    return vals


@pytest.fixture(scope="module", params=["tt", "ss"])
def corner(request, tmp_path_factory):
    """(corner name, VDD in V, the Liberty cell, its Y-from-A tables, the deck's figures in V, s, C)."""
    name = request.param
    c = corner_of(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    models = Path(root) / MODELS
    for path, how in ((models, "the kit's models"),
                      (NETLIST, "`make gds`, then `signoff extract signoff/kslib.toml ks_inv_2`"),
                      (LIBS[name], "`make lib`")):
        if not path.is_file():
            pytest.fail(f"{path} does not exist ({how})")
    lib = libread.read(LIBS[name])
    vdd, temp = float(c["vdd"]), float(c["temp"])
    # the file is the corner it is named for
    assert float(lib.attrs["nom_voltage"]) == pytest.approx(vdd), lib.path
    assert float(lib.attrs["nom_temperature"]) == pytest.approx(temp), lib.path
    cell = lib.cells[CELL]
    y = cell.pins["Y"]
    tables = dict(y.timing("A").tables, **y.power("A").tables)
    ref = tables["cell_fall"]
    for t in tables.values():                          # every table on the same grid
        assert (t.index_1, t.index_2) == (ref.index_1, ref.index_2), f"{lib.path}: {t.name}"
    slew = ref.index_1[SLEW_I]                         # ns, 20-80%
    ramp = slew / 0.6 * 1e-9                           # s, rail to rail
    ramp_f = ref.index_1[SLOW_I] / 0.6 * 1e-9          # s, the slowest input's ramp
    deck = DECK.format(corner=name, process=c["process"], vdd=vdd, temp=c["temp"], slew=slew,
                       models=models, netlist=NETLIST, cd=ref.index_2[LOAD_I], ce=ref.index_2[BIG_I],
                       cf=ref.index_2[SMALL_I], t1f=T1 + ramp_f, t2f=T2 + ramp_f,
                       t1=T1, t1e=T1 + ramp, t2=T2, t2e=T2 + ramp, tstop=TSTOP, tmax=TMAX,
                       v50=0.5 * vdd, v20=0.2 * vdd, v80=0.8 * vdd)
    m = run_deck(deck, tmp_path_factory.mktemp(f"crosscheck_{name}"))
    # every window settled: outputs within 0.01% of VDD of the rail at its end
    for key, rail in (("yd_low", 0.0), ("yd_high", vdd), ("ye_low", 0.0), ("ye_high", vdd),
                      ("yf_low", 0.0), ("yf_high", vdd)):
        assert abs(m[key] - rail) < 1e-4 * vdd, f"{name}: {key} = {m[key]} V, not settled"
    return name, vdd, cell, tables, m


def check(rows: list[tuple[str, float, float, float]], corner: str) -> None:
    """rows of (figure, Liberty, deck, bound); fails naming every row outside its bound."""
    bad = [f"{corner} {f}: Liberty {lib:.6g}, deck {ours:.6g}, difference {ours - lib:+.4g}, "
           f"bound {bound:.4g}" for f, lib, ours, bound in rows if not abs(ours - lib) <= bound]
    assert not bad, "\n".join(bad)


def test_delay_and_slew(corner):
    """Delay and 20-80% output slew at slew index 3, load index 3, in ns.

    Bound: 3% of the Liberty figure or 1 ps, whichever is larger. A factor of 2 is 50-100% off.
    A swapped edge (cell_rise written as cell_fall, rise_transition as fall_transition) is caught
    because the two tables differ there by more than the bound: that is asserted first, so the
    check cannot pass on a point where a swap would not show."""
    name, vdd, cell, t, m = corner
    i, j = SLEW_I, LOAD_I
    bound = lambda x: max(0.03 * abs(x), 1e-3)       # ns
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ra, rb = t[a].at(i, j), t[b].at(i, j)
        # a swap of the two tables must be caught: they differ by more than either bound
        assert abs(ra - rb) > max(bound(ra), bound(rb)), f"{name}: {a} {ra} and {b} {rb} too close"
    rows = [("cell_fall (A rise, Y fall)", t["cell_fall"].at(i, j), m["tphl"] * 1e9),
            ("cell_rise (A fall, Y rise)", t["cell_rise"].at(i, j), m["tplh"] * 1e9),
            ("fall_transition", t["fall_transition"].at(i, j), m["tf"] * 1e9),
            ("rise_transition", t["rise_transition"].at(i, j), m["tr"] * 1e9)]
    check([(f, lib, ours, bound(lib)) for f, lib, ours in rows], name)


def test_pin_capacitance(corner):
    """rise_capacitance and fall_capacitance of A, pF: the input source's charge over a settled
    rising (falling) edge of A, over VDD, within 5%.

    A factor of 2 (charge over twice or half the swing, both edges summed) is 50-100% off. A sign
    error (charge delivered by the source against charge into the pin) gives a negative figure.
    The two edges move the same charge (the figures differ by under 0.01%), so a swap of rise and
    fall cannot show and does not matter."""
    name, vdd, cell, t, m = corner
    a = cell.pins["A"]
    if a.rise_capacitance is None or a.fall_capacitance is None:
        pytest.fail(f"{name}: pin A has no rise_capacitance or fall_capacitance")
    # ngspice's i(vad) is positive into the source's + node: a source charging the pin reads < 0
    c_rise = -m["qa_rise"] / vdd * 1e12
    c_fall = m["qa_fall"] / vdd * 1e12
    check([("rise_capacitance (A)", a.rise_capacitance, c_rise, 0.05 * a.rise_capacitance),
           ("fall_capacitance (A)", a.fall_capacitance, c_fall, 0.05 * a.fall_capacitance)], name)


def test_internal_energy(corner):
    """Energy at slew index 3, load index 6 (the largest), in pJ.

    E_rise, the energy that VPWR and VPB deliver over the output-rising edge, must lie between 1.0
    and 1.25 times C*VDD^2 of the load: a factor of 2 gives 2.0, a sign error a negative figure.
    rise_power[3][6] must equal E_rise - C*VDD^2 within 10% or 2 fJ: E_rise itself written there is
    C*VDD^2 too large (1.07 pJ at tt), C*VDD^2/2 subtracted in place of C*VDD^2 half that; a factor
    of 2 on rise_power (about 12 to 15 fJ) is off by the figure itself, more than 2 fJ.
    fall_power[3][6] must equal the supplies' energy over the output-falling edge within 10% or
    2 fJ. A swapped edge (rise_power and fall_power exchanged) is caught because the two deck
    figures differ by more than both bounds: that is asserted first. fall_power is under 1.1 fJ
    in size at this point, under the 2 fJ floor, so a factor of 2 or a sign error on fall_power
    alone is not caught here; the load's energy counted in it (about 1 pJ) or a swap is."""
    name, vdd, cell, t, m = corner
    i, j = SLEW_I, BIG_I
    cv2 = t["rise_power"].index_2[j] * vdd * vdd          # pJ
    e_rise = -m["qe_rise"] * vdd * 1e12                   # pJ delivered by VPWR and VPB
    e_fall = -m["qe_fall"] * vdd * 1e12
    assert 1.0 * cv2 <= e_rise <= 1.25 * cv2, (
        f"{name}: E_rise {e_rise:.6g} pJ is {e_rise / cv2:.4g} times C*VDD^2 = {cv2:.6g} pJ")
    bound = lambda x: max(0.10 * abs(x), 2e-3)          # pJ
    ours_rise = e_rise - cv2
    # a swap of rise_power and fall_power must be caught: the deck's figures differ by more
    assert abs(ours_rise - e_fall) > max(bound(ours_rise), bound(e_fall)), (
        f"{name}: deck rise {ours_rise} and fall {e_fall} pJ too close to tell a swap")
    lib_rise, lib_fall = t["rise_power"].at(i, j), t["fall_power"].at(i, j)
    check([("rise_power", lib_rise, ours_rise, bound(lib_rise)),
           ("fall_power", lib_fall, e_fall, bound(lib_fall))], name)


def test_fall_power_slow_input(corner):
    """fall_power at slew index 6 (the slowest input) and load index 0, in pJ: the supplies' energy
    over the output-falling edge, within 10%.

    Here the energy is mostly the crowbar current of the slow input, 10 to 20 fJ, so a factor of 2
    is 50-100% off and a sign error twice the figure: both are caught, which test_internal_energy
    cannot do for fall_power at its point (under 1.1 fJ). The figure must also be positive and
    more than 5 fJ, so that the 10% bound is not met by a figure near zero."""
    name, vdd, cell, t, m = corner
    e_fall = -m["qf_fall"] * vdd * 1e12
    assert e_fall > 5e-3, f"{name}: the deck's fall energy {e_fall:.6g} pJ is too small to judge"
    lib_fall = t["fall_power"].at(SLOW_I, SMALL_I)
    check([("fall_power (slow input)", lib_fall, e_fall, 0.10 * abs(e_fall))], name)
