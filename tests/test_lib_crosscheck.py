# ------------------------------------------------------------------------------------------
# test_lib_crosscheck.py   ks_inv_2's Liberty against a separate ngspice deck
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path

import pytest

from kappa_slice import libread

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crosscheck import DECK_HEAD, check, corner_of, models, run_deck  # noqa: E402

# This check shares no code with characterise.py or liberty.py, so that it can catch their errors.
# It reads the Liberty with libread only.

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/ks_inv_2.spice"
LIBS    = {"tt": ROOT / "lib/kslib__tt_025C_1v80.lib", "ss": ROOT / "lib/kslib__ss_100C_1v60.lib"}
CELL    = "ks_inv_2"

SLEW_I, LOAD_I, BIG_I = 3, 3, 6        # index_1[3], index_2[3] for timing and index_2[6] for energy
SLOW_I, SMALL_I       = 6, 0           # xf's slowest input and smallest load, for fall_power

# Each edge gets a 30 ns window, because the largest load (0.33 pF) needs about 25 ns to settle at ss.
T1, T2, TSTOP = 1e-9, 31e-9, 61e-9     # s, A rises at T1 and falls at T2

# The largest step is 1 ps. Steps of 0.5 ps and 2 ps move every figure by under 0.04 ps, 0.001 fF
# and 0.002 fJ.
TMAX = 1e-12                           # s

# One instance per group of figures, each with its own input and supply. VGND and VNB are node 0,
# where they deliver no energy.
DECK = """\
* kslib crosscheck: ks_inv_2 at {corner} ({process}, {vdd} V, {temp} C), slew {slew} ns
{head}* xd: delay, output slew, pin capacitance; load {cd} pF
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


@pytest.fixture(scope="module", params=["tt", "ss"])
def corner(request, tmp_path_factory):
    """(corner name, VDD in V, the Liberty cell, its Y-from-A tables, the deck's figures in V, s, C)."""
    name = request.param
    entry = corner_of(name)

    # inputs present
    model_file = models()
    for path, how in ((model_file, "the kit's models"),
                      (NETLIST, "`make gds`, then `signoff extract signoff/kslib.toml ks_inv_2`"),
                      (LIBS[name], "`make lib`")):
        if not path.is_file():
            pytest.fail(f"{path} does not exist ({how})")

    # corner of the file
    lib = libread.read(LIBS[name])
    vdd, temp = float(entry["vdd"]), float(entry["temp"])
    assert float(lib.attrs["nom_voltage"]) == pytest.approx(vdd), lib.path
    assert float(lib.attrs["nom_temperature"]) == pytest.approx(temp), lib.path

    # Y-from-A tables
    cell = lib.cells[CELL]
    pin_y = cell.pins["Y"]
    tables = dict(pin_y.timing("A").tables, **pin_y.power("A").tables)
    reference = tables["cell_fall"]
    for t in tables.values():
        assert (t.index_1, t.index_2) == (reference.index_1, reference.index_2), f"{lib.path}: {t.name}"

    # deck
    slew      = reference.index_1[SLEW_I]               # ns, 20-80%
    ramp      = slew / 0.6 * 1e-9                       # s, rail to rail
    ramp_slow = reference.index_1[SLOW_I] / 0.6 * 1e-9  # s, the slowest input's ramp
    head = DECK_HEAD.format(models=model_file, process=entry["process"], netlist=NETLIST, temp=entry["temp"])
    deck = DECK.format(head=head, corner=name, process=entry["process"], vdd=vdd, temp=entry["temp"], slew=slew,
                       cd=reference.index_2[LOAD_I],
                       ce=reference.index_2[BIG_I], cf=reference.index_2[SMALL_I],
                       t1f=T1 + ramp_slow, t2f=T2 + ramp_slow,
                       t1=T1, t1e=T1 + ramp, t2=T2, t2e=T2 + ramp, tstop=TSTOP, tmax=TMAX,
                       v50=0.5 * vdd, v20=0.2 * vdd, v80=0.8 * vdd)
    figures = run_deck(deck, tmp_path_factory.mktemp(f"crosscheck_{name}"), MEASURES)

    # Each window must settle to within 0.01% of VDD, which is 0.18 mV at tt and leaves about 0.1 fJ
    # on 0.33 pF.
    for key, rail in (("yd_low", 0.0), ("yd_high", vdd), ("ye_low", 0.0), ("ye_high", vdd),
                      ("yf_low", 0.0), ("yf_high", vdd)):
        assert abs(figures[key] - rail) < 1e-4 * vdd, f"{name}: {key} = {figures[key]} V, not settled"
    return name, vdd, cell, tables, figures


def test_delay_and_slew(corner):
    """Delay (50% to 50%) and 20-80% output slew at slew index 3, load index 3, in ns."""
    name, vdd, cell, t, m = corner
    i, j = SLEW_I, LOAD_I
    # The bound is 3% or 1 ps, whichever is larger, well below the 50 to 100% error of a factor of 2.
    bound = lambda x: max(0.03 * abs(x), 1e-3)       # ns
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ra, rb = t[a].at(i, j), t[b].at(i, j)
        # The two tables must differ by more than either bound, so that a swap of them is caught.
        assert abs(ra - rb) > max(bound(ra), bound(rb)), f"{name}: {a} {ra} and {b} {rb} too close"
    rows = [("cell_fall (A rise, Y fall)", t["cell_fall"].at(i, j), m["tphl"] * 1e9),
            ("cell_rise (A fall, Y rise)", t["cell_rise"].at(i, j), m["tplh"] * 1e9),
            ("fall_transition", t["fall_transition"].at(i, j), m["tf"] * 1e9),
            ("rise_transition", t["rise_transition"].at(i, j), m["tr"] * 1e9)]
    check([(f, lib, ours, bound(lib)) for f, lib, ours in rows], name)


def test_pin_capacitance(corner):
    """A's capacitance in pF, within 5%, as the input source's charge on a settled edge over VDD."""
    # The two edges move the same charge within 0.01%, so a swap of rise and fall cannot show.
    name, vdd, cell, t, m = corner
    a = cell.pins["A"]
    if a.rise_capacitance is None or a.fall_capacitance is None:
        pytest.fail(f"{name}: pin A has no rise_capacitance or fall_capacitance")
    # ngspice's i(vad) is positive into the source's + node, so a source that charges the pin reads
    # below zero.
    c_rise = -m["qa_rise"] / vdd * 1e12
    c_fall = m["qa_fall"] / vdd * 1e12
    check([("rise_capacitance (A)", a.rise_capacitance, c_rise, 0.05 * a.rise_capacitance),
           ("fall_capacitance (A)", a.fall_capacitance, c_fall, 0.05 * a.fall_capacitance)], name)


def test_internal_energy(corner):
    """rise_power (less C*VDD^2) and fall_power at slew index 3, load index 6, in pJ."""
    # fall_power is under 1.1 fJ at this point, below the 2 fJ floor, so its factor and sign are
    # checked in test_fall_power_slow_input.
    name, vdd, cell, t, m = corner
    i, j = SLEW_I, BIG_I
    cv2 = t["rise_power"].index_2[j] * vdd * vdd          # pJ
    e_rise = -m["qe_rise"] * vdd * 1e12                   # pJ delivered by VPWR and VPB
    e_fall = -m["qe_fall"] * vdd * 1e12
    # A factor of 2 would give a ratio of 2.0, and a sign error a negative one.
    assert 1.0 * cv2 <= e_rise <= 1.25 * cv2, (
        f"{name}: E_rise {e_rise:.6g} pJ is {e_rise / cv2:.4g} times C*VDD^2 = {cv2:.6g} pJ")
    # The bound is 10% or 2 fJ, whichever is larger.
    bound = lambda x: max(0.10 * abs(x), 2e-3)          # pJ
    ours_rise = e_rise - cv2
    # The deck's two figures must differ by more than either bound, so that a swap of rise_power and
    # fall_power is caught.
    assert abs(ours_rise - e_fall) > max(bound(ours_rise), bound(e_fall)), (
        f"{name}: deck rise {ours_rise} and fall {e_fall} pJ too close to tell a swap")
    lib_rise, lib_fall = t["rise_power"].at(i, j), t["fall_power"].at(i, j)
    check([("rise_power", lib_rise, ours_rise, bound(lib_rise)),
           ("fall_power", lib_fall, e_fall, bound(lib_fall))], name)


def test_fall_power_slow_input(corner):
    """fall_power at the slowest input and the smallest load, within 10%, in pJ."""
    # Mostly crowbar current here, 10 to 20 fJ, so a factor of 2 or a sign error shows. Over 5 fJ
    # is required so that a figure near zero cannot meet the 10% bound.
    name, vdd, cell, t, m = corner
    e_fall = -m["qf_fall"] * vdd * 1e12
    assert e_fall > 5e-3, f"{name}: the deck's fall energy {e_fall:.6g} pJ is too small to judge"
    lib_fall = t["fall_power"].at(SLOW_I, SMALL_I)
    check([("fall_power (slow input)", lib_fall, e_fall, 0.10 * abs(e_fall))], name)
